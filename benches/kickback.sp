kickback: stage-2 summing node when its top plate opens, with its comparators strobed and held
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_clock.sp
.include ../circuits/ratio_stage.sp
.include ../circuits/ratio_core.sp
.include clock_loads.inc

.param vdd=1.8 dvdd=1.8
* stage 2's strobe pin on cmp_even, or held low for the second run
.param strobe_ohm=1 hold_ohm=1e12

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50

* 0.2 V differential held at the input, through the board's 50 ohm
vinp srcp 0 1.0
vinn srcn 0 0.8
rinp srcp inp 50
rinn srcn inn 50

* clock through 50 ohm with 1 ns edges; awake from the start, init for the first cycle
vclk clk_board 0 pulse(0 {dvdd} 5n 1n 1n 49n 100n)
rclk clk_board clk 50
rsleep sleep 0 50
vrun run_pin 0 pwl(0 0 20n 0 21n {dvdd})
rrun run_pin run 50
vinit init_pin 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
rinit init_pin init 50
rzero zero 0 50
rhold zero_hold 0 50

* bias, ladder and clock
xbias vbn vbp vbnc vbpc vbcm vcmi sleep avdd 0 ratio_bias
xsleepb sleep 0 0 avdd avdd sleepb sky130_fd_sc_hd__inv_2
xladder refp refn t1 t3 t5 t7 sleep sleepb 0 ratio_ladder
xinitb init 0 0 avdd avdd initb sky130_fd_sc_hd__inv_2
xclock clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic avdd 0 dvdd 0 ratio_clock

* stages 1 and 2 around ota12; the core stays on one line so that its drawn netlist can take its place
rstrobe2 cmp_even strobe2 {strobe_ohm}
rhold2 strobe2 0 {hold_ohm}
xs1 inp inn s1bsp s1bfp s1bsn s1bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd zero zero_hold d1h d1l
+ avdd 0 ratio_stage
xs2 o12p o12n s2bsp s2bfp s2bsn s2bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi2 phi2b phi1 phi1b strobe2 0 0 d2h d2l
+ avdd 0 ratio_stage
xc12 i12p i12n o12p o12n vcm vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd 0 s1bsp s1bfp s1bsn s1bfn phi1e phi1eb phi2 phi2b s2bsp s2bfp s2bsn s2bfn phi2e phi2eb phi1 phi1b ratio_core

* stage 3's input network on o12: its switches, comparators and capacitor array
xs3 o12p o12n s3bsp s3bfp s3bsn s3bfn vcmi vcmi vcm vcm
+ refp refn vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd 0 0 d3h d3l
+ avdd 0 ratio_stage
xc3sp1 s3sump s3bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3sp2 s3sump s3bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3fp1 s3sump s3bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3fp2 s3sump s3bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3sn1 s3sumn s3bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3sn2 s3sumn s3bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3fn1 s3sumn s3bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3fn2 s3sumn s3bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cp3bsp s3bsp 0 3f
cp3bfp s3bfp 0 3f
cp3bsn s3bsn 0 3f
cp3bfn s3bfn 0 3f
cw3sp s3sump 0 4f
cw3sn s3sumn 0 4f
* stage 3's top-plate and summing switches, as its core holds them beside the array
xs3topp s3sump vcmi phi1e phi1eb avdd 0 ratio_switch w=2
xs3topn s3sumn vcmi phi1e phi1eb avdd 0 ratio_switch w=2
xs3sump s3sump vcmi phi2 phi2b avdd 0 ratio_switch w=2
xs3sumn s3sumn vcmi phi2 phi2b avdd 0 ratio_switch w=2

* the gates of stages 4 and 5 and their arrays, ota34, ota5 and the flash on the phases and strobes
xs4 phi2 phi2b phi1 phi1b vcm vcmi avdd 0 stage_gates
xs5 phi1 phi1b phi2 phi2b vcm vcmi avdd 0 stage_gates
xarray4 phi2e phi2eb phi1 phi1b vcmi avdd 0 core_gates
xarray5 phi1e phi1eb phi2 phi2b vcmi avdd 0 core_gates
xotas phi1 phi1b phi2 phi2b vcm avdd 0 ota_gates count=2
xidle vcm vcm phi1 phi1b avdd 0 ratio_switch w=4
xodd_strobes cmp_odd avdd 0 strobe_gates count=2
xeven_strobes cmp_even avdd 0 strobe_gates count=5

* decoupling and long nets, as in ratio_analog
xdrefp1 refp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdrefn1 refn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwo12p o12p 0 12f
cwo12n o12n 0 12f
cwrefp refp 0 40f
cwrefn refn 0 40f
cwvcm vcm 0 40f
cwvcmi vcmi 0 30f
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cd3h d3h 0 5f
cd3l d3l 0 5f
cclk clk_logic 0 5f

* one top-plate switch on a swept gate at vcmi, for the levels at which its devices are off
vsweep sweep 0 0
vnmos_drop vcmi nmos_end 1m
xnmos_test vcmi nmos_end sweep avdd avdd 0 ratio_switch w=2
vpmos_drop vcmi pmos_end 1m
xpmos_test vcmi pmos_end 0 sweep avdd 0 ratio_switch w=2
vtail_drain tail_drain 0 0.9
xtail_test tail_drain sweep 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 2 50m
wrdata levels.txt v(avdd) v(vcmi) i(vnmos_drop) i(vpmos_drop) i(vtail_drain)
destroy all

save phi2e phi2eb cmp_even strobe2 xc12.b_sump xc12.b_sumn o12p o12n
tran 0.5n 312n
* stage 2's summing nodes are array b's inside the core
let s2sump = v(xc12.b_sump)
let s2sumn = v(xc12.b_sumn)
wrdata strobed.txt v(phi2e) v(phi2eb) v(strobe2) s2sump s2sumn v(o12p) v(o12n)
destroy all

alterparam strobe_ohm=1e12
alterparam hold_ohm=1
reset
save phi2e phi2eb cmp_even strobe2 xc12.b_sump xc12.b_sumn o12p o12n
tran 0.5n 312n
let s2sump = v(xc12.b_sump)
let s2sumn = v(xc12.b_sumn)
wrdata held.txt v(phi2e) v(phi2eb) v(strobe2) s2sump s2sumn v(o12p) v(o12n)
.endc
.end

residue_cm: common mode of the ota12 residue against the ladder taps, in normal operation after the wake-up
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_clock.sp
.include ../circuits/ratio_stage.sp
.include ../circuits/ratio_core.sp

* the gates of one ratio_stage on its phases and strobe, with the switch ends at the common mode they hold
.subckt stage_phase_load ps pa pab strobe vcm avdd avss
xcfp vcm vcm pa pab avdd avss ratio_switch w=2
xcfn vcm vcm pa pab avdd avss ratio_switch w=2
* and2 inputs of the switch enables, and4 and and3 inputs of the dac decoder, about 1.7 fF each
cps ps avss 3.4f
cpa pa avss 3.4f
xstrobeh strobe avdd avss strobe_load
xstrobel strobe avdd avss strobe_load
.ends stage_phase_load

* the gates of one array's top-plate and summing switches in ratio_core on that stage's phases
.subckt core_phase_load pse pseb pa pab vcmi avdd avss
xtopp vcmi vcmi pse pseb avdd avss ratio_switch w=2
xtopn vcmi vcmi pse pseb avdd avss ratio_switch w=2
xsump vcmi vcmi pa pab avdd avss ratio_switch w=2
xsumn vcmi vcmi pa pab avdd avss ratio_switch w=2
.ends core_phase_load

* the strobe input of one ratio_comparator: its tail and four precharge devices, and its wire
.subckt strobe_load clk avdd avss
xtail avss clk avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprea avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreb avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredra avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredrb avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwclk clk avss 3f
.ends strobe_load

* only the part of ratio_analog that the stage-1 residue sees is simulated, wired as in ratio_analog: ota12 with
* stages 1 and 2, stage 3's input network as their load, and the bias, ladder and clock

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50
rclk clk_board clk 50
rinp srcp inp 50
rinn srcn inn 50

* clock at 10 MS/s, and an input that steps through full scale and a quarter of it, both signs, after init
vclk clk_board 0 pwl(0n 0 1n {dvdd} 50n {dvdd} 51n 0 100n 0 101n {dvdd}
+ 150n {dvdd} 151n 0 200n 0 201n {dvdd} 250n {dvdd} 251n 0
+ 300n 0 301n {dvdd} 350n {dvdd} 351n 0 400n 0 401n {dvdd}
+ 450n {dvdd} 451n 0 500n 0 501n {dvdd} 550n {dvdd} 551n 0
+ 600n 0 601n {dvdd} 650n {dvdd} 651n 0 700n 0 701n {dvdd}
+ 750n {dvdd} 751n 0 800n 0 801n {dvdd} 850n {dvdd} 851n 0
+ 900n 0)
vsrcp srcp 0 pwl(0n 0.900000 575n 0.900000 576n 1.145000 675n 1.145000 676n 0.655000 775n 0.655000
+ 776n 0.962500 875n 0.962500 876n 0.837500)
vsrcn srcn 0 pwl(0n 0.900000 575n 0.900000 576n 0.655000 675n 0.655000 676n 1.145000 775n 1.145000
+ 776n 0.837500 875n 0.837500 876n 0.962500)

* control pins as the logic drives them with wake_cycles = 3: awake at 0.1 us, init for three cycles after that
vsleep sleep_pin 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
rsleep sleep_pin sleep 50
vrun run_pin 0 pwl(0 0 125n 0 126n {dvdd})
rrun run_pin run 50
vinit init_pin 0 pwl(0 {dvdd} 400n {dvdd} 401n 0)
rinit init_pin init 50
rzero zero 0 50
rhold zero_hold 0 50

* bias, ladder and clock
xbias vbn vbp vbnc vbpc vbcm vcmi sleep avdd 0 ratio_bias
xsleepb sleep 0 0 avdd avdd sleepb sky130_fd_sc_hd__inv_2
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb 0 ratio_ladder
xmidinit t4 vcm init initb avdd 0 ratio_switch w=20
xinitb init 0 0 avdd avdd initb sky130_fd_sc_hd__inv_2
xclock clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic avdd 0 dvdd 0 ratio_clock

* stages 1 and 2 around ota12; the core stays on one line so that its drawn netlist can take its place
xs1 inp inn s1bsp s1bfp s1bsn s1bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd zero zero_hold d1h d1l
+ avdd 0 ratio_stage
xs2 o12p o12n s2bsp s2bfp s2bsn s2bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi2 phi2b phi1 phi1b cmp_even 0 0 d2h d2l
+ avdd 0 ratio_stage
xc12 i12p i12n o12p o12n t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd 0 s1bsp s1bfp s1bsn s1bfn phi1e phi1eb phi2 phi2b s2bsp s2bfp s2bsn s2bfn phi2e phi2eb phi1 phi1b ratio_core

* stage 3's input network: its switches, comparators and capacitor array
* ota34 is only a load here, so the amplify side of stage 3 rests at the common modes it would hold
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

* stages 4 and 5 and the flash are left out, but not their loads on the lines that ota12 shares with them: ota34
* and ota5 on the bias lines and on t4, and every gate they hang on the phases and strobes
xota34 vcmi vcmi o34p o34n t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd 0 ratio_ota
xota5 vcmi vcmi o5p o5n t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd 0 ratio_ota
xidlep o5p t4 phi1 phi1b avdd 0 ratio_switch w=2
xidlen o5n t4 phi1 phi1b avdd 0 ratio_switch w=2
xload4 phi2 phi1 phi1b cmp_even vcm avdd 0 stage_phase_load
xload5 phi1 phi2 phi2b cmp_odd vcm avdd 0 stage_phase_load
xcore4 phi2e phi2eb phi1 phi1b vcmi avdd 0 core_phase_load
xcore5 phi1e phi1eb phi2 phi2b vcmi avdd 0 core_phase_load
xflash1 cmp_even avdd 0 strobe_load
xflash2 cmp_even avdd 0 strobe_load
xflash3 cmp_even avdd 0 strobe_load
* stage 4's sampling array and stage 3's feedback unit on ota34, stage 5's on ota5
co34p o34p 0 212f
co34n o34n 0 212f
co5p o5p 0 210f
co5n o5n 0 210f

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

* the logic's inputs as load on the raw bits
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cd3h d3h 0 5f
cd3l d3l 0 5f
cclk clk_logic 0 5f

.save v(phi1e) v(phi2e) v(init) v(o12p) v(o12n) v(t3) v(t5)
.tran 5n 900n

.control
set wr_singlescale
set wr_vecnames
run
wrdata residue_cm.txt v(phi1e) v(phi2e) v(init) v(o12p) v(o12n) v(t3) v(t5)
.endc
.end

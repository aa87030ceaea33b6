ratio_stage comparator trip points at the residue common mode, no mismatch
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp
.include ../circuits/ratio_stage.sp

* one strobe each 0.5 mV: up through -125 mV, then up through +125 mV
.param cm=0.9 period=20n first=400n step=0.5m window=25m
.param steps='2*window/step'
.param low_end='first-10n+steps*period'
.param jump='low_end+3*period'
.param high_end='jump+1n+steps*period'
.param stop='high_end+2*period'

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* references from the board, decoupled on chip as in ratio_analog
vrefp refp_pin 0 1.15
vrefn refn_pin 0 0.65
vvcm vcm_pin 0 {cm}
rrefp refp_pin refp 50
rrefn refn_pin refn 50
rvcm vcm_pin vcm 50
xdrefp refp avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdrefn refn avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdvcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ladder, awake from 100 ns; the taps' wiring to the other comparators is estimated
vsleep sleep_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xsleepb sleep_drive avss avss avdd avdd sleepb sky130_fd_sc_hd__inv_2
xsleep sleepb avss avss avdd avdd sleep sky130_fd_sc_hd__inv_2
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder
cwt1 t1 avss 40f
cwt3 t3 avss 60f
cwt5 t5 avss 60f
cwt7 t7 avss 40f

* sampling phase held: ps high, pa low; each phase from a kit inverter
vphase_low phase_low 0 0
vphase_high phase_high 0 {vdd}
xps phase_low avss avss avdd avdd ps sky130_fd_sc_hd__inv_4
xpsb phase_high avss avss avdd avdd psb sky130_fd_sc_hd__inv_4
xpa phase_high avss avss avdd avdd pa sky130_fd_sc_hd__inv_4
xpab phase_low avss avss avdd avdd pab sky130_fd_sc_hd__inv_4
xzero phase_high avss avss avdd avdd zero sky130_fd_sc_hd__inv_1
xhold phase_high avss avss avdd avdd hold sky130_fd_sc_hd__inv_1

* strobe from a buf_2 as in ratio_clock
vstrobe strobe_drive 0 pulse(0 {vdd} {first} 0.2n 0.2n {period/2} {period})
xstrobe strobe_drive avss avss avdd avdd strobe sky130_fd_sc_hd__buf_2

* residue through the previous stage's output impedance and capacitors, as in the comparator bench
vsigp sigp 0 pwl(0 {cm+(-0.125-window)/2} {first-10n} {cm+(-0.125-window)/2} {low_end} {cm+(-0.125+window)/2}
+ {jump} {cm+(-0.125+window)/2} {jump+1n} {cm+(0.125-window)/2} {high_end} {cm+(0.125+window)/2}
+ {stop} {cm+(0.125+window)/2})
vsign sign 0 pwl(0 {cm-(-0.125-window)/2} {first-10n} {cm-(-0.125-window)/2} {low_end} {cm-(-0.125+window)/2}
+ {jump} {cm-(-0.125+window)/2} {jump+1n} {cm-(0.125-window)/2} {high_end} {cm-(0.125+window)/2}
+ {stop} {cm-(0.125+window)/2})
rsigp sigp vinp 1k
rsign sign vinn 1k
xcsigp vinp avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsign vinn avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* the core around the stage in its sampling phase: each bottom plate on its two 50 ff halves, top plates held
* at vcmi through the core's top-plate switches, the ota's inputs and outputs at their common mode
vvcmi vcmi_pin 0 {cm}
rvcmi vcmi_pin vcmi 1k
xcsp1 sump bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 sump bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp1 sump bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp2 sump bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn1 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn2 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtoppn sump avdd vcmi avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtoppp sump avss vcmi avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopnn sumn avdd vcmi avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopnp sumn avss vcmi avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
rotap otap vcmi 10k
rotan otan vcmi 10k
vout out_pin 0 {cm}
routp out_pin outp 1k
routn out_pin outn 1k

* the stage under test
xstage vinp vinn bsp bfp bsn bfn otap otan outp outn refp refn vcm t3 t5 ps psb pa pab strobe zero hold dh dl avdd avss ratio_stage

* the logic's inputs on the decisions
xloadh dh avss avss avdd avdd dh_logic sky130_fd_sc_hd__inv_1
xloadl dl avss avss avdd avdd dl_logic sky130_fd_sc_hd__inv_1

* decisions 0.5 mV apart need the comparator bench's tighter tolerance
.options reltol=1e-4

.tran 0.1n {stop} 0 0.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avdd) v(strobe) v(vinp) v(vinn) v(dh) v(dl) v(t3) v(t5)
run
wrdata stage.txt v(avdd) v(strobe) v(vinp) v(vinn) v(dh) v(dl) v(t3) v(t5)
.endc
.end

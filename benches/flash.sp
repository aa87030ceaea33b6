ratio_flash thresholds on a slow staircase through each of them
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_flash.sp
.include ../circuits/ratio_ladder.sp

* one strobe each 20 ns and each 2.5 mV (0.01 flash lsb) across +-62.5 mV (+-0.25 flash lsb) around each
* threshold, on a rising input only; the trip point is the midpoint of the last level that did not fire and the
* first that did
.param period=20n first=400n step=2.5m half=62.5m steps=50 lsb=0.25
.param t1='first+2*period' t2='t1+(steps+3)*period' t3='t2+(steps+3)*period' tend='t3+(steps+2)*period'
.param thr1=-0.375 thr2=-0.125 thr3=0.125

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* reference pins
vrefp refp_pin 0 1.15
vrefn refn_pin 0 0.65
rrefp refp_pin refp 50
rrefn refn_pin refn 50

* power-down released at 100 ns
vsleep sleep_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xsleepb sleep_drive avss avss avdd avdd sleepb sky130_fd_sc_hd__inv_2
xsleep sleepb avss avss avdd avdd sleep sky130_fd_sc_hd__inv_2

* ladder, taps discharged at the start
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder
cwt1 t1 avss 40f
cwt3 t3 avss 60f
cwt5 t5 avss 60f
cwt7 t7 avss 40f
.ic v(t1)=0 v(t3)=0 v(t5)=0 v(t7)=0

* strobe from a buf_2 as in ratio_clock, held low until the ladder has settled
vstrobe strobe_drive 0 pulse(0 {vdd} {first-0.5n} 0.2n 0.2n {period/2-0.2n} {period})
xstrobe strobe_drive avss avss avdd avdd strobe sky130_fd_sc_hd__buf_2
cwstrobe strobe avss 20f

* residue around 0.9 V: each step at a strobe's falling edge with a 1 ns edge, three staircases joined by jumps
bdiff diff 0 v=(time < t2-1.5*period ? thr1-half+step*max(0,floor((time-t1+10n)/period)) :
+ time < t3-1.5*period ? thr2-half+step*max(0,floor((time-t2+10n)/period)) :
+ thr3-half+step*max(0,floor((time-t3+10n)/period)))
rdiff diff diff_slow 1k
cdiff diff_slow 0 1p
bsrcp srcp 0 v=0.9+v(diff_slow)/2
bsrcn srcn 0 v=0.9-v(diff_slow)/2

* through ota5's closed-loop output impedance, about 1/(beta gm): a 50 MHz loop crossing on some 1 pF
rsrcp srcp inp 3.3k
rsrcn srcn inn 3.3k

* flash under test, its decisions into the logic's flip-flops
xflash inp inn t1 t3 t5 t7 strobe f1 f2 f3 avdd avss ratio_flash
cf1 f1 avss 5f
cf2 f2 avss 5f
cf3 f3 avss 5f

.tran 0.1n {tend} 0 0.2n

* decisions a few mV from a threshold need the tighter tolerance of the comparator bench
.options reltol=1e-4

* first strobe that fires for each comparator, and the level of the staircase at that strobe
.meas tran fire1 when v(f1)='vdd/2' rise=1 from={t1} to={t2-period}
.meas tran fire2 when v(f2)='vdd/2' rise=1 from={t2} to={t3-period}
.meas tran fire3 when v(f3)='vdd/2' rise=1 from={t3} to={tend}
.meas tran level1 param='thr1-half+step*floor((fire1-t1)/period)'
.meas tran level2 param='thr2-half+step*floor((fire2-t2)/period)'
.meas tran level3 param='thr3-half+step*floor((fire3-t3)/period)'

* trip point less threshold, in flash lsb, and the largest of the three with its sign
.meas tran error1_lsb param='(level1-step/2-thr1)/lsb'
.meas tran error2_lsb param='(level2-step/2-thr2)/lsb'
.meas tran error3_lsb param='(level3-step/2-thr3)/lsb'
.meas tran error_lsb param='abs(error1_lsb) >= max(abs(error2_lsb),abs(error3_lsb)) ? error1_lsb :
+ (abs(error2_lsb) >= abs(error3_lsb) ? error2_lsb : error3_lsb)'

.control
set num_threads=1
.endc
.end

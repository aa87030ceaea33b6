ratio_comparator trip point at the residue common mode, no mismatch
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp

* a slow ramp up and down through the +125 mV threshold, one strobe each 1 mV, wide enough to show a trip
* point twice the limit away
.param period=40n first=400n thr=0.125 span=48m steps=48
.param ramp_start='first+2*period-10n'
.param ramp_turn='ramp_start+steps*period'
.param ramp_end='ramp_turn+steps*period'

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

* strobe, held low until the ladder has settled
vclk clk_drive 0 pulse(0 {vdd} {first-0.5n} 1n 1n {period/2-1n} {period})
xclk clk_drive avss avss avdd avdd clk sky130_fd_sc_hd__clkbuf_4
cwclk clk avss 30f

* residue around 0.9 V through the previous stage's output impedance and capacitors
vsigp sigp 0 pwl(0 {0.9+(thr-span/2)/2} {ramp_start} {0.9+(thr-span/2)/2}
+ {ramp_turn} {0.9+(thr+span/2)/2} {ramp_end} {0.9+(thr-span/2)/2})
vsign sign 0 pwl(0 {0.9-(thr-span/2)/2} {ramp_start} {0.9-(thr-span/2)/2}
+ {ramp_turn} {0.9-(thr+span/2)/2} {ramp_end} {0.9-(thr-span/2)/2})
rsigp sigp inp 1k
rsign sign inn 1k
csigp inp avss 200f
csign inn avss 200f

* comparator under test and its partner of the same stage
xdut inp inn t5 t3 clk outp outn ready avdd avss ratio_comparator
xpartner inp inn t3 t5 clk low_p low_n low_ready avdd avss ratio_comparator

* decoder gates as load
xselp outp ready avss avss avdd avdd selp sky130_fd_sc_hd__nand2_1
xseln outn ready avss avss avdd avdd seln sky130_fd_sc_hd__nand2_1
cwoutp outp avss 5f
cwoutn outn avss 5f
cwready ready avss 5f

* other comparators on the same strobe and taps
vothp otherp_drive 0 0.95
vothn othern_drive 0 0.85
rothp otherp_drive otherp 1k
rothn othern_drive othern 1k
cothp otherp avss 200f
cothn othern avss 200f
xhigh otherp othern t5 t3 clk high_p high_n high_ready avdd avss ratio_comparator
xlow otherp othern t3 t5 clk low2_p low2_n low2_ready avdd avss ratio_comparator
xflash1 otherp othern t1 t7 clk f1_p f1_n f1_ready avdd avss ratio_comparator
xflash2 otherp othern t3 t5 clk f2_p f2_n f2_ready avdd avss ratio_comparator

.tran 0.1n {ramp_end} 0 0.2n

* decisions within 1 mV of the threshold need the tighter tolerance of the comparator bench
.options reltol=1e-4

* threshold from the taps just before the first strobe
.meas tran tap_difference find par('v(t5)-v(t3)') at={first-10n}

* first strobe that fires on the way up, and on the way down; the level is the source's at that strobe
.meas tran trip_up when v(outp)='vdd/2' rise=1 from={ramp_start+2n} to={ramp_turn}
.meas tran trip_down when v(outn)='vdd/2' rise=1 from={ramp_turn+2n} to={ramp_end}
.meas tran strobe_up param='first+floor((trip_up-first)/period)*period'
.meas tran strobe_down param='first+floor((trip_down-first)/period)*period'
.meas tran level_up param='thr-span/2+span*(strobe_up-ramp_start)/(ramp_turn-ramp_start)'
.meas tran level_down param='thr+span/2-span*(strobe_down-ramp_turn)/(ramp_end-ramp_turn)'

* trip point less threshold, positive for a late decision on a rising residue
.meas tran offset_mv param='((level_up+level_down)/2-tap_difference)*1e3'
.meas tran hysteresis_mv param='(level_up-level_down)*1e3'

.control
set num_threads=1
.endc
.end

ratio_comparator and ratio_ladder bench
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp

.param period=40n first=400n thr=0.125 od=10m span=20m steps=40
.param ramp_start='first+4*period-10n'
.param ramp_turn='ramp_start+steps*period'
.param ramp_end='ramp_turn+steps*period'

* supplies, the comparator under test on its own source
vavdd avdd 0 {vdd}
vdut avdd_dut 0 {vdd}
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

* signal through the previous stage's output impedance and capacitors
* four decisions at +-od around the threshold, then a ramp up and down
vsigp sigp 0 pwl(0 {0.9+(thr+od)/2}
+ {first+period-10n} {0.9+(thr+od)/2} {first+period-9n} {0.9+(thr-od)/2}
+ {first+2*period-10n} {0.9+(thr-od)/2} {first+2*period-9n} {0.9+(thr+od)/2}
+ {first+3*period-10n} {0.9+(thr+od)/2} {first+3*period-9n} {0.9+(thr-od)/2}
+ {ramp_start} {0.9+(thr-od)/2} {ramp_start+1n} {0.9+(thr-span/2)/2}
+ {ramp_turn} {0.9+(thr+span/2)/2} {ramp_end} {0.9+(thr-span/2)/2})
vsign sign 0 pwl(0 {0.9-(thr+od)/2}
+ {first+period-10n} {0.9-(thr+od)/2} {first+period-9n} {0.9-(thr-od)/2}
+ {first+2*period-10n} {0.9-(thr-od)/2} {first+2*period-9n} {0.9-(thr+od)/2}
+ {first+3*period-10n} {0.9-(thr+od)/2} {first+3*period-9n} {0.9-(thr-od)/2}
+ {ramp_start} {0.9-(thr-od)/2} {ramp_start+1n} {0.9-(thr-span/2)/2}
+ {ramp_turn} {0.9-(thr+span/2)/2} {ramp_end} {0.9-(thr-span/2)/2})
rsigp sigp inp 1k
rsign sign inn 1k
csigp inp avss 200f
csign inn avss 200f

* comparator under test and its partner of the same stage
xdut inp inn t5 t3 clk outp outn ready avdd_dut avss ratio_comparator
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

* tap error and settling
btaperr taperr 0 v=max(max(abs(v(t1)-v(refn)-0.125*(v(refp)-v(refn))),abs(v(t3)-v(refn)-0.375*(v(refp)-v(refn)))),max(abs(v(t5)-v(refn)-0.625*(v(refp)-v(refn))),abs(v(t7)-v(refn)-0.875*(v(refp)-v(refn)))))

.tran 0.1n {ramp_end} 0 0.2n

* at the default reltol of 1e-3 the decisions at 10 mV came out at random at slow_cold and
* fast_hot, so this deck runs tighter
.options reltol=1e-4

* power-down and idle
.meas tran idle_current avg i(vdut) from=20n to=95n
.meas tran idle_na param='abs(idle_current)*1e9'

* ladder
.meas tran tap_error find v(taperr) at={first-10n}
.meas tran tap_error_mv param='tap_error*1e3'
.meas tran ladder_current find i(vrefp) at={first-10n}
.meas tran ladder_ua param='abs(ladder_current)*1e6'
.meas tran sleep_release when v(sleep)='vdd/2' fall=1
.meas tran settle_time when v(taperr)=2m fall=last from=100n to={first-10n}
.meas tran ladder_settle_ns param='(settle_time-sleep_release)*1e9'
.meas tran tap_difference find par('v(t5)-v(t3)') at={first-10n}

* decisions at od, outn then outp then outn
.meas tran edge1 when v(clk)='vdd/2' rise=2
.meas tran edge2 when v(clk)='vdd/2' rise=3
.meas tran edge3 when v(clk)='vdd/2' rise=4
.meas tran outn_rise1 when v(outn)='vdd/2' rise=1 from={first+period-5n} to={first+2*period-5n}
.meas tran outp_rise when v(outp)='vdd/2' rise=1 from={first+2*period-5n} to={first+3*period-5n}
.meas tran outn_rise2 when v(outn)='vdd/2' rise=1 from={first+3*period-5n} to={first+4*period-5n}
.meas tran ready1 when v(ready)='vdd/2' rise=1 from={first+period-5n} to={first+2*period-5n}
.meas tran ready2 when v(ready)='vdd/2' rise=1 from={first+2*period-5n} to={first+3*period-5n}
.meas tran ready3 when v(ready)='vdd/2' rise=1 from={first+3*period-5n} to={first+4*period-5n}
.meas tran delay_ns param='max(max(outn_rise1-edge1,outp_rise-edge2),outn_rise2-edge3)*1e9'
.meas tran ready_ns param='max(max(ready1-edge1,ready2-edge2),ready3-edge3)*1e9'

* kickback on inp and on t5, at the rising and the falling strobe
.meas tran inp_before find v(inp) at={first+2*period-1n}
.meas tran inp_low min v(inp) from={first+2*period-1n} to={first+2*period+10n}
.meas tran inp_high max v(inp) from={first+2*period-1n} to={first+2*period+10n}
.meas tran inp_before_fall find v(inp) at={first+2.5*period-1n}
.meas tran inp_low_fall min v(inp) from={first+2.5*period-1n} to={first+2.5*period+10n}
.meas tran inp_high_fall max v(inp) from={first+2.5*period-1n} to={first+2.5*period+10n}
.meas tran kickback_mv param='max(max(inp_before-inp_low,inp_high-inp_before),max(inp_before_fall-inp_low_fall,inp_high_fall-inp_before_fall))*1e3'
.meas tran tap_before find v(t5) at={first+2*period-1n}
.meas tran tap_low min v(t5) from={first+2*period-1n} to={first+2*period+10n}
.meas tran tap_high max v(t5) from={first+2*period-1n} to={first+2*period+10n}
.meas tran tap_kickback_mv param='max(tap_before-tap_low,tap_high-tap_before)*1e3'

* supply of the comparator under test
.meas tran charge integ i(vdut) from={first+period-1n} to={first+4*period-1n}
.meas tran power_uw param='abs(charge)/3*vdd*10e6*1e6'
.meas tran static_current avg i(vdut) from={first+1.5*period-6n} to={first+1.5*period-2n}
.meas tran static_na param='abs(static_current)*1e9'

* offset from the slow ramp, against the taps' own difference
.meas tran trip_up when v(outp)='vdd/2' rise=1 from={ramp_start+2n} to={ramp_turn}
.meas tran trip_down when v(outn)='vdd/2' rise=1 from={ramp_turn} to={ramp_end}
.meas tran level_up param='thr-span/2+span*(trip_up-ramp_start)/(ramp_turn-ramp_start)'
.meas tran level_down param='thr+span/2-span*(trip_down-ramp_turn)/(ramp_end-ramp_turn)'
.meas tran offset_mv param='abs((level_up+level_down)/2-tap_difference)*1e3'
.meas tran hysteresis_mv param='(level_up-level_down)*1e3'

.control
set num_threads=1
.endc
.end

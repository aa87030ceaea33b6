model parameters: clock phases, ladder taps and comparator delay
.include ../../circuits/ratio_clock.sp
.include ../../circuits/ratio_ladder.sp
.include ../../circuits/ratio_comparator.sp
.include ../../circuits/ratio_switch.sp
.include ../../circuits/ratio_bias.sp
.include ../clock_loads.inc
.param vdd=1.8 dvdd=1.8

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavss avss 0 0

* clock through 50 ohm with 1 ns edges, first rising edge at 0 as in the converter benches
vclk clk_board 0 pulse(0 {dvdd} 0 1n 1n 49n 100n)
rclk clk_board clk 50
vrun run 0 {dvdd}
xclock clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic
+ avdd avss dvdd avss ratio_clock

* every gate of the converter on the phases and strobes, as in the clock bench, less the comparator below
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50
xbias vbn vbp vbnc vbpc vbcm vcmi sleep avdd avss ratio_bias
xgates phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even vcm vcmi avdd avss converter_gates
+ odd_comparators=5
cclk_logic clk_logic avss 50f

* ladder on the board's references
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder
cwt1 t1 avss 40f
cwt3 t3 avss 60f
cwt5 t5 avss 60f
cwt7 t7 avss 40f

* stage comparator on the odd strobe, 10 mV either side of its tap, sign flipped every cycle
* 25 ns after the rising edge, away from the strobe
vsigp sigp 0 pwl(0 0.9675 125n 0.9675 126n 0.9575 225n 0.9575 226n 0.9675 325n 0.9675 326n 0.9575)
vsign sign 0 pwl(0 0.8325 125n 0.8325 126n 0.8425 225n 0.8425 226n 0.8325 325n 0.8325 326n 0.8425)
rsigp sigp inp 1k
rsign sign inn 1k
csigp inp avss 200f
csign inn avss 200f
xcmp inp inn t5 t3 cmp_odd outp outn ready avdd avss ratio_comparator
xselp outp ready avss avss avdd avdd selp sky130_fd_sc_hd__nand2_1
xseln outn ready avss avss avdd avdd seln sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save avdd dvdd clk phi1e phi2 phi2e cmp_odd outp refp refn t1 t3 t5 t7
* at ngspice's default tolerance the latch starts from a difference below its accuracy at 10 mV overdrive and
* decides at random, as in the comparator bench
option reltol=1e-4
tran 0.05n 420n 0 0.2n
let half = mean(v(avdd)) / 2
let dhalf = mean(v(dvdd)) / 2

* sampling instant and amplify window, third cycle
meas tran sample_delay trig v(clk) val=$&dhalf fall=1 td=240n targ v(phi1e) val=$&half fall=1 td=240n
meas tran amplify_time trig v(phi2) val=$&half rise=1 td=240n targ v(phi2e) val=$&half fall=1 td=240n

* rising decision of the third cycle, then the falling one
* timed from the sampling instant, where the model latches, so the strobe's own delay is part of it
meas tran delay_rise trig v(phi1e) val=$&half fall=1 td=200n targ v(outp) val=$&half rise=1 td=200n
meas tran delay_fall trig v(phi1e) val=$&half fall=1 td=300n targ v(outp) val=$&half fall=1 td=300n
let comparator_delay = (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2

meas tran refp_level avg v(refp) from=380n to=420n
meas tran refn_level avg v(refn) from=380n to=420n
meas tran tap1 avg v(t1) from=380n to=420n
meas tran tap3 avg v(t3) from=380n to=420n
meas tran tap5 avg v(t5) from=380n to=420n
meas tran tap7 avg v(t7) from=380n to=420n
echo "comparator_delay = $&comparator_delay"
echo "refp = $&refp_level"
echo "refn = $&refn_level"
quit
.endc
.end

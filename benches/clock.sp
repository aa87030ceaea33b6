clock
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_clock.sp
.include clock_loads.inc

.param vdd=1.8 dvdd=1.8
.param period=100n

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock and run through 50 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {dvdd} 5n 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
* run moves 2 ns after a rising edge as the logic drives it, and also in the low
* phase, in the middle of the high phase and just after a falling edge
vrun run_source 0 pwl(0 0 107n 0 108n {dvdd} 707n {dvdd} 708n 0
+ 880n 0 881n {dvdd} 1230n {dvdd} 1231n 0 1357n 0 1358n {dvdd} 1607n {dvdd} 1608n 0)
rrun run_source run 50

xclock clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic
+ avdd 0 dvdd 0 ratio_clock

* every gate of the converter on the phases and strobes, around the real vcmi
* the bias and the swept devices below have a supply of their own, so that the power is the clock's
vbias bias_avdd 0 {vdd}
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50
vsleep sleep 0 0
xbias vbn vbp vbnc vbpc vbcm vcmi sleep bias_avdd 0 ratio_bias
xgates phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even vcm vcmi avdd 0 converter_gates
cclk_logic clk_logic 0 50f

* one top-plate switch and one comparator tail on a swept gate, for the levels at which they turn off and on
* each switch passes 1 mV at vcmi with its other device held off. They have a supply of their own, and their
* vcmi comes from a source set to the bias's vcmi before the sweep, so that the sweep can run with the rest off.
vtest test_avdd 0 {vdd}
vtest_vcmi test_vcmi 0 0.9
vdvdd_level dvdd_level 0 {dvdd}
rdvdd_level dvdd_level 0 1meg
vsweep sweep 0 0
vnmos_drop test_vcmi nmos_end 1m
xnmos_test test_vcmi nmos_end sweep test_avdd test_avdd 0 ratio_switch w=2
vpmos_drop test_vcmi pmos_end 1m
xpmos_test test_vcmi pmos_end 0 sweep test_avdd 0 ratio_switch w=2
vtail_drain tail_drain 0 0.9
xtail_test tail_drain sweep 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* in the compatibility mode that signoff sets, every point of a dc sweep starts over, and from cold the bias and
* the clock block need gmin stepping at the slow and fast corners, which took most of the bench's time. So the
* sweep runs with their supplies at zero, on the vcmi of one operating point.
op
let vcmi_level = v(vcmi)
let supply_level = v(test_avdd)
let digital_level = v(dvdd_level)
set vcmi_level = $&vcmi_level
set supply = $&supply_level
set digital_supply = $&digital_level
alter vtest_vcmi = $vcmi_level
alter vbias = 0
alter vavdd = 0
alter vdvdd = 0
dc vsweep 0 2 5m
wrdata levels.txt v(test_avdd) v(test_vcmi) i(vnmos_drop) i(vpmos_drop) i(vtail_drain)
destroy all
alter vbias = $supply
alter vavdd = $supply
alter vdvdd = $digital_supply

save avdd clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic vavdd#branch vdvdd#branch
tran 0.1n 1.8u
wrdata strobe.txt v(phi1) v(phi2) v(phi1e) v(phi1eb) v(phi2e) v(phi2eb) v(cmp_odd) v(cmp_even)

let half = mean(v(avdd)) / 2
let full = 2 * half
let tenth = 0.1 * full
let ninetieth = 0.9 * full

* gap between any phi1-type and any phi2-type switch, steady cycles 3 to 5
let one = v(phi1) + v(phi1e) + abs(v(phi1) - v(phi1e))
let one = (one / 2 + (full - v(phi1b)) + abs(one / 2 - (full - v(phi1b)))) / 2
let one = (one + (full - v(phi1eb)) + abs(one - (full - v(phi1eb)))) / 2
let two = v(phi2) + v(phi2e) + abs(v(phi2) - v(phi2e))
let two = (two / 2 + (full - v(phi2b)) + abs(two / 2 - (full - v(phi2b)))) / 2
let two = (two + (full - v(phi2eb)) + abs(two - (full - v(phi2eb)))) / 2
let gap = 1
let cycle = 1
while cycle le 3
  meas tran one_off when one=$&half fall=$&cycle from=250n
  meas tran two_on when two=$&half rise=$&cycle from=250n
  meas tran two_off when two=$&half fall=$&cycle from=250n
  meas tran one_on when one=$&half rise=$&cycle from=250n
  let gap = (gap + two_on - one_off - abs(gap - two_on + one_off)) / 2
  let gap = (gap + one_on - two_off - abs(gap - one_on + two_off)) / 2
  let cycle = cycle + 1
end
let gap_ns = gap * 1e9
echo "gap_ns = $&gap_ns"

* early phase lead and edge delay
meas tran lead_one trig v(phi1e) val=$&half fall=1 td=250n targ v(phi1) val=$&half fall=1 td=250n
meas tran lead_two trig v(phi2e) val=$&half fall=1 td=250n targ v(phi2) val=$&half fall=1 td=250n
let early_ns = (lead_one + lead_two - abs(lead_one - lead_two)) / 2 * 1e9
echo "early_ns = $&early_ns"
let late_ns = (lead_one + lead_two + abs(lead_one - lead_two)) / 2 * 1e9
echo "late_ns = $&late_ns"
meas tran edge_delay trig v(clk) val=$&half rise=1 td=300n targ v(phi1) val=$&half rise=1 td=300n
let delay_ns = edge_delay * 1e9
echo "delay_ns = $&delay_ns"

* phase edges and skew to the complement
meas tran phi1_rise_time trig v(phi1) val=$&tenth rise=1 td=300n targ v(phi1) val=$&ninetieth rise=1 td=300n
meas tran phi1_fall_time trig v(phi1) val=$&ninetieth fall=1 td=300n targ v(phi1) val=$&tenth fall=1 td=300n
let edge_ns = (phi1_rise_time + phi1_fall_time + abs(phi1_rise_time - phi1_fall_time)) / 2 * 1e9
echo "edge_ns = $&edge_ns"
meas tran skew_on trig v(phi1) val=$&half rise=1 td=300n targ v(phi1b) val=$&half fall=1 td=300n
meas tran skew_off trig v(phi1) val=$&half fall=1 td=300n targ v(phi1b) val=$&half rise=1 td=300n
let skew_ps = (abs(skew_on) + abs(skew_off) + abs(abs(skew_on) - abs(skew_off))) / 2 * 1e12
echo "skew_ps = $&skew_ps"

* narrowest pulse of every phase and strobe, from the first clock cycle on
* the gate latches start from an arbitrary operating point, so the first cycle is left out
let settled = time gt 50n
let count = length(settled)
let settled = settled[1,count-1]
let narrowest = 1
foreach name phi1 phi2 phi1e phi2e cmp_odd cmp_even
  let above = v($name) gt half
  let count = length(above)
  let steps = (above[1,count-1] - above[0,count-2]) * settled
  let pulses = mean(steps gt 0) * length(steps)
  let pulse = 1
  while pulse le pulses
    meas tran pulse_start when v($name)=$&half rise=$&pulse td=50n
    meas tran pulse_end when v($name)=$&half fall=1 td=$&pulse_start
    let narrowest = (narrowest + pulse_end - pulse_start - abs(narrowest - pulse_end + pulse_start)) / 2
    let pulse = pulse + 1
  end
end
foreach name phi1b phi2b phi1eb phi2eb
  let below = v($name) lt half
  let count = length(below)
  let steps = (below[1,count-1] - below[0,count-2]) * settled
  let pulses = mean(steps gt 0) * length(steps)
  let pulse = 1
  while pulse le pulses
    meas tran pulse_start when v($name)=$&half fall=$&pulse td=50n
    meas tran pulse_end when v($name)=$&half rise=1 td=$&pulse_start
    let narrowest = (narrowest + pulse_end - pulse_start - abs(narrowest - pulse_end + pulse_start)) / 2
    let pulse = pulse + 1
  end
end
let min_pulse_ns = narrowest * 1e9
echo "min_pulse_ns = $&min_pulse_ns"

* stopped state after the last run edge
let phases = v(phi1) + v(phi2) + v(phi1e) + v(phi2e) + v(cmp_odd) + v(cmp_even)
let complements = 4 * full - v(phi1b) - v(phi2b) - v(phi1eb) - v(phi2eb)
meas tran stopped_phases max phases from=1.75u to=1.8u
meas tran stopped_complements max complements from=1.75u to=1.8u
let stopped_mv = (stopped_phases + stopped_complements) * 1e3
echo "stopped_mv = $&stopped_mv"

* power while running
meas tran avdd_current avg vavdd#branch from=300n to=700n
meas tran dvdd_current avg vdvdd#branch from=300n to=700n
let power_mw = -(avdd_current + dvdd_current) * full * 1e3
echo "power_mw = $&power_mw"
.endc
.end

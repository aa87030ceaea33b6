model parameters: comparator trip points at the taps' common mode and 50 mV below it
.include ../../circuits/ratio_comparator.sp
.include ../../circuits/ratio_ladder.sp

vavdd avdd 0 {vdd}
vavss avss 0 0

* ladder on the board's references
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder

* two strobes a step, the second one is read
vclk clk_drive 0 pulse(0 {vdd} 4.5n 1n 1n 19n 40n)
xclk clk_drive avss avss avdd avdd clk sky130_fd_sc_hd__clkbuf_4
cwclk clk avss 30f

* the +125 mV, -125 mV and -375 mV comparators, each with its signal pair at the taps' common mode and 50 mV
* lower, through 1 kohm and 200 fF
vhigh_tapsp high_tapsp_drive 0 0.9750
vhigh_tapsn high_tapsn_drive 0 0.8250
rhigh_tapsp high_tapsp_drive high_tapsp 1k
rhigh_tapsn high_tapsn_drive high_tapsn 1k
chigh_tapsp high_tapsp avss 200f
chigh_tapsn high_tapsn avss 200f
xhigh_taps high_tapsp high_tapsn t5 t3 clk high_taps_out high_taps_outb high_taps_ready avdd avss ratio_comparator
vhigh_lowp high_lowp_drive 0 0.9250
vhigh_lown high_lown_drive 0 0.7750
rhigh_lowp high_lowp_drive high_lowp 1k
rhigh_lown high_lown_drive high_lown 1k
chigh_lowp high_lowp avss 200f
chigh_lown high_lown avss 200f
xhigh_low high_lowp high_lown t5 t3 clk high_low_out high_low_outb high_low_ready avdd avss ratio_comparator
vlow_tapsp low_tapsp_drive 0 0.8250
vlow_tapsn low_tapsn_drive 0 0.9750
rlow_tapsp low_tapsp_drive low_tapsp 1k
rlow_tapsn low_tapsn_drive low_tapsn 1k
clow_tapsp low_tapsp avss 200f
clow_tapsn low_tapsn avss 200f
xlow_taps low_tapsp low_tapsn t3 t5 clk low_taps_out low_taps_outb low_taps_ready avdd avss ratio_comparator
vlow_lowp low_lowp_drive 0 0.7750
vlow_lown low_lown_drive 0 0.9250
rlow_lowp low_lowp_drive low_lowp 1k
rlow_lown low_lown_drive low_lown 1k
clow_lowp low_lowp avss 200f
clow_lown low_lown avss 200f
xlow_low low_lowp low_lown t3 t5 clk low_low_out low_low_outb low_low_ready avdd avss ratio_comparator
vouter_tapsp outer_tapsp_drive 0 0.7000
vouter_tapsn outer_tapsn_drive 0 1.1000
router_tapsp outer_tapsp_drive outer_tapsp 1k
router_tapsn outer_tapsn_drive outer_tapsn 1k
couter_tapsp outer_tapsp avss 200f
couter_tapsn outer_tapsn avss 200f
xouter_taps outer_tapsp outer_tapsn t1 t7 clk outer_taps_out outer_taps_outb outer_taps_ready avdd avss ratio_comparator
vouter_lowp outer_lowp_drive 0 0.6500
vouter_lown outer_lown_drive 0 1.0500
router_lowp outer_lowp_drive outer_lowp 1k
router_lown outer_lown_drive outer_lown 1k
couter_lowp outer_lowp avss 200f
couter_lown outer_lown avss 200f
xouter_low outer_lowp outer_lown t1 t7 clk outer_low_out outer_low_outb outer_low_ready avdd avss ratio_comparator

.options reltol=1e-4

.control
set num_threads=1
save v(avdd) v(high_taps_out) v(high_low_out) v(low_taps_out) v(low_low_out) v(outer_taps_out) v(outer_low_out)

* bisection of every trip point at once, 12 steps
* the search state lives in the const plot, since every tran opens a plot of its own
setplot const
let high_taps_below = 0.0
let high_taps_above = 0.3
let high_low_below = 0.0
let high_low_above = 0.3
let low_taps_below = -0.3
let low_taps_above = 0.0
let low_low_below = -0.3
let low_low_above = 0.0
let outer_taps_below = -0.6
let outer_taps_above = -0.2
let outer_low_below = -0.6
let outer_low_above = -0.2
repeat 12
  setplot const
  let high_taps_mid = (high_taps_below + high_taps_above) / 2
  let high_tapsp_level = 0.9 + high_taps_mid / 2
  let high_tapsn_level = 0.9 - high_taps_mid / 2
  alter vhigh_tapsp dc = $&high_tapsp_level
  alter vhigh_tapsn dc = $&high_tapsn_level
  let high_low_mid = (high_low_below + high_low_above) / 2
  let high_lowp_level = 0.85 + high_low_mid / 2
  let high_lown_level = 0.85 - high_low_mid / 2
  alter vhigh_lowp dc = $&high_lowp_level
  alter vhigh_lown dc = $&high_lown_level
  let low_taps_mid = (low_taps_below + low_taps_above) / 2
  let low_tapsp_level = 0.9 + low_taps_mid / 2
  let low_tapsn_level = 0.9 - low_taps_mid / 2
  alter vlow_tapsp dc = $&low_tapsp_level
  alter vlow_tapsn dc = $&low_tapsn_level
  let low_low_mid = (low_low_below + low_low_above) / 2
  let low_lowp_level = 0.85 + low_low_mid / 2
  let low_lown_level = 0.85 - low_low_mid / 2
  alter vlow_lowp dc = $&low_lowp_level
  alter vlow_lown dc = $&low_lown_level
  let outer_taps_mid = (outer_taps_below + outer_taps_above) / 2
  let outer_tapsp_level = 0.9 + outer_taps_mid / 2
  let outer_tapsn_level = 0.9 - outer_taps_mid / 2
  alter vouter_tapsp dc = $&outer_tapsp_level
  alter vouter_tapsn dc = $&outer_tapsn_level
  let outer_low_mid = (outer_low_below + outer_low_above) / 2
  let outer_lowp_level = 0.85 + outer_low_mid / 2
  let outer_lown_level = 0.85 - outer_low_mid / 2
  alter vouter_lowp dc = $&outer_lowp_level
  alter vouter_lown dc = $&outer_lown_level
  tran 0.1n 56n 0 0.2n
  meas tran supply find v(avdd) at=54n
  meas tran high_taps_decision find v(high_taps_out) at=54n
  let high_taps_fired = high_taps_decision gt supply / 2
  set high_taps_fired = $&high_taps_fired
  meas tran high_low_decision find v(high_low_out) at=54n
  let high_low_fired = high_low_decision gt supply / 2
  set high_low_fired = $&high_low_fired
  meas tran low_taps_decision find v(low_taps_out) at=54n
  let low_taps_fired = low_taps_decision gt supply / 2
  set low_taps_fired = $&low_taps_fired
  meas tran low_low_decision find v(low_low_out) at=54n
  let low_low_fired = low_low_decision gt supply / 2
  set low_low_fired = $&low_low_fired
  meas tran outer_taps_decision find v(outer_taps_out) at=54n
  let outer_taps_fired = outer_taps_decision gt supply / 2
  set outer_taps_fired = $&outer_taps_fired
  meas tran outer_low_decision find v(outer_low_out) at=54n
  let outer_low_fired = outer_low_decision gt supply / 2
  set outer_low_fired = $&outer_low_fired
  setplot const
  if $high_taps_fired
    let high_taps_above = high_taps_mid
  else
    let high_taps_below = high_taps_mid
  end
  if $high_low_fired
    let high_low_above = high_low_mid
  else
    let high_low_below = high_low_mid
  end
  if $low_taps_fired
    let low_taps_above = low_taps_mid
  else
    let low_taps_below = low_taps_mid
  end
  if $low_low_fired
    let low_low_above = low_low_mid
  else
    let low_low_below = low_low_mid
  end
  if $outer_taps_fired
    let outer_taps_above = outer_taps_mid
  else
    let outer_taps_below = outer_taps_mid
  end
  if $outer_low_fired
    let outer_low_above = outer_low_mid
  else
    let outer_low_below = outer_low_mid
  end
end

let trip_high_taps_mv = (high_taps_below + high_taps_above) / 2 * 1e3
let trip_high_low_mv = (high_low_below + high_low_above) / 2 * 1e3
let trip_low_taps_mv = (low_taps_below + low_taps_above) / 2 * 1e3
let trip_low_low_mv = (low_low_below + low_low_above) / 2 * 1e3
let trip_outer_taps_mv = (outer_taps_below + outer_taps_above) / 2 * 1e3
let trip_outer_low_mv = (outer_low_below + outer_low_above) / 2 * 1e3
print trip_high_taps_mv trip_high_low_mv trip_low_taps_mv trip_low_low_mv trip_outer_taps_mv trip_outer_low_mv
.endc
.end

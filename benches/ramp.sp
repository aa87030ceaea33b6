ramp: one segment of a slow ramp through the whole converter, an eighth of an lsb a sample
.include harness.inc

* held at the segment's start through the wake-up, then a straight ramp to its end
.param ramp_begin = 0.9u
.param ramp_time = {(ramp_to - ramp_from) * 128 * 8 * period}
vsrcp srcp 0 pwl(0 {0.9 + ramp_from / 2} {ramp_begin} {0.9 + ramp_from / 2}
+ {ramp_begin + ramp_time} {0.9 + ramp_to / 2})
vsrcn srcn 0 pwl(0 {0.9 - ramp_from / 2} {ramp_begin} {0.9 - ramp_from / 2}
+ {ramp_begin + ramp_time} {0.9 - ramp_to / 2})

* awake from 0.125 us
vpd pd_board 0 pwl(0 {dvdd} 125n {dvdd} 126n 0)

.save v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(srcp) v(srcn)

* steps up to 5 ns, as in the other whole-converter benches
.tran 1n {ramp_begin + ramp_time + 5 * period} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(srcp) v(srcn)
quit
.endc
.end

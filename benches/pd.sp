pd: a burst, power-down with the clock running, and a second burst, with opposite inputs held through the wake-ups
.include harness.inc

* +0.3 V through the first wake-up and burst, -0.3 V from within the power-down through the second wake-up
vsrcp srcp 0 pwl(0 1.05 1.9u 1.05 1.901u 0.75)
vsrcn srcn 0 pwl(0 0.75 1.9u 0.75 1.901u 1.05)

* release at 0.125 us, a 30 ns pulse 0.2 us into that wake-up, power-down from 1.655 to 2.655 us
vpd pd_board 0 pwl(0 {dvdd} 125n {dvdd} 126n 0 325n 0 326n {dvdd} 355n {dvdd} 356n 0
+ 1655n 0 1656n {dvdd} 2655n {dvdd} 2656n 0)

.save v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(pd_board) v(srcp) v(srcn) v(sleep) i(vavdd)

* avdd only, the logic's supply is apart; read once the power-down has settled
.meas tran iavdd avg i(vavdd) from=2.15u to=2.65u
.meas tran avdd_ua param='-iavdd*1e6'
.meas tran sleep_v min v(sleep) from=2.15u to=2.65u

.control
set wr_singlescale
set wr_vecnames
* steps up to 5 ns: the default limit of one tstep held nearly half of all time points at 1 ns
tran 1n 4.0u 0 5n
wrdata pd.txt v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(pd_board) v(srcp) v(srcn) v(sleep) i(vavdd)
* with .meas cards in the deck, batch mode runs the analysis again after this section unless it quits here,
* and the logic under d_cosim can't serve a second run
quit
.endc
.end

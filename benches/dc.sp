dc: wake-up and offset of the whole converter, with the input held away from zero through each wake-up
.include harness.inc
.param qs = 0.9765625m

* +0.3 V through wake-up a, -0.3 V through wake-up b, then quarter-lsb steps around zero
vsrcp srcp 0 pwl(0 1.05 2.0u 1.05 2.001u 0.75 3.075u 0.75
+ 3076n {0.9-4*qs} 3175n {0.9-4*qs} 3176n {0.9-3*qs} 3275n {0.9-3*qs}
+ 3276n {0.9-2*qs} 3375n {0.9-2*qs} 3376n {0.9-qs} 3475n {0.9-qs}
+ 3476n 0.9 3575n 0.9 3576n {0.9+qs} 3675n {0.9+qs}
+ 3676n {0.9+2*qs} 3775n {0.9+2*qs} 3776n {0.9+3*qs} 3875n {0.9+3*qs})
vsrcn srcn 0 pwl(0 0.75 2.0u 0.75 2.001u 1.05 3.075u 1.05
+ 3076n {0.9+4*qs} 3175n {0.9+4*qs} 3176n {0.9+3*qs} 3275n {0.9+3*qs}
+ 3276n {0.9+2*qs} 3375n {0.9+2*qs} 3376n {0.9+qs} 3475n {0.9+qs}
+ 3476n 0.9 3575n 0.9 3576n {0.9-qs} 3675n {0.9-qs}
+ 3676n {0.9-2*qs} 3775n {0.9-2*qs} 3776n {0.9-3*qs} 3875n {0.9-3*qs})

* release at 0.125 us, a 30 ns pulse during that wake-up, power-down again from 1.955 to 2.125 us
vpd pd_board 0 pwl(0 {dvdd} 125n {dvdd} 126n 0 325n 0 326n {dvdd} 355n {dvdd} 356n 0
+ 1955n 0 1956n {dvdd} 2125n {dvdd} 2126n 0)

.save v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(pd_board) v(srcp) v(srcn) i(vavdd)
+ v(sleep) v(init) v(zero) v(xanalog.vbn)

* analog figure beside the codes, so each mismatch sample shows its own draw
.meas tran iavdd avg i(vavdd) from=3.1u to=4.2u
.meas tran avdd_active_ma param='-iavdd*1e3'

.control
set wr_singlescale
set wr_vecnames
* steps up to 5 ns: the default limit of one tstep held nearly half of all time points at 1 ns
tran 1n 4.3u 0 5n
wrdata dc.txt v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(pd_board) v(srcp) v(srcn) v(sleep) v(init) v(zero) v(xanalog.vbn)
* with .meas cards in the deck, batch mode runs the analysis again after this section unless it quits here,
* and the logic under d_cosim can't serve a second run
quit
.endc
.end

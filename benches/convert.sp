convert: whole converter on a 64-sample coherent sine at 29/64 of 10 MS/s
.include harness.inc

* 0.48 V differential peak, 4.53125 MHz, over the 64 samples from 0.9 us, then overrange of each sign: 0.7 V
* differential for two samples, each followed by a level inside the range of the other sign (24 lsb), so the
* first code after it shows what the shared ota remembers. The overrange starts a sample after the record, since
* its 1 ns step in the amplify phase of the record's last sample moved that code by 3.6 lsb at fast_hot.
* the sources depend on time and on the overrange steps alone: a product of two node voltages here made the
* operating point fail at slow_cold
vover over 0 pwl(0 0 7375n 0 7376n 0.35 7575n 0.35 7576n -0.09375 7675n -0.09375 7676n -0.35
+ 7875n -0.35 7876n 0.09375 7975n 0.09375 7976n 0)
bsrcp srcp 0 v = 0.9 + (time < 7.375u ? 0.24*sin(2*pi*4.53125meg*time) : 0) + v(over)
bsrcn srcn 0 v = 0.9 - (time < 7.375u ? 0.24*sin(2*pi*4.53125meg*time) : 0) - v(over)

* awake from 0.125 us
vpd pd_board 0 pwl(0 {dvdd} 125n {dvdd} 126n 0)

.save v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(srcp) v(srcn) i(vavdd) i(vdvdd)

* power over the sine record, both supplies
.meas tran iavdd avg i(vavdd) from=1.2u to=7.2u
.meas tran idvdd avg i(vdvdd) from=1.2u to=7.2u
.meas tran power_mw param='-(iavdd*vdd + idvdd*dvdd)*1e3'

.control
set wr_singlescale
set wr_vecnames
* steps up to 5 ns: the default limit of one tstep held nearly half of all time points at 1 ns
tran 1n 8.4u 0 5n
wrdata convert.txt v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(srcp) v(srcn)
* with .meas cards in the deck, batch mode runs the analysis again after this section unless it quits here,
* and the logic under d_cosim can't serve a second run
quit
.endc
.end

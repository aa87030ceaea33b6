dc: wake-up and offset of the whole converter, with the input held away from zero through the wake-up
.include harness.inc
.param qs = 0.9765625m

* held input of +-0.3 V through the wake-up, its sign drawn from the run's seed
* a gaussian draw, since the uniform one came out positive for eight of the first ten seeds. The behavioural
* source only sets the level, and pwl and controlled sources drive the input: a behavioural input fed from the
* seeded source made the run over three times slower.
* The zero sample is taken on the (4 + wake_cycles)th rising clock edge after the release, and the held input
* ends a quarter period after it, before the first conversion samples.
.param zero_edge = {(ceil(125n/period) + 3 + wake0 + 2*wake1 + 4*wake2 + 8*wake3)*period}
.param hold_end = {zero_edge + 0.75*period}
vheld held 0 dc 0 trrandom(2 10u 0 1 0)
vgate gate 0 pwl(0 0 5n 0 6n 1 {hold_end} 1 {hold_end+1n} 0)
bhold hold 0 v = v(gate) * (v(held) < 0 ? -0.15 : 0.15)

* then half an lsb for every conversion: each code sits on an ideal code edge, so each one shows on its own
* whether the offset after subtraction is inside one lsb
vstepp stepp 0 pwl(0 0.9 {hold_end} 0.9 {hold_end+1n} {0.9+2*qs})
vstepn stepn 0 pwl(0 0.9 {hold_end} 0.9 {hold_end+1n} {0.9-2*qs})
esrcp srcp stepp hold 0 1
esrcn srcn stepn hold 0 -1

* release at 0.125 us
vpd pd_board 0 pwl(0 {dvdd} 125n {dvdd} 126n 0)

.save v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(pd_board) v(srcp) v(srcn) i(vavdd)
+ v(sleep) v(init) v(zero) v(xanalog.vcmi) v(xanalog.vbcm) v(xanalog.vbn) v(xanalog.vbp) v(xanalog.vbnc) v(xanalog.vbpc)
+ v(xanalog.t1) v(xanalog.t3) v(xanalog.t4) v(xanalog.t5) v(xanalog.t7)
+ v(xanalog.o12p) v(xanalog.o12n) v(xanalog.o34p) v(xanalog.o34n) v(xanalog.o5p) v(xanalog.o5n)
+ v(xanalog.phi1e) v(xanalog.phi2e)

* analog figure beside the codes, so each mismatch sample shows its own draw
.meas tran iavdd avg i(vavdd) from=1.2u to=1.7u
.meas tran avdd_active_ma param='-iavdd*1e3'

.control
set wr_singlescale
set wr_vecnames
* steps up to 5 ns: the default limit of one tstep held nearly half of all time points at 1 ns
tran 1n 1.85u 0 5n
wrdata dc.txt v(clk_logic) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(z0) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(pd_board) v(srcp) v(srcn) v(sleep) v(init) v(zero) v(xanalog.vcmi) v(xanalog.vbcm) v(xanalog.vbn) v(xanalog.vbp) v(xanalog.vbnc) v(xanalog.vbpc) v(xanalog.t1) v(xanalog.t3) v(xanalog.t4) v(xanalog.t5) v(xanalog.t7) v(xanalog.o12p) v(xanalog.o12n) v(xanalog.o34p) v(xanalog.o34n) v(xanalog.o5p) v(xanalog.o5n) v(xanalog.phi1e) v(xanalog.phi2e)
* with .meas cards in the deck, batch mode runs the analysis again after this section unless it quits here,
* and the logic under d_cosim can't serve a second run
quit
.endc
.end

model parameters: common mode of a residue held by the ota's switched-capacitor loop, against the taps
.include ../../circuits/ratio_ota.sp
.include ../../circuits/ratio_bias.sp
.include ../../circuits/ratio_core.sp
.include ../../circuits/ratio_ladder.sp

vdd avdd 0 {vdd}
vss avss 0 0
xbias vbn vbp vbnc vbpc vbcm vcmi avss avdd avss ratio_bias

* ladder on the board's references, its mid-point the refresh level
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder

* stage a amplifying a 0.25 V residue into stage b, as in the mdac deck, with the refresh sets clocked at 10 MHz
* and init for the first 300 ns
vphi1 phi1 0 pulse(0 {vdd} 1n 0.3n 0.3n 48n 100n)
vphi1b phi1b 0 pulse({vdd} 0 1n 0.3n 0.3n 48n 100n)
vphi2 phi2 0 pulse(0 {vdd} 51n 0.3n 0.3n 48n 100n)
vphi2b phi2b 0 pulse({vdd} 0 51n 0.3n 0.3n 48n 100n)
vinit init 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vinitb initb 0 pwl(0 0 300n 0 301n {vdd})
xcore asp asn outp outn t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm
+ avdd avss drvp outp drvn outn avss avdd avdd avss
+ outp outp outn outn avdd avss avss avdd ratio_core
rdcp asp vcmi 1e12
rdcn asn vcmi 1e12
cloadp outp avss 50f
cloadn outn avss 50f
vdrvp drvp_src t4 -0.0625
vdrvn drvn_src t4 0.0625
rdrvp drvp_src drvp 2k
rdrvn drvn_src drvn 2k

.control
set num_threads=1
save outp outn t3 t5
tran 0.1n 900n 0 1n
* the residue's common mode at the ends of four phases from the third after init, against the stage taps
let common = (v(outp) + v(outn)) / 2 - (v(t3) + v(t5)) / 2
meas tran cm_a find common at=549n
meas tran cm_b find common at=599n
meas tran cm_c find common at=849n
meas tran cm_d find common at=899n
let residue_cm_mv = (cm_a + cm_b + cm_c + cm_d) / 4 * 1e3
print residue_cm_mv
quit
.endc
.end

* stage a of ratio_core in its amplify phase, stage b sampling its outputs, as in the mdac bench of the core
.include ../../circuits/ratio_ota.sp
.include ../../circuits/ratio_bias.sp
.include ../../circuits/ratio_core.sp

vdd avdd 0 {vdd}
vss avss 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
xbias vbn vbp vbnc vbpc vbcm vcmi avss avdd avss ratio_bias

xcore asp asn outp outn vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm
+ avdd avss drvp outp drvn outn avss avdd avdd avss
+ outp outp outn outn avdd avss avss avdd ratio_core
rdcp asp vcmi 1e12
rdcn asn vcmi 1e12
cloadp outp avss 50f
cloadn outn avss 50f

* dac side of cs through the switch resistance: the residue steps across its whole range (1 V) at 20 ns, then
* back by 50 mV at 120 ns
vdrvp drvp_src vcm dc 0 ac 0.5 pwl(0 -0.25 20n -0.25 20.2n 0.25 120n 0.25 120.2n 0.225)
vdrvn drvn_src vcm dc 0 ac 0.5 180 pwl(0 0.25 20n 0.25 20.2n -0.25 120n -0.25 120.2n -0.225)
rdrvp drvp_src drvp 2k
rdrvn drvn_src drvn 2k

* the switched-capacitor cmfb has no dc path, so its control node gets its settled level through 100 megohm
.subckt cm_level outp outn cmfb vcm vbcm
bcm level 0 v = (v(outp) + v(outn)) / 2 + v(vbcm) - v(vcm)
rcm level cmfb 1e8
.ends cm_level
xlevel outp outn xcore.xota.cmfb vcm vbcm cm_level

.nodeset v(outp)=0.9 v(outn)=0.9

ratio_core closed-loop gain of stage a in its amplify phase, the core alone
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_core.sp

* supplies, common mode and bias
vdd avdd 0 {vdd}
vss avss 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
xbias vbn vbp vbnc vbpc vbcm vcmi avss avdd avss ratio_bias

* stage a amplifies in phi2: summing nodes on the ota inputs, cf across the outputs, cs driven.
* stage b samples the outputs as the next stage does, top plates at vcmi.
xcore asp asn outp outn vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss drvp outp drvn outn avss avdd avdd avss outp outp outn outn avdd avss avss avdd ratio_core
* the summing switches' junctions leak, and at fast_hot they pull a floating input 0.3 v below vcmi, where the
* ota has less gain; 1 gigaohm holds the inputs near vcmi, as the top plates do every cycle, and adds under
* 0.01 % of the loop's admittance at 10 khz
rdcp asp vcmi 1e9
rdcn asn vcmi 1e9

* comparators of the next stage and the output wiring, as in the stability bench
cloadp outp avss 50f
cloadn outn avss 50f

* dac side of cs through the switch resistance
vdrvp drvp_src vcm dc 0 ac 0.5
vdrvn drvn_src vcm dc 0 ac 0.5 180
rdrvp drvp_src drvp 2k
rdrvn drvn_src drvn 2k

* the switched-capacitor cmfb has no dc path, so its control node gets its settled level through 100 megohm
.subckt cm_level outp outn cmfb vcm vbcm
bcm level 0 v = (v(outp) + v(outn)) / 2 + v(vbcm) - v(vcm)
rcm level cmfb 1e8
.ends cm_level
xlevel outp outn xcore.xota.cmfb vcm vbcm cm_level

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
ac lin 1 10k 10k

* cs/cf is one, so the inverting gain is one less the loop-gain error
let gain = -(v(outp) - v(outn)) / (v(drvp) - v(drvn))
let mdac_gain = mag(gain)
let gain_error_pct = 100 * abs(1 - mdac_gain)
echo "mdac_gain = $&mdac_gain"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end

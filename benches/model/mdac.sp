model parameters: capacitors, gain and settling of one core
.include mdac_loop.inc

* two more cores in init, for the capacitors: the ota inputs held at vcmi through sources that read the current,
* with the summing switches of the stage that amplifies closed onto them, the other stage's top plates on vcmi,
* and the ota outputs on the cf plates of the stage that amplifies, as in the loop; the sources override the init
* switches
xacaps sum_ap_a sum_an_a a_afp a_afn vcm vcmi avss avdd avss avdd avdd avss vbn vbp vbnc vbpc vbcm
+ avdd avss a_asp a_afp a_asn a_afn avss avdd avdd avss
+ a_bsp a_bfp a_bsn a_bfn avdd avss avss avdd ratio_core
vsum_ap sum_ap_a vcmi 0
vsum_an sum_an_a vcmi 0
va_asp a_asp vcm dc 0 ac 0
va_asn a_asn vcm dc 0 ac 0 180
va_afp a_afp vcm dc 0 ac 0
va_afn a_afn vcm dc 0 ac 0 180
va_bsp a_bsp vcm dc 0 ac 0
va_bsn a_bsn vcm dc 0 ac 0 180
va_bfp a_bfp vcm dc 0 ac 0
va_bfn a_bfn vcm dc 0 ac 0 180

xbcaps sum_bp_b sum_bn_b b_bfp b_bfn vcm vcmi avss avdd avss avdd avdd avss vbn vbp vbnc vbpc vbcm
+ avdd avss b_asp b_afp b_asn b_afn avdd avss avss avdd
+ b_bsp b_bfp b_bsn b_bfn avss avdd avdd avss ratio_core
vsum_bp sum_bp_b vcmi 0
vsum_bn sum_bn_b vcmi 0
vb_asp b_asp vcm dc 0 ac 0
vb_asn b_asn vcm dc 0 ac 0 180
vb_afp b_afp vcm dc 0 ac 0
vb_afn b_afn vcm dc 0 ac 0 180
vb_bsp b_bsp vcm dc 0 ac 0
vb_bsn b_bsn vcm dc 0 ac 0 180
vb_bfp b_bfp vcm dc 0 ac 0
vb_bfn b_bfn vcm dc 0 ac 0 180

.control
set num_threads=1
save outp outn asp asn drvp drvn vsum_ap#branch vsum_an#branch vsum_bp#branch vsum_bn#branch

* loop at 10 kHz: closed-loop gain over cs/cf and the ota's own gain
ac lin 1 10k 10k
let mdac_gain = mag((v(outp) - v(outn)) / (v(drvp) - v(drvn)))
let ota_gain = mag((v(outp) - v(outn)) / (v(asp) - v(asn)))
echo "mdac_gain = $&mdac_gain"
echo "ota_gain = $&ota_gain"

* capacitors as the loop sees them, driven differentially, so that coupling across the axis counts: cs from its
* own plates, cf from its own plates with the other stage's, which sample the outputs while this stage amplifies
alter vdrvp acmag = 0
alter vdrvn acmag = 0
alter va_asp acmag = 1
alter va_asn acmag = 1
ac lin 1 10k 10k
let cs_a = (mag(vsum_ap#branch) + mag(vsum_an#branch)) / 2 / (2 * pi * 1e4)
echo "cs_a = $&cs_a"
alter va_asp acmag = 0
alter va_asn acmag = 0
alter va_afp acmag = 1
alter va_afn acmag = 1
alter va_bsp acmag = 1
alter va_bsn acmag = 1
alter va_bfp acmag = 1
alter va_bfn acmag = 1
ac lin 1 10k 10k
let cf_a = (mag(vsum_ap#branch) + mag(vsum_an#branch)) / 2 / (2 * pi * 1e4)
echo "cf_a = $&cf_a"
alter va_afp acmag = 0
alter va_afn acmag = 0
alter va_bsp acmag = 0
alter va_bsn acmag = 0
alter va_bfp acmag = 0
alter va_bfn acmag = 0
alter vb_bsp acmag = 1
alter vb_bsn acmag = 1
ac lin 1 10k 10k
let cs_b = (mag(vsum_bp#branch) + mag(vsum_bn#branch)) / 2 / (2 * pi * 1e4)
echo "cs_b = $&cs_b"
alter vb_bsp acmag = 0
alter vb_bsn acmag = 0
alter vb_bfp acmag = 1
alter vb_bfn acmag = 1
alter vb_asp acmag = 1
alter vb_asn acmag = 1
alter vb_afp acmag = 1
alter vb_afn acmag = 1
ac lin 1 10k 10k
let cf_b = (mag(vsum_bp#branch) + mag(vsum_bn#branch)) / 2 / (2 * pi * 1e4)
echo "cf_b = $&cf_b"
alter vb_bfp acmag = 0
alter vb_bfn acmag = 0
alter vb_asp acmag = 0
alter vb_asn acmag = 0
alter vb_afp acmag = 0
alter vb_afn acmag = 0

* settling: slew rate on the 1 V step, past the first half nanosecond
* of feedthrough, and the time constant from the tail of the 50 mV one
tran 0.02n 220n 0 0.1n
let residue = v(outp) - v(outn)
let slope = abs(deriv(residue))
meas tran ota_slew max slope from=20.5n to=80n
meas tran before find residue at=119n
meas tran after find residue at=219n
let step = abs(after - before)
let error = abs(residue - after)
let high = 0.1 * step
let low = 0.01 * step
meas tran error_high when error=$&high fall=last from=120n
meas tran error_low when error=$&low fall=last from=120n
let loop_tau = (error_low - error_high) / ln(10)
echo "loop_tau = $&loop_tau"
quit
.endc
.end

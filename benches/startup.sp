ratio_bias start-up after power-down release and after a supply ramp
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_ota_wired.sp
.include ../circuits/ratio_bias.sp

.param trel=1u

* three otas on one bias, held in init as during wake-up
.subckt loaded_bias sleep avdd bias_avdd avss vcm
xbias vbn vbp vbnc vbpc vbcm vcmi sleep bias_avdd avss ratio_bias
xota12 in12p in12n out12p out12n vcm vcmi avss avdd avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss ratio_ota_wired
xota34 in34p in34n out34p out34n vcm vcmi avss avdd avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss ratio_ota_wired
xota5 in5p in5n out5p out5n vcm vcmi avss avdd avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss ratio_ota_wired
cin12p in12p avss 250f
cin12n in12n avss 250f
cin34p in34p avss 250f
cin34n in34n avss 250f
cin5p in5p avss 250f
cin5n in5n avss 250f
cout12p out12p avss 355f
cout12n out12n avss 355f
cout34p out34p avss 355f
cout34n out34n avss 355f
cout5p out5p avss 355f
cout5n out5n avss 355f
.ends loaded_bias

* release: supply steady, sleep falls
vrel_avdd rel_avdd 0 {vdd}
vrel_bias rel_avdd rel_bias 0
vrel_sleep rel_sleep_src 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
rrel_sleep rel_sleep_src rel_sleep 50
vrel_vcm rel_vcm_src 0 0.9
rrel_vcm rel_vcm_src rel_vcm 50
xrel rel_sleep rel_avdd rel_bias 0 rel_vcm loaded_bias

* supply ramp from zero, sleep low; both events end at 1 us so that neither
* copy sees the other's breakpoint inside its settling window
vramp_avdd ramp_avdd 0 pwl(0 0 1u {vdd})
vramp_bias ramp_avdd ramp_bias 0
vramp_vcm ramp_vcm_src 0 pwl(0 0 1u 0.9)
rramp_vcm ramp_vcm_src ramp_vcm 50
xramp 0 ramp_avdd ramp_bias 0 ramp_vcm loaded_bias

.control
set num_threads=1
save i(vrel_bias) @m.xrel.xbias.xpbn.msky130_fd_pr__pfet_01v8[id] @m.xramp.xbias.xpbn.msky130_fd_pr__pfet_01v8[id]
tran 1n 4u
let t_rel = 1u
let t_ramp = 1u

* the mirror that feeds vbn, final values from the last 0.5 us
let ibn_rel = @m.xrel.xbias.xpbn.msky130_fd_pr__pfet_01v8[id]
let ibn_ramp = @m.xramp.xbias.xpbn.msky130_fd_pr__pfet_01v8[id]
meas tran irel_final avg ibn_rel from=3.5u to=4u
meas tran iramp_final avg ibn_ramp from=3.5u to=4u
meas tran ibias_final avg i(vrel_bias) from=3.5u to=4u
let err_rel = abs(ibn_rel / irel_final - 1)
let err_ramp = abs(ibn_ramp / iramp_final - 1)
meas tran t_rel_in when err_rel=0.01 cross=last
meas tran t_ramp_in when err_ramp=0.01 cross=last

let settle_release_us = (t_rel_in - t_rel) * 1e6
* the ramp is timed from its end, and a current already inside 1% then counts as zero
let settle_ramp_us = (t_ramp_in - t_ramp) * 1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
let settle_us = settle_release_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
let bias_ua = ibias_final * 1e6
echo "bias_ua = $&bias_ua"
echo "settle_release_us = $&settle_release_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
.endc
.end

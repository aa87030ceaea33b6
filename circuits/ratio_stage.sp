* ratio_stage: switches, dac decoder and comparators of one 1.5-bit stage
* the capacitors, and the top-plate and summing switches, sit in ratio_core; the stage reaches the bottom
* plates through bs/bf.
.subckt ratio_stage vinp vinn bsp bfp bsn bfn otap otan outp outn
+ refp refn vcm t3 t5 ps psb pa pab strobe zero hold dh dl avdd avss

* sampling and zero switch enables
xzinv zero avss avss avdd avdd zerob sky130_fd_sc_hd__inv_1
xsen ps zerob avss avss avdd avdd sin sky130_fd_sc_hd__and2_1
xsenb sin avss avss avdd avdd sinb sky130_fd_sc_hd__inv_1
xzen ps zero avss avss avdd avdd zon sky130_fd_sc_hd__and2_1
xzenb zon avss avss avdd avdd zonb sky130_fd_sc_hd__inv_1

* input onto both bottom plates
xinsp vinp bsp sin sinb avdd avss ratio_switch w=2
xinfp vinp bfp sin sinb avdd avss ratio_switch w=2
xinsn vinn bsn sin sinb avdd avss ratio_switch w=2
xinfn vinn bfn sin sinb avdd avss ratio_switch w=2

* zero conversion, behind the input switches so the source is never shorted
xzsp bsp vcm zon zonb avdd avss ratio_switch w=1
xzfp bfp vcm zon zonb avdd avss ratio_switch w=1
xzsn bsn vcm zon zonb avdd avss ratio_switch w=1
xzfn bfn vcm zon zonb avdd avss ratio_switch w=1

* amplify: cf around the shared ota
xcfp bfp outp pa pab avdd avss ratio_switch w=2
xcfn bfn outn pa pab avdd avss ratio_switch w=2

* ota balance in the non-overlap gap
* both phases are low there and every switch around the ota is open. Shorting its inputs and its outputs clears
* what a saturated phase leaves behind, which after an overrange put 7 lsb into the next sample's code.
xbin_na otap psb bin_n avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, keeps beta
xbin_nb bin_n pab otan avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbin_pa otap ps bin_p avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbin_pb bin_p pa otan avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbout_na outp psb bout_n avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 ff a side within a 1.1 ns gap
xbout_nb bout_n pab outn avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbout_pa outp ps bout_p avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbout_pb bout_p pa outn avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparators at +125 mV (h) and -125 mV (l)
xcmph vinp vinn t5 t3 strobe dh dhb readyh avdd avss ratio_comparator
xcmpl vinp vinn t3 t5 strobe dl dlb readyl avdd avss ratio_comparator

* dac decoder; cs waits at vcm until both decisions are in
xholdb hold avss avss avdd avdd holdb sky130_fd_sc_hd__inv_1
xen pa readyh readyl holdb avss avss avdd avdd en sky130_fd_sc_hd__and4_1
xselp en dh avss avss avdd avdd selp sky130_fd_sc_hd__and2_1
xselm en dlb avss avss avdd avdd selm sky130_fd_sc_hd__and2_1
xselpb selp avss avss avdd avdd selpb sky130_fd_sc_hd__inv_1
xselmb selm avss avss avdd avdd selmb sky130_fd_sc_hd__inv_1
xsel0 pa selpb selmb avss avss avdd avdd sel0 sky130_fd_sc_hd__and3_1
xsel0b sel0 avss avss avdd avdd sel0b sky130_fd_sc_hd__inv_1

* dac switches; d = +1 puts refp on the positive side
xdpp bsp refp selp selpb avdd avss ratio_switch w=2
xdp0 bsp vcm sel0 sel0b avdd avss ratio_switch w=2
xdpm bsp refn selm selmb avdd avss ratio_switch w=2
xdnp bsn refn selp selpb avdd avss ratio_switch w=2
xdn0 bsn vcm sel0 sel0b avdd avss ratio_switch w=2
xdnm bsn refp selm selmb avdd avss ratio_switch w=2
.ends ratio_stage

ratio_ota loop gain in each sharing phase, common-mode loop and open-loop gain
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_ota_wired.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_core.sp
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_flash.sp

* one stage's switches around its capacitors, widths as in ratio_stage; the top-plate and summing switches are
* the core's own
* son: sampling, aon: amplify with the dac at vcm
.subckt stage_switches vinp vinn bsp bfp bsn bfn otap otan outp outn
+ vcm vcmi refp refn son sonb aon aonb avdd avss
xinsp vinp bsp son sonb avdd avss ratio_switch w=2
xinfp vinp bfp son sonb avdd avss ratio_switch w=2
xinsn vinn bsn son sonb avdd avss ratio_switch w=2
xinfn vinn bfn son sonb avdd avss ratio_switch w=2
xzsp bsp vcm avss avdd avdd avss ratio_switch w=1
xzfp bfp vcm avss avdd avdd avss ratio_switch w=1
xzsn bsn vcm avss avdd avdd avss ratio_switch w=1
xzfn bfn vcm avss avdd avdd avss ratio_switch w=1
xcfp bfp outp aon aonb avdd avss ratio_switch w=2
xcfn bfn outn aon aonb avdd avss ratio_switch w=2
xdpp bsp refp avss avdd avdd avss ratio_switch w=2
xdp0 bsp vcm aon aonb avdd avss ratio_switch w=2
xdpm bsp refn avss avdd avdd avss ratio_switch w=2
xdnp bsn refn avss avdd avdd avss ratio_switch w=2
xdn0 bsn vcm aon aonb avdd avss ratio_switch w=2
xdnm bsn refp avss avdd avdd avss ratio_switch w=2
xbin_na otap sonb bin_n avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbin_nb bin_n aonb otan avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbin_pa otap son bin_p avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbin_pb bin_p aon otan avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbout_na outp sonb bout_n avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbout_nb bout_n aonb outn avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbout_pa outp son bout_p avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbout_pb bout_p aon outn avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends stage_switches

* comparators and wiring on a shared ota output
* all four in reset; a latched pair solves to its metastable point in the operating point
.subckt output_load outp outn avdd avss
vt3 t3 avss 0.8375
vt5 t5 avss 0.9625
xcmp1h outp outn t5 t3 avss c1h_p c1h_n c1h_r avdd avss ratio_comparator
xcmp1l outp outn t3 t5 avss c1l_p c1l_n c1l_r avdd avss ratio_comparator
xcmp2h outp outn t5 t3 avss c2h_p c2h_n c2h_r avdd avss ratio_comparator
xcmp2l outp outn t3 t5 avss c2l_p c2l_n c2l_r avdd avss ratio_comparator
cwirep outp avss 18f
cwiren outn avss 18f
.ends output_load

* odd phase of a shared ota: array a amplifies, array b samples the output,
* and the next core's input switches are open; the core itself is placed at top level
* the core holds array a's summing switches open, and a copy here returns its summing nodes (asump, asumn,
* inside the core) into the replica, with an open copy for array b's summing switch
.subckt case_odd otap otan outp outn vcm vcmi refp refn ph1 ph1b ph2 ph2b
+ vbn vbp vbnc vbpc vbcm avdd avss
+ absp abfp absn abfn asump asumn bbsp bbfp bbsn bbfn
xsa vcm vcm absp abfp absn abfn retp retn outp outn vcm vcmi refp refn
+ avss avdd avdd avss avdd avss stage_switches
xsb outp outn bbsp bbfp bbsn bbfn retp retn outp outn vcm vcmi refp refn
+ avdd avss avss avdd avdd avss stage_switches
xreturnp asump retp avdd avss avdd avss ratio_switch w=2
xreturnn asumn retn avdd avss avdd avss ratio_switch w=2
xopenp retp vcmi avss avdd avdd avss ratio_switch w=2
xopenn retn vcmi avss avdd avdd avss ratio_switch w=2
xnsp outp vcm avss avdd avdd avss ratio_switch w=2
xnfp outp vcm avss avdd avdd avss ratio_switch w=2
xnsn outn vcm avss avdd avdd avss ratio_switch w=2
xnfn outn vcm avss avdd avdd avss ratio_switch w=2
xload outp outn avdd avss output_load
.ends case_odd

* even phase of a shared ota: array b amplifies, array a samples the stage input,
* and the next core's array a samples the output; both cores are placed at top level
* array b's summing nodes (bsump, bsumn) return into the replica as in the odd phase
.subckt case_even otap otan outp outn vcm vcmi refp refn ph1 ph1b ph2 ph2b
+ vbn vbp vbnc vbpc vbcm avdd avss
+ absp abfp absn abfn bbsp bbfp bbsn bbfn bsump bsumn
+ nip nin nop non nbsp nbfp nbsn nbfn
xsa vcm vcm absp abfp absn abfn retp retn outp outn vcm vcmi refp refn
+ avdd avss avss avdd avdd avss stage_switches
xsb outp outn bbsp bbfp bbsn bbfn retp retn outp outn vcm vcmi refp refn
+ avss avdd avdd avss avdd avss stage_switches
xsn outp outn nbsp nbfp nbsn nbfn nip nin nop non vcm vcmi refp refn
+ avdd avss avss avdd avdd avss stage_switches
xreturnp bsump retp avdd avss avdd avss ratio_switch w=2
xreturnn bsumn retn avdd avss avdd avss ratio_switch w=2
xopenp retp vcmi avss avdd avdd avss ratio_switch w=2
xopenn retn vcmi avss avdd avdd avss ratio_switch w=2
xload outp outn avdd avss output_load
.ends case_even

* ota5 amplifying stage 5 into the flash and the dummy load; the core is placed at top level
.subckt case_last otap otan outp outn vcm vcmi refp refn ph1 ph1b ph2 ph2b
+ vbn vbp vbnc vbpc vbcm avdd avss
+ absp abfp absn abfn asump asumn
xsa vcm vcm absp abfp absn abfn retp retn outp outn vcm vcmi refp refn
+ avss avdd avdd avss avdd avss stage_switches
xreturnp asump retp avdd avss avdd avss ratio_switch w=2
xreturnn asumn retn avdd avss avdd avss ratio_switch w=2
xidlep outp vcm avss avdd avdd avss ratio_switch w=2
xidlen outn vcm avss avdd avdd avss ratio_switch w=2
vt1 t1 avss 0.7125
vt3 t3 avss 0.8375
vt5 t5 avss 0.9625
vt7 t7 avss 1.0875
xflash outp outn t1 t3 t5 t7 avss f1 f2 f3 avdd avss ratio_flash
cwirep outp avss 10f
cwiren outn avss 10f
.ends case_last

* loop broken at the ota input: the ota is driven on vcmi, and the summing nodes
* return into a replica ota whose outputs are held at vcm
.subckt broken_loop outp outn retp retn vcm vcmi ph1 ph1b ph2 ph2b
+ vbn vbp vbnc vbpc vbcm avdd avss
xreplica retp retn vcm vcm vcm vcmi ph1 ph1b ph2 ph2b avss avdd vbn vbp vbnc vbpc vbcm avdd avss ratio_ota_wired
rdcp retp vcmi 1e9
rdcn retn vcmi 1e9
.ends broken_loop

* supplies, references and bias
vdd avdd 0 {vdd}
vss avss 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vrefp refp_src 0 1.15
rrefp refp_src refp 50
vrefn refn_src 0 0.65
rrefn refn_src refn 50
xbias vbn vbp vbnc vbpc vbcm vcmi avss avdd avss ratio_bias

* ota12 amplifying stage 1 in phi2
x1 d1p d1n o1p o1n vcm vcmi refp refn avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss c1absp c1abfp c1absn c1abfn xc1.a_sump xc1.a_sumn c1bbsp c1bbfp c1bbsn c1bbfn case_odd
xc1 d1p d1n o1p o1n vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss c1absp c1abfp c1absn c1abfn avss avdd avss avdd c1bbsp c1bbfp c1bbsn c1bbfn avdd avss avss avdd ratio_core
xb1 o1p o1n x1.retp x1.retn vcm vcmi avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss broken_loop
v1p d1p vcmi dc 0 ac 0.5
v1n d1n vcmi dc 0 ac 0.5 180

* ota12 amplifying stage 2 in phi1
x2 d2p d2n o2p o2n vcm vcmi refp refn avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss c2absp c2abfp c2absn c2abfn c2bbsp c2bbfp c2bbsn c2bbfn xc2.b_sump xc2.b_sumn n2ip n2in n2op n2on n2bsp n2bfp n2bsn n2bfn case_even
xc2 d2p d2n o2p o2n vcm vcmi avdd avss avss avdd avss avdd vbn vbp vbnc vbpc vbcm avdd avss c2absp c2abfp c2absn c2abfn avdd avss avss avdd c2bbsp c2bbfp c2bbsn c2bbfn avss avdd avss avdd ratio_core
xn2 n2ip n2in n2op n2on vcm vcmi avdd avss avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss n2bsp n2bfp n2bsn n2bfn avdd avss avss avdd vcm vcm vcm vcm avdd avss avss avdd ratio_core
xb2 o2p o2n x2.retp x2.retn vcm vcmi avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss broken_loop
v2p d2p vcmi dc 0 ac 0.5
v2n d2n vcmi dc 0 ac 0.5 180

* ota34 amplifying stage 3 in phi2
x3 d3p d3n o3p o3n vcm vcmi refp refn avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss c3absp c3abfp c3absn c3abfn xc3.a_sump xc3.a_sumn c3bbsp c3bbfp c3bbsn c3bbfn case_odd
xc3 d3p d3n o3p o3n vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss c3absp c3abfp c3absn c3abfn avss avdd avss avdd c3bbsp c3bbfp c3bbsn c3bbfn avdd avss avss avdd ratio_core
xb3 o3p o3n x3.retp x3.retn vcm vcmi avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss broken_loop
v3p d3p vcmi dc 0 ac 0.5
v3n d3n vcmi dc 0 ac 0.5 180

* ota34 amplifying stage 4 in phi1
x4 d4p d4n o4p o4n vcm vcmi refp refn avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss c4absp c4abfp c4absn c4abfn c4bbsp c4bbfp c4bbsn c4bbfn xc4.b_sump xc4.b_sumn n4ip n4in n4op n4on n4bsp n4bfp n4bsn n4bfn case_even
xc4 d4p d4n o4p o4n vcm vcmi avdd avss avss avdd avss avdd vbn vbp vbnc vbpc vbcm avdd avss c4absp c4abfp c4absn c4abfn avdd avss avss avdd c4bbsp c4bbfp c4bbsn c4bbfn avss avdd avss avdd ratio_core
xn4 n4ip n4in n4op n4on vcm vcmi avdd avss avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss n4bsp n4bfp n4bsn n4bfn avdd avss avss avdd vcm vcm vcm vcm avdd avss avss avdd ratio_core
xb4 o4p o4n x4.retp x4.retn vcm vcmi avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss broken_loop
v4p d4p vcmi dc 0 ac 0.5
v4n d4n vcmi dc 0 ac 0.5 180

* ota5 amplifying stage 5 in phi2
x5 d5p d5n o5p o5n vcm vcmi refp refn avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss c5absp c5abfp c5absn c5abfn xc5.a_sump xc5.a_sumn case_last
xc5 d5p d5n o5p o5n vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss c5absp c5abfp c5absn c5abfn avss avdd avss avdd o5p o5p o5n o5n avdd avss avss avdd ratio_core
xb5 o5p o5n x5.retp x5.retn vcm vcmi avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss broken_loop
v5p d5p vcmi dc 0 ac 0.5
v5n d5n vcmi dc 0 ac 0.5 180

* switched-capacitor cmfb has no dc path; in each ota the control node is
* given its settled level, vbcm plus the output common-mode error, through 100 megohm.
* vbcm comes from a replica of the output branch, so this level puts the outputs at vcm, where the
* residue_cm bench finds the running loop to within a few millivolts.
.subckt cm_level outp outn cmfb vcm vbcm
bcm level 0 v = (v(outp) + v(outn)) / 2 + v(vbcm) - v(vcm)
rcm level cmfb 1e8
.ends cm_level
xl1 o1p o1n xc1.xota.cmfb vcm vbcm cm_level
xl2 o2p o2n xc2.xota.cmfb vcm vbcm cm_level
xl2n n2op n2on xn2.xota.cmfb vcm vbcm cm_level
xl3 o3p o3n xc3.xota.cmfb vcm vbcm cm_level
xl4 o4p o4n xc4.xota.cmfb vcm vbcm cm_level
xl4n n4op n4on xn4.xota.cmfb vcm vbcm cm_level
xl5 o5p o5n xc5.xota.cmfb vcm vbcm cm_level

* common-mode loop of ota12 in phi2, closed, and again with its control node held
* at ac ground by 1 f; the ratio of the two output impedances gives the loop gain
xcmc cmcp cmcn ocp ocn vcm vcmi refp refn avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss cmcabsp cmcabfp cmcabsn cmcabfn xcmcc.a_sump xcmcc.a_sumn cmcbbsp cmcbbfp cmcbbsn cmcbbfn case_odd
xcmcc cmcp cmcn ocp ocn vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss cmcabsp cmcabfp cmcabsn cmcabfn avss avdd avss avdd cmcbbsp cmcbbfp cmcbbsn cmcbbfn avdd avss avss avdd ratio_core
vcmcp cmcp xcmc.retp 0
vcmcn cmcn xcmc.retn 0
rcmcdp cmcp vcmi 1e9
rcmcdn cmcn vcmi 1e9
xlcmc ocp ocn xcmcc.xota.cmfb vcm vbcm cm_level
icmcp avss ocp dc 0 ac 0.5
icmcn avss ocn dc 0 ac 0.5
xcmh cmhp cmhn ohp ohn vcm vcmi refp refn avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss cmhabsp cmhabfp cmhabsn cmhabfn xcmhc.a_sump xcmhc.a_sumn cmhbbsp cmhbbfp cmhbbsn cmhbbfn case_odd
xcmhc cmhp cmhn ohp ohn vcm vcmi avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss cmhabsp cmhabfp cmhabsn cmhabfn avss avdd avss avdd cmhbbsp cmhbbfp cmhbbsn cmhbbfn avdd avss avss avdd ratio_core
vcmhp cmhp xcmh.retp 0
vcmhn cmhn xcmh.retn 0
rcmhdp cmhp vcmi 1e9
rcmhdn cmhn vcmi 1e9
xlcmh ohp ohn xcmhc.xota.cmfb vcm vbcm cm_level
cheld xcmhc.xota.cmfb avss 1
icmhp avss ohp dc 0 ac 0.5
icmhn avss ohn dc 0 ac 0.5

* open-loop gain at the output swing: inverting gain of 100 around the ota,
* driven to vcm +-0.25 v a side, with the ota's own input and output sensed
evcmisw swcm 0 vcmi 0 1
vswp swsp swcm dc -2.5m ac 0.5
vswn swsn swcm dc 2.5m ac 0.5 180
rswip swsp swip 1e7
rswin swsn swin 1e7
rswfp swop swip 1e9
rswfn swon swin 1e9
xsw swip swin swop swon vcm swcm avss avdd avdd avss avss avdd vbn vbp vbnc vbpc vbcm avdd avss ratio_ota_wired
xlsw swop swon xsw.xota.cmfb vcm vbcm cm_level
cswp swop avss 355f
cswn swon avss 355f

* starting guesses; without them the common-mode level sources make the operating point slow
.nodeset v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(o3p)=0.9 v(o3n)=0.9
.nodeset v(o4p)=0.9 v(o4n)=0.9 v(o5p)=0.9 v(o5n)=0.9 v(n2op)=0.9 v(n2on)=0.9
.nodeset v(n4op)=0.9 v(n4on)=0.9 v(ocp)=0.9 v(ocn)=0.9 v(ohp)=0.9 v(ohn)=0.9
.nodeset v(swop)=1.15 v(swon)=0.65

* with the drawn cores' own summing switches, klu's operating point at -40 c fails every stepping and falls back
* to a transient that leaves the swing case unsettled; the sparse solver finds it by gmin stepping
.options sparse

.control
set num_threads=1

* output common mode of the swing case, against the refresh level
op
let swing_cm_mv = 1000 * ((v(swop) + v(swon)) / 2 - v(vcm))
echo "swing_cm_mv = $&swing_cm_mv"

* one experiment at a time: the cases share the bias lines, and the drawn core is not exactly
* symmetric, so the common-mode drive of one case would reach the others as a differential signal
alter @icmcp[acmag] = 0
alter @icmcn[acmag] = 0
alter @icmhp[acmag] = 0
alter @icmhn[acmag] = 0
alter @vswp[acmag] = 0
alter @vswn[acmag] = 0
ac dec 20 1k 10g

* differential loop gain, returned over injected
let lg1 = -(v(x1.retp) - v(x1.retn))
let lg2 = -(v(x2.retp) - v(x2.retn))
let lg3 = -(v(x3.retp) - v(x3.retn))
let lg4 = -(v(x4.retp) - v(x4.retn))
let lg5 = -(v(x5.retp) - v(x5.retn))
let lg1db = db(lg1)
let lg2db = db(lg2)
let lg3db = db(lg3)
let lg4db = db(lg4)
let lg5db = db(lg5)
let lg1ph = 180 / pi * cph(lg1)
let lg2ph = 180 / pi * cph(lg2)
let lg3ph = 180 / pi * cph(lg3)
let lg4ph = 180 / pi * cph(lg4)
let lg5ph = 180 / pi * cph(lg5)
meas ac fc1 when lg1db=0
meas ac fc2 when lg2db=0
meas ac fc3 when lg3db=0
meas ac fc4 when lg4db=0
meas ac fc5 when lg5db=0
meas ac ph1 find lg1ph at=fc1
meas ac ph2 find lg2ph at=fc2
meas ac ph3 find lg3ph at=fc3
meas ac ph4 find lg4ph at=fc4
meas ac ph5 find lg5ph at=fc5
let pm_ota12_stage1_deg = 180 + ph1
let pm_ota12_stage2_deg = 180 + ph2
let pm_ota34_stage3_deg = 180 + ph3
let pm_ota34_stage4_deg = 180 + ph4
let pm_ota5_stage5_deg = 180 + ph5
let loop_ugf_stage1_mhz = fc1 / 1e6

* open-loop gain of ota12 with the stage-2 load
let aol = -(v(o1p) - v(o1n))
let aoldb = db(aol)
meas ac gain_db find aoldb at=1k
meas ac fu when aoldb=0
let ugf_mhz = fu / 1e6

echo "pm_ota12_stage1_deg = $&pm_ota12_stage1_deg"
echo "pm_ota12_stage2_deg = $&pm_ota12_stage2_deg"
echo "pm_ota34_stage3_deg = $&pm_ota34_stage3_deg"
echo "pm_ota34_stage4_deg = $&pm_ota34_stage4_deg"
echo "pm_ota5_stage5_deg = $&pm_ota5_stage5_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_ugf_stage1_mhz = $&loop_ugf_stage1_mhz"

* common-mode loop gain from the two output impedances
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @v3p[acmag] = 0
alter @v3n[acmag] = 0
alter @v4p[acmag] = 0
alter @v4n[acmag] = 0
alter @v5p[acmag] = 0
alter @v5n[acmag] = 0
alter @icmcp[acmag] = 0.5
alter @icmcn[acmag] = 0.5
alter @icmhp[acmag] = 0.5
alter @icmhn[acmag] = 0.5
ac dec 20 1k 10g
let zcm_closed = (v(ocp) + v(ocn)) / 2
let zcm_held = (v(ohp) + v(ohn)) / 2
let lgcm = zcm_held / zcm_closed - 1
let lgcmdb = db(lgcm)
let lgcmph = 180 / pi * cph(lgcm)
meas ac fcm when lgcmdb=0
meas ac phcm find lgcmph at=fcm
let pm_cmfb_deg = 180 + phcm
echo "pm_cmfb_deg = $&pm_cmfb_deg"

* gain at vcm +-0.25 v a side
alter @icmcp[acmag] = 0
alter @icmcn[acmag] = 0
alter @icmhp[acmag] = 0
alter @icmhn[acmag] = 0
alter @vswp[acmag] = 0.5
alter @vswn[acmag] = 0.5
ac dec 20 1k 10k
let asw = (v(swop) - v(swon)) / (v(swip) - v(swin))
let aswdb = db(asw)
meas ac gain_swing_db find aswdb at=1k
.endc
.end

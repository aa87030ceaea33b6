* ratio_bias: constant-gm bias with start-up, power-down, cmfb reference and vcmi
.subckt ratio_bias vbn vbp vbnc vbpc vbcm vcmi sleep avdd avss

* sleep inverter
xslp sleepb sleep avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsln sleepb sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier, 8.5 ua a side at typical
xcp1 ng pg avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pmos unit, 8.5 ua
xcp2 pg pg avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xcp1
xcn1 ng ng avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, 8.5 ua
xcn2a pg ng rs avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ k = 4 units
xcn2b pg ng rs avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2c pg ng rs avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2d pg ng rs avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs rs avss avss sky130_fd_pr__res_high_po w=1 l=30 $ 9.8 kohm, 8.5 ua at typical, for headroom at 1.62 v and 85 c

* start-up, pulls pg down until ng rises
xsup pg start avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstp start sleep avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, off in sleep
xstn start ng avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xstp once running
xsts start sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail and sink bias, cascoded so the unit sees the ota sink vds
xpbn vbn pg avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pmos unit
xcbn vbn vbnc dbn avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota nmos cascode density
xdbn dbn vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the ota tail and sinks

* cmfb reference, a half-scale replica of one ota output branch
* three top units less two vbn units (half the tail share and the fixed sink of a branch) leave what the cmfb
* units must sink, and one cmfb unit takes it as a diode. vbcm is then the gate voltage at which the ota balances
* with its outputs at the refresh level, whatever the ratio of top to tail current, so the sc loop starts from
* init at its own equilibrium.
xrtopa rfold vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the ota top sources
xrtopb rfold vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrtopc rfold vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcp vbcm vbpc rfold avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ota pmos cascode density
xrin rfold vcmi rtail avss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ota input density, gives the tail's vds
xrtaila rtail vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the ota tail
xrtailb rtail vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccm vbcm vbnc dcm avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota nmos cascode density
xdcm dcm vbcm avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the cmfb sinks

* top source bias, cascoded like the ota folding node
* the current is copied from the vbn unit, not from ng, so the top sources and the tail follow one reference. The
* branch carries nine units because vbp slews 3 pF of top-source gates down from avdd at wake-up, and vbcm and the
* ota common modes settle only after it.
xcnbp vbp vbnc dnbp avss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ ota nmos cascode density
xnbpa dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the ota tail
xnbpb dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpc dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpd dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpe dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpf dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpg dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbph dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbpi dnbp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbp vbp vbpc dbp avdd sky130_fd_pr__pfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ ota pmos cascode density
xdbpa dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the ota top sources
xdbpb dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpc dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpd dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpe dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpf dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpg dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbph dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpi dbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos cascode bias, sink vds set by i*r
xpnc vbnc pg avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pmos unit
xdnc vbnc vbnc snc avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota nmos cascode density
xrnc snc avss avss sky130_fd_pr__res_high_po w=1 l=88 $ about 2.3 r at the lower current, 0.22 v across the sinks

* pmos cascode bias, top source vsd set by i*r
* three units, since vbpc drives 1.5 pf of cascode gates and must settle with vbp
xnpca vbpc ng avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
xnpcb vbpc ng avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpcc vbpc ng avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpc vbpc vbpc spc avdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ ota pmos cascode density
xrpc avdd spc avss sky130_fd_pr__res_high_po w=3 l=88 $ about 2.3 r at the lower current, 0.22 v across the top sources

* vcmi, an input-pair vgs above i*r for the tail
* eight units and a quarter of the resistance, since vcmi starts from avss at wake-up and charges every summing
* node and ota input before the zero sample
xpcmi vcmi pg avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ eight pmos units, 68 ua
xdcmi vcmi vcmi scmi avss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ ota input density
xrcmi scmi avss avss sky130_fd_pr__res_high_po w=4 l=52 $ about 0.3 v across the tail
xccmi vcmi avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pf, holds vcmi while summing nodes recharge

* power-down clamps
xoffpg pg sleepb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffng ng sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffbn vbn sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffcm vbcm sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffnc vbnc sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffmi vcmi sleep avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffbp vbp sleepb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffpc vbpc sleepb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wiring to three otas
cwvbn vbn avss 20f
cwvbp vbp avss 20f
cwvbnc vbnc avss 20f
cwvbpc vbpc avss 20f
cwvbcm vbcm avss 20f
cwvcmi vcmi avss 30f
.ends ratio_bias

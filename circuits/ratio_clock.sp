* ratio_clock: clock receiver, run gate, non-overlap phases and switch drivers
.subckt ratio_clock clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic avdd avss dvdd dvss

* receivers
xrx_clk clk dvss dvss dvdd dvdd ck sky130_fd_sc_hd__clkbuf_2 $ small load, one fanout group
xrx_logic ck dvss dvss dvdd dvdd clk_logic sky130_fd_sc_hd__clkbuf_8 $ drives the logic clock tree
xrx_clkb ck dvss dvss dvdd dvdd ckb sky130_fd_sc_hd__clkinv_2 $ feeds one gate only
xrx_run run dvss dvss dvdd dvdd run_in sky130_fd_sc_hd__buf_1 $ slow control input

* run gate
* the latch of each gate closes while its clock is high, so a run edge can only
* start or end a whole phase
xgate1 ck run_in dvss dvss dvdd dvdd gate1 sky130_fd_sc_hd__dlclkp_1 $ smallest kit clock gate
xgate2 ckb run_in dvss dvss dvdd dvdd gate2 sky130_fd_sc_hd__dlclkp_1 $ smallest kit clock gate

* non-overlap
* each early phase waits for the other late phase, taken back from the driver
* output, so the gap covers the drivers as well
xearly1 back2 gate1 dvss dvss dvdd dvdd early1 sky130_fd_sc_hd__nor2b_1 $ one fanout of four
xearly2 back1 gate2 dvss dvss dvdd dvdd early2 sky130_fd_sc_hd__nor2b_1 $ one fanout of four
* the stage comparators read ota outputs, which the balance switches short once the late phase ends, so the
* lead covers the strobe after the top plate and the decision as well
* three stages: with two, a decision at fast_hot still ran when the balance switches shorted its input, and
* the sine lost stage decisions
xhold1a early1 dvss dvss dvdd dvdd hold1a sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set early phase lead
xhold1b hold1a dvss dvss dvdd dvdd hold1b sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set early phase lead
xhold1c hold1b dvss dvss dvdd dvdd hold1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set early phase lead
xhold2a early2 dvss dvss dvdd dvdd hold2a sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set early phase lead
xhold2b hold2a dvss dvss dvdd dvdd hold2b sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set early phase lead
xhold2c hold2b dvss dvss dvdd dvdd hold2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set early phase lead
xlate1 early1 hold1 dvss dvss dvdd dvdd late1 sky130_fd_sc_hd__or2_2 $ drives one inv_8
xlate2 early2 hold2 dvss dvss dvdd dvdd late2 sky130_fd_sc_hd__or2_2 $ drives one inv_8
xgap1a phi1 dvss dvss dvdd dvdd gap1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set gap
xgap1b gap1 dvss dvss dvdd dvdd gap1d sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set gap
xgap1c gap1d dvss dvss dvdd dvdd back1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set gap
xgap2a phi2 dvss dvss dvdd dvdd gap2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set gap
xgap2b gap2 dvss dvss dvdd dvdd gap2d sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set gap
xgap2c gap2d dvss dvss dvdd dvdd back2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ three stages set gap

* strobe enables
* each enable is sampled on the clock edge that ends its strobe and reaches the
* strobe only through a latch that opens while the early phase is high and is
* cleared as soon as the enable drops, so starting or stopping run never
* shortens a strobe to a runt
xarm_odd ck run_in dvss dvss dvdd dvdd arm_odd sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop
xarm_even ckb run_in dvss dvss dvdd dvdd arm_even sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop
xkeep_odd arm_odd phi1e arm_odd dvss dvss dvdd dvdd keep_odd sky130_fd_sc_hd__dlrtp_1 $ smallest kit latch
xkeep_even arm_even phi2e arm_even dvss dvss dvdd dvdd keep_even sky130_fd_sc_hd__dlrtp_1 $ smallest kit latch

* phase drivers on avdd
* plain transistor pairs sized as the kit's inverters, one device a side, so the
* simulation carries two devices where a multi-finger cell carries thirty-two
xpre1_n late1_n late1 avss avss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ inv_8 size, drives both output stages
xpre1_p late1_n late1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv1_n phi1 late1_n avss avss sky130_fd_pr__nfet_01v8 w=20.8 l=0.15 ad=6.03 as=6.03 pd=42.18 ps=42.18 $ two inv_16, 300 fF
xdrv1_p phi1 late1_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpre1b_n late1_p late1_n avss avss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38 $ inv_16 size, fanout two, small skew
xpre1b_p late1_p late1_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdrv1b_n phi1b late1_p avss avss sky130_fd_pr__nfet_01v8 w=20.8 l=0.15 ad=6.03 as=6.03 pd=42.18 ps=42.18 $ two inv_16, 300 fF
xdrv1b_p phi1b late1_p avdd avdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpre2_n late2_n late2 avss avss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ inv_8 size, drives both output stages
xpre2_p late2_n late2 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv2_n phi2 late2_n avss avss sky130_fd_pr__nfet_01v8 w=20.8 l=0.15 ad=6.03 as=6.03 pd=42.18 ps=42.18 $ two inv_16, 300 fF
xdrv2_p phi2 late2_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpre2b_n late2_p late2_n avss avss sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38 $ inv_16 size, fanout two, small skew
xpre2b_p late2_p late2_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdrv2b_n phi2b late2_p avss avss sky130_fd_pr__nfet_01v8 w=20.8 l=0.15 ad=6.03 as=6.03 pd=42.18 ps=42.18 $ two inv_16, 300 fF
xdrv2b_p phi2b late2_p avdd avdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* early phase drivers on avdd
xpre1e_n early1_n early1 avss avss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ inv_2 size, fanout two
xpre1e_p early1_n early1 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1e_n phi1e early1_n avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size, 0.3 ns edge, 100 fF
xdrv1e_p phi1e early1_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre1eb_n early1_p early1_n avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size, small skew
xpre1eb_p early1_p early1_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv1eb_n phi1eb early1_p avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size, 0.3 ns edge, 100 fF
xdrv1eb_p phi1eb early1_p avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2e_n early2_n early2 avss avss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ inv_2 size, fanout two
xpre2e_p early2_n early2 avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2e_n phi2e early2_n avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size, 0.3 ns edge, 100 fF
xdrv2e_p phi2e early2_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2eb_n early2_p early2_n avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size, small skew
xpre2eb_p early2_p early2_n avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2eb_n phi2eb early2_p avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size, 0.3 ns edge, 100 fF
xdrv2eb_p phi2eb early2_p avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strobes on avdd
* each strobe is gated by both top-plate drives of its stages, so it starts only once phi1e has fallen and
* phi1eb has risen, and then passes a delay cell and its driver, whatever the corner and the load on the phases
xstrobe_odd phi1e phi1eb keep_odd avss avss avdd avdd strobe_odd sky130_fd_sc_hd__and3b_1 $ drives one buffer
xstrobe_even phi2e phi2eb keep_even avss avss avdd avdd strobe_even sky130_fd_sc_hd__and3b_1 $ drives one buffer
xdelay_odd strobe_odd avss avss avdd avdd strobe_odd_late sky130_fd_sc_hd__clkdlybuf4s25_1 $ margin past the top plate
xdelay_even strobe_even avss avss avdd avdd strobe_even_late sky130_fd_sc_hd__clkdlybuf4s25_1 $ margin past the top plate
xdrv_odd strobe_odd_late avss avss avdd avdd cmp_odd sky130_fd_sc_hd__clkbuf_4 $ six comparators, 96 fF with the line
xdrv_even strobe_even_late avss avss avdd avdd cmp_even sky130_fd_sc_hd__clkbuf_4 $ seven comparators, 109 fF with the line

* wire loads
cw_late1 late1 dvss 5f $ route to drivers
cw_late2 late2 dvss 5f $ route to drivers
cw_early1 early1 dvss 5f $ route to drivers
cw_early2 early2 dvss 5f $ route to drivers
cw_hold1 hold1 dvss 10f $ sets early lead
cw_hold2 hold2 dvss 10f $ sets early lead
cw_back1 back1 dvss 3f $ return from phase line
cw_back2 back2 dvss 3f $ return from phase line
.ends ratio_clock

* ratio_comparator: StrongARM latch with four inputs, SR latch and ready
.subckt ratio_comparator inp inn refp refn clk outp outn ready avdd avss

* tail, off in reset
* fast pull-down at ss cold
xtail tail clk avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pairs
* side a compares inp with refn, side b inn with refp.
* 2 um2 each for offset, four devices add up to twice one sigma
xinp drain_a inp tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefn drain_a refn tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn drain_b inn tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp drain_b refp tail avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative latch
xlatchna latch_a latch_b drain_a avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnb latch_b latch_a drain_b avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpa latch_a latch_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchpb latch_b latch_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* small, only needs to finish within reset
xprea latch_a clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreb latch_b clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredra drain_a clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredrb drain_b clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch node buffers
* equal loads on latch_a and latch_b whatever the held bit. A gate of the SR latch
* here would load the two nodes unequally and pull the trip point towards the held bit.
xbufa latch_a avss avss avdd avdd set sky130_fd_sc_hd__inv_1
xbufb latch_b avss avss avdd avdd reset sky130_fd_sc_hd__inv_1
xdrva set avss avss avdd avdd set_b sky130_fd_sc_hd__inv_1
xdrvb reset avss avss avdd avdd reset_b sky130_fd_sc_hd__inv_1

* sr latch and ready
xholdp set_b outn avss avss avdd avdd outp sky130_fd_sc_hd__nand2_1
xholdn reset_b outp avss avss avdd avdd outn sky130_fd_sc_hd__nand2_1
xready set_b reset_b avss avss avdd avdd ready sky130_fd_sc_hd__nand2_1

.ends ratio_comparator

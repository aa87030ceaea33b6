* ratio_comparator: StrongARM latch with four inputs, SR latch and ready
.subckt ratio_comparator inp inn refp refn clk outp outn ready avdd avss

* tail, off in reset
* 8 um: the drains fall sooner against the drawn wiring at ss cold, as tall as the latch row allows
xtail tail clk avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
* 0.7 um p side: less load on the latch nodes, and the row it frees goes to the tail
xlatchpa latch_a latch_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xlatchpb latch_b latch_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* precharge
* small, only needs to finish within reset
xprea latch_a clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreb latch_b clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredra drain_a clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredrb drain_b clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch node buffers
* equal loads on latch_a and latch_b whatever the held bit. A gate of the SR latch
* here would load the two nodes unequally and pull the trip point towards the held bit.
* clkinv_1: its 4:1 pull-up switches at a higher latch voltage than inv_1, which matters
* with the kit's hvt pull-ups at ss cold
xbufa latch_a avss avss avdd avdd set sky130_fd_sc_hd__clkinv_1
xbufb latch_b avss avss avdd avdd reset sky130_fd_sc_hd__clkinv_1
xdrva set avss avss avdd avdd set_b sky130_fd_sc_hd__inv_2
xdrvb reset avss avss avdd avdd reset_b sky130_fd_sc_hd__inv_2

* sr latch and ready
* nand2_4: the outputs rise through hvt pull-ups, the slowest step of a decision at ss cold
xholdp set_b outn avss avss avdd avdd outp sky130_fd_sc_hd__nand2_4
xholdn reset_b outp avss avss avdd avdd outn sky130_fd_sc_hd__nand2_4
xready set_b reset_b avss avss avdd avdd ready sky130_fd_sc_hd__nand2_1

.ends ratio_comparator

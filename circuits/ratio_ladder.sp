* ratio_ladder: res_high_po threshold ladder, open at both ends in power-down
.subckt ratio_ladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss

* end switches
* n-well on refp, 40 ohm at ss cold
xtop top sleep refp refp sky130_fd_pr__pfet_01v8 w=384 l=0.15 ad=111.4 as=111.4 pd=768.6 ps=768.6
* body at avss, 35 ohm at ss cold
xbottom bottom sleepb refn avss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6

* string, 2.08 kohm a segment for 30 uA
xr8 top t7 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr7 t7 t6 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr6 t6 t5 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr5 t5 t4 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr4 t4 t3 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr3 t3 t2 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr2 t2 t1 avss sky130_fd_pr__res_high_po w=2.85 l=17
xr1 t1 bottom avss sky130_fd_pr__res_high_po w=2.85 l=17

* tap decoupling against kickback
xc7 t7 avss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xc5 t5 avss sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
xc4 t4 avss sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ mid-point, the common-mode level of the three otas
xc3 t3 avss sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
xc1 t1 avss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3

* wiring
cwtop top avss 5f
cwbottom bottom avss 5f
cwsleep sleep avss 10f
cwsleepb sleepb avss 10f
.ends ratio_ladder

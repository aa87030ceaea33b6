* ratio_core: one shared OTA with the capacitors of its two stages
* each 100 fF unit is two 50 fF halves so that the drawn array can be common centroid.
* top plate (c0) is the summing node, bottom plate (c1) the switched side.
* the switches that touch the summing nodes sit here, so that no route of a stage crosses a summing trunk.
.subckt ratio_core inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b init initb
+ vbn vbp vbnc vbpc vbcm avdd avss
+ a_bsp a_bfp a_bsn a_bfn a_pse a_pseb a_pa a_pab
+ b_bsp b_bfp b_bsn b_bfn b_pse b_pseb b_pa b_pab

xota inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd avss ratio_ota

* stage a array
xcsp1 a_sump a_bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 a_sump a_bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp1 a_sump a_bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp2 a_sump a_bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 a_sumn a_bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 a_sumn a_bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn1 a_sumn a_bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn2 a_sumn a_bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* stage b array
xcsp3 b_sump b_bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 b_sump b_bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp3 b_sump b_bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp4 b_sump b_bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 b_sumn b_bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 b_sumn b_bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn3 b_sumn b_bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn4 b_sumn b_bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* top plates to vcmi, opened first on the early phase
xatopp a_sump vcmi a_pse a_pseb avdd avss ratio_switch w=2
xatopn a_sumn vcmi a_pse a_pseb avdd avss ratio_switch w=2
xbtopp b_sump vcmi b_pse b_pseb avdd avss ratio_switch w=2
xbtopn b_sumn vcmi b_pse b_pseb avdd avss ratio_switch w=2

* summing nodes to the ota inputs in the amplify phase
xasump a_sump inp a_pa a_pab avdd avss ratio_switch w=2
xasumn a_sumn inn a_pa a_pab avdd avss ratio_switch w=2
xbsump b_sump inp b_pa b_pab avdd avss ratio_switch w=2
xbsumn b_sumn inn b_pa b_pab avdd avss ratio_switch w=2

.ends ratio_core

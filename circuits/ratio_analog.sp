* ratio_analog: the analog top of the converter, without the control logic
.subckt ratio_analog inp inn refp refn vcm clk run sleep init zero zero_hold
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l f1 f2 f3 clk_logic avdd avss dvdd dvss

* bias, ladder and clock
xbias vbn vbp vbnc vbpc vbcm vcmi sleep avdd avss ratio_bias
xsleepb sleep avss avss avdd avdd sleepb sky130_fd_sc_hd__inv_2
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder
* init holds every ota output at t4, so the mid-point is tied to vcm meanwhile: the otas' common-mode current while
* the bias settles would otherwise move every tap, and decay only after init through all their output loads
xmidinit t4 vcm init initb avdd avss ratio_switch w=20
xinitb init avss avss avdd avdd initb sky130_fd_sc_hd__inv_2
xclock clk run phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even clk_logic
+ avdd avss dvdd dvss ratio_clock

* the otas take their output common mode from the ladder mid-point, where the comparators expect it

* stage 1 and 2 around ota12
xs1 inp inn s1bsp s1bfp s1bsn s1bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd zero zero_hold d1h d1l
+ avdd avss ratio_stage
xs2 o12p o12n s2bsp s2bfp s2bsn s2bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi2 phi2b phi1 phi1b cmp_even avss avss d2h d2l
+ avdd avss ratio_stage
xc12 i12p i12n o12p o12n t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm
+ avdd avss s1bsp s1bfp s1bsn s1bfn phi1e phi1eb phi2 phi2b
+ s2bsp s2bfp s2bsn s2bfn phi2e phi2eb phi1 phi1b ratio_core

* stage 3 and 4 around ota34
xs3 o12p o12n s3bsp s3bfp s3bsn s3bfn i34p i34n o34p o34n
+ refp refn vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd avss avss d3h d3l
+ avdd avss ratio_stage
xs4 o34p o34n s4bsp s4bfp s4bsn s4bfn i34p i34n o34p o34n
+ refp refn vcm t3 t5 phi2 phi2b phi1 phi1b cmp_even avss avss d4h d4l
+ avdd avss ratio_stage
xc34 i34p i34n o34p o34n t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm
+ avdd avss s3bsp s3bfp s3bsn s3bfn phi1e phi1eb phi2 phi2b
+ s4bsp s4bfp s4bsn s4bfn phi2e phi2eb phi1 phi1b ratio_core

* stage 5 around ota5; its second array is the dummy load that stands for a next stage
xs5 o34p o34n s5bsp s5bfp s5bsn s5bfn i5p i5n o5p o5n
+ refp refn vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd avss avss d5h d5l
+ avdd avss ratio_stage
xc5 i5p i5n o5p o5n t4 vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm
+ avdd avss s5bsp s5bfp s5bsn s5bfn phi1e phi1eb phi2 phi2b
+ o5p o5p o5n o5n avdd avss avss avdd ratio_core

* ota5 idles at the ladder mid-point while stage 5 samples
xidlep o5p t4 phi1 phi1b avdd avss ratio_switch w=2
xidlen o5n t4 phi1 phi1b avdd avss ratio_switch w=2

* flash on the ota5 outputs, latched at the end of phi2
xflash o5p o5n t1 t3 t5 t7 cmp_even f1 f2 f3 avdd avss ratio_flash

* reference and common-mode decoupling, mim
xdrefp1 refp avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdrefn1 refn avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdvcm1 vcm avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* long nets between the cores, estimated
cwo12p o12p avss 12f
cwo12n o12n avss 12f
cwo34p o34p avss 12f
cwo34n o34n avss 12f
cwo5p o5p avss 10f
cwo5n o5n avss 10f
cwrefp refp avss 40f
cwrefn refn avss 40f
cwvcm vcm avss 40f
cwvcmi vcmi avss 30f
.ends ratio_analog

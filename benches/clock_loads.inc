* gate loads of the whole converter on the phases and strobes, for the clock benches
* every gate that ratio_analog hangs on a phase is a device here, with its channel at the level it carries.
* count copies of a block become one device of count times the width, area and perimeter, which loads a line
* as the copies do and costs the simulation one.

* the strobe input of ratio_comparator: its tail and four precharge devices, and its wire
.subckt strobe_gates clk avdd avss count=1
xtail avss clk avss avss sky130_fd_pr__nfet_01v8 w={8*count} l=0.15 ad={2.32*count} as={2.32*count} pd={16.58*count} ps={16.58*count}
xprecharge avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w={2*count} l=0.15 ad={0.58*count} as={0.58*count} pd={6.32*count} ps={6.32*count} $ four of 0.5 um
cwclk clk avss {6f*count} $ the drawn cell's clk wiring
.ends strobe_gates

* ratio_stage on its phases, its comparators apart
.subckt stage_gates ps psb pa pab vcm vcmi avdd avss count=1

* feedback switches
xcf vcm vcm pa pab avdd avss ratio_switch w={4*count} $ two of w=2

* ota balance devices
xbin_na vcmi psb vcmi avss sky130_fd_pr__nfet_01v8_lvt w={0.42*count} l=0.15 ad={0.1218*count} as={0.1218*count} pd={1.42*count} ps={1.42*count}
xbin_nb vcmi pab vcmi avss sky130_fd_pr__nfet_01v8_lvt w={0.42*count} l=0.15 ad={0.1218*count} as={0.1218*count} pd={1.42*count} ps={1.42*count}
xbin_pa vcmi ps vcmi avdd sky130_fd_pr__pfet_01v8_lvt w={0.84*count} l=0.35 ad={0.2436*count} as={0.2436*count} pd={2.26*count} ps={2.26*count}
xbin_pb vcmi pa vcmi avdd sky130_fd_pr__pfet_01v8_lvt w={0.84*count} l=0.35 ad={0.2436*count} as={0.2436*count} pd={2.26*count} ps={2.26*count}
xbout_na vcm psb vcm avss sky130_fd_pr__nfet_01v8_lvt w={1*count} l=0.15 ad={0.29*count} as={0.29*count} pd={2.58*count} ps={2.58*count}
xbout_nb vcm pab vcm avss sky130_fd_pr__nfet_01v8_lvt w={1*count} l=0.15 ad={0.29*count} as={0.29*count} pd={2.58*count} ps={2.58*count}
xbout_pa vcm ps vcm avdd sky130_fd_pr__pfet_01v8_lvt w={2*count} l=0.35 ad={0.58*count} as={0.58*count} pd={4.58*count} ps={4.58*count}
xbout_pb vcm pa vcm avdd sky130_fd_pr__pfet_01v8_lvt w={2*count} l=0.35 ad={0.58*count} as={0.58*count} pd={4.58*count} ps={4.58*count}

* the A inputs of the switch enables (two and2) and of the dac decoder (and4, and3)
xenable_n avss ps avss avss sky130_fd_pr__nfet_01v8 w={0.84*count} l=0.15 ad={0.2436*count} as={0.2436*count} pd={2.84*count} ps={2.84*count}
xenable_p avdd ps avdd avdd sky130_fd_pr__pfet_01v8_hvt w={0.84*count} l=0.15 ad={0.2436*count} as={0.2436*count} pd={2.84*count} ps={2.84*count}
xdecoder_n avss pa avss avss sky130_fd_pr__nfet_01v8 w={0.84*count} l=0.15 ad={0.2436*count} as={0.2436*count} pd={2.84*count} ps={2.84*count}
xdecoder_p avdd pa avdd avdd sky130_fd_pr__pfet_01v8_hvt w={0.84*count} l=0.15 ad={0.2436*count} as={0.2436*count} pd={2.84*count} ps={2.84*count}
.ends stage_gates

* one array of ratio_core on its stage's phases: the top-plate and summing switches
.subckt core_gates pse pseb pa pab vcmi avdd avss count=1
xtop vcmi vcmi pse pseb avdd avss ratio_switch w={4*count} $ two of w=2
xsum vcmi vcmi pa pab avdd avss ratio_switch w={4*count} $ two of w=2
.ends core_gates

* ratio_ota on the phases: the switches of its common-mode feedback, six NMOS and four PMOS a phase
.subckt ota_gates phi1 phi1b phi2 phi2b vcm avdd avss count=1
xphi1_n vcm phi1 vcm avss sky130_fd_pr__nfet_01v8_lvt w={2.52*count} l=0.15 ad={0.7308*count} as={0.7308*count} pd={8.52*count} ps={8.52*count}
xphi1_p vcm phi1b vcm avdd sky130_fd_pr__pfet_01v8_lvt w={3.36*count} l=0.35 ad={0.9744*count} as={0.9744*count} pd={9.04*count} ps={9.04*count}
xphi2_n vcm phi2 vcm avss sky130_fd_pr__nfet_01v8_lvt w={2.52*count} l=0.15 ad={0.7308*count} as={0.7308*count} pd={8.52*count} ps={8.52*count}
xphi2_p vcm phi2b vcm avdd sky130_fd_pr__pfet_01v8_lvt w={3.36*count} l=0.35 ad={0.9744*count} as={0.9744*count} pd={9.04*count} ps={9.04*count}
.ends ota_gates

* ratio_analog's gates: five stages and their arrays, three otas, ota5's idle switches and the thirteen comparators
* a bench that simulates one odd comparator itself sets odd_comparators to 5
.subckt converter_gates phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb cmp_odd cmp_even vcm vcmi avdd avss
+ odd_comparators=6
xodd phi1 phi1b phi2 phi2b vcm vcmi avdd avss stage_gates count=3
xeven phi2 phi2b phi1 phi1b vcm vcmi avdd avss stage_gates count=2
xodd_arrays phi1e phi1eb phi2 phi2b vcmi avdd avss core_gates count=3
xeven_arrays phi2e phi2eb phi1 phi1b vcmi avdd avss core_gates count=2
xotas phi1 phi1b phi2 phi2b vcm avdd avss ota_gates count=3
xidle vcm vcm phi1 phi1b avdd avss ratio_switch w=4 $ two of w=2
xodd_strobes cmp_odd avdd avss strobe_gates count={odd_comparators}
xeven_strobes cmp_even avdd avss strobe_gates count=7

* lines across the macro, estimated as 200 um of met2 each
cwphi1 phi1 avss 20f
cwphi1b phi1b avss 20f
cwphi2 phi2 avss 20f
cwphi2b phi2b avss 20f
cwphi1e phi1e avss 20f
cwphi1eb phi1eb avss 20f
cwphi2e phi2e avss 20f
cwphi2eb phi2eb avss 20f
cwcmp_odd cmp_odd avss 20f
cwcmp_even cmp_even avss 20f
.ends converter_gates

* ratio_flash: 2-bit backend, thresholds half a flash lsb below the symmetric places
.subckt ratio_flash inp inn t1 t3 t5 t7 strobe f1 f2 f3 avdd avss
xcmp1 inp inn t1 t7 strobe f1 f1b ready1 avdd avss ratio_comparator
xcmp2 inp inn t3 t5 strobe f2 f2b ready2 avdd avss ratio_comparator
xcmp3 inp inn t5 t3 strobe f3 f3b ready3 avdd avss ratio_comparator

* hold the ota5 outputs against the comparators' kick. A strobe pulled their common mode down by about 47 mV and
* the taps' by 20 mV, so the signal pair ran at a lower overdrive than the reference pair and every threshold
* came out about 12 % wider than its tap difference, down to -0.25 flash lsb at the outer one (seed 4, typical).
* ota5 only has to settle to a small part of a 250 mV flash lsb, so it can carry the load.
xdecp inp avss sky130_fd_pr__cap_mim_m3_1 w=15 l=16 $ about 0.5 pf a side
xdecn inn avss sky130_fd_pr__cap_mim_m3_1 w=15 l=16
.ends ratio_flash

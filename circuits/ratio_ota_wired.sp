* ratio_ota_wired: ratio_ota with its estimated loads, where a bench uses the ota outside ratio_core
* the estimates on internal nodes (folding nodes, tail, cmfb and refresh nodes, 1 to 3 ff each) cannot be
* reached from here and are left out. the benches that use this wrapper judge dc gain, bias settling and a
* replica's input load, which those nodes barely move.
.subckt ratio_ota_wired inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b init initb
+ vbn vbp vbnc vbpc vbcm avdd avss
xota inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd avss ratio_ota

* sense capacitor bottom plates
cpbccp outp avss 1.5f
cpbccn outn avss 1.5f

* wiring
cwinp inp avss 2f
cwinn inn avss 2f
.ends ratio_ota_wired

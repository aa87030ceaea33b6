model parameters: on-resistance of stage 1's input switch against its level
.include ../../circuits/ratio_switch.sp

vavdd avdd 0 {vdd}
vavss avss 0 0
von on 0 {vdd}
voff onb 0 0

* 1 mV across the switch at each level, read from the current it takes
vlevel a 0 dc 0.9
vacross a b dc 1m
xinput a b on onb avdd avss ratio_switch w=2

.control
set num_threads=1
dc vlevel 0.65 1.15 0.125
let ron = 1m / abs(i(vacross))
let ron_1 = ron[0]
let ron_2 = ron[1]
let ron_3 = ron[2]
let ron_4 = ron[3]
let ron_5 = ron[4]
print ron_1 ron_2 ron_3 ron_4 ron_5
quit
.endc
.end

* board around the macro: supplies, references, clock, control pins, logic
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_clock.sp
.include ../circuits/ratio_stage.sp
.include ../circuits/ratio_core.sp
.include ../circuits/ratio_flash.sp
.include ../circuits/ratio_analog.sp
.include ratio_logic.inc

* ngspice's default tolerances on purpose: reltol 2e-3 with vntol 10 uV halved the run time, but stepped over
* kit clock edges and corrupted a flop of the clock block in some mismatch samples

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* references and common mode through the board's 50 ohm
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50

* 10 MHz clock with 1 ns edges; a sweep at another rate sets period and the wake bits as corner parameters
.param period=100n
vclk clk_board 0 pulse(0 {dvdd} 0 1n 1n {period/2-1n} {period})
rclk clk_board clk 50

* input through 50 ohm a side
rinp srcp inp 50
rinn srcn inn 50

* control pins; wake_cycles = 3
.param wake0=1 wake1=1 wake2=0 wake3=0
rpd pd_board pd 50
vrst rst_board 0 pwl(0 0 30n 0 31n {dvdd})
rrst rst_board rst_n 50
vwc0 wake0_pin 0 {wake0*dvdd}
rwc0 wake0_pin wc0 1k
vwc1 wake1_pin 0 {wake1*dvdd}
rwc1 wake1_pin wc1 1k
vwc2 wake2_pin 0 {wake2*dvdd}
rwc2 wake2_pin wc2 1k
vwc3 wake3_pin 0 {wake3*dvdd}
rwc3 wake3_pin wc3 1k

xanalog inp inn refp refn vcm clk run sleep init zero zero_hold
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l f1 f2 f3 clk_logic avdd 0 dvdd 0 ratio_analog
xlogic clk_logic rst_n pd wc0 wc1 wc2 wc3 d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l f1 f2 f3
+ code0 code1 code2 code3 code4 code5 code6 valid sleep init run zero zero_hold
+ z0 z1 z2 z3 z4 z5 z6 dvdd 0 ratio_logic

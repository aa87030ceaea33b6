model parameters: lag of stage 1's input network while it tracks
.include ../../circuits/ratio_switch.sp
.include ../../circuits/ratio_ota.sp
.include ../../circuits/ratio_bias.sp
.include ../../circuits/ratio_comparator.sp
.include ../../circuits/ratio_core.sp
.include ../../circuits/ratio_stage.sp

vavdd avdd 0 {vdd}
vavss avss 0 0
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
xbias vbn vbp vbnc vbpc vbcm vcmi avss avdd avss ratio_bias

* input through the board's 50 ohm a side
vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac 0.5 180
rinp srcp inp 50
rinn srcn inn 50

* stage 1 tracking: sampling and early phases high, amplify low; the core's ota held at vcm by init
vtrack track 0 {vdd}
vhold open 0 0
xs1 inp inn bsp bfp bsn bfn otap otan outp outn
+ refp refn vcm t3 t5 track open open track strobe open open dh dl
+ avdd avss ratio_stage
* the core stays on one line, so that its summing nodes can be probed inside it; both arrays' top plates on vcmi
xcore otap otan outp outn vcm vcmi avss avdd avss avdd avdd avss vbn vbp vbnc vbpc vbcm avdd avss bsp bfp bsn bfn track open open track bbsp bbfp bbsn bbfn track open open track ratio_core
rbsp bbsp vcm 1k
rbfp bbfp vcm 1k
rbsn bbsn vcm 1k
rbfn bbfn vcm 1k
vstrobe strobe 0 0
vt3 t3 0 0.8375
vt5 t5 0 0.9625

.control
set num_threads=1
save inp inn srcp srcn bsp bfp bsn bfn xcore.a_sump xcore.a_sumn

* the charge that the top-plate switch traps follows the voltage across each capacitor
ac lin 1 4.53125meg 4.53125meg
let across = (v(bsp) - v(xcore.a_sump) + v(bfp) - v(xcore.a_sump)) - (v(bsn) - v(xcore.a_sumn) + v(bfn) - v(xcore.a_sumn))
let lag = -cph(across / (v(srcp) - v(srcn)))
let input_tau = lag / (2 * pi * 4.53125e6)
echo "input_tau = $&input_tau"
quit
.endc
.end

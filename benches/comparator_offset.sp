comparator offset on the residue of two closed-loop otas
.include ../circuits/ratio_switch.sp
.include ../circuits/ratio_ota.sp
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp
.include ../circuits/ratio_bias.sp
.include ../circuits/ratio_stage.sp
.include ../circuits/ratio_flash.sp
.include ../circuits/ratio_core.sp

* the same load on a strobe line as the input of one ratio_comparator
.subckt strobe_load clk avdd avss
xtail avss clk avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprea avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreb avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredra avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpredrb avdd clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwclk clk avss 3f
.ends strobe_load

* supplies and pins
vavdd avdd 0 {vdd}
vrefp refp_board 0 1.15
rrefp refp_board refp 50
vrefn refn_board 0 0.65
rrefn refn_board refn 50
vvcm vcm_board 0 0.9
rvcm vcm_board vcm 50

* awake from the operating point on, init until 50 ns
vsleep sleep_pin 0 0
rsleep sleep_pin sleep 50
vinit init_pin 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rinit init_pin init 50

* bias and ladder
xbias vbn vbp vbnc vbpc vbcm vcmi sleep avdd 0 ratio_bias
xsleepb sleep 0 0 avdd avdd sleepb sky130_fd_sc_hd__inv_2
xinitb init 0 0 avdd avdd initb sky130_fd_sc_hd__inv_2
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb 0 ratio_ladder

* common-mode reference of both ota loops, the ladder's mid-point as in ratio_analog
rcmref t4 cmref 10

* three cycles at 10 MHz, and the last phi2 is held
* each phase comes from an inverter pair as in ratio_clock, driven by the source of its complement
vphi1 phi1_drive 0 pwl(0 0 1.5n 0 1.7n {vdd} 48.5n {vdd} 48.7n 0 101.5n 0 101.7n {vdd} 148.5n {vdd} 148.7n 0
+ 201.5n 0 201.7n {vdd} 248.5n {vdd} 248.7n 0)
vphi1b phi1b_drive 0 pwl(0 {vdd} 1.5n {vdd} 1.7n 0 48.5n 0 48.7n {vdd} 101.5n {vdd} 101.7n 0 148.5n 0 148.7n {vdd}
+ 201.5n {vdd} 201.7n 0 248.5n 0 248.7n {vdd})
vphi1e phi1e_drive 0 pwl(0 0 1.5n 0 1.7n {vdd} 48n {vdd} 48.2n 0 101.5n 0 101.7n {vdd} 148n {vdd} 148.2n 0
+ 201.5n 0 201.7n {vdd} 248n {vdd} 248.2n 0)
vphi1eb phi1eb_drive 0 pwl(0 {vdd} 1.5n {vdd} 1.7n 0 48n 0 48.2n {vdd} 101.5n {vdd} 101.7n 0 148n 0 148.2n {vdd}
+ 201.5n {vdd} 201.7n 0 248n 0 248.2n {vdd})
vphi2 phi2_drive 0 pwl(0 0 51.5n 0 51.7n {vdd} 98.5n {vdd} 98.7n 0 151.5n 0 151.7n {vdd} 198.5n {vdd} 198.7n 0
+ 251.5n 0 251.7n {vdd})
vphi2b phi2b_drive 0 pwl(0 {vdd} 51.5n {vdd} 51.7n 0 98.5n 0 98.7n {vdd} 151.5n {vdd} 151.7n 0 198.5n 0 198.7n {vdd}
+ 251.5n {vdd} 251.7n 0)
vphi2e phi2e_drive 0 pwl(0 0 51.5n 0 51.7n {vdd} 98n {vdd} 98.2n 0 151.5n 0 151.7n {vdd} 198n {vdd} 198.2n 0
+ 251.5n 0 251.7n {vdd})
vphi2eb phi2eb_drive 0 pwl(0 {vdd} 51.5n {vdd} 51.7n 0 98n 0 98.2n {vdd} 151.5n {vdd} 151.7n 0 198n 0 198.2n {vdd}
+ 251.5n {vdd} 251.7n 0)
xphi1_n phi1 phi1b_drive 0 0 sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38 $ inv_16 size
xphi1_p phi1 phi1b_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xphi1b_n phi1b phi1_drive 0 0 sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38
xphi1b_p phi1b phi1_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xphi2_n phi2 phi2b_drive 0 0 sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38
xphi2_p phi2 phi2b_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xphi2b_n phi2b phi2_drive 0 0 sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38
xphi2b_p phi2b phi2_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xphi1e_n phi1e phi1eb_drive 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 size
xphi1e_p phi1e phi1eb_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi1eb_n phi1eb phi1e_drive 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xphi1eb_p phi1eb phi1e_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi2e_n phi2e phi2eb_drive 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xphi2e_p phi2e phi2eb_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi2eb_n phi2eb phi2e_drive 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xphi2eb_p phi2eb phi2e_drive avdd avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strobes, each from a buf_2 as in ratio_clock
* the odd strobe rises after the first phi1e and then stays high, which holds d = +1 in stages 1 and 5. Their
* input never changes, so the later odd strobes would only repeat that decision.
vodd odd_drive 0 pwl(0 {vdd} 1.8n {vdd} 2n 0 48.3n 0 48.5n {vdd})
* from the held phi2 on, one strobe every 55 ns, 49 ns after each step of the search
veven even_drive 0 pulse(0 {vdd} 300.5n 0.2n 0.2n 5.8n 55n)
xodd odd_drive 0 0 avdd avdd cmp_odd sky130_fd_sc_hd__buf_2
xeven even_drive 0 0 avdd avdd cmp_even sky130_fd_sc_hd__buf_2
* stage 4's pair, which is not simulated, on the even strobe
xstrobe4h cmp_even avdd 0 strobe_load
xstrobe4l cmp_even avdd 0 strobe_load

* input of stages 1 and 5, +0.25 V
vinp srcp 0 1.025
vinn srcn 0 0.775
rinp srcp inp 50
rinn srcn inn 50

* the refp and refn of stages 1 and 5, each from a source and decoupling of its own, set by the search
* 1 kohm on 1 pF gives each step of the search a 1 ns edge
vdacap daca_board_p 0 1.15
vdacan daca_board_n 0 0.65
rdacap daca_board_p daca_p 1k
rdacan daca_board_n daca_n 1k
xdacap daca_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdacan daca_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vdacbp dacb_board_p 0 1.15
vdacbn dacb_board_n 0 0.65
rdacbp dacb_board_p dacb_p 1k
rdacbn dacb_board_n dacb_n 1k
xdacbp dacb_p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdacbn dacb_n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stage pair: stages 1 and 2 around ota12 as in ratio_analog, stage 2's comparators under test
xs1 inp inn s1bsp s1bfp s1bsn s1bfn i12p i12n o12p o12n
+ daca_p daca_n vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd 0 0 d1h d1l
+ avdd 0 ratio_stage
xs2 o12p o12n s2bsp s2bfp s2bsn s2bfn i12p i12n o12p o12n
+ refp refn vcm t3 t5 phi2 phi2b phi1 phi1b cmp_even 0 0 d2h d2l
+ avdd 0 ratio_stage
xc12 i12p i12n o12p o12n cmref vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd 0 s1bsp s1bfp s1bsn s1bfn phi1e phi1eb phi2 phi2b s2bsp s2bfp s2bsn s2bfn phi2e phi2eb phi1 phi1b ratio_core

* stage 3's input network on o12 while stage 2 samples: its input switches are open and its comparators hold,
* which leaves two comparator gates (4.6 fF each), two open switch ends (1.5 fF each) and 6 fF of wire a side
cs3p o12p 0 18f
cs3n o12n 0 18f

* flash: stage 5 around ota5 with its dummy array, as in ratio_analog
xs5 inp inn s5bsp s5bfp s5bsn s5bfn i5p i5n o5p o5n
+ dacb_p dacb_n vcm t3 t5 phi1 phi1b phi2 phi2b cmp_odd 0 0 d5h d5l
+ avdd 0 ratio_stage
xc5 i5p i5n o5p o5n cmref vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd 0 s5bsp s5bfp s5bsn s5bfn phi1e phi1eb phi2 phi2b o5p o5p o5n o5n avdd 0 0 avdd ratio_core
xidlep o5p vcm phi1 phi1b avdd 0 ratio_switch w=2
xidlen o5n vcm phi1 phi1b avdd 0 ratio_switch w=2
xflash o5p o5n t1 t3 t5 t7 cmp_even f1 f2 f3 avdd 0 ratio_flash

* decoupling and long nets, as in ratio_analog
xdrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwo12p o12p 0 12f
cwo12n o12n 0 12f
cwo5p o5p 0 10f
cwo5n o5n 0 10f
cwrefp refp 0 40f
cwrefn refn 0 40f
cwvcm vcm 0 40f
cwvcmi vcmi 0 30f

* the logic's inputs as load on the raw bits
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cd5h d5h 0 5f
cd5l d5l 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
cf3 f3 0 5f

.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avdd) v(cmp_even) v(o12p) v(o12n) v(o5p) v(o5n) v(d2h) v(d2l) v(f1) v(f2) v(f3) v(t3) v(t5)

* run to the end of the last cycle, where the search takes over
let first = 251.5e-9
let period = 55e-9
let stop_time = first + 21 * period + 1e-9
stop when time > $&first
tran 1n $&stop_time 0 5n

* bisection in residue (inp - inn at the comparator), window -200 to +128 mV around each threshold
* Each ota serves its comparators one after the other, nine steps for each stage comparator and seven for each
* flash comparator, so that the residue moves by half the last step except where the next comparator starts.
* The state lives in the const plot.
setplot const
let stage_threshold = vector(2)
let stage_threshold[0] = 0.125
let stage_threshold[1] = -0.125
let flash_threshold = vector(3)
let flash_threshold[0] = -0.375
let flash_threshold[1] = -0.125
let flash_threshold[2] = 0.125
let stage_low = stage_threshold - 0.2
let stage_high = stage_threshold + 0.128
let flash_low = flash_threshold - 0.2
let flash_high = flash_threshold + 0.128
let slot_index = 0
repeat 21
  * stages 1 and 5 hold d = +1 on a 0.25 V input, so the residue is 0.5 V less refp - refn
  setplot const
  * ota12 keeps its last level once both stage searches are done
  let stage_index = floor(slot_index / 9)
  let flash_index = floor(slot_index / 7)
  if stage_index lt 2
    let stage_mid = (stage_low[stage_index] + stage_high[stage_index]) / 2
    let daca_p_level = 0.9 + (0.5 - stage_mid) / 2
    let daca_n_level = 0.9 - (0.5 - stage_mid) / 2
    alter vdacap dc = $&daca_p_level
    alter vdacan dc = $&daca_n_level
  end
  let flash_mid = (flash_low[flash_index] + flash_high[flash_index]) / 2
  let dacb_p_level = 0.9 + (0.5 - flash_mid) / 2
  let dacb_n_level = 0.9 - (0.5 - flash_mid) / 2
  alter vdacbp dc = $&dacb_p_level
  alter vdacbn dc = $&dacb_n_level

  * on to where this slot's strobe starts to fall, so that the next step starts with it; the sr latches hold
  * the decisions
  let slot_index = slot_index + 1
  let slot_end = first + slot_index * period
  delete all
  stop when time > $&slot_end
  resume

  setplot const
  let last = length(tran1.time) - 1
  let half = tran1.v(avdd)[last] / 2
  if stage_index lt 2
    let stage_fired = tran1.v(d2h)[last] gt half
    if stage_index = 1
      let stage_fired = tran1.v(d2l)[last] gt half
    end
    if stage_fired
      let stage_high[stage_index] = stage_mid
    else
      let stage_low[stage_index] = stage_mid
    end
  end
  let flash_fired = tran1.v(f1)[last] gt half
  if flash_index = 1
    let flash_fired = tran1.v(f2)[last] gt half
  end
  if flash_index = 2
    let flash_fired = tran1.v(f3)[last] gt half
  end
  if flash_fired
    let flash_high[flash_index] = flash_mid
  else
    let flash_low[flash_index] = flash_mid
  end
end

setplot tran1
delete all
resume
wrdata comparator_offset.txt v(avdd) v(cmp_even) v(o12p) v(o12n) v(o5p) v(o5n) v(d2h) v(d2l) v(f1) v(f2) v(f3) v(t3) v(t5)
.endc
.end

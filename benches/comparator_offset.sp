ratio_comparator offset bench
.include ../circuits/ratio_comparator.sp
.include ../circuits/ratio_ladder.sp
.include ../circuits/ratio_flash.sp

.param period=40n

vavdd avdd 0 {vdd}
vavss avss 0 0

* reference pins
vrefp refp_pin 0 1.15
vrefn refn_pin 0 0.65
rrefp refp_pin refp 50
rrefn refn_pin refn 50

* ladder awake from the operating point on
vsleep sleep_drive 0 0
xsleepb sleep_drive avss avss avdd avdd sleepb sky130_fd_sc_hd__inv_2
xsleep sleepb avss avss avdd avdd sleep sky130_fd_sc_hd__inv_2
xladder refp refn t1 t3 t4 t5 t7 sleep sleepb avss ratio_ladder
cwt1 t1 avss 40f
cwt3 t3 avss 60f
cwt5 t5 avss 60f
cwt7 t7 avss 40f

* two strobes a step, the second one is read
vclk clk_drive 0 pulse(0 {vdd} 4.5n 1n 1n {period/2-1n} {period})
xclk clk_drive avss avss avdd avdd clk sky130_fd_sc_hd__clkbuf_4
cwclk clk avss 30f

* stage pair on the previous stage's output impedance and capacitors
vstagep stagep_drive 0 0.9625
vstagen stagen_drive 0 0.8375
rstagep stagep_drive stagep 1k
rstagen stagen_drive stagen 1k
cstagep stagep avss 200f
cstagen stagen avss 200f
xhigh stagep stagen t5 t3 clk high_p high_n high_ready avdd avss ratio_comparator
xlow stagep stagen t3 t5 clk low_p low_n low_ready avdd avss ratio_comparator

* stage decoder gates as load
xselp high_p high_ready avss avss avdd avdd selp sky130_fd_sc_hd__nand2_1
xselm low_n low_ready avss avss avdd avdd selm sky130_fd_sc_hd__nand2_1

* flash on ota5 and its dummy load
vflashp flashp_drive 0 0.9625
vflashn flashn_drive 0 0.8375
rflashp flashp_drive flashp 1k
rflashn flashn_drive flashn 1k
cflashp flashp avss 200f
cflashn flashn avss 200f
xflash flashp flashn t1 t3 t5 t7 clk f1 f2 f3 avdd avss ratio_flash
cwf1 f1 avss 5f
cwf2 f2 avss 5f
cwf3 f3 avss 5f

* input capacitance in reset, on a copy of its own
vcinp cinp 0 dc 0.9625 ac 1
vcinn cinn 0 0.8375
vcrefp crefp 0 0.9625
vcrefn crefn 0 0.8375
xcin cinp cinn crefp crefn avss cin_p cin_n cin_ready avdd avss ratio_comparator

.options reltol=1e-4

.control
set num_threads=1
save v(avdd) v(high_p) v(f3) i(vcinp)

* reset state, strobe low
op
ac lin 1 10meg 10meg
let cin_ff = abs(imag(i(vcinp))) / (2 * pi * 10e6) * 1e15
print cin_ff

* bisection of both thresholds at once, 12 steps over +-200 mV
* the search state lives in the const plot, since every tran opens a plot of its own
setplot const
let threshold = 0.125
let stage_low = threshold - 0.2
let stage_high = threshold + 0.2
let flash_low = threshold - 0.2
let flash_high = threshold + 0.2
let steps = 0
repeat 12
  setplot const
  let stage_mid = (stage_low + stage_high) / 2
  let flash_mid = (flash_low + flash_high) / 2
  let stagep_level = 0.9 + stage_mid / 2
  let stagen_level = 0.9 - stage_mid / 2
  let flashp_level = 0.9 + flash_mid / 2
  let flashn_level = 0.9 - flash_mid / 2
  alter vstagep dc = $&stagep_level
  alter vstagen dc = $&stagen_level
  alter vflashp dc = $&flashp_level
  alter vflashn dc = $&flashn_level
  tran 0.1n 56n 0 0.2n
  meas tran stage_decision find v(high_p) at=54n
  meas tran flash_decision find v(f3) at=54n
  meas tran supply find v(avdd) at=54n
  let stage_fired = stage_decision gt supply / 2
  let flash_fired = flash_decision gt supply / 2
  set stage_fired = $&stage_fired
  set flash_fired = $&flash_fired
  setplot const
  if $stage_fired
    let stage_high = stage_mid
  else
    let stage_low = stage_mid
  end
  if $flash_fired
    let flash_high = flash_mid
  else
    let flash_low = flash_mid
  end
  let steps = steps + 1
end

* offsets, positive where the comparator trips above its threshold
let stage_offset_mv = ((stage_low + stage_high) / 2 - threshold) * 1e3
let flash_offset_mv = ((flash_low + flash_high) / 2 - threshold) * 1e3
let flash_offset_lsb = flash_offset_mv / 250
print stage_offset_mv
print flash_offset_mv
print flash_offset_lsb
.endc
.end

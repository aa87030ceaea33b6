# ratio-pipe

ratio-pipe is a 7-bit, 10 MS/s pipelined ADC hard macro on SKY130 (sky130A). It digitizes received optical power in a PON optical line terminal during upstream bursts, powers down between bursts, and is specified to give valid codes within 1.5 us of waking. Full scale is 1.0 V differential peak to peak around a 0.9 V common mode, from a 1.62 to 1.98 V supply over -40 to 85 C.

The converter has five 1.5-bit stages and a 2-bit flash. Three instances of one folded-cascode OTA are shared between stages: ota12 amplifies stage 1 in phi2 and stage 2 in phi1, ota34 does the same for stages 3 and 4, and ota5 serves stage 5. Every sampling and feedback capacitor is one 100 fF MIM unit. Redundancy keeps every amplifier and comparator offset inside range, so together they form one fixed input-referred offset, which a zero conversion at every wake-up measures and the control logic subtracts. In the non-overlap gap each stage shorts its OTA's inputs and outputs, so a phase that ended in saturation after an overrange of 0.7 V differential leaves nothing for the next.

```
               refp refn vcm                                   clk
                  |                                             |
        +---------+----------+                            +-----+------+
        | ratio_ladder (taps)|                            | ratio_clock|  phi1 phi2 phi1e phi2e
        +---------+----------+                            +-----+------+  cmp_odd cmp_even
                  | t1 t3 t5 t7                                 |
 inp  +---------+ |  +---------+    +---------+    +---------+  |  +---------+    +-------------+
 ---->| stage 1 |-+->| stage 2 |--->| stage 3 |--->| stage 4 |--+->| stage 5 |--->| ratio_flash |
 inn  +----+----+    +----+----+    +----+----+    +----+----+     +----+----+    +------+------+
 zero      |  ota12 (core12)  |          |  ota34 (core34)  |          | ota5 (core5)      |
 switch    +--------+---------+          +--------+---------+          +---------+         |
           d1         d2                 d3         d4                 d5        f1 f2 f3
           |          |                  |          |                  |          |
        +--+----------+------------------+----------+------------------+----------+--+
        | ratio_ctrl (SystemVerilog): wake-up, zero conversion, capture, correction  |-> code[6:0], valid
        +----------------------------------------------------------------------------+
                 sleep, init, run, zero, zero_hold        ratio_bias: vbn vbp vbnc vbpc vbcm vcmi
```

## Results

Every figure below comes from one run of `.ci/run` (which runs `make check`, and so `signoff run` on every
configuration) on a clean clone of commit 055e96d on 2026-12-23, with ../shared linked beside it, an empty HOME and no
other simulation on the machine, simulated in ngspice at the corners of the specification: typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 85 C). The whole-converter rows ran with the logic under d_cosim.
ratio_core (one OTA with its eight capacitors and its summing switches), ratio_comparator, ratio_flash and
ratio_stage are drawn, and every bench that includes them simulated their extracted netlists, with the ladder,
bias, clock and switches from their schematics; signoff's own table labels such rows "on the schematic"
("extracted" below). The model's rows come from the real-number model, whose parameters the same run took from
block simulations of the extracted cells at each corner.

The four drawn cells' configurations ended in SIGNOFF PASS, with the comparator's planted layout fault caught.
The converter's configuration ended in SIGNOFF OPEN: every row was met at every corner and seed, as below, and
the one open item is the planted fault nmos_cascode_finger, which the model's row catches at typical only, since
at slow_cold and fast_hot the model's parameter derivation stops on it instead of giving a low ENOB. It stands on
the pending list. The run took 4740 s and 483.3 CPU-minutes against the 140-minute budget, which is not met and
stands on the pending list (doc/budget.rst).

| row | limit | figure (worst) | corner | view |
|---|---|---|---|---|
| sine_typical (convert.enob_bits) | >= 6.0 bit | 7.03 bit | typical | extracted |
| sine_corners (convert.enob_bits) | >= 6.0 bit | 6.96 bit (6.99 at fast_hot) | slow_cold | extracted |
| model_enob (model.enob_bits) | >= 6.0 bit | 6.67 bit (6.91 at typical) | slow_cold | model |
| model_enob_stretch | >= 6.5 bit | 6.67 bit | slow_cold | model |
| model_agreement (convert.model_error_lsb) | <= 1 LSB | 1 LSB at every corner | all | model against extracted |
| active_power (convert.power_mw) | <= 6 mW | 1.09 mW | typical | extracted |
| wakeup (dc.wake_us) | <= 1.5 us | 1.175 us | every corner | extracted |
| offset_after_zero (dc.offset_lsb, each code with half an LSB held) | <= 1 LSB, 10 seeds | 0.5 (every code 64 or 65) | typical, 10 seeds | extracted |
| offset_after_zero_slow_cold, offset_after_zero_fast_hot (project's rows) | <= 1 LSB | 0.5 (every code 64 or 65) | slow_cold, 10 seeds; fast_hot | extracted |
| offset_before_zero (dc.raw_offset_mv, reported, one-LSB resolution) | none | -11.7 to +11.7 mV | typical, 10 seeds | extracted |
| powerdown_current (pd.avdd_ua), after a burst | <= 2 uA | 0.053 uA | fast_hot | extracted |
| phase_margin, stages 1 to 4 | >= 60 deg | 79.0 deg | fast_hot | extracted |
| phase_margin_ota5_stage5 | >= 60 deg | 82.5 deg | fast_hot | extracted |
| bias_startup (startup.settle_us) | <= 1 us | 0.087 us | slow_cold | schematic |
| stage1_settling (settle.error_mv) | <= 2 mV | 1.07 mV | slow_cold, -40 C | extracted |
| stage1_settling_20msps (stretch) | <= 2 mV | missed: 55.9 mV | slow_cold, -40 C | extracted |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | Icarus | logic with the model |
| logic_setup_slack, logic_hold_slack | >= 0 ns | 8.54 ns, 0.20 ns | slow, fast Liberty | routed logic |
| logic_route_violations | 0 | 0 | | routed logic |
| residue_common_mode (project's row) | -15 to +15 mV | 13.1 mV (-3.2 to 13.1) | fast_hot | extracted |
| zero_sample_bias_lines (project's row) | -5 to +5 mV | -1.31 mV | slow_cold | extracted |
| zero_sample_taps (project's row) | -5 to +5 mV | 2.66 mV | fast_hot | extracted |
| zero_sample_residue_cm (project's row) | -15 to +15 mV | 5.45 mV | fast_hot | extracted |
| strobe_after_top_plate (project's row) | >= 0.3 ns | 0.393 ns | fast_hot | schematic clock, drawn comparator's load |
| wakeup_after_burst (project's row) | <= 1.5 us | 1.145 us | every corner | extracted |
| zero_code_input (project's row) | 0 LSB | 0 | all | extracted |
| overrange_recovery (project's row) | <= 1 LSB | 1 LSB | slow_cold | extracted |
| ota_gain (project's row) | >= 60 dB | 62.4 dB | slow_cold, 85 C | extracted |
| cmfb_phase_margin (project's row) | >= 60 deg | 89.1 deg | typical | extracted |
| comparator_decision (project's row) | <= 1 ns | 0.988 ns | slow_cold | extracted |
| clock_gap (project's row) | >= 1 ns | 1.050 ns | fast_hot | schematic |
| comparator_offset, stages (project's rows) | -125 to +94 mV, -187 to +62 mV | -20.0 to +11.8 mV | typical, 10 seeds | extracted |
| comparator_offset_flash (project's row) | -0.25 to +0.25 LSB | -0.179 to +0.094 LSB | typical, 10 seeds | extracted |
| drc, lvs of ratio_core, ratio_comparator, ratio_flash, ratio_stage | 0 errors, match | 0 errors, match | | layout |
| mdac_gain_error (ratio_core's row) | <= 0.5 % | 0.29 % | fast_hot | extracted |
| systematic_offset (ratio_comparator's row) | -10 to +10 mV | +5.65 mV | slow_cold | extracted |
| threshold_error (ratio_flash's row) | -0.25 to +0.25 LSB | -0.135 LSB | fast_hot | extracted |
| stage_trip (ratio_stage's row) | -10 to +10 mV | -9.19 mV | slow_cold | extracted |

The dc bench holds half an LSB after the zero sample, an ideal code edge, so each code shows on its own whether
the offset after subtraction is inside 1 LSB: 64 or 65 when it is. Over the zero sample's clock cycle it reads the
bias lines and the taps against the last cycle of its record, and ota12's residue common mode at the end of stage
1's amplify phase of the zero sample. init ties the ladder's mid-point to vcm, and one cycle of normal operation
separates init from the zero sample (doc/failures.rst).

stage1_settling is 1.07 mV at slow_cold, -40 C, against 0.292 mV with the drawn core and the slices from their
schematics (signoff sim on commit 0ae125d); what the drawn slices add there has not been traced yet.

The comparator offsets are measured on the residue of the closed-loop ota12 and ota5, at the common mode that
the loops produce, which the refresh at the ladder's mid-point (t4) and a replica bias hold at the taps'. The
strobes are taken from both top-plate drives of their stages, so they fire after the top plate opens. The
transistor converter's static linearity from `make ramp` on commit 2d9fc84 (core extracted, slices from their
schematics) is 0.32 LSB DNL and 0.29 LSB INL at typical; the ramp has not been rerun since. The model's is 0.05
to 0.09 LSB DNL (doc/linearity.rst).

The record below is the convert bench's at typical in the same CI run, folded onto one period of its 4.53 MHz sine, beside its spectrum.

![codes of the sine record at typical](doc/convert_typical.png)

The datasheet (doc/datasheet.rst) gives the figures of the same run.

## Views

| view | where | what checks it |
|---|---|---|
| schematics | circuits/, one block a file | every bench of signoff/ratio_pipe.toml at the three corners, and ten mismatch seeds where a row asks |
| layout | ratio_core, ratio_comparator, ratio_flash and ratio_stage, each drawn by its script in layout/ on the shared shapes of layout/shapes.py; ratio_ctrl, placed and routed by the OpenROAD flow (flow/) | drc (KLayout and Magic) and lvs of each drawn cell's own configuration (signoff/ratio_core.toml, ratio_comparator.toml, ratio_flash.toml, ratio_stage.toml); the flow bench's routing, antenna and KLayout checks |
| extracted netlist | the four drawn cells, extracted by Magic through signoff | every bench that includes them, the model's block simulations, and the one row of each drawn cell's configuration |
| model | model/ratio_analog_model.sv, a real-number model of ratio_analog with parameters from block simulations at each corner | the model bench (ENOB on a 1024-sample sine) and the convert bench (agreement with the transistors); DNL and INL by make linearity |
| logic | rtl/ratio_ctrl.sv | the logic bench in Icarus with its reset test, the whole-converter benches under d_cosim, and the flow bench's timing at the slow and fast corners |
| datasheet | doc/datasheet.rst | written from the CI run named in it |

![layout of ratio_core](doc/ratio_core.png)

## Commands

```
make deps       # installs what the commands use: apt tools where missing, then requirements.txt
make convert    # the whole converter at typical on the 64-sample sine: codes, ENOB, build/convert_typical.png
make check      # tests, then signoff run on the four drawn cells' configurations and signoff/ratio_pipe.toml
make layout     # draws the core, comparator, flash and stage into build/gds/; make plot redraws their PNGs in doc/
make crossings  # the short benches at the four crossings of the ranges, outside CI (doc/crossings.rst)
make rate20     # the dc bench at 20 MS/s at the three corners, outside CI (doc/rate20.rst)
make ramp       # the transistor converter's DNL and INL from a slow ramp at typical, outside CI (doc/linearity.rst)
make kickback   # stage 2's summing node with the strobes running and held, at three corners, outside CI
make linearity  # the model's DNL and INL at the three corners into doc/linearity.rst
make flow       # ratio_ctrl through the OpenROAD flow into build/flow; make flow-plot redraws its layout plot
make plots      # the datasheet's plots of the model's spectrum and of a dc bench wake-up
```

`make check` is the project's test command and the one that CI (`.ci/run`) runs. It needs the tool `signoff`, the machine's sign-off command, which judges every bench against the specification's locked limits and checks the drawn cells in DRC and LVS. The last line that signoff prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which `make check` prints. `make check` fails unless every configuration ends in SIGNOFF PASS or SIGNOFF OPEN. `make bench BENCH=settle CORNER=slow_cold` runs one bench at one corner while designing.

The project also needs ngspice with d_cosim and Icarus Verilog (iverilog, vvp and ngspice's ivlng bridge), Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, `$PYTHON_EXE` with the klayout module, and Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the layout scripts of the drawn cells, their shared device shapes (shapes.py) and the script of their plots |
| rtl/ | ratio_ctrl and its d_cosim wrapper |
| model/ | the real-number model of ratio_analog, its top with ratio_ctrl, and its testbench |
| benches/ | ngspice decks, one a bench, and the board around the macro (harness.inc); benches/model holds the model's block simulations, benches/logic the logic bench |
| flow/ | configuration, constraints and scripts of ratio_ctrl's OpenROAD flow |
| measure/ | measurement code for the benches' post scripts |
| signoff/ | the sign-off configurations (the converter's and one for each drawn cell), the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI: the crossings and 20 MS/s |
| tests/ | pytest tests of the measurement code and the bench scripts' input checks, test cases, planted faults |
| tools/ | generators of committed files (the settle bench's stimulus, the datasheet's plots) and a layer-by-layer GDS comparison |
| doc/ | the datasheet, design notes, the review table, design failures, the layout, the model, the logic, linearity, the crossings, 20 MS/s and the CI budget |

## Bench run times

From the CI run of commit 055e96d named above, on this machine's 8 cores with up to eight simulations side by
side, one thread each. The whole of `make check` took 4740 s and 483.3 CPU-minutes (user and system time of every
child, as `.ci/run` prints it), against a budget of 140 CPU-minutes, which is on the pending list. Each
simulation runs on one thread, so the minutes below are the spans from each run's deck to its last file, summed
over the runs of a bench; single runs repeated on a quiet machine agree with such spans (doc/budget.rst). The
planted faults' reruns are not in the table.

| bench | what it simulates | runs | longest run (min) | total (min) |
|---|---|---|---|---|
| dc | 1.85 us of the whole converter with the logic: a wake-up with the input held, then half an LSB | 23 (3 corners, 10 seeds at typical and at slow_cold) | 6.6 (slow_cold) | 129.6 |
| convert | 8.4 us of the whole converter with the logic, then the model's block simulations and the model | 3 | 33.3 (slow_cold) | 90.1 |
| stability | three ac analyses with the sparse solver: the five sharing cases, the common-mode loop, the gain at swing | 5 | 15.6 (fast_hot) | 71.9 |
| pd | 4.0 us of the whole converter: a wake-up cut by a pulse, a burst, power-down, a second wake-up | 3 | 9.5 (slow_cold) | 25.6 |
| comparator_offset | bisection of five comparators' trip points on the closed-loop ota12 and ota5 | 10 seeds | 2.5 | 22.8 |
| settle | 1.98 us of ota12's stages and their shared loads, at reltol 1e-4 | 2 (slow_cold, -40 and 85 C) | 11.5 (-40 C) | 21.2 |
| clock | clock block with the converter's gates, and a gate sweep of a switch and a tail | 3 | 5.9 (typical) | 16.1 |
| trip (ratio_comparator's configuration) | the drawn comparator's trip point on a slow ramp | 3 | 5.6 (slow_cold) | 16.2 |
| comparator | comparators and ladder, at reltol 1e-4 | 3 | 4.8 (slow_cold) | 14.3 |
| stage (ratio_stage's configuration) | the drawn stage's trip points on its core's capacitors | 3 | 4.6 (slow_cold) | 13.7 |
| model | seven block simulations, then the model on 1024 samples in Icarus | 3 | 2.9 | 8.4 |
| residue_cm | ota12's stages through a wake-up and full-scale steps | 3 | 1.9 | 5.3 |
| flash (ratio_flash's configuration) | the drawn flash's thresholds | 3 | 1.8 | 5.2 |
| flow | ratio_ctrl through the OpenROAD flow on two threads, then timing at two corners | 1 | 4.2 | 4.2 |
| startup | bias with three OTAs, release and supply ramp | 3 | 0.6 | 1.7 |
| logic | the logic bench's runs in Icarus | 1 | 0.1 | 0.1 |

The whole-converter benches run at ngspice's default tolerances with a step limit of 5 ns. Looser tolerances
halved their run time but lost clock strobes in some mismatch samples (see the design failures). The settle
bench reads the residue to a fraction of a millivolt and runs at reltol 1e-4, and so does the comparator bench,
whose 10 mV decisions the default tolerance could not resolve. Every simulation but the stability bench's uses the
KLU solver, and keeps trtol at 7 where the logic runs under d_cosim (ngspice would otherwise drop it to 1 for the
whole circuit). Where the time goes, the cuts taken and why the budget is out of reach are in the CI budget note
(doc/budget.rst).

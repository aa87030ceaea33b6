ratio-pipe datasheet
====================

ratio-pipe is a 7-bit, 10 MS/s pipelined analog-to-digital converter macro on SKY130 for the received-power
monitor of a PON optical line terminal. It converts during upstream bursts, powers down between them and gives
corrected codes about 1.2 us after it is woken.

Features
--------

* 7-bit resolution at 10 MS/s, 1.0 V differential full scale around a 0.9 V common mode
* five 1.5-bit stages and a 2-bit flash, with three instances of one folded-cascode OTA shared between stages
* one input-referred offset, measured by a zero conversion at every wake-up and subtracted in the logic
* first valid code 1.1 to 1.2 us after power-down is released, with wake_cycles = 3
* 1.09 mW active at typical, under 0.1 uA from avdd in power-down
* 1.62 to 1.98 V supplies, -40 to 85 C
* conversion control in synthesisable SystemVerilog, routed on sky130_fd_sc_hd

Description
-----------

Each stage samples its input on a sampling and a feedback capacitor of 100 fF, flips the feedback capacitor
around its OTA and drives the sampling capacitor to refp, vcm or refn, so that its residue is 2 vin - d Vref
with d = -1, 0 or +1. ota12 amplifies stage 1 in phi2 and stage 2 in phi1, ota34 does the same for stages 3
and 4, and ota5 serves stage 5, which drives the flash. The stage comparators sit at +-125 mV and the flash
comparators at -375, -125 and +125 mV. Redundancy keeps every comparator and amplifier offset inside range, so
together they add up to one fixed offset. The logic captures each comparator group half a period after it
latches, assembles the code 64 + 32 d1 + 16 d2 + 8 d3 + 4 d4 + 2 d5 + (b - 2), and subtracts the zero
conversion's code z as clip(code - (z - 64), 0, 127). The code appears four clock cycles after its sample.

Every OTA refreshes its common-mode feedback to the ladder's mid-point tap, and a replica of its output branch
sets the feedback's reference, so the residues sit within 15 mV of the taps' common mode, where the
comparators' thresholds were measured. Each comparator strobe is gated by both gate drives of its stages' top-plate
switch, so it fires only after the sampled charge is isolated. The flash holds its inputs with about 0.5 pF a
side, so that the comparators' kick at the strobe moves ota5's outputs little against the taps.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - inp, inn
     - analog in
     - differential input, vcm +- 0.25 V each at full scale
   * - refp, refn
     - analog in
     - references from the board, 1.15 V and 0.65 V, so Vref = 0.5 V
   * - vcm
     - analog in
     - common mode from the board, 0.9 V
   * - clk
     - in
     - sampling clock, kept running in power-down; stage 1 samples while it is high
   * - pd
     - in
     - power-down, high is off; asynchronous, any pulse restarts the wake-up
   * - rst_n
     - in
     - reset of the logic, low is reset
   * - wake_cycles[3:0]
     - in
     - clock cycles of init after release: 3 at 10 MS/s, 6 at 20 MS/s
   * - code[6:0]
     - out
     - corrected code, changes on the rising edge of clk
   * - valid
     - out
     - high while code holds a corrected conversion
   * - zero_code[6:0]
     - out
     - code of the last zero conversion, for test
   * - avdd, avss
     - supply
     - analog supply and ground
   * - dvdd, dvss
     - supply
     - supply and ground of the logic and the clock receiver

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - avdd, dvdd (tied off chip, separate pins)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Ambient temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 10
     - 10 (20 stretch)
     - MHz
   * - Input common mode, vcm
     -
     - 0.9
     -
     - V
   * - Differential input, full scale
     - -0.5
     -
     - 0.5
     - V
   * - refp, refn
     -
     - 1.15, 0.65
     -
     - V
   * - Source impedance of every analog pin and clk
     -
     - 50
     -
     - ohm

Electrical characteristics
--------------------------

Figures are over the three corners of the specification: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low). The view says what was simulated:
"extracted" is the whole circuit or block with ratio_core, ratio_stage, ratio_flash and ratio_comparator from
their extracted layouts and the other blocks from their schematics, "schematic" is schematics alone, "model" is
the real-number model with parameters from block simulations of the extracted cells at the same corner, and
"routed" is the logic after the OpenROAD flow. Unless a run is named, every figure comes from the CI run of commit
055e96d (``.ci/run``, which runs ``make check``).
Typ is the typical corner, and min and max are taken over the three corners, or over the seeds where the
conditions name them.

.. list-table::
   :header-rows: 1
   :widths: 30 18 9 9 9 10 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - View
   * - ENOB, transistors
     - 4.53 MHz sine, 0.48 V peak, 64 samples
     - 6.96
     - 7.03
     - 7.03
     - 6.0 min
     - extracted
   * - ENOB, model
     - 4.97 MHz sine, 0.48 V peak, 1024 samples
     - 6.67
     - 6.91
     - 6.91
     - 6.0 min
     - model
   * - Model against transistors (LSB)
     - 64-sample record, transistor zero code
     -
     -
     - 1
     - 1 max
     - model, extracted
   * - DNL (LSB)
     - ramp, 65536 samples, make linearity on eb6103d
     -
     - 0.049
     - 0.093
     -
     - model
   * - INL (LSB)
     - ramp, 65536 samples, make linearity on eb6103d
     -
     - 0.077
     - 0.095
     -
     - model
   * - DNL, INL (LSB)
     - ramp, 8 samples a code, typical, make ramp on the circuits of 2d9fc84
     -
     - 0.32, 0.29
     -
     -
     - extracted
   * - Input-referred noise (mV rms)
     - kT/C and .noise, an estimate
     - 0.40
     - 0.44
     - 0.54
     -
     - model parameters
   * - Offset after zero subtraction (LSB)
     - each code after the zero conversion with half an LSB held, 10 mismatch seeds at typical and at slow_cold; every code read 64 or 65
     -
     -
     - under 1
     - 1 max
     - extracted
   * - Offset before subtraction (mV)
     - from the zero code and the last code, resolution one LSB, 10 mismatch seeds, typical
     - -11.7
     -
     - 11.7
     - reported
     - extracted
   * - Active power (mW)
     - 10 MS/s, avdd and dvdd
     - 0.65
     - 1.09
     - 1.76
     - 6 max at typical
     - extracted
   * - avdd current in power-down (uA)
     - fast_hot, clock running, 0.5 us after a burst
     -
     -
     - 0.053
     - 2 max
     - extracted
   * - Wake-up (us)
     - pd falling to the first code within 1 LSB, wake_cycles = 3, after the first release, after a 30 ns pulse and after a burst
     - 1.145
     -
     - 1.175
     - 1.5 max
     - extracted
   * - Latency (cycles)
     - sample to its code
     -
     - 4
     -
     -
     - logic
   * - Error after overrange (LSB)
     - first code after 0.7 V differential (0.2 V beyond full scale) for two samples
     -
     - 0
     - 1
     - 1 max
     - extracted
   * - Stage-1 settling error (mV)
     - half period, slow_cold, -40 and 85 C
     -
     -
     - 1.07
     - 2 max
     - extracted
   * - OTA phase margin (deg)
     - each sharing phase with its load
     - 79.0
     -
     -
     - 60 min
     - extracted
   * - OTA dc gain (dB)
     - outputs at +-0.25 V, slow_cold, -40 and 85 C
     - 62.4
     -
     - 67.2
     - 60 min
     - extracted
   * - Comparator decision (ns)
     - 10 mV overdrive
     - 0.48
     -
     - 0.99
     - 1 max
     - extracted
   * - Comparator trip offset (mV)
     - both comparators of stage 2 on the closed-loop ota12, 10 seeds, typical
     - -20.0
     -
     - 11.8
     - -125 to +94
     - extracted
   * - Flash threshold error (flash LSB)
     - the three flash comparators on the closed-loop ota5, 10 seeds, typical
     - -0.179
     -
     - 0.094
     - -0.25 to +0.25
     - extracted
   * - Residue common mode less the taps' (mV)
     - ota12, end of each amplify phase from the zero sample on, with full-scale steps
     - -3.2
     -
     - 13.1
     - -15 to +15
     - extracted
   * - Residue common mode at the zero sample (mV)
     - ota12 against the taps, end of stage 1's amplify phase of the zero sample
     - 0.8
     - 3.9
     - 5.5
     - -15 to +15
     - extracted
   * - Bias lines at the zero sample (mV)
     - vcmi, vbcm, vbn, vbp, vbnc and vbpc over the zero sample's cycle, less their final values
     - -1.3
     - -0.4
     - -0.4
     - -5 to +5
     - extracted
   * - Taps at the zero sample (mV)
     - t1 to t7 over the zero sample's cycle, less their final values
     - 1.5
     - 1.8
     - 2.7
     - -5 to +5
     - extracted
   * - Strobe after the top plate opens (ns)
     - worse of the two strobes, every cycle
     - 0.39
     -
     - 1.05
     - 0.3 min
     - schematic
   * - Clock non-overlap gap (ns)
     - any phi1-type against any phi2-type phase
     - 1.05
     -
     - 2.18
     - 1 min
     - schematic
   * - Logic setup slack (ns)
     - slow Liberty, 5 % derate
     - 8.54
     -
     -
     - 0 min
     - routed
   * - Logic hold slack (ns)
     - fast Liberty, 5 % derate
     - 0.20
     -
     -
     - 0 min
     - routed
   * - ratio_core area
     - 78.5 um by 121.9 um
     -
     - 9568 um2
     -
     -
     - layout

Power-down and wake-up
----------------------

The analog blocks never see pd. The logic synchronises it, stops the switch phases, and only then raises sleep,
which turns off the bias, opens the ladder and stops the OTAs. Its synchroniser is set asynchronously, so a pulse
of any width restarts the whole wake-up. After pd falls the sequence below runs, counted in rising edges of clk.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event
     - Rising edge after pd falls
     - Time at 10 MHz, dc bench at typical in the CI run of 055e96d
   * - synchroniser released
     - 2
     -
   * - sleep falls, run rises, init high
     - 3
     - 0.276 us
   * - init falls
     - 3 + wake_cycles
     - 0.576 us
   * - zero sample taken (zero high for one cycle)
     - 4 + wake_cycles
     - 0.676 us
   * - zero code registered
     - 8 + wake_cycles
     -
   * - valid rises with the first corrected code
     - 9 + wake_cycles
     - 1.176 us

init holds the OTA outputs at vcm, ties the ladder's mid-point tap to vcm and sets the common-mode feedback
capacitors for wake_cycles cycles, 0.3 us with wake_cycles = 3 at 10 MHz, while the bias settles. In the CI run
of 055e96d (dc bench, extracted), over the zero sample's cycle the bias lines are then within 1.3 mV and the taps within 2.7 mV of their final values at the three
corners, and within 2.3 mV and 2.7 mV in every mismatch seed. One cycle of normal operation follows init, in which
the OTAs' common modes work off most of the step that the init switches leave when they open, so that ota12's
residue common mode is within 5.5 mV of the taps' as it amplifies the zero sample (13.7 mV in the worst of the ten
seeds at typical). The wakeup row counts from pd falling to the first code within 1 LSB of its ideal value. When
pd rises, run and valid fall at the next rising edge and sleep one cycle later.

.. image:: wakeup.png
   :alt: pd, sleep, init, zero and valid, the bias lines vbn and vcmi, the mid-point tap t4 and the valid codes through a wake-up

The waveform is the dc bench at typical in the CI run of 055e96d, with the core, stages, flash and comparators
extracted: pd is released at 0.125 us, the input is held at -0.3 V through the wake-up and at half an LSB from the
first conversion on, so the valid codes read 65. ``make plots WAKEUP=FILE`` redraws it from a dc bench record.

Typical performance
-------------------

The model's output spectrum on its 1024-sample record of a 4.97 MHz sine at 0.48 V peak, at each corner:

.. image:: model_spectrum.png
   :alt: output spectrum of the model at typical, slow_cold and fast_hot

DNL and INL of the model on a 65536-sample ramp (doc/linearity.rst):

.. image:: linearity.png
   :alt: DNL and INL of the model at each corner

Layout of ratio_core (one OTA with the eight capacitors of its two stages, 78.5 um by 121.9 um), drawn by
layout/ratio_core.py, and of ratio_ctrl after the OpenROAD flow (93.4 um by 93.4 um):

.. image:: ratio_core.png
   :alt: layout of ratio_core

.. image:: ratio_ctrl_layout.png
   :alt: routed layout of ratio_ctrl

Limitations
-----------

Every row of the specification is met in the CI run named above. What is not covered, or is met without margin,
is listed here.

* ratio_core, ratio_stage, ratio_flash and ratio_comparator are laid out and extracted, and the logic is routed.
  The ladder, bias, clock block, input and idle switches and the top level are simulated from their schematics
  with estimated wire loads, so the macro has no full layout yet.
* The routed logic has no LVS, because the flow's ``make lvs`` fails as installed, so its layout is not compared
  with its netlist. Its timing, routing, antenna and KLayout rule checks are run.
* Model and transistors agree to 1 LSB at every corner, which meets the limit with no margin: 10 to 16 of the 64
  codes differ by one, where the two sit on either side of a code boundary.
* At 20 MS/s the stage-1 residue ends 55.9 mV from its final value at slow_cold and -40 C (the stretch row
  stage1_settling_20msps, against 2 mV). The offset after subtraction was 3.1 LSB at slow_cold, and wake-up took
  0.70 us at every corner, in ``make rate20`` on commit 7f3fd65, before the present bias, wake-up sequence and dc
  bench (doc/rate20.rst).
* The residues' common mode sits within 13.1 mV of the taps' from the zero sample on, at fast_hot with full-scale
  steps, 1.9 mV inside its limit. At the zero sample it is within 5.5 mV without mismatch and reached 13.7 mV in one
  of the ten seeds at typical (CI run of 055e96d, extracted).
* An overrange of 0.7 V beyond full scale (1.2 V differential) fails the 1 LSB limit on the first code after it at
  slow_cold. Held for three samples and followed by 24 LSB of the other sign, it left that code 3 LSB off after
  either sign (the convert bench with its overrange steps so changed, slow_cold, on a copy of commit ac2eb04,
  extracted core, stages, flash and comparators). That case is not a CI bench; the row overrange_recovery runs
  0.7 V differential for two samples.
* The offset after subtraction is judged on each code with half an LSB at the input, which tells only whether
  the offset is inside 1 LSB. Every code of every run read 64 or 65.
* The planted layout fault nmos_cascode_finger is caught only at typical: at slow_cold and fast_hot the model's
  parameter derivation stops on it instead of giving a low ENOB.
* The transistor converter's DNL and INL come from ``make ramp`` on the circuits of commit 2d9fc84, before the
  third delay cell of the strobe lead, the flash's input capacitors, the drawn slices and the present bias; the
  ramp has not been run since.
* The comparator offset rows are judged over ten mismatch seeds at typical; their corners without mismatch were
  run by hand (doc/comparator.rst).
* The noise figure is an estimate from ``.noise`` and kT/C, since ngspice has no periodic noise analysis.
* The whole-converter benches (convert, dc) and settle are not run at the crossings of the ranges, only at the
  three corners. The crossings run the short benches of each block (doc/crossings.rst).

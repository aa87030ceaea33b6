ratio-pipe datasheet
====================

ratio-pipe is a 7-bit, 10 MS/s pipelined analog-to-digital converter macro on SKY130 for the received-power
monitor of a PON optical line terminal. It converts during upstream bursts, powers down between them and gives
corrected codes about 1.1 us after it is woken.

Features
--------

* 7-bit resolution at 10 MS/s, 1.0 V differential full scale around a 0.9 V common mode
* five 1.5-bit stages and a 2-bit flash, with three instances of one folded-cascode OTA shared between stages
* one input-referred offset, measured by a zero conversion at every wake-up and subtracted in the logic
* first valid code 1.0 to 1.1 us after power-down is released, with wake_cycles = 3
* 0.86 mW active at typical, under 0.1 uA from avdd in power-down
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
"extracted" is the whole circuit or block with ratio_core from its extracted layout and the other blocks from
their schematics, "schematic" is schematics alone, "model" is the real-number model with parameters from block
simulations of the extracted core at the same corner, and "routed" is the logic after the OpenROAD flow. Unless a
run is named, every figure comes from the CI run of commit b90925e (``.ci/run``, which runs ``make check``).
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
     - 6.72
     - 7.06
     - 7.06
     - 6.0 min
     - extracted
   * - ENOB, model
     - 4.97 MHz sine, 0.48 V peak, 1024 samples
     - 6.70
     - 6.92
     - 6.92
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
     - 0.34
     - 0.40
     - 0.48
     -
     - model parameters
   * - Offset after zero subtraction (LSB)
     - 10 mismatch seeds, typical
     -
     -
     - 0.375
     - 1 max
     - extracted
   * - Offset before subtraction (mV)
     - 10 mismatch seeds, typical
     - -14.6
     -
     - 6.8
     - reported
     - extracted
   * - Active power (mW)
     - 10 MS/s, avdd and dvdd
     - 0.51
     - 0.86
     - 1.40
     - 6 max at typical
     - extracted
   * - avdd current in power-down (uA)
     - fast_hot, clock running, 0.5 us after a burst
     -
     -
     - 0.036
     - 2 max
     - extracted
   * - Wake-up (us)
     - pd falling to the first code within 1 LSB, wake_cycles = 3, after the first release, after a 30 ns pulse and after a burst
     - 1.045
     -
     - 1.075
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
     - first code after 0.7 V beyond full scale
     -
     - 0
     - 1
     - 1 max
     - extracted
   * - Stage-1 settling error (mV)
     - half period, slow_cold, -40 and 85 C
     -
     -
     - 0.213
     - 2 max
     - extracted
   * - OTA phase margin (deg)
     - each sharing phase with its load
     - 78.5
     -
     -
     - 60 min
     - extracted
   * - OTA dc gain (dB)
     - outputs at +-0.25 V, slow_cold, -40 and 85 C
     - 62.5
     -
     - 67.4
     - 60 min
     - extracted
   * - Comparator decision (ns)
     - 10 mV overdrive
     - 0.37
     -
     - 0.87
     - 1 max
     - schematic
   * - Comparator trip offset (mV)
     - both comparators of stage 2 on the closed-loop ota12, 10 seeds, typical
     - -25.3
     -
     - 19.4
     - -125 to +94
     - extracted
   * - Flash threshold error (flash LSB)
     - the three flash comparators on the closed-loop ota5, 10 seeds, typical
     - -0.057
     -
     - 0.093
     - -0.25 to +0.25
     - extracted
   * - Residue common mode less the taps' (mV)
     - ota12, end of each amplify phase after the wake-up
     - -10.5
     -
     - 12.1
     - -15 to +15
     - extracted
   * - Strobe after the top plate opens (ns)
     - worse of the two strobes, every cycle
     - 0.37
     -
     - 0.96
     - 0.3 min
     - schematic
   * - Clock non-overlap gap (ns)
     - any phi1-type against any phi2-type phase
     - 1.06
     -
     - 2.18
     - 1 min
     - schematic
   * - Logic setup slack (ns)
     - slow Liberty, 5 % derate
     - 8.24
     -
     -
     - 0 min
     - routed
   * - Logic hold slack (ns)
     - fast Liberty, 5 % derate
     - 0.21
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
     - Time at 10 MHz, dc bench at typical on ad40928
   * - synchroniser released
     - 2
     -
   * - sleep falls, run rises, init high
     - 3
     - 0.246 us
   * - init falls, zero sample taken (zero high for one cycle)
     - 3 + wake_cycles
     - 0.546 us
   * - zero code registered
     - 7 + wake_cycles
     -
   * - valid rises with the first corrected code
     - 8 + wake_cycles
     - 1.046 us

init holds the OTA outputs at vcm and sets the common-mode feedback capacitors while the bias and ladder
settle, 0.3 us with wake_cycles = 3 at 10 MHz. The wakeup row counts from pd falling to the first code within
1 LSB of its ideal value. When pd rises, run and valid fall at the next rising edge and sleep one cycle later.

.. image:: wakeup.png
   :alt: pd, sleep, init, zero and valid, the bias line vbn and the valid codes through the first wake-up

The waveform is the dc bench at typical with the extracted core (``signoff sim signoff/ratio_pipe.toml dc --corner typical --samples 0`` on commit
ad40928, whose circuits are those of abc1211): pd is released at 0.125 us, pulsed
high for 30 ns at 0.325 us, which restarts the wake-up, and released again. The input is held at +0.3 V through
the wake-up, so the valid codes sit near 102.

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

* Only ratio_core and the logic are laid out. The stage switches, comparators, ladder, bias, clock block and the
  top level are simulated from their schematics with estimated wire loads, so the macro has no full layout yet.
* The routed logic has no LVS, because the flow's ``make lvs`` fails as installed, so its layout is not compared
  with its netlist. Its timing, routing, antenna and KLayout rule checks are run.
* Model and transistors agree to 1 LSB at every corner, which meets the limit with no margin: 11 to 20 of the 64
  codes differ by one, where the two sit on either side of a code boundary.
* At 20 MS/s the stage-1 residue ends 29.6 mV from its final value at slow_cold and -40 C (the stretch row
  stage1_settling_20msps, against 2 mV), and the offset after subtraction is 3.1 LSB at slow_cold (doc/rate20.rst).
  Wake-up at 20 MS/s takes 0.70 us at every corner.
* The residues' common mode sits within 12.1 mV of the taps' in operation, but ota12's is 24 mV below them at
  typical in the first phase after init, where the zero sample falls (doc/failures.rst). The zero codes came out
  right in every run.
* The transistor converter's DNL and INL come from ``make ramp`` on the circuits of commit 2d9fc84, before the
  third delay cell of the strobe lead and the flash's input capacitors; the ramp has not been run since.
* The comparator offset rows are judged over ten mismatch seeds at typical; their corners without mismatch were
  run by hand (doc/comparator.rst).
* The noise figure is an estimate from ``.noise`` and kT/C, since ngspice has no periodic noise analysis.
* The whole-converter benches (convert, dc) and settle are not run at the crossings of the ranges, only at the
  three corners. The crossings run the short benches of each block (doc/crossings.rst).

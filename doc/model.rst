Model of the analog part
========================

Design
------

model/ratio_analog_model.sv is a real-number SystemVerilog model of ratio_analog for Icarus (``iverilog
-g2012``). It has the digital ports of ratio_analog and the input as two reals, and it runs under the real
ratio_ctrl. Every circuit value comes from a parameter file at run time, named by ``+params=PATH``, one ``name =
value`` a line in SI units. measure/model_params.py writes that file from block simulations at a corner. The
model has no default values, and it stops with $fatal when a name is missing, a value does not parse or a time
or capacitor is not positive.

Each stage holds its input, decides with its two comparators and amplifies its residue

::

   residue = ((1 + cs/cf) vin - d (cs/cf) (refp - refn)) / (1 + 1/(ota_gain beta))
   beta    = cf / (cs + cf + cin)

which is (1 + cs/cf)(1 - 1/(A beta)) vin - d (cs/cf) Vref to first order. Stages 1, 3 and 5 take side a of
the core (cs_a, cf_a), stages 2 and 4 side b. The output starts from zero, since the balance switches short it
in the gap, slews at ota_slew until the remaining step is ota_slew times loop_tau, and then settles with
loop_tau for the rest of amplify_time. What is left of the step when amplify_time ends is the settling error.
A four-input comparator trips further out when its signal pair's common mode falls below its reference pair's.
Stage 1's comparators see the input at the taps' common mode and trip at stage_trip_high and stage_trip_low. The
comparators of stages 2 to 5 see a residue whose common mode is residue_cm from the taps', and trip at

::

   stage_trip_high (1 - comparator_cm_gain residue_cm),  stage_trip_low (1 - comparator_cm_gain residue_cm)

The flash comparators trip at their three trip points, flash_trip1 to flash_trip3, measured at the taps' common
mode and 50 mV below it and taken at residue_cm. They come from a 1 kohm source, so they leave out the kick of the
comparators on ota5's outputs, which the comparator offset bench on the closed-loop OTAs shows: at typical it put
the outer flash threshold 61 mV further out than this deck does, and since ratio_flash holds its inputs with 0.5
pF a side it puts it 14 mV further out (-387.4 mV in ``signoff sim signoff/ratio_pipe.toml comparator_offset
--corner typical --samples 0`` on commit bfffcf5, extracted core, against the model's -373.7 mV from the model
bench at typical in the CI run of 879393b, whose comparator deck has not changed since). The offset bench costs
about two CPU-minutes a run, and the block simulations run at nine places in CI (the model bench, the convert
bench's post and the model fault's reruns), so it is left out of the model.

Parameters
----------

measure/model_params.py runs seven short decks with the models and corner that signoff gives (its header) and the
cells of the bench that calls it (its netlist, with ratio_core extracted), and writes the parameter file. The
model bench and the convert bench each run them at their own corner, since benches share no results. Together
they take about two CPU-minutes a corner on a loaded machine.

============================  ===================================================================================
deck                          parameters
============================  ===================================================================================
benches/model/timing.sp       ratio_clock with its phase loads: sample_delay (clk pin falling to phi1e falling)
                              and amplify_time (phi2 rising to phi2e falling); the ladder on the board's
                              references: tap1 to tap7, refp, refn; a stage comparator on the odd strobe at
                              10 mV overdrive: comparator_delay, from phi1e falling to the slower of a rising and
                              a falling decision, so that it holds the strobe's own delay
benches/model/input.sp        stage 1 tracking, on the extracted core: input_tau, the phase lag at 4.53 MHz of the
                              voltage across the sampling capacitors
benches/model/mdac.sp         stage a of the extracted core amplifying into stage b: ota_gain and the closed-loop
                              gain at 10 kHz, cs and cf of each side driven differentially with the ota's pins
                              where the loop puts them, then cin from the closed-loop gain; ota_slew on a 1 V
                              residue step, loop_tau from the tail of a 50 mV one
benches/model/noise.sp        the same loop in ``.noise`` (with the sparse solver, since KLU breaks it): the output
                              noise of the amplify phase
benches/model/residue_cm.sp   stage a of the extracted core holding a residue, its refresh sets clocked at 10 MHz
                              after 300 ns of init: residue_cm, the outputs' common mode less the taps' at the
                              ends of four phases
benches/model/comparator_cm.sp the +125 mV, -125 mV and -375 mV comparators by bisection from a 1 kohm, 200 fF
                              source, their signal pair at the taps' common mode and 50 mV below it:
                              stage_trip_high and stage_trip_low, comparator_cm_gain (the relative widening per
                              volt), and flash_trip1 to flash_trip3 taken at residue_cm
benches/model/switch.sp       stage 1's input switch (w=2) in a dc sweep at vcm - 0.25 V to vcm + 0.25 V in five
                              steps: ron_1 to ron_5; input_cap is cs_a, the unit that each of a side's two input
                              switches charges
============================  ===================================================================================

noise_rms is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. It adds the kT/C noise that stage 1 samples on cs + cf a side, 2kT/(cs + cf) differential, to the
amplify phase's output noise from ``.noise`` divided by the stage gain (cs + cf)/cf, and counts each later stage
at a quarter of the stage before it, a factor of 4/3 in all. It comes to 0.3 to 0.5 mV, a twentieth of an LSB.

Ports
-----

=============================  =========  ==============================================================
port                           direction  use
=============================  =========  ==============================================================
inp, inn                       in, real   input, volts at the pins, taken as a pwl source between values
clk, run                       in         sampling clock and the phase gate
sleep, init                    in         bias off, and every OTA output at vcm
zero, zero_hold                in         stage 1 samples 0 V, and its DAC stays at vcm
d1h, d1l ... d5h, d5l          out        raw bits of the stage comparators, a thermometer pair each
f1, f2, f3                     out        raw bits of the flash
=============================  =========  ==============================================================

Timing
------

The events follow the transistors' clock block. Odd stages sample in phi1 (clk high) and amplify in phi2, even
stages the other way round, and each comparator latches when its stage's early sampling phase falls.

====================================================  ================================================
event                                                 time
====================================================  ================================================
stages 1, 3 and 5 hold, their comparators latch       clk falls + sample_delay, where phi1 ran
stages 2 and 4 hold, the flash latches                clk rises + sample_delay, where phi2 ran
raw bits change, then hold for a cycle                comparator_delay after the latch
input that stage 1 holds                              each pin at its hold instant less its own lag
====================================================  ================================================

A phase runs only where run was high at the clock edge before it, as the clock gates pass it. During the zero
sample stage 1 holds 0 V, while its comparators still see the pins. zero_hold is read at the end of the
amplify phase, so the DAC of the sample that follows the zero sample is not held. The sampled noise is a
Gaussian of noise_rms added to stage 1's held input, from $dist_normal with seed 1 (``+noise_seed=N`` sets
another).

The input network lags the pins by input_tau while it tracks, which for any input slow against it is a delay.
The switch's resistance changes with the level it passes, so each side lags by its own time, input_tau plus
input_cap times the switch's resistance at that side's level less its resistance at vcm, interpolated in the
table ron_1 to ron_5. This is the model's only source of the input network's distortion. Stage 1's held value is
taken from the input's history, side by side, at the end of the following phi2, so that it is interpolated
between the values that the testbench gave rather than extrapolated.

Testbench
---------

model/ratio_model_top.sv connects the model to rtl/ratio_ctrl.sv as the transistor benches connect the
macro, and model/ratio_model_tb.sv drives it as the board does: the clock through 50 % at 0.5 ns with a 100 ns
period, rst_n released at 30.5 ns, pd low from 125.5 ns and wake_cycles at 3. It writes one line a cycle
(cycle, valid, code, zero code, and ratio_ctrl's raw code read before the edge that outputs it) until it has
the requested number of valid codes.

=================  ===========  ====================================================================
plusarg            default      meaning
=================  ===========  ====================================================================
+params=PATH                    parameter file, read by the model
+out=PATH                       file of codes
+input=KIND        sine         sine, convert (the convert bench's own input), or ramp
+samples=N         1024         valid codes to collect
+cycles=M          509          input periods in the sine record
+amplitude=V       0.48         differential peak of the sine, or the end of the ramp
+step=NS           1 (ramp 10)  spacing of the input values
=================  ===========  ====================================================================

The model bench (``python3 -m measure.model``) runs the block simulations, compiles and runs the model on a
1024-sample coherent sine of 509 cycles at 0.48 V differential peak (4.97 MHz), and prints enob_bits from the
FFT, enob_fit_bits from a four-parameter sine fit (IEEE 1241), noise_rms_mv and the zero code. An ideal 7-bit
converter gives 6.93 bits on this record. ``--params FILE`` skips the block simulations. The convert bench's post
script picks its 64 record codes and hands them to the model's agreement function, which lines the model's codes
up with them by clock cycle, corrects the model's raw codes with the bench's zero code before comparing, and
returns the largest difference, the model's own zero code and how many of the 64 codes differ
(model_differing_codes).

Results
-------

The model bench at each corner, from ``signoff sim signoff/ratio_pipe.toml model --samples 0`` on commit
bbfca15 with the extracted ratio_core.

=====================  =======  =========  ========
figure                 typical  slow_cold  fast_hot
=====================  =======  =========  ========
enob_bits              6.910    6.915      6.902
enob_fit_bits          6.911    6.916      6.902
noise_rms_mv           0.403    0.337      0.482
zero code              64       64         64
ota_gain               3536     2336       2348
ota_slew (V/us)        107      62         171
loop_tau (ns)          2.22     3.68       2.13
sample_delay (ns)      0.68     1.18       0.56
input_tau (ns)         0.51     2.18       0.24
=====================  =======  =========  ========

The agreement with the convert bench was measured on two runs of ``signoff sim signoff/ratio_pipe.toml convert
--corner C`` with the extracted core, at typical on commit 8a6836c and at slow_cold on commit df9405b, whose
circuits and layout are the same, each against the model bench's parameter file of the same corner. The codes of each record were also fitted with an ideal converter sampling
at a shifted instant, to show where each side holds the input.

==============================  =======  =========
figure                          typical  slow_cold
==============================  =======  =========
model_error_lsb                 1        1
codes that differ, of 64        16       10
zero code, model and bench      64, 64   64, 64
best hold instant, model (ns)   +0.10    -1.00
best hold instant, bench (ns)   -0.05    -0.95
==============================  =======  =========

The hold instants are from the falling clock edge at the pin. At slow_cold input_tau is larger than
sample_delay, so stage 1 holds the pins as they were 1.0 ns before the clock falls, and the bench agrees. A
model that held the input at sample_delay after the edge, with no lag, differed from a slow_cold record of an
earlier circuit by 4 LSB.

DNL and INL on a ramp are in the linearity page. The planted fault tests/faults/nmos_cascode_finger.patch
(NMOS cascodes drawn with 1 um fingers) gave an enob_bits of 4.24 at slow_cold (ota_gain 291, loop_tau 24.6
ns), 6.79 at typical and 6.40 at fast_hot, in a patched copy with the layout rebuilt.

The model leaves out the OTA's output swing limit, comparator metastability and kickback, and the lag of
stage 1's comparator inputs. One gain, slew rate and time constant, measured on stage 1 into stage 2, serve
every stage, and the noise is the converter's total, added at stage 1. Stage 5 drives the flash's 0.5 pF a side
besides its dummy array, so it settles more slowly than the model's time constant says; its residue only has to
settle to a small part of a 250 mV flash LSB.

Design failures
===============

Each entry is a failure met while building the converter, its layout, its model or its benches, with its cause
and the fix taken. Each figure names the bench that made it, and the entries from before ratio_core was drawn
come from schematic runs.

Mid-rail switches at the slow corner
------------------------------------

The first OTA loop had 2.8 degrees of phase margin in the stability bench at slow_cold (ss, 1.62 V,
-40 C), against 88 degrees at typical. The transmission gates were built from the standard 1.8 V devices,
whose NMOS and PMOS thresholds add up to more than 1.62 V when cold. Around mid-rail neither half conducts,
and a w=2 gate measured 480 kohm at 0.9 V in a dc sweep at that corner. The summing-node and feedback
switches then put poles near 10 MHz inside the loop.

ratio_switch now uses the low-threshold devices (nfet_01v8_lvt at l=0.15, pfet_01v8_lvt at its shortest
l=0.35), which measure 6.3 kohm at 0.9 V at the same corner. Their larger capacitance on the summing node
lowered the feedback factor, so the summing-node and Cf switches went from w=4 to w=2. The stability bench
then gave 88 degrees at slow_cold with a loop crossing of 29 MHz.

Slow comparator latch
---------------------

The first comparator decided in 1.10 ns at 10 mV overdrive at slow_cold, over the 1 ns target. The delay was
in a NOR set-reset latch, whose rising output goes through series PMOS devices. Two inverters and a NAND
latch brought it to 0.82 ns.

Comparator hysteresis from its latch
------------------------------------

With the set-reset latch gates directly on the StrongARM's internal nodes, the load on those nodes depended on
the bit held, and the trip point moved about 6 mV towards it. Decisions at 10 mV overdrive then failed. A
dedicated inverter on each internal node removed it, and the comparator bench now shows under 1 mV.

Strobe runt when run restarts
-----------------------------

The first clock block gave a 1.8 ns pulse on cmp_even when run rose again, because the strobe enable latch
held a value from before the stop. The enable now passes a latch with reset (dlrtp) that is cleared as soon
as the enable drops. The clock bench shows a narrowest pulse of 46 ns or more at every corner.

OTA gain
--------

The first OTA had 58.4 dB of dc gain at typical. Lengthening the cascodes and the top current sources to
l=1 raised it to 66.4 dB, and the gain with the outputs at +-0.25 V at ss, 1.62 V, 85 C to 60.7 dB.

Stage-1 settling when cold
--------------------------

The first whole-circuit run of the settle bench at slow_cold left the stage-1 residue 3.68 mV from its final
value at -40 C after the largest step (about 0.94 V differential, from stage 2's residue to stage 1's), against
0.38 mV at 85 C. The constant-gm bias gives less current when cold, and with 40 uA in the tail the OTA spent
most of the half period slewing. The tail and the top sources went to six units (60 uA), the sinks to three,
and the input pair and both cascodes were widened to keep their current density, which kept the gain at
66.4 dB at typical. The same case then settled to 1.02 mV at -40 C and 0.03 mV at 85 C. With the OTA's own
CMFB and init switches also moved to low-threshold devices, the CI run gave 0.070 mV at -40 C.

Benches that ran twice
----------------------

The first runs of the convert and dc benches took twice as long as they should and then failed with a d_cosim
error. With .meas cards in a deck that also runs its analysis from a .control section, batch ngspice ran the
transient a second time after the section ended, and the logic under d_cosim cannot be run twice. Both benches
now end their .control section with quit.

Strobes lost to loose tolerances
--------------------------------

With reltol 2e-3, vntol 10 uV and abstol 0.1 nA on the whole-converter benches, which halved their run time, four
of the ten mismatch samples of the dc bench at typical gave wrong codes, with raw offsets up to 95 mV. The
waveforms showed cmp_odd missing every other strobe: the strobe-enable flop of the clock block (a kit dfxtp)
fell to 0 while its input stayed high, in one 0.3 ns time step across a clock edge. The same flop alone, and the
same sample over its first 1.7 us at the default tolerances, gave every strobe. The tolerances went back to
ngspice's defaults.

Zero conversion at the slow corner
----------------------------------

In the dc bench at slow_cold the zero conversion read 62 with +0.3 V held at the input and 66 with -0.3 V, where
typical and fast_hot read 64 for both, and the wake-up row was missed there (2.17 us). A run of the first wake-up
with the phases, the logic's zero lines and stage 1's decoder saved showed two races with the falling clock
edge, both lost by less than a nanosecond because the clock block delays the phases by up to 5 ns at that
corner while the logic's lines follow the clock by about 1.4 ns:

* ``zero`` fell at 951.9 ns, 0.4 ns after phi1e had opened the summing-node switch and 0.9 ns before phi1 fell,
  so the input switches closed again for the last 0.8 ns of phi1. Bottom-plate sampling kept the sample, but by
  0.4 ns.
* ``zero_hold`` fell at 1001.7 ns, 0.3 ns after phi2e and 1.0 ns before phi2 fell. Stage 1's decoder then drove
  refp for the live input's +1 decision for the rest of phi2. Stage 2 had already sampled, but the kick drove
  ota12 to -231 mV at the start of phi1, where it amplifies stage 2, and the zero code came out two codes low.

``zero`` now rises and falls on the rising edge, so it covers the zero sample's whole cycle, and ``zero_hold``
is stretched by a falling-edge copy to cover the whole of the following phi2 (see the logic description). The
same build also gained the OTA balance switches of the next entry. With both, dc at slow_cold read 64 for both
wake-ups, a wake-up of 1.075 us and an offset of 0.125 lsb (``signoff sim`` of dc at slow_cold, schematic, no
mismatch).

Memory of the shared OTA after an overrange
-------------------------------------------

An input of 0.7 V differential for two samples followed by -24 lsb gave a first code 7 lsb high, and the
mirror case 7 lsb low (a short bench at typical, schematic). The stage-1 residue of such an input is 0.9 V, so
ota12 and then ota34 end their phase at the rails. At the next phase ota34 had to come back from 1.76 V
differential and was still 0.33 V from the residue of the in-range sample at the end of its half period, and
its input nodes were left 20 mV apart. Each stage now shorts its OTA's inputs and its outputs with series
low-threshold switches that conduct only while both phases are low, in the non-overlap gap, when every switch
around the OTA is open. The same case then gave an error of 0 lsb after either sign at typical, slow_cold and
fast_hot. The convert bench ends its record with this case, and the project's row overrange_recovery holds the
first code after each sign to 1 lsb at every corner.

Comparator decisions lost to the simulator's tolerance
------------------------------------------------------

The comparator bench found no output edge in its decision windows at slow_cold and fast_hot, so
comparator_decision had no figure there. At ngspice's default reltol of 1e-3 the imbalance that a 10 mV
overdrive puts into the latch is below the accuracy of the solution, and decisions came out at random: two of
three were wrong at slow_cold, where the hysteresis read -10.7 mV, and the ramp found no trip point at fast_hot.
With reltol 1e-4, or the default with a 20 ps step limit, every decision was right, and reltol 1e-5 agreed
within 3 ps and 0.1 mV. The comparator bench now runs at reltol 1e-4 and gives 0.470, 0.818 and 0.363 ns at
typical, slow_cold and fast_hot (schematic). The whole-converter benches stay at the default tolerances, so a
decision there within about 10 mV of a threshold may be resolved wrongly. Redundancy absorbs that in the
stages, and 10 mV is 0.04 of a flash LSB.

Layout coupling into the OTA inputs
-----------------------------------

The first drawing of ratio_core put the inp spine beside the cmfb spine, with the input tracks nearest their
rows, so output and CMFB stubs crossed them. ``signoff extract`` of that drawing gave 5.2 fF from inp to cmfb and 1.4 fF from inp to
outp, a 1.4 % extra feedback capacitance. The inputs now sit farthest from their rows in every half-channel and
on the outermost spines next to a rail, and the same extraction of the final drawing gives 0.34 fF and 0.13 fF.

Summing bars over the other stage's plates
------------------------------------------

The first array routing put the bottom-plate lines of both stages in each channel, so stage a's row-4 summing
bar crossed stage b's lines (0.34 fF in its extracted netlist). Stage a's plates now go to the outer channel and
stage b's to the inner one, which leaves 0.11 fF in the extracted netlist of the final drawing.

Floating dummy gates
--------------------

Dummy poly left unconnected gave ten capacitor-only nodes in the extracted netlist. Each dummy gate is now
contacted to its row's rail.

A planted fault that lost its target
------------------------------------

The first planted circuit fault typed the folding-node wire load of ratio_ota in picofarads. Drawing the core
removed that estimate from the schematic, so the patch no longer applied. It was replaced by an NMOS cascode
drawn at l=0.15 instead of 1 um in ratio_ota, which the project's row ota_gain catches through the stand-alone
OTA of the stability bench (53.5 dB at slow_cold, -40 C, in a project copy).

Settle bench without its shared loads
-------------------------------------

Cut down to ota12 and its two stages alone, the settle bench gave 0.106 mV and 13.8 mV at slow_cold, -40 C,
against 0.070 and 13.2 mV from the whole analog part. ota12 shares its bias lines with the other two OTAs, and
the phases and strobes with every stage, so without those loads the bias lines were lighter and the phase
edges faster. ota34 and ota5 are back as bias-line loads, with the gates of stages 4 and 5 and the flash on the
phases and strobes, and the bench then gave 0.055 mV and 13.4 mV (schematic).

The logic's clock buffer
------------------------

Dropping the buffer on the logic's clock input along with the others changed 4 of the 64 sine codes at
slow_cold by 1 LSB (ENOB 6.51 to 6.30 bit, ``signoff sim`` of convert at slow_cold, schematic), because its delay sets when the control outputs switch against the
phases. That buffer was kept. The two flips that remain (6.42 bit) are within the resolution of the default
tolerances.

OTA gain at the crossings
-------------------------

With its outputs at +-0.25 V the OTA gave 58.8 dB at ss, 85 C, 1.62 V with typical passives and 59.2 dB at ff,
85 C, 1.62 V, against the 60 dB of the project's row, where the slow_cold corner at 85 C gave 60.7 dB. The
constant-gm bias sets its current through a res_high_po resistor, so typical resistors give more current than
the high ones of slow_cold, and at 1.62 V the top sources and the sinks were then within 20 mV of leaving
saturation (operating point of the stand-alone OTA at ss_hot). The bias resistor went from l=27 to l=30 (19 %
less current, 8.5 uA a unit at typical) and the two cascode-bias resistors from l=64 to l=88. The first try of
this change seemed to break the stage-5 loop of the stability bench on the extracted core, which was an error
of the bench (next note). With the bench mended the same change gives 61.7 dB at ss_hot and 62.1 dB at
ff_hot_low_supply (``signoff sim sweeps/crossings.toml stability``, schematic core), and on the extracted core
64.1 dB at slow_cold, 85 C, with at least 72 deg of phase margin in every loop at the three corners.

Stability bench with every experiment at once
---------------------------------------------

The stability bench ran one AC analysis with all its sources on: the five differential loop drives, the
current injected into the outputs of the common-mode loop test and the drive of the gain-at-swing case. The
cases share the bias lines. On the schematic, which is exactly symmetric, the common-mode drive cancels in each
differential return, but the drawn core is not exactly symmetric, so part of it came back as a differential
signal. The phase margins then moved with any change of layout coupling: 81, 62 and 81 deg for stages 1, 2
and 5 at slow_cold, -40 C, on one drawing, 57, 53 and 41 deg on the next (``signoff sim`` of the stability
bench, extracted core), and a notch near 10 MHz in the
stage-5 loop once the OTA balance switches were in the bench. An earlier layout note read this as margin added
by the coupling of the common-mode network. The bench now runs one analysis for the loops, one for the
common-mode loop and one for the gain at swing, with the other sources set to zero. On the same extracted core
the loops then give 83.6, 83.8 and 71.7 deg, stages 1 and 2 agree within 0.3 deg, and the balance switches
are back in the bench's copy of the stage switches without a notch. With only stage 1's drive on, stage 1's
margin changed by less than 0.001 deg, so the five loops can share one analysis.

Summing-node coupling in the drawn core
---------------------------------------

The first drawing of ratio_core missed the project's mdac_gain_error row, 0.69, 0.66 and 0.91 % at typical,
slow_cold and fast_hot against 0.5 %. Coupling that the extraction adds to the Cf side of stage a and not to
its Cs side lowers the gain. Runs of the fast_hot mdac deck on the extracted core, with classes of its capacitors removed,
traced 0.26 % to the OTA inputs beside the refresh-set nodes (the input stubs of the init switches crossed
their tracks), 0.33 % to the input tracks crossing the output spines and stage b's plates, and 0.12 % to the
fringe of stage a's summing bars onto stage b's plates. The input init switches now take the ends of their
rows, their tracks run nearest the row on met1 under a strip of the side's rail, and each rail spine runs the
whole length of the input spine beside it, which gave 0.51 % at fast_hot. Each summing bar then moved to the
plate edge away from the other stage's rows and stage a's trunks to the outer edge of the dummy column, which
gave 0.28, 0.31 and 0.43 % (0.20 to 0.27 % with the later bias, in the CI run of commit 1143bc5). Two other tries were dropped. An init
switch of one standard NMOS beside the input pair barely conducts, because vcmi sits at 0.96 V at slow_cold
and 1.17 V at fast_hot. Avss strips on met3 between the rows of the two stages, and avss shields on met2 over
the bottom-plate lines, changed the extracted coupling by less than 0.003 fF, and the strips would break the
1.34 um spacing of capm.11.

Common-mode nets in the margins
-------------------------------

The first drawing ran cmfb and cmfbb on spines in the left margin and cmfba in the right one, next to the
output spines. The extracted netlist then gave 4.34 fF from outp to cmfbb against 0.24 fF from outn, and 1.99
fF from outp to cmfb against 0.45 fF from outn, so the common-mode sense saw part of the differential output.
The three nets now rise near the axis, where what they cross is mirrored, and the same pairs give 0.36 and 0.26
fF, and 0.46 and 0.46 fF.

Operating point of the convert bench at slow_cold
-------------------------------------------------

The first convert bench with the overrange case built its input from the product of a window source and a sine
source in a behavioural source. At slow_cold, with the extracted core and signoff's HSPICE-compatible parsing,
the operating point then failed in gmin stepping, source stepping and the transient start alike, and the run
gave no figure. The same deck with plain sine sources converged. The input is now a function of time and of
the overrange steps alone, and that deck converged at slow_cold.

Output common mode of a mismatch sample
---------------------------------------

Mismatch seed 4 of the dc bench at typical gave code 99 with +0.3 V held through the first wake-up, against an
ideal 102.4, so that wake-up never came within 1 LSB. A run of that sample with the stage outputs, decisions,
taps and bias lines saved showed every OTA output common mode at 0.69 to 0.72 V, against 0.85 V without
mismatch. The stage comparators compare the residue with ladder taps at a 0.9 V common mode, and their
threshold grows as the residue's common mode falls, from 136 mV at 0.90 V to 176 mV at 0.85 V, 241 mV at 0.80 V
and 438 mV at 0.70 V (comparator alone, typical, no mismatch, at reltol 1e-4). Stage 3 (180 mV) and stage 4
(355 mV) therefore decided 0, beyond the redundancy, and the 0.86 V stage-5 residue saturated the flash. The
cause was in ratio_bias. The top sources were copied from ng and the tail and sinks from pg, and in this
sample the two sides of the beta multiplier's mirror differed by 12 %. The cmfb units take three times any
error between top and tail, and cmfb settled 120 mV below vbcm. The vbp branch is now copied from the vbn unit
through a cascode on vbnc, 3 % under a unit, which keeps the nominal common mode. In hand runs of the dc deck
at typical on commit ec0a6fe (before the bias resistors were changed) seed 4 then gave 103 and 25 against
102.4 and 25.6, with wake-ups of 1.045 and 1.075 us. In a dc analysis of the bias with one OTA over 30 seeds,
the spread of the common mode fell from 29 to 14 mV (one sigma). The comparator's dependence on the residue's
common mode remains. At typical the residue sits 50 to 70 mV below the taps, which moves the trip points by
about 50 mV of the 125 mV stage redundancy, and it is listed in the review table.


A planted fault against a changed comment
-----------------------------------------

The CI run of commit c0823bd ended in SIGNOFF FAIL on its faults check alone. The patch of the planted cascode
fault carried the NMOS cascodes' comment of 30 uA as context, and the lower bias current had changed it to
25 uA, so the patch no longer applied to the copy. The patch was made again from the current file. In a patched
copy ota_gain gave 57.7 dB at slow_cold, -40 C (``signoff sim`` of the stability bench, extracted core), against
60 dB, and the CI run of commit 1143bc5 caught the fault.


The model's hold instant
------------------------

The first model held stage 1's input at sample_delay after the falling clock edge, the delay from the clock pin
to phi1e. Against the convert bench's record of an earlier circuit at slow_cold it was 4 LSB off near the zero
crossings. While it tracks, the input network lags the pins by its own time constant, the switch resistance
on the sampling capacitors, which is 2.2 ns at slow_cold against a sample_delay of 1.2 ns. Stage 1 therefore
holds the pins as they were 1.0 ns before the clock falls. The model now takes the input as it was input_tau
before its hold instant, with input_tau from a block simulation of stage 1 tracking. Fitting an ideal converter
to each record then put the model's hold instant within 0.05 ns of the transistors', and the agreement came to
1 LSB at typical and slow_cold (measure.model on hand convert runs, extracted core).


Capacitors as the loop sees them
--------------------------------

The block simulation of the model first took cs and cf from the current into a summing pin with one bottom
plate driven at a time, and the ota's own pins held by its init switches. Fitted to the closed-loop gain of the
same core, the summing node then needed 535 fF of other capacitance, five times what its devices and wiring
could hold, because the loop's gain error of 0.20 % was far above 1/(A beta). The missing gain lay in coupling
that a single-ended test puts on the wrong side. The summing node couples to the opposite side's plates and
to the ota's output wiring, and in the loop both carry the output, so they act as feedback capacitance. The
deck now drives each capacitor's plates differentially, with the other stage's plates and the ota outputs where
the loop puts them, and the fit gives 160 fF at typical (``signoff sim`` of the model's block simulations,
extracted core).


The model's input carried forward
---------------------------------

The first model read stage 1's input at its hold instant by carrying the last segment of the input forward,
as a piecewise-linear source would. The logic bench steps its input 5 ns after each rising edge and then holds
it, so the model extended the step's slope past its end and held a wrong value. A run of the logic bench on
the ideal parameter set counted 950 failures. The testbench now moves the common mode by 1 mV a nanosecond after each
step, which gives the model a flat segment, and the model takes stage 1's held value from its input history at
the end of the following phi2, when the input beyond the hold instant is known, so it interpolates.


One code a step at 20 MS/s
--------------------------

The dc bench's offset first failed to read at 20 MS/s (``make rate20``), with "offset needs inputs at quarter-LSB
steps over whole LSB". At 50 ns a step of 100 ns gives two codes, and the last step is held to the end of the
record, so the list of inputs held 0.75 LSB six times. The offset now takes the first code of each step, which
at 10 MS/s is the only one, and a test at 20 MS/s with a held last step covers it.


Output common mode off the refresh level
----------------------------------------

With the refresh and init level moved to the ladder mid-point (t4), the residue_cm bench still put the ota12
residue's common mode 17 to 23 mV below the taps at typical, 17 to 24 mV at fast_hot and 25 to 85 mV at
slow_cold (schematic bias, extracted core). Over ten mismatch seeds at typical the worst reading lay between
-107.6 and +20.5 mV. The loop had two systematic errors.

The switched-capacitor loop holds the sense capacitors at the refresh level less vbcm, so the outputs move one
for one with the difference between vbcm and the gate voltage at which the cmfb units balance the branch. vbcm
was the gate voltage of one sink unit at one PMOS-mirror unit of current, but the cmfb units carry what is left
of the top sources after half the tail and the fixed sink. The top branch was copied 3 % under a unit, and the
tail sits at 0.3 V against the 0.22 V of the bias unit. In the running loop the cmfb node sat 12 to 13 mV below
vbcm at typical and 15 to 16 mV at fast_hot. Since init parks the cmfb node at vbcm, the loop also started each
wake-up away from its balance, and the refresh takes out only part of an error each phase. At typical a further
16 mV decayed to 8 mV over the five phases read. vbcm now comes from a half-scale replica of one output branch:
three top units on vbp under a vbpc cascode, less two vbn units under an input-pair device at vcmi, with the rest
into one cmfb unit wired as a diode. The copy of vbp is a whole unit again, since nothing needs the trim. The
cmfb node then sat within 1.3 mV of vbcm at all three corners (at typical and fast_hot in runs made before the
vbpc change below).

At slow_cold the bias had not settled when init ended. vbp drives 3 pF of top-source gates and vbpc 1.5 pF of
cascode gates, and with one unit each they slewed for 0.35 us after the wake-up, so the loop started far from
its balance. The first reading was 107 mV below vcm and the fifth still 30 mV. Both branches now carry three
units, and vbp and vbpc settle 0.17 us after the wake-up at slow_cold. During that time the OTAs, held in init, pull t4 up to
1.10 V through the init switches. It is back within 4 mV of its settled level when init ends.

The residue_cm bench first read the residue at the fall of the late phase. That took the step of the top-plate
switches, which open on the early phase 1 to 2 ns before, and showed 2 to 9 mV of error that the residue never
holds when it is sampled. The bench now reads just before the early phase falls. Charge injection of the
refresh switches is small there: the common mode stands within 3 mV of its ideal relation to the cmfb node at
typical and slow_cold. At fast_hot about 7 mV is left by the init switches on the cmfb nodes, and it decays
over the first cycles after init. After both fixes the bench gives 2.85, -3.49 and 9.09 mV at typical,
slow_cold and fast_hot, and the seeds at typical lie between -13.7 and +13.1 mV.

A seeded input that slowed the dc bench
---------------------------------------

The dc bench draws the sign of its held input from the run's seed, through a trrandom source. In its first form
a behavioural source added that level and the offset steps and drove the input network directly, and the run
took over three times as long as the same deck with pwl sources: its first 0.3 us took more than 350 CPU-seconds
where the pwl deck took 109 s, and it was stopped there. A behavioural input with the convert bench's own
expression cost nothing extra in the same test (95 s against 95 s for a sine source), so the expression alone was
not the cause. The cause was not traced further. The behavioural source now only sets the held level on a node of
its own, with a 1 ns edge, and pwl sources and voltage-controlled sources drive the input. The full dc run at
typical then matched the old bench's figures (zero code 64, wake-up 1.0752 us, offset 0 LSB).

Strobes racing the top plate
----------------------------

The comparator strobes came from the early phase's falling edge through a nor2b and a buf_2, and the PMOS drive
of the top-plate switches (phi1eb, phi2eb) from the same edge through three inverters. With every gate of the
converter on the phases and strobes, the clock bench found the odd tails conducting only 0.11 ns after the top
plate had opened at typical, where a device counts as off at a thousandth of its current fully on. A strobe that
lands first puts the comparators' kickback into the sampled charge. Each strobe now passes an and3b on both drives
of its stages' top-plate switches and a clkdlybuf4s25, so it cannot start before the switch is open. That
first fix left the strobes only 0.05 ns at fast_hot (0.12 ns at typical) before the late phase ended and the
balance switches began to short the ota outputs that the comparators read, against 0.53 ns at typical before.
A second delay stage in each early phase's lead gave most of it back. The figures of the clock bench
(schematic) are in the comparator document.


Load copies that loaded nothing
-------------------------------

The first converter loads of the clock bench stood for the copies of a stage with m on a subcircuit instance.
ngspice multiplied the wire capacitors but not the kit's transistors, whose subcircuits take the multiplier as a
parameter and drop it, so six comparators loaded the odd strobe like one with six wires. In a separate run of
the loads alone at typical, a step from 0 to 1.8 V drew the charge of 28 fF from six copies where one comparator's
devices alone take 10 fF. With those loads the strobe margin at fast_hot read 0.34 ns. Each group of copies is
now one device of the summed width, area and perimeter, and the same step gives 96 fF on cmp_odd and 109 fF on
cmp_even.


The model's comparator at the default tolerance
-----------------------------------------------

After the early phases' lead grew, the model's timing simulation stopped giving comparator_delay: its
comparator, 10 mV past its threshold, decided 0 at every strobe, and the model bench failed at typical. The
comparator's own systematic offset at typical is about 9 mV, and at ngspice's default reltol the latch then
decides at random, as the comparator bench had shown. The deck now runs at reltol 1e-4, where every decision
is right and comparator_delay is 1.07 ns from the fall of phi1e (model bench at typical, extracted core).

Flash thresholds on the residue of ota5
---------------------------------------

Measured on the residue of the closed-loop ota5 (``signoff sim signoff/ratio_pipe.toml comparator_offset
--corner typical --samples 0``, extracted core), the flash's lowest threshold trips 100.7 mV below its ideal
-375 mV, which is -0.40 flash LSB against the row's 0.25, and the -125 and +125 mV thresholds move outwards by
32 and 34 mV. The bench with an ideal source through 1 kohm at 0.9 V had found +22 mV on the +125 mV threshold.
The residue sits 20 mV below the taps' common mode here, and a four-input StrongARM's threshold grows as its
signal pair falls below its reference pair, in proportion to the threshold, so the outer comparator moves
three times as far as the inner ones. The comparator is not changed. The residue's common mode is to follow
the ladder's mid-point tap, and the bench takes that wiring on one line, so the row is listed on the pending
list until the common-mode fix lands. With that fix the lowest threshold came to -0.25 flash LSB in the worst
seed, and what was left is in the last entry of this page.


Search levels read as one difference
------------------------------------

The first offset bench with a closed-loop ota left ota12's residue where it was and set odd levels on ota5.
ngspice's ``compose NAME values 0.125 -0.125`` reads the list as the expression 0.125 - 0.125, a scalar, so
every index into it failed and every ``alter`` of the search sources was refused, with errors in the log but
a complete run. The thresholds are now set element by element into vectors made with ``vector()``, and the post
fails any comparator that never fired, or always did, over the search.


Common mode before the search
-----------------------------

With one clock cycle after init before the held phase, ota5's residue sat 15.7 mV below the taps and the
lowest flash threshold read -92.5 mV (typical, no mismatch). With three cycles the common mode is -19.6 mV and
the threshold -100.7 mV, and a run with four cycles held the same common mode within 0.3 mV, so the bench runs
three cycles first.


Residue still moving at the offset bench's strobes
--------------------------------------------------

The first closed-loop offset bench served the comparators of each OTA in turn, one step each, so every step
moved ota12's residue by about 250 mV and ota5's by 250 to 500 mV, and it strobed every 38 ns. At slow_cold
(``signoff sim signoff/ratio_pipe.toml comparator_offset --corner slow_cold --samples 0``, extracted core)
ota12's residue still moved by up to 2.5 mV over the 4 ns that end 1 ns before a strobe, and ota5's common mode
sat 3 mV lower on the strobes of the lowest flash comparator than on the others. The bench now searches one
comparator after the other on each OTA, so that most steps are small, and strobes every 55 ns. With 30 ns
between strobes the largest move was 5.6 mV, on the first strobe after ota12's step of 320 mV from xcmph's
search to xcmpl's, with 45 ns it was 0.29 mV, and with 55 ns it is 0.036 mV. Against the old bench the lowest
flash threshold moved from -85.5 to -78.2 mV at slow_cold, and both stage comparators and the highest flash
threshold by 2.0 to 2.5 mV towards zero. At typical every figure moved by less than 1 mV.

The zero sample before the bias and the taps settle
----------------------------------------------------

Under the logic, init ended 0.3 us after sleep fell and the zero sample came next. The dc bench, once it read the
lines over the zero sample's clock cycle against the last cycle of its record, showed on the circuits of eb88fb2
(``signoff sim`` on commit 1349ea5, core, stages, flash and comparators extracted, without mismatch) vcmi 141 mV low at slow_cold, 99 mV at typical and 33 mV at fast_hot, vbcm up
to 35 mV high, the taps 64 mV high at slow_cold, and ota12's residue common mode 76 mV above the taps' at
slow_cold and 47 mV below at typical at the end of stage 1's amplify phase of the zero sample. The zero sample
then measured the offset at another operating point than the burst. In the same runs over the seeds of
``--seed 1`` at slow_cold, sample 10004 took a zero code of 68 and then read 62 at half an LSB, 3.5 LSB off, and three of the ten seeds of
the offset row moved by one code after their third conversion. The quarter-LSB steps that the bench used before
averaged over four conversions and hid such moves.

There were three causes. vcmi came from two bias units through 17 kohm onto 1.9 pF and every summing node and OTA
input, and settled with a time constant of some 0.2 us. vbp, with three units for 3 pF of top-source gates,
settled 0.2 us after sleep fell at slow_cold, and vbcm, whose replica needs the top sources, after it. While they
settled, init held every OTA output at t4, and the OTAs' common-mode current moved the tap by up to 240 mV and
decayed after init only as fast as the common-mode loops. Last, the init switches leave each common mode 15 to
18 mV off when they open (the last step of the table below, at typical and fast_hot), and the zero sample was
amplified in the first phase after that.

Each step below was tried at slow_cold with the input held half an LSB off zero through the wake-up, without
mismatch, in a copy of the dc bench that was not kept (``signoff sim`` on the circuits of eb88fb2 with the changes
applied in turn, core, stages, flash and comparators extracted):

.. list-table::
   :header-rows: 1

   * - change
     - vcmi at the zero sample
     - vbcm a cycle earlier
     - taps at the zero sample
     - ota12 common mode at the zero sample
   * - eight vcmi units, a quarter of the resistance
     - -1.4 mV
     - -158 mV
     - +60 mV
     - +155 mV
   * - and a replica four times as large
     - -1.2 mV
     - -54 mV
     - +18 mV
     - +43 mV
   * - and nine vbp units
     - -3.3 mV
     - +0.7 mV
     - +11 mV
     - +27 mV
   * - and t4 tied to vcm during init
     - -0.7 mV
     - +1.3 mV
     - +1.9 mV
     - +6.6 mV

Once vbp settled in time the larger replica made little difference, so it was taken out again, which gave
+8.5 mV at slow_cold against +6.6 mV. At fast_hot the common mode was still 18.5 mV off, the step that the init
switches leave. The logic now runs one cycle of normal operation between init and the zero sample, which adds
0.1 us to the wake-up. With all of it the dc bench gave, without mismatch, vcmi within 1.3 mV, the taps within
2.7 mV and ota12's common mode within 5.5 mV at the zero sample at the three corners (CI run of 055e96d,
extracted), and sample 10004 of ``--seed 1`` took a zero code of 64 and read 64 throughout (``signoff sim`` on
commit 055e96d, extracted).

Decisions cut short at the fast corner
--------------------------------------

With each strobe gated by the top-plate drives and delayed past them, the clock bench gave 0.289 ns at fast_hot
from the strobe to the end of the late phase, where the balance switches short the OTA outputs that the
comparators read, against a decision of 0.363 ns at 10 mV overdrive. The dc bench at fast_hot still met every
figure, since its inputs sit near zero, but the convert bench's sine at fast_hot gave 2.31 bits: most codes
were within an LSB, and every few samples a code was off by 4, 16 or 26 LSB, the mark of a stage decision lost
beyond the redundancy. A third delay stage in the early phases' lead moved the end of the late phase 0.24 ns
further from the strobe, to 0.532 ns at fast_hot, at the cost of the same time from the amplify phase. The
strobe's margin past the top plate (0.371 ns) and the gap (1.073 ns) were unchanged.

An overrange step in the record's last conversion
-------------------------------------------------

With the third lead stage the convert bench at fast_hot still gave 5.95 bits, with every code within an LSB of
its input but the record's last, 3.6 LSB low. The overrange case of the same bench started 25 ns after that
sample's hold instant, a step of 0.35 V a side in 1 ns at the pins, in the middle of the sample's conversion, and
it disturbed the conversion. With the overrange started one sample later the same corner gave 7.05 bits, and the
overrange figure stayed 0 LSB. The step is fifty times steeper than the sine's steepest slope and beyond full
scale, so the bench now keeps it out of the record. The converter's sensitivity to such a step in a conversion is
noted here, not fixed.

The model's range check against a planted fault
-----------------------------------------------

The CI run of commit 879393b did not count the planted fault of the drawn OTA's narrow cascodes as caught. With
that fault the model's block simulations put the residue's common mode 0.25 V (typical) to 0.46 V (slow_cold)
above the taps, the common-mode term turned the trip points over, and the model stopped on its own range check, so
model_enob gave no value instead of a low one. The model now floors the common-mode scale at 0.1 and no longer
requires the flash trip points in order, since the logic only counts the flash bits. In runs of the model bench
alone on a patched copy, the fault then gave 6.03 bits at typical and 5.09 at slow_cold, against the row's 6.

The flash's thresholds widened by the comparators' own kick
-----------------------------------------------------------

With the residue's common mode at the taps, the lowest flash threshold still tripped 23 to 63 mV below -375 mV
over the ten seeds at typical, down to -0.2523 flash LSB in seed 4 (CI run of commit 879393b), and the other two
moved outwards by up to 28 mV. In that run's waveforms each even strobe pulled the common mode of ota5's outputs
down by 47 mV and that of t3 and t5 by 20 mV. The signal pair of every flash comparator thus ran at a lower
overdrive than its reference pair, so each threshold came out about 12 % wider than its tap difference: the
mechanism of the entry on the flash thresholds above, now from the kick rather than from the residue's resting
level.

A dummy comparator at +375 mV (refp t7, refn t1) was tried first, on the reading that the three thresholds kick
the outputs apart by their sum, and that four thresholds in two balanced pairs, as a stage has, would cancel
it. Every threshold came out wider: the lowest tripped 29 to 71 mV low, -0.2844 LSB at worst, and the highest
15 to 36 mV high (``signoff sim signoff/ratio_pipe.toml comparator_offset --corner typical --samples 10``,
extracted core). The differential kick was not the cause, and a fourth comparator only added to the common-mode
kick.

ratio_flash now holds its inputs with a MIM capacitor of about 0.5 pF a side to avss. With ideal 500 fF
capacitors the same ten seeds gave -0.057 to +0.103 LSB, and with the MIM capacitors the three corners gave
-0.054 to +0.010 LSB (the same command with ``--corner typical,slow_cold,fast_hot --samples 0``). ota5 settles
more slowly with the load: in that bench its residue moves by up to 1.8 mV at slow_cold over the 4 ns that end
1 ns before a strobe, against 0.007 mV before, under 0.01 of a flash LSB, and the bench reads the residue at the
strobe.


The drawn comparator decides too slowly at slow_cold
----------------------------------------------------

The first drawing of ratio_comparator put 10 fF of wiring on each latch node and 9.5 fF on each drain of the input
pair, against the 1 fF that the schematic had assumed for a latch node, and the comparator bench gave 0.770 ns at
typical against 0.470 ns on the schematic. The latch, drain and clk spines had run in the cell's margins, so every
line that joined a node crossed half the cell. With the spines moved over the rows beside the axis the latch nodes
carry 6.6 fF, the bench gives 0.702 ns at typical, and by-hand runs of its first three decisions on an extracted
netlist put slow_cold at about 1.09 ns, over the 1 ns of comparator_decision. Removing the latch nodes' wiring from
that netlist gave 0.922 ns and removing the buffers' and SR latch's wiring 0.993 ns (doc/layout.rst). The device
sizes are signed off and were kept, so the row stays open.

Two drawings meant to shorten the latch nodes further were slower. Splitting each latch device into fingers of
half its width halved the drains' junctions, but the narrower fingers fall into another bin of the kit's models,
and the outp decision at slow_cold went from 1.09 to 1.21 ns. Lining up the gates and drains of the n and p latch
rows, so that one strap joined each pair through the channel between them, ran the two latch nodes side by side
over the channel's whole height: they coupled 2.2 fF to each other instead of 0.8 fF, and the same decision took
1.17 ns. Both were taken back.


Stage trip points on an input without capacitance
-------------------------------------------------

The first stage bench fed vinp and vinn through 1 kohm alone, so the comparators' kick at each strobe rise
reached their inputs through nothing but the input switches and the bottom plates behind them. On the extracted
stage of commit 928dd0a (``signoff run signoff/ratio_stage.toml --only spec``) the trip points came out at
+8.5 mV (dh) and -14.0 mV (dl) at typical and -14.8 mV at slow_cold, both
further from zero than the +-125 mV thresholds by 5 to 6 mV more than the comparator alone shows on its own ramp
bench. The kick pulls the inputs' common mode down against the taps', and a four-input StrongARM's trip point
grows as its signal pair's common mode falls below its reference pair's. The source of a stage's input is the
previous OTA with its output capacitance, so the bench now drives each input through 1 kohm and a 200 fF MIM
capacitor, as the comparator bench does. The trip errors then became +4.0 mV and -9.5 mV at typical in the
signoff run of commit 45822c2.


The mdac row with the summing switches in the core
--------------------------------------------------

While the top-plate and summing switches were being drawn in ratio_core, with the output spines run on to the top
edge, the mdac row gave 0.36, 0.39 and 0.64 % at typical, slow_cold and fast_hot, against the limit of 0.5 %
(``signoff run signoff/ratio_core.toml`` on an uncommitted drawing). Two causes added up.

The output spines crossed the input pair's gate tracks and ran beside the new input risers without a shield, which
coupled 0.28 fF from inp to outp against 0.04 fF before. That adds to Cf. Each input now drops to met1 under a
strip of its side's rail where it passes under its output spine, and an avss line stands between each input riser
and the output spine, which brought the coupling to 0.08 fF and the row to 0.26, 0.31 and 0.53 %.

The bench's OTA inputs hang on vcmi through 1e12 ohm only, and the junctions of the summing switches now sit on
them. At fast_hot their leakage held the inputs at 0.75 V against vcmi's 1.08 V, where the OTA has less gain, and
the error stayed the same from 10 kHz to 100 kHz, so it was not the leakage's own admittance. The top plates put
the inputs back on vcmi in every cycle of the converter, so the bench now holds them there through 1 gigaohm,
whose admittance is under 0.01 % of the loop's at 10 kHz. With both changes the row gives 0.25, 0.25 and 0.29 %
(the same command on commit 1496324).

Stage b's summing nodes each took the phase on their own side
-------------------------------------------------------------

In the extracted core of commit 4f5c2ec, b_sump coupled 0.101 fF to b_pa and b_sumn 0.168 fF to b_pab, against
0.028 fF and 0.095 fF for the mirrored pairs. The phase bundle carries each phase left of the axis and its
complement right of it, and stage b's trunks ran 0.3 um beside the outer pair under the array, turned over its
vias, and dropped to the inner switch rings 3.5 um from its risers. Each summing node thus saw the phase of its own
side, and every edge of b_pa reached the pair as a differential step of charge. Stage b's trunks now turn under the
array, well above the phase lines' turns, an avss line on met2 under the middle dummy column separates them from
the bundle, and an avss line on met3 stands outside the risers in the axis gap. The excess is now 0.013 fF, about
0.2 mV at stage 2's output for a full phase swing.

The stability bench's operating point at -40 C
----------------------------------------------

With the summing switches in the drawn cores, the stability bench at typical and -40 C failed dynamic gmin
stepping, true gmin stepping and source stepping under klu, and ngspice fell back to a transient operating point.
That left the swing case's outputs 107 mV off their refresh level and the common-mode loop with no crossing, so
the cmfb figure was missing. Each half of the bench converged alone, and so did the whole with the schematic core
in place of the extracted one, so no node was left without a dc path. The sparse solver finds the point by
dynamic gmin stepping, and the bench now selects it. With it the same run gave 0.09 mV, as before the change
(``signoff sim signoff/ratio_pipe.toml stability --corner typical`` on commit d1c7c42).




Latch drains turned into the gate channel
-----------------------------------------

Two further drawings tried to shorten the latch nodes by bringing every latch drain into the channel of the latch
gates, so that the met3 spines could go. Both came with a wider tail, inv_2 buffers and drivers and a nand2_2 SR
latch, and both missed comparator_decision at slow_cold (``signoff sim signoff/ratio_pipe.toml comparator --corner
slow_cold --samples 0``, extracted comparator).

In the first, the drains of both latch rows turned towards the channel, and each node rose to its buffer on a met2
line outside the p row. It gave 1.051 ns. A single-finger latch device has the other node's gate beside its drain,
so each drain line now ran next to a gate line of the other node on its way into the channel, and the two latch
tracks lay side by side: the latch nodes coupled 1.96 fF to each other. Without that capacitor the same netlist gave
0.949 ns in a by-hand run.

In the second, the p row's latch drains went back up to their own line, clk ran between the two latch tracks again,
and the tracks were packed at 0.5 um to make room for the tail. It gave 1.056 ns, with 6.7 fF on each latch node,
1.0 fF between them, and the outp decision 0.10 ns slower than the outn decision (0.04 ns in the drawing of commit
c5e0d4d). latch_a coupled 1.27 fF to clk and latch_b 1.16 fF, as one more of latch_a's lines crossed the clk
track. The decision is that sensitive to the balance: in by-hand runs of a later drawing, where clk coupled 0.13 fF
more to latch_a than to latch_b, equal couplings took the outp decision from 1.094 to 1.016 ns.

The drawing that met the row keeps the p row's drains on their own line and clk between the latch tracks at the
usual pitch, and only the n row's latch drains rise into the channel, each set half a micrometre off its column
away from the other node's gate.

Standard-Vt pull-ups and the power-down current
-----------------------------------------------

The kit's cells have hvt pull-ups, so at slow_cold a buffer only switches once its latch node has fallen to about
0.4 V, and the SR latch's outputs rise slowly. Copies of clkinv_1 and nand2_2 drawn without the HVTP layer gave
0.898 ns at slow_cold in a by-hand run on the drawing that met the row (with nand2_2 for the SR latch), but the
comparator then drew 357 nA in reset at fast_hot, against about 1 nA with the kit's cells (ngspice run by hand,
inputs at 0.9 V, clk low). Thirteen comparators on avdd would take 4.6 uA, over the 2 uA of powerdown_current.
Standard-Vt buffer pull-ups with 0.16 um channels drew 36 nA a comparator and gave 0.957 ns, and with 0.17 um
channels 9.9 nA and 0.970 ns, against 0.998 ns with the kit's hvt cells (by-hand runs, nand2_2 SR latch). The cells
were kept as the kit draws them.




The drawn stage slice's phase spine beside one OTA input
--------------------------------------------------------

With ratio_stage simulated extracted, the dc bench at typical without mismatch gave raw_offset_mv = -12.695 and a
zero code of 62 (``signoff sim signoff/ratio_pipe.toml dc --corner typical --samples 0`` on commit 394ce1b), and the
model, which has no offset, then disagreed with the transistors by 2 LSB on every code. The decoder's outputs
dropped to the NMOS gate channel beside the cells that drive them, so each met3 spine stood beside the core pins of
one side only. pa's spine ran 1 um from otap's pin and coupled 0.782 fF to otap against 0.090 fF to otan, and otap
reaches the floating summing node through the core's summing switch during amplify. In a copy of that run's deck
with only this capacitor set to 0.090 fF, the offset became -0.977 mV and the zero code 64. zon, pab, selm, sin and
sel0 were unbalanced in the same way on the OTA outputs and the bottom plates of Cf. Each spine that passes the core
pins now has a twin at its mirror position, pab runs on the axis, and psb and pab cross the whole width. The same
dc run then gave +0.977 mV and 64 on commit 62c4011, and the convert bench at typical gave model_error_lsb = 1.

OTA and bias
============

Design
------

ratio_ota is a fully differential folded cascode with an NMOS input pair and
switched-capacitor common-mode feedback. Every current in it is a whole number of
bias units of 8.5 uA at typical, each drawn as its own device so that the OTA matches the
units in ratio_bias. The tail carries six units, each top source six units,
and each output branch three units, of which one sits on vbn and two on the
common-mode control node (cmfb). By design it draws 102 uA from avdd at typical,
the two top sources of 51 uA.

Note that inp drains into the outp branch, so outp falls as inp rises. The
stages connect each summing node to the OTA input of the same sign and each Cf
to the output of the same sign, which gives negative feedback with this
polarity.

::

   avdd --+---------------------------+--
          |                           |
        top (6 units)             top (6 units)      gate vbp
          |                           |
        foldp ---- inp pair drain   foldn ---- inn pair drain
          |                           |
        pmos cascode              pmos cascode       gate vbpc
          |                           |
         outp ---- cc ---+--- cc ---- outn
          |            cmfb           |
        nmos cascode              nmos cascode       gate vbnc
          |                           |
        sinkp                       sinkn
       /     \                     /     \
   vbn unit  2 cmfb units     vbn unit  2 cmfb units
          |                           |
   avss --+---------------------------+--

The common-mode feedback has a sense capacitor of 19 fF from each output to
cmfb and two refresh sets of the same size. Set a is charged across vcm and
vbcm in phi1 and placed across the outputs and cmfb in phi2, and set b the
other way round. Each output therefore sees the same 38 fF in both sharing
phases. While init is high the outputs go to vcm, the inputs to vcmi, and cmfb
and both refresh sets to vbcm and vcm, through their own switches so that
this also works with the phase clocks stopped. The OTA's vcm pin is its
refresh and init level, and ratio_analog ties it to the ladder's mid-point t4,
which a switch holds at the board's vcm while init is high.

ratio_bias is a beta multiplier (K = 4, 9.8 kohm res_high_po) with a start-up
device that pulls the PMOS gate down until the NMOS gate rises. Each output is
its own branch. vbn comes from an NMOS unit under a cascode on vbnc, and vbp
from PMOS units under a cascode on vbpc, so that the units see the same drain
voltages as the OTA's sinks and top sources. The vbp branch copies its current
from vbn, so the top sources and the tail follow one reference. The vbp
branch carries nine units and the vbpc branch three, because they charge 3 pF
and 1.5 pF of OTA gates after a wake-up and must settle, with vbcm behind vbp,
well before init ends. vbcm comes from a
replica of one output branch, described under Output common mode.

vbnc and vbpc are a cascode-density diode on top of a res_high_po drop of about
0.22 V, which sets the drain-source voltage of the sinks and top sources. vcmi is an
input-pair-density diode at eight units above a 0.3 V resistor drop, so it
tracks the input pair's Vgs and leaves the tail about 0.3 V. It is decoupled
by a 1.9 pF MIM capacitor, and the eight units charge it and every summing node
and OTA input from avss within the wake-up. In power-down (sleep high) the core gates and every
output are clamped to the rail that turns its mirror off (vbn, vbnc, vbcm and
vcmi to avss, vbp and vbpc to avdd), and the start-up pull-up is gated off.
The bias draws 217 uA at typical (startup bench in the CI run of commit 055e96d, schematic), of which 68 uA feed vcmi and
25.5 uA the vbcm replica.

Output common mode
------------------

The stage comparators and the flash compare the residue with ladder taps, and
a StrongARM's trip point moves when its signal pair's common mode differs from
its reference pair's. The OTA therefore takes its refresh and init level from
the ladder's mid-point t4, which is decoupled by a 0.94 pF MIM capacitor
inside ratio_ladder, and not from the vcm pin. The stage DAC's middle level and
the zero switches stay on vcm. They move only the OTA's input common mode,
and the loop, not the bottom plates, sets the output's.

The switched-capacitor loop holds the sense capacitors at the refresh level
less vbcm. The outputs therefore sit at the refresh level only if vbcm is the
gate voltage at which the cmfb units carry what the top sources leave after
the tail and the fixed sink. ratio_bias makes vbcm so: three top units on vbp
under a vbpc cascode feed an input-pair-density device at vcmi with two vbn
units below it, and the remaining unit flows into a cmfb unit wired as a
diode under a vbnc cascode. Each device sits at the drain voltage of its
counterpart in the OTA. Top-to-tail ratio errors, the channel-length
modulation at the tail's 0.3 V and a mismatch in the shared vbn or vbp
therefore move the replica as they move the OTA. Only the replica's own devices
and the OTA's own devices add mismatch. At init the cmfb node is set to vbcm,
so the loop starts at its equilibrium.

The residue_cm bench runs ota12 with stages 1 and 2, stage 3's input network
and the loads of ota34, ota5 and the flash on the shared lines, as in the settle
bench, through a wake-up and five cycles at 10 MS/s with inputs at full scale
and a quarter of it. init ends 300 ns after sleep, as the logic ends it with
wake_cycles = 3, and t4 is tied to vcm meanwhile, as in ratio_analog. The bench
reads the residue's common mode just before each early phase falls, when the
next stage samples, against the taps' common mode ((t3 + t5) / 2) averaged over
the phase. residue_cm_error_mv is the worst reading from the third phase after
init on, the first that the zero sample can fall in, since the logic runs one
settling cycle between init and the zero sample. The row residue_common_mode
holds it within +-15 mV at each corner. The figures below are from the CI run
of commit 055e96d (extracted ratio_core, schematic bias, ladder and clock).

======================  =======  =========  ========
figure (mV)             typical  slow_cold  fast_hot
======================  =======  =========  ========
residue_cm_error_mv     6.55     -3.21      13.09
residue_cm_mean_mv      3.35     -1.06      8.85
======================  =======  =========  ========

The init switches leave each common mode a step off when they open (see the
design failures), and the settling cycle takes most of it off. At fast_hot the worst reading comes
with the first full-scale step, on the third phase after init. The run takes
1.5 to 1.9 CPU-minutes a corner.

The seed figures come from the bench before the settling cycle, the t4
tie and the present bias, whose init ended 375 ns after sleep.
Over ten mismatch seeds at typical (``--samples 10``) the mean common-mode
error of a run has a spread of 6.0 mV (one sigma, from -9.8 to +9.2 mV), and
residue_cm_error_mv lies between -13.7 and +13.1 mV. With vbcm from a single
sink unit at one PMOS-mirror unit and the vbp and vbpc branches at one unit,
the same seeds gave 27.7 mV (from -85.7 to +14.9 mV) and -107.6 to +20.5 mV,
with t4 already as the refresh level. The seeds are not a row.

Sizes
-----

======================  =============  ====================================
device                  W/L (um)       reason
======================  =============  ====================================
input pair              12/0.5         25 uA at the first cut's density
tail                    6 x 2/1        six bias units, slewing at -40 C
top sources             6 x 10/1       six units, long for output resistance
PMOS cascodes           30/1           three units at the vbpc diode density
NMOS cascodes           12/1           three units at the vbnc diode density
sinks                   3 x 2/1        one unit on vbn, two on cmfb
CMFB capacitors         3/3 MIM        19 fF, half the budgeted CMFB load
switches                0.42/0.15 n,   CMFB and init only, not in the
                        0.84/0.35 p    signal path, low threshold
======================  =============  ====================================

Results
-------

The figures below are from ``signoff sim`` runs of the stability bench at commit fb8cb39, on the extracted
ratio_core with the schematic bias, at the worse of -40 and 85 C for each corner. The bench breaks each OTA's loop at its input,
drives the input on vcmi and returns the summing nodes into a replica OTA, with the real capacitor array,
ratio_switch widths, the balance switches, and the next stage's capacitors and comparators (in reset) as
load. Each of its three experiments runs in its own AC analysis. The common-mode loop gain is the ratio of
the output common-mode impedance with cmfb held at AC ground to that with the loop closed. gain_swing_db is
taken with the outputs at vcm +0.25 V and vcm -0.25 V (one polarity only), at slow_cold, -40 and 85 C.
Its cmfb node is set through 100 Mohm to the switched-capacitor loop's equilibrium. Because vbcm comes from
the replica branch, that equilibrium puts the outputs' common mode at the refresh level (swing_cm_mv, from
-0.2 to +1.0 mV over the runs), which is where the residue_cm bench finds the running loop to within its
figures above. The gain at swing is therefore taken by this construction at the transient's common mode,
not from a transient inside the deck.

======================  =======  =========  ========
figure                  typical  slow_cold  fast_hot
======================  =======  =========  ========
pm_ota12_stage1_deg     80.0     82.8       78.3
pm_ota12_stage2_deg     80.0     83.0       78.4
pm_ota5_stage5_deg      74.7     73.5       74.1
pm_cmfb_deg             88.9     89.1       88.5
gain_swing_db                    62.5
======================  =======  =========  ========

gain_swing_db is 62.5 dB at 85 C and 67.4 dB at -40 C. It was 64.8 dB at 85 C before the replica bias (CI
run of commit 1143bc5), with the common mode about 13 mV lower and the top sources 3 % weaker. The four stage
1 to 4 cases print the same margins, because their loads are built alike. The first cut, at four tail units and with standard-threshold switches,
had 2.8 degrees at slow_cold (see the design failures), and four units left the stage-1 residue 3.7 mV from
its final value at -40 C in the settle bench.

The start-up time is measured on the PMOS mirror that feeds vbn, from sleep
falling and from the end of a 1 us supply ramp. A current already inside 1%
when the ramp ends counts as zero. In ``signoff sim`` runs at commit 7a341ea
(schematic) it was 0.047, 0.072 and 0.037 us at typical, slow_cold and
fast_hot, against 0.040, 0.061 and 0.033 us in the CI run of commit 1143bc5
before the vbp and vbpc branches were widened. This figure does not see vbp
and vbpc, which settle 0.17 us after the release at slow_cold in the residue_cm bench. In runs of the
second cut the bias supply current drifted by about 4 uA for 2 us after a
release, although every bias node and branch current had settled. That drift
was not explained, and it has not been looked at since.

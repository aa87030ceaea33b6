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
this also works with the phase clocks stopped.

ratio_bias is a beta multiplier (K = 4, 9.8 kohm res_high_po) with a start-up
device that pulls the PMOS gate down until the NMOS gate rises. Each output is
a separate branch of one unit. vbn and vbcm come from NMOS units under a
cascode on vbnc, and vbp from a PMOS unit under a cascode on vbpc, so that the
units see the same drain voltages as the OTA's sinks and top sources. The
current of the vbp branch is copied from vbn by a cascoded NMOS unit, so the
top sources and the tail follow one reference. The two sides of the beta
multiplier's mirror differ by up to 12 % in a mismatch sample, and a copy taken
from ng turned such an error into three times as much current error in the
cmfb units, which moves the output common mode. That copying device is 3 %
narrower than a unit, which keeps the common mode within 10 mV below where the
older copy from ng put it, since the gain at swing at ss, 85 C falls as the
common mode rises.

vbnc and vbpc are a cascode-density diode on top of a res_high_po drop of about
0.22 V, which sets the drain-source voltage of the sinks and top sources. vcmi is an
input-pair-density diode at two units above a 0.3 V resistor drop, so it
tracks the input pair's Vgs and leaves the tail about 0.3 V. It is decoupled
by a 1.9 pF MIM capacitor. In power-down (sleep high) the core gates and every
output are clamped to the rail that turns its mirror off (vbn, vbnc, vbcm and
vcmi to avss, vbp and vbpc to avdd), and the start-up pull-up is gated off.
The bias draws 74.4 uA at typical (startup bench), of which 17 uA feed vcmi.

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

The figures below are from the stability bench in the CI run of commit 1143bc5, on the extracted
ratio_core, at the worse of -40 and 85 C for each corner. The bench breaks each OTA's loop at its input,
drives the input on vcmi and returns the summing nodes into a replica OTA, with the real capacitor array,
ratio_switch widths, the balance switches, and the next stage's capacitors and comparators (in reset) as
load. Each of its three experiments runs in its own AC analysis. The common-mode loop gain is the ratio of
the output common-mode impedance with cmfb held at AC ground to that with the loop closed. gain_swing_db is
taken with the outputs at vcm +0.25 V and vcm -0.25 V (one polarity only), at slow_cold, -40 and 85 C.

======================  =======  =========  ========
figure                  typical  slow_cold  fast_hot
======================  =======  =========  ========
pm_ota12_stage1_deg     79.5     83.8       78.1
pm_ota12_stage2_deg     79.5     84.0       78.2
pm_ota5_stage5_deg      74.2     72.5       73.7
pm_cmfb_deg             88.9     89.9       88.9
gain_swing_db                    64.8
======================  =======  =========  ========

gain_swing_db is 64.8 dB at 85 C and 68.9 dB at -40 C. The four stage 1 to 4 cases print the same margins,
because their loads are built alike. The first cut, at four tail units and with standard-threshold switches,
had 2.8 degrees at slow_cold (see the design failures), and four units left the stage-1 residue 3.7 mV from
its final value at -40 C in the settle bench.

The start-up time is measured on the PMOS mirror that feeds vbn, from sleep
falling and from the end of a 1 us supply ramp. A current already inside 1%
when the ramp ends counts as zero. In the CI run of commit 1143bc5 it was
0.040, 0.061 and 0.033 us at typical, slow_cold and fast_hot. In runs of the
second cut the bias supply current drifted by about 4 uA for 2 us after a
release, although every bias node and branch current had settled. That drift
was not explained, and it has not been looked at since.

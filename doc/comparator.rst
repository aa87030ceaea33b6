Comparator and threshold ladder
===============================

Comparator
----------

ratio_comparator is a StrongARM latch with two input pairs side by side. Side a
carries the gates inp and refn, side b the gates inn and refp, so side a pulls
its node down faster and outp goes high when (inp - inn) > (refp - refn). With
the signal and the reference both centred on vcm, the four gates at a
threshold sit at two voltages only, one high and one low on each side, so the
threshold does not depend on the curvature of the input devices.

While clk is low the tail is off and four PMOS devices precharge the latch
nodes and the input pair drains to avdd. No current flows in reset, after a
decision, or with clk held low in power-down. When clk rises the tail pulls the
common source down and the cross-coupled pair regenerates.

Each latch node drives one inverter and nothing else. An SR latch gate placed
directly on the latch nodes loads them unequally, depending on the bit it
holds, and in simulation this moved the trip point by about 6 mV towards the
held bit. Behind the inverters a second pair of inverters drives a NAND SR
latch, so the rising output comes through a single PMOS. ready is the NAND of
the two inverted copies, which is the NAND of the two precharged nodes one gate
later. It is low through reset and rises when either node has fallen.

::

    avdd ─┬─────────┬──────────────────────┬─────────┐
          │ pre     ├─ pa ─┐        ┌─ pb ─┤     pre │
          │ (clk)   │      └───┬────┘      │   (clk) │
          └──── latch_a ───────┼──────── latch_b ────┘
                    │ na ──────┘└────── nb │
    pre (clk) ─ drain_a                  drain_b ─ pre (clk)
                 │      │                  │      │
           inp ─┤  refn ─┤            inn ─┤  refp ─┤
                 └──────┴────── tail ───────┴──────┘
                                  │
                           clk ─┤ tail switch
                                  │
                                 avss

    latch_a ─ inv ─ inv ─ set_b ───┬─ nand ─┬─ outp
                                   │        │  (outp and outn cross-coupled)
    latch_b ─ inv ─ inv ─ reset_b ─┼─ nand ─┴─ outn
                                   └─ nand ─── ready (from set_b and reset_b)

Sizes
~~~~~

==================== ================ ==========================================
device               W / L (um)       reason
==================== ================ ==========================================
inp, inn, refp, refn 4 / 0.5          offset, four devices give twice one sigma
tail                 8 / 0.15         decision time at ss, 1.62 V, -40 C, drawn
latch NMOS           2 / 0.15         regeneration
latch PMOS           0.7 / 0.15       regeneration, less load on the latch nodes
precharge (four)     0.5 / 0.15       only needs to finish within reset
buffers              sky130_fd_sc_hd  clkinv_1, which switches at a higher latch voltage
drivers, SR latch    sky130_fd_sc_hd  inv_2, nand2_4, for the hvt pull-ups at ss
ready                sky130_fd_sc_hd  nand2_1
==================== ================ ==========================================

Ports
~~~~~

======= ========= =======================================================
port    direction use
======= ========= =======================================================
inp     in        signal, positive side
inn     in        signal, negative side
refp    in        ladder tap for the positive threshold side
refn    in        ladder tap for the negative threshold side
clk     in        strobe, high is evaluate, low is reset and power-down
outp    out       high when (inp - inn) > (refp - refn), held for the cycle
outn    out       complement of outp, held for the cycle
ready   out       low in reset, high once the decision is made
avdd    supply
avss    supply
======= ========= =======================================================

Note that ready and the output that changes rise through the same kind of gate
from the same edge, so they arrive within a few ps of each other. A decoder
that gates on ready can see the previous bit for that long.

Strobe timing
-------------

A stage samples when its top-plate switch opens at the fall of its early phase,
so its comparators must not kick the summing node before then. ratio_clock
builds each strobe from the two gate drives of the top-plate switches it
serves: cmp_odd from phi1e and phi1eb (stages 1, 3 and 5), and cmp_even from
phi2e and phi2eb (stages 2 and 4, and the flash). An and3b passes the strobe
enable only while phi1e is low and phi1eb is high, and a clkdlybuf4s25 and the
clkbuf_4 driver follow it. The strobe therefore starts only after both drives
have crossed mid-supply, at every corner and whatever the load on the phases.
The enable latch is transparent while phi1e (phi2e) is high, when that same
input already holds the and3b off, so a change of run still cannot cut a strobe
short.

The comparators of stages 2 to 5 and of the flash read ota outputs, and the
balance switches short those outputs as soon as the late phase (phi1 for the
odd strobe, phi2 for the even one) ends. The early phase therefore leads the
late one through three clkdlybuf4s50 cells in place of one, which gives back
more than the time that the later strobe takes from the decision before that
end.

The clock bench loads every phase and strobe with the gates that ratio_analog
hangs on it (benches/clock_loads.inc), plus 20 fF for each line across the
macro. The loads in the table are the charge that a step from 0 to 1.8 V draws,
divided by 1.8 V, from a separate run of those loads alone at typical. The
bench used 300 fF on each late phase, 100 fF on each early phase and 50 fF on
each strobe before.

======== ========= ======== ========= ======== =========
line     load (fF) line     load (fF) line     load (fF)
======== ========= ======== ========= ======== =========
phi1     67        phi1e    30        cmp_odd  96
phi1b    74        phi1eb   45        cmp_even 109
phi2     71        phi2e    27
phi2b    82        phi2eb   37
======== ========= ======== ========= ======== =========

The bench also sweeps the gate of one top-plate switch, with both ends at
vcmi, and of one comparator tail. A device counts as off, or as conducting, at
a thousandth of its current fully on. The NMOS of the switch is off below vcmi
plus its threshold and the PMOS above vcmi less its threshold, so at fast_hot,
where vcmi is 1.08 V, phi1eb must pass 1.01 V before the switch is open.

=================== ===================================================
figure              definition
=================== ===================================================
nmos_off_v          gate voltage below which the switch NMOS is off
pmos_off_v          gate voltage above which the switch PMOS is off
tail_on_v           gate voltage above which a comparator tail conducts
strobe_margin_ns    from the later of the two switch devices turning off
                    to the strobe reaching tail_on_v, worst over both
                    strobes and every cycle (odd_margin_ns,
                    even_margin_ns for each)
decision_window_ns  from the strobe reaching tail_on_v to the next
                    amplify phase at avdd/2, the shortest
input_hold_ns       from the strobe reaching tail_on_v to the end of the
                    late phase at avdd/2, the shortest
=================== ===================================================

The project row strobe_after_top_plate holds strobe_margin_ns at 0.3 ns or
more at every corner. Schematic figures from ``signoff sim
signoff/ratio_pipe.toml clock --corner CORNER`` on commit 3aada5b:

=================== ========= ========= =========
figure              typical   slow_cold fast_hot
=================== ========= ========= =========
vcmi_v              0.991     0.925     1.081
nmos_off_v          1.468     1.420     1.457
pmos_off_v          0.715     0.434     1.008
tail_on_v           0.568     0.659     0.478
strobe_margin_ns    0.535     0.963     0.371
decision_window_ns  2.010     3.306     1.531
input_hold_ns       0.428     0.641     0.289
early_ns            1.049     1.709     0.785
gap_ns              1.330     2.253     1.064
=================== ========= ========= =========

With the strobe taken from the early phase through a nor2b and a buf_2 and a
lead of one delay cell, as in the ratio_clock of commit 009ec65, and the same
bench and loads, the typical figures were 0.11 ns of margin, 2.20 ns of
decision window and 0.53 ns of input hold. The later strobe alone left
0.05 ns of input hold at fast_hot. The second delay cell of the lead costs the
amplify phase 0.33 ns at typical, 0.49 ns at slow_cold and 0.25 ns at fast_hot
(the growth of early_ns), and leaves the input hold still 0.1 ns shorter than
before at typical and 0.07 ns shorter than the decision time at fast_hot
(0.363 ns, comparator bench), which only the convert and dc benches can judge.
They did: the convert bench's sine at fast_hot lost a stage decision every few
samples (2.31 bits, doc/failures.rst). A third delay cell in the lead gave
0.532 ns of input hold and 1.763 ns of decision window at fast_hot, with the
strobe margin (0.371 ns) and the gap (1.073 ns) unchanged (clock bench at
fast_hot on commit eb6103d).
The DAC waits for both decisions, so the amplify phase loses nothing more while
the decision window is longer than the decision. The non-overlap gap is a
separate interval, and it came down by about 0.1 ns.

benches/kickback.sp shows what reaches the sampled charge. It runs ota12 with
stages 1 and 2 (the extracted core), stage 3's input network, and the gates of
stages 4 and 5, ota34, ota5 and the flash on the phases and strobes, with
0.2 V held at the input. The same 312 ns are simulated twice, first with stage 2's
comparators on cmp_even and then with their strobe pin held low (1 ohm to
cmp_even in the first run, to avss in the second). At each opening of stage 2's
top plate after init (near 206 and 306 ns) the bench reads s2sump - s2sumn in
both runs. kick_sampled_mv is the strobed reading less the held one,
sampled_kick_mv its largest magnitude, and kick_after_mv the largest difference
within 3 ns after the opening, where the kick lands on the open node (the
largest of the cycles in the table). The
former clock (commit 009ec65) was run once, at fast_hot, for comparison. The
bench runs outside CI (``make kickback``, sweeps/kickback.toml, with a bound of
0.5 mV on sampled_kick_mv), since the clock bench's strobe_after_top_plate row
holds the order of top plate and strobe at every corner in CI. Figures from
``signoff sim signoff/ratio_pipe.toml kickback --corner CORNER`` on commit
3aada5b, before the bench moved, with the extracted core:

=================== ========= ========= ========= ================
figure              typical   slow_cold fast_hot  fast_hot, former
                                                  clock
=================== ========= ========= ========= ================
sampled_kick_mv     0.002     0.003     0.037     2.64
kick_after_mv       6.2       6.0       13.7      9.6
=================== ========= ========= ========= ================

With the former clock the waveforms of that run put the strobe at the tails
0.14 ns before the top plate was open, and 2.6 mV of kickback was sampled on
stage 2's summing node, which is about 0.2 LSB at the converter input. With the strobe
after the opening, what is sampled is below 0.1 mV at every corner.

Ladder
------

ratio_ladder is a string of eight equal res_high_po segments (w = 2.85 um,
l = 17 um, about 2.08 kohm each with the head) from refp to refn, which draws
30 uA at typical from the 0.5 V reference. The taps t1, t3, t5 and t7 sit at
1/8, 3/8, 5/8 and 7/8 of the way from refn to refp.

In power-down the string opens at both ends. The refp end is a PMOS with its
n-well on refp and its gate on sleep, and the refn end an NMOS with its body on
avss and its gate on sleepb. The switch resistance moves the taps by
62.5 mV times about 0.9 R / 2.08 kohm, so the PMOS (384 um) and the NMOS
(160 um) are sized for about 40 ohm at ss, 1.62 V, -40 C. The NMOS sees
0.65 V of source to body bias, which is why it needs so much width for a
0.97 V gate drive.

Each tap has a MIM capacitor to avss against kickback, 1 pF on t3 and t5, which
serve every stage, and 0.5 pF on t1 and t7, which serve the flash only. With the
tap resistance of 3.9 kohm at t3 and t5 the time constant is about 4 ns.

Testbench
---------

benches/comparator.sp runs the ladder and six comparators on one strobe: the
comparator under test at the high stage threshold (refp = t5, refn = t3), its
partner at the low threshold on the same inputs, and four more (a stage pair
and two flash comparators) on a second input pair. The signal comes through
1 kohm with 200 fF per side for the next stage's capacitors, the references
through 50 ohm, the strobe from a clkbuf_4 with 1 ns source edges, and sleep
and sleepb from two inv_2 cells. outp and outn each drive one input of a
nand2_1 decoder gate whose other input is ready. The taps start discharged and
sleep falls at 100 ns.

The bench prints these figures:

=================== ===========================================================
figure              definition
=================== ===========================================================
delay_ns            strobe at avdd/2 to outp or outn at avdd/2, 10 mV overdrive,
                    worse of three decisions that alternate in sign
ready_ns            strobe to ready at avdd/2, worst of the same decisions
kickback_mv         largest excursion on inp at either strobe edge
tap_kickback_mv     largest excursion on t5 at the rising strobe
tap_error_mv        largest tap error against the ladder's own refp and refn,
                    with the comparators connected and the strobe held low
ladder_ua           current from refp
ladder_settle_ns    sleep release to every tap within 2 mV
idle_na             comparator supply current with clk held low
static_na           comparator supply current after a decision, clk high
power_uw            comparator energy per decision times 10 MHz
offset_mv           magnitude of the trip point from a ramp up and down
                    (0.5 mV steps) against the taps' own difference
hysteresis_mv       difference of the two trip points
=================== ===========================================================

Results
-------

The table gives the schematic figures from
``signoff sim signoff/ratio_pipe.toml comparator --corner CORNER --samples 0``. No
mismatch is applied, so offset_mv is the systematic part, which comes from the
kickback settling differently on the 1 kohm input and the ladder taps. The figures
predate the sizes above, which came with the drawn cell (commit 2722252), and
doc/layout.rst gives the drawn cell's extracted figures.

================= ========= ========= ========= ==================
figure            typical   slow_cold fast_hot  target
================= ========= ========= ========= ==================
delay_ns          0.470     0.818     0.363     under 1 at slow
ready_ns          0.470     0.818     0.364
kickback_mv       28.2      22.3      32.7      small
tap_kickback_mv   30.7      23.7      38.4
tap_error_mv      0.51      0.79      0.43      about 1
ladder_ua         29.8      27.0      33.7      about 30
ladder_settle_ns  44.9      55.8      35.2      well under 300
idle_na           0.047     0.034     0.57      zero
static_na         1.9       0.74      76        zero
power_uw          2.47      1.94      3.15      7.7 (0.1 mW for 13)
offset_mv         7.2       9.2       4.8
hysteresis_mv     0.77      0.30      0.77
================= ========= ========= ========= ==================

The circuit has no current path in either state, so idle_na and static_na are
leakage. power_uw leaves out the strobe driver.

The bench runs at reltol 1e-4. At ngspice's default of 1e-3 the comparator
decided at random at slow_cold and fast_hot, although the circuit is the same:
at slow_cold two of the three decisions at 10 mV overdrive came out wrong and
the ramp gave -10.7 mV of hysteresis, and at fast_hot the second decision was
wrong and the ramp found no trip point. The three edge measures then found no
edge in their windows. The difference that the latch starts from at 10 mV is
below the accuracy that the default tolerance gives here. At reltol 1e-4, and
with the default reltol and a 20 ps maximum step, every decision is right. A
rerun of the whole slow_cold deck at reltol 1e-5 gave 0.821 ns, 9.15 mV of
offset and 0.30 mV of hysteresis, so the figures above have converged.

Offset over mismatch
--------------------

benches/comparator_offset.sp finds the trip points of the comparators on the
residue they really see, from a closed-loop OTA in its switched-capacitor
feedback. Two cores are wired as in ratio_analog: ratio_core with stages 1 and
2 around ota12, where stage 2's pair (xcmph at +125 mV on t5/t3, xcmpl at
-125 mV on t3/t5) is under test, and ratio_core with stage 5 around ota5 and
its dummy array, with ratio_flash on its output (thresholds -375, -125 and
+125 mV). ota12 also carries stage 3's open input network, estimated at 18 fF
a side. Both cores are instantiated at top level, so signoff simulates the
extracted core. The bias, the ladder (awake from the operating point on) and
the kit's mismatch of every block are real, so tap errors are part of the
offset. The common-mode reference of both OTA loops is the ladder's mid-point
tap t4, as in ratio_analog, on one line of the deck (rcmref).

Three clock cycles at 10 MHz run first, after 50 ns of init, so that each
common-mode loop reaches the level it holds in operation. The phases come
from inverter pairs sized as ratio_clock's drivers. The last phi2 is then held:
stages 1 and 5 amplify with d = +1 (their input is +0.25 V), so the residue is
0.5 V less the difference of their refp and refn ports, which come from two
sources of their own through 1 kohm and 1 pF. The odd strobe rises at the end
of the first phi1 and then stays high, so stages 1 and 5 decide once. Their
input never changes, and a strobe in each later phi1 would only repeat the
decision. The even strobe, from a buf_2 as in ratio_clock and loaded also with
stage 4's pair, fires every 55 ns, 49 ns after each step of those sources.

ngspice stops as each strobe starts to fall, reads the decisions, and sets the
next step of a bisection over -200 to +128 mV around each threshold, so that
the step and the comparators' reset share one stretch of fine time steps. Each
OTA serves its comparators one after the other: ota12 takes nine steps for
xcmph and then nine for xcmpl and holds its last level for the last three
strobes, while ota5 takes seven for each flash comparator, 21 strobes in all. Except where the next comparator starts, the
residue moves by half the previous step. The resolution is 0.64 mV for a stage
comparator and 2.6 mV (0.010 flash LSB) for a flash comparator. The post
(``python3 -m measure.comparator_offset``) then reads, for every strobe, the
residue at the comparator inputs 0.2 ns before the strobe crosses half supply,
and the held decision. The trip point is the midpoint of the highest residue
that did not fire and the lowest that did, so the OTA's gain error does not
enter it. A trip point outside the search fails the run. The post also prints
how far each residue moves over the 4 ns that end 1 ns before a strobe (the
strobe's own edge starts to kick the residue about 0.5 ns before it crosses
half supply). At slow_cold this drift is at most 0.036 mV, so every decision
is taken on a settled residue.

The offset is the trip point less its ideal threshold (a quarter, three
quarters of refp - refn at the pins), and a positive offset is a late decision
for a rising residue. Just below a late threshold the stage keeps d = 0 and
its residue reaches +250 mV plus twice the offset. The flash, shifted half its
own LSB downwards, takes up to +375 mV at stage 5's output without error,
which leaves +62 mV of positive offset in stage 5 and +94 mV in stages 1 to 4.
On the negative side the tolerances are -187 mV and -125 mV. The low
comparator of a stage has the same bounds with the same sign, because a late
decision there also pushes the residue up.

The flash has no redundancy behind it. Its LSB is 250 mV at ota5's output,
which is one LSB of the converter at the input, so a flash threshold error of
e flash LSB moves a code edge of the converter by e LSB. The offset after
subtraction allows 1 LSB, of which half an LSB is the rounding of the zero
conversion and 0.2 LSB is dynamic, which leaves 0.3 LSB for the two edges of
code 64. Two neighbouring edges that move apart by 0.25 LSB each widen a code
by half an LSB, the usual bound on DNL for a converter without missing codes.
The flash row therefore holds every threshold within +-0.25 flash LSB.

================== ==========================================================
figure             definition
================== ==========================================================
stage_offset_mv    trip point less threshold of each stage comparator, both
                   printed (stage_high_offset_mv, stage_low_offset_mv)
flash_error_lsb    trip point less threshold of each flash comparator, in
                   flash LSB, all three printed (flash_low_error_mv,
                   flash_mid_error_mv, flash_high_error_mv in mV)
stage_cm_mv        common mode of ota12's residue less that of t3 and t5,
                   mean over the strobes
flash_cm_mv        the same for ota5
stage_drift_mv     largest move of ota12's residue over the 4 ns that end
                   1 ns before a strobe
flash_drift_mv     the same for ota5
================== ==========================================================

The project rows comparator_offset_stages_1_to_4 (-125 to +94 mV) and
comparator_offset_stage_5 (-187 to +62 mV) hold stage_offset_mv, and
comparator_offset_flash (-0.25 to +0.25 LSB) holds flash_error_lsb. The rows
ask for ten mismatch seeds, and signoff runs those at typical only, so CI judges
the ten seeds at typical; the corners without mismatch are run by hand with
``--samples 0``.

The first figures, with both OTA loops referred to the vcm pin and before the
flash had its input capacitors, came from ``signoff sim
signoff/ratio_pipe.toml comparator_offset --corner typical,slow_cold,fast_hot
--samples 0 -j 2`` and from ``--corner typical --samples 10 -j 2`` for the
seeds, on the extracted ratio_core with every other block from its schematic:

==================== ========= ========= ========= ==========================
figure               typical   slow_cold fast_hot  typical, seeds 1 to 10
==================== ========= ========= ========= ==========================
stage_high_offset_mv 23.9      36.9      17.5      -2.3 to +78.6
stage_low_offset_mv  -23.7     -36.3     -17.7     -88.2 to +8.1
flash_low_error_mv   -99.8     -78.2     -113.7    beyond -196.8 to -44.7
flash_mid_error_mv   -30.9     -37.4     -29.6     -95.6 to -14.5
flash_high_error_mv  33.2      39.5      31.9      -1.3 to +96.8
flash_error_lsb      -0.399    -0.313    -0.455    beyond -0.787 to +0.387
stage_cm_mv          -16.1     -13.2     -21.0     -69.2 to +17.4
flash_cm_mv          -19.0     -14.6     -24.8     -78.0 to +8.4
stage_drift_mv       0.007     0.036     0.005     0.005 to 0.018
flash_drift_mv       0.006     0.007     0.005     0.005 to 0.008
==================== ========= ========= ========= ==========================

In seed 10 the lowest flash comparator fired on every step of its search, so
its figure is the edge of the search and the trip point lies lower still.

Every threshold moves away from zero, and by more the lower the residue's
common mode sits against the taps. A four-input StrongARM balances its signal
pair against its reference pair, and with the signal pair lower its
transconductance is lower, so it needs a larger difference in proportion to
the threshold. The outer flash comparator therefore moves three times as far
as the inner ones. Seed 10, whose residues sit 69 and 78 mV below the taps,
gives the largest figures of the stage comparators (+78.6 and -88.2 mV), and
seed 5, whose residues sit above the taps, the smallest.

With the vcm pin as reference, comparator_offset_stages_1_to_4 was met at
every corner and seed, comparator_offset_stage_5 failed in seed 10 (+78.6 mV
against +62 mV), and comparator_offset_flash failed at all three corners and in
nine of the ten seeds, at its lowest threshold. The refresh at t4 with the
replica bias brought the stage rows inside their limits (figures in the
README), and the flash row to -0.2523 LSB at worst. The bench with an ideal
source at 0.9 V through 1 kohm had found +9.1 mV (stage) and +21.9 mV (flash,
+125 mV threshold) at typical, and -6.5 to +16.9 mV over the seeds.

The three corners took 316 CPU-seconds together, about 1.75 CPU-minutes a run,
with eight to ten other simulations on the machine. Most of a run goes to the
three clock cycles before the held phase and to the 21 strobes, each of which
costs about 600 Newton iterations (doc/budget.rst).

The flash's input capacitors
----------------------------

With the loops referred to t4, the lowest flash threshold still sat 23 to
63 mV below -375 mV over the seeds, down to -0.2523 flash LSB (CI run of
commit 879393b). A strobe pulls the common mode of ota5's outputs down by
about 47 mV and that of the taps by 20 mV, so the signal pair briefly runs at
a lower overdrive than the reference pair and every threshold widens, by
about 12 % of its tap difference. ratio_flash therefore holds its inputs with
a MIM capacitor of about 0.5 pF a side (w = 15 um, l = 16 um) to avss.
A dummy comparator at +375 mV, tried first, made the thresholds wider still
(doc/failures.rst). ota5 carries the extra load easily, since its residue
only has to settle to a small part of a 250 mV flash LSB.

Figures from ``signoff sim signoff/ratio_pipe.toml comparator_offset --corner
typical,slow_cold,fast_hot --samples 0 -j 3`` on the tree of commit bfffcf5,
which added the capacitors, extracted core, no mismatch:

==================== ========= ========= =========
figure               typical   slow_cold fast_hot
==================== ========= ========= =========
stage_high_offset_mv 12.4      20.2      6.0
stage_low_offset_mv  -11.5     -19.6     -5.5
flash_low_error_mv   -12.4     -8.8      -13.5
flash_mid_error_mv   2.5       1.0       1.4
flash_high_error_mv  -0.3      0.8       -1.5
flash_error_lsb      -0.050    -0.035    -0.054
stage_cm_mv          -0.07     0.16      -0.50
flash_cm_mv          0.20      -0.27     0.54
stage_drift_mv       0.007     0.033     0.005
flash_drift_mv       0.26      1.79      0.02
==================== ========= ========= =========

The residue of ota5 now still moves by up to 1.8 mV at slow_cold over the
4 ns that end 1 ns before a strobe, which is under 0.01 flash LSB, and the
bench reads the residue at the strobe. The README gives the ten seeds from the
CI run of commit b90925e: -0.057 to +0.093 flash LSB.

Open items
----------

The kickback of 20 to 40 mV on the inputs and taps comes from the channel
charge of the input devices, which turn on from cut-off at every strobe. A
smaller input area trades the kickback directly against the mismatch offset,
so it was not changed. The stage comparators sit on ota12 and ota34, whose
outputs carry the next stage's capacitors, and their rows hold with a wide
margin, so those outputs get no capacitors of their own.

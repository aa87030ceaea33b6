Layout
======

Each drawn block is written by its own klayout.db script in layout/, which ``make layout`` runs into
build/gds/. The scripts share layout/shapes.py for MOSFET finger rows, MIM halves, vias and tap rings,
and place the kit's sky130_fd_sc_hd cells from its GDS where a block uses them. Every drawn cell has
its own signoff configuration with DRC in the kit's KLayout deck and in Magic, LVS, extraction and one
row on that cell alone.

ratio_core
----------

ratio_core is drawn by layout/ratio_core.py, a klayout.db script that ``make layout`` runs to
write build/gds/ratio_core.gds. The script draws its own MOSFET finger rows and MIM halves, since
the kit's device generators need gdsfactory. The cell is 78.5 um wide and 121.9 um tall
(9,568 um2), with the capacitor array at the top and the OTA rows below it. The same cell serves
ota12, ota34 and ota5.

.. image:: ratio_core.png
   :width: 60%

Floorplan
~~~~~~~~~

From the top of the cell down:

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - capacitor array, 50.9 um x 38.2 um
     - the 16 halves of 50 fF in two mirrored 4 x 2 blocks, in a ring of 26 dummy halves
   * - pins of the array
     - eight bottom-plate lines on met1 and four summing-node trunks on met4
   * - input pair, tails, sinks and NMOS cascodes
     - one row in a p+ tap ring, gates up
   * - top sources and PMOS cascodes
     - one row in an n-well tap ring, gates down
   * - low-threshold PMOS switches
     - 16 devices in an n-well tap ring, the input init switches at its two ends
   * - low-threshold NMOS switches
     - 23 devices in a p+ tap ring, the input init switches at its two ends
   * - common-mode capacitors
     - the six 3 um x 3 um MIM capacitors of the CMFB

Each row takes its gates to the channel on one side and its sources and drains to the channel
on the other. Every channel is split into two halves, one for each neighbouring row, so that
stubs from two rows never meet. A net that is used in more than one half-channel, and each rail,
runs on a met3 spine in the margin, p-side nets on the left and n-side nets on the right. The
OTA inputs take the outermost spines, and each side's rail spine runs beside the input spine over
its whole length. In the gate channel of the input pair the inputs sit farthest from the row. In
the switch rows the input init switches stand at the row ends, and their tracks run nearest the
row on met1, under a met2 strip of the side's rail where they pass the other spines, with an empty
track between them and the next net. The common-mode nets cmfb, cmfba and cmfbb rise on met3 near
the axis, where what they cross is mirrored, so they see the two outputs alike.

Capacitor array
~~~~~~~~~~~~~~~

The p block holds the p side's four capacitors and the n block is its mirror image, in the
arrangement of the architecture's table. Each capacitor's two halves sit point-symmetric about
the centre of their block. The dummy halves stand on one met3 sheet tied to avss, and each
dummy's top plate is strapped to the sheet by a short met4 strap at its outer edge.

Every active half has the same plate (mirrored where its via2 tab faces the other way), via3 pair
and full-width met4 bar. Stage a's halves (rows
1 and 4) take their bottom plates to the channel between the block and the outer dummy column,
and stage b's halves (rows 2 and 3) to the channel next to the middle dummy column. The bottom
plates are joined on met1 lines in those channels, and a half whose channel is on the far side
reaches it on met2 under its neighbour's plate, which is its own stage's. The summing-node bars
therefore cross only lines of their own stage. Each bar lies along the plate edge away from the
other stage's rows, since a bar's edges fringe onto the bottom plates around it. The trunks run
over the dummy columns, stage a over the outer edge of the outer ones and stage b over the middle
one, and end at labelled pins below the array, beside the OTA inputs. The summing-node and input
switches are in ratio_stage, so the core's sump and inp ports stay separate nets.

OTA rows
~~~~~~~~

The input pair is one diffusion of four fingers of 6 um in ABBA order, with dummy gates at both
ends. Every dummy gate is contacted to its row's rail. The six sink units alternate between the
p and n side and are mirrored about the axis of the cell, and the twelve top sources alternate in
the same way. The cascodes take the ends of
their rows, p side on the left, with dummy gates outside them. Every transistor has 0.7 um of
source and drain beyond each gate, which gives a single column of contacts clear of both gates.
All 39 low-threshold switches of both kinds sit under one LVTN shape that covers both of their
rows and the channel between them, well clear of the standard devices.

Extracted netlist
~~~~~~~~~~~~~~~~~

LVS merges the fingers of the pair and the cascodes. The extracted netlist holds 77 MOSFETs and
48 MIM capacitors (16 halves, 26 dummies shorted to avss and 6 CMFB capacitors). Wiring
capacitance from ``signoff run signoff/ratio_core.toml`` on the drawing of commit 3a7ab28 (the drawing
has not changed since), total to
all nets:

.. list-table::
   :header-rows: 1

   * - net
     - p side (fF)
     - n side (fF)
   * - OTA input (inp, inn)
     - 18.7
     - 18.7
   * - summing node, stage a
     - 14.5
     - 14.6
   * - summing node, stage b
     - 9.4
     - 9.4
   * - OTA output
     - 29.1
     - 30.9
   * - folding node
     - 31.8
     - 30.6

Cs and Cf of stage a see 1.614 fF and 1.608 fF of extra coupling from their own summing node.
Stage a's summing node couples 0.03 fF to each of stage b's bottom plates, and each OTA input
couples at most 0.065 fF to an output or a refresh-set node.

Results
~~~~~~~

``signoff run signoff/ratio_core.toml`` in the CI run of commit 1143bc5 gave no DRC error in the
KLayout deck or in Magic's full rules, an LVS match, the planted fault caught in LVS, and
SIGNOFF PASS. The figures below come from the extracted core in that CI run: the mdac row from
signoff/ratio_core.toml, and the margins from the stability bench of signoff/ratio_pipe.toml
(the worse of -40 and 85 C).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - mdac.gain_error_pct (limit 0.5)
     - 0.20
     - 0.21
     - 0.27
   * - stability.pm_ota12_stage1_deg
     - 79.5
     - 83.8
     - 78.1
   * - stability.pm_ota12_stage2_deg
     - 79.5
     - 84.0
     - 78.2
   * - stability.pm_ota5_stage5_deg
     - 74.2
     - 72.5
     - 73.7
   * - stability.pm_cmfb_deg
     - 88.9
     - 89.9
     - 88.9

The mdac bench gives 0.14 to 0.18 % on the schematic, from the OTA's finite gain alone. The drawn
core adds coupling to Cf that Cs does not see, and the design failures record how the first
drawing's 0.9 % at fast_hot was traced to the input tracks and the summing bars. The stage-1 and
stage-2 loops of one core agree within 0.3 deg, as the two phases load the OTA alike.

Open points
~~~~~~~~~~~

- The folding and output nodes carry about 30 fF of wiring each, ten times the former estimate,
  mostly in the met1 and li over the 10 um top sources and the tracks that span the interleaved
  row. It lowers the non-dominant poles and slows settling, which the stretch row at 20 MS/s
  feels first.

ratio_comparator
----------------

ratio_comparator is drawn once by layout/ratio_comparator.py into
build/gds/ratio_comparator.gds, and every stage slice and the flash place that cell. It is 21.0 um
wide and 32.855 um tall (690 um2). The inputs leave by the bottom edge, the outputs and the strobe by
the top edge, and the rails run across the full width. Every row is centred on the cell's vertical
axis at x = 10.5 um, side a (inp, refn, drain_a, latch_a) on the left and side b on the right.

.. image:: ratio_comparator.png
   :width: 40%

Floorplan
~~~~~~~~~

From the bottom of the cell up:

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - avss rail and input lines
     - met2 rail along the bottom edge, then the lines of refn, inp, inn and refp
   * - input quad
     - one diffusion of eight fingers (w = 2 um, l = 0.5 um), gates down, dummy gates at both ends, in a p+ tap ring
   * - drain and tail lines
     - the quad's drains and tail, and the sources of the n latch row
   * - n latch row
     - latch NMOS a, the tail in two fingers of 4 um, latch NMOS b, gates up, in a p+ tap ring
   * - latch gate lines
     - latch_b, clk and latch_a, which also take the n row's latch drains
   * - p latch row
     - drain and latch precharge of side a, latch PMOS a (0.7 um), then side b mirrored, gates down, in an n-well tap ring
   * - latch and drain lines
     - the p row's sources and drains
   * - kit cells
     - tap, clkinv_1 (buffer a), inv_2 (driver a), nand2_4 (outp), nand2_1 (ready), nand2_4 (outn), inv_2, clkinv_1, tap
   * - SR latch crossing and pins
     - outp and outn cross on met1 above the cells, then leave by the top edge on met2

The rails join the rings and the kit cells' rails through met3 spines in the left (avss) and right
(avdd) margins. The drain nodes rise on met3 spines over the rows at 4.4 um on each side of the axis,
and clk on the axis itself. Each n latch drain rises on met1 into the gate channel, 0.5 um off its
column on the side away from the other node's gate, so the latch nodes need no line under the n row
and the tail takes that height. From the gate channel each latch node rises on a met3 spine at 2.4 um
from the axis, takes the p row's latch drains on its own line, and reaches its buffer on met2 over the
avdd rail, clear of the drivers' pins.

Matching
~~~~~~~~

The quad's fingers run inp, refn, inn, refp, refp, inn, refn, inp, so the four devices share one
centroid on the axis, and side a's two devices (inp and refn) sit on the outer fingers and side b's on
the inner ones. The sources alternate with the drains, and each drain has exactly two regions, so
drain_a and drain_b carry the same junction. The latch NMOS, the latch PMOS and the precharge devices
are mirror images about the axis. Each line that joins a side a node is drawn as the mirror image of its
side b partner's, extended where one of them would otherwise be shorter, and the input lines are
ordered so that each signal lies between its own side's tap and the other signal. The tail's middle
column sits on the axis straight above the quad's middle tail column, and one line joins them.

Pins
~~~~

Positions are in the cell's own coordinates, with the origin at its lower left corner. The input pins
are met1 lines 0.26 um wide that end on the bottom edge, and the output pins are met2 lines 0.2 um wide
that end on the top edge.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position (um)
   * - inp, refn, refp, inn
     - met1
     - x = 6.9, 9.3, 11.7, 14.1 at y = 0
   * - outp, ready, clk, outn
     - met2
     - x = 9.11, 10.49, 11.2, 11.89 at y = 32.855
   * - avss
     - met2
     - rail from y = 0 to 0.8, x = 0 to 21.0
   * - avss
     - met1
     - rail from y = 27.455 to 27.935, x = 0 to 21.0
   * - avdd
     - met1
     - rail from y = 30.175 to 30.655, x = 0 to 21.0

The two avss rails are joined inside the cell, and a level above can use either.

Extracted wiring
~~~~~~~~~~~~~~~~

LVS matches 43 devices and the ten ports. Wiring capacitance, total to all nets, from ``signoff run
signoff/ratio_comparator.toml`` on the drawing of commit 2722252:

.. list-table::
   :header-rows: 1

   * - net
     - side a (fF)
     - side b (fF)
   * - latch node (latch_a, latch_b)
     - 6.90
     - 6.96
   * - input pair drain (drain_a, drain_b)
     - 5.89
     - 5.90
   * - signal input (inp, inn)
     - 3.49
     - 3.60
   * - tap input (refn, refp)
     - 3.34
     - 2.58
   * - output (outp, outn)
     - 4.44
     - 4.43
   * - buffer output (set, reset)
     - 1.26
     - 1.26
   * - driver output (set_b, reset_b)
     - 3.05
     - 3.07

The tail carries 6.81 fF and clk 6.01 fF. Each latch node couples 0.88 fF to the other, 0.5 fF to its
own drain, 1.2 fF to clk, 2.0 fF to avss and 1.6 fF to avdd. The outputs and the driver outputs carry
more than before because nand2_4 is three times as wide as nand2_1. refn lies next to the avss rail and
refp next to the quad's ring, which gives refn the larger share.

Results
~~~~~~~

The configuration's row is the comparator's systematic offset, from benches/comparator_trip.sp: the
comparator at +125 mV on t5 and t3 of the ladder, with its partner at -125 mV and four more comparators
on the same taps and strobe as in the comparator bench. The residue comes through 1 kohm and 200 fF a
side around 0.9 V, and ramps up and then down through the threshold at 0.5 mV a strobe. The figure is the
mean of the two trip points less the taps' own difference, without mismatch, positive for a late
decision. The limit of +-10 mV is one sigma of the plan's mismatch budget for the comparator, so that a
stage keeps 4.5 sigma of mismatch (45 mV) and about 39 mV for the residue's common mode and settling
inside the +94 mV of its late side.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - trip.offset_mv, extracted (limit +-10)
     - +4.98
     - +5.65
     - +3.54
   * - trip.offset_mv, extracted, drawing of commit c5e0d4d
     - +3.73
     - +4.40
     - +2.29
   * - trip.offset_mv, schematic of commit c5e0d4d
     - +8.48
     -
     -

The extracted figures come from ``signoff run signoff/ratio_comparator.toml`` on commit 2722252 and on
commit c5e0d4d, both of which ended in SIGNOFF PASS, and the schematic figure from ``signoff sim
signoff/ratio_comparator.toml trip --corner typical --schematic`` on commit c5e0d4d. The hysteresis was
0.25 mV on commit 2722252, 0.75 mV on the drawing of c5e0d4d and 0.25 mV on its schematic. On the
schematic the offset comes from the kick settling faster on the 1 kohm input than on the ladder's taps.
The drawn latch and drain nodes slow the regeneration, and the kick then settles further before the
decision, which more than halves the offset. The wider tail and lighter latch PMOS of commit 2722252
regenerate sooner again, and the offset grows by 1.25 mV at each corner.

On the drawing of commit c5e0d4d, without the latch nodes' wiring capacitors in the extracted netlist,
the same deck gives +6.73 mV at typical, and without any of the comparator's wiring capacitors
+7.23 mV (ngspice run by hand on a copy of the signoff run's deck, hysteresis 0.75 mV in both). The
latch nodes' wiring therefore moves the offset by about -3 mV, and the drawn devices' junctions and
fingers by about -1.2 mV. A slower regeneration leaves the kick more time to settle before the
decision, which is the likely mechanism.

Decision time
~~~~~~~~~~~~~

The project row comparator_decision (at most 1 ns at 10 mV overdrive) is met at every corner, with
little margin at slow_cold. The table gives the comparator bench of signoff/ratio_pipe.toml
(``signoff sim signoff/ratio_pipe.toml comparator --corner CORNER --samples 0``), whose decisions come
from the extracted comparator:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - comparator.delay_ns, extracted, commit 2722252 (limit 1)
     - 0.640
     - 0.988
     - 0.476
   * - comparator.ready_ns, extracted, commit 2722252
     - 0.682
     - 1.061
     - 0.514
   * - comparator.delay_ns, extracted, commit c5e0d4d
     - 0.702
     - 1.091
     -
   * - comparator.delay_ns, schematic with its former wire loads
     - 0.470
     - 0.866
     - 0.363

The schematic figures are those of doc/comparator.rst and, at slow_cold, of the CI run of b90925e.
Against the drawing of commit c5e0d4d the decision gains from a tail of 8 um instead of 6 um, which the
freed line under the n row makes room for, from latch PMOS of 0.7 um, from clkinv_1 buffers, whose
pull-up is four times their pull-down, and from nand2_4 gates in the SR latch. The latch nodes' wiring
is about the same.

At slow_cold a by-hand run of the bench's first three decisions (the signoff run's deck cut to its
first 560 ns, on the extracted netlist of commit 2722252) splits the slow outp decision into 0.57 ns
from the strobe to latch_a at avdd/2, 0.30 ns on to set_b at avdd/2 and 0.12 ns on to outp. The outn
decision takes 0.92 ns, since the bench's own offset leaves outp the smaller overdrive
(doc/comparator.rst). The kit's cells have hvt pull-ups, so at ss and -40 C a buffer switches only once
its latch node has fallen to about 0.4 V, and each femtofarad on a latch node still costs about 27 ps.
The aim of 0.9 ns would take about 3 fF less on each latch node, or standard-Vt pull-ups, which the
power-down current rules out (doc/failures.rst).

ratio_flash
-----------

ratio_flash is drawn by layout/ratio_flash.py into build/gds/ratio_flash.gds. It reads the
comparator's cell from build/gds/ratio_comparator.gds, so the comparator is drawn once, and places
three instances of it side by side with its two input capacitors below them. The cell is 65.0 um wide
and 57.595 um tall (3,744 um2), symmetric about its vertical axis at x = 32.5 um with the p side on the
left and the n side on the right.

.. image:: ratio_flash.png
   :width: 60%

Floorplan
~~~~~~~~~

From the bottom of the cell up:

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - avss rail and capacitors
     - met2 rail along the bottom edge under the bottom plates, the inp capacitor left and the inn capacitor right (15 um x 16 um each), the six input pins between them
   * - input lines
     - t1, t3, inp, inn, t5, t7 on met2, the capacitors' top plates strapped up to inp and inn on met4
   * - comparators
     - xcmp1 (t1, t7), xcmp2 (t3, t5) and xcmp3 (t5, t3) from left to right, 1 um apart, none mirrored
   * - strobe and outputs
     - strobe on met1 across the three clk pins, f1, f2 and f3 up to the top edge on met2

Since no instance is mirrored, the inp pins of the row are the mirror image of its inn pins, and each
comparator's refn pin the mirror image of its refp pin. Each input line is drawn as the mirror image
of its partner's (inp and inn, t1 and t7, t3 and t5), and each signal line lies between a tap line
and the other signal, t3 beside inp and t5 beside inn. The comparators' rails are joined across the
gaps, and met3 straps at both side edges join the bottom avss rail to the comparators'.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position (um)
   * - inp, t1, t3, t5, t7, inn
     - met1
     - x = 29.8, 30.4, 32.2, 32.8, 34.6, 35.2 at y = 0
   * - f1, f2, f3
     - met2
     - x = 9.11, 31.11, 53.11 at y = 57.595
   * - strobe
     - met1
     - line 0.26 um wide from x = 0 to 65.0 at y = 56.795
   * - avss
     - met2
     - rail from y = 0 to 0.8, x = 0 to 65.0
   * - avss, avdd
     - met1
     - the comparators' rails, across the full width at y = 50.795 to 51.275 (avss) and 53.515 to 53.995 (avdd)

Extracted wiring
~~~~~~~~~~~~~~~~

LVS matches 113 devices and the twelve ports. From ``signoff run signoff/ratio_flash.toml`` on commit
2722252, as on commit c5e0d4d, inp carries 27.7 fF of wiring and inn 28.0 fF beside their 0.5 pF
capacitors, with 5.4 fF between the two, 4.2 fF from inp to t3 and 4.7 fF from inn to t5. t1 carries
11.6 fF, t3 16.9 fF, t5 16.6 fF and t7 12.6 fF, and strobe 24.1 fF for the three comparators.

Results
~~~~~~~

The configuration's row holds the three threshold errors of the flash alone, from benches/flash.sp:
the flash's inputs through 3.3 kohm a side, about ota5's closed-loop output impedance, the taps from
the ladder, the strobe from a buf_2. The residue climbs a staircase of 2.5 mV (0.01 flash LSB) a
strobe across +-62.5 mV around each threshold in turn, and the trip point is the midpoint of the last
step that did not fire and the first that did. The error is the trip point less its threshold at the
pins (-375, -125, +125 mV), in flash LSB of 250 mV, and the row judges the largest of the three with
its sign against +-0.25 LSB, as the project row comparator_offset_flash does.

.. list-table::
   :header-rows: 1

   * - figure (flash LSB)
     - typical
     - slow_cold
     - fast_hot
   * - error at -375 mV, extracted
     - -0.115
     - -0.095
     - -0.135
   * - error at -125 mV, extracted
     - -0.035
     - -0.045
     - -0.035
   * - error at +125 mV, extracted
     - +0.045
     - +0.055
     - +0.045
   * - the same three, extracted, commit c5e0d4d
     - -0.125, -0.045, +0.045
     - -0.095, -0.045, +0.045
     - -0.145, -0.045, +0.045
   * - the same three on the schematic of commit c5e0d4d
     - -0.125, -0.045, +0.055
     -
     -

The extracted figures come from ``signoff run signoff/ratio_flash.toml`` on commit 2722252 and on commit
c5e0d4d, both of which ended in SIGNOFF PASS, and the schematic ones from ``signoff sim
signoff/ratio_flash.toml flash --corner typical --schematic`` on commit c5e0d4d. The thresholds widen as in the offset bench (doc/comparator.rst), by about 8 %
at the outer one. The drawn flash moves them by at most one step of the staircase, at the highest
threshold, so its wiring is small against the 0.5 pF that holds each input.

In the comparator offset bench of signoff/ratio_pipe.toml, which takes the extracted core, flash and
comparators (``signoff sim signoff/ratio_pipe.toml comparator_offset --corner typical --samples 2``),
the stage comparators gave -6.5 to +9.9 mV and the flash -0.145 to +0.052 LSB over seeds 1 and 2 on
commit 2722252, against -12.1 to +5.9 mV and -0.051 to +0.075 LSB on commit c5e0d4d. The lowest flash
threshold moved out most, to -36.4 mV from its tap in one seed and +5.9 mV in the other, so mismatch
dominates it. The ten seeds of CI were not run on the new sizes. The CI run of b90925e, with the comparators and the flash from their schematics, gave
-25.3 to +19.4 mV and -0.057 to +0.093 LSB over ten seeds.

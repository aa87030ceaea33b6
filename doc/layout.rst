Layout
======

Each drawn block is written by its own klayout.db script in layout/, which ``make layout`` runs into
build/gds/. The scripts share layout/shapes.py for MOSFET finger rows, MIM halves, vias and tap rings,
and place the kit's sky130_fd_sc_hd cells from its GDS where a block uses them. Every drawn cell has
its own signoff configuration with DRC in the kit's KLayout deck and in Magic, LVS, extraction and one
row on that cell alone.

The shapes moved into layout/shapes.py from the core's script in commit c65fa37. The core's GDS came out
unchanged: tools/gds_xor.py, which compares two GDS files layer by layer and label by label, found no
difference on any of the 23 layers between the GDS of commit 091e7d6 and that of c65fa37.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - configuration
     - its row
   * - ratio_core
     - 78.5 x 143.2
     - signoff/ratio_core.toml
     - mdac_gain_error, stage a's closed-loop gain error
   * - ratio_comparator
     - 21.0 x 32.9
     - signoff/ratio_comparator.toml
     - systematic_offset, the trip point at +125 mV without mismatch
   * - ratio_flash
     - 65.0 x 57.6
     - signoff/ratio_flash.toml
     - threshold_error, the three thresholds without mismatch
   * - ratio_stage
     - 59.7 x 73.4
     - signoff/ratio_stage.toml
     - stage_trip, both comparators' trip points on the extracted slice

ratio_stage and ratio_flash each hold instances of the one comparator cell, so signoff/ratio_pipe.toml lists the
comparator with its layout for the benches that place it alone, and the stage's and flash's extracted netlists
carry their own comparators. The slices' pins that face the core do not yet line up with the core's top-edge
pins, which is left to the drawing of ratio_analog.

Parasitics that moved figures
-----------------------------

Every figure here is from an extracted cell against the same bench on its schematic, without mismatch. The
sections below give the wiring of each cell in full.

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 20

   * - cell
     - parasitic
     - figure it moved
     - run
   * - ratio_core
     - OTA input wiring 33.4 fF a side (18.7 fF before the summing switches and the top-edge risers came in)
     - the model's cin from 150 to 188 fF and loop_tau from 2.3 to 3.1 ns, and settle at slow_cold from 0.213
       to 0.292 mV (limit 2 mV)
     - convert at typical on commit 2ce4c87 against the CI run of b90925e; settle by ``signoff sim`` on the
       core's drawing of commit 0ae125d
   * - ratio_comparator
     - about 7 fF on each latch node and the wiring of the buffers and SR latch
     - decision at slow_cold from 0.852 ns (schematic) to 1.091 ns, brought back to 0.988 ns by sizing
       (section Decision time)
     - comparator bench by ``signoff sim`` on commits c5e0d4d and 2722252
   * - ratio_comparator
     - kick settling on the drawn input and tap wiring
     - systematic offset from +8.48 mV (schematic) to +4.98 mV
     - ``signoff run signoff/ratio_comparator.toml`` on commit 2722252
   * - ratio_stage
     - the decoder's phase line pa 0.782 fF to otap against 0.090 fF to otan
     - the converter's raw offset at typical from +0.98 to -12.7 mV (zero code 62) and the model's agreement from
       1 to 2 LSB, until every phase and decoder line got a twin at its mirror place (section Offset of the
       converter)
     - dc and convert at typical by ``signoff sim`` on commits 394ce1b and 62c4011
   * - ratio_stage
     - not found (the tap and decoder loads were ruled out)
     - both trip points about 5.5 mV lower than the comparator pair alone
     - stage bench and a deck outside the project (section Results of ratio_stage)

ratio_core
----------

ratio_core is drawn by layout/ratio_core.py, a klayout.db script that ``make layout`` runs to
write build/gds/ratio_core.gds. The script draws its own MOSFET finger rows and MIM halves, since
the kit's device generators need gdsfactory. The cell is 78.5 um wide and 143.2 um tall
(11,246 um2), with the capacitor array at the top, the top-plate and summing switches of both stages below it,
and the OTA rows below those. The same cell serves ota12, ota34 and ota5. Every pin that a stage slice reaches is
on the top edge, above the array, and the slices stack on the cell's vertical axis.

.. image:: ratio_core.png
   :width: 60%

Floorplan
~~~~~~~~~

From the top of the cell down:

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - top edge
     - the pins of the stage slices (see Pins)
   * - capacitor array, 50.9 um x 38.2 um
     - the 16 halves of 50 fF in two mirrored 4 x 2 blocks, in a ring of 26 dummy halves; the phase lines pass
       under its middle dummy column
   * - summing trunks
     - the four met4 trunks turn over to their switch columns
   * - top-plate and summing switches
     - six rings, three a side, gates down, the sources and drains up to the trunks and to tracks of vcmi and
       the OTA inputs
   * - input pair, tails, sinks and NMOS cascodes
     - one row in a p+ tap ring, gates up, with the phase tracks above its gate channel behind an avss track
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

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pins
     - layer
     - place
   * - a_bsp a_bfp b_bsp b_bfp, a_bsn a_bfn b_bsn b_bfn
     - met1
     - top edge, the bottom-plate lines of the p block left of the axis and their mirrors right of it
   * - a_pse a_pa b_pse b_pa, a_pseb a_pab b_pseb b_pab
     - met2
     - top edge, a bundle at 0.4 um pitch on the axis: each phase left of the axis, its complement at the
       mirrored place, a_pse/a_pseb innermost and b_pa/b_pab outermost
   * - inp outp, inn outn
     - met3
     - top edge, the spines of the left and right margins, each input beside its side's rail spine
   * - vcm vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd avss
     - met2, met3
     - labelled on their tracks and spines below the array, reached by the level above

The bottom-plate lines leave the array upwards, away from the summing trunks, which run down to the switches
beside the OTA inputs. A slice reaches every pin of the top edge without crossing a summing trunk. The core's vcm
is the OTA's output common-mode level (t4 in ratio_analog), which no slice uses.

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
plates are joined on met1 lines in those channels, which run up to the pins on the top edge, and a half whose
channel is on the far side reaches it on met2 under its neighbour's plate, which is its own stage's. The
summing-node bars therefore cross only lines of their own stage. Each bar lies along the plate edge away from the
other stage's rows, since a bar's edges fringe onto the bottom plates around it. The trunks run
over the dummy columns, stage a over the outer edge of the outer ones and stage b over the middle
one, 2.2 um from the axis, and leave the array at its bottom edge.

The eight phase lines run on met2 under the middle dummy column, with an avss line on met2 on each side tied to
the sheet above it. Stage b's trunks run over those avss lines, so each trunk sees the sheet and the avss line
rather than the outer phase line of its own side, which is the true phase on the left and the complement on the
right.

Top-plate and summing switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The eight switches of ratio_core.sp (xatopp/n, xbtopp/n, xasump/n, xbsump/n) are drawn as the kit's
low-threshold devices of ratio_switch, NMOS 2/0.15 and PMOS 4/0.35, in six rings under one LVTN shape. From the
axis outwards a side holds stage b's two PMOS devices, then one NMOS diffusion with all four NMOS devices, then
stage a's two PMOS devices; the n side is the mirror image. The two switches of a summing node share its
diffusion, so each summing node has one source-drain column in each of its two rings, and they meet the band in
the order a, a, b, b from the outer edge. Each trunk thus turns over to its own columns without crossing the
other's: stage a's turns at the band, stage b's just under the array, and each drops to its columns through a
via stack.

.. list-table::
   :header-rows: 1

   * - ring (p side, outer to inner)
     - columns, outer to inner
   * - PMOS, stage a
     - vcmi, a_pseb, a_sump, a_pab, inp
   * - NMOS, both stages
     - vcmi, a_pse, a_sump, a_pa, inp, b_pa, b_sump, b_pse, vcmi
   * - PMOS, stage b
     - inp, b_pab, b_sump, b_pseb, vcmi

The gates go down to eight phase tracks, one a phase across both sides, behind an avss track that shields the
OTA inputs' tracks below them. The phase lines rise from their tracks on met3 in a 5.8 um gap at the axis and
turn in to the met2 bundle below the array, the outer pairs first, so that no met2 turn meets a line still on
met2. Two more avss lines on met3 stand beside them in the gap, between the phase lines and stage b's drops.

The inputs reach the band from the input pair's gate tracks on risers beside the rings, and vcmi from the PMOS
switch row's track on a riser inside the right-hand spines, so that none of them crosses a spine. An avss line
on met3 stands between each input riser and the output spine beyond it. The output spines run on up the margins
to the top edge, and where each crosses the input pair's track of its side, the input drops to met1 under a met2
strip of the side's rail.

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

LVS merges the fingers of the pair and the cascodes. The extracted netlist holds 93 MOSFETs and
48 MIM capacitors (16 halves, 26 dummies shorted to avss and 6 CMFB capacitors). signoff/ratio_core.toml lists
ratio_switch as a cell, so that LVS finds the subcircuit of the eight switches. Wiring capacitance, total to all
nets, from ``signoff run signoff/ratio_core.toml`` on the drawing of commit 1496324, beside that of the drawing
before the switches moved into the core (commit 3a7ab28):

.. list-table::
   :header-rows: 1

   * - net
     - p side (fF)
     - n side (fF)
     - before, p and n (fF)
   * - OTA input (inp, inn)
     - 33.4
     - 33.9
     - 18.7, 18.7
   * - summing node, stage a
     - 17.2
     - 17.2
     - 14.5, 14.6
   * - summing node, stage b
     - 13.3
     - 13.3
     - 9.4, 9.4
   * - OTA output
     - 36.0
     - 38.8
     - 29.1, 30.9
   * - folding node
     - 31.8
     - 30.9
     - 31.8, 30.6

The summing nodes gained their trunks down to the switches and the switches' own wiring. The OTA inputs gained
the most: their spines now run on past the array to the top edge beside their rail spines, and the risers and
tracks to the switch band add the rest. The switches' junctions come on top of these figures. Cs and Cf of
stage a see 1.609 fF and 1.603 fF of extra coupling from their own summing node, and stage a's summing node couples
0.03 fF to each of stage b's bottom plates, as before. Each OTA input couples 0.08 fF to its own output (0.04 fF
before), and each summing node couples at most 0.11 fF to a phase line outside its own switches' gates, within
0.013 fF of its mirror.

Results
~~~~~~~

``signoff run signoff/ratio_core.toml`` on commit 1496324 gave no DRC error in the KLayout deck or in Magic's full
rules, an LVS match, the planted fault caught in LVS, and SIGNOFF PASS. The mdac row below comes from the
extracted core in that run, at the three corners. It was not rerun in CI.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - mdac.gain_error_pct (limit 0.5)
     - 0.25
     - 0.25
     - 0.29

The mdac bench now closes the loop through the core's own summing switches, where it tied the summing nodes to
the OTA inputs before. The CI run of commit b90925e gave 0.21 to 0.29 % with the switches in the stage. The
switches' junctions and the longer input wiring lower the feedback factor by a few percent, which the figures
above include, and the inputs are held near vcmi through 1 gigaohm (see the design failures).

The stability bench at typical (``signoff sim signoff/ratio_pipe.toml stability --corner typical`` on commit
d1c7c42, extracted core, other blocks from their schematics) gave the figures below. Its loops now
return through copies of the summing switches from the core's own summing nodes, whose switches are held open.
The slow_cold and fast_hot corners, where the CI run of commit b90925e found its worst margins (78.5 deg for
stages 1 to 4 and 81.3 deg for ota5), were not run.

.. list-table::
   :header-rows: 1

   * - figure
     - typical, -40 C
     - typical, 27 C
     - typical, 85 C
   * - stability.pm_ota12_stage1_deg
     - 80.1
     - 80.0
     - 80.1
   * - stability.pm_ota12_stage2_deg
     - 80.2
     - 80.1
     - 80.2
   * - stability.pm_ota5_stage5_deg
     - 82.9
     - 82.8
     - 82.8
   * - stability.pm_cmfb_deg
     - 88.7
     - 88.7
     - 88.9
   * - stability.gain_swing_db
     - 70.4
     - 69.8
     - 68.0

The drawing before the switches moved gave 80.0, 80.1, 82.4 and 88.9 deg and 70.4 dB at typical, -40 C, in the
same bench before its change (a run of that commit's tree, not CI). The stage-1 and stage-2 loops of one core
agree within 0.1 deg, as the two phases load the OTA alike.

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
side around 0.9 V, and ramps up and then down through the threshold at 1 mV a strobe over +-24 mV, twice
the limit, so that a drawing that fails still gives a figure. The figure is the mean of the two trip
points less the taps' own difference, without mismatch, positive for a late decision. The ramp took 0.5
mV a strobe over +-12 mV until the planted fault below, whose trip point lay outside it; at typical both
give +4.98 mV. The limit of +-10 mV is one sigma of the plan's mismatch budget for the comparator, so
that a stage keeps 4.5 sigma of mismatch (45 mV) and about 39 mV for the residue's common mode and
settling inside the +94 mV of its late side.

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

ratio_stage
-----------

ratio_stage is drawn by layout/ratio_stage.py into build/gds/ratio_stage.gds, which ``make layout``
writes after the comparator's GDS, since the stage places two instances of that cell. The slice is
59.7 um wide and 73.4 um tall (4,383 um2) and is drawn symmetric about its vertical axis at
x = 30 um, p side left and n side right, so that it sits on the axis of the core below it. Every p
route has an n route of the same length at the mirror position.

.. image:: ratio_stage.png
   :width: 60%

Floorplan
~~~~~~~~~

From the edge that faces the core up:

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - pins toward the core
     - bsp, bfp, outp and otap on met3 at the bottom edge, and their n partners at the mirror positions
   * - gate channel of the NMOS row
     - the eight gate nets of the NMOS switches and balance devices, psb and pab each across the full width
   * - low-threshold NMOS row
     - the NMOS devices of the 16 switches in a p+ tap ring, gates down
   * - terminal channel
     - the sources and drains of both rows, one track a net
   * - low-threshold PMOS row
     - the PMOS devices of the 16 switches in an n-well tap ring, gates up
   * - gate channel of the PMOS row
     - the PMOS gate nets, ps and pa at the two ends, zero and hold at the left edge
   * - decoder
     - one row of 13 kit cells and three tap cells, 25.8 um long, under four met2 tracks
   * - input channel
     - vinp, vinn, t5 and t3 to the comparators' inputs
   * - comparators
     - xcmph left and xcmpl mirrored right, 4 um apart about the axis
   * - output channel
     - the strobe, and the decisions that fall to the decoder in the gap between the comparators

Each column holds the NMOS and PMOS device of one switch above each other, so the two devices of a
terminal meet on one met1 stub in the terminal channel. From the axis outward the left half holds
the output balance pair and the switches of cf, the zero switch of Cf, the two input switches, the
zero switch of Cs and the three DAC switches (refp, vcm and refn); the right half is its mirror image
with the n nets. The input balance devices stand on the axis as one series pair a kind (otap, the
inner node, otan), and the output balance devices as two mirrored halves whose inner node crosses
the axis. All low-threshold devices lie under one LVTN shape that covers both rows and the channel
between them, well clear of the kit cells and the comparators.

Nets that leave a channel run on met3 verticals: the eight core-facing pins down to the bottom
edge, the decoder's outputs down to the two gate channels, and vinp and vinn up to the input
channel. Channel tracks are met2 and the stubs met1, so the met3 verticals cross them freely. The
DAC switches put refp on the left and refn on the right in the same columns, so the two reference
tracks cover mirror spans of equal length. vinp and vinn, and t5 and t3, leave the input channel at
opposite edges for the same reason, since the mirrored comparator takes vinp and vinn on its mirror
pins.

The decoder's outputs drop to the NMOS gate channel beside the cells that drive them, which puts
each spine off the axis and beside the core-facing pins of one side only. Every spine that passes
those pins (sin, zon, pa, selp, selm and sel0) therefore has a twin at its mirror position, which
lands on its own net's track in the NMOS gate channel and runs up to the top of the PMOS row. The
twins stop there because the PMOS gate spines take their places above. pab, which only joins the two
gate channels, runs on the axis between otap and otan, and psb and pab each cross the whole width,
so that each crosses the core pins of both sides.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pins
     - layer
     - position (um)
   * - bsp, bfp, outp, otap
     - met3
     - x = 10.4, 19.9, 24.0, 28.4 at y = 0
   * - bsn, bfn, outn, otan
     - met3
     - x = 49.6, 40.1, 36.0, 31.6 at y = 0
   * - psb, pab
     - met2
     - full-width tracks, psb at y = 3.5 (labelled at the left edge), pab at y = 4.2 (right edge)
   * - refp, refn, vcm
     - met2
     - left edge at y = 15.16, right edge at y = 15.86, both edges at y = 14.46
   * - zero, ps, hold
     - met2
     - left edge, y = 25.33, 26.03, 26.73
   * - pa
     - met2
     - right edge, y = 26.73
   * - t5, vinp
     - met2
     - left edge, y = 33.99 and 34.69
   * - t3, vinn
     - met2
     - right edge, y = 36.09 and 35.39
   * - dh, dl
     - met2
     - left and right edge, y = 71.80
   * - strobe
     - met2
     - track at y = 71.10 over the axis
   * - avss, avdd
     - met3
     - verticals in both margins, avss at x = 0.5 and 59.5, avdd at x = 1.3 and 58.7

Extracted wiring
~~~~~~~~~~~~~~~~

Wiring capacitance of ``signoff extract signoff/ratio_stage.toml ratio_stage`` on the drawing of
commit 62c4011, total to all nets:

.. list-table::
   :header-rows: 1

   * - net
     - p side (fF)
     - n side (fF)
   * - bottom plate of Cs (bsp, bsn)
     - 12.19
     - 12.18
   * - bottom plate of Cf (bfp, bfn)
     - 8.56
     - 8.55
   * - OTA input (otap, otan)
     - 4.10
     - 4.09
   * - OTA output (outp, outn)
     - 6.70
     - 6.70
   * - stage input (vinp, vinn)
     - 20.85
     - 20.05
   * - taps (t5, t3)
     - 12.93
     - 12.13

The two inputs couple 3.63 fF to each other. In the input channel each input runs between the other
input and the tap on its own side, so vinp couples 4.36 fF to t5 and vinn 4.37 fF to t3. The
comparators' input stubs cross the tracks above their own, which leaves 1.24 fF from vinp to t3 and
1.61 fF from vinn to t5. The two comparator instances extract alike, node for node. Each bottom plate
of Cs couples 3.36 fF to vcm and about 1.9 fF to the reference on its own side.

The core-facing nets see the phase and decoder lines as in the table below, from the same command on
the drawing of commit 394ce1b (before the twin spines) and of commit 62c4011. A line that couples to one
side only puts a differential step of charge on that side at each of its edges.

.. list-table::
   :header-rows: 1

   * - coupling (fF)
     - p side, 394ce1b
     - n side, 394ce1b
     - p side, 62c4011
     - n side, 62c4011
   * - otap, otan to pa
     - 0.782
     - 0.090
     - 0.834
     - 0.853
   * - otap, otan to pab
     - 0.011
     - 0.137
     - 0.552
     - 0.586
   * - otap, otan to psb
     - 0.084
     - 0.011
     - 0.091
     - 0.055
   * - otap, otan to selp
     - 0.080
     - 0.327
     - 0.076
     - 0.076
   * - outp, outn to zon
     - 1.105
     - 0.064
     - 1.130
     - 1.130
   * - outp, outn to pab
     - 0.084
     - 1.159
     - 0.136
     - 0.161
   * - outp, outn to selm
     - 0.051
     - 0.596
     - 0.598
     - 0.598
   * - bfp, bfn to sin
     - 0.943
     - 0.110
     - 0.912
     - 0.912
   * - bfp, bfn to sel0
     - 0.058
     - 0.964
     - 0.950
     - 0.950
   * - bfp, bfn to selm
     - 0.058
     - 0.514
     - 0.267
     - 0.268

The pa spine ran 1 um beside otap's pin from the NMOS gate channel to the terminal channel, with
nothing at the mirror position beside otan. otap and otan reach the floating summing node through
the core's summing switch during amplify, so the rising edge of pa put about 1.2 fC more on the p
side than on the n side, some 12 mV at a stage output over Cf. The converter's input-referred offset
followed it (see Offset of the converter below). The twins and the axis spine of pab now give each
line the same coupling to both sides within 0.04 fF, and the differences left come from the input
balance pair, whose psb gate stands beside otap and pab gate beside otan, as in the schematic.

Results
~~~~~~~

``signoff run signoff/ratio_stage.toml`` on commit 62c4011 ended in SIGNOFF PASS, with no DRC error
in the KLayout deck or in Magic's full rules and an LVS match. Its row, stage_trip, takes the trip points of both
comparators from benches/stage.sp: the extracted stage samples in its phase with each bottom plate on
the two 50 fF halves that the core gives it and the top plates held at the common mode, the taps
come from ratio_ladder on 50 ohm references, and the input ramps up through -125 mV and then through
+125 mV in 0.5 mV steps, one strobe each 20 ns, through 1 kohm and 200 fF a side. No mismatch is
applied. Of the +94 mV that stages 1 to 4 tolerate, six sigma of the 10 mV mismatch budget take
60 mV and the trip's shift over the +-15 mV residue common-mode row about 12 mV. The limit gives
10 mV of the 22 mV left to the systematic trip, and leaves the rest to the residue's settling and
gain errors.

.. list-table::
   :header-rows: 1

   * - figure (extracted stage)
     - typical
     - slow_cold
     - fast_hot
   * - stage.dh_trip_error_mv
     - +6.48
     - +8.15
     - +5.48
   * - stage.dl_trip_error_mv
     - -8.52
     - -9.19
     - -7.02
   * - stage.tap_difference_mv
     - 124.02
     - 123.85
     - 123.96

Both trip points lie about 7.5 mV further from zero than the tap difference at typical, and both
are shifted by about -1 mV, so dl is within 0.81 mV of its limit at slow_cold. The signoff run of
commit 85a8e66 gave +6.48 and -8.52 mV at typical too, and +7.56 and -9.10 mV at slow_cold. The twin
spines left the typical figures unchanged (+6.48 and -8.52 mV from ``signoff sim
signoff/ratio_stage.toml stage --corner typical`` on commit d0122e6), so the move at slow_cold is
taken to come with the faster comparator of commit c660122, although the two changes were not run
apart there. On the schematic the
same bench gives +11.49 mV and -11.53 mV at typical (``signoff sim signoff/ratio_stage.toml stage
--corner typical --schematic`` on commit 92d3d6c), which misses the limit. The extracted comparator's own parasitics make its trip
point grow less with the kick of its inputs' common mode.

Offset of the converter
~~~~~~~~~~~~~~~~~~~~~~~

Every bench of signoff/ratio_pipe.toml that includes the stage slices simulates the extracted
ratio_stage, with the core, comparators and flash extracted as well. The dc bench as it stood at
these commits read the converter's input-referred offset before the zero conversion subtracts it
(raw_offset_mv, in quarter-LSB steps of 1.95 mV), and the table gives its runs at typical without mismatch
(``signoff sim signoff/ratio_pipe.toml dc --corner typical --samples 0``).

.. list-table::
   :header-rows: 1

   * - drawing of ratio_stage
     - raw_offset_mv
     - zero_code
     - offset_lsb
   * - commit 394ce1b, pa spine beside otap
     - -12.695
     - 62
     - 0.375
   * - the same run's deck by hand, otap to pa at 0.090 fF as otan to pa
     - -0.977
     - 64
     - 0.125
   * - commit d0122e6, twin spines
     - +0.977
     - 64
     - 0.125
   * - commit 62c4011, twin spines with the comparator of commit c660122
     - +0.977
     - 64
     - 0.125

The pa coupling alone thus took about 11.7 mV of the offset, and the other unbalanced lines one
quarter-LSB step. With the twin spines the convert bench at typical without mismatch
(``signoff sim signoff/ratio_pipe.toml convert --corner typical --samples 0`` on commit 62c4011) gave
model_error_lsb = 1 with 15 of 64 codes differing from the model's, a zero code of 64 in the
model, 7.006 bit and 0.926 mW. The convert bench was not run at slow_cold or fast_hot, and the dc
bench not with mismatch, on this drawing.

Open points
~~~~~~~~~~~

- The common shift of the two trip points is not traced yet. It was -2.8 mV at typical with the
  comparator cell of commit 38979e6, where the same two extracted comparators alone, on the same
  input network, ladder and strobe but without the rest of the stage, gave +12.98 mV and -7.51 mV
  (a deck outside the project, run once). The stage then moved their centre by about -5.5 mV.
  Loading the comparators' outputs with the decoder's gates changed nothing, and the inputs'
  coupling to the taps is too small to give it.

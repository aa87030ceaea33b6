Layout of ratio_core
====================

ratio_core is drawn by layout/ratio_core.py, a klayout.db script that ``make layout`` runs to
write build/gds/ratio_core.gds. The script draws its own MOSFET finger rows and MIM halves, since
the kit's device generators need gdsfactory. The cell is 78.5 um wide and 143.2 um tall
(11,246 um2), with the capacitor array at the top, the top-plate and summing switches of both stages below it,
and the OTA rows below those. The same cell serves ota12, ota34 and ota5. Every pin that a stage slice reaches is
on the top edge, above the array, and the slices stack on the cell's vertical axis.

.. image:: ratio_core.png
   :width: 60%

Floorplan
---------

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
----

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
---------------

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
------------------------------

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
--------

The input pair is one diffusion of four fingers of 6 um in ABBA order, with dummy gates at both
ends. Every dummy gate is contacted to its row's rail. The six sink units alternate between the
p and n side and are mirrored about the axis of the cell, and the twelve top sources alternate in
the same way. The cascodes take the ends of
their rows, p side on the left, with dummy gates outside them. Every transistor has 0.7 um of
source and drain beyond each gate, which gives a single column of contacts clear of both gates.
All 39 low-threshold switches of both kinds sit under one LVTN shape that covers both of their
rows and the channel between them, well clear of the standard devices.

Extracted netlist
-----------------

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
-------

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
-----------

- The folding and output nodes carry about 30 fF of wiring each, ten times the former estimate,
  mostly in the met1 and li over the 10 um top sources and the tracks that span the interleaved
  row. It lowers the non-dominant poles and slows settling, which the stretch row at 20 MS/s
  feels first.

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
wide and 32.855 um tall (690 um2), with the inputs on its bottom edge, the outputs and the strobe on
its top edge, and the rails running across its full width.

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

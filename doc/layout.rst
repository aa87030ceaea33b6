Layout of ratio_core
====================

ratio_core is drawn by layout/ratio_core.py, a klayout.db script that ``make layout`` runs to
write build/gds/ratio_core.gds. The script draws its own MOSFET finger rows and MIM halves, since
the kit's device generators need gdsfactory. The cell is 78.5 um wide and 121.9 um tall
(9,568 um2), with the capacitor array at the top and the OTA rows below it. The same cell serves
ota12, ota34 and ota5.

.. image:: ratio_core.png
   :width: 60%

Floorplan
---------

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
---------------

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
-------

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
-----------

- The folding and output nodes carry about 30 fF of wiring each, ten times the former estimate,
  mostly in the met1 and li over the 10 um top sources and the tracks that span the interleaved
  row. It lowers the non-dominant poles and slows settling, which the stretch row at 20 MS/s
  feels first.

Layout of ratio_stage
=====================

ratio_stage is drawn by layout/ratio_stage.py into build/gds/ratio_stage.gds, which ``make layout``
writes after the comparator's GDS, since the stage places two instances of that cell. The slice is
59.7 um wide and 72.7 um tall (4,341 um2) and is drawn symmetric about its vertical axis at
x = 30 um, p side left and n side right, so that it sits on the axis of the core below it. Every p
route has an n route of the same length at the mirror position.

.. image:: ratio_stage.png
   :width: 60%

Floorplan
---------

From the edge that faces the core up:

.. list-table::
   :header-rows: 1

   * - region
     - contents
   * - pins toward the core
     - bsp, bfp, outp and otap on met3 at the bottom edge, and their n partners at the mirror positions
   * - gate channel of the NMOS row
     - the eight gate nets of the NMOS switches and balance devices, psb and pab at the two ends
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

Pins
----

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
     - left and right edge, y = 3.5
   * - refp, refn, vcm
     - met2
     - left edge at y = 14.46, right edge at y = 15.17, both edges at y = 13.77
   * - zero, ps, hold
     - met2
     - left edge, y = 24.63, 25.33, 26.03
   * - pa
     - met2
     - right edge, y = 26.03
   * - t5, vinp
     - met2
     - left edge, y = 33.29 and 34.69
   * - t3, vinn
     - met2
     - right edge, y = 33.99 and 35.39
   * - dh, dl
     - met2
     - left and right edge, y = 71.09
   * - strobe
     - met2
     - track at y = 70.39 over the axis
   * - avss, avdd
     - met3
     - verticals in both margins, avss at x = 0.5 and 59.5, avdd at x = 1.3 and 58.7

Extracted wiring
----------------

Wiring capacitance of ``signoff extract signoff/ratio_stage.toml ratio_stage`` on the drawing of
commit 85a8e66, total to all nets:

.. list-table::
   :header-rows: 1

   * - net
     - p side (fF)
     - n side (fF)
   * - bottom plate of Cs (bsp, bsn)
     - 12.08
     - 12.08
   * - bottom plate of Cf (bfp, bfn)
     - 7.71
     - 8.06
   * - OTA input (otap, otan)
     - 3.75
     - 3.43
   * - OTA output (outp, outn)
     - 6.23
     - 6.50
   * - stage input (vinp, vinn)
     - 20.35
     - 19.08
   * - taps (t5, t3)
     - 11.80
     - 11.00

The two inputs couple 3.06 fF to each other. In the input channel each input runs between the other
input and the tap on its own side, so vinp couples 3.84 fF to t5 and vinn 4.23 fF to t3. The
comparators' input stubs cross the tracks above their own, which leaves 0.72 fF from vinp to t3 and
1.47 fF from vinn to t5. The two comparator instances extract alike, node for node. Each bottom plate of Cs
couples 3.36 fF to vcm and about 1.9 fF to the reference on its own side. bfp couples 0.94 fF to sin
and bfn 0.96 fF to sel0, where the met3 verticals of those gate nets cross the terminal channel; these
two are not mirrored. sin falls after the top plates have opened, and sel0 switches while the Cf
switch holds bfn on the OTA output, so neither moves the sampled charge.

Results
-------

``signoff run signoff/ratio_stage.toml`` on commit 85a8e66 ended in SIGNOFF PASS, with no DRC error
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
     - +7.56
     - +4.98
   * - stage.dl_trip_error_mv
     - -8.52
     - -9.10
     - -7.52
   * - stage.tap_difference_mv
     - 124.02
     - 123.85
     - 123.96

Both trip points lie about 7.5 mV further from zero than the tap difference at typical, and both
are shifted by about -1 mV, so dl is within 0.9 mV of its limit at slow_cold. On the schematic the
same bench gives +11.49 mV and -11.53 mV at typical (``signoff sim signoff/ratio_stage.toml stage
--corner typical --schematic`` on commit 92d3d6c), which misses the limit. The extracted comparator's own parasitics make its trip
point grow less with the kick of its inputs' common mode.

Open points
-----------

- The common shift of the two trip points is not traced yet. It was -2.8 mV at typical with the
  comparator cell of commit 38979e6, where the same two extracted comparators alone, on the same
  input network, ladder and strobe but without the rest of the stage, gave +12.98 mV and -7.51 mV
  (a deck outside the project, run once). The stage then moved their centre by about -5.5 mV.
  Loading the comparators' outputs with the decoder's gates changed nothing, and the inputs'
  coupling to the taps is too small to give it.
- The project's benches that include ratio_stage now simulate the extracted stage, and none of them
  was run on it here, since the core's new pins are not yet on this branch.

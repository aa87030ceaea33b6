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
     - 16 devices in an n-well tap ring
   * - low-threshold NMOS switches
     - 23 devices in a p+ tap ring
   * - common-mode capacitors
     - the six 3 um x 3 um MIM capacitors of the CMFB

Each row takes its gates to the channel on one side and its sources and drains to the channel
on the other. Every channel is split into two halves, one for each neighbouring row, so that
stubs from two rows never meet. A net that is used in more than one half-channel, and each rail,
runs on a met3 spine in the margin, p-side nets on the left and n-side nets on the right. The
OTA inputs sit farthest from their row in every half-channel and on the outermost spines, next
to a rail, so that no other stub crosses them. The first draw put the inp spine beside the cmfb
spine and the inputs nearest their rows, which gave 5.2 fF from inp to cmfb and 1.4 fF from inp
to outp.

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
therefore cross only lines of their own stage. The trunks run over the dummy columns, stage a
over the outer ones and stage b over the middle one, and end at labelled pins below the array,
beside the OTA inputs. The summing-node and input switches are in ratio_stage, so the core's
sump and inp ports stay separate nets.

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
capacitance from ``signoff extract signoff/ratio_core.toml``, total to all nets:

.. list-table::
   :header-rows: 1

   * - net
     - p side (fF)
     - n side (fF)
   * - OTA input (inp, inn)
     - 20.8
     - 17.3
   * - summing node, stage a
     - 13.2
     - 13.2
   * - summing node, stage b
     - 10.4
     - 10.4
   * - OTA output
     - 30.9
     - 29.0
   * - folding node
     - 32.0
     - 29.8

Cs and Cf of a stage see 1.90 fF and 1.92 fF of extra coupling from their own summing node.
Stage a's summing node couples 0.39 fF to stage b's through the neighbouring capacitor edges
and 0.11 fF to stage b's bottom plates.

Results
-------

``signoff run signoff/ratio_core.toml`` on 2026-12-21 gave no DRC error in the KLayout deck or
in Magic's full rules, an LVS match (97 devices and 43 nets after merging), and caught the
planted fault in LVS. Its mdac row missed at every corner.

The figures below come from the extracted core, one ``signoff sim`` run per bench and corner
(``signoff sim signoff/ratio_pipe.toml stability --corner CORNER --samples 0``, and the same for
settle and for mdac in signoff/ratio_core.toml). The schematic column is the converter's
schematic with the former wire estimates: stability and startup at typical from the same
commands on the parent commit, the other corners from the CI run recorded in the README.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - schematic
   * - mdac.gain_error_pct (limit 0.5)
     - 0.69
     - 0.66
     - 0.91
     - 0.14 at typical, no wire loads
   * - stability.pm_ota12_stage1_deg
     - 83.4
     - 89.5
     - 81.0
     - 80.3 at typical, 78.8 at fast_hot
   * - stability.pm_ota12_stage2_deg
     - 79.1
     - 75.4
     - 79.1
     - 80.3 at typical, 78.8 at fast_hot
   * - stability.pm_ota5_stage5_deg
     - 81.8
     - 88.6
     - 79.1
     - 73.6 at typical, 71.4 at slow_cold
   * - stability.pm_cmfb_deg
     - 89.2
     - 89.5
     - 89.2
     - 89.0 at typical, 88.7 at fast_hot
   * - stability.loop_ugf_stage1_mhz
     - 41.1
     - 29.6
     - 54.7
     - 50.9 at typical
   * - settle, stage-1 error at 10 MS/s (mV, limit 2)
     -
     - 0.26 at -40 C, 0.34 at 85 C
     -
     - 0.070 at -40 C, 0.026 at 85 C
   * - settle, stage-1 error at 20 MS/s (mV, stretch 2)
     -
     - 19.9 at -40 C, 8.7 at 85 C
     -
     - 13.2 at -40 C
   * - startup.settle_us
     - 0.037
     -
     -
     - 0.037 at typical

The settle bench still names its figures error_schematic_mv and error_20msps_schematic_mv,
although these runs simulated the extracted core. With every core placed at its top level, the
stability bench gives the former figures on the former schematic within 0.01 deg and 0.01 dB
(80.34 deg for the shared cases at typical), so its figures keep their meaning. Startup uses ratio_ota alone and does not see the drawn core.

The mdac bench gives 0.14 % on the schematic at typical, which has no wire loads. On the extracted
core the error grows by about 0.30 % because stage b's plates and outp add 0.26 fF more to the Cf
side than Cs's bottom plate adds to Cs, and by about 0.25 % from the summing-node wiring, mostly
the input route down to the init switches in the low-threshold rows. These shares come from the
typical mdac deck run in ngspice with only those capacitors kept.

The phase margins depend on the coupling around the CMFB network. In the slow_cold stability
deck of the extracted core, run in ngspice with its netlist edited, the two shared loops of one
core give 81.9 deg each with no wiring capacitance, and 65.7 and 64.6 deg with every wiring
capacitance except those that touch the CMFB nodes, against 89.5 and 75.4 deg with all of them.
The coupling of the CMFB network therefore adds margin and makes the stage-1 and stage-2 loops
differ by 14 deg, since the two refresh sets, switched onto the outputs in opposite phases, are
not drawn alike. Without that coupling the margin at slow_cold would be about 65 deg.

Open points
-----------

- The mdac row misses 0.5 % at every corner. Moving the input init switches beside the pair
  would shorten the input route, which carries most of the summing-node wiring.
- The folding and output nodes carry about 30 fF of wiring each, ten times the former estimate,
  mostly in the met1 and li over the 10 um top sources and the tracks that span the interleaved
  row.
- The p-side input carries 3.4 fF more wiring than the n side, from the longer left-hand spines.

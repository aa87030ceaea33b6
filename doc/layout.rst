Layout of ratio_core
====================

ratio_core is drawn by layout/ratio_core.py, a klayout.db script that ``make layout`` runs to
write build/gds/ratio_core.gds. The script draws its own MOSFET finger rows and MIM halves, since
the kit's device generators need gdsfactory. The cell is 78.5 um wide and 120.5 um tall
(9,459 um2), with the capacitor array at the top and the OTA rows below it. The same cell serves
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

Every active half has the same plate, via3 pair and full-width met4 bar. Stage a's halves (rows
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
ends. The six sink units alternate between the p and n side and are mirrored about the axis of
the cell, and the twelve top sources alternate in the same way. The cascodes take the ends of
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
     - 20.3
     - 17.0
   * - summing node, stage a
     - 13.2
     - 13.2
   * - summing node, stage b
     - 10.4
     - 10.4
   * - OTA output
     - 30.9
     - 28.9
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
planted fault in LVS. Its mdac row missed (see below).

.. list-table:: extracted core (signoff sim, one run per corner)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - mdac.gain_error_pct (limit 0.5)
     - 0.69
     - 0.66
     - 0.90
   * - stability.pm_ota12_stage1_deg
     - 83.5
     - 89.6
     - 81.2
   * - stability.pm_ota12_stage2_deg
     - 78.9
     - 75.2
     - 79.0
   * - stability.pm_ota5_stage5_deg
     - 82.4
     - 89.5
     - 79.8
   * - stability.pm_cmfb_deg
     - 89.2
     - 89.5
     - 89.2
   * - startup.settle_us
     - 0.037
     -
     -

The schematic with the former wire estimates gave 80.3 deg for all four shared cases and
73.6 deg for stage 5 at typical (stability, typical), and 0.037 us for startup. The mdac bench
gives 0.14 % on the schematic at typical, which has no wire loads. On the extracted core the
error grows by about 0.30 % from the extra coupling on the Cf side (stage b's plates and outp
against Cs's bottom plate) and by about 0.25 % from the summing-node wiring, mostly the input
route down to the init switches in the low-threshold rows.

Open points
-----------

- The mdac row misses 0.5 % at every corner. Moving the input init switches beside the pair
  would shorten the input route, which carries most of the summing-node wiring.
- The stage-1 and stage-2 loops of one core differ by up to 14 deg of phase margin at
  slow_cold (89.6 and 75.2 deg), where the schematic gave equal margins. The cause has not been
  traced.
- The p-side input carries 3.3 fF more wiring than the n side, from the longer left-hand spines.

Design failures
===============

Each entry is a failure met while building the first whole circuit, with its cause and the fix taken. The
figures come from schematic runs of the bench named.

Mid-rail switches at the slow corner
------------------------------------

The first OTA loop had 2.8 degrees of phase margin in the stability bench at slow_cold (ss, 1.62 V,
-40 C), against 88 degrees at typical. The transmission gates were built from the standard 1.8 V devices,
whose NMOS and PMOS thresholds add up to more than 1.62 V when cold. Around mid-rail neither half conducts,
and a w=2 gate measured 480 kohm at 0.9 V in a dc sweep at that corner. The summing-node and feedback
switches then put poles near 10 MHz inside the loop.

ratio_switch now uses the low-threshold devices (nfet_01v8_lvt at l=0.15, pfet_01v8_lvt at its shortest
l=0.35), which measure 6.3 kohm at 0.9 V at the same corner. Their larger capacitance on the summing node
lowered the feedback factor, so the summing-node and Cf switches went from w=4 to w=2. The stability bench
then gave 88 degrees at slow_cold with a loop crossing of 29 MHz.

Slow comparator latch
---------------------

The first comparator decided in 1.10 ns at 10 mV overdrive at slow_cold, over the 1 ns target. The delay was
in a NOR set-reset latch, whose rising output goes through series PMOS devices. Two inverters and a NAND
latch brought it to 0.82 ns.

Comparator hysteresis from its latch
------------------------------------

With the set-reset latch gates directly on the StrongARM's internal nodes, the load on those nodes depended on
the bit held, and the trip point moved about 6 mV towards it. Decisions at 10 mV overdrive then failed. A
dedicated inverter on each internal node removed it, and the comparator bench now shows under 1 mV.

Strobe runt when run restarts
-----------------------------

The first clock block gave a 1.8 ns pulse on cmp_even when run rose again, because the strobe enable latch
held a value from before the stop. The enable now passes a latch with reset (dlrtp) that is cleared as soon
as the enable drops. The clock bench shows a narrowest pulse of 46 ns or more at every corner.

OTA gain
--------

The first OTA had 58.4 dB of dc gain at typical. Lengthening the cascodes and the top current sources to
l=1 raised it to 66.4 dB, and the gain with the outputs at +-0.25 V at ss, 1.62 V, 85 C to 60.7 dB.

Stage-1 settling when cold
--------------------------

The first whole-circuit run of the settle bench at slow_cold left the stage-1 residue 3.68 mV from its final
value at -40 C after the largest step (about 0.94 V differential, from stage 2's residue to stage 1's), against
0.38 mV at 85 C. The constant-gm bias gives less current when cold, and with 40 uA in the tail the OTA spent
most of the half period slewing. The tail and the top sources went to six units (60 uA), the sinks to three,
and the input pair and both cascodes were widened to keep their current density, which kept the gain at
66.4 dB at typical. The same case then settled to 1.02 mV at -40 C and 0.03 mV at 85 C. With the OTA's own
CMFB and init switches also moved to low-threshold devices, the CI run gave 0.070 mV at -40 C.

Benches that ran twice
----------------------

The first runs of the convert and dc benches took twice as long as they should and then failed with a d_cosim
error. With .meas cards in a deck that also runs its analysis from a .control section, batch ngspice ran the
transient a second time after the section ended, and the logic under d_cosim cannot be run twice. Both benches
now end their .control section with quit.

Strobes lost to loose tolerances
--------------------------------

With reltol 2e-3, vntol 10 uV and abstol 0.1 nA on the whole-converter benches, which halved their run time, four
of the ten mismatch samples of the dc bench at typical gave wrong codes, with raw offsets up to 95 mV. The
waveforms showed cmp_odd missing every other strobe: the strobe-enable flop of the clock block (a kit dfxtp)
fell to 0 while its input stayed high, in one 0.3 ns time step across a clock edge. The same flop alone, and the
same sample over its first 1.7 us at the default tolerances, gave every strobe. The tolerances went back to
ngspice's defaults.

Zero conversion at the slow corner
----------------------------------

In the dc bench at slow_cold the zero conversion read 62 with +0.3 V held at the input and 66 with -0.3 V, where
typical and fast_hot read 64 for both, and the wake-up row was missed there (2.17 us). A run of the first wake-up
with the phases, the logic's zero lines and stage 1's decoder saved showed two races with the falling clock
edge, both lost by less than a nanosecond because the clock block delays the phases by up to 5 ns at that
corner while the logic's lines follow the clock by about 1.4 ns:

* ``zero`` fell at 951.9 ns, 0.4 ns after phi1e had opened the summing-node switch and 0.9 ns before phi1 fell,
  so the input switches closed again for the last 0.8 ns of phi1. Bottom-plate sampling kept the sample, but by
  0.4 ns.
* ``zero_hold`` fell at 1001.7 ns, 0.3 ns after phi2e and 1.0 ns before phi2 fell. Stage 1's decoder then drove
  refp for the live input's +1 decision for the rest of phi2. Stage 2 had already sampled, but the kick drove
  ota12 to -231 mV at the start of phi1, where it amplifies stage 2, and the zero code came out two codes low.

``zero`` now rises and falls on the rising edge, so it covers the zero sample's whole cycle, and ``zero_hold``
is stretched by a falling-edge copy to cover the whole of the following phi2 (see the logic description). The
same build also gained the OTA balance switches of the next entry. With both, dc at slow_cold read 64 for both
wake-ups, a wake-up of 1.075 us and an offset of 0.125 lsb (``signoff sim`` of dc at slow_cold, schematic, no
mismatch).

Memory of the shared OTA after an overrange
-------------------------------------------

An input of 0.7 V differential for two samples followed by -24 lsb gave a first code 7 lsb high, and the
mirror case 7 lsb low (a short bench at typical, schematic). The stage-1 residue of such an input is 0.9 V, so
ota12 and then ota34 end their phase at the rails. At the next phase ota34 had to come back from 1.76 V
differential and was still 0.33 V from the residue of the in-range sample at the end of its half period, and
its input nodes were left 20 mV apart. Each stage now shorts its OTA's inputs and its outputs with series
low-threshold switches that conduct only while both phases are low, in the non-overlap gap, when every switch
around the OTA is open. The same case then gave an error of 0 lsb after either sign at typical, slow_cold and
fast_hot. The convert bench ends its record with this case, and the project's row overrange_recovery holds the
first code after each sign to 1 lsb at every corner.

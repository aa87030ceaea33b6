Design review
=============

The plan was reviewed before design work began, by reading and hand calculation only. The table keeps
each finding with its failing case, its severity, the fix taken and the run that covers it. A second
reading of the plan and the specification later added S1, and the review of the layout plan, the crossings and
the CI budget added L1 to L7. The tracing of a mismatch sample added M1. Every entry now names the run that covers it,
and M1 is the only one still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Odd stages latch at the end of phi1 and even stages and the flash at the end of phi2. A single
       capture edge pairs a stage-2 bit with the wrong sample at one corner or the other, a 16 LSB
       error.
     - Serious
     - The logic captures stages 1, 3 and 5 on the rising edge of its clock and stages 2, 4 and the
       flash on the falling edge, half a period after each group's latch, then aligns them.
     - convert and dc at every corner in CI, and the logic bench, whose bench-driven bits settle from
       48 ns before to 49 ns after their latch edge and whose model sweeps comparator_delay from 0.1 to
       45 ns. Bits settling after their own capture edge must make the bench fail, and do. The planted
       fault that captures stage 2 on the rising edge is caught by logic_bench.
   * - R2
     - The model and the transistors each round the offset to a whole LSB, so a small model error
       becomes a 2 LSB difference when their zero codes differ.
     - Serious
     - For the agreement figure the model subtracts the transistor run's zero code, and reports its
       own beside it. The logic makes the zero code observable (zero_code) for this.
     - convert.model_error_lsb at every corner, which prints the model's own zero code beside it.
   * - R3
     - A 30 ns pd pulse during wake-up collapses the bias while the logic has not seen it, and a wrong
       offset is subtracted with valid high.
     - Serious
     - The analog blocks never see pd. The logic stops the switch clocks, then raises sleep, and its
       pd synchroniser is set asynchronously so any pulse restarts the wake-up.
     - dc, which pulses pd for 30 ns during its first wake-up, at every corner and ten seeds, and the
       logic bench, with pulses of 20, 30 and 200 ns at six phases during bursts and six points of a
       wake-up.
   * - R4
     - During the zero sample stage 1's comparators still see the live input. At +0.3 V the zero code
       is off by one LSB and a -0.4 LSB offset ends at -1.4 LSB.
     - Serious
     - Stage 1's decoder holds Cs at vcm while zero_hold is high, and the logic takes d1 = 0 for the
       zero sample.
     - dc holds +0.3 V through one wake-up and -0.3 V through the other, and prints the zero code and
       the offset after each, at every corner and over ten seeds. The zero code at slow_cold first moved
       with the held input (62 and 66) through two races between the zero lines and the delayed phases,
       described in the design failures. Since the fix both wake-ups give the same zero code at every
       corner and seed run.
   * - R5
     - The wake-up budget had no cycles for the pd synchroniser and relied on CMFB charge held through
       power-down, which leaks away at the fast corner.
     - Serious
     - While init is high each OTA's outputs go to vcm and its CMFB capacitors are set across vcm and
       vbcm, so the loop starts settled. The budget counts cycles from the pin.
     - dc.wake_us at every corner, started from power-up.
   * - R6
     - The transistors sample 1 to 2.5 ns after the clock edge, and a model sampling on the edge
       differs by 2 to 4.5 LSB near zero crossings.
     - Serious
     - The model takes the sampling delay at each corner from a block simulation of ratio_clock and the
       stage-1 input network.
     - convert.model_error_lsb at every corner. The block simulations give the delay from the clock pin
       to phi1e (sample_delay) and the lag of the tracking input network (input_tau).
   * - R7
     - With the flash at -125, +125 and +375 mV code 0 is never reached and a stage-4 comparator
       offset of -110 mV costs 0.68 LSB.
     - Minor
     - The flash thresholds are mirrored to -375, -125 and +125 mV with (b - 2) in the code, and the
       narrower upper tolerance (+94 mV for stages 1 to 4, +62 mV for stage 5) is stated.
     - The comparator_offset bench prints the trip point of a stage comparator and a flash comparator
       over ten seeds and the three corners, held to -125 and +94 mV (stages 1 to 4) and -187 and +62 mV
       (stage 5) by the project's rows. The comparator bench's delay is held to 1 ns by
       comparator_decision at every corner.
   * - R8
     - The SR latch holds the previous bit, so a decoder waiting for the decision drives the stale bit
       and a late decision costs a step of up to 0.5 V.
     - Minor
     - Each comparator gives ready, and the decoder holds Cs at vcm until both of a stage's comparators
       are ready.
     - settle, with the stage-1 input exactly at each comparator threshold, at the slow corner at both
       temperatures.
   * - R9
     - Three wake cycles at 20 MS/s give only 0.15 us of init.
     - Minor
     - wake_cycles is an input, set with the clock rate.
     - The logic bench runs wake_cycles of 3 and 6 (and 0 and 1). ``make rate20`` runs dc at 20 MS/s
       with wake_cycles = 6 at the three corners, outside CI (doc/rate20.rst).
   * - R10
     - At the plan's own rate the benches came to about 41 minutes of CI on 8 cores.
     - Minor
     - The ten seeds run at typical only and the dc bench is kept short.
     - .ci/run prints its wall time and the CPU minutes of the whole of make check, and the README
       lists each bench's share.
   * - R11
     - The folded cascode loses 6 to 11 dB hot, and at 1.62 V the output peak leaves 0.47 V for the
       two PMOS devices.
     - Minor
     - The OTA is sized for 60 dB at ss, 85 C, 1.62 V with the outputs at +-0.25 V.
     - The project's row ota_gain holds stability.gain_db to 60 dB at the slow corner at -40 and 85 C.
   * - R12
     - The stage-1 load is about 355 fF, not 320 fF, so tau rises to 5.5 ns and the spare time falls to
       4 ns.
     - Minor
     - The OTA is sized for a loaded GBW of at least 85 MHz.
     - settle at the slow corner at -40 and 85 C.
   * - S1
     - The settling row binds the extracted circuit, but its bench ran the schematic. A schematic
       figure of 1.8 mV would clear the row, and wiring that raises the drawn core's error to 2.4 mV
       would go unseen.
     - Serious
     - Until the core was drawn the settle bench printed the schematic figure under its own name, held
       by a project row. With ratio_core drawn, the settle bench simulates its extracted netlist and
       prints error_mv, the locked row's figure.
     - settle at the slow corner at -40 and 85 C, on the extracted ratio_core.
   * - L1
     - The kit's KLayout device generators need gdsfactory, so a layout script built on them stops at
       import in a fresh clone.
     - Serious
     - layout/ratio_core.py draws its MOSFET finger rows and MIM halves with klayout.db alone.
     - make layout in every CI run, before signoff run of signoff/ratio_core.toml.
   * - L2
     - LVT implant over the NMOS switches alone extracts the PMOS switches as standard devices, and an
       implant over one small gate breaks the 0.38 um minimum width.
     - Serious
     - One LVTN shape covers all 39 low-threshold switches of both kinds and the channel between their
       rows, clear of the standard devices.
     - drc (KLayout and Magic) and lvs of signoff/ratio_core.toml.
   * - L3
     - Paths into the core through a bench's own subcircuits are not renamed to the extracted netlist, so
       the stability bench's CMFB probes would land on floating nodes.
     - Serious
     - The stability bench places every ratio_core at top level, one line each, and its cases take the
       core's nets as ports.
     - stability at every corner on the extracted core.
   * - L4
     - At the measured rates the CI budget could not hold 190 CPU-minutes once the core is extracted.
     - Serious
     - The harness keeps only the buffers whose outputs the analog sees, the whole-circuit transients may
       step up to 5 ns, and settle simulates ota12's stages with the loads they share instead of the
       whole analog part. The profile and cuts are described in the CI budget note.
     - .ci/run prints the CPU minutes of make check.
   * - L5
     - Summing-node trunks crossing the other stage's units couple one stage's DAC level into the other.
     - Minor
     - The p and n blocks are mirror images, stage a's bottom plates use the outer channel and stage b's
       the inner one, and the trunks leave over the dummy ring.
     - lvs, the extracted coupling reported in the layout note, and the mdac row of
       signoff/ratio_core.toml on the extracted core (0.20 to 0.27 % in CI).
   * - L6
     - The core's summing pins and OTA inputs are separate nets joined by switches in ratio_stage, and the
       wire through the switch had no estimate once the core's own were removed.
     - Minor
     - The routes end at labelled pins beside the OTA inputs, and ratio_stage carries 2 fF on each of
       sump, sumn, otap and otan.
     - lvs of signoff/ratio_core.toml, and every whole-circuit bench.
   * - L7
     - With its estimates removed, ratio_ota standing alone would be simulated with no wiring.
     - Minor
     - circuits/ratio_ota_wired.sp keeps the port estimates where ratio_ota stands alone (the replica and
       swing cases of stability, startup).
     - stability and startup at every corner.
   * - M1
     - The stage comparators compare the residue with ladder taps at 0.9 V, and their trip point grows as the
       residue's common mode falls (136 mV at 0.90 V, 176 mV at 0.85 V, 241 mV at 0.80 V). A mismatch sample
       whose OTA output common mode fell to 0.7 V put stages 3 and 4 beyond their redundancy.
     - Serious
     - vbp is copied from the vbn unit, so a mismatch in the beta multiplier's mirror no longer moves the
       output common mode (one-sigma spread 14 mV instead of 29 mV). The comparator's dependence on the
       common mode is open: at typical the residue sits 50 to 70 mV below the taps and uses about 50 mV
       of the 125 mV stage redundancy.
     - dc over ten seeds at typical, and convert at the three corners.

Design review
=============

The plan was reviewed before design work began, by reading and hand calculation only. The table keeps
each finding with its failing case, its severity, the fix taken and the run that covers it. A second
reading of the plan and the specification later added S1, and the review of the layout plan, the crossings and
the CI budget added L1 to L7. The tracing of a mismatch sample added M1. A review of the signed-off design (V1 to V7)
and of the plan for the rest of the macro (P1 to P3) came after the specification was met. Every entry names the run
that covers it. V2 and V4 are open in part, and the layout half of P3 belongs to the drawing of the macro. The
drawing of the comparator, the stage slices and the flash added D1 to D5.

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
     - pd, which pulses pd for 30 ns during its first wake-up at every corner (the project's row
       wakeup_after_burst), and the logic bench, with pulses of 20, 30 and 200 ns at six phases during
       bursts and six points of a wake-up. The dc bench pulsed pd in every run until the CI budget of the
       third review took the pulse out of it.
   * - R4
     - During the zero sample stage 1's comparators still see the live input. At +0.3 V the zero code
       is off by one LSB and a -0.4 LSB offset ends at -1.4 LSB.
     - Serious
     - Stage 1's decoder holds Cs at vcm while zero_hold is high, and the logic takes d1 = 0 for the
       zero sample.
     - pd holds +0.3 V through one wake-up and -0.3 V through the next, at every corner, and the project's
       row zero_code_input requires the same zero code from both. dc holds +-0.3 V through its one wake-up,
       the sign drawn from each run's seed, and offset_after_zero holds the offset after it over ten seeds.
       The zero code at slow_cold first moved with the held input (62 and 66) through two races between
       the zero lines and the delayed phases, described in the design failures.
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
     - The comparator_offset bench prints the trip points of both comparators of a stage and of the three
       flash comparators, on the residue of the closed-loop ota12 and ota5, held to -125 and +94 mV
       (stages 1 to 4) and -187 and +62 mV (stage 5), and the flash to +-0.25 flash LSB, by the project's
       rows over ten seeds at typical in CI; the three corners are run by hand (doc/comparator.rst). The comparator bench's delay is held to 1 ns by
       comparator_decision at every corner.
   * - R8
     - The SR latch holds the previous bit, so a decoder waiting for the decision drives the stale bit
       and a late decision costs a step of up to 0.5 V.
     - Minor
     - Each comparator gives ready, and the decoder holds Cs at vcm until both of a stage's comparators
       are ready.
     - settle, with the stage-1 input stepping exactly to a comparator threshold, at the slow corner at
       both temperatures. It sets the settling figure at 85 C.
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
     - vbp is copied from the vbn unit, and the residue's common mode is now held at the taps' (V1), so the
       redundancy no longer pays for it in normal operation. The strobes' kick on ota5's outputs lowered
       their common mode too, which widened the flash thresholds, and the flash's input capacitors now hold
       it (V2).
     - residue_common_mode at the three corners, the comparator_offset rows over ten seeds, and dc and
       convert at the three corners.
   * - V1
     - The flash has no redundancy, but its thresholds move with the residue's common mode, which sat 50 to
       70 mV below the taps. Code widths near 1.4, 0.7 and 1.3 LSB, and the zero conversion resolves the
       offset only to +-0.7 LSB.
     - Serious
     - The refresh and init level of every OTA is the ladder's mid-point t4, brought out and decoupled. The
       loop's own error came from vbcm, which was not the sinks' balance voltage, and from vbp and vbpc still
       settling when init ended. vbcm now comes from a half-scale replica of an output branch, and the vbp and
       vbpc branches have three units each.
     - The project's row residue_common_mode (residue_cm bench, +-15 mV) at the three corners; dc prints
       each OTA's common mode from the first valid code on; make ramp before and after (doc/linearity.rst).
   * - V2
     - The comparator offset rows were measured from a 1 kohm source at 0.9 V, where the four-input
       comparator is exact and recovers from kickback in 0.2 ns, and on one stage comparator only.
     - Serious
     - The comparator_offset bench drives both comparators of stage 2 from the closed-loop ota12 and the
       three flash comparators from the closed-loop ota5 (the extracted core), at the common mode the loops
       produce, and searches each trip point by bisection.
     - The stage rows over ten seeds, and the project's row comparator_offset_flash. That row was first
       missed: the outer flash comparator tripped -0.2523 flash LSB from its threshold in seed 4 at typical
       (CI run of 879393b), because each strobe pulled ota5's output common mode down by 47 mV and the taps'
       by 20 mV. The flash now holds its inputs with 0.5 pF a side, and the ten seeds give -0.057 to +0.093
       flash LSB (CI run of b90925e); the corners were run by hand (doc/comparator.rst).
   * - V3
     - The strobe and the top plate's opening race each other through about three gates each, and at
       fast_hot two comparators kicked about 2.6 mV into stage 2's sampled charge.
     - Serious
     - Each strobe is gated by both top-plate drives of its stages (an and3b) and passes a delay cell before
       its driver, so it follows the opening by construction. The early phases lead by three delay cells, so
       that the later decision still ends before the balance switches short the OTA outputs.
     - The project's row strobe_after_top_plate (clock bench, at least 0.3 ns) at the three corners, and
       make kickback (stage 2's summing node strobed and held, outside CI).
   * - V4
     - The model's only nonlinearity was quantisation, so it gave 0.07 LSB of DNL where the transistors gave
       code widths of 0.75 to 1.25 LSB, and it could not judge the input switch.
     - Serious
     - The stage comparators take their trip points with a common-mode term, the flash its three trip
       points at the residue's common mode, and each input side lags by the switch's resistance at its
       level, all from block simulations at the corner. The flash trip points come from a 1 kohm source, so
       the comparators' kick on ota5's outputs (V2) is left out: 14 mV at the outer threshold at typical
       since the flash holds its inputs with 0.5 pF a side.
     - model_enob and model_agreement at the three corners, with the count of differing codes printed, and
       make linearity against make ramp (doc/linearity.rst).
   * - V5
     - The pd bench started in power-down and never left a burst, so it could not show a block that fails
       to power down.
     - Minor
     - The pd bench powers down after a burst with the input held at +0.3 V, and reads the current once the
       power-down has settled, before a second wake-up at -0.3 V.
     - powerdown_current at fast_hot.
   * - V6
     - The gain at swing was measured with the CMFB node set at the ideal equilibrium, not at the common mode
       of the transient.
     - Minor
     - With the replica bias the ideal equilibrium is the refresh level, which the transient holds within a
       few millivolts, and the stability bench prints the output common mode of its swing case.
     - ota_gain at slow_cold, -40 and 85 C, and stability's swing_cm_mv beside it.
   * - V7
     - The clock and model timing benches loaded the phases and strobes with about half the real load.
     - Minor
     - benches/clock_loads.inc hangs every gate of the converter on the phases and strobes, one device of the
       summed width a group, for the clock, kickback and model timing decks.
     - clock and the model's block simulations at the three corners.
   * - P1
     - A residue common-mode row over ten seeds passes with a probability of about 4 % for a 14 mV spread.
     - Serious
     - The row holds the systematic part at each corner, without samples. The seeds are judged through the
       comparator offset rows and offset_after_zero, and the replica bias cut the spread of the common mode
       over ten seeds from 27.7 to 6.0 mV (one sigma, a signoff sim run of the residue_cm bench with ten seeds at
       typical, before and after the change, not CI).
     - residue_common_mode at three corners; comparator_offset and dc over ten seeds.
   * - P2
     - Stage slices beside the cores must cross summing trunks to reach the core's stage pins.
     - Serious
     - The top-plate and summing switches of both stages are drawn in ratio_core, between the array and the
       OTA inputs, and every pin that a slice reaches is on the core's top edge, above the array: the bottom
       plates, the phases of the eight switches, and the OTA inputs and outputs. No route to those pins crosses
       a summing trunk.
     - ``signoff run signoff/ratio_core.toml`` on commit 1496324 (DRC, LVS, the mdac row on the extracted
       core, the planted fault). ratio_stage holds no switch that touches a summing node, and its pins that
       face the core sit on its bottom edge as mirror pairs, checked by ``signoff run
       signoff/ratio_stage.toml`` in the CI run of 74772a1. The straps that join the slices' pins to the
       core's belong to the drawing of ratio_analog.
   * - P3
     - The macro with the routed logic had no LVS path, and the CI budget did not close once the rest was
       drawn.
     - Serious
     - dc takes one wake-up and its offset steps, with the sign of the held input drawn from the seed, and the
       pair of wake-ups with opposite inputs runs once a corner in the pd bench. settle keeps the cases that
       set its figures. The layout half is left to the drawing of the macro.
     - .ci/run prints the CPU minutes of make check (doc/budget.rst).
   * - D1
     - The drawn comparator carried about 7 fF on each latch node, against 1 fF in its schematic, and
       decided in 1.091 ns at slow_cold, over the 1 ns of comparator_decision.
     - Serious
     - The n row's latch drains rise into the gate channel, which frees room for a tail of 8 um; the latch
       PMOS are 0.7 um wide, the buffers clkinv_1, the drivers inv_2 and the SR latch nand2_4. The kit's
       standard-threshold pull-ups, which would have been faster, were ruled out by the power-down current.
     - comparator_decision at three corners in the CI run of 74772a1 (0.988 ns at slow_cold by
       ``signoff sim`` on commit 2722252).
   * - D2
     - The stage's decoder and phase lines dropped to their gates beside the core pins of one side, so pa
       coupled 0.782 fF to otap and 0.090 fF to otan. Its edge put charge on one summing node only: a
       -12.7 mV raw offset at typical without mismatch, and 2 LSB between the model and the transistors.
     - Serious
     - Every phase and decoder line of the slice has a twin at its mirror place, pab runs on the axis, and
       psb and pab cross the whole width. Every p/n pair's coupling to every such line agrees within 0.04 fF.
     - offset_after_zero, zero_code_input and model_agreement in the CI run of 74772a1 (raw offset +0.98 mV
       by the dc bench at typical on commit 62c4011).
   * - D3
     - With the summing switches in the core, the switches' junctions leak onto the OTA inputs, and at
       fast_hot the mdac bench's floating inputs drifted to 0.75 V, where the OTA has less gain: 0.53 %.
     - Moderate (bench)
     - The bench holds the inputs near vcmi through 1 Gohm, under 0.01 % of the loop's admittance at 10 kHz.
       In the converter the inputs are set every cycle. The model's block simulation of the same loop keeps
       its 1e12 ohm hold, since its noise deck shares it.
     - mdac_gain_error of signoff/ratio_core.toml in the CI run of 74772a1.
   * - D4
     - With the drawn cores' summing switches, the stability bench's operating point at typical, -40 C
       failed in KLU with every stepping method, and the fallback transient left cmfb without a value.
     - Moderate (bench)
     - The stability deck solves with the sparse solver.
     - not yet covered in CI: in the CI run of 74772a1 the bench was killed at four of its five runs, most
       likely by signoff's time-out under extra load. Run alone at typical on commit 42b8af1 it met every row
       (``signoff sim``, extracted core).
   * - D5
     - A one-sided parasitic on a comparator's input drain moves its trip point by some 18 mV, which no
       mismatch-free row saw while the trip bench's ramp spanned only +-12 mV.
     - Moderate
     - The trip bench ramps over +-24 mV, twice its limit. The planted fault drain_spine_full_height draws
       one drain's spine over the comparator's whole height; the comparator's offset row catches it and LVS
       still matches.
     - the fault of signoff/ratio_comparator.toml in the CI run of 74772a1 (+22.98 mV at typical against
       +4.98 mV, ``signoff sim`` on a copy of commit ddc7af6 with the patch applied).
   * - Z1
     - Zero sample came before vcmi, vbcm and taps settled: vcmi 141 mV low at slow_cold (dc, 1349ea5, extracted).
     - Serious
     - Stronger vcmi and vbp branches, t4 at vcm during init, a settling cycle.
     - zero_sample rows, CI run of 055e96d.
   * - O1
     - Datasheet claimed recovery from 0.7 V beyond full scale; only 0.7 V differential was run.
     - Minor
     - Claims narrowed. 1.2 V, 3 LSB off at slow_cold, is a limitation.
     - overrange_recovery, CI run of ac2eb04; convert on a copy of ac2eb04.

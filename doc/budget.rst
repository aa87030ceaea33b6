Simulation budget
=================

The whole of ``make check`` must finish within 190 CPU-minutes, counting every configuration, the extracted
core and every fault rerun, so that CI also fits its 120 minutes on a 2-core machine. ``.ci/run`` prints the
CPU minutes that ``make check`` used (user and system time of every finished child, the simulations included)
beside its wall time. Nearly all of it is transistor simulation, and most of that is the whole converter with
its logic under d_cosim.

Where the time goes
-------------------

The profile below comes from ngspice's ``rusage all`` after a 2.0 us run of the convert deck at typical
(schematic), taken from a ``signoff sim`` run folder and shortened by hand: power-down, wake-up, zero conversion
and the first codes, with the harness and step settings of the first build. A ``perf`` sample of a 1.2 us run
of the same deck gave the split between ngspice, the math library and the logic.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - MOSFETs (analog part, harness buffers)
     - 2143 (1663, 480)
   * - accepted and rejected time points
     - 3889 and 774
   * - Newton iterations
     - 23862, 6.1 an accepted point
   * - analysis time
     - 201.8 s
   * - device loading
     - 159.4 s (79 %)
   * - matrix factor and solve (KLU)
     - 20.1 s and 5.6 s (13 %)
   * - netlist expansion and parsing, each run
     - 11.9 s
   * - points held at the default step limit (tstep, 1 ns)
     - 1728 of 3889, covering 1.73 of the 2.0 us
   * - Icarus and the d_cosim bridges (perf)
     - under 0.1 % of samples

Every rejection was a truncation-error rejection: with itl4 raised from 10 to 40 the counts of iterations,
accepted and rejected points stayed the same to the unit. Gear integration took 80 % longer than the
trapezoidal rule. After the cuts below, 78 % of the remaining time points fall in the first 5 ns after a clock
edge, where the phases, strobes, comparators and digital cells switch, so the rest of the cost follows from the
number of clock edges simulated and the number of devices.

Cuts
----

.. list-table::
   :header-rows: 1

   * - change
     - effect
   * - ratio_logic buffers only the outputs that the analog part sees (sleep, init, run, zero, zero_hold) and
       the clock, whose buffer delay sets when those outputs switch; every other pin is a 5 fF load
     - 2143 to 1735 MOSFETs
   * - tmax 5 ns on the whole-circuit transients (convert, dc, pd); tolerances stay at ngspice's defaults
     - about 20 % fewer iterations; 10 ns gained only 4 % more
   * - settle simulates ota12 with stages 1 and 2, stage 3's input network, the bias, ladder and clock, and the
       loads that the other stages put on the shared bias lines, phases and strobes
     - 12.3 to 9.3 CPU-minutes a run at slow_cold, -40 C

With both whole-circuit cuts the 2.0 us profile deck took 149.8 s of analysis instead of 201.8 s, with 19288
iterations instead of 23862 (before the clock buffer was kept).

The settle bench keeps reltol 1e-4 and its step of 0.5 ns. A limit of 2 ns saved another third of its time but
moved the 20 MS/s error by 0.2 mV, so it was not kept.

Run times
---------

CPU minutes of one run, from ``signoff sim signoff/ratio_pipe.toml BENCH --corner CORNER --samples 0`` on the
schematics, on this machine's 8 cores with four to seven other simulations running, so each figure can vary by
some 15 %. The first build is commit 7126129 run the same way. The last four benches did not change, and their
figures are from the CI run of commit 2328996 with eight simulations side by side.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in make check
     - first build
     - now, typical
     - now, slowest corner
     - estimated total now
   * - convert
     - 3
     - 19.0 (slow_cold)
     - 11.6
     - 13.6 (slow_cold)
     - 37
   * - dc
     - 13 (11 at typical)
     - 8.0, 9.5 (slow_cold)
     - 5.7
     - 6.1 (slow_cold)
     - 76
   * - settle
     - 2
     - 12.3 (-40 C)
     - 
     - 9.3 (slow_cold, -40 C), 8.6 at 85 C
     - 18
   * - pd
     - 3
     - 1.1
     - 0.7
     - 
     - 3
   * - stability
     - 3, and 3 for the planted fault
     - 0.7
     - 
     - 0.7
     - 4
   * - startup
     - 3
     - 0.7
     - 
     - 0.7
     - 2
   * - comparator
     - 3
     - 1.3
     - 
     - 1.8 (slow_cold)
     - 5
   * - clock
     - 3
     - 1.9
     - 
     - 2.2 (fast_hot)
     - 6

With pytest and the RTL build, ``make check`` came to about 150 CPU-minutes on this basis, against about 200
for the first build measured the same way (the CI run of the first build, with eight simulations side by side,
counted about 235). The whole-circuit benches held over three quarters of it, and dc's eleven runs at typical
alone over 40 %. That left about 40 CPU-minutes under the 190 for what was still to be built: the extracted
ratio_core in every bench that includes it and its own configuration, the comparator offset bench over ten
seeds, and the reruns of the remaining planted faults. A planted fault on the settling row alone would rerun
settle twice, about 18.

Figures against the first build
-------------------------------

Each changed bench was compared with commit 7126129 at one corner, both run as above on the schematics.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - first build
     - now
   * - convert, typical
     - 6.93 bit, 0.86 mW (CI run of commit 2328996)
     - 6.9286 bit, 0.86227 mW, run before the clock buffer was kept
   * - convert, slow_cold
     - 6.5136 bit, 0.48993 mW, zero code 62
     - 6.4170 bit, 0.48945 mW, zero code 62; 2 of 70 codes differ by 1 LSB
   * - dc, typical
     - wake 1.0452 and 1.0752 us, zero code 64, offset 0 LSB, 0.47009 mA
     - the same figures, 0.47054 mA; the same codes at all 43 samples in a run before the clock buffer was kept
   * - dc, slow_cold
     - wake 1.6 and 2.1745 us, zero codes 62 and 66, offset 1.875 and 2.125 LSB, 0.29502 mA
     - the same figures, 1 of 43 codes differs, 0.29493 mA
   * - pd, typical
     - 0.0067981 uA
     - 0.0067075 uA, run before the clock buffer was kept
   * - settle, slow_cold, -40 C
     - 0.0663, 0.0698, 0.0169, 0.0152 mV; 12.933 and 13.162 mV at 20 MS/s
     - 0.0518, 0.0551, 0.0283, 0.0255 mV; 13.377 and 13.354 mV at 20 MS/s
   * - settle, slow_cold, 85 C
     - 0.026 mV (CI run of commit 2328996)
     - 0.0192 to 0.0278 mV; 5.046 to 5.067 mV at 20 MS/s

At the whole-converter benches' default tolerances (reltol 1e-3) a sampled node is resolved to about 1 mV,
some 0.1 LSB, so a sample that lands that close to a decision level can come out one LSB apart whenever the
time steps change. At slow_cold the harness change alone changed one code of the sine record, and with the step
limit as well two others changed instead, each by one LSB. The 64-sample ENOB moves by about 0.1 bit for each
such code. The settle residue is resolved to about 0.05 mV at reltol 1e-4. The 20 MS/s error is read 23.5 ns
into a phase, where the residue still moves by 2.6 mV/ns, and a step limit of 2 ns alone moved it by 0.2 mV, so
the 0.19 and 0.44 mV between the two builds are near its resolution. The pd figure is an average of
displacement currents whose spikes are a thousand times larger, and it moved by 1.3 % with the harness change
alone.

Current use
-----------

In the CI run of commit abc1211, with the extracted core in every bench that includes it, its own
configuration, the comparator offset bench over ten seeds, the model and its block simulations (in the model
bench and again in convert's post script), the logic bench, the OpenROAD flow and all four planted faults,
``make check`` took 1665 s and 135.0 CPU-minutes. The block simulations of the model take about 40 CPU-seconds a
corner, the model bench about 35 s of wall time a corner, and the flow about 2 minutes of wall time on two
threads (about 4 CPU-minutes). The README lists each bench's share.

A second CI run, of commit 8c5e190, whose benches are those of abc1211, gave every figure the same but took
1898 s and 171.9 CPU-minutes. Each run was 20 to 35 % slower (dc 83.6 minutes in all against 62.4, settle 19.8
against 14.2), with no other work of the project beside it, so the CPU time of the same work varies by
about a quarter from run to run here. At the top of that spread ``make check`` keeps about 18 CPU-minutes of the
190.

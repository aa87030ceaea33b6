Simulation budget
=================

The whole of ``make check`` must finish within 140 CPU-minutes as ``.ci/run`` prints it on this machine, counting
every configuration, the extracted core and every fault rerun, so that CI also fits its 120 minutes on a slower
2-core machine, where the same work has measured half again as long. The budget was 190 CPU-minutes until the
third review, which measured 254 on another machine. ``.ci/run`` prints the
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

Cuts for the 140 CPU-minute budget
----------------------------------

The dc bench held nearly half of the time, in thirteen runs of two wake-ups each. It now takes one wake-up and
the offset steps. The sign of the input held through the wake-up is drawn from each run's seed (a gaussian
trrandom draw, which gave both signs about equally over the first ten seeds where the uniform draw gave eight
positive), and the pair of wake-ups with opposite inputs, with the 30 ns pd pulse, moved into the pd bench, which
runs once a corner. The offset steps start in the sample after the zero sample and cover one LSB in quarter-LSB
steps instead of two, which keeps the offset's resolution at an eighth of an LSB. The dc deck went from 4.3 us
to 1.75 us of simulated time. The settle bench keeps the three cases that set its figures, and the kickback
bench of the third review runs outside CI (make kickback).

Each cut was compared with the bench before it on the same circuits, by ``signoff sim signoff/ratio_pipe.toml
BENCH --corner CORNER --samples 0`` with the extracted ratio_core. CPU minutes are those of the run, taken with
eight to fourteen other simulations on the machine, so they are inflated against a CI run and serve only to
compare the two sides of a row.

.. list-table::
   :header-rows: 1

   * - cut
     - before
     - after
   * - dc, one wake-up (commit 009ec65's circuits, typical)
     - zero codes 64 and 64, wake-up 1.0452 and 1.0752 us, offset 0 LSB, raw offset 0 mV, avdd 0.40691 mA
     - held input +0.3 V, zero code 64, wake-up 1.0752 us, offset 0 LSB, raw offset 0 mV, avdd 0.40686 mA
   * - dc, offset steps over one LSB (circuits with the common-mode and strobe changes, typical)
     - zero code 64, wake-up 1.0752 us, offset 0 LSB, raw offset 0 mV, avdd 0.4686 mA; 5.1 CPU-minutes
     - zero code 64, wake-up 1.0752 us, offset 0.125 LSB, raw offset 0.98 mV, avdd 0.4681 mA; 4.1 CPU-minutes
   * - settle, three of six cases (commit 009ec65's circuits, slow_cold, -40 C)
     - 0.1641 and 0.1469 mV (full-scale fall and rise), 0.0317 and 0.0306 mV (threshold steps), 23.595 and
       23.589 mV at 20 MS/s
     - 0.1624 mV (fall), 0.0314 mV (threshold step), 23.736 mV at 20 MS/s
   * - the same, 85 C
     - 0.0139 and 0.0130 mV, 0.0367 and 0.0356 mV, 12.525 and 12.391 mV at 20 MS/s
     - 0.0076 mV, 0.0369 mV, 12.540 mV at 20 MS/s
   * - pd, a burst before the power-down and a second wake-up (fast_hot)
     - 0.027 uA over 0.5 to 1.5 us of a bench that starts in power-down (CI run of abc1211)
     - 0.0314 uA over 0.5 us from 0.5 us after power-down; wake-ups 1.0452 us, zero codes 64 and 64

The settle figures moved by at most 0.14 mV at 20 MS/s and 0.006 mV at 10 MS/s. The cases that were dropped
gave figures up to 11 % below those that were kept. The 20 MS/s figure is read where the residue still moves by
about 2.6 mV/ns and depends on the cycles before it.

The CI run of commit 879393b, with every cut above and the new benches of the third review (the residue_cm bench,
the loaded clock bench, the comparator offset bench on the closed-loop OTAs and the model's longer block
simulations), took 2538 s and 243.8 CPU-minutes. The budget of 140 is not met, and further cuts are open. The
largest shares were the three convert runs (about 20 to 24 CPU-minutes each, against 13 in the run of abc1211),
the thirteen dc runs, the thirteen comparator offset runs (about 1.7 CPU-minutes each) and the three pd runs.
Why a convert run cost half again as much as in the run of abc1211 was not traced, and no bench of that commit
was rerun on the same day to tell the machine from the circuit.

Comparator offset bench
-----------------------

A run of the comparator offset bench spends its time in two places. The three clock cycles before the held
phase, which the residues' common mode needs (doc/failures.rst), take about 4400 Newton iterations, and each
strobe of the search takes about 600: some 360 while the comparators regenerate and latch, 200 while they reset
and the next step of the search starts, and 45 while the residue settles. These counts come from ngspice's
``rusage`` in a run of the deck at slow_cold with 45 ns between strobes. With both OTA loops the circuit has 4651
equations and an iteration costs 5 to 7 ms of CPU time on this machine, so the warm-up alone takes about 0.4
CPU-minutes and each strobe about 3.5 CPU-seconds. A run therefore cannot come much below 1.5 CPU-minutes
without measuring less: 21 strobes are the fewest that resolve the three flash thresholds to 2.6 mV on one
residue, and the warm-up cannot be shortened (two cycles moved ota12's common mode by 2.5 mV). Stopping ngspice at
every strobe costs nothing: with the steps of the search left out, a run at typical took 14217 iterations both
with the stops and as one transient, against 15846 with the steps.

Each change below was measured on the extracted ratio_core with the other blocks from their schematics, with
no mismatch, either by ``signoff sim signoff/ratio_pipe.toml comparator_offset --corner CORNER --samples 0`` or
by ngspice on the deck of such a run folder with ``rusage all`` added. Iterations and accepted time points are
at typical unless a corner is named. CPU seconds are those of the ngspice process, taken with eight to ten other
simulations on the machine's 8 cores, so they vary by some 15 % from run to run.

.. list-table::
   :header-rows: 1

   * - change
     - iterations, time points
     - CPU seconds
     - figures
   * - the bench of commit 564ff53: 24 strobes 38 ns apart, one step for each comparator of an OTA in turn,
       odd strobe in every phi1, step limit 2 ns, 15 saved vectors
     - 18357, 3555
     - 117 and 129; 106 by ``signoff sim``
     - reference; at slow_cold ota12's residue still moved 2.5 mV before a strobe
   * - one comparator after the other on each OTA, nine steps a stage comparator and seven a flash comparator
       (21 strobes), odd strobe held after its first decision, step limit 5 ns, 13 saved vectors, 30 ns
       between strobes
     - 15617, 2924
     - 108
     - within 1 mV of the reference at typical, but at slow_cold the residue moved 5.6 mV before a strobe
   * - 45 ns between strobes (slow_cold)
     - 17223, 3101
     - 126
     - the residue moves at most 0.29 mV before a strobe at slow_cold
   * - 55 ns between strobes, the bench as it stands
     - 15846, 3029
     - 110; 117 by ``signoff sim``, beside 129 for the reference deck run at the same time
     - at most 0.036 mV before a strobe at slow_cold
   * - odd strobe in every phi1 again, against the bench as it stands
     - 16267, 3105; 17880, 3227 at slow_cold
     - 107; 116 at slow_cold
     - every figure within 0.011 mV at both corners
   * - two clock cycles before the held phase in place of three (slow_cold, 45 ns between strobes)
     - 15991, 2838
     - 117
     - ota12's common mode 2.5 mV lower and both stage offsets 3.2 mV larger, not kept
   * - ``.options bypass=1`` (30 ns between strobes)
     - 15494, 2914
     - 95 against 108
     - the +125 mV flash threshold moved 2.5 mV and xcmph 0.66 mV, not kept
   * - Gear integration
     - 21371, 4193
     - 149
     - not kept
   * - one OTA loop: the flash on ota12's outputs in place of stage 3's input network (13.8 fF of comparator
       gates and 5 fF of wire against 18 fF a side), with stage 5, ota5 and its dummy array left out
       (3312 equations), 21 strobes
     - 15622, 2987
     - 79
     - not kept, see below

One loop makes a strobe about 0.7 times as costly, but its five comparators would share one residue and need
39 strobes. Even if the flash's inner comparators started from what the stage comparators on the same taps had
found, which by estimate leaves about 31, a run would cost about as much as with two loops. The flash would
also see ota12's common mode and load instead of ota5's, and the two common modes differ by about 3 mV at
typical.

The bench as it stands costs 0.88 to 0.91 times the bench of commit 564ff53 run beside it. In two such pairs
at typical, ``signoff sim`` took 117 and 134 CPU-seconds against 129 and 152 for ngspice alone on the older
deck, and the three corners together took 316 CPU-seconds by ``signoff sim ... --corner
typical,slow_cold,fast_hot --samples 0 -j 2``, or 1.75 CPU-minutes a run. In ``make check`` the bench runs for
ten seeds at typical only, since its rows ask for seeds and no row asks for its corners: 10 runs, about 20
CPU-minutes in the CI run of 879393b.

Where the CI run of 879393b spent its time
-----------------------------------------

Each simulation of ``make check`` runs on one thread, so the time from a run folder's deck to its log is its CPU
time to within the post script. The table gives those spans from the run folders of that CI run, summed over the
runs of each bench. Single runs at typical of commit a352207, repeated on the same machine with three to four
other simulations beside them (convert 24.0, dc 3.8, pd 7.0 and clock 6.6 CPU-minutes by ``/usr/bin/time`` around
``signoff sim``) agree with them, so the machine's load did not inflate that run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes in all
   * - convert, with the model's block simulations in its post script
     - 3
     - 76
   * - dc
     - 13
     - 47
   * - pd
     - 3
     - 21
   * - clock
     - 3
     - 21
   * - comparator_offset
     - 10
     - 20
   * - settle
     - 2
     - 17
   * - stability
     - 5
     - 8
   * - comparator, residue_cm, model
     - 3 each
     - 6, 5 and 5
   * - the flow, the planted faults' reruns, startup, ratio_core's configuration, pytest
     -
     - about 25

A convert run of commit abc1211, repeated the same way, took 19.1 CPU-minutes against 24.0 now, so the rise is
in the circuit and the post script, not the machine: the post's block simulations grew from about 40 to about 90
CPU-seconds a corner, and the deck is 0.1 us longer.

The whole converter costs about 0.1 CPU-seconds an accepted time point: 8994 equations, about 5.8 Newton
iterations a point and about 10 ms an iteration, of which device evaluation is 80 % (schematic blocks with the
extracted core, commit a352207; ngspice's ``rusage`` over the first 1.0 us of the dc deck at typical). Of the 160
points of a 100 ns cycle, 140 fall in the 6 ns after the two clock edges, where the phases, strobes, comparators
and logic switch one after the other, so the cost follows from the clock cycles simulated and the number of
devices (1640 MOSFETs, of which ratio_clock holds 361 and the five stages 850).

The clock bench's gate sweep
----------------------------

The clock bench sweeps the gate of a top-plate switch and of a comparator tail in a dc analysis before its
transient. In ngspice's HSPICE-compatibility mode, which signoff sets for this kit, every point of that sweep
starts over, and the whole bench circuit was solved at each point: at typical every point went through gmin
stepping, which took 4.7 of the run's 6.6 CPU-minutes. A first change hung the converter's gates on a source of
their own during the sweep (through 1 ohm, with two ``alter`` commands swapping 1 ohm and 1 Gohm resistors), which
removed the gmin stepping at typical (3.5 CPU-minutes a run) but not at the other corners: in the CI run of commit
bfffcf5 the sweep still took 6.7 of 9.6 CPU-minutes at slow_cold and 3.2 of 5.6 at fast_hot, since from cold the
bias and the clock block each need gmin stepping there. The devices under test now have a supply of their own, and
their vcmi end comes from a source. An operating point of the whole bench sets that source to the bias's vcmi,
then the bias, the clock block and the gates lose their supplies for the sweep, and get them back before the
transient, whose circuit is otherwise the one before. The sweep then takes under 40 CPU-seconds at slow_cold, and
the whole run 2.6 CPU-minutes. At typical the unpowered circuit still sends every point through gmin stepping, but
the sweep takes 1.6 CPU-minutes instead of 4.7, and the run 4.0. Shunt resistors on every node (``option rshunt``)
removed it in an 11-point trial sweep, but by estimate 1 Gohm from the switch's far end draws about as much
current as the level that the sweep looks for, so they are not used.

.. list-table::
   :header-rows: 1

   * - clock
     - before
     - after
   * - slow_cold (CI run of bfffcf5 against ``signoff sim ... clock --corner slow_cold --samples 0``)
     - CPU 9.6 min; strobe_margin 0.9631 ns, decision_window 3.7426 ns, input_hold 1.1283 ns, gap 2.1826 ns,
       nmos_off 1.4201 V, pmos_off 0.4336 V, tail_on 0.6591 V, vcmi 0.9250 V, power 0.0446058 mW
     - CPU 2.6 min; the same to the last digit printed, but decision_window 3.7425 ns, gap 2.1825 ns and
       power 0.0446072 mW
   * - typical (commit a352207 against the same command)
     - CPU 6.6 min; strobe_margin 0.5359 ns, decision_window 2.3079 ns, input_hold 0.7426 ns, gap 1.3665 ns,
       nmos_off 1.4676 V, pmos_off 0.7154 V, tail_on 0.5682 V, vcmi 0.9908 V, power 0.0592103 mW
     - CPU 4.0 min; the same, but decision_window 2.2916 ns, input_hold 0.7306 ns, gap 1.3669 ns and power
       0.0592108 mW

The transient's figures moved by up to 16 ps, a sixth of its 0.1 ns step, from the different operating point it
starts from; the levels and the strobe margins did not move. Both sides are schematic runs, since the clock bench
includes no drawn block. A step limit of 1 ns on the transient (commit a352207, typical) had saved 13 % of the run
and was not kept.

What is left
------------

The CI run of commit b90925e, with both cuts of the clock bench and the flash's input capacitors, took 2383 s and
231.1 CPU-minutes, and both configurations signed off. Its clock runs took 14.1 CPU-minutes in all against 18.8 in
the CI run of bfffcf5 and about 21 before: on a machine running eight simulations the unpowered sweep still took
2.5 CPU-minutes at typical and 2.4 at fast_hot, with gmin stepping at every point, and 1.0 at slow_cold. The
budget of 140 stays out of reach with the benches that the specification and the third review ask for. The three
convert runs, thirteen dc runs and ten comparator offset runs alone take about 138 (69.3, 53.3 and 15.7 in that
run): the rows fix their number (the sine at every corner, the offset over ten seeds, the wake-up at every
corner), and the deck of each is close to the fewest clock cycles that its figures need. Device bypass (``.options
bypass=1``) cut the time of the first 1.0 us of the dc deck at typical (commit a352207, extracted core, ngspice
run on the deck of a signoff run folder) by 28 % with the same time points, but moved the OTA outputs' common mode
by up to 2.6 mV and a flash threshold of the offset bench by 2.5 mV, so it trades accuracy for time and is not
used. The whole-converter decks already run ngspice's default tolerances, which a looser reltol had shown to be
needed (a flop of the clock block was corrupted in some seeds at 2e-3).

Three attempts are recorded: the cuts of dc, settle, pd and the kickback bench (above), the clock bench's gate
sweep, and the profile of the whole-converter decks, with bypass and longer step limits measured and not kept.
The budget is on signoff/pending with its figure from the last CI run.


Drawn slices
------------

The CI run of commit 74772a1 is the first with the core's summing switches, the drawn stage slices, flash and
comparators extracted in every bench, and with the four drawn cells' own configurations in ``make check``. It
printed 5815 s and 404.1 CPU-minutes, but a ``make ramp`` (stopped partway) and ``make crossings`` ran beside it
at the lowest priority, so neither figure measures the extracted slices alone. Spans from its run folders, which
count waiting for a core as well, give 30.3 minutes for the comparator configuration's three trip runs, 15.2 for
the stage's and 6.2 for the flash's, and the comparator's planted fault reruns its three trip runs. Alone, the
same trip run at typical took about 2 minutes (``signoff sim`` on commit 369eda3). In the same run the stability
bench was killed at three of its four corners, so the cost of its sparse solver is not measured either. The
budget stays on signoff/pending.

After that run the stability bench ran alone at typical on commit 42b8af1 (``signoff sim``, quiet machine). It
met every row and took 8.5 minutes of wall time and 23.2 CPU-minutes for its three temperatures, against 8.6
CPU-minutes for all its runs in the CI run of b90925e. The sparse solver that its -40 C operating point needs is
most of that, and a cure in KLU would save about 60 CPU-minutes a CI run.

The zero sample's rows
----------------------

The rows on the zero sample added ten dc runs at slow_cold, and the settling cycle between init and the zero
sample lengthened the dc deck to 1.85 us and the convert deck to 8.4 us. The CI run of commit 055e96d, with no other
simulation on the machine, took 4740 s and 483.3 CPU-minutes. Spans from its run folders give 129.6 minutes for the 23
dc runs (about 60 of them the slow_cold seeds), 90.1 for convert, 71.9 for stability with its sparse solver, 25.6
for pd and 22.8 for comparator_offset, and the four drawn cells' configurations about 35. On two cores with
perfect packing that is at least 242 minutes of wall time, past the 120-minute limit, so CI does not fit a 2-core
machine. The budget of 140 stays on signoff/pending.


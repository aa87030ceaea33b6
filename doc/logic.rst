Conversion control logic
========================

The conversion control is one synthesisable SystemVerilog module, ``ratio_ctrl``
in ``rtl/ratio_ctrl.sv``. It sequences power-down and wake-up, takes the zero
conversion, assembles the code from the raw comparator bits and subtracts the
offset measured by the zero conversion. It is clocked by ``clk_logic`` from the
clock block, which is never gated.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``clk``
     - in
     - ``clk_logic``; both edges are used
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``pd``
     - in
     - power-down pin, high is off
   * - ``wake_cycles[3:0]``
     - in
     - cycles of ``init`` after ``sleep`` falls (3 at 10 MS/s); 0 acts as 1
   * - ``d1h d1l`` ... ``d5h d5l``
     - in
     - stage comparators, ``h`` above +125 mV and ``l`` above -125 mV
   * - ``f1 f2 f3``
     - in
     - flash comparators at -375, -125 and +125 mV
   * - ``code[6:0]``
     - out
     - corrected code
   * - ``valid``
     - out
     - high while ``code`` holds a corrected conversion
   * - ``sleep``
     - out
     - bias and ladder off
   * - ``init``
     - out
     - OTA outputs at vcm and common-mode feedback set
   * - ``run``
     - out
     - enables the phases in the clock block
   * - ``zero``
     - out
     - zero switch closed, input switches open
   * - ``zero_hold``
     - out
     - stage 1 DAC holds Cs at vcm
   * - ``zero_code[6:0]``
     - out
     - raw code of the last zero conversion

Every output but ``zero_hold`` is a register, and every register is reset by
``rst_n``. Reset leaves ``code`` at 0 and ``zero_code`` at 64. Code, ``valid``,
``sleep``, ``init``, ``run`` and ``zero`` change on the rising edge of ``clk``.
``zero_hold`` is the OR of ``zero`` and a copy of it taken on the falling edge,
so it rises on a rising edge and falls on a falling edge without a glitch.

Sequence
--------

Cycle k starts at rising edge k, and the clock block makes phi1 while ``clk``
is high, so stage 1 samples in the first half of each cycle. The ``pd`` pin
reaches the logic only through a two-flop synchroniser that ``pd`` sets
asynchronously, so a pulse of any width restarts the whole wake-up. The first
rising edge that sees the synchroniser set drops ``run`` and ``valid`` and
raises ``init``. ``sleep`` rises one cycle later, after the clock block has
stopped the switch phases. While ``rst_n`` is low all outputs are in this
power-down state at once.

The synchroniser releases on the second rising edge after ``pd`` falls, and the
third rising edge drops ``sleep`` and raises ``run`` together. ``init`` stays
high for ``wake_cycles`` cycles while bias, ladder and common-mode feedback
settle. One cycle of normal operation follows, because the init switches leave
every OTA's output common mode a step off when they open, and the refresh
takes most of it off in one cycle (see the design failures). The next cycle k is the zero
sample. ``zero`` and ``zero_hold`` rise at rising edge k. ``zero`` stays high until rising edge k+1,
so it covers phi1 of cycle k and opens half a period after phi1e has frozen the
sample. The phases lag ``clk`` by up to 5 ns at the slow corner, so phi2 of cycle
k ends after rising edge k+1. ``zero_hold`` therefore stays high until the
falling edge of cycle k+1, and stage 1 amplifies with Cs held at vcm over the
whole of phi2. The zero code is registered at rising
edge k+4, and ``valid`` rises with the first corrected code at rising edge k+5.
With ``wake_cycles`` = 3 and a 10 MHz clock, ``valid`` rises between 1.1 and
1.2 us after ``pd`` falls.

Code and offset
---------------

Each stage gives d = h + l - 1, and b is the number of flash comparators that
fired. The raw code is 64 + 32 d1 + 16 d2 + 8 d3 + 4 d4 + 2 d5 + (b - 2), from
0 to 127. For the zero sample the logic takes d1 = 0, because stage 1's
comparators still see the live input. The raw code of the zero sample is kept
as z in ``zero_code``, and every later code is clip(code - (z - 64), 0, 127).

Capture timing
--------------

Each comparator group is captured half a period after it latches, and short
shift registers align the groups. Stage 1 latches at the end of phi1 (near the
falling edge), stage 2 at the end of phi2 (near the rising edge), and so on
down the pipeline.

.. list-table::
   :header-rows: 1

   * - Bits of the sample taken in phi1 of cycle k
     - Latched near
     - Captured on
   * - stage 1
     - falling edge k
     - rising edge k+1
   * - stage 2
     - rising edge k+1
     - falling edge k+1
   * - stage 3
     - falling edge k+1
     - rising edge k+2
   * - stage 4
     - rising edge k+2
     - falling edge k+2
   * - stage 5
     - falling edge k+2
     - rising edge k+3
   * - flash
     - rising edge k+3
     - falling edge k+3
   * - code
     -
     - rising edge k+4

Verification
------------

The logic bench, ``benches/logic/run.sh``, runs ``ratio_ctrl`` in Icarus in the
testbench ``benches/logic/ratio_logic_tb.sv``, which is built twice. In the
first build the raw bits come from ``ratio_analog_model`` on the ideal
parameter set ``tests/cases/model_ideal.params`` (high gain, instant settling,
exact taps and capacitors, no offset and no noise). In the second the
testbench computes the bits itself from the same pipeline arithmetic, adds an
input-referred offset that changes at every power-down (0.1 to 20.3 LSB of
either sign), and moves each group's bits around its edges. Every valid code
is checked against the ideal transfer clip(floor(vin / LSB + 64.5), 0, 127),
less the ideal code of the last zero sample plus 64, and ``zero_code`` against
that zero sample.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Checked
   * - reset
     - ``rst_n`` low from time 0 with ``pd`` high, released after 3.3 cycles
     - no output unknown at any clock edge or output change from the end of
       reset on (``unknown_outputs``), power-down outputs after reset
   * - burst
     - 400 samples after the first wake-up, inputs spread over +-0.55 V
     - every code, latency of four cycles from the sample to its code
   * - raw bits near the edges
     - bench-driven bits settle 48 ns before to 49 ns after their latch edge
       (-48, -2, 0, 0.5, 3, 10, 30, 45 and 49 ns), unknown for 1 ns before;
       the model at ``comparator_delay`` of 0.1, 1, 5, 20, 35 and 45 ns with
       ``sample_delay`` of 2 ns
     - every code; the legal window runs from just after a group's previous
       capture edge to just before its own, 50 ns either side of its latch edge
   * - bits outside the window
     - bench-driven bits settling 1 ns after their own capture edge, and the
       model at ``comparator_delay`` of 49 ns
     - the run must fail, otherwise the bench counts a failure
   * - ``pd`` pulses
     - 20, 30 and 200 ns, starting 7 to 93 ns after a rising edge, 18 during
       bursts and 21 during wake-ups (synchroniser release, first and last
       ``init`` cycle, settling cycle, zero sample, the zero sample in the
       pipeline, the cycle before ``valid``)
     - ``run`` and ``valid`` fall at the next rising edge and ``sleep`` one
       cycle later, the wake-up restarts at the third rising edge after ``pd``
       falls, and ``valid`` returns only after a new zero sample
   * - ``wake_cycles``
     - 3 and 6, and 0 and 1 on the overrange bursts
     - ``init`` lasts exactly ``wake_cycles`` cycles (one for 0 and 1), one
       cycle with ``run`` high and ``init`` and ``zero`` low follows, then the
       zero sample, and ``valid`` rises five cycles after it
   * - overrange
     - +-0.51 V and +-0.7 V, with an offset of 0.4 LSB
     - codes clip at 0 and 127, at least 20 of each
   * - output edges
     - every case
     - every output moves on a rising edge, and ``zero_hold`` falls on a
       falling edge

A monitor runs beside the cases and accepts ``valid`` only after ``init`` of
exactly ``wake_cycles`` cycles, one settling cycle and a zero sample, all since
the last ``pd`` pulse, however short. The model has no offset on the ideal set, and its bits
always settle after their latch edge, so a stale zero code and bits that settle
ahead of the rising edge are seen in the bench-driven build alone.

The testbench steps the differential input 5 ns after each rising edge and
moves the common mode by 1 mV a nanosecond later, so the input is flat at the
hold instant. The first model carried the last segment of its input forward in
time and took a step held after it at the wrong value (see the design
failures). The model now reads stage 1's held value from its input history
once the input beyond the hold instant is known, and the common-mode move is
kept in the testbench.

The script compiles into ``$SIGNOFF_DIR`` (``build/logic`` outside signoff),
prints one line per run and then the totals ``codes_checked``,
``unknown_outputs`` and ``failures`` (which include the unknown outputs). It
exits non-zero when the model or the parameter file is missing, when a
parameter is missing or repeated or a line is not ``name = number``, and on any
compile or run error. ``tests/test_logic.py`` checks those exits.

Co-simulation
-------------

In the transistor benches the logic runs in ngspice through d_cosim and Icarus.
The wrapper ``ratio_ctrl_cosim`` in ``rtl/ratio_ctrl_cosim.sv`` has one input
vector and one output vector, and its first bit is the first node of the
bridge list. It is compiled with::

   iverilog -g2012 -s ratio_ctrl_cosim -o build/ratio_ctrl.vvp rtl/ratio_ctrl_cosim.sv rtl/ratio_ctrl.sv

The subcircuit ``ratio_logic`` in ``benches/ratio_logic.inc`` keeps a
sky130_fd_sc_hd__buf_2 on dvdd in front of the clock bridge, whose delay sets
when the control outputs switch against the phases. Every other input pin is
loaded with 5 fF (a flop input and its wire) and read by its bridge directly.
A buf_2 follows the bridge only on the outputs that the analog part sees
(sleep, init, run, zero and zero_hold). The codes, valid and the zero code are
read at their bridges, because no circuit listens to them and each buffer
costs twelve transistors in every whole-circuit simulation. The input bridges switch at dvdd/2, and the d_cosim
model delay of 300 ps stands in for the clock tree and clock-to-output delay
of the placed logic. ``tests/cases/logic_cosim.sp`` runs the wake-up through this
subcircuit with fixed raw bits.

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
settle. The next cycle k is the zero sample. ``init`` falls and ``zero`` and
``zero_hold`` rise at rising edge k. ``zero`` stays high until rising edge k+1,
so it covers phi1 of cycle k and opens half a period after phi1e has frozen the
sample. The phases lag ``clk`` by up to 5 ns at the slow corner, so phi2 of cycle
k ends after rising edge k+1. ``zero_hold`` therefore stays high until the
falling edge of cycle k+1, and stage 1 amplifies with Cs held at vcm over the
whole of phi2. The zero code is registered at rising
edge k+4, and ``valid`` rises with the first corrected code at rising edge k+5.
With ``wake_cycles`` = 3 and a 10 MHz clock, ``valid`` rises between 1.0 and
1.1 us after ``pd`` falls.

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

``tests/logic/run.sh`` compiles and runs the Icarus testbench
``tests/logic/ratio_ctrl_tb.sv``. The testbench models the pipeline stage by
stage, makes each raw bit unknown around its latch edge and settles it between
2 ns before and 30 ns after that edge, and checks every valid code against the
ideal quantiser with the offset removed. It also checks the wake-up sequence
at ``wake_cycles`` of 0, 1, 3 and 6, the zero sample with +0.3 V and -0.3 V at
the input, short ``pd`` pulses during conversion and during ``init``,
clipping at both ends, the edge on which each output moves, and unknown
outputs from reset on. It prints ``failures`` and ``unknown_outputs`` and
exits non-zero on any failure.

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

Offset after the zero conversion
================================

Each wake-up ends with a zero conversion. Stage 1's capacitors sample vcm through the zero switches while the
input switches are open, stage 1's decoder holds Cs at vcm, and the logic takes d1 = 0, so the raw code z of
that sample is 64 plus the converter's input-referred offset, rounded by the mid-tread transfer. Every later
code is clip(code - (z - 64), 0, 127), which leaves at most half an LSB of offset plus whatever makes the zero
sample differ from a normal conversion of a zero input.

The dc bench holds +0.3 V at the input through its first wake-up and -0.3 V through its second, then steps the
input in quarter-LSB steps over two LSB around zero. The table gives what it printed in the CI run of commit
9984030 (extracted ratio_core, the other blocks from their schematics), for both wake-ups of each run.

.. list-table::
   :header-rows: 1

   * - run
     - zero code, +0.3 V and -0.3 V held
     - raw offset (mV)
     - offset after subtraction (LSB)
   * - typical
     - 64, 64
     - 0.0
     - 0.000
   * - slow_cold
     - 64, 64
     - 0.0
     - 0.000
   * - fast_hot
     - 64, 64
     - -2.0
     - 0.250
   * - seed 1
     - 65, 65
     - 8.8
     - 0.125
   * - seed 2
     - 65, 65
     - 4.9
     - 0.375
   * - seed 3
     - 64, 64
     - 3.9
     - 0.500
   * - seed 4
     - 64, 64
     - 1.0
     - 0.125
   * - seed 5
     - 65, 65
     - 7.8
     - 0.000
   * - seed 6
     - 66, 66
     - 15.6
     - 0.000
   * - seed 7
     - 64, 64
     - -2.9
     - 0.375
   * - seed 8
     - 64, 64
     - -2.9
     - 0.375
   * - seed 9
     - 62, 62
     - -18.6
     - 0.375
   * - seed 10
     - 66, 66
     - 12.7
     - 0.375

The zero code is the same for both held inputs in every run, so the zero sample no longer depends on the
input. No residual exceeds half an LSB, the rounding of the transfer itself. The residual is measured from
the eight quarter-LSB steps, which resolve an eighth of an LSB, so 0.5 LSB in seed 3 does not show a difference
between the zero sample and a normal conversion. A search for such a difference (the zero-switch path against
the input switches, their charge injection, the source impedance) was therefore not made.

Offset after the zero conversion
================================

Each wake-up ends with a zero conversion. Stage 1's capacitors sample vcm through the zero switches while the
input switches are open, stage 1's decoder holds Cs at vcm, and the logic takes d1 = 0, so the raw code z of
that sample is 64 plus the converter's input-referred offset, rounded by the mid-tread transfer. Every later
code is clip(code - (z - 64), 0, 127), which leaves at most half an LSB of offset plus whatever makes the zero
sample differ from a normal conversion of a zero input.

The dc bench holds +0.3 V at the input through its first wake-up and -0.3 V through its second, then steps the
input in quarter-LSB steps over two LSB around zero. The table gives what it printed in the CI run of commit
1143bc5 (extracted ratio_core, the other blocks from their schematics), for both wake-ups of each run.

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
     - 0.0
     - 0.000
   * - seed 1
     - 65, 65
     - 8.8
     - 0.125
   * - seed 2
     - 63, 63
     - -5.9
     - 0.250
   * - seed 3
     - 63, 63
     - -8.8
     - 0.125
   * - seed 4
     - 63, 63
     - -8.8
     - 0.125
   * - seed 5
     - 65, 65
     - 4.9
     - 0.375
   * - seed 6
     - 65, 65
     - 9.8
     - 0.250
   * - seed 7
     - 64, 64
     - 2.0
     - 0.250
   * - seed 8
     - 63, 63
     - -5.9
     - 0.250
   * - seed 9
     - 65, 65
     - 7.8
     - 0.000
   * - seed 10
     - 64, 64
     - -1.0
     - 0.125

The zero code is the same for both held inputs in every run, so the zero sample does not depend on the
input. No residual exceeds half an LSB, the rounding of the transfer itself; the largest is 0.375 LSB in
seed 5. The residual is measured from the eight quarter-LSB steps, which resolve an eighth of an LSB, so it
does not show a difference between the zero sample and a normal conversion, and a search for one (the
zero-switch path against the input switches, their charge injection, the source impedance) was not made.

Every wake-up of these runs came within 1 LSB of its held input at its first or second code: at 1.045 us and
1.075 us after the release for the two wake-ups, and at 1.145 us for the first wake-up of seed 1.

Offset after the zero conversion
================================

Each wake-up ends with a zero conversion. Stage 1's capacitors sample vcm through the zero switches while the
input switches are open, stage 1's decoder holds Cs at vcm, and the logic takes d1 = 0, so the raw code z of
that sample is 64 plus the converter's input-referred offset, rounded by the mid-tread transfer. Every later
code is clip(code - (z - 64), 0, 127), which leaves at most half an LSB of offset plus whatever makes the zero
sample differ from a normal conversion of a zero input.

The zero sample is taken one cycle after init, when the bias lines and the ladder taps have settled (see the
wake-up sequence in the datasheet). The dc bench holds +0.3 V or -0.3 V at the input through the wake-up, its sign
drawn from the run's seed, and half an LSB from the first conversion on. Half an LSB is an ideal code edge, so an
offset after subtraction inside 1 LSB gives 64 or 65 on every code, and one outside gives 63 or 66 or beyond.
Each code is judged on its own, and the bench prints the largest error of a code against its input (0.5 when the
offset is inside 1 LSB). The offset before subtraction is the zero code less 64 plus the last code's error, to
one LSB. The table gives what the bench printed in the CI run of commit 055e96d, with ratio_core, the stages, the
flash and the comparators extracted.

.. list-table::
   :header-rows: 1

   * - run
     - held through the wake-up
     - zero code
     - every code after it
     - offset before subtraction (mV)
   * - typical
     - -0.3 V
     - 64
     - 65
     - 3.9
   * - slow_cold
     - -0.3 V
     - 64
     - 65
     - 3.9
   * - fast_hot
     - -0.3 V
     - 64
     - 65
     - 3.9
   * - typical, seed 1
     - -0.3 V
     - 63
     - 65
     - -3.9
   * - typical, seed 2
     - +0.3 V
     - 63
     - 64
     - -11.7
   * - typical, seed 3
     - -0.3 V
     - 65
     - 64
     - 3.9
   * - typical, seed 4
     - +0.3 V
     - 63
     - 64
     - -11.7
   * - typical, seed 5
     - -0.3 V
     - 64
     - 65
     - 3.9
   * - typical, seed 6
     - +0.3 V
     - 65
     - 65
     - 11.7
   * - typical, seed 7
     - -0.3 V
     - 64
     - 65
     - 3.9
   * - typical, seed 8
     - -0.3 V
     - 65
     - 65
     - 11.7
   * - typical, seed 9
     - -0.3 V
     - 63
     - 65
     - -3.9
   * - typical, seed 10
     - +0.3 V
     - 63
     - 65
     - -3.9
   * - slow_cold, seed 1
     - -0.3 V
     - 63
     - 65
     - -3.9
   * - slow_cold, seed 2
     - +0.3 V
     - 63
     - 64
     - -11.7
   * - slow_cold, seed 3
     - -0.3 V
     - 65
     - 64
     - 3.9
   * - slow_cold, seed 4
     - +0.3 V
     - 64
     - 64
     - -3.9
   * - slow_cold, seed 5
     - -0.3 V
     - 64
     - 64
     - -3.9
   * - slow_cold, seed 6
     - +0.3 V
     - 65
     - 65
     - 11.7
   * - slow_cold, seed 7
     - -0.3 V
     - 64
     - 65
     - 3.9
   * - slow_cold, seed 8
     - -0.3 V
     - 65
     - 65
     - 11.7
   * - slow_cold, seed 9
     - -0.3 V
     - 63
     - 65
     - -3.9
   * - slow_cold, seed 10
     - +0.3 V
     - 63
     - 65
     - -3.9

Every code of every run read 64 or 65, so the offset after subtraction is inside 1 LSB on each conversion, at
typical and slow_cold over ten seeds each and at fast_hot without mismatch. No run changed its code within the
burst. The bench resolves no finer than that. On the circuits before the bias and the wake-up sequence were
mended, one seed of another draw at slow_cold (``signoff sim --seed 1`` on commit 1349ea5, extracted) took a zero code of 68 and then read 62,
so the same bench fails
where the zero sample is taken at another operating point (doc/failures.rst).

The pd bench holds +0.3 V through one wake-up and -0.3 V through the next, and the zero codes of the two agree at
every corner (zero_code_input), so the zero sample does not depend on the input.

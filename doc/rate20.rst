Conversion at 20 MS/s
=====================

The stretch rate of 20 MS/s is tried with the dc bench at a clock period of 50 ns, with wake_cycles set to 6, so
that init lasts 0.3 us as it does with 3 cycles at 10 MS/s. Both are corner parameters of sweeps/rate20.toml,
which runs the bench at the three corners of the specification without mismatch and repeats the limits of the
wakeup and offset_after_zero rows. ``make rate20`` runs it, outside CI, since the three runs cost about 25
CPU-minutes. The dc bench holds the input half an LSB off zero after the zero sample and judges every code, at
either rate.

The results below come from the dc bench as it was on commit 7f3fd65: two wake-ups, a 30 ns power-down pulse
and quarter-LSB steps, of which the first code of each step was read. The bench, the bias and the wake-up
sequence have changed since, and ``make rate20`` has not been run on them.

Results
-------

One run of ``make rate20`` on commit 7f3fd65, with ratio_core extracted and the other blocks from their
schematics (signoff's table calls such rows "on the schematic").

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_us (two wake-ups)
     - zero code
     - offset_lsb
     - raw_offset_mv
     - avdd current (mA)
   * - typical
     - 0.695, 0.675
     - 64, 64
     - 0
     - 0
     - 0.446
   * - slow_cold
     - 0.695, 0.675
     - 64, 64
     - 3.125 (missed)
     - -24.4
     - 0.298
   * - fast_hot
     - 0.695, 0.675
     - 64, 64
     - 0
     - 0
     - 0.653

Every wake-up reaches a code within 1 LSB of ideal by 0.70 us, well inside 1.5 us. At slow_cold the offset after
subtraction is 3.1 LSB. The zero sample still reads 64 there, but the quarter-LSB steps come out about 3 LSB low,
so this error is not a fixed offset that the zero conversion can measure. It goes with the settling that the
stretch row stage1_settling_20msps reports, 23.6 mV at slow_cold and -40 C from the settle bench in the CI run of
commit 1143bc5, but its path from the residue to the codes has not been traced. At 20 MS/s the converter meets the wake-up limit at
every corner and the offset limit at typical and fast_hot, but not at slow_cold. The rate is a stretch goal, so
nothing gates on it.

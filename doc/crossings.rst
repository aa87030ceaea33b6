Crossings
=========

The specification's three corners tie the slow process to the cold end, the
low supply and high passives, and the fast process to the hot end, the high
supply and low passives. The crossings below take the combinations that those
corners leave out. They are defined in sweeps/crossings.toml, which repeats the
limits of the rows that these benches serve and is run by ``make crossings``
(``signoff sim sweeps/crossings.toml comparator comparator_offset clock startup
stability pd -j 2``), outside CI.

==================== ======= ====== ======= ==========
corner               process supply temp    passives
==================== ======= ====== ======= ==========
ss_cold_passives_low ss      1.62 V -40 C   low
ss_hot               ss      1.62 V 85 C    typical
ff_hot_low_supply    ff      1.62 V 85 C    typical
ff_hot_passives_high ff      1.98 V 85 C    high
==================== ======= ====== ======= ==========

The settle bench is left out here while it is being rebuilt, and so are the
whole-converter benches convert and dc.

Results
-------

Every figure is from the schematics, without mismatch, and from one run of
``make crossings`` on 2026-12-21 with the circuits and benches of commit
45d1744, which took 7.6 minutes on two cores.

======================== ============= ======= =========== ============= ===========
figure                   ss_cold       ss_hot  ff_hot      ff_hot        limit
                         passives low          low supply  passives high
======================== ============= ======= =========== ============= ===========
comparator.delay_ns      0.721         0.657   0.473       0.386         at most 1
comparator.offset_mv     3.78          6.08    7.47        9.04
comparator.hysteresis_mv 0.79          0.29    0.28        0.77
comparator.ladder_ua     35.9          29.0    28.8        25.3
comparator.tap_error_mv  1.06          0.63    0.43        0.32
stage_offset_mv          6.20          7.76    9.33        10.60         -125 to +62
flash_offset_mv          19.68         19.19   21.44       22.80
cin_ff                   4.66          4.66    4.75        4.74
clock.gap_ns             2.34          2.25    1.60        1.15          at least 1
clock.min_pulse_ns       46.1          46.4    47.4        48.2
startup.settle_us        0.047         0.049   0.043       0.022         at most 1
pm_ota12_stage1_deg      80.3          82.1    81.1        80.8          at least 60
pm_ota5_stage5_deg       66.8          72.6    74.1        76.7          at least 60
pm_cmfb_deg              87.6          89.2    89.7        87.5          at least 60
gain_swing_db            62.1          58.8    59.2        65.7          at least 60
pd.avdd_ua               0.0009        0.0098  0.025       0.024         at most 2
======================== ============= ======= =========== ============= ===========

stage_offset_mv, flash_offset_mv and cin_ff are figures of the
comparator_offset bench. The phase margins of ota12 in stage 2 and of ota34 in
stages 3 and 4 equal that of ota12 in stage 1 at every crossing.

Every row is met at the four crossings except the OTA gain with the outputs at
+-0.25 V, which gives 58.8 dB at ss_hot and 59.2 dB at ff_hot_low_supply,
against 60 dB. The specification's slow_cold corner at 85 C gave 60.7 dB. The
difference is in the passives. The constant-gm bias sets its current through a
resistor, so the typical resistors at ss_hot give more current than the high
ones of slow_cold, and the folded cascode has less output resistance and less
headroom at 1.62 V. The gain row is bound at slow, 85 C, 1.62 V with the
passives high, and this case is not covered by it.

The stage-5 phase margin is lowest at ss_cold_passives_low, 66.8 degrees
against 71.4 degrees at slow_cold. The comparator is fastest with low passives
at the slow process, 0.721 ns against 0.818 ns at slow_cold, and it meets 1 ns
with room at every crossing.

The gain miss at ss_hot and ff_hot_low_supply stays listed. One attempt at it
(19 % less bias current and longer cascode-bias resistors, 61.4 dB at ss_hot)
is recorded in the design failures, where the reason it was not taken is given.
These runs predate the drawn core and the OTA balance switches, and the settle,
convert and dc benches have not been run at the crossings.

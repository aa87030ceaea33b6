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

The stability bench simulates the extracted ratio_core, as in CI. The other
blocks are simulated from their schematics. The settle bench and the
whole-converter benches convert and dc are not run at the crossings.

Results
-------

Every figure is without mismatch, from one run of ``make crossings`` on
2026-12-21 with the circuits, layout and benches of commit c0823bd, which took
10 minutes on two cores beside a CI run.

======================== ============= ======= =========== ============= ===========
figure                   ss_cold       ss_hot  ff_hot      ff_hot        limit
                         passives low          low supply  passives high
======================== ============= ======= =========== ============= ===========
comparator.delay_ns      0.721         0.657   0.473       0.386         at most 1
comparator.ready_ns      0.722         0.658   0.474       0.386
comparator.kickback_mv   22.3          25.7    30.2        32.5
comparator.ladder_ua     35.9          29.0    28.8        25.3
comparator.tap_error_mv  1.06          0.63    0.43        0.32
stage_offset_mv          6.20          7.76    9.33        10.60         -125 to +62
flash_offset_mv          19.68         19.19   21.44       22.80
cin_ff                   4.66          4.66    4.75        4.74
clock.gap_ns             2.34          2.25    1.60        1.15          at least 1
clock.min_pulse_ns       46.1          46.4    47.4        48.2
startup.settle_us        0.051         0.051   0.046       0.038         at most 1
pm_ota12_stage1_deg      80.1          81.1    80.2        79.9          at least 60
pm_ota12_stage2_deg      80.4          81.3    80.3        79.9          at least 60
pm_ota5_stage5_deg       68.8          72.9    74.5        76.4          at least 60
pm_cmfb_deg              86.9          89.0    89.6        87.8          at least 60
gain_swing_db            66.5          62.2    62.9        71.9          at least 60
pd.avdd_ua               0.0012        0.012   0.026       0.027         at most 2
======================== ============= ======= =========== ============= ===========

stage_offset_mv, flash_offset_mv and cin_ff are figures of the
comparator_offset bench. The phase margins of ota34 in stages 3 and 4 equal
those of ota12 in stages 1 and 2 at every crossing.

Every row is met at the four crossings. The OTA gain with the outputs at
+-0.25 V is lowest at ss_hot, 62.2 dB against 60 dB. The constant-gm bias sets
its current through a resistor, so the typical resistors at ss_hot give more
current than the high ones of slow_cold, and the folded cascode has less
headroom there at 1.62 V. The first run of the crossings, on commit 45d1744,
gave 58.8 dB at ss_hot and 59.2 dB at ff_hot_low_supply, and the bias was
changed for them (19 % less current and longer cascode-bias resistors), as the
design failures record.

The stage-5 phase margin is lowest at ss_cold_passives_low, 68.8 degrees. With
low passives the slow comparator decides in 0.721 ns, faster than the 0.818 ns
of slow_cold, and it meets 1 ns with room at every crossing.

Run on the drawn slices
-----------------------

``make crossings`` ran again on commit 3f8254e, with the core, stages, flash and comparators extracted, on
2026-12-22. It ran at the lowest priority beside a CI run and a ramp that was stopped, and the stability and
comparator offset benches were killed (ngspice exit code -9, and no figure printed) at all four crossings, so
they have no result from this run. Their figures above stand from commit c0823bd, on the schematic slices.
The benches that finished gave:

======================== ============= ======= =========== ============= ===========
figure                   ss_cold       ss_hot  ff_hot      ff_hot        limit
                         passives low          low supply  passives high
======================== ============= ======= =========== ============= ===========
comparator.delay_ns      0.951         0.875   0.604       0.492         at most 1
comparator.kickback_mv   20.0          24.0    27.9        30.2
comparator.tap_error_mv  1.06          0.63    0.43        0.32
clock.gap_ns             2.18          2.05    1.49        1.05          at least 1
startup.settle_us        0.095         0.062   0.054       0.045         at most 1
pd.avdd_ua               0.013         0.024   0.040       0.043         at most 2
======================== ============= ======= =========== ============= ===========

The drawn comparator decides in 0.951 ns at ss_cold_passives_low, 49 ps inside its limit, against 0.721 ns from
the schematic. The stability and comparator offset benches at the crossings remain to be rerun on the drawn slices.

import numpy as np
import pytest

from measure import comparator_offset, waves

SUPPLY = 1.8
SLOT = 30e-9
NAMES = ["time", "v(avdd)", "v(cmp_even)", "v(o12p)", "v(o12n)", "v(o5p)", "v(o5n)",
         "v(d2h)", "v(d2l)", "v(f1)", "v(f2)", "v(f3)", "v(t3)", "v(t5)"]


def record(tmp_path, stage_residues, flash_residues, trips, common_mode=0.88, tails=None):
    """One slot a residue pair: the residue settles, the strobe rises at 24 ns and the latches follow it.

    tails gives each slot's residue pair, stage and flash, 5 ns before the strobe less its final value.
    """
    tails = tails or [(0.0, 0.0)] * len(stage_residues)
    time, rows = [], []
    held = {name: 0.0 for name in ("d2h", "d2l", "f1", "f2", "f3")}
    for index, (stage, flash) in enumerate(zip(stage_residues, flash_residues)):
        start = index * SLOT
        for offset in (0.5e-9, 19.0e-9, 23.0e-9, 23.8e-9, 23.9e-9, 24.1e-9, 25.0e-9, 29.5e-9, 29.9e-9):
            strobe = SUPPLY if 24.0e-9 < offset < 29.7e-9 else 0.0
            if 24.5e-9 < offset < 25.5e-9:
                for name, trip in trips.items():
                    residue = stage if name.startswith("d2") else flash
                    held[name] = SUPPLY if residue > trip else 0.0
            settling = offset < 20e-9
            now_stage = stage + (tails[index][0] if settling else 0.0)
            now_flash = flash + (tails[index][1] if settling else 0.0)
            time.append(start + offset)
            rows.append([SUPPLY, strobe, common_mode + now_stage / 2, common_mode - now_stage / 2,
                         common_mode + now_flash / 2, common_mode - now_flash / 2,
                         held["d2h"], held["d2l"], held["f1"], held["f2"], held["f3"], 0.8375, 0.9625])
    data = np.column_stack([np.array(time), np.array(rows)])
    path = tmp_path / "comparator_offset.txt"
    lines = [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(lines) + "\n")
    return path


def bisect(threshold, trip, steps):
    low, high, levels = threshold - 0.2, threshold + 0.128, []
    for _ in range(steps):
        middle = (low + high) / 2
        levels.append(middle)
        if middle > trip:
            high = middle
        else:
            low = middle
    return levels


TRIPS = {"d2h": 0.125 + 0.0168, "d2l": -0.125 - 0.0065, "f1": -0.375 + 0.030, "f2": -0.125 - 0.010,
         "f3": 0.125 + 0.050}


def known(tmp_path, trips=TRIPS):
    """The bench's order: nine steps for each stage comparator in turn, seven for each flash comparator."""
    stage = bisect(0.125, trips["d2h"], 9) + bisect(-0.125, trips["d2l"], 9)
    flash = bisect(-0.375, trips["f1"], 7) + bisect(-0.125, trips["f2"], 7) + bisect(0.125, trips["f3"], 7)
    stage += [stage[-1]] * (len(flash) - len(stage))
    return record(tmp_path, stage, flash, trips)


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def test_known_trip_points_keep_their_sign(tmp_path, capsys):
    comparator_offset.main([str(known(tmp_path))])
    figures = printed_figures(capsys.readouterr().out)
    # nine steps resolve 0.64 mV, seven 2.6 mV
    assert figures["stage_offset_mv"] == pytest.approx([16.8, -6.5], abs=0.33)
    assert figures["flash_low_error_mv"] == pytest.approx([30.0], abs=1.3)
    assert figures["flash_mid_error_mv"] == pytest.approx([-10.0], abs=1.3)
    # 50 mV is a fifth of a flash lsb
    assert figures["flash_error_lsb"] == pytest.approx([0.12, -0.04, 0.2], abs=0.006)
    assert figures["stage_cm_mv"] == pytest.approx([-20.0], abs=0.01)
    assert figures["stage_drift_mv"] == [0.0]


@pytest.mark.parametrize("high, low", [(0.030, -0.004), (0.004, -0.030)])
def test_each_comparator_keeps_its_own_figure(tmp_path, high, low):
    trips = dict(TRIPS, d2h=0.125 + high, d2l=-0.125 + low)
    found = comparator_offset.errors(waves.read(known(tmp_path, trips)), comparator_offset.STAGE)
    assert found["stage_high"] == pytest.approx(high, abs=3.3e-4)
    assert found["stage_low"] == pytest.approx(low, abs=3.3e-4)


def test_common_mode_against_the_taps(tmp_path):
    path = record(tmp_path, [0.1, 0.2], [0.1, -0.1], {"d2h": 0.15, "d2l": -1, "f1": -1, "f2": -1, "f3": 0},
                  common_mode=0.85)
    assert comparator_offset.common_mode(waves.read(path), ("o12p", "o12n")) == pytest.approx(-0.05, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.08e-3, -0.02e-3), (-0.02e-3, -0.08e-3)])
def test_drift_is_the_largest_move_before_a_strobe(tmp_path, first, second):
    path = record(tmp_path, [0.1, 0.2, 0.3], [0.1, 0.1, 0.1], {"d2h": 0.15, "d2l": -1, "f1": -1, "f2": -1, "f3": 0},
                  tails=[(first, 0.0), (0.0, 0.0), (second, 0.01e-3)])
    found = waves.read(path)
    assert comparator_offset.drift(found, ("o12p", "o12n")) == pytest.approx(0.08e-3, abs=1e-9)
    assert comparator_offset.drift(found, ("o5p", "o5n")) == pytest.approx(0.01e-3, abs=1e-9)


def test_trip_point_beyond_the_search_prints_its_edge(tmp_path, capsys):
    trips = dict(TRIPS, f1=-0.9)
    comparator_offset.main([str(known(tmp_path, trips))])
    printed = capsys.readouterr().out
    assert "note: flash_low: the comparator fired on every residue" in printed
    figures = printed_figures("\n".join(line for line in printed.splitlines() if not line.startswith("note")))
    # the lowest level of seven steps over -200 to +128 mV
    assert figures["flash_low_error_mv"][0] == pytest.approx(-197.44, abs=0.01)
    assert figures["flash_error_lsb"][0] < -0.78
    assert figures["stage_offset_mv"] == pytest.approx([16.8, -6.5], abs=0.33)


def test_decisions_against_the_residue_fail():
    with pytest.raises(waves.WaveError, match="stayed low"):
        comparator_offset.trip_point([0.10, 0.12, 0.14], [True, False, False])


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        comparator_offset.main([str(tmp_path / "absent.txt")])
    path = known(tmp_path)
    path.write_text(path.read_text().replace("v(f2)", "v(f9)"))
    with pytest.raises(waves.WaveError, match="no vector f2"):
        comparator_offset.main([str(path)])
    path.write_text("time v(avdd)\n0 1.8\n1e-9 1.8\n")
    with pytest.raises(waves.WaveError):
        comparator_offset.main([str(path)])

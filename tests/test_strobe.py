import numpy as np
import pytest

from measure import strobe, waves

VDD = 1.8
GATE = np.linspace(0, 2, 401)


def sweep_columns(nmos_off=1.5, pmos_off=0.6, tail_on=0.5):
    # each current falls three decades from its on gate to its level
    on = 1e-4
    return {
        "v(test_avdd)": np.full_like(GATE, VDD),
        "v(test_vcmi)": np.full_like(GATE, 0.95),
        "i(vnmos_drop)": -on * 10 ** ((GATE - VDD) / ((VDD - nmos_off) / 3)),
        "i(vpmos_drop)": on * 10 ** (-GATE / (pmos_off / 3)),
        "i(vtail_drain)": -on * 10 ** ((GATE - VDD) / ((VDD - tail_on) / 3)),
    }


def write_sweep(path, columns):
    names = ["v-sweep", *strobe.SWEEP_COLUMNS]
    rows = np.column_stack([GATE, *(columns[name] for name in strobe.SWEEP_COLUMNS)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    return path


def test_levels_at_a_thousandth_of_the_on_current(tmp_path):
    found = strobe.levels(*strobe.read_sweep(write_sweep(tmp_path / "levels.txt", sweep_columns())))
    # the nmos is on at 1.8 V, a thousandth of that 0.3 V lower; the pmos is on at 0 V, a thousandth at 0.6 V
    assert found.nmos_off == pytest.approx(1.5, abs=0.005)
    assert found.pmos_off == pytest.approx(0.6, abs=0.005)
    assert found.tail_on == pytest.approx(0.5, abs=0.005)
    assert found.vcmi == pytest.approx(0.95)


def test_level_moves_with_the_fraction(monkeypatch):
    current = 10 ** ((GATE - 1.8) / 0.1)
    monkeypatch.setattr(strobe, "FRACTION", 1e-2)
    assert strobe.level(GATE, current, VDD, rising=True) == pytest.approx(1.6, abs=0.005)


def test_sweep_without_a_crossing_fails():
    with pytest.raises(waves.WaveError, match="crosses"):
        strobe.level(GATE, np.full_like(GATE, 1e-6), VDD, rising=True)


def test_sweep_without_current_fails():
    with pytest.raises(waves.WaveError, match="no current"):
        strobe.level(GATE, np.zeros_like(GATE), VDD, rising=True)


@pytest.mark.parametrize("text", ["", "v-sweep v(test_avdd)\n0 1.8\n", "v-sweep " + " ".join(strobe.SWEEP_COLUMNS) + "\n0 1 2 x 4 5\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        strobe.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="does not exist"):
        strobe.read_sweep(tmp_path / "levels.txt")


LEVELS = strobe.Levels(nmos_off=1.5, pmos_off=0.6, tail_on=0.5, vcmi=0.95)
PERIOD = 100e-9
TIME = np.arange(0, 6 * PERIOD, 10e-12)


def ramp(start, rising, width=PERIOD / 2, edge=0.3e-9):
    """0 to VDD (or back) over edge from start, and back after width, once a period."""
    phase = (TIME - start) % PERIOD
    wave = (np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1)) * VDD
    return wave if rising else VDD - wave


def record(odd, even):
    """odd and even give (phase fall, complement rise, strobe rise), even's half a period later.

    After the odd strobe's start, phi1 falls 1.5 ns later and phi2 rises 2 ns later. After the even strobe's
    start, phi1 rises 1 ns later and phi2 falls 3 ns later.
    """
    half = PERIOD / 2
    return waves.Waves(TIME, {
        "phi1e": ramp(odd[0], rising=False),
        "phi1eb": ramp(odd[1], rising=True),
        "cmp_odd": ramp(odd[2], rising=True),
        "phi2e": ramp(half + even[0], rising=False),
        "phi2eb": ramp(half + even[1], rising=True),
        "cmp_even": ramp(half + even[2], rising=True),
        "phi1": ramp(half + even[2] + 1e-9, rising=True, width=odd[2] + 1.5e-9 + PERIOD - half - even[2] - 1e-9),
        "phi2": ramp(odd[2] + 2e-9, rising=True, width=half + even[2] + 3e-9 - odd[2] - 2e-9),
    })


def test_margin_from_the_later_device():
    # phi1e crosses 1.5 V 1/6 of its 0.3 ns edge after it starts to fall, phi1eb crosses 0.6 V 1/3 of its edge
    # after it starts to rise, the strobe crosses 0.5 V 0.5/1.8 of its edge after it starts
    odd = (10e-9, 10.1e-9, 10.6e-9)
    margin = strobe.margins(record(odd, odd), LEVELS, "phi1e", "phi1eb", "cmp_odd")
    pmos_off = 10.1e-9 + 0.3e-9 / 3
    assert margin == pytest.approx(np.full(len(margin), 10.6e-9 + 0.3e-9 * 0.5 / 1.8 - pmos_off), abs=2e-12)
    assert len(margin) == 6


def test_margin_when_the_nmos_turns_off_last():
    odd = (10.4e-9, 10e-9, 10.8e-9)
    margin = strobe.margins(record(odd, odd), LEVELS, "phi1e", "phi1eb", "cmp_odd")
    nmos_off = 10.4e-9 + 0.3e-9 / 6
    assert margin == pytest.approx(np.full(len(margin), 10.8e-9 + 0.3e-9 * 0.5 / 1.8 - nmos_off), abs=2e-12)


def test_early_strobe_gives_a_negative_margin():
    odd = (10e-9, 10.1e-9, 9.9e-9)
    margin = strobe.margins(record(odd, odd), LEVELS, "phi1e", "phi1eb", "cmp_odd")
    assert np.all(margin < -0.2e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_both_strobes(order):
    late, early = (10e-9, 10.1e-9, 11.0e-9), (10e-9, 10.1e-9, 10.5e-9)
    odd, even = (late, early) if order else (early, late)
    printed = strobe.figures(record(odd, even), LEVELS)
    near = 10.5e-9 + 0.3e-9 * 0.5 / 1.8 - (10.1e-9 + 0.1e-9)
    assert printed["strobe_margin_ns"] == pytest.approx(near * 1e9, abs=0.002)
    assert printed["strobe_margin_ns"] == min(printed["odd_margin_ns"], printed["even_margin_ns"])
    assert printed["odd_margin_ns"] != pytest.approx(printed["even_margin_ns"], abs=0.1)


def test_decision_window_and_input_hold():
    # the strobe reaches the tail level 0.5/1.8 of its edge after it starts, a phase its half 0.15 ns after
    same = (10e-9, 10.1e-9, 10.5e-9)
    printed = strobe.figures(record(same, same), LEVELS)
    lag = 0.3 * 0.5 / 1.8
    assert printed["decision_window_ns"] == pytest.approx(1 + 0.15 - lag, abs=0.005)
    assert printed["input_hold_ns"] == pytest.approx(1.5 + 0.15 - lag, abs=0.005)


def test_strobe_far_from_any_top_plate_edge_fails():
    odd = (10e-9, 10.1e-9, 40e-9)
    with pytest.raises(waves.WaveError, match="no phi1e fall"):
        strobe.margins(record(odd, odd), LEVELS, "phi1e", "phi1eb", "cmp_odd")


def test_strobe_that_never_fires_fails():
    odd = (10e-9, 10.1e-9, 10.6e-9)
    held = record(odd, odd)
    held.columns["cmp_odd"] = np.zeros_like(TIME)
    with pytest.raises(waves.WaveError, match="fires 0 times"):
        strobe.margins(held, LEVELS, "phi1e", "phi1eb", "cmp_odd")

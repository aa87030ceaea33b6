import numpy as np
import pytest

from measure import kickback, strobe, waves

VDD = 1.8
PERIOD = 100e-9
TIME = np.arange(0, 4.2 * PERIOD, 10e-12)
LEVELS = strobe.Levels(nmos_off=1.5, pmos_off=0.6, tail_on=0.5, vcmi=0.95)
# the phase edges of every cycle start 5 ns into it and last 0.3 ns; the complement starts 0.1 ns later
FALL, RISE, EDGE = 5e-9, 5.1e-9, 0.3e-9
OPEN = RISE + EDGE / 3


def ramp(start, rising):
    phase = (TIME - start) % PERIOD
    wave = (np.clip(phase / EDGE, 0, 1) - np.clip((phase - PERIOD / 2) / EDGE, 0, 1)) * VDD
    return wave if rising else VDD - wave


def record(sums, strobed=True, strobe_delay=0.4e-9):
    """sums[k] is the summing-node differential (V) from 0.1 to 2 ns after the opening of cycle k, zero elsewhere."""
    differential = np.zeros_like(TIME)
    for cycle, value in enumerate(sums):
        start = cycle * PERIOD + OPEN
        differential[(TIME >= start + 0.1e-9) & (TIME < start + 2e-9)] = value
    return waves.Waves(TIME, {
        "phi2e": ramp(FALL, rising=False),
        "phi2eb": ramp(RISE, rising=True),
        "strobe2": ramp(RISE + strobe_delay, rising=True) if strobed else np.zeros_like(TIME),
        "s2sump": 0.9 + differential / 2,
        "s2sumn": 0.9 - differential / 2,
    })


def values(printed, name):
    return [value for key, value in printed if key == name]


def test_sampled_kick_is_the_difference_at_the_opening():
    # 1.5 mV lands in the ns before each opening, and 10 mV just after it, which must not be read
    strobed = record([0, 0.010, 0.010, 0.010, 0.010])
    held = record([0] * 5, strobed=False)
    opening = np.arange(5) * PERIOD + OPEN
    for time in opening:
        strobed.columns["s2sump"][(TIME > time - 1e-9) & (TIME < time + 0.05e-9)] += 0.0015
    printed = kickback.figures(strobed, held, LEVELS)
    assert values(printed, "open_ns") == pytest.approx(opening[2:] * 1e9, abs=0.002)
    assert values(printed, "kick_sampled_mv") == pytest.approx([1.5] * 3, abs=0.02)
    assert values(printed, "held_mv") == pytest.approx([0] * 3, abs=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_sampled_kick_in_either_order(order):
    kicks = [0.003, -0.007] if order else [-0.007, 0.003]
    strobed = record([0, 0] + kicks)
    held = record([0, 0, 0, 0], strobed=False)
    shift = np.zeros_like(TIME)
    for cycle, kick in zip((2, 3), kicks):
        shift[(TIME > cycle * PERIOD) & (TIME < cycle * PERIOD + OPEN + 1e-9)] = kick
    strobed.columns["s2sump"] = 0.9 + shift / 2
    strobed.columns["s2sumn"] = 0.9 - shift / 2
    printed = kickback.figures(strobed, held, LEVELS)
    assert values(printed, "kick_sampled_mv") == pytest.approx([kick * 1e3 for kick in kicks] + [0], abs=0.05)
    assert values(printed, "sampled_kick_mv") == pytest.approx([7.0], abs=0.05)


def test_kick_after_the_opening_is_not_sampled():
    strobed = record([0, 0.02, 0.02, 0.02, 0.02])
    held = record([0] * 5, strobed=False)
    printed = kickback.figures(strobed, held, LEVELS)
    assert values(printed, "sampled_kick_mv") == pytest.approx([0.0], abs=0.05)
    assert min(values(printed, "kick_after_mv")) == pytest.approx(20.0, abs=0.05)


def test_held_run_that_strobes_fails():
    with pytest.raises(waves.WaveError, match="not held"):
        kickback.figures(record([0] * 4), record([0] * 4), LEVELS)


def test_strobed_run_that_never_strobes_fails():
    with pytest.raises(waves.WaveError, match="does not fire"):
        kickback.figures(record([0] * 4, strobed=False), record([0] * 4, strobed=False), LEVELS)


def test_runs_that_open_at_other_times_fail():
    held = record([0] * 4, strobed=False)
    held.time = held.time + 1e-9
    with pytest.raises(waves.WaveError, match="different times"):
        kickback.figures(record([0] * 4), held, LEVELS)


def test_record_without_openings_fails():
    flat = record([0] * 4)
    flat.columns["phi2eb"] = np.zeros_like(TIME)
    with pytest.raises(waves.WaveError, match="opens 0 times"):
        kickback.figures(flat, record([0] * 4, strobed=False), LEVELS)

"""Time from a stage's top plate opening to its comparator strobe, from the clock bench's sweep and waveforms."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

# a device counts as off, or as not yet conducting, below this fraction of its current fully on
FRACTION = 1e-3

# early phase (top-plate NMOS gate), its complement (PMOS gate), the strobe, the amplify phase that follows, and
# the late phase whose end lets the balance switches short the ota outputs that the comparators read
STROBES = {
    "odd": ("phi1e", "phi1eb", "cmp_odd", "phi2", "phi1"),
    "even": ("phi2e", "phi2eb", "cmp_even", "phi1", "phi2"),
}

# a strobe and the top-plate edges it follows belong to one cycle when they are this close
PAIRING = 10e-9
MINIMUM_STROBES = 3

SWEEP_COLUMNS = ("v(test_avdd)", "v(test_vcmi)", "i(vnmos_drop)", "i(vpmos_drop)", "i(vtail_drain)")


@dataclasses.dataclass
class Levels:
    nmos_off: float
    pmos_off: float
    tail_on: float
    vcmi: float


def read_sweep(path):
    """The gate sweep written by wrdata: the swept voltage and the columns of SWEEP_COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path} does not exist")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise waves.WaveError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in SWEEP_COLUMNS if name not in names]
    if missing:
        raise waves.WaveError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise waves.WaveError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise waves.WaveError(f"{path} has {data.shape} values for {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise waves.WaveError(f"{path} has values that are not finite, or a sweep that does not rise")
    return data[:, 0], {name: data[:, names.index(name)] for name in SWEEP_COLUMNS}


def level(gate, current, on_gate, rising):
    """Gate voltage at which |current| crosses FRACTION of its value at on_gate, exactly once."""
    magnitude = np.abs(current)
    on = float(np.interp(on_gate, gate, magnitude))
    if not on > 0:
        raise waves.WaveError(f"no current with the gate at {on_gate:.3f} V")
    found = waves.crossings(gate, np.log10(magnitude + 1e-30), np.log10(FRACTION * on), rising)
    if len(found) != 1:
        raise waves.WaveError(f"the current crosses {FRACTION:g} of its on value {len(found)} times, not once")
    return float(found[0])


def levels(gate, columns):
    avdd = float(np.mean(columns["v(test_avdd)"]))
    return Levels(
        nmos_off=level(gate, columns["i(vnmos_drop)"], avdd, rising=True),
        pmos_off=level(gate, columns["i(vpmos_drop)"], 0.0, rising=False),
        tail_on=level(gate, columns["i(vtail_drain)"], avdd, rising=True),
        vcmi=float(np.mean(columns["v(test_vcmi)"])),
    )


def _nearest(times, instant, what):
    if not len(times) or np.min(np.abs(times - instant)) > PAIRING:
        raise waves.WaveError(f"no {what} within {PAIRING * 1e9:.0f} ns of the strobe at {instant * 1e9:.3f} ns")
    return float(times[np.argmin(np.abs(times - instant))])


def margins(record, found, early, early_b, strobe):
    """For each strobe, the time from the later of the two top-plate devices turning off to the tail conducting."""
    fires = waves.crossings(record.time, record[strobe], found.tail_on, rising=True)
    if len(fires) < MINIMUM_STROBES:
        raise waves.WaveError(f"{strobe} fires {len(fires)} times, fewer than {MINIMUM_STROBES}")
    nmos_off = waves.crossings(record.time, record[early], found.nmos_off, rising=False)
    pmos_off = waves.crossings(record.time, record[early_b], found.pmos_off, rising=True)
    result = []
    for fire in fires:
        opened = max(_nearest(nmos_off, fire, f"{early} fall"), _nearest(pmos_off, fire, f"{early_b} rise"))
        result.append(fire - opened)
    return np.array(result)


def decision_windows(record, found, strobe, phase, rising=True):
    """Time from each strobe to the next edge of phase at half supply, where one follows."""
    fires = waves.crossings(record.time, record[strobe], found.tail_on, rising=True)
    half = 0.5 * float(np.max(record[phase]))
    edges = waves.crossings(record.time, record[phase], half, rising)
    windows = [edges[edges > fire][0] - fire for fire in fires if np.any((edges > fire) & (edges < fire + PAIRING))]
    if len(windows) < MINIMUM_STROBES:
        raise waves.WaveError(f"{phase} follows {strobe} {len(windows)} times, fewer than {MINIMUM_STROBES}")
    return np.array(windows)


def figures(record, found):
    printed = {"vcmi_v": found.vcmi, "nmos_off_v": found.nmos_off, "pmos_off_v": found.pmos_off,
               "tail_on_v": found.tail_on}
    worst, window, hold = np.inf, np.inf, np.inf
    for name, (early, early_b, strobe, amplify, late) in STROBES.items():
        margin = float(np.min(margins(record, found, early, early_b, strobe)))
        printed[f"{name}_margin_ns"] = margin * 1e9
        worst = min(worst, margin)
        window = min(window, float(np.min(decision_windows(record, found, strobe, amplify))))
        hold = min(hold, float(np.min(decision_windows(record, found, strobe, late, rising=False))))
    printed["strobe_margin_ns"] = worst * 1e9
    printed["decision_window_ns"] = window * 1e9
    printed["input_hold_ns"] = hold * 1e9
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder with levels.txt and strobe.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    found = levels(*read_sweep(folder / "levels.txt"))
    for name, value in figures(waves.read(folder / "strobe.txt"), found).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

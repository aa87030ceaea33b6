"""Stage 2's summing-node differential when its top plate opens, from the kickback bench's two runs.

The bench runs the same cycles twice, first with stage 2's comparators on their strobe and then with the strobe
held low. What the comparators add to the charge that is sampled is the difference of the two readings.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import strobe, waves

EARLY, EARLY_B, STROBE = "phi2e", "phi2eb", "strobe2"
SUM = ("s2sump", "s2sumn")
# init ends at 100 ns, so the first opening after it is left out
START = 150e-9
# the summing node is watched this long after the opening, where the strobe lands
AFTER = 3e-9
MINIMUM_OPENINGS = 2


def openings(record, found):
    """Times at which both devices of the top-plate switch are off, one a cycle after START."""
    pmos_off = waves.crossings(record.time, record[EARLY_B], found.pmos_off, rising=True)
    nmos_off = waves.crossings(record.time, record[EARLY], found.nmos_off, rising=False)
    times = []
    for time in pmos_off[pmos_off > START]:
        if not len(nmos_off) or np.min(np.abs(nmos_off - time)) > strobe.PAIRING:
            raise waves.WaveError(f"no {EARLY} fall within {strobe.PAIRING * 1e9:.0f} ns of {EARLY_B} at {time * 1e9:.3f} ns")
        times.append(max(time, float(nmos_off[np.argmin(np.abs(nmos_off - time))])))
    if len(times) < MINIMUM_OPENINGS:
        raise waves.WaveError(f"the top plate opens {len(times)} times after {START * 1e9:.0f} ns, fewer than {MINIMUM_OPENINGS}")
    return np.array(times)


def differential(record):
    return record[SUM[0]] - record[SUM[1]]


def check_strobe(record, found, times, running):
    """The strobed run must fire after every opening, and the held run never."""
    fires = waves.crossings(record.time, record[STROBE], found.tail_on, rising=True)
    if running:
        for time in times:
            if not np.any((fires > time - strobe.PAIRING) & (fires < time + strobe.PAIRING)):
                raise waves.WaveError(f"{STROBE} does not fire near the opening at {time * 1e9:.3f} ns")
    elif np.max(record[STROBE][record.time > START]) > found.tail_on:
        raise waves.WaveError(f"{STROBE} is not held in the held run")


def figures(strobed, held, found):
    times = openings(strobed, found)
    held_times = openings(held, found)
    if len(held_times) != len(times) or np.max(np.abs(held_times - times)) > 0.1e-9:
        raise waves.WaveError("the two runs open the top plate at different times")
    check_strobe(strobed, found, times, running=True)
    check_strobe(held, found, held_times, running=False)
    at_strobed = np.interp(times, strobed.time, differential(strobed))
    at_held = np.interp(held_times, held.time, differential(held))
    printed = []
    for time, with_strobe, without in zip(times, at_strobed, at_held):
        printed += [("open_ns", time * 1e9), ("strobed_mv", with_strobe * 1e3), ("held_mv", without * 1e3),
                    ("kick_sampled_mv", (with_strobe - without) * 1e3)]
        window = (strobed.time >= time) & (strobed.time <= time + AFTER)
        moved = differential(strobed)[window] - np.interp(strobed.time[window], held.time, differential(held))
        printed.append(("kick_after_mv", float(np.max(np.abs(moved))) * 1e3))
    worst = max(abs(value) for name, value in printed if name == "kick_sampled_mv")
    printed.append(("sampled_kick_mv", worst))
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder with levels.txt, strobed.txt and held.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    found = strobe.levels(*strobe.read_sweep(folder / "levels.txt"))
    for name, value in figures(waves.read(folder / "strobed.txt"), waves.read(folder / "held.txt"), found):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

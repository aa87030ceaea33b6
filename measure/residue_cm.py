"""Common mode of the ota12 residue against the ladder taps, from the residue_cm bench's waveforms.

ota12 holds a residue in both phases (stage 1's in phi2, stage 2's in phi1), which the next stage samples when the
early phase falls. The common mode of o12p and o12n is read just before every such fall in a phase that starts after
init has fallen, against the common mode of t3 and t5, which the
stage comparators take as their reference pair. The taps are averaged over the phase, since the comparators' kickback
moves them for a few nanoseconds near the phase ends.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

PHASES = ("phi1e", "phi2e")
RESIDUE = ("o12p", "o12n")
TAPS = ("t3", "t5")
# read this long before an early phase falls, clear of the switching
MARGIN = 0.5e-9
# the two phases of the settling cycle that the logic runs between init and the zero sample
SKIP = 2


def pulses(record, name):
    """(rise, fall) of every complete high pulse of a phase."""
    phase = record[name]
    level = 0.5 * float(np.max(phase))
    rises = waves.crossings(record.time, phase, level, rising=True)
    falls = waves.crossings(record.time, phase, level, rising=False)
    return [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]


def init_end(record, name="init"):
    """The one fall of init; a logic that raises init just after power-up may start it low."""
    init = record[name]
    falls = waves.crossings(record.time, init, 0.5 * float(np.max(init)), rising=False)
    if len(falls) != 1:
        raise waves.WaveError(f"init falls {len(falls)} times, not once")
    return falls[0]


def errors(record, residue_pair=RESIDUE, phases=PHASES, taps_pair=TAPS, init="init", after=0.0):
    """(phase name, time, residue common mode, error in volts) at the end of each amplify phase after init.

    With after, only the phases that start after that time count, and none is skipped.
    """
    start = max(init_end(record, init), after)
    phases = sorted((fall, rise, name) for name in phases for rise, fall in pulses(record, name) if rise > start)
    phases = phases if after else phases[SKIP:]
    if not phases:
        raise waves.WaveError("no complete phase after init")
    taps = 0.5 * (record[taps_pair[0]] + record[taps_pair[1]])
    found = []
    for fall, rise, name in phases:
        time = fall - MARGIN
        residue = 0.5 * (record.at(residue_pair[0], time) + record.at(residue_pair[1], time))
        inside = (record.time >= rise) & (record.time <= time)
        if np.count_nonzero(inside) < 2:
            raise waves.WaveError(f"{name} at {time:.4g} s has too few points to average the taps")
        level = np.trapezoid(taps[inside], record.time[inside]) / (record.time[inside][-1] - record.time[inside][0])
        found.append((name, time, float(residue), float(residue - level)))
    return found


def worst(found):
    return max(found, key=lambda item: abs(item[3]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: residue_cm.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "residue_cm.txt")
    found = errors(waves.read(path))
    errors_mv = np.array([item[3] for item in found]) * 1e3
    name, time, residue, error = worst(found)
    print(f"residue_cm_v = {residue:.5f}")
    print(f"residue_cm_mean_mv = {np.mean(errors_mv):.3f}")
    print(f"residue_cm_spread_mv = {np.ptp(errors_mv):.3f}")
    print(f"residue_cm_error_mv = {error * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

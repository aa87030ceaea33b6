"""Trip points of a stage's two comparators from the stage bench's ramps.

Each rise of the strobe gives both comparators one decision on the residue (vinp - vinn) just before it. dh fires
above +125 mV and dl above -125 mV; a trip point lies between the highest residue on which its comparator did not
fire and the lowest on which it did.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves
from .comparator_offset import trip_point

STROBE = "strobe"
SUPPLY = "avdd"
RESIDUE = ("vinp", "vinn")
THRESHOLDS = {"dh": 0.125, "dl": -0.125}
# the residue is read just before the strobe rises, and the held decision just before the strobe falls
BEFORE = 0.2e-9


def strobes(record):
    """(rise, fall) of every complete strobe pulse."""
    level = 0.5 * float(np.median(record[SUPPLY]))
    rises = waves.crossings(record.time, record[STROBE], level, rising=True)
    falls = waves.crossings(record.time, record[STROBE], level, rising=False)
    pulses = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not pulses:
        raise waves.WaveError(f"{STROBE} has no complete pulse")
    return pulses


def errors(record):
    """Trip point less threshold, in volts, for dh and dl."""
    pulses = strobes(record)
    rises = np.array([rise for rise, _ in pulses]) - BEFORE
    held = np.array([fall for _, fall in pulses]) - BEFORE
    residues = record.at(RESIDUE[0], rises) - record.at(RESIDUE[1], rises)
    supply = record.at(SUPPLY, held)
    found = {}
    for name, threshold in THRESHOLDS.items():
        try:
            found[name] = trip_point(residues, record.at(name, held) > supply / 2) - threshold
        except waves.WaveError as error:
            raise waves.WaveError(f"{name}: {error}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: stage.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "stage.txt")
    record = waves.read(path)
    found = errors(record)
    for name, error in found.items():
        print(f"{name}_trip_error_mv = {error * 1e3:.3f}")
    for error in found.values():
        print(f"trip_error_mv = {error * 1e3:.3f}")
    first = strobes(record)[0][0] - BEFORE
    print(f"tap_difference_mv = {(record.at('t5', first) - record.at('t3', first)) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

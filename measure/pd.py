"""Wake-ups around a power-down, from the pd bench's waveforms: the zero code with either input held."""

import argparse
import os
import sys
from pathlib import Path

from . import dc, waves


def pair(record):
    """(held input, wake time, zero code) of each complete wake-up; there must be two, of opposite inputs."""
    found, _ = dc.wakes(record, waves.codes(record))
    if len(found) != 2:
        raise waves.WaveError(f"the record has {len(found)} complete wake-ups, two are needed")
    wakes = [(dc.held_input(record, release, wake), wake, zero_code) for release, wake, zero_code, _ in found]
    if wakes[0][0] * wakes[1][0] >= 0:
        raise waves.WaveError("the two wake-ups do not hold inputs of opposite sign")
    return wakes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: pd.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "pd.txt")
    wakes = pair(waves.read(path))
    for held, wake, zero_code in wakes:
        print(f"held_input_v = {held:.4f}")
        print(f"zero_code = {zero_code}")
        print(f"wake_us = {wake * 1e6:.4f}")
    print(f"zero_shift_lsb = {abs(wakes[0][2] - wakes[1][2])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Stage-1 settling error from the settle bench's waveforms.

The bench stretches the amplify phase of chosen cycles. The residue when the phase would have ended at the
cycle's own rate is compared with the residue at the end of the stretched phase, its final value.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

PHASE = "phi2e"
RESIDUE = ("o12p", "o12n")
# the end of a stretched phase is read this long before its fall, clear of the switching
MARGIN = 0.5e-9


def errors(record):
    """(period, error in volts, final residue) for each stretched phase."""
    phase = record[PHASE]
    level = 0.5 * float(np.max(phase))
    rises = waves.crossings(record.time, phase, level, rising=True)
    falls = waves.crossings(record.time, phase, level, rising=False)
    pulses = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    residue = record[RESIDUE[0]] - record[RESIDUE[1]]
    found = []
    for previous, current in zip(pulses, pulses[1:]):
        normal = previous[1] - previous[0]
        if current[1] - current[0] < 1.5 * normal:
            continue
        early, final = np.interp([current[0] + normal, current[1] - MARGIN], record.time, residue)
        found.append((current[0] - previous[0], abs(early - final), final))
    if not found:
        raise waves.WaveError(f"{PHASE} has no stretched phase")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: settle.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "settle.txt")
    for period, error, final in errors(waves.read(path)):
        name = "error_20msps_mv" if period < 75e-9 else "error_mv"
        print(f"residue_v = {final:.5f}")
        print(f"{name} = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

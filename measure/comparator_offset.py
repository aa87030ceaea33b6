"""Comparator trip points from the comparator offset bench's waveforms.

Each rise of the even strobe gives every comparator one decision on the residue that its OTA holds just before
the strobe. A comparator's trip point lies between the highest residue on which it did not fire and the lowest
on which it fired.
"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import waves

STROBE = "cmp_even"
SUPPLY = "avdd"
TAPS = ("t3", "t5")
# the residue is read just before the strobe rises, and the held decision just before the strobe falls
BEFORE = 0.2e-9
# flash lsb at the ota output, 32 converter lsb of 7.8125 mV
FLASH_LSB = 0.25
# the hysteresis of the latch is under a millivolt; decisions that disagree by more are a broken record
OVERLAP = 2e-3
# settling is judged by how far the residue moves over 4 ns that end 1 ns before a strobe crosses half supply,
# since the strobe's own edge starts to kick the residue about 0.5 ns before that crossing
DRIFT = 4e-9
SETTLED = 1e-9


class OutsideSearch(waves.WaveError):
    """A comparator that fired on every residue of the search, or on none: its trip point lies beyond bound."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


@dataclasses.dataclass(frozen=True)
class Comparator:
    name: str
    residue: tuple
    decision: str
    threshold: float


STAGE = (
    Comparator("stage_high", ("o12p", "o12n"), "d2h", 0.125),
    Comparator("stage_low", ("o12p", "o12n"), "d2l", -0.125),
)
FLASH = (
    Comparator("flash_low", ("o5p", "o5n"), "f1", -0.375),
    Comparator("flash_mid", ("o5p", "o5n"), "f2", -0.125),
    Comparator("flash_high", ("o5p", "o5n"), "f3", 0.125),
)


def strobes(record):
    """(rise, fall) of every complete pulse of the even strobe."""
    level = 0.5 * float(np.median(record[SUPPLY]))
    rises = waves.crossings(record.time, record[STROBE], level, rising=True)
    falls = waves.crossings(record.time, record[STROBE], level, rising=False)
    pulses = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not pulses:
        raise waves.WaveError(f"{STROBE} has no complete pulse")
    return pulses


def residue(record, pair, times):
    return record.at(pair[0], times) - record.at(pair[1], times)


def samples(record, comparator, pulses):
    """Residue before each strobe, and whether the comparator fired on it."""
    rises = np.array([rise for rise, _ in pulses])
    held = np.array([fall - BEFORE for _, fall in pulses])
    supply = record.at(SUPPLY, held)
    return residue(record, comparator.residue, rises - BEFORE), record.at(comparator.decision, held) > supply / 2


def trip_point(residues, fired):
    """Midpoint of the highest residue that did not fire and the lowest that did."""
    residues = np.asarray(residues, dtype=float)
    fired = np.asarray(fired, dtype=bool)
    if residues.size == 0 or residues.shape != fired.shape:
        raise waves.WaveError(f"{residues.size} residues for {fired.size} decisions")
    if not fired.any() or fired.all():
        side = "every" if fired.all() else "no"
        bound = residues.min() if fired.all() else residues.max()
        raise OutsideSearch(f"the comparator fired on {side} residue from {residues.min() * 1e3:.1f} to "
                            f"{residues.max() * 1e3:.1f} mV, so its trip point lies beyond {bound * 1e3:.1f} mV",
                            bound)
    lowest_fired = residues[fired].min()
    highest_quiet = residues[~fired].max()
    if highest_quiet - lowest_fired > OVERLAP:
        raise waves.WaveError(f"the comparator stayed low at {highest_quiet * 1e3:.2f} mV but fired at "
                              f"{lowest_fired * 1e3:.2f} mV")
    return 0.5 * (lowest_fired + highest_quiet)


def errors(record, comparators):
    """Trip point less threshold, in volts, for each comparator.

    A trip point beyond the search is given as the search's edge, which lies outside every row's limits, and a
    note says so.
    """
    pulses = strobes(record)
    found = {}
    for comparator in comparators:
        try:
            trip = trip_point(*samples(record, comparator, pulses))
        except OutsideSearch as error:
            print(f"note: {comparator.name}: {error}")
            trip = error.bound
        except waves.WaveError as error:
            raise waves.WaveError(f"{comparator.name}: {error}") from None
        found[comparator.name] = trip - comparator.threshold
    return found


def common_mode(record, pair):
    """Residue common mode less the taps' common mode, averaged over the strobes."""
    rises = np.array([rise for rise, _ in strobes(record)]) - BEFORE
    output = 0.5 * (record.at(pair[0], rises) + record.at(pair[1], rises))
    taps = 0.5 * (record.at(TAPS[0], rises) + record.at(TAPS[1], rises))
    return float(np.mean(output - taps))


def drift(record, pair):
    """Largest change of the residue over DRIFT before any strobe, as a magnitude."""
    rises = np.array([rise for rise, _ in strobes(record)]) - SETTLED
    change = residue(record, pair, rises) - residue(record, pair, rises - DRIFT)
    return float(np.max(np.abs(change)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: comparator_offset.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "comparator_offset.txt")
    record = waves.read(path)
    stage = errors(record, STAGE)
    flash = errors(record, FLASH)

    for name, error in stage.items():
        print(f"{name}_offset_mv = {error * 1e3:.3f}")
    for error in stage.values():
        print(f"stage_offset_mv = {error * 1e3:.3f}")
    for name, error in flash.items():
        print(f"{name}_error_mv = {error * 1e3:.3f}")
    for error in flash.values():
        print(f"flash_error_lsb = {error / FLASH_LSB:.4f}")
    print(f"stage_cm_mv = {common_mode(record, STAGE[0].residue) * 1e3:.2f}")
    print(f"flash_cm_mv = {common_mode(record, FLASH[0].residue) * 1e3:.2f}")
    print(f"stage_drift_mv = {drift(record, STAGE[0].residue) * 1e3:.4f}")
    print(f"flash_drift_mv = {drift(record, FLASH[0].residue) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

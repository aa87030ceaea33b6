"""Wake-up time and offset from the dc bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import residue_cm, static, waves

LSB = 1.0 / 128
LATENCY = 4
# a release followed by power-down this soon was cut short on purpose, and has no wake-up of its own
INTERRUPTED = 0.6e-6


def input_lsb(record, times):
    return (record.at("srcp", times) - record.at("srcn", times)) / LSB


def wakes(record, samples):
    """(release, wake time, zero code) for each wake-up that was not cut short by power-down."""
    pin = record["pd_board"]
    level = 0.5 * float(np.max(pin))
    releases = waves.crossings(record.time, pin, level, rising=False)
    downs = waves.crossings(record.time, pin, level, rising=True)
    period = float(np.median(np.diff([sample.time for sample in samples])))
    found = []
    for release in releases:
        later = downs[downs > release]
        end = later[0] if len(later) else record.time[-1]
        if len(later) and end - release < INTERRUPTED:
            continue
        inside = [sample for sample in samples if release < sample.issued < end]

        def ideal(time):
            return static.MID_CODE + float(input_lsb(record, time - LATENCY * period))

        valid = [sample for sample in inside if sample.valid]
        if not valid:
            raise waves.WaveError(f"no valid code after the release at {release * 1e6:.3f} us")
        try:
            wake = static.wake_time(release, inside, ideal)
        except ValueError:
            # never within 1 lsb: the whole window is printed, which fails the row and keeps the other figures
            print(f"note: no code within 1 lsb of ideal after the release at {release * 1e6:.3f} us")
            wake = end - release
        found.append((release, wake, valid[0].zero_code, inside))
    if not found:
        raise waves.WaveError("the record has no complete wake-up")
    return found, period


def steps(record, inside, period):
    """Inputs (lsb) and codes of the quarter-lsb steps around zero after the last wake-up, one code a step.

    Above 10 MS/s a step lasts more than one sample, and the last one is held to the end of the record, so only
    the first code of each step is kept.
    """
    inputs, codes = [], []
    for sample in inside:
        if not sample.valid:
            continue
        level = float(input_lsb(record, sample.time - LATENCY * period))
        if abs(level) <= 1.01 and abs(level * 4 - round(level * 4)) < 0.02 and round(level * 4) / 4 not in inputs:
            inputs.append(round(level * 4) / 4)
            codes.append(sample.code)
    return inputs, codes


def held_input(record, release, wake):
    """Differential input (V) held through a wake-up, read halfway between release and the first good code."""
    return float(record.at("srcp", release + wake / 2) - record.at("srcn", release + wake / 2))


def residue_common_modes(record, after=0.0):
    """Worst residue common mode less that of the stage taps (V) of each ota, at the ends of its amplify phases.

    Only the phases that start after the time after count: the common mode is still settling from the init level
    for a few cycles after init falls.
    """
    phases = ("xanalog.phi1e", "xanalog.phi2e")
    taps = ("xanalog.t3", "xanalog.t5")
    found = {}
    for ota in ("o12", "o34", "o5"):
        pair = (f"xanalog.{ota}p", f"xanalog.{ota}n")
        # ota5 idles at the taps' mid-point in phi1 and amplifies only in phi2
        own = phases[1:] if ota == "o5" else phases
        found[ota] = residue_cm.worst(residue_cm.errors(record, pair, own, taps, after=after))[3]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: dc.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "dc.txt")
    record = waves.read(path)
    samples = waves.codes(record)
    found, period = wakes(record, samples)
    release, wake, zero_code, inside = found[-1]
    inputs, codes = steps(record, inside, period)
    corrected = static.offset_lsb(inputs, codes)
    raw = corrected + zero_code - static.MID_CODE
    print(f"held_input_v = {held_input(record, release, wake):.4f}")
    print(f"zero_code = {zero_code}")
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"offset_lsb = {abs(corrected):.4f}")
    print(f"raw_offset_mv = {raw * LSB * 1e3:.4f}")
    for ota, common in residue_common_modes(record, release + wake).items():
        print(f"residue_cm_{ota}_mv = {common * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

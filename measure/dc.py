"""Wake-up time and offset from the dc bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import residue_cm, static, waves

LSB = 1.0 / 128
LATENCY = 4
# bias lines and ladder taps that the zero sample depends on
BIAS_LINES = ("vcmi", "vbcm", "vbn", "vbp", "vbnc", "vbpc")
TAPS = ("t1", "t3", "t4", "t5", "t7")
LINES = BIAS_LINES + TAPS
EDGE_TOLERANCE = 0.02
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


def code_offsets(record, inside, period, zero_code):
    """(issued, code, offset in lsb) of every valid code after the zero conversion of a wake-up.

    Each input must sit on an ideal code edge, half an LSB from a code centre. A code there shows the offset after
    subtraction to within half an LSB: an offset inside +-1 LSB gives +-0.5, one outside gives 1.5 or more.
    """
    found = []
    for sample in inside:
        if not sample.valid:
            continue
        if sample.zero_code != zero_code:
            raise waves.WaveError(f"the zero code changes within a wake-up at {sample.time * 1e6:.3f} us")
        level = float(input_lsb(record, sample.time - LATENCY * period))
        if abs(abs(level - np.floor(level)) - 0.5) > EDGE_TOLERANCE:
            raise waves.WaveError(f"the input of the code at {sample.time * 1e6:.3f} us is {level:.3f} lsb, not on a code edge")
        found.append((sample.issued, sample.code, sample.code - static.MID_CODE - level))
    if len(found) < 3:
        raise waves.WaveError(f"the wake-up has {len(found)} valid codes, at least three are needed")
    return found


def zero_cycle(record, name="zero"):
    """(rise, fall) of the one pulse of zero, the cycle of the zero sample."""
    pulse = record[name]
    level = 0.5 * float(np.max(pulse))
    rises = waves.crossings(record.time, pulse, level, rising=True)
    falls = waves.crossings(record.time, pulse, level, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise waves.WaveError(f"{name} has {len(rises)} rises and {len(falls)} falls, not one pulse")
    return float(rises[0]), float(falls[0])


def mean(record, name, start, end):
    inside = (record.time >= start) & (record.time <= end)
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError(f"{name} has too few points from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    time = record.time[inside]
    return float(np.trapezoid(record[name][inside], time) / (time[-1] - time[0]))


def line_errors(record, lines=LINES):
    """Each line's mean over the zero sample's cycle less its mean over the last cycle of the record (V)."""
    start, end = zero_cycle(record)
    length = end - start
    if record.time[-1] - length < end + length:
        raise waves.WaveError("the record ends too soon after the zero sample to give the lines' final values")
    return {line: mean(record, f"xanalog.{line}", start, end) - mean(record, f"xanalog.{line}", record.time[-1] - length,
                                                                      record.time[-1]) for line in lines}


def zero_residue_common_mode(record):
    """ota12's residue common mode less the taps' (V), at the end of stage 1's amplify phase of the zero sample."""
    start, _ = zero_cycle(record)
    found = residue_cm.errors(record, ("xanalog.o12p", "xanalog.o12n"), ("xanalog.phi2e",), ("xanalog.t3", "xanalog.t5"),
                              after=start)
    return found[0][3]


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
    offsets = code_offsets(record, inside, period, zero_code)
    worst = max(offsets, key=lambda item: abs(item[2]))
    print(f"held_input_v = {held_input(record, release, wake):.4f}")
    print(f"zero_code = {zero_code}")
    print(f"wake_us = {wake * 1e6:.4f}")
    print("codes after the zero conversion: " + " ".join(str(code) for _, code, _ in offsets))
    print(f"offset_lsb = {abs(worst[2]):.4f}")
    print(f"worst_code_us = {(worst[0] - release) * 1e6:.4f}")
    print(f"raw_offset_mv = {(offsets[-1][2] + zero_code - static.MID_CODE) * LSB * 1e3:.4f}")
    errors = line_errors(record)
    for line, error in errors.items():
        print(f"zero_{line}_mv = {error * 1e3:.2f}")
    print(f"zero_bias_error_mv = {max((errors[line] for line in BIAS_LINES), key=abs) * 1e3:.2f}")
    print(f"zero_tap_error_mv = {max((errors[line] for line in TAPS), key=abs) * 1e3:.2f}")
    print(f"zero_residue_cm_mv = {zero_residue_common_mode(record) * 1e3:.2f}")
    first_valid = min(sample.issued for sample in inside if sample.valid)
    for ota, common in residue_common_modes(record, first_valid).items():
        print(f"residue_cm_{ota}_mv = {common * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

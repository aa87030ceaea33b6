"""ENOB of the whole converter's 64-sample coherent sine, from the convert bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import dc, spectrum, static, waves

RECORD = 64
CYCLES = 29
FULL_SCALE_LSB = 64


def overrange_errors(record, samples):
    """Error (lsb) of each first valid code whose input is inside the range after one beyond it.

    Returns the errors after a positive and after a negative overrange, in that order, each list non-empty.
    """
    valid = [sample for sample in samples if sample.valid]
    if len(valid) < 2:
        raise waves.WaveError("too few valid codes for the overrange case")
    period = float(np.median(np.diff([sample.time for sample in valid])))
    levels = [float(dc.input_lsb(record, sample.time - dc.LATENCY * period)) for sample in valid]
    after = {1: [], -1: []}
    for index in range(1, len(valid)):
        before, level = levels[index - 1], levels[index]
        if abs(before) > FULL_SCALE_LSB and abs(level) < FULL_SCALE_LSB - 1:
            after[1 if before > 0 else -1].append(valid[index].code - (static.MID_CODE + level))
    if not after[1] or not after[-1]:
        raise waves.WaveError("the record has no return from an overrange of each sign")
    return after[1], after[-1]


def record(samples):
    valid = [sample for sample in samples if sample.valid]
    if len(valid) < RECORD:
        raise waves.WaveError(f"only {len(valid)} valid codes in the run, {RECORD} needed")
    return valid[:RECORD]


def plot(chosen, path):
    """The record folded onto one period of its sine, beside its spectrum."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = np.array([sample.code for sample in chosen])
    phase = spectrum.folded_phase(len(codes), CYCLES)
    order = np.argsort(phase)
    figure, (folded, spectral) = pyplot.subplots(1, 2, figsize=(8, 3), dpi=72)
    folded.plot(phase[order], codes[order], "o-", markersize=3, linewidth=0.8)
    folded.set_xlabel("phase of the input sine (periods)")
    folded.set_ylabel("output code")
    folded.set_ylim(-4, 131)
    folded.grid(alpha=0.3)
    bins = np.arange(1, len(codes) // 2 + 1) / len(codes)
    spectral.plot(bins, spectrum.power_dbfs(codes), linewidth=0.8)
    spectral.set_xlabel("frequency / fs")
    spectral.set_ylabel("dBFS")
    spectral.set_xlim(0, 0.5)
    spectral.set_ylim(-80, 5)
    spectral.set_title(f"ENOB {spectrum.enob(codes, CYCLES):.2f} bit", fontsize=9)
    spectral.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def model_agreement(folder, netlist, chosen):
    """Model error (lsb) against this run's record (chosen), the model's own zero code and the codes that differ.

    The model's parameters come from block simulations with the models and corner of this very run, whose header
    is taken from the deck that signoff composed, and with its netlist, so the core is the extracted one.
    """
    from . import model, model_params

    folder = Path(folder)
    header = model_params.header_of(folder / "run.sp", folder / "model_header.spice")
    values = model_params.extract(header, netlist, folder)
    params = folder / "model_params.txt"
    model_params.write(values, params, f"corner of {folder / 'run.sp'}")
    return model.agreement(chosen, params, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: convert.txt in $SIGNOFF_DIR)")
    parser.add_argument("--codes", action="store_true", help="print the record's codes")
    parser.add_argument("--plot", help="write a PNG of the record here")
    parser.add_argument("--model", action="store_true",
                        help="compare the real-number model with the record (needs the run folder of signoff)")
    args = parser.parse_args(argv)
    path = Path(args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "convert.txt")
    wave = waves.read(path)
    samples = waves.codes(wave)
    chosen = record(samples)
    codes = [sample.code for sample in chosen]
    if args.codes:
        print("codes:", " ".join(map(str, codes)))
    print(f"first_code_us = {chosen[0].issued * 1e6:.4f}")
    print(f"enob_bits = {spectrum.enob(codes, CYCLES):.4f}")
    high, low = overrange_errors(wave, samples[samples.index(chosen[-1]) + 1:])
    print(f"overrange_high_error_lsb = {max(high, key=abs):.4f}")
    print(f"overrange_low_error_lsb = {max(low, key=abs):.4f}")
    print(f"overrange_error_lsb = {max(map(abs, high + low)):.4f}")
    if args.model:
        folder = Path(os.environ.get("SIGNOFF_DIR", path.parent))
        netlist = os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice"
        error, zero_code, differing = model_agreement(folder, netlist, chosen)
        print(f"model_zero_code = {zero_code}")
        print(f"model_differing_codes = {differing}")
        print(f"model_error_lsb = {error:.4f}")
    if args.plot:
        plot(chosen, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())

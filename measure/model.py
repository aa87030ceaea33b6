"""ENOB of the real-number model of ratio_analog, and its agreement with a transistor record."""

import argparse
import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_params, spectrum, waves

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/ratio_model_tb.sv", "model/ratio_model_top.sv", "model/ratio_analog_model.sv",
           "rtl/ratio_ctrl.sv"]

RECORD = 1024
CYCLES = 509
AMPLITUDE = 0.48
PERIOD = 100e-9
FIRST_EDGE = 0.5e-9
LSB = 1.0 / 128
MID_CODE = 64


class ModelError(RuntimeError):
    """A parameter file, a simulation or a record that the model's figures can't come from."""


def read_params(path):
    """Parameters as a dict of floats, with every name that the model reads present."""
    try:
        return model_params.read(path)
    except model_params.ParameterError as error:
        raise ModelError(str(error)) from None


def write_params(values, path):
    Path(path).write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return Path(path)


@dataclasses.dataclass
class Codes:
    cycle: np.ndarray
    valid: np.ndarray
    code: np.ndarray
    zero_code: np.ndarray
    raw_code: np.ndarray

    def record(self, count):
        """The first count valid codes, with their cycles, zero codes and raw codes."""
        index = np.nonzero(self.valid)[0]
        if len(index) < count:
            raise ModelError(f"only {len(index)} valid codes from the model, {count} needed")
        index = index[:count]
        return Codes(self.cycle[index], self.valid[index], self.code[index], self.zero_code[index],
                     self.raw_code[index])


def read_codes(path):
    """The testbench's file: one line a cycle, 'cycle valid code zero_code raw_code'."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            row = [int(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path} line {number} is not five integers: {line}") from None
        if len(row) != 5:
            raise ModelError(f"{path} line {number} is not five integers: {line}")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path} holds no cycles")
    data = np.array(rows, dtype=int)
    return Codes(data[:, 0], data[:, 1].astype(bool), data[:, 2], data[:, 3], data[:, 4])


def compile_model(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = (workdir / "ratio_model.vvp").resolve()
    command = ["iverilog", "-g2012", "-s", "ratio_model_tb", "-o", str(binary)] + [str(ROOT / s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or not binary.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(params, workdir, kind="sine", samples=RECORD, cycles=CYCLES, amplitude=AMPLITUDE, binary=None,
              seed=None):
    """Run the model's testbench on one record and return its codes.

    params is a parameter file. kind is sine (a coherent record of samples codes with cycles periods), convert
    (the convert bench's own input) or ramp (from -amplitude to +amplitude over the record).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = binary or compile_model(workdir)
    out = workdir / f"codes_{kind}.txt"
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(Path(binary).resolve()), f"+params={Path(params).resolve()}", f"+out={out.resolve()}",
               f"+input={kind}", f"+samples={samples}", f"+cycles={cycles}", f"+amplitude={amplitude}"]
    if seed is not None:
        command.append(f"+noise_seed={seed}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    log = result.stdout + result.stderr
    # a $fatal message or a runtime error counts as a failure whatever the exit code
    if result.returncode or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"the model's simulation failed:\n{log}")
    return read_codes(out)


def sine_fit(record, cycles):
    """Four-parameter sine fit (IEEE 1241): amplitude, rms of the residual, and the fitted frequency in cycles.

    The three-parameter fit at the nominal frequency gives the start, and scipy refines all four.
    """
    from scipy.optimize import least_squares

    record = np.asarray(record, dtype=float)
    count = len(record)
    if record.ndim != 1 or count < 8 or not np.all(np.isfinite(record)):
        raise ValueError("a sine fit needs a finite record of at least 8 samples")
    index = np.arange(count)

    def basis(frequency):
        phase = 2 * np.pi * frequency * index / count
        return np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])

    start, *_ = np.linalg.lstsq(basis(cycles), record, rcond=None)

    def residual(guess):
        return basis(guess[3]) @ guess[:3] - record

    fit = least_squares(residual, np.append(start, cycles), x_scale=[1, 1, 1, 1e-3])
    amplitude = math.hypot(fit.x[0], fit.x[1])
    rms = math.sqrt(np.mean(residual(fit.x) ** 2))
    return amplitude, rms, float(fit.x[3])


def fit_enob(record, cycles):
    """ENOB from the residual of the four-parameter fit, on the same footing as the FFT's SINAD."""
    amplitude, rms, _ = sine_fit(record, cycles)
    if rms == 0:
        return math.inf
    return (20 * math.log10(amplitude / math.sqrt(2) / rms) - 1.76) / 6.02


def cycle_of(times):
    """Clock cycle of each time, counted from the first rising edge of the convert bench's clock."""
    return np.rint((np.asarray(times, dtype=float) - FIRST_EDGE) / PERIOD).astype(int)


def agreement(chosen, params, workdir):
    """Largest difference (lsb) between the model's codes and a transistor record, the model's own zero code, and
    how many of the record's codes differ.

    chosen is the transistor record, as samples of waves.codes. The model's codes are taken from its raw codes
    corrected with the transistor run's zero code, so that two zero codes rounded on either side of half an lsb
    don't count as a model error.
    """
    if not chosen:
        raise ModelError("the transistor record is empty")
    transistor_zero = chosen[0].zero_code
    cycles = cycle_of([sample.issued for sample in chosen])
    last = int(cycles[-1])

    model = run_model(params, workdir, kind="convert", samples=len(chosen) + 16)
    if model.cycle[-1] < last:
        raise ModelError(f"the model's record ends at cycle {model.cycle[-1]}, before the bench's {last}")
    errors = []
    for sample, cycle in zip(chosen, cycles):
        where = np.nonzero(model.cycle == cycle)[0]
        if not len(where) or not model.valid[where[0]]:
            raise ModelError(f"the model has no valid code in cycle {cycle}, where the bench has one")
        code = int(np.clip(model.raw_code[where[0]] - transistor_zero + MID_CODE, 0, 127))
        errors.append(code - sample.code)
    first = np.nonzero(model.valid)[0][0]
    return float(max(map(abs, errors))), int(model.zero_code[first]), int(np.count_nonzero(errors))


def block_params(out):
    """Parameter file from the block simulations, through the header and netlist that signoff gives."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; give --params outside signoff")
    command = [sys.executable, "-m", "measure.model_params", "--header", header, "--netlist", netlist,
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode:
        raise ModelError(f"the block simulations failed (exit {result.returncode})")
    read_params(out)
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="a parameter file, in place of the block simulations")
    parser.add_argument("--workdir", help="where the model runs (default: $SIGNOFF_DIR, else build/model)")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        params = Path(args.params) if args.params else block_params(workdir / "model_params.txt")
        values = read_params(params)
        binary = compile_model(workdir)
        record = run_model(params, workdir, binary=binary).record(RECORD)
        print(f"noise_rms_mv = {values['noise_rms'] * 1e3:.4f}")
        print(f"zero_code = {record.zero_code[0]}")
        print(f"enob_fit_bits = {fit_enob(record.code, CYCLES):.4f}")
        print(f"enob_bits = {spectrum.enob(record.code, CYCLES):.4f}")
    except (ModelError, waves.WaveError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

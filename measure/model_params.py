"""Parameters of the real-number model, from block simulations of the circuit at one corner.

The decks in benches/model are run with the models and parameters of the corner (the header that signoff
writes) and the cells that a bench simulates (its netlist, extracted where drawn), and the results are written
as one 'name = value' line each, in SI units.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
BOLTZMANN = 1.380649e-23

# every name the model reads, in the order written
NAMES = ["ota_gain", "ota_slew", "loop_tau", "cs_a", "cf_a", "cs_b", "cf_b", "cin", "amplify_time",
         "sample_delay", "input_tau", "input_cap", "ron_1", "ron_2", "ron_3", "ron_4", "ron_5", "comparator_delay",
         "tap1", "tap3", "tap5", "tap7", "refp", "refn", "stage_trip_high", "stage_trip_low", "comparator_cm_gain", "residue_cm",
         "flash_trip1", "flash_trip2", "flash_trip3", "noise_rms"]
# the comparator's second trip point is taken this far below the taps' common mode
CM_STEP = 0.05

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
INSTANCE = re.compile(r"(?im)^\s*x\S*\s.*?\s(sky130_fd_sc_hd__\w+)\s*(?:$|\s\w+=)")
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"^Undefined parameter|Unable to open")


class ParameterError(Exception):
    pass


def read(path):
    """{name: value} of a parameter file. Every name of NAMES must be there, as a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = VALUE.match(line)
        if not match:
            raise ParameterError(f"{path}:{number}: not 'name = value': {line}")
        try:
            value = float(match[2])
        except ValueError:
            raise ParameterError(f"{path}:{number}: {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: {match[1]} is {value}")
        found[match[1]] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return found


def write(values, path, source):
    lines = [f"# model parameters from block simulations, written by measure/model_params.py", f"# {source}"]
    lines += [f"{name} = {values[name]:.6e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def printed(text):
    """{name: value} of the 'name = number' lines of an ngspice log."""
    found = {}
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def _inline(path, defined, seen=()):
    """The deck's lines with its includes read in, less the cells that the netlist already defines."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        other = (path.parent / match[1]).resolve()
        if not other.is_file():
            raise ParameterError(f"{path}: no file {other}")
        text = other.read_text()
        if set(SUBCKT.findall(text)) & defined or other in seen:
            continue
        lines += _inline(other, defined, (*seen, other))
    return lines


def _kit_cells(text, defined):
    """Subcircuits of the kit's standard cells that the text instantiates and nobody defines."""
    wanted = {name.lower() for name in INSTANCE.findall(text)} - {name.lower() for name in defined}
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise ParameterError(f"no standard-cell netlist {library}")
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", library.read_text()):
        if match[1].lower() in wanted:
            found[match[1].lower()] = match[0]
    if missing := wanted - set(found):
        raise ParameterError(f"no kit cell {', '.join(sorted(missing))}")
    return "\n".join(found.values())


def compose(deck, header, netlist):
    """A runnable deck: the title, the netlist, the deck's body, then the header, whose parameters then win."""
    netlist_text = Path(netlist).read_text()
    defined = {name for name in SUBCKT.findall(netlist_text)}
    lines = _inline(Path(deck), {name.lower() for name in defined} | defined)
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    body = "\n".join(body)
    if re.search(r"(?im)^\s*\.subckt\s+ratio_core\b(?:(?!^\s*\.ends).)*xota_cmfb", netlist_text, re.S):
        body = body.replace("xcore.xota.cmfb", "xcore.xota_cmfb")
    kit = _kit_cells(body, defined)
    return f"{title}\n.include \"{Path(netlist).resolve()}\"\n{kit}\n{body}\n.include \"{Path(header).resolve()}\"\n.end\n"


def simulate(name, header, netlist, folder):
    """Run one deck of benches/model (or the comparator_offset bench) and return what it printed."""
    deck = DECKS / f"{name}.sp" if (DECKS / f"{name}.sp").is_file() else ROOT / "benches" / f"{name}.sp"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / f"model_{name}.sp"
    run.write_text(compose(deck, header, netlist))
    log = folder / f"model_{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise ParameterError(f"ngspice failed on {run.name} ({found[0] if found else f'exit {done.returncode}'}); see {log}")
    return printed(text)


def header_of(deck, path):
    """Write the header of a deck that signoff composed (its title, then the header, then the cells) to path.

    A deck bench's post script gets no header of its own, so it takes the one that its simulation ran with.
    """
    lines = Path(deck).read_text().split("\n")
    end = next((number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"), None)
    if end is None or not any(line.lower().startswith(".temp") for line in lines[1:end]):
        raise ParameterError(f"{deck} has no models and temperature ahead of '.include cells.spice'")
    Path(path).write_text("\n".join(lines[1:end]) + "\n")
    return path


def temperature(header):
    match = re.search(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not match:
        raise ParameterError(f"{header} sets no temperature")
    return float(match[1])


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ParameterError(f"the {deck} deck printed no {', '.join(missing)}")
    return [values[name] for name in names]


def derive(timing, mdac, noise, residue, celsius, switch, trips):
    """The model's parameters from what the decks printed."""
    names = ["sample_delay", "input_tau", "amplify_time", "comparator_delay", "refp", "refn", "tap1", "tap3", "tap5", "tap7"]
    values = dict(zip(names, need(timing, names, "timing and input")))
    gain, closed, slew, tau = need(mdac, ["ota_gain", "mdac_gain", "ota_slew", "loop_tau"], "mdac")
    cs_a, cf_a, cs_b, cf_b = need(mdac, ["cs_a", "cf_a", "cs_b", "cf_b"], "mdac")

    # closed loop: cs/cf over (1 + 1/(A beta)), so the summing node's other capacitance follows
    loop_error = cs_a / cf_a / closed - 1
    if not 0 < loop_error < 0.1:
        raise ParameterError(f"the closed-loop gain {closed:.5f} does not fit cs/cf = {cs_a / cf_a:.5f} with a loop error of 0 to 10 %")
    beta = 1 / (gain * loop_error)
    cin = cf_a / beta - cs_a - cf_a
    if not 0 <= cin < cs_a + cf_a:
        raise ParameterError(f"the summing node's other capacitance comes out at {cin * 1e15:.1f} fF")

    # stage 1 samples on cs + cf a side and passes its amplify noise with a gain of (cs + cf)/cf; each later stage
    # adds the same again, divided by the gain of two before it
    (output_noise,) = need(noise, ["output_noise"], "noise")
    stage_gain = (cs_a + cf_a) / cf_a
    stage_power = 2 * BOLTZMANN * (celsius + 273.15) / (cs_a + cf_a) + (output_noise / stage_gain) ** 2
    noise_rms = math.sqrt(stage_power * 4 / 3)

    # the input switch charges a side's cs and cf, with a resistance that follows the level
    ron = need(switch, [f"ron_{point}" for point in range(1, 6)], "switch")
    if not all(value > 0 for value in ron):
        raise ParameterError(f"the input switch's resistance is not positive at every level: {ron}")

    # trip points at the taps' common mode and 50 mV below it, from a 1 kohm source. A signal pair below its
    # reference pair's common mode widens every trip point by a factor, 1 - gain (residue - taps), and the flash takes
    # its three at the residue's common mode
    names = [f"trip_{name}_{level}_mv" for name in ("high", "low", "outer") for level in ("taps", "low")]
    high, high_low, low, low_low, outer, outer_low = [value * 1e-3 for value in need(trips, names, "comparator_cm")]
    if not (outer < low < 0 < high):
        raise ParameterError(f"the comparators trip at {outer:.4f}, {low:.4f} and {high:.4f} V, out of order")
    cm_gain = (high_low / high - 1) / CM_STEP
    (residue_cm,) = need(residue, ["residue_cm_mv"], "residue_cm")
    residue_cm *= 1e-3

    def at_residue(taps, below):
        return taps + (below - taps) * residue_cm / -CM_STEP

    values |= {"ota_gain": gain, "ota_slew": slew, "loop_tau": tau, "cs_a": cs_a, "cf_a": cf_a, "cs_b": cs_b, "cf_b": cf_b,
               "cin": cin, "noise_rms": noise_rms, "input_cap": cs_a, "stage_trip_high": high, "stage_trip_low": low,
               "comparator_cm_gain": cm_gain, "residue_cm": residue_cm, "flash_trip1": at_residue(outer, outer_low),
               "flash_trip2": at_residue(low, low_low), "flash_trip3": at_residue(high, high_low)}
    values |= {f"ron_{point}": value for point, value in enumerate(ron, 1)}
    for name in ["ota_gain", "ota_slew", "loop_tau", "cs_a", "cf_a", "cs_b", "cf_b", "amplify_time", "sample_delay", "input_tau",
                 "comparator_delay"]:
        if not values[name] > 0:
            raise ParameterError(f"{name} is {values[name]}, not positive")
    return values


def extract(header, netlist, folder):
    decks = ["timing", "input", "mdac", "noise", "residue_cm", "switch", "comparator_cm"]
    printed_by = {name: simulate(name, header, netlist, folder) for name in decks}
    timing = printed_by["timing"] | printed_by["input"]
    return derive(timing, printed_by["mdac"], printed_by["noise"], printed_by["residue_cm"], temperature(header),
                  printed_by["switch"], printed_by["comparator_cm"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and parameters of the corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells, extracted where drawn")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="where the decks run")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("a header and a netlist are needed")
    values = extract(args.header, args.netlist, args.folder)
    write(values, args.out, f"corner {os.environ.get('SIGNOFF_CORNER', 'given by ' + str(args.header))}")
    for name in NAMES:
        print(f"{name} = {values[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

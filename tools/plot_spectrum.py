"""Plot the model's output spectrum on its coherent sine record, one line a corner, from parameter files."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from measure import model, spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("pairs", nargs="+", help="CORNER=PARAMETER_FILE")
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.5, 3.2), dpi=72)
    with tempfile.TemporaryDirectory() as workdir:
        binary = model.compile_model(workdir)
        for pair in args.pairs:
            corner, _, path = pair.partition("=")
            if not path or not Path(path).is_file():
                raise SystemExit(f"no parameter file for {pair}")
            codes = model.run_model(path, workdir, binary=binary).record(model.RECORD).code
            enob = spectrum.enob(codes, model.CYCLES)
            bins = np.arange(1, len(codes) // 2 + 1) / len(codes)
            axes.plot(bins, spectrum.power_dbfs(codes), linewidth=0.7, label=f"{corner}, ENOB {enob:.2f} bit")
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-110, 5)
    axes.set_xlim(0, 0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

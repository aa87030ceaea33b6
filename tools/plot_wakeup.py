"""Plot the first wake-up of a dc bench record: the control lines, vbn, vcmi, the mid tap and the codes."""

import argparse
import sys

import numpy as np

from measure import waves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="dc.txt of a dc bench run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--until", type=float, default=1.9e-6, help="end of the plot (s)")
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    record = waves.read(args.file)
    shown = record.time <= args.until
    time_us = record.time[shown] * 1e6
    supply = float(np.max(record["pd_board"]))
    lines = [("pd", "pd_board"), ("sleep", "sleep"), ("init", "init"), ("zero", "zero"), ("valid", "valid")]

    figure, (logic, analog) = pyplot.subplots(2, 1, figsize=(7, 4.2), dpi=72, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2]})
    for row, (label, name) in enumerate(lines):
        level = record[name][shown] / supply
        logic.plot(time_us, level * 0.7 - row, linewidth=1)
        logic.text(-0.02, 0.35 - row, label, ha="right", va="center", transform=logic.get_yaxis_transform())
    logic.set_yticks([])
    logic.set_ylim(-len(lines) + 0.1, 1)
    logic.grid(axis="x", alpha=0.3)
    if args.title:
        logic.set_title(args.title, fontsize=9)

    # event times after the release, for the datasheet's timing table
    half = supply / 2
    release = waves.crossings(record.time, record["pd_board"], half, rising=False)
    valid_rises = waves.crossings(record.time, record["valid"], half, rising=True)
    if not len(release) or not len(valid_rises) or not np.any(release < valid_rises[0]):
        raise SystemExit("the record has no release of pd followed by a valid code")
    # the release that the first valid code follows; an earlier one may have been cut short by a pd pulse
    start = release[release < valid_rises[0]][-1]
    print(f"pd falls at {start * 1e6:.3f} us")
    for label, name, rising in [("sleep falls", "sleep", False), ("init falls", "init", False),
                                ("zero rises", "zero", True), ("valid rises", "valid", True)]:
        edges = waves.crossings(record.time, record[name], half, rising=rising)
        edges = edges[edges > start]
        print(f"{label}: {(edges[0] - start) * 1e6:.3f} us after pd falls" if len(edges) else f"{label}: never")

    codes = [sample for sample in waves.codes(record) if sample.valid and sample.time <= args.until]
    for name, color in (("vbn", "tab:gray"), ("vcmi", "tab:green"), ("t4", "tab:orange")):
        analog.plot(time_us, record[f"xanalog.{name}"][shown], color=color, linewidth=1, label=name)
    analog.set_ylabel("V")
    analog.legend(loc="lower right", fontsize=7, ncol=3)
    other = analog.twinx()
    other.plot([sample.time * 1e6 for sample in codes], [sample.code for sample in codes], "o", markersize=3,
               color="tab:blue", label="code")
    other.set_ylabel("valid code")
    other.set_ylim(-4, 131)
    analog.set_xlabel("time (us)")
    analog.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draws ratio_flash, three ratio_comparator instances and the two input capacitors, into build/gds/ratio_flash.gds."""
import os
import sys

import klayout.db as db

from shapes import Drawing, read_cells

PORTS = "inp inn t1 t3 t5 t7 strobe f1 f2 f3 avdd avss".split()
COMPARATOR_GDS = "build/gds/ratio_comparator.gds"

layout = db.Layout()
layout.dbu = 0.001
drawing = Drawing(layout, "ratio_flash")
rect, square, label, via1, via2, via3 = (drawing.rect, drawing.square, drawing.label, drawing.via1, drawing.via2,
                                         drawing.via3)

# the comparator cell, in its own coordinates
CELL_W, CELL_H = 21.0, 32.855
CELL_IN = {"inp": 6.9, "refn": 9.3, "refp": 11.7, "inn": 14.1}
CELL_OUT = {"outp": 9.11, "clk": 11.2}
CELL_AVSS_MET1, CELL_AVDD_MET1 = (27.455, 27.935), (30.175, 30.655)
CELL_AVSS_MET2 = (0, 0.8)

GAP = 1.0
WIDTH = 3 * CELL_W + 2 * GAP
AXIS = WIDTH / 2
TRACK = 0.7

# comparators left to right, each unmirrored, so that the p pins of the row are the mirror image of its n pins
COMPARATORS = [("xcmp1", {"refp": "t1", "refn": "t7", "outp": "f1"}),
               ("xcmp2", {"refp": "t3", "refn": "t5", "outp": "f2"}),
               ("xcmp3", {"refp": "t5", "refn": "t3", "outp": "f3"})]

# input lines from the bottom, each next to the mirror image of its partner's neighbours, and the pins of the
# flash between the capacitors, in mirror pairs
LINES = ["t1", "t3", "inp", "inn", "t5", "t7"]
PIN_X = {"inp": AXIS - 2.7, "t1": AXIS - 2.1, "t3": AXIS - 0.3, "t5": AXIS + 0.3, "t7": AXIS + 2.1, "inn": AXIS + 2.7}

# input capacitors, 15 um x 16 um of cap_mim_m3_1 a side, clear of the pins between them
CAP_W, CAP_L = 15.0, 16.0
CAP_GAP = 6.4
CAP_Y = 0.8


def mirror(x):
    return 2 * AXIS - x


def capacitor(x, net, top_y):
    """One input capacitor with its bottom plate on the avss rail, and its top plate strapped on met4 up to
    the net's line; returns the strap's x."""
    drawing.mim(x, CAP_Y, CAP_W, CAP_L, "avss", bottom=0.6)
    for k in range(int((CAP_W - 1.0) / 0.8) + 1):
        square("via2", x + 0.5 + k * 0.8, 0.45, 0.2)
    xs = x + CAP_W / 2
    for dy in range(2, int(CAP_L) - 1, 2):
        for dx in (-1.0, 0, 1.0):
            via3(xs + dx, CAP_Y + dy, net, lower=False)
    rect("met4", xs - 1.25, CAP_Y + 1.75, xs + 1.25, CAP_Y + CAP_L - 1.75, net)
    rect("met4", xs - 0.3, CAP_Y + CAP_L - 2.0, xs + 0.3, top_y + 0.2, net)
    via3(xs, top_y, net)
    via2(xs, top_y, net)
    square("met3", xs, top_y, 0.5, net)     # a lone via pad is under met3.6's area
    return xs


def build():
    # avss rail along the bottom edge under the capacitors' bottom plates
    rect("met2", 0, 0, WIDTH, 0.8, "avss")

    # lines above the capacitors, clear of the plates by the straps' islands
    y = CAP_Y + CAP_L + 0.14 + 1.6
    line_y = {}
    for net in LINES:
        line_y[net] = y
        y += TRACK
    cell_y = y + 0.6

    # capacitors, p side left
    left = AXIS - CAP_GAP / 2 - CAP_W
    straps = {"inp": capacitor(left, "inp", line_y["inp"]),
              "inn": capacitor(mirror(left) - CAP_W, "inn", line_y["inn"])}

    # comparators and their input pins down to the lines
    cell = read_cells(layout, COMPARATOR_GDS, ["ratio_comparator"])["ratio_comparator"]
    xs = {net: [straps.get(net, PIN_X[net]), PIN_X[net]] for net in LINES}
    clocks, outputs = [], []
    for k, (name, nets) in enumerate(COMPARATORS):
        x0 = k * (CELL_W + GAP)
        drawing.place(cell, x0, cell_y)
        for pin, xp in CELL_IN.items():
            net = nets.get(pin, pin)
            x = x0 + xp
            rect("met1", x - 0.13, line_y[net], x + 0.13, cell_y + 0.3, net)
            via1(x, line_y[net], net)
            xs[net].append(x)
        clocks.append(x0 + CELL_OUT["clk"])
        outputs.append((nets["outp"], x0 + CELL_OUT["outp"]))

    # each line of a pair as long as its partner's mirror image
    for net, partner in (("inp", "inn"), ("t1", "t7"), ("t3", "t5")):
        lo = min(min(xs[net]), mirror(max(xs[partner])))
        hi = max(max(xs[net]), mirror(min(xs[partner])))
        for name, (x0, x1) in ((net, (lo, hi)), (partner, (mirror(hi), mirror(lo)))):
            rect("met2", x0 - 0.16, line_y[name] - 0.15, x1 + 0.16, line_y[name] + 0.15, name)

    # flash pins down between the capacitors to the bottom edge
    for net, x in PIN_X.items():
        via1(x, line_y[net], net)
        rect("met1", x - 0.13, 0, x + 0.13, line_y[net], net)
        label("met1", net, x, 0.2)

    # rails of the comparators joined across the gaps, and the avss rails joined at both ends on met3
    top_cell = cell_y + CELL_H
    for (y0, y1), net, layer in ((CELL_AVSS_MET1, "avss", "met1"), (CELL_AVDD_MET1, "avdd", "met1"),
                                 (CELL_AVSS_MET2, "avss", "met2")):
        rect(layer, 0, cell_y + y0, WIDTH, cell_y + y1, net)
    for x in (0.3, WIDTH - 0.3):
        via2(x, 0.4, "avss")
        via2(x, cell_y + 0.4, "avss")
        rect("met3", x - 0.2, 0.2, x + 0.2, cell_y + 0.6, "avss")
    label("met2", "avss", 0.3, 0.4)
    label("met1", "avdd", 0.3, cell_y + sum(CELL_AVDD_MET1) / 2)

    # strobe on met1 across the clk pins, and the decisions up to the top edge on met2
    strobe_y = top_cell + 0.6
    for x in clocks:
        rect("met2", x - 0.1, top_cell - 0.2, x + 0.1, strobe_y, "strobe")
        via1(x, strobe_y, "strobe")
    rect("met1", 0, strobe_y - 0.13, WIDTH, strobe_y + 0.13, "strobe")
    label("met1", "strobe", 0.3, strobe_y)
    top = strobe_y + 0.8
    for net, x in outputs:
        rect("met2", x - 0.1, top_cell - 0.2, x + 0.1, top, net)
        label("met2", net, x, top - 0.2)

    missing = [port for port in PORTS if port not in drawing.labelled]
    return missing, top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ratio_flash.gds"
    missing, top = build()
    if drawing.write(out, missing):
        return 1
    box = drawing.top.dbbox()
    print("wrote %s, %.2f um x %.2f um (outline 0..%.2f, 0..%.2f)" % (out, box.width(), box.height(), WIDTH, top))
    return 0


if __name__ == "__main__":
    sys.exit(main())

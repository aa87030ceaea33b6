"""Draws ratio_comparator, the StrongARM latch with its buffers and SR latch, into build/gds/ratio_comparator.gds."""
import os
import sys

import klayout.db as db

from shapes import Drawing, kit_cells

PORTS = "inp inn refp refn clk outp outn ready avdd avss".split()
BUF, INV, NAND, HOLD, TAP = ("sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1",
                             "sky130_fd_sc_hd__nand2_4", "sky130_fd_sc_hd__tapvpwrvgnd_1")

layout = db.Layout()
layout.dbu = 0.001
drawing = Drawing(layout, "ratio_comparator")
rect, square, label, via1, via2 = drawing.rect, drawing.square, drawing.label, drawing.via1, drawing.via2
cells = kit_cells(layout, [BUF, INV, NAND, HOLD, TAP])

AXIS = 10.5
ROW_Y = 27.695       # the kit cells' row; with AXIS it fixes the pins that the stage slices use
TRACK = 0.7
SPINE = 0.8
RAIL = 0.8          # avss rail on met2 along the bottom edge

# devices: name, w per finger, l, gate of each finger, source/drain nets, dummy gates at both ends
# input quad in one diffusion, A A B B B B A A: the four devices share one centroid on the axis, and each drain
# has two source/drain regions, so drain_a and drain_b carry the same junction
QUAD = [("xquad", 2, 0.5, ["inp", "refn", "inn", "refp", "refp", "inn", "refn", "inp"],
         ["tail", "drain_a", "tail", "drain_b", "tail", "drain_b", "tail", "drain_a", "tail"], True)]
NLATCH = [("xlatchna", 2, 0.15, ["latch_b"], ["drain_a", "latch_a"], False),
          ("xtail", 4.0, 0.15, ["clk", "clk"], ["avss", "tail", "avss"], False),
          ("xlatchnb", 2, 0.15, ["latch_a"], ["latch_b", "drain_b"], False)]
PLATCH = [("xprea", 0.5, 0.15, ["clk", "clk"], ["drain_a", "avdd", "latch_a"], False),
          ("xlatchpa", 0.7, 0.15, ["latch_b"], ["avdd", "latch_a"], False),
          ("xlatchpb", 0.7, 0.15, ["latch_a"], ["latch_b", "avdd"], False),
          ("xpreb", 0.5, 0.15, ["clk", "clk"], ["latch_b", "avdd", "drain_b"], False)]
PARTNER = {"drain_a": "drain_b", "drain_b": "drain_a", "latch_a": "latch_b", "latch_b": "latch_a",
           "inp": "inn", "inn": "inp", "refn": "refp", "refp": "refn"}

# input tracks from the bottom, each signal between its own side's tap and the other signal, and where each
# leaves for its pin: between fingers, clear of the stubs below it
INPUTS = ["refn", "inp", "inn", "refp"]
PIN_X = {"inp": AXIS - 3.6, "refn": AXIS - 1.2, "refp": AXIS + 1.2, "inn": AXIS + 3.6}

tracks = {}
used = {}


def channel(y, halves, pitch=TRACK):
    """Tracks from y up; a line of a half holds one net, or a side a net and its side b partner end to end.
    Returns the bottom of the next row."""
    y += 0.8
    for half, lines in halves:
        for line in lines:
            for net in line.split("|"):
                tracks[(half, net)] = y
                used[(half, net)] = []
            y += pitch
    return y - pitch + 0.8


def connect(terms, where, ring, rail):
    """Stubs to the tracks of the halves that where() names for each terminal; the rail's own terminals go
    straight to the ring on li."""
    for net, x, y, kind in terms:
        if net == rail:
            edge = ring[1] + 0.3 if y < (ring[1] + ring[3]) / 2 else ring[3] - 0.3
            rect("li", x - 0.085, min(y, edge), x + 0.085, max(y, edge))
            rect("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2, net)     # a lone pad is under met1.6's area
            continue
        for half in where(net, kind):
            yt = tracks[(half, net)]
            rect("met1", x - 0.13, min(y, yt), x + 0.13, max(y, yt), net)
            near = [xv for xv in used[(half, net)] if 0 < abs(xv - x) < 0.45]
            if near:
                # too close for a via of its own: bridged on met1 to its neighbour's
                rect("met1", min(x, near[0]) - 0.13, yt - 0.13, max(x, near[0]) + 0.13, yt + 0.13, net)
            else:
                via1(x, yt, net)
            used[(half, net)].append(x)


def tie(ring, net, spine_x):
    """A ring's li to its rail spine at mid height, on the side of that spine."""
    x = ring[0] + 0.205 if spine_x < AXIS else ring[2] - 0.205
    y = (ring[1] + ring[3]) / 2
    for k in range(-2, 3):
        square("mcon", x, y + k * 0.4, 0.17)
    rect("met1", x - 0.13, y - 0.95, x + 0.13, y + 0.95, net)
    via1(x, y, net)
    rect("met2", min(x, spine_x), y - 0.15, max(x, spine_x), y + 0.15, net)
    via2(spine_x, y, net)
    return y


def cell_row(y):
    """The buffers, SR latch and ready gate on one row of the kit's cells, b side mirrored; returns its pins."""
    # cell, width, mirrored, and the pins used: name, net, x and y in the cell's own frame
    order = [(BUF, 1.38, False, (("bufa.A", "latch_a", 0.205, 1.19), ("bufa.Y", "set", 1.05, 1.19))),
             (INV, 1.38, False, (("drva.A", "set", 0.27, 1.19), ("drva.Y", "set_b", 0.73, 1.19))),
             (HOLD, 4.14, True, (("holdp.A", "set_b", 3.3, 1.19), ("holdp.B", "outn", 0.25, 1.19),
                                 ("holdp.Y", "outp", 0.7, 1.9))),
             (NAND, 1.38, True, (("ready.A", "set_b", 1.1075, 1.19), ("ready.B", "reset_b", 0.26, 1.19),
                                 ("ready.Y", "ready", 0.7, 1.9))),
             (HOLD, 4.14, False, (("holdn.A", "reset_b", 3.3, 1.19), ("holdn.B", "outp", 0.25, 1.19),
                                  ("holdn.Y", "outn", 0.7, 1.9))),
             (INV, 1.38, True, (("drvb.A", "reset", 0.27, 1.19), ("drvb.Y", "reset_b", 0.73, 1.19))),
             (BUF, 1.38, True, (("bufb.A", "latch_b", 0.205, 1.19), ("bufb.Y", "reset", 1.05, 1.19)))]
    width = sum(cell[1] for cell in order)
    x = AXIS - width / 2
    drawing.place(cells[TAP], x - 0.46, y)
    pins, nets = {}, {}
    for name, w, mirrored, cell_pins in order:
        drawing.place(cells[name], x + w if mirrored else x, y, mirrored, 180 if mirrored else 0)
        for pin, net, dx, dy in cell_pins:
            pins[pin] = (x + w - dx if mirrored else x + dx, y + dy)
            nets[pin] = net
        x += w
    drawing.place(cells[TAP], x, y)

    # rails across the whole cell
    rect("met1", 0, y - 0.24, 2 * AXIS, y + 0.24, "avss")
    rect("met1", 0, y + 2.48, 2 * AXIS, y + 2.96, "avdd")

    # pins on the cells' li: mcon and a met1 pad
    for name, (x, yp) in pins.items():
        square("mcon", x, yp, 0.17)
        rect("met1", x - 0.13, yp - 0.145, x + 0.13, yp + 0.145, nets[name])

    # neighbours joined on met1
    for first, second in (("bufa.Y", "drva.A"), ("drva.Y", "holdp.A"), ("holdn.A", "drvb.Y"), ("drvb.A", "bufb.Y")):
        (x0, y0), (x1, _) = pins[first], pins[second]
        rect("met1", min(x0, x1) - 0.13, y0 - 0.145, max(x0, x1) + 0.13, y0 + 0.145, nets[first])

    # set_b and reset_b to the ready gate on met2 under the pads
    low = y + 0.6
    for net, first, second in (("set_b", "drva.Y", "holdp.A"), ("reset_b", "holdn.A", "drvb.Y")):
        x_from = (pins[first][0] + pins[second][0]) / 2
        x_to = pins["ready.A" if net == "set_b" else "ready.B"][0]
        for x in (x_from, x_to):
            rect("met1", x - 0.13, low, x + 0.13, y + 1.19, net)
            via1(x, low, net)
        rect("met2", min(x_from, x_to), low - 0.15, max(x_from, x_to), low + 0.15, net)

    # the SR latch's cross-coupling over the row: up on met2, across on met1, down on met2
    top = y + 2.96
    ys = {"outp": top + 0.5, "outn": top + 1.0}
    for net, x_out, x_in in (("outp", pins["holdp.Y"][0], pins["holdn.B"][0]),
                             ("outn", pins["holdn.Y"][0], pins["holdp.B"][0])):
        yt = ys[net]
        via1(x_out, pins["holdp.Y"][1], net)
        via1(x_in, pins["holdp.B"][1], net)
        via1(x_out, yt, net)
        via1(x_in, yt, net)
        rect("met1", min(x_out, x_in) - 0.13, yt - 0.13, max(x_out, x_in) + 0.13, yt + 0.13, net)
        rect("met2", x_in - 0.1, pins["holdp.B"][1], x_in + 0.1, yt, net)
    via1(pins["ready.Y"][0], pins["ready.Y"][1], "ready")
    pins["latch_a"], pins["latch_b"] = pins["bufa.A"], pins["bufb.A"]
    return pins, ys["outn"]


def build():
    # input channel above the avss rail, then the quad, the n latch with the tail, the p latch and precharge
    rect("met2", 0, 0, 2 * AXIS, RAIL, "avss")
    y = channel(RAIL - 0.2, [("inputs", INPUTS)])
    quad_terms, quad_ring = drawing.row(QUAD, y, False, "n", AXIS)
    y = channel(quad_ring[3], [("quad_sd", ["drain_a", "tail", "drain_b"]),
                               ("nlatch_sd", ["drain_a|drain_b"])])
    nlatch_terms, nlatch_ring = drawing.row(NLATCH, y, True, "n", AXIS)
    y = channel(nlatch_ring[3], [("latch_gate", ["latch_b", "clk", "latch_a"])])
    platch_terms, platch_ring = drawing.row(PLATCH, y, False, "p", AXIS)
    y = channel(platch_ring[3], [("platch_sd", ["latch_a|latch_b", "drain_a|drain_b"])])
    row_y = ROW_Y
    if y > row_y - 0.3:
        raise SystemExit("rows reach %.3f, over the kit cells' row" % y)

    def quad(net, kind):
        return ["inputs"] if kind == "gate" else ["quad_sd"]

    def nlatch(net, kind):
        if kind == "gate":
            return ["latch_gate"]
        return [] if net in ("tail", "latch_a", "latch_b") else ["nlatch_sd"]     # both drawn below

    def platch(net, kind):
        return ["latch_gate"] if kind == "gate" else ["platch_sd"]

    connect(quad_terms, quad, quad_ring, "avss")
    connect(nlatch_terms, nlatch, nlatch_ring, "avss")

    # the n row's latch drains rise into the gate channel half a micrometre off their columns, away from the
    # other node's gate beside them, which frees the line under the row for a taller tail
    edge = max(t[2] for t in nlatch_terms if t[3] == "gate") - 0.35
    for net, x, _, kind in nlatch_terms:
        if net in ("latch_a", "latch_b") and kind == "sd":
            xr = x + 0.5 if x < AXIS else x - 0.5
            yt = tracks[("latch_gate", net)]
            rect("met1", min(x, xr) - 0.13, edge - 0.26, max(x, xr) + 0.13, edge, net)
            rect("met1", xr - 0.13, edge - 0.26, xr + 0.13, yt, net)
            via1(xr, yt, net)
            used[("latch_gate", net)].append(xr)
    connect(platch_terms, platch, platch_ring, "avdd")
    for net in INPUTS:
        used[("inputs", net)].append(PIN_X[net])

    # the tail of the latch row drops straight onto the quad's middle tail column
    tail_top = [t for t in nlatch_terms if t[0] == "tail"][0]
    tail_low = [t for t in quad_terms if t[0] == "tail" and abs(t[1] - AXIS) < 0.01][0]
    rect("met1", AXIS - 0.13, tail_low[2], AXIS + 0.13, tail_top[2], "tail")

    pins, outn_track = cell_row(row_y)
    top = outn_track + 1.2

    # spines: the rails in the margins, the latch and drain nets on met3 over the rows near the axis, and clk on
    # the axis; the latch spines start at the gate channel, where the n row's latch drains rise
    lo = min(r[0] for r in (quad_ring, nlatch_ring, platch_ring)) - SPINE
    hi = max(r[2] for r in (quad_ring, nlatch_ring, platch_ring)) + SPINE
    spine_x = {"avss": lo, "avdd": hi, "latch_a": AXIS - 2.4, "drain_a": AXIS - 4.4,
               "latch_b": AXIS + 2.4, "drain_b": AXIS + 4.4, "clk": AXIS}
    if spine_x["avss"] < 0.4:
        raise SystemExit("AXIS too small for the spines")
    spine_ys = {net: [] for net in spine_x}

    # latch nodes into the buffers on met2 over the avdd rail, clear of the drivers' pins
    for net in ("latch_a", "latch_b"):
        x, yp = pins[net]
        ym = row_y + 2.72
        via1(x, yp, net)
        rect("met2", x - 0.1, yp, x + 0.1, ym, net)
        via2(spine_x[net], ym, net)
        rect("met2", min(x, spine_x[net]), ym - 0.15, max(x, spine_x[net]), ym + 0.15, net)
        spine_ys[net].append(ym)

    # tracks, each of a side's pair drawn as the mirror image of the other's
    spans = {}
    for (half, net), xs in used.items():
        if not xs:
            continue
        yt = tracks[(half, net)]
        if net in spine_x:
            xs = xs + [spine_x[net]]
            via2(spine_x[net], yt, net)
            spine_ys[net].append(yt)
        spans[(half, net)] = (min(xs), max(xs))
    for (half, net), (x0, x1) in spans.items():
        other = spans.get((half, PARTNER.get(net)))
        if other:
            x0, x1 = min(x0, 2 * AXIS - other[1]), max(x1, 2 * AXIS - other[0])
        rect("met2", x0 - 0.16, tracks[(half, net)] - 0.15, x1 + 0.16, tracks[(half, net)] + 0.15, net)

    # input pins down across the avss rail to the bottom edge
    for net in INPUTS:
        x, yt = PIN_X[net], tracks[("inputs", net)]
        via1(x, yt, net)
        rect("met1", x - 0.13, 0, x + 0.13, yt, net)
        label("met1", net, x, 0.2)

    # rings and rails to their spines
    for ring, net in ((quad_ring, "avss"), (nlatch_ring, "avss"), (platch_ring, "avdd")):
        spine_ys[net].append(tie(ring, net, spine_x[net]))
    via2(spine_x["avss"], RAIL / 2, "avss")
    spine_ys["avss"].append(RAIL / 2)
    for net, yr in (("avss", row_y), ("avdd", row_y + 2.72)):
        via2(spine_x[net], yr, net)
        via1(spine_x[net], yr, net)
        spine_ys[net].append(yr)

    # clk rises on the axis and steps aside above the cells to clear ready
    clk_y, clk_x = outn_track + 0.65, AXIS + 0.7
    spine_ys["clk"].append(clk_y)
    rect("met3", AXIS - 0.2, clk_y - 0.2, clk_x + 0.2, clk_y + 0.2, "clk")
    via2(clk_x, clk_y, "clk")
    rect("met2", clk_x - 0.1, clk_y, clk_x + 0.1, top, "clk")
    label("met2", "clk", clk_x, top - 0.2)
    for net, name in (("outp", "holdp.Y"), ("outn", "holdn.Y"), ("ready", "ready.Y")):
        x, yp = pins[name]
        rect("met2", x - 0.1, yp, x + 0.1, top, net)
        label("met2", net, x, top - 0.2)

    # both rail spines run the whole height, so the two sides' spines see the same neighbour
    for net in ("avss", "avdd"):
        spine_ys[net] += [RAIL / 2, row_y + 2.72]
    for net, ys in spine_ys.items():
        x = spine_x[net]
        rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, net)
    label("met2", "avss", 0.4, RAIL / 2)
    label("met1", "avdd", 0.4, row_y + 2.72)

    missing = [port for port in PORTS if port not in drawing.labelled]
    return missing, top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ratio_comparator.gds"
    missing, top = build()
    if drawing.write(out, missing):
        return 1
    box = drawing.top.dbbox()
    print("wrote %s, %.2f um x %.2f um (outline 0..%.2f, 0..%.2f)" % (out, box.width(), box.height(), 2 * AXIS, top))
    return 0


if __name__ == "__main__":
    sys.exit(main())

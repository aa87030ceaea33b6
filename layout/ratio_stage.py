"""Draws ratio_stage, the switches, decoder and comparators of one stage slice, into build/gds/ratio_stage.gds."""
import os
import sys

import klayout.db as db

from shapes import PAD, SD, Drawing, kit_cells, read_cells

PORTS = ("vinp vinn bsp bfp bsn bfn otap otan outp outn refp refn vcm t3 t5 ps psb pa pab strobe zero hold "
         "dh dl avdd avss").split()

WIDTH = 60.0
AXIS = WIDTH / 2
TRACK = 0.7

layout = db.Layout()
layout.dbu = 0.001
drawing = Drawing(layout, "ratio_stage")
rect, square, label = drawing.rect, drawing.square, drawing.label
via1, via2 = drawing.via1, drawing.via2


def mirror(x):
    return 2 * AXIS - x


SWAP = {"vinp": "vinn", "bsp": "bsn", "bfp": "bfn", "outp": "outn", "otap": "otan", "refp": "refn",
        "psb": "pab", "ps": "pa", "dh": "dl",
        "t5": "t3", "readyh": "readyl"}
SWAP.update({n: p for p, n in list(SWAP.items())})


def base(key):
    """A net can take two pieces of one channel, named net#2."""
    return key.split("#")[0]


def partner(net):
    return SWAP.get(net, net)


# columns from the left edge to the axis: n device (w, gate, left and right terminal), p device likewise.
# A switch's two devices share their terminals, so their stubs join in the channel between the rows.
def switch(name, w, on, onb, a, b):
    return (name, (w, 0.15, [on], [a, b]), (2 * w, 0.35, [onb], [a, b]), 0)


LEFT = [switch("dpm", 2, "selm", "selmb", "refn", "bsp"),
        switch("dp0", 2, "sel0", "sel0b", "vcm", "bsp"),
        switch("dpp", 2, "selp", "selpb", "refp", "bsp"),
        switch("zsp", 1, "zon", "zonb", "vcm", "bsp"),
        switch("insp", 2, "sin", "sinb", "bsp", "vinp"),
        switch("infp", 2, "sin", "sinb", "vinp", "bfp"),
        switch("zfp", 1, "zon", "zonb", "bfp", "vcm"),
        switch("cfp", 2, "pa", "pab", "bfp", "outp"),
        # output balance half: the two devices reach different nets, so they stand apart
        ("bout_a", (1, 0.15, ["psb"], ["outp", "bout_n"]), (2, 0.35, ["ps"], ["outp", "bout_p"]), 1.0)]

# input balance, one series pair a kind on the axis
CENTRE = ("bin", (0.42, 0.15, ["psb", "pab"], ["otap", "bin_n", "otan"]),
          (0.84, 0.35, ["ps", "pa"], ["otap", "bin_p", "otan"]), 0)

GAP = 0.6


def width_of(device):
    w, l, gates, sds = device
    return len(gates) * l + (len(gates) + 1) * SD


def column_span(column):
    _, n, p, offset = column
    half_n, half_p = width_of(n) / 2, width_of(p) / 2
    return min(-offset - half_n, offset - half_p), max(-offset + half_n, offset + half_p)


def mirrored(column):
    name, n, p, offset = column

    # a switch keeps its gates on the mirror side, a balance device takes the other phase
    def flip(device):
        w, l, gates, sds = device
        gates = [partner(g) for g in reversed(gates)] if name.startswith("b") else list(reversed(gates))
        return (w, l, gates, [partner(s) for s in reversed(sds)])
    return (name + "_n", flip(n), flip(p), -offset)


def columns():
    """Column centres, the axis column first, then outward in mirror pairs."""
    placed = [(AXIS, CENTRE)]
    lo, hi = column_span(CENTRE)
    x = AXIS + lo - GAP
    for column in reversed(LEFT):
        clo, chi = column_span(column)
        centre = x - chi
        placed.append((centre, column))
        placed.append((mirror(centre), mirrored(column)))
        x = centre + clo - GAP
    return placed


def place_row(placed, bottom, kind):
    """One row of devices in its tap ring: the n row has its gates down, the p row up."""
    index = 1 if kind == "n" else 2
    gate_up = kind == "p"
    wmax = max(column[index][0] for _, column in placed)
    box_bottom = bottom + 0.91
    edge = box_bottom + wmax + 0.13 if gate_up else box_bottom + PAD + 0.165
    terms = []
    lo = hi = AXIS
    for centre, column in placed:
        offset = column[3] if kind == "p" else -column[3]
        w, l, gates, sds = column[index]
        x = centre + offset - width_of(column[index]) / 2
        terms += drawing.mos(x, edge, w, l, gates, sds, gate_up, None)
        lo, hi = min(lo, x), max(hi, x + width_of(column[index]))
    dlo, dhi = (edge - wmax, edge) if gate_up else (edge, edge + wmax)
    rect("nsdm" if kind == "n" else "psdm", lo - 0.2, dlo - 0.125, hi + 0.2, dhi + 0.125)
    box = (lo - 0.8, box_bottom, hi + 0.8, edge + PAD + 0.165 if gate_up else edge + wmax + 0.13)
    return terms, drawing.ring(box, "p" if kind == "n" else "n")


class Channel:
    """Horizontal met2 tracks between two rows. A net and its mirror partner share one track where their spans
    stay apart, so that every p and n route is a mirror pair."""

    def __init__(self, bottom, pitch=TRACK, first=0.8, slots=None):
        self.bottom, self.pitch, self.first, self.slots = bottom, pitch, first, slots
        self.points = {}
        self.order = []
        self.y = {}
        self.vias = {}

    def add(self, net, x):
        if net not in self.points:
            self.points[net] = []
            self.order.append(net)
        self.points[net].append(x)

    def span(self, net):
        xs = self.points[net]
        return min(xs) - 0.3, max(xs) + 0.3

    def assign(self, first_nets=(), paired=True):
        tracks = []
        done = set()
        rest = sorted((n for n in self.order if n not in first_nets), key=lambda n: self.span(n)[0])
        order = [n for n in first_nets if n in self.points] + rest
        for net in order:
            if net in done:
                continue
            group = [net] + ([partner(net)] if paired and partner(net) != net and partner(net) in self.points else [])
            done.update(group)
            spans = [self.span(n) for n in group]
            apart = len(spans) == 1 or spans[0][1] < spans[1][0] or spans[1][1] < spans[0][0]
            for members in ([group] if apart else [[n] for n in group]):
                for k, used in enumerate(tracks):
                    if all(s[1] < u[0] or u[1] < s[0] for s in map(self.span, members) for u in used):
                        break
                else:
                    k = len(tracks)
                    tracks.append([])
                tracks[k] += [self.span(n) for n in members]
                for n in members:
                    self.y[n] = self.track_y(k)
        if self.slots is not None and len(tracks) > self.slots:
            raise SystemExit("channel at %.2f needs %d tracks, has %d" % (self.bottom, len(tracks), self.slots))
        self.count = len(tracks)
        return self.track_y(len(tracks) - 1) + self.pitch + 0.1

    def track_y(self, k):
        if isinstance(self.first, (list, tuple)):
            return self.first[k] if k < len(self.first) else None
        return self.bottom + self.first + k * self.pitch

    def draw(self):
        for key, xs in self.points.items():
            lo, hi = self.span(key)
            rect("met2", lo + 0.14, self.y[key] - 0.15, hi - 0.14, self.y[key] + 0.15, base(key))


def stubs(terms, channel):
    """Met1 from each terminal to its track, and a via1 there. The n and p stubs of one switch terminal land a
    fraction apart, so the second joins the first's via on met1."""
    for net, x, y, kind in terms:
        if net not in channel.y:
            continue
        yt = channel.y[net]
        rect("met1", x - 0.13, min(y, yt), x + 0.13, max(y, yt), net)
        near = [v for v in channel.vias.get(net, []) if abs(v - x) < 0.5]
        if near:
            rect("met1", min(x, near[0]) - 0.13, yt - 0.16, max(x, near[0]) + 0.13, yt + 0.16, net)
            continue
        via1(x, yt, net)
        channel.vias.setdefault(net, []).append(x)


def spine(net, x, y0, y1, lands=()):
    """A met3 vertical from y0 to y1 with via2 at each landing."""
    rect("met3", x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2, net)
    for y in lands:
        via2(x, y, net)


# decoder: kit cells in one row under met2 tracks that run over it; pins are li1, reached by a mcon and a met1
# stub inside the row between its rails
CELLS = {
    "inv_1": (1.38, {"A": (0.485, 1.16, 1.23), "Y": (0.935, 0.34, 2.38)}),
    "and2_1": (2.30, {"A": (0.45, 1.16, 1.24), "B": (1.165, 1.16, 1.24), "X": (2.09, 0.63, 1.83)}),
    "and3_1": (2.30, {"A": (0.36, 0.72, 0.935), "B": (0.95, 2.21, 2.38), "C": (1.39, 0.875, 1.13),
                      "X": (2.13, 0.82, 1.68)}),
    "and4_1": (3.22, {"A": (0.205, 0.85, 1.99), "B": (1.06, 0.445, 1.24), "C": (1.565, 0.44, 1.24),
                      "D": (2.035, 0.44, 1.24), "X": (3.005, 0.89, 2.12)}),
    "tapvpwrvgnd_1": (0.46, {}),
}
DECODER = [
    ("tap", "tapvpwrvgnd_1", {}),
    ("xzinv", "inv_1", {"A": "zero", "Y": "zerob"}),
    ("xsen", "and2_1", {"A": "ps", "B": "zerob", "X": "sin"}),
    ("xsenb", "inv_1", {"A": "sin", "Y": "sinb"}),
    ("xzen", "and2_1", {"A": "ps", "B": "zero", "X": "zon"}),
    ("xzenb", "inv_1", {"A": "zon", "Y": "zonb"}),
    ("xholdb", "inv_1", {"A": "hold", "Y": "holdb"}),
    ("tap", "tapvpwrvgnd_1", {}),
    ("xen", "and4_1", {"A": "pa", "B": "readyh", "C": "readyl", "D": "holdb", "X": "en"}),
    ("xselp", "and2_1", {"A": "en", "B": "dh", "X": "selp"}),
    ("xselpb", "inv_1", {"A": "selp", "Y": "selpb"}),
    ("xselm", "and2_1", {"A": "en", "B": "dlb", "X": "selm"}),
    ("xselmb", "inv_1", {"A": "selm", "Y": "selmb"}),
    ("xsel0", "and3_1", {"A": "pa#2", "B": "selpb", "C": "selmb", "X": "sel0"}),
    ("xsel0b", "inv_1", {"A": "sel0", "Y": "sel0b"}),
    ("tap", "tapvpwrvgnd_1", {}),
]
DECODER_TRACKS = (0.55, 1.07, 1.59, 2.11)


def decoder(y):
    """Places the decoder row with its bottom rail at y; returns its pins as (net, x, ylo, yhi)."""
    cells = kit_cells(layout, sorted({"sky130_fd_sc_hd__" + kind for _, kind, _ in DECODER}))
    total = sum(CELLS[kind][0] for _, kind, _ in DECODER)
    x = round((AXIS - total / 2) / 0.46) * 0.46
    pins = []
    start = x
    for name, kind, nets in DECODER:
        drawing.place(cells["sky130_fd_sc_hd__" + kind], x, y)
        for pin, net in nets.items():
            px, ylo, yhi = CELLS[kind][1][pin]
            pins.append((net, x + px, y + ylo, y + yhi))
        x += CELLS[kind][0]
    return pins, (start, x)


def decoder_pins(pins, tracks):
    for key, x, ylo, yhi in pins:
        yt, net = tracks.y[key], base(key)
        yp = min(max(yt, ylo, tracks.bottom + 0.495), yhi, tracks.bottom + 2.225)
        square("mcon", x, yp, 0.17)
        rect("met1", x - 0.145, yp - 0.115, x + 0.145, yp + 0.115, net)
        if abs(yp - yt) > 0.001:
            rect("met1", x - 0.13, min(yp, yt), x + 0.13, max(yp, yt), net)
        via1(x, yt, net)


def build():
    placed = columns()

    # rails in the margins, avss outside avdd, on both edges
    rail_x = {"avss": (0.5, mirror(0.5)), "avdd": (1.3, mirror(1.3))}

    # channel a: gates of the n row, whose x is known before the row is placed
    chan_a = Channel(0.6)
    n_gates = {}
    for centre, column in placed:
        w, l, gates, sds = column[1]
        offset = -column[3]
        x0 = centre + offset - width_of(column[1]) / 2
        for i, gate in enumerate(gates):
            n_gates.setdefault(gate, []).append(x0 + SD + i * (l + SD) + l / 2)

    # spines that reach channel a from above, and the pins on its ends
    a_spines, c_spines = A_SPINES, C_SPINES
    for net, xs in n_gates.items():
        for x in xs:
            chan_a.add(net, x)
    for net, x in a_spines.items():
        chan_a.add(net, x)
    # psb and pab run the full width, so that each crosses both sides' core pins alike
    for net in ("psb", "pab"):
        chan_a.add(net, 0.3)
        chan_a.add(net, WIDTH - 0.3)
    y = chan_a.assign(first_nets=("sin", "zon", "pa"))
    n_terms, n_ring = place_row(placed, y, "n")

    # the series pair's inner node stays unrouted, and its one contact needs more met1 for the minimum area
    for net, x, y_term, kind in n_terms:
        if net == "bin_n":
            rect("met1", x - 0.13, y_term - 0.4, x + 0.13, y_term, net)

    # channel b: terminals of both rows
    chan_b = Channel(n_ring[3])
    for net, x, _, kind in n_terms:
        if kind == "sd" and net not in ("bin_n",):
            chan_b.add(net, x)
    p_sd = []
    for centre, column in placed:
        w, l, gates, sds = column[2]
        x0 = centre + column[3] - width_of(column[2]) / 2
        for i, net in enumerate(sds):
            if net != "bin_p":
                p_sd.append((net, x0 + i * (l + SD) + SD / 2))
    for net, x in p_sd:
        chan_b.add(net, x)
    for net, x in BOTTOM_PINS.items():
        chan_b.add(net, x)
    for net, x in UP_SPINES.items():
        chan_b.add(net, x)
    chan_b.add("refp", 0.3)
    chan_b.add("refn", WIDTH - 0.3)
    chan_b.add("vcm", 0.3)
    chan_b.add("vcm", WIDTH - 0.3)
    y = chan_b.assign(first_nets=("otap", "outp", "bout_n", "bout_p", "bfp", "vinp", "bsp", "vcm"))
    p_terms, p_ring = place_row(placed, y, "p")

    # channel c: gates of the p row
    chan_c = Channel(p_ring[3])
    for net, x, _, kind in p_terms:
        if kind == "gate":
            chan_c.add(net, x)
    for key, x in c_spines.items():
        chan_c.add(base(key), x)
    for net in ("pa", "pab"):
        chan_c.add(net, a_spines[net])
    chan_c.add("ps", 0.3)
    chan_c.add("zero", 0.3)
    chan_c.add("hold", 0.3)
    chan_c.add("pa", WIDTH - 0.3)
    y = chan_c.assign(first_nets=("sinb", "zonb", "pab"))

    # low-threshold devices of both rows under one lvtn shape
    rect("lvtn", min(n_ring[0], p_ring[0]) - 0.3, n_ring[1] - 0.3, max(n_ring[2], p_ring[2]) + 0.3, p_ring[3] + 0.3)

    # decoder row
    row_y = y + 0.6
    pins, (dlo, dhi) = decoder(row_y)
    chan_d = Channel(row_y, first=[row_y + t for t in DECODER_TRACKS], slots=4)
    for net, x, _, _ in pins:
        chan_d.add(net, x)
    for net, x in {**a_spines, **c_spines}.items():
        if net in DECODER_NETS:
            chan_d.add(net, x)
    for net, x in GAP_SPINES.items():
        chan_d.add(net, x)
    chan_d.assign()

    # comparators above the decoder, inputs down
    chan_e = Channel(row_y + 2.72 + 0.24)
    comp_y = comparators(chan_e)
    chan_f = Channel(comp_y + COMPARATOR[1], first=0.95)
    outputs(chan_f)

    for channel in (chan_a, chan_b, chan_c, chan_d, chan_e, chan_f):
        channel.draw()
    stubs([t for t in n_terms if t[3] == "gate"], chan_a)
    stubs([t for t in n_terms if t[3] == "sd"], chan_b)
    stubs([t for t in p_terms if t[3] == "sd"], chan_b)
    stubs([t for t in p_terms if t[3] == "gate"], chan_c)
    decoder_pins(pins, chan_d)

    # spines
    for net, x in a_spines.items():
        lands = [chan_a.y[net]] + [channel.y[net] for channel in (chan_c, chan_d) if net in channel.y]
        spine(net, x, min(lands), max(lands), lands)
    for key, x in c_spines.items():
        yc, yd = chan_c.y[base(key)], chan_d.y[key]
        spine(base(key), x, yc, yd, [yc, yd])

    # each spine beside the core pins has a twin at its mirror position up to the top of the PMOS row, so that
    # both OTA inputs and outputs couple alike to every phase and decoder line
    for net in TWINS:
        spine(net, mirror(a_spines[net]), chan_a.y[net], p_ring[3] - 0.2, [chan_a.y[net]])
    for net, x in BOTTOM_PINS.items():
        spine(net, x, 0.2, chan_b.y[net], [chan_b.y[net]])
        label("met3", net, x, 0.2)

    # comparator inputs down to channel e, outputs up to channel f, and the decisions down the gap
    for net, x in chan_e.pins:
        rect("met1", x - 0.13, chan_e.y[net], x + 0.13, comp_y + 0.3, net)
        via1(x, chan_e.y[net], net)
    for net, x in UP_SPINES.items():
        spine(net, x, chan_b.y[net], chan_e.y[net], [chan_b.y[net], chan_e.y[net]])
    top_pin = comp_y + COMPARATOR[1]
    for net, x in chan_f.pins:
        yt = chan_f.y[net]
        if net == "strobe":
            rect("met2", x - 0.2, top_pin - 0.75, x + 0.2, yt, net)
            continue
        # the via stands clear of the comparator's own met3 under its top edge
        rect("met2", x - 0.16, top_pin - 0.1, x + 0.16, top_pin + 0.25, net)
        via2(x, top_pin + 0.25, net)
        spine(net, x, top_pin + 0.25, yt, [yt])
    for net, x in GAP_SPINES.items():
        spine(net, x, chan_d.y[net], chan_f.y[net], [chan_d.y[net], chan_f.y[net]])
    for net, yr in (("avss", comp_y + 27.695), ("avdd", comp_y + 30.415)):
        rect("met1", rail_x[net][0], yr - 0.24, rail_x[net][1], yr + 0.24, net)
        for x in rail_x[net]:
            via1(x, yr, net)
            via2(x, yr, net)

    # decoder rails out to the margins
    for net, yr in (("avss", row_y), ("avdd", row_y + 2.72)):
        rect("met1", rail_x[net][0], yr - 0.24, rail_x[net][1], yr + 0.24, net)

    # rings to the rails on both sides
    for ring, net in ((n_ring, "avss"), (p_ring, "avdd")):
        ym = (ring[1] + ring[3]) / 2
        for x, rail in ((ring[0] + 0.205, rail_x[net][0]), (ring[2] - 0.205, rail_x[net][1])):
            for k in range(-2, 3):
                square("mcon", x, ym + k * 0.4, 0.17)
            rect("met1", x - 0.13, ym - 0.95, x + 0.13, ym + 0.95, net)
            via1(x, ym, net)
            rect("met2", min(x, rail), ym - 0.15, max(x, rail), ym + 0.15, net)
            via2(rail, ym, net)
    top = row_y + 2.72
    for net, xs in rail_x.items():
        for x in xs:
            for yr in ((row_y,) if net == "avss" else (top,)):
                via1(x, yr, net)
                via2(x, yr, net)
            rect("met3", x - 0.2, 0.2, x + 0.2, comp_y + 30.8, net)
        label("met3", net, xs[0], 0.4)

    # pins at the channel ends
    label("met2", "psb", 0.3, chan_a.y["psb"])
    label("met2", "pab", WIDTH - 0.3, chan_a.y["pab"])
    for net, channel in (("refp", chan_b), ("refn", chan_b), ("vcm", chan_b),
                         ("ps", chan_c), ("pa", chan_c), ("zero", chan_c), ("hold", chan_c),
                         ("vinp", chan_e), ("vinn", chan_e), ("t5", chan_e), ("t3", chan_e), ("dh", chan_f),
                         ("dl", chan_f)):
        lo, hi = channel.span(net)
        label("met2", net, lo + 0.3 if lo < AXIS else hi - 0.3, channel.y[net])

    label("met2", "strobe", AXIS, chan_f.y["strobe"])
    missing = [port for port in PORTS if port not in drawing.labelled]
    return missing


# nets that the decoder drives onto the gate channels
DECODER_NETS = {"sin", "zon", "selp", "sel0", "selm", "pa", "sinb", "zonb", "selpb", "sel0b", "selmb", "ps",
               "zero", "hold", "pa#2"}

# spines from the decoder (or from channel c) down to channel a, beside the cells that drive them
A_SPINES = {"sin": 21.3, "zon": 24.9, "pa": 27.4, "pab": AXIS, "selp": 33.7, "selm": 37.4, "sel0": 41.0}
# pab only joins the two gate channels, so it takes the axis between otap and otan and needs no twin
TWINS = ("sin", "zon", "pa", "selp", "selm", "sel0")
# spines from channel c up to the decoder
C_SPINES = {"ps": 19.5, "zero": 18.0, "hold": 26.7, "pa#2": 39.0, "sinb": 22.1, "zonb": 25.8, "selpb": 34.6, "selmb": 38.3, "sel0b": 41.9}

# the pins that face the core, p side and its mirror
BOTTOM_PINS = {"bsp": 10.4, "bfp": 19.9, "outp": 24.0, "otap": 28.4}
BOTTOM_PINS.update({partner(net): mirror(x) for net, x in list(BOTTOM_PINS.items())})

# the inputs rise from channel b to the comparators
UP_SPINES = {"vinp": 16.6, "vinn": mirror(16.6)}

# the decisions fall to the decoder in the gap between the comparators
GAP_SPINES = {"readyh": 28.6, "dh": 29.4, "dlb": 30.6, "readyl": 31.4}

# the comparator cell: size, inputs on its bottom edge and outputs on its top edge, in its own coordinates
COMPARATOR = (21.0, 32.855)
COMPARATOR_IN = {"inp": 6.9, "refn": 9.3, "refp": 11.7, "inn": 14.1}
COMPARATOR_OUT = {"outp": 9.11, "ready": 10.49, "clk": 11.2, "outn": 11.89}
COMPARATOR_GAP = 4.0
# instance: ports of the comparator as the stage wires them
INSTANCES = {"xcmph": {"inp": "vinp", "inn": "vinn", "refp": "t5", "refn": "t3", "clk": "strobe", "outp": "dh",
                       "outn": None, "ready": "readyh"},
             "xcmpl": {"inp": "vinp", "inn": "vinn", "refp": "t3", "refn": "t5", "clk": "strobe", "outp": "dl",
                       "outn": "dlb", "ready": "readyl"}}


def comparators(chan_e):
    """Places xcmph left and xcmpl mirrored right of the axis above channel e; returns their bottom."""
    cell = read_cells(layout, COMPARATOR_GDS, ["ratio_comparator"])["ratio_comparator"]
    left = AXIS - COMPARATOR_GAP / 2 - COMPARATOR[0]
    chan_e.pins = []
    chan_f_pins = []
    for name, x_of in (("xcmph", lambda x: left + x), ("xcmpl", lambda x: mirror(left + x))):
        for pin, x in COMPARATOR_IN.items():
            chan_e.add(INSTANCES[name][pin], x_of(x))
            chan_e.pins.append((INSTANCES[name][pin], x_of(x)))
        for pin, x in COMPARATOR_OUT.items():
            if INSTANCES[name][pin]:
                chan_f_pins.append((INSTANCES[name][pin], x_of(x)))
    for net, x in UP_SPINES.items():
        chan_e.add(net, x)
    chan_e.add("vinp", 0.3)
    chan_e.add("vinn", WIDTH - 0.3)
    chan_e.add("t5", 0.3)
    chan_e.add("t3", WIDTH - 0.3)
    # each input between its partner and the tap on its own side, so that both couple alike
    top = chan_e.assign(first_nets=("t5", "vinp", "vinn", "t3"), paired=False)
    bottom = top + 0.4
    drawing.place(cell, left, bottom)
    drawing.place(cell, mirror(left), bottom, mirror_x=True, rotate=180)
    OUTPUT_PINS[:] = chan_f_pins
    return bottom


OUTPUT_PINS = []
COMPARATOR_GDS = "build/gds/ratio_comparator.gds"


def outputs(chan_f):
    """Channel f above the comparators: the strobe lowest, so that the clock pins join it on met2."""
    chan_f.pins = list(OUTPUT_PINS)
    for net, x in chan_f.pins:
        chan_f.add(net, x)
    for net, x in GAP_SPINES.items():
        chan_f.add(net, x)
    chan_f.add("dh", 0.3)
    chan_f.add("dl", WIDTH - 0.3)
    chan_f.add("dl", mirror(GAP_SPINES["dh"]))
    chan_f.assign(first_nets=("strobe",))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ratio_stage.gds"
    missing = build()
    if drawing.write(out, missing):
        return 1
    box = drawing.top.dbbox()
    print("wrote %s, %.1f um x %.1f um" % (out, box.width(), box.height()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draws ratio_core, ota12 with the capacitor arrays of its two stages, into build/gds/ratio_core.gds."""
import os
import sys

import klayout.db as db

from shapes import Drawing

PORTS = ("inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b init initb vbn vbp vbnc vbpc vbcm avdd avss "
         "a_bsp a_bfp a_bsn a_bfn a_pse a_pseb a_pa a_pab b_bsp b_bfp b_bsn b_bfn b_pse b_pseb b_pa b_pab").split()

layout = db.Layout()
layout.dbu = 0.001
drawing = Drawing(layout, "ratio_core")
rect, square, label = drawing.rect, drawing.square, drawing.label
via1, via2, via3, mim = drawing.via1, drawing.via2, drawing.via3, drawing.mim
labelled = drawing.labelled


# capacitor array geometry, fixed first because it sets the axis of symmetry
CAP = 4.85          # cap_mim_m3_1 half of 50 fF
EDGE = 0.6          # outer margin of the dummy sheet, room for the dummy ties
INNER = 0.14        # sheet margin toward the blocks
TAB = 0.45          # bottom-plate margin that holds the via2
CHANNEL = 2.4       # two bottom-plate lines between a block and the sheet
PLATE_GAP = 1.3     # plate to plate, over the 1.2 um of capm.2b
PITCH_Y = CAP + 0.28 + PLATE_GAP

X_DUMMY = EDGE
X_P1 = X_DUMMY + CAP + INNER + CHANNEL + TAB
X_P2 = X_P1 + CAP + TAB + PLATE_GAP + 0.14
X_MID = X_P2 + CAP + TAB + CHANNEL + INNER
AXIS = X_MID + CAP / 2
SHEET_RIGHT = 2 * AXIS


def mirror(x):
    return 2 * AXIS - x


def row(devices, bottom, gate_up, kind, gap=0.6):
    return drawing.row(devices, bottom, gate_up, kind, AXIS, gap)


# devices: name, w per finger, l, gate of each finger, source/drain nets, dummy gates at both ends
def tops():
    units = []
    for k in range(12):
        side = "p" if k % 2 == 0 else "n"
        sds = ["avdd", "fold" + side] if k < 6 else ["fold" + side, "avdd"]
        units.append(("xtop%s%d" % (side, k), 10, 1, ["vbp"], sds, False))
    return units


def switches(prefix, w, l, clocks):
    """The refresh and init switches of one kind, p side left, shared nets in the middle, n side mirrored."""
    phase1, phase2, init = clocks
    # the input's switch takes the end of the row, so its track to the spine passes no other stub
    p_side = [("iip", init, "inp", "vcmi"), ("rap", phase1, "outap", "vcm"), ("cap", phase2, "outap", "outp"),
              ("rbp", phase2, "outbp", "vcm"), ("cbp", phase1, "outbp", "outp"),
              ("iop", init, "outp", "vcm"), ("iap", init, "outap", "vcm"), ("ibp", init, "outbp", "vcm")]
    units = [(prefix + name, w, l, [gate], [d, s], False) for name, gate, d, s in p_side]
    if prefix == "n":
        middle = [("racn", phase1, "cmfba", "vbcm"), ("cacn", phase2, "cmfba", "cmfb"),
                  ("iacn", init, "cmfba", "vbcm"), ("icn", init, "cmfb", "vbcm"),
                  ("ibcn", init, "cmfbb", "vbcm"), ("cbcn", phase1, "cmfbb", "cmfb"),
                  ("rbcn", phase2, "cmfbb", "vbcm")]
        units += [(name, w, l, [gate], [d, s], False) for name, gate, d, s in middle]
    swap = {"outap": "outan", "outbp": "outbn", "outp": "outn", "inp": "inn"}
    for name, gate, d, s in reversed(p_side):
        units.append((prefix + name.replace("p", "n"), w, l, [gate], [swap.get(s, s), swap.get(d, d)], False))
    return units


N_ROW = ([("xncp", 6, 1, ["vbnc"] * 2, ["sinkp", "outp", "sinkp"], True),
          ("xscp", 2, 1, ["cmfb"], ["avss", "sinkp"], False),
          ("xscn", 2, 1, ["cmfb"], ["avss", "sinkn"], False),
          ("xsfp", 2, 1, ["vbn"], ["avss", "sinkp"], False)]
         + [("xtail%d" % k, 2, 1, ["vbn"], ["avss", "tail"], False) for k in range(3)]
         + [("xpair", 6, 0.5, ["inp", "inn", "inn", "inp"], ["foldp", "tail", "foldn", "tail", "foldp"], True)]
         + [("xtail%d" % k, 2, 1, ["vbn"], ["tail", "avss"], False) for k in range(3, 6)]
         + [("xsfn", 2, 1, ["vbn"], ["sinkn", "avss"], False),
            ("xscp2", 2, 1, ["cmfb"], ["sinkp", "avss"], False),
            ("xscn2", 2, 1, ["cmfb"], ["sinkn", "avss"], False),
            ("xncn", 6, 1, ["vbnc"] * 2, ["sinkn", "outn", "sinkn"], True)])
P_ROW = ([("xpcp", 10, 1, ["vbpc"] * 3, ["foldp", "outp", "foldp", "outp"], True)] + tops()
         + [("xpcn", 10, 1, ["vbpc"] * 3, ["outn", "foldn", "outn", "foldn"], True)])
PL_ROW = switches("p", 0.84, 0.35, ("phi1b", "phi2b", "initb"))
NL_ROW = switches("n", 0.42, 0.15, ("phi1", "phi2", "init"))

# top-plate and summing switches, in three rings a side from the outer edge in: stage a's pmos, both stages'
# nmos, stage b's pmos. The summing nodes then meet the row in the order a, a, b, b, so each trunk reaches
# its own columns without crossing the other's.
SUM_RINGS = [("p", ("xatopsump", 4, 0.35, ["a_pseb", "a_pab"], ["vcmi", "a_sump", "inp"], False)),
             ("n", ("xtopsum", 2, 0.15, ["a_pse", "a_pa", "b_pa", "b_pse"],
                    ["vcmi", "a_sump", "inp", "b_sump", "vcmi"], False)),
             ("p", ("xbtopsump", 4, 0.35, ["b_pab", "b_pseb"], ["inp", "b_sump", "vcmi"], False))]
SUMS = ("a_sump", "a_sumn", "b_sump", "b_sumn")
PHASES = ("a_pse", "a_pseb", "a_pa", "a_pab", "b_pse", "b_pseb", "b_pa", "b_pab")
RING_GAP = 1.0
TOP_PINS = ("inp", "inn", "outp", "outn")
AXIS_GAP = 2.9      # axis to the inner rings, room for the phase lines

# phase lines on met2 under the middle dummy column, each phase left of the axis and its complement mirrored
PHASE_X, PHASE_PAIR = {}, {}
for k, (phase, complement) in enumerate((("a_pse", "a_pseb"), ("a_pa", "a_pab"), ("b_pse", "b_pseb"),
                                          ("b_pa", "b_pab"))):
    PHASE_X[phase], PHASE_X[complement] = AXIS - 0.2 - 0.4 * k, AXIS + 0.2 + 0.4 * k
    PHASE_PAIR[phase] = PHASE_PAIR[complement] = k


def mirrored(device):
    name, w, l, gates, sds, dummy = device
    swap = {"inp": "inn", "a_sump": "a_sumn", "b_sump": "b_sumn"}
    return (name + "_n", w, l, gates[::-1], [swap.get(n, n) for n in sds[::-1]], dummy)


def ring_width(device):
    return len(device[3]) * device[2] + (len(device[3]) + 1) * 0.7 + 1.6 + 1.82


def summing_band(bottom):
    """The six rings with their gates down; returns the terminals, and each ring's kind and outer box."""
    terms, rings = [], []
    x = AXIS - AXIS_GAP
    for kind, device in reversed(SUM_RINGS):
        width = ring_width(device)
        centre = x - width / 2
        for xc, unit in ((centre, device), (mirror(centre), mirrored(device))):
            unit_terms, box = drawing.row([unit], bottom, False, kind, xc, 0.6)
            terms += unit_terms
            rings.append((kind, box))
        x -= width + RING_GAP
    return terms, rings

# common-mode capacitors: top plate, bottom plate
CMFB_CAPS = [("cmfba", "outap"), ("cmfbb", "outbp"), ("cmfb", "outp"),
             ("cmfb", "outn"), ("cmfbb", "outbn"), ("cmfba", "outan")]

ORDER = ("avss avdd inp inn vbn vbnc cmfb cmfba cmfbb tail sinkp sinkn foldp foldn outp outn outap outan "
         "outbp outbn vcm vcmi vbcm vbp vbpc phi1 phi2 init phi1b phi2b initb "
         "a_pse a_pseb a_pa a_pab b_pse b_pseb b_pa b_pab").split()


# the common-mode nets rise on the axis, where what they cross is mirrored, so that they see both outputs alike
MIDDLE = {"cmfb": AXIS, "cmfba": AXIS - 1.0, "cmfbb": AXIS + 1.0}


def nets_of(devices, kind, rail):
    found = set()
    for device in devices:
        found.update(device[3] if kind == "gate" else device[4])
        if kind == "gate" and device[5]:
            found.add(rail)
    return [net for net in ORDER if net in found]


# channels: each half gets its own tracks, so stubs from the two rows never meet
halves = {}
track_x = {}
TRACK = 0.7


# the inputs sit farthest from their row, where no other stub crosses them, beside quiet nets
RANK = {"inn": 0, "inp": 1, "vcm": 2, "vcmi": 2, "vbcm": 2, "vbn": 2, "vbnc": 2, "vbp": 2, "vbpc": 2,
        "avss": 2, "avdd": 2}


# in the switch rows the inputs take the track nearest their row instead, on met1 under a rail shield,
# since their switches stand at the row ends and no other stub reaches that far
NEAR = {"nl_sd", "pl_sd"}
INPUTS = {"inp": 5, "inn": 4}


def channel(y, lower, upper):
    y += 0.8
    for (name, nets), far_top in ((lower, True), (upper, False)):
        halves[name] = {}
        rank = (lambda n: INPUTS.get(n, RANK.get(n, 3))) if name in NEAR else (lambda n: RANK.get(n, 3))
        shared = None
        for net in sorted(nets, key=rank, reverse=far_top):
            track_x[(name, net)] = []
            if name in NEAR and net in INPUTS and shared is not None:
                halves[name][net] = shared        # the two inputs' tracks lie at opposite ends of one line
                continue
            if name in NEAR and net in INPUTS and not far_top:
                y += TRACK                          # an empty track between the inputs and the others
            halves[name][net] = y
            if name in NEAR and net in INPUTS:
                shared = y
                if far_top:
                    y += TRACK
            y += TRACK
    return y + 0.1


def connect(terms, gate_half, sd_half):
    for net, x, y, kind in terms:
        half = gate_half if kind == "gate" else sd_half
        yt = halves[half][net]
        rect("met1", x - 0.13, min(y, yt), x + 0.13, max(y, yt), net)
        if not (half in NEAR and net in INPUTS):
            via1(x, yt, net)
        track_x[(half, net)].append(x)


def cmfb_caps(y):
    """The six 3 um x 3 um capacitors; returns their stub terminals."""
    pitch = 3 + 0.28 + 1.6
    terms = []
    for k, (top_net, bottom_net) in enumerate(CMFB_CAPS):
        cx = AXIS + (k - 2.5) * pitch
        sign = -1 if k < 3 else 1
        mim(cx - 1.5, y, 3, 3, bottom_net, top=TAB)

        # bottom plate up through via2 and via1
        bx = cx + sign * 1.0
        via2(bx, y + 3.25, bottom_net)
        rect("met2", bx - 0.2, y + 3.05, bx + 0.2, y + 3.9, bottom_net)
        via1(bx, y + 3.75, bottom_net)
        terms.append((bottom_net, bx, y + 3.75, "sd"))

        # top plate through met4 to an island 1.34 um clear of the capacitor
        tx = cx - sign * 0.8
        for dy in (1.2, 1.8):
            via3(tx, y + dy, top_net, lower=False)
        island = y + 3 + 1.6
        rect("met4", tx - 0.25, y + 1.0, tx + 0.25, island + 0.2, top_net)
        via3(tx, island, top_net)
        rect("met3", tx - 0.2, island - 0.2, tx + 0.2, island + 0.65, top_net)
        via2(tx, island + 0.45, top_net)
        rect("met2", tx - 0.2, island + 0.25, tx + 0.2, island + 0.95, top_net)
        via1(tx, island + 0.85, top_net)
        terms.append((top_net, tx, island + 0.85, "sd"))
    return terms, island + 1.0


def dummy_tie(column, xcap, ycap, level):
    """Ties a dummy's top plate to the avss sheet with a short met4 strap."""
    if column == "DL":
        inside, outside = (xcap + 0.4, ycap + 1.0), (xcap - 0.3, ycap + 1.0)
    elif column == "DR":
        inside, outside = (xcap + CAP - 0.4, ycap + 1.0), (xcap + CAP + 0.3, ycap + 1.0)
    elif column == "M":
        inside, outside = (AXIS, ycap + 0.4), (AXIS, ycap - (0.3 if level == 0 else 0.79))
    elif level == 5:
        inside, outside = (xcap + CAP / 2, ycap + CAP - 0.4), (xcap + CAP / 2, ycap + CAP + 0.3)
    else:
        inside, outside = (xcap + CAP / 2, ycap + 0.4), (xcap + CAP / 2, ycap - 0.3)
    via3(*inside, "avss", lower=False)
    via3(*outside, "avss", lower=False)
    rect("met4", min(inside[0], outside[0]) - 0.25, min(inside[1], outside[1]) - 0.25,
         max(inside[0], outside[0]) + 0.25, max(inside[1], outside[1]) + 0.25, "avss")


# array by row (1 is the top row) and column of the p block; the n block is its mirror image
TABLE = {(1, 1): "a_s", (1, 2): "a_f", (2, 1): "b_f", (2, 2): "b_s",
         (3, 1): "b_s", (3, 2): "b_f", (4, 1): "a_f", (4, 2): "a_s"}


# the summing-node bar of each half lies along the edge of its plate away from the other stage's rows,
# since the bar's edges fringe onto the bottom plates around it
BAR_SHIFT = {1: CAP / 2 - 0.6, 2: -(CAP / 2 - 0.6), 3: CAP / 2 - 0.6, 4: -(CAP / 2 - 0.6)}


def array(base):
    """Draws the array with its sheet bottom at y = base; returns the summing trunks' x and top, and the pin row.

    Stage a's halves take their bottom plates to the outer channel and stage b's to the inner one, so the
    summing-node bars of each stage cross only lines of their own stage on the way to their trunks.
    """
    columns = [("DL", X_DUMMY, 0, ""), ("A", X_P1, 1, "p"), ("A", X_P2, 2, "p"), ("M", X_MID, 0, ""),
               ("A", mirror(X_P2) - CAP, 2, "n"), ("A", mirror(X_P1) - CAP, 1, "n"),
               ("DR", mirror(X_DUMMY) - CAP, 0, "")]
    levels = [base + EDGE + k * PITCH_Y for k in range(6)]
    sheet_top = levels[5] + CAP + EDGE

    # dummy sheet, the outer box less the two block holes
    hole_y0, hole_y1 = levels[0] + CAP + INNER, levels[5] - INNER
    holes = [(X_DUMMY + CAP + INNER, X_MID - INNER), (mirror(X_MID - INNER), mirror(X_DUMMY + CAP + INNER))]
    sheet = db.Region(db.DBox(0, base, SHEET_RIGHT, sheet_top).to_itype(layout.dbu))
    for hx0, hx1 in holes:
        sheet -= db.Region(db.DBox(hx0, hole_y0, hx1, hole_y1).to_itype(layout.dbu))
    parts = ((0, base, holes[0][0], sheet_top), (holes[0][1], base, holes[1][0], sheet_top),
             (holes[1][1], base, SHEET_RIGHT, sheet_top), (0, base, SHEET_RIGHT, hole_y0),
             (0, hole_y1, SHEET_RIGHT, sheet_top))
    drawing.region("met3", sheet, parts, "avss")
    via2(0.25, base + 0.25, "avss")

    # bottom-plate lines on met1: stage a in the outer channel, stage b in the inner one
    line_x = {}
    for side, flip in (("p", lambda x: x), ("n", mirror)):
        outer = X_P1 - TAB - 0.55
        inner = X_P2 + CAP + TAB + 0.55
        line_x["a_bs" + side], line_x["a_bf" + side] = flip(outer), flip(outer - 0.5)
        line_x["b_bs" + side], line_x["b_bf" + side] = flip(inner), flip(inner + 0.5)
    stubs = {net: [] for net in line_x}

    for level, ycap in enumerate(levels):
        number = 5 - level
        yc = ycap + CAP / 2
        for kind, xcap, column, side in columns:
            if kind != "A" or not 1 <= number <= 4:
                mim(xcap, ycap, CAP, CAP)
                dummy_tie(kind, xcap, ycap, level)
                continue
            stage, cap = TABLE[(number, column)].split("_")
            net = "%s_b%s%s" % (stage, cap, side)
            sum_net = "%s_sum%s" % (stage, side)
            tab_left = (stage == "a") == (side == "p")
            mim(xcap, ycap, CAP, CAP, net, left=TAB if tab_left else 0.14, right=0.14 if tab_left else TAB)

            # via2 in the tab, then met2 under the plates to the line; the two halves of a row sit apart in y
            vx = xcap - 0.25 if tab_left else xcap + CAP + 0.25
            vy = yc + (1.0 if column == 1 else -1.0) * (1 if stage == "a" else -1)
            via2(vx, vy, net)
            lx = line_x[net]
            rect("met2", min(vx, lx) - 0.16, vy - 0.15, max(vx, lx) + 0.16, vy + 0.15, net)
            via1(lx, vy, net)
            stubs[net].append(vy)

            # top plate: the same met4 bar over every active half
            yb = yc + BAR_SHIFT[number]
            for dx in (-0.3, 0.3):
                via3(xcap + CAP / 2 + dx, yb, sum_net, lower=False)
            rect("met4", xcap - 0.3, yb - 0.25, xcap + CAP + 0.3, yb + 0.25, sum_net)

    # lines up past the sheet to the pins on the top edge, which faces the stage slices
    pin_y = sheet_top + 1.0
    for net, x in line_x.items():
        rect("met1", x - 0.15, min(stubs[net]) - 0.16, x + 0.15, pin_y, net)
        label("met1", net, x, pin_y - 0.2)

    # summing-node bars joined over the gaps and out to trunks over the dummies
    trunk = {"a_sump": X_DUMMY + 1.85, "b_sump": AXIS - 2.2}
    trunk["a_sumn"], trunk["b_sumn"] = mirror(trunk["a_sump"]), mirror(trunk["b_sump"])
    trunk_top = {}
    for number in range(1, 5):
        yc = levels[5 - number] + CAP / 2 + BAR_SHIFT[number]
        stage = TABLE[(number, 1)][0]
        for side, flip in (("p", lambda x: x), ("n", mirror)):
            net = "%s_sum%s" % (stage, side)
            rect("met4", flip(X_P1 + CAP), yc - 0.25, flip(X_P2), yc + 0.25, net)
            start = flip(X_P1) if stage == "a" else flip(X_P2 + CAP)
            rect("met4", start, yc - 0.25, trunk[net], yc + 0.25, net)
            trunk_top.setdefault(net, yc + 0.25)
    return trunk, trunk_top, pin_y


def build():
    # common-mode capacitors, then the rows from the switches up to the input pair
    cap_terms, y = cmfb_caps(0.5)
    y = channel(y, ("caps", [n for n in ORDER if any(n in pair for pair in CMFB_CAPS)]),
                ("nl_gate", nets_of(NL_ROW, "gate", "avss")))
    nl_terms, nl_ring = row(NL_ROW, y, False, "n")
    y = channel(nl_ring[3], ("nl_sd", nets_of(NL_ROW, "sd", "avss")), ("pl_sd", nets_of(PL_ROW, "sd", "avdd")))
    pl_terms, pl_ring = row(PL_ROW, y, True, "p")
    y = channel(pl_ring[3], ("pl_gate", nets_of(PL_ROW, "gate", "avdd")), ("p_gate", nets_of(P_ROW, "gate", "avdd")))
    p_terms, p_ring = row(P_ROW, y, False, "p")
    y = channel(p_ring[3], ("p_sd", nets_of(P_ROW, "sd", "avdd")), ("n_sd", nets_of(N_ROW, "sd", "avss")))
    n_terms, n_ring = row(N_ROW, y, True, "n")
    # the phases' tracks sit above the input pair's, behind an avss track that shields the inputs
    y = channel(n_ring[3], ("n_gate", nets_of(N_ROW, "gate", "avss")), ("sw_gate", ["avss"] + list(PHASES)))

    # top-plate and summing switches, gates down to the phases, sources and drains up to the trunks
    sw_terms, sw_kinds = summing_band(y)
    sw_rings = [box for kind, box in sw_kinds]
    band_top = max(r[3] for r in sw_rings)
    y = channel(band_top + 1.5, ("sw_sd", ["vcmi", "avdd", "inp", "inn"]), ("none", []))

    # low-threshold switches of both kinds under one lvtn shape, in the lower rows and in the band
    rect("lvtn", min(nl_ring[0], pl_ring[0]) - 0.3, nl_ring[1] - 0.3,
         max(nl_ring[2], pl_ring[2]) + 0.3, pl_ring[3] + 0.3)
    rect("lvtn", min(r[0] for r in sw_rings) - 0.3, min(r[1] for r in sw_rings) - 0.3,
         max(r[2] for r in sw_rings) + 0.3, band_top + 0.3)

    sums = [term for term in sw_terms if term[0] in SUMS]
    others = [term for term in sw_terms if term[0] not in SUMS]
    for terms, gate_half, sd_half in ((cap_terms, None, "caps"), (nl_terms, "nl_gate", "nl_sd"),
                                      (pl_terms, "pl_gate", "pl_sd"), (p_terms, "p_gate", "p_sd"),
                                      (n_terms, "n_gate", "n_sd"), (others, "sw_gate", "sw_sd")):
        connect(terms, gate_half, sd_half)

    # the shield spans the phase tracks; the band's p+ rings tie down to it, its n-wells up to an avdd track
    gate_xs = [term[1] for term in sw_terms if term[3] == "gate"]
    track_x[("sw_gate", "avss")] += [min(gate_xs) - 0.5, max(gate_xs) + 0.5]
    for kind, outer in sw_kinds:
        x = outer[0] + 0.205 if (outer[0] + outer[2]) / 2 < AXIS else outer[2] - 0.205
        pwell = kind == "n"
        net, half = ("avss", "sw_gate") if pwell else ("avdd", "sw_sd")
        y_tap = outer[1] + 0.205 if pwell else outer[3] - 0.205
        for k in range(3):
            square("mcon", x, y_tap + (k if pwell else -k) * 0.4, 0.17)
        yt = halves[half][net]
        far = y_tap + (0.8 if pwell else -0.8)
        rect("met1", x - 0.13, min(far, yt) - 0.145, x + 0.13, max(far, y_tap, yt) + 0.145, net)
        via1(x, yt, net)
        track_x[(half, net)].append(x)

    # the band's inputs and vcmi come up on risers of their own, so that their tracks cross no spine
    risen = {net: track_x.pop(("sw_sd", net)) for net in ("vcmi", "inp", "inn")}

    # phase lines: met3 from their tracks up through the axis gap, then in to the met2 bundle; the outer
    # pairs turn in first, so that no jog on met2 meets a line that is still on met2
    fan = {}
    for net in PHASES:
        k = PHASE_PAIR[net]
        side = 1 if PHASE_X[net] > AXIS else -1
        x3, yf = AXIS + side * (0.35 + 0.7 * k), y + 0.3 + 0.6 * k
        fan[net] = yf
        yt = halves["sw_gate"][net]
        via2(x3, yt, net)
        track_x[("sw_gate", net)].append(x3)
        rect("met3", x3 - 0.15, yt, x3 + 0.15, yf, net)
        via2(x3, yf, net)
        rect("met2", min(x3, PHASE_X[net]) - 0.1, yf - 0.2, max(x3, PHASE_X[net]) + 0.1, yf + 0.2, net)
    y += 0.3 + 0.6 * 3 + 0.4

    # avss on met3 outside the phase lines in the axis gap, between them and stage b's drops
    for x in (AXIS - 3.15, AXIS + 3.15):
        via2(x, halves["sw_gate"]["avss"], "avss")
        track_x[("sw_gate", "avss")].append(x)
        rect("met3", x - 0.15, halves["sw_gate"]["avss"], x + 0.15, y, "avss")

    # summing trunks jog over to their columns under the array, then drop to the rows; stage b's jogs run just
    # under the array, well clear of the phase lines' turns below its trunks, which would couple each summing
    # node to the phase on its own side of the axis
    jog = y + 1.5
    base = jog + 2.0
    trunk, trunk_top, pin_y = array(base)
    drop = band_top + 0.5
    for net in SUMS:
        xs = [term[1] for term in sums if term[0] == net]
        level = jog if net.startswith("a") else base - 0.6
        for x, ys in ((term[1], term[2]) for term in sums if term[0] == net):
            rect("met1", x - 0.13, ys, x + 0.13, drop, net)
            via1(x, drop, net)
            rect("met2", x - 0.15, drop, x + 0.15, drop + 0.5, net)
            via2(x, drop + 0.5, net)
            rect("met3", x - 0.2, drop + 0.5, x + 0.2, drop + 1.0, net)
            via3(x, drop + 1.0, net)
            rect("met4", x - 0.25, drop + 1.0, x + 0.25, level, net)
        rect("met4", min(xs + [trunk[net]]) - 0.25, level - 0.25, max(xs + [trunk[net]]) + 0.25, level + 0.25, net)
        rect("met4", trunk[net] - 0.25, level - 0.25, trunk[net] + 0.25, trunk_top[net], net)

    # phase bundle up to the top edge under the middle dummies, between two avss lines tied to the sheet, which
    # keep stage b's trunks off the outer pair: each trunk would see only the phase on its own side of the axis
    for net in PHASES:
        x, yf = PHASE_X[net], fan[net]
        rect("met2", x - 0.1, yf, x + 0.1, pin_y, net)
        label("met2", net, x, pin_y - 0.2)
    for x in (AXIS - 1.95, AXIS + 1.95):
        rect("met2", x - 0.2, jog - 1.2, x + 0.2, pin_y, "avss")
        for k in range(5):
            via2(x, base + EDGE + CAP + (PITCH_Y - CAP) / 2 + k * PITCH_Y, "avss")

    # spines: met3 verticals in the margins for nets that leave one half-channel, and the rails
    used = {}
    for (half, net), xs in track_x.items():
        if xs:
            used.setdefault(net, []).append(half)
    spine_nets = [net for net in ORDER if len(used.get(net, [])) > 1 or net in ("avss", "avdd")]
    left_side = {"avss", "inp", "foldp", "outp", "outap", "outbp", "vcm"}
    lo = min(r[0] for r in (nl_ring, pl_ring, p_ring, n_ring))
    hi = max(r[2] for r in (nl_ring, pl_ring, p_ring, n_ring))
    lo, hi = min(lo, 0) - 1.0, max(hi, SHEET_RIGHT) + 1.0
    spine_x = dict(MIDDLE)
    for net in sorted(spine_nets, key=lambda n: RANK.get(n, 3), reverse=True):
        if net in MIDDLE:
            continue
        if net in left_side:
            spine_x[net] = lo - 1.0 * len([n for n in spine_x if n in left_side])
        else:
            spine_x[net] = hi + 1.0 * len([n for n in spine_x if n not in left_side])

    spine_ys = {net: [] for net in spine_nets}
    bridges = {}
    if "outp" in TOP_PINS:
        bridges[("n_gate", "inp")] = (spine_x["outp"], "avss", halves["sw_gate"]["avss"])
        bridges[("n_gate", "inn")] = (spine_x["outn"], "avdd", halves["sw_sd"]["avdd"])

    # risers: the inputs beside the band from the input pair's tracks, vcmi inside the right spines from the
    # pmos switches' track, which keeps it off the inn spine
    x_input = min(r[0] for r in sw_rings) - 1.0
    for net, x, half in (("inp", x_input, "n_gate"), ("inn", mirror(x_input), "n_gate"),
                         ("vcmi", spine_x["foldn"] - 1.0, "pl_sd")):
        yb, yt = halves[half][net], halves["sw_sd"][net]
        via2(x, yb, net)
        rect("met3", x - 0.15, yb, x + 0.15, yt, net)
        via2(x, yt, net)
        xs = risen[net] + [x]
        rect("met2", min(xs) - 0.16, yt - 0.15, max(xs) + 0.16, yt + 0.15, net)

    # an avss line on met3 between each input riser and the output spine beyond it
    y_shield = halves["sw_gate"]["avss"]
    for x in ((x_input + spine_x["outp"]) / 2, mirror((x_input + spine_x["outp"]) / 2)):
        via2(x, y_shield, "avss")
        track_x[("sw_gate", "avss")].append(x)
        rect("met3", x - 0.2, halves["n_gate"]["inp"] - 0.5, x + 0.2, halves["sw_sd"]["inn"] + 0.5, "avss")
    for (half, net), xs in track_x.items():
        if not xs:
            continue
        yt = halves[half][net]
        if half in NEAR and net in INPUTS:
            # met1 under the spines of the other nets, with a strip of the side's rail on met2 between them
            xsp = spine_x[net]
            rect("met1", min(xs + [xsp]) - 0.13, yt - 0.13, max(xs + [xsp]) + 0.13, yt + 0.13, net)
            via1(xsp, yt, net)
            via2(xsp, yt, net)
            spine_ys[net].append(yt)
            inward = 1 if xsp < AXIS else -1
            first, last = xsp + inward * 0.45, (max(xs) + 0.2) if inward > 0 else (min(xs) - 0.2)
            rail = "avss" if inward > 0 else "avdd"
            rect("met2", first, yt - 0.2, last, yt + 0.2, rail)
            via2(spine_x[rail], yt, rail)
            spine_ys[rail].append(yt)
            continue
        if net in spine_x:
            xs = xs + [spine_x[net]]
            via2(spine_x[net], yt, net)
            spine_ys[net].append(yt)
        if (half, net) in bridges:
            # under the output's spine the input drops to met1, below a strip of the side's rail on met2
            x, rail, y_rail = bridges[(half, net)]
            rect("met2", min(xs) - 0.16, yt - 0.15, x - 0.54, yt + 0.15, net)
            rect("met2", x + 0.54, yt - 0.15, max(xs) + 0.16, yt + 0.15, net)
            via1(x - 0.7, yt, net)
            via1(x + 0.7, yt, net)
            rect("met1", x - 0.83, yt - 0.13, x + 0.83, yt + 0.13, net)
            rect("met2", x - 0.3, min(yt, y_rail) - 0.2, x + 0.3, max(yt, y_rail) + 0.2, rail)
            continue
        rect("met2", min(xs) - 0.16, yt - 0.15, max(xs) + 0.16, yt + 0.15, net)
        if net in PORTS and net not in spine_x and net not in labelled:
            label("met2", net, min(xs), yt)

    # rings to the rails at mid height, and the sheet to avss
    for outer, net in ((nl_ring, "avss"), (pl_ring, "avdd"), (p_ring, "avdd"), (n_ring, "avss")):
        x = outer[0] + 0.205 if net == "avss" else outer[2] - 0.205
        y = (outer[1] + outer[3]) / 2
        for k in range(-2, 3):
            square("mcon", x, y + k * 0.4, 0.17)
        rect("met1", x - 0.13, y - 0.95, x + 0.13, y + 0.95, net)
        via1(x, y, net)
        rect("met2", min(x, spine_x[net]), y - 0.15, max(x, spine_x[net]), y + 0.15, net)
        via2(spine_x[net], y, net)
        spine_ys[net].append(y)
    rect("met2", spine_x["avss"], base + 0.1, 0.25, base + 0.4, "avss")
    via2(spine_x["avss"], base + 0.25, "avss")
    spine_ys["avss"].append(base + 0.25)

    # the ota's inputs and outputs run on up to the top edge, where the stage slices reach them past the
    # array; each side's rail spine runs the whole length of the input spine beside it, as a shield
    for net in TOP_PINS:
        spine_ys[net].append(pin_y - 0.2)
    for rail, net in (("avss", "inp"), ("avdd", "inn")):
        spine_ys[rail] += [min(spine_ys[net]), max(spine_ys[net])]

    for net, ys in spine_ys.items():
        x = spine_x[net]
        rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, net)
        if net in PORTS:
            label("met3", net, x, max(ys) if net in TOP_PINS else min(ys))

    missing = [port for port in PORTS if port not in labelled]
    return missing


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ratio_core.gds"
    missing = build()
    if drawing.write(out, missing):
        return 1
    box = drawing.top.dbbox()
    print("wrote %s, %.1f um x %.1f um" % (out, box.width(), box.height()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Device shapes on sky130 shared by the layout scripts: finger rows, MIM halves, vias and tap rings."""
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
}
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

# mosfet finger row
SD = 0.7            # source and drain region, wide enough for a contact column clear of both gates
PAD = 0.35          # gate contact centre beyond the diffusion edge, clear of licon.14


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One cell being drawn, with the nets of its routing shapes kept for a spacing check."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.index = {layer: layout.layer(*pair) for layer, pair in LAYERS.items()}
        self.owned = {layer: [] for layer in SPACING}
        self.labelled = set()

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)
        if net and layer in self.owned:
            self.owned[layer].append((box, net))
        return box

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, net, x, y):
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.top.shapes(self.index[layer + ".label"]).insert(text)
        self.labelled.add(net)

    def region(self, layer, region, parts, net):
        """A merged shape, with the boxes that stand for it in the spacing check."""
        self.top.shapes(self.index[layer]).insert(region)
        for part in parts:
            self.owned[layer].append((db.DBox(*part), net))

    # vias
    def licon_mcon(self, x, y, net):
        self.square("licon", x, y, 0.17)
        self.square("mcon", x, y, 0.17)

    def via1(self, x, y, net):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15, net)

    def via2(self, x, y, net):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.4, net)
        self.square("met3", x, y, 0.4, net)

    def via3(self, x, y, net, lower=True):
        self.square("via3", x, y, 0.2)
        if lower:
            self.square("met3", x, y, 0.4, net)
        self.square("met4", x, y, 0.4, net)

    # mim half: capm over its met3 bottom plate, the plate wider by the given margins
    def mim(self, x, y, width, height, net=None, left=0.14, right=0.14, bottom=0.14, top=0.14):
        self.rect("capm", x, y, x + width, y + height)
        if net:
            self.rect("met3", x - left, y - bottom, x + width + right, y + height + top, net)

    # mosfet finger row
    def gate(self, xg, l, y0, y1, gate_up, net):
        """A poly stripe across y0..y1 with its contact beyond the edge on the gate side."""
        yp = y1 + PAD if gate_up else y0 - PAD
        half = max(l, 0.33) / 2
        self.rect("poly", xg - l / 2, y0 - 0.13 if gate_up else yp, xg + l / 2, yp if gate_up else y1 + 0.13)
        self.rect("poly", xg - half, yp - 0.165, xg + half, yp + 0.165)
        self.square("licon", xg, yp, 0.17)
        self.square("npc", xg, yp, 0.37)
        self.rect("li", xg - 0.115, yp - 0.165, xg + 0.115, yp + 0.165, net)
        self.square("mcon", xg, yp, 0.17)
        self.rect("met1", xg - 0.13, yp - 0.145, xg + 0.13, yp + 0.145, net)
        return (net, xg, yp, "gate")

    def mos(self, x, edge, w, l, gates, sds, gate_up, dummy):
        """One diffusion with a finger per gate; edge is the diffusion edge on the gate side."""
        y0, y1 = (edge - w, edge) if gate_up else (edge, edge + w)
        width = len(gates) * l + (len(gates) + 1) * SD
        self.rect("diff", x, y0, x + width, y1)
        terms = []

        count = max(1, int((w - 0.29) / 0.5) + 1)
        first = (y0 + y1) / 2 - (count - 1) * 0.25
        ys = [first + k * 0.5 for k in range(count)]
        for i, net in enumerate(sds):
            xc = x + i * (l + SD) + SD / 2
            for y in ys:
                self.square("licon", xc, y, 0.17)
                self.square("mcon", xc, y, 0.17)
            self.rect("li", xc - 0.085, ys[0] - 0.185, xc + 0.085, ys[-1] + 0.185, net)
            self.rect("met1", xc - 0.13, ys[0] - 0.145, xc + 0.13, ys[-1] + 0.145, net)
            terms.append((net, xc, ys[0] - 0.145 if gate_up else ys[-1] + 0.145, "sd"))

        for i, net in enumerate(gates):
            terms.append(self.gate(x + SD + i * (l + SD) + l / 2, l, y0, y1, gate_up, net))

        # dummy gates over the field at both ends, tied to the row's rail
        if dummy:
            for xd in (x - 0.1 - l / 2, x + width + 0.1 + l / 2):
                terms.append(self.gate(xd, l, y0, y1, gate_up, dummy))
        return terms

    def row(self, devices, bottom, gate_up, kind, axis, gap=0.6):
        """Places a row of devices centred on x = axis above y = bottom, inside its tap ring.

        A device is (name, w per finger, l, gate of each finger, source and drain nets, dummy gates).
        """
        widths = [len(d[3]) * d[2] + (len(d[3]) + 1) * SD for d in devices]
        margins = [(d[2] + 0.3 if d[5] else 0) for d in devices]
        total = sum(widths) + gap * (len(devices) - 1) + 2 * sum(margins)
        wmax = max(d[1] for d in devices)
        box_bottom = bottom + 0.91
        edge = box_bottom + wmax + 0.13 if gate_up else box_bottom + PAD + 0.165
        x = axis - total / 2
        terms = []
        for (name, w, l, gates, sds, dummy), width, margin in zip(devices, widths, margins):
            x += margin
            terms += self.mos(x, edge, w, l, gates, sds, gate_up, dummy and ("avss" if kind == "n" else "avdd"))
            x += width + margin + gap

        lo, hi = axis - total / 2, axis + total / 2
        dlo, dhi = (edge - wmax, edge) if gate_up else (edge, edge + wmax)
        self.rect("nsdm" if kind == "n" else "psdm", lo - 0.2, dlo - 0.125, hi + 0.2, dhi + 0.125)
        box = (lo - 0.8, box_bottom, hi + 0.8, edge + PAD + 0.165 if gate_up else edge + wmax + 0.13)
        return terms, self.ring(box, "p" if kind == "n" else "n")

    def ring(self, box, kind):
        """Tap ring 0.5 um clear of box; returns the ring's outer box."""
        x0, y0, x1, y1 = box[0] - 0.91, box[1] - 0.91, box[2] + 0.91, box[3] + 0.91
        implant = "psdm" if kind == "p" else "nsdm"
        net = "avss" if kind == "p" else "avdd"
        for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1),
                                   (x0, y0, x0 + 0.41, y1), (x1 - 0.41, y0, x1, y1)):
            self.rect("tap", sx0, sy0, sx1, sy1)
            self.rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
            self.rect("li", sx0 + 0.04, sy0 + 0.04, sx1 - 0.04, sy1 - 0.04, net)
        for k in range(int((x1 - x0 - 1.4) / 0.5) + 1):
            self.square("licon", x0 + 0.7 + k * 0.5, y0 + 0.205, 0.17)
            self.square("licon", x0 + 0.7 + k * 0.5, y1 - 0.205, 0.17)
        for k in range(int((y1 - y0 - 1.4) / 0.5) + 1):
            self.square("licon", x0 + 0.205, y0 + 0.7 + k * 0.5, 0.17)
            self.square("licon", x1 - 0.205, y0 + 0.7 + k * 0.5, 0.17)
        if kind == "n":
            self.rect("nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        return (x0, y0, x1, y1)

    # instances of other cells: the kit's standard cells or a drawn block's GDS
    def place(self, cell, x, y, mirror_x=False, rotate=0):
        trans = db.DCplxTrans(1, rotate, mirror_x, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def write(self, out, missing):
        """Writes the GDS unless a port is unlabelled or two nets are too close; returns the exit code."""
        faults = self.check_spacing()
        for fault in faults[:20]:
            print("short or spacing:", fault, file=sys.stderr)
        if missing or faults:
            print("unlabelled ports: %s; %d spacing faults" % (" ".join(missing), len(faults)), file=sys.stderr)
            return 1
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.layout.write(out)
        return 0

    def check_spacing(self):
        """Different nets closer than the layer's spacing, from the shapes drawn with a net."""
        faults = []
        for layer, shapes in self.owned.items():
            gap = SPACING[layer] - 0.001
            shapes = sorted(shapes, key=lambda item: item[0].left)
            for i, (box, net) in enumerate(shapes):
                grown = box.enlarged(gap, gap)
                for other, other_net in shapes[i + 1:]:
                    if other.left > grown.right:
                        break
                    if other_net != net and grown.overlaps(other):
                        faults.append("%s: %s at %s and %s at %s" % (layer, net, box, other_net, other))
        return faults


def _copy(layout, source, cell):
    existing = layout.cell(cell.name)
    if existing is not None:
        return existing
    target = layout.create_cell(cell.name)
    for index in source.layer_indexes():
        target.shapes(layout.layer(source.get_info(index))).insert(cell.shapes(index))
    for inst in cell.each_inst():
        child = _copy(layout, source, source.cell(inst.cell_index))
        array = inst.cell_inst.dup()
        array.cell_index = child.cell_index()
        target.insert(array)
    return target


def read_cells(layout, path, names):
    """The named cells of a GDS file with their children, copied into layout once; a cell of the same name
    already there is taken as it is, so that the kit's cells inside a drawn block are not copied twice."""
    source = db.Layout()
    source.read(path)
    if abs(source.dbu - layout.dbu) > 1e-9:
        raise SystemExit("%s: database unit %g, not %g" % (path, source.dbu, layout.dbu))
    found = {}
    for name in names:
        cell = source.cell(name)
        if cell is None:
            raise SystemExit("%s: no cell %s" % (path, name))
        found[name] = _copy(layout, source, cell)
    return found


def kit_cells(layout, names):
    """The kit's sky130_fd_sc_hd cells, read from its GDS."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    return read_cells(layout, path, names)

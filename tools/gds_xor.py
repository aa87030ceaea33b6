"""Compares two GDS files layer by layer and label by label; exits 1 on any difference."""
import sys

import klayout.db as db


def differences(path_a, path_b):
    layouts = []
    for path in (path_a, path_b):
        layout = db.Layout()
        layout.read(path)
        if layout.top_cell() is None:
            raise SystemExit("%s: no top cell" % path)
        layouts.append(layout)
    a, b = layouts
    pairs = {(info.layer, info.datatype) for layout in layouts
             for info in (layout.get_info(i) for i in layout.layer_indexes())}
    found = []
    for pair in sorted(pairs):
        shapes, texts = [], []
        for layout in layouts:
            iterator = layout.top_cell().begin_shapes_rec(layout.layer(*pair))
            shapes.append(db.Region(iterator))
            texts.append(sorted((t.string, t.trans.disp.x, t.trans.disp.y) for t in db.Texts(iterator).each()))
        xor = shapes[0] ^ shapes[1]
        if not xor.is_empty():
            found.append("%d/%d: %d polygons differ" % (pair[0], pair[1], xor.count()))
        if texts[0] != texts[1]:
            found.append("%d/%d: labels differ" % pair)
    return len(pairs), found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_xor.py A.gds B.gds")
    count, found = differences(*sys.argv[1:])
    for line in found:
        print(line)
    print("%d layers compared, %d differences" % (count, len(found)))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

import klayout.db as db
import pytest

from tools import gds_xor


def write(path, boxes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return str(path)


def test_same_geometry_drawn_in_another_order(tmp_path):
    a = write(tmp_path / "a.gds", [((68, 20), (0, 0, 1, 1)), ((69, 20), (0, 0, 2, 1))], [((68, 5), "avss", 0.5, 0.5)])
    b = write(tmp_path / "b.gds", [((69, 20), (0, 0, 1, 1)), ((69, 20), (1, 0, 2, 1)), ((68, 20), (0, 0, 1, 1))],
              [((68, 5), "avss", 0.5, 0.5)])
    assert gds_xor.differences(a, b) == (3, [])


def test_moved_shape_and_renamed_label(tmp_path):
    a = write(tmp_path / "a.gds", [((68, 20), (0, 0, 1, 1))], [((68, 5), "inp", 0.5, 0.5)])
    b = write(tmp_path / "b.gds", [((68, 20), (0.005, 0, 1.005, 1))], [((68, 5), "inn", 0.5, 0.5)])
    count, found = gds_xor.differences(a, b)
    assert found == ["68/5: labels differ", "68/20: 2 polygons differ"]
    assert gds_xor.differences(b, a)[1] == found


def test_layer_on_one_side_only(tmp_path):
    a = write(tmp_path / "a.gds", [((68, 20), (0, 0, 1, 1))])
    b = write(tmp_path / "b.gds", [((68, 20), (0, 0, 1, 1)), ((125, 44), (0, 0, 1, 1))])
    assert gds_xor.differences(a, b)[1] == ["125/44: 1 polygons differ"]


def test_missing_or_garbled_file_fails(tmp_path):
    a = write(tmp_path / "a.gds", [((68, 20), (0, 0, 1, 1))])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(Exception):
        gds_xor.differences(a, str(tmp_path / "missing.gds"))
    with pytest.raises(Exception):
        gds_xor.differences(a, str(garbled))

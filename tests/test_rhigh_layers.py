# rhigh implant layer tests

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rhigh_layers  # noqa: E402


def write(path, shapes):
    """A one-cell GDS of (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, *box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def boxes(path, layer):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = db.Region(layout.top_cells()[0].begin_shapes_rec(index)).merged()
    return sorted((round(b.left * 0.001, 3), round(b.bottom * 0.001, 3), round(b.right * 0.001, 3), round(b.top * 0.001, 3))
                  for b in (polygon.bbox() for polygon in found.each()))


RESISTOR = [(14, 0, -0.43, -13.4, 0.43, 13.4), (128, 0, -0.25, -12.8, 0.25, 12.8), (5, 0, -0.25, -13.25, 0.25, -12.8)]


def test_resistor_gets_both_layers_and_a_pmos_none(tmp_path):
    print("rhigh_layers: one resistor beside a PMOS")
    pmos = [(14, 0, 5.0, 0.0, 7.0, 2.0), (1, 0, 5.3, 0.3, 6.7, 1.7), (5, 0, 5.9, 0.0, 6.1, 2.0)]
    path = write(tmp_path / "one.gds", RESISTOR + pmos)
    assert rhigh_layers.main(["rhigh_layers.py", path]) == 0
    for layer in (rhigh_layers.NSD, rhigh_layers.EXTBLOCK):
        assert boxes(path, layer) == [(-0.43, -13.4, 0.43, 13.4)]


def test_two_resistors_are_counted(tmp_path, capsys):
    second = [(14, 0, 2.0, -13.4, 2.86, 13.4), (128, 0, 2.18, -12.8, 2.68, 12.8)]
    path = write(tmp_path / "two.gds", RESISTOR + second)
    assert rhigh_layers.main(["rhigh_layers.py", path]) == 0
    assert "over 2 rhigh bodies" in capsys.readouterr().out
    assert len(boxes(path, rhigh_layers.NSD)) == 2


def test_layout_without_resistor_is_left_alone(tmp_path, capsys):
    path = write(tmp_path / "none.gds", [(1, 0, 0, 0, 1, 1)])
    before = open(path, "rb").read()
    assert rhigh_layers.main(["rhigh_layers.py", path]) == 0
    assert open(path, "rb").read() == before
    assert "over 0 rhigh bodies" in capsys.readouterr().out


def test_implant_over_active_fails(tmp_path, capsys):
    tie = [(1, 0, -0.3, 13.0, 0.3, 13.3)]
    path = write(tmp_path / "shared.gds", RESISTOR + tie)
    assert rhigh_layers.main(["rhigh_layers.py", path]) == 1
    assert "also covers active area" in capsys.readouterr().err


def test_second_pass_fails(tmp_path, capsys):
    path = write(tmp_path / "twice.gds", RESISTOR)
    assert rhigh_layers.main(["rhigh_layers.py", path]) == 0
    assert rhigh_layers.main(["rhigh_layers.py", path]) == 1
    assert "drawn already" in capsys.readouterr().err


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert rhigh_layers.main(["rhigh_layers.py", str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert rhigh_layers.main(["rhigh_layers.py", str(garbled)]) == 1
    assert "not a GDS file" in capsys.readouterr().err
    assert rhigh_layers.main(["rhigh_layers.py"]) == 2

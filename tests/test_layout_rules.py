# layout rule measurement tests

import json
import os
import re
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_rules  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class Drawing:
    """A layout drawn in um on the kit's layer numbers."""

    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layout_rules.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        return self.box("pSD", left, bottom, right, top)

    def write(self, folder, name="layout.gds"):
        path = os.path.join(str(folder), name)
        self.layout.write(path)
        return path


def with_device(drawing):
    """An N+ area 1 um wide beside a tie, away from the metal under test."""
    drawing.tie(-100, -100, -99, -95)
    return drawing.box("Activ", -99, -100, -98, -95)


def with_metal(drawing):
    return drawing.box("Metal1", -100, -120, -99.8, -110)


def run(path, *cell):
    """Run the script in this process; return its exit code, figures and both outputs."""
    print(f"measuring {os.path.basename(path)}")
    figures = {}
    out, err = StringIO(), StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = layout_rules.main(["layout_rules.py", path, *cell])
    for line in out.getvalue().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, figures, out.getvalue(), err.getvalue()


# LU.b

def test_tie_distance_each_side_of_limit(tmp_path):
    for distance in (19.0, 21.0):
        drawing = with_metal(Drawing())
        drawing.tie(0, 0, 1, 5)
        drawing.box("Activ", distance - 1, 0, distance + 1, 5)
        code, figures, _, _ = run(drawing.write(tmp_path, f"far{distance:g}.gds"))
        assert code == 0
        assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.002)


def test_tie_distance_is_euclidean(tmp_path):
    # the far corner lies 12 um across and 16 um up from the tie's corner, 20 um away
    drawing = with_metal(Drawing())
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 7, 9, 13, 17)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(20.0, abs=0.002)


def test_farthest_point_inside_an_area(tmp_path):
    # a strip between two ties is farthest from both at its middle, on no vertex
    drawing = with_metal(Drawing())
    drawing.tie(0, 0, 1, 4)
    drawing.tie(41, 0, 42, 4)
    drawing.box("Activ", 1.5, 1, 40.5, 3)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(20.0, abs=0.002)


@pytest.mark.parametrize("left, right", [(19.0, 21.0), (21.0, 19.0)])
def test_worst_of_two_areas_in_either_order(tmp_path, left, right):
    drawing = with_metal(Drawing())
    drawing.tie(0, 0, 1, 5)
    drawing.box("Activ", -left, 0, 1 - left, 5)
    drawing.box("Activ", right, 0, 1 + right, 5)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(21.0, abs=0.002)


def test_nwell_neither_n_plus_nor_tie(tmp_path):
    # P+ in an NWell beside the N+ is no tie, and N+ in an NWell needs none
    drawing = with_metal(Drawing())
    drawing.tie(0, 0, 1, 5)
    drawing.box("Activ", 20, 0, 22, 5)
    drawing.box("NWell", 22.5, -1, 30, 6)
    drawing.tie(23, 0, 24, 5)
    drawing.box("Activ", 26, 0, 29, 5)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(21.0, abs=0.002)


def test_shapes_in_subcells_count(tmp_path):
    # Magic writes each device as a placed subcell
    drawing = with_metal(Drawing())
    device = drawing.layout.create_cell("device")
    device.shapes(drawing.layout.layer(1, 0)).insert(db.DBox(0, 0, 2, 5))
    drawing.tie(0, 0, 1, 5)
    drawing.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(21, 0))))
    code, figures, _, _ = run(drawing.write(tmp_path), "top")
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(20.0, abs=0.002)


def test_n_plus_without_tie_fails(tmp_path):
    drawing = with_metal(Drawing())
    drawing.box("Activ", 0, 0, 2, 5)
    code, figures, _, error = run(drawing.write(tmp_path))
    assert code != 0
    assert "lu_b_max_um" not in figures
    assert "no substrate tie" in error


def test_no_active_fails(tmp_path):
    code, figures, _, error = run(with_metal(Drawing()).write(tmp_path))
    assert code != 0
    assert "lu_b_max_um" not in figures
    assert "no Activ" in error


# Wide-metal spacing

def wide_pair(drawing, layer, width, space, length, neighbour_length=None, neighbour_width=0.3, y=0.0):
    """A wide line and a narrower neighbour above it, both starting at x = 0."""
    drawing.box(layer, 0, y, length, y + width)
    bottom = y + width + space
    drawing.box(layer, 0, bottom, neighbour_length or length, bottom + neighbour_width)
    return drawing


@pytest.mark.parametrize("space, margin", [(0.21, -0.01), (0.23, 0.01)])
def test_metal1_space_each_side_of_limit(tmp_path, space, margin):
    drawing = wide_pair(with_device(Drawing()), "Metal1", 1.0, space, 5.0)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["wide_space_metal1_um"] == pytest.approx(space, abs=1e-6)
    assert figures["wide_space_metal1_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_narrow_line_is_not_wide(tmp_path):
    # exactly 0.3 um is not wider than 0.3 um
    drawing = wide_pair(with_device(Drawing()), "Metal1", 0.3, 0.19, 5.0)
    code, figures, output, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert "wide_space_metal1_um" not in figures
    assert "wide_space_margin_um" not in figures
    assert "no line wider than 0.3 um" in output


def test_short_run_is_not_judged(tmp_path):
    for run_length, judged in ((1.0, False), (1.1, True)):
        drawing = wide_pair(with_device(Drawing()), "Metal1", 1.0, 0.19, 5.0, neighbour_length=run_length)
        code, figures, output, _ = run(drawing.write(tmp_path, f"run{run_length:g}.gds"))
        assert code == 0
        assert ("wide_space_metal1_um" in figures) == judged
        if not judged:
            assert "no wide line has a neighbour" in output


@pytest.mark.parametrize("space, margin", [(0.55, -0.05), (0.65, 0.05)])
def test_metal2_very_wide_line(tmp_path, space, margin):
    drawing = wide_pair(with_device(Drawing()), "Metal2", 12.0, space, 15.0, neighbour_length=11.0)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["wide10_space_metal2_um"] == pytest.approx(space, abs=1e-6)
    assert figures["wide10_space_metal2_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_metal2_margin_um"] == pytest.approx(space - 0.24, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_metal2_run_of_ten_is_not_very_wide(tmp_path):
    drawing = wide_pair(with_device(Drawing()), "Metal2", 12.0, 0.3, 15.0, neighbour_length=10.0)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert "wide10_space_metal2_um" not in figures
    assert figures["wide_space_metal2_um"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("space, margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2_wide_line(tmp_path, space, margin):
    drawing = wide_pair(with_device(with_metal(Drawing())), "TopMetal2", 6.0, space, 60.0, neighbour_width=2.0)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["wide_space_topmetal2_um"] == pytest.approx(space, abs=1e-6)
    assert figures["wide_space_topmetal2_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_topmetal2_run_of_fifty_is_not_judged(tmp_path):
    drawing = wide_pair(with_device(with_metal(Drawing())), "TopMetal2", 6.0, 4.0, 60.0,
                        neighbour_length=50.0, neighbour_width=2.0)
    code, figures, output, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert "wide_space_topmetal2_um" not in figures
    assert "no wide line has a neighbour on any metal layer" in output


@pytest.mark.parametrize("close_first", [False, True])
def test_smallest_of_two_spaces_in_either_order(tmp_path, close_first):
    spaces = (0.23, 0.25) if close_first else (0.25, 0.23)
    drawing = with_device(Drawing())
    for row, space in enumerate(spaces):
        wide_pair(drawing, "Metal1", 1.0, space, 5.0, y=10.0 * row)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["wide_space_metal1_um"] == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("metal1_worse", [False, True])
def test_worst_layer_in_either_order(tmp_path, metal1_worse):
    metal1, metal3 = (0.23, 0.27) if metal1_worse else (0.25, 0.25)
    drawing = with_device(Drawing())
    wide_pair(drawing, "Metal1", 1.0, metal1, 5.0)
    wide_pair(drawing, "Metal3", 1.0, metal3, 5.0)
    code, figures, _, _ = run(drawing.write(tmp_path))
    assert code == 0
    expected = min(metal1 - 0.22, metal3 - 0.24)
    assert figures["wide_space_margin_um"] == pytest.approx(expected, abs=1e-6)


def test_no_metal_fails(tmp_path):
    drawing = with_device(Drawing())
    code, figures, _, error = run(drawing.write(tmp_path))
    assert code != 0
    assert "wide_space_margin_um" not in figures
    assert "no shapes on Metal1" in error


# Inputs

def test_missing_file_fails(tmp_path):
    code, _, _, error = run(str(tmp_path / "absent.gds"))
    assert code != 0
    assert "no such file" in error


def test_garbled_files_fail(tmp_path):
    drawing = with_metal(with_device(Drawing()))
    good = drawing.write(tmp_path, "good.gds")
    with open(good, "rb") as handle:
        data = handle.read()

    # KLayout reads OASIS too, so the script must refuse it by its header
    drawing.write(tmp_path, "layout.oas")
    with open(tmp_path / "layout.oas", "rb") as handle:
        oasis = handle.read()

    garbled = {
        "oasis.gds": oasis,
        "text.gds": b"not a layout\n" * 20,
        "noise.gds": bytes((7 * k + 3) % 256 for k in range(400)),
        "truncated.gds": data[: len(data) // 2],
        "corrupt.gds": data[:40] + b"\xff" * 40 + data[80:],
    }
    for name, content in garbled.items():
        path = tmp_path / name
        path.write_bytes(content)
        code, figures, _, error = run(str(path))
        assert code != 0, name
        assert not figures, name
        assert "error" in error, name
        print(f"{name}: {error.strip()}")


def test_missing_top_cell_fails(tmp_path):
    path = with_metal(with_device(Drawing("core"))).write(tmp_path)
    code, _, _, error = run(path, "ncm_amplifier")
    assert code != 0
    assert "no cell ncm_amplifier" in error
    code, figures, _, _ = run(path, "core")
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(1.0, abs=0.002)


def test_command_line(tmp_path):
    path = with_metal(with_device(Drawing())).write(tmp_path)
    script = os.path.join(ROOT, "scripts", "layout_rules.py")
    result = subprocess.run([sys.executable, script, path], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lu_b_max_um = 1.000" in result.stdout
    result = subprocess.run([sys.executable, script, str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


# Kit agreement

def test_layers_and_rules_match_the_kit():
    with open(os.path.join(KLAYOUT_TECH, "sg13g2.lyp")) as handle:
        properties = dict(re.findall(r"<name>([^<]*)</name>\s*<source>(\d+/\d+)</source>", handle.read()))
    for name, (layer, datatype) in layout_rules.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert properties[kit_name] == f"{layer}/{datatype}", name

    with open(os.path.join(KLAYOUT_TECH, "drc", "rule_decks", "sg13g2_tech_default.json")) as handle:
        values = json.load(handle)["drc_rules"]
    for layer, rule, width, run_length, space, _ in layout_rules.WIDE_RULES:
        key = re.sub(r"^M[2-5]\.", "Mn.", rule).replace(".", "_")
        assert values[f"{key}_w"] == width, rule
        assert values[f"{key}_cr"] == run_length, rule
        assert values[key] == space, rule
    assert values["LU_b"] == 20.0

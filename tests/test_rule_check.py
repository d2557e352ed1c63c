import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

SPACE_FIGURES = ["m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br"]


def write_gds(path, shapes, top="sram_array"):
    """Shapes are (layer, x1, y1, x2, y2) boxes in um, placed in a child cell to exercise the flattening."""
    layout = db.Layout()
    layout.dbu = 0.001
    parent = layout.create_cell(top)
    child = layout.create_cell("part")
    for layer, *box in shapes:
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def load_script():
    spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RULE_CHECK = load_script()


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def run(monkeypatch, capsys):
    """The script's main() in this process, to save a Python start per case."""
    def run_main(path, *options):
        monkeypatch.setattr(sys, "argv", ["rule_check.py", str(path), *options])
        code = RULE_CHECK.main()
        captured = capsys.readouterr()
        return code, parse(captured.out), captured.out + captured.err
    return run_main


def tie(x=0.0, y=0.0):
    """A 1 um substrate tie with one contact, lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size)]


def pair(layer, width, space, run, x=50.0, y=50.0, length=None):
    """Two parallel lines of the same width and length, offset so that they run side by side for run um."""
    length = length or run
    shift = length - run
    return [(METAL[layer], x, y, x + length, y + width),
            (METAL[layer], x + shift, y + width + space, x + shift + length, y + 2 * width + space)]


def space_violations(figures):
    return {name: figures[f"{name}_violations"] for name in SPACE_FIGURES if figures[f"{name}_violations"]}


# LU.B
@pytest.mark.parametrize("far_edge, passes", [(19.9, True), (20.1, False)])
def test_lu_b_straight(tmp_path, far_edge, passes, run):
    # The N+ area reaches far_edge um to the right of the tie's right edge.
    path = write_gds(tmp_path / "lu.gds", tie() + n_plus(far_edge, 0))
    code, figures, output = run(path)
    assert figures["lu_b_max_distance_um"] == pytest.approx(far_edge, abs=0.02)
    assert space_violations(figures) == {}
    assert (code == 0) == passes, output
    assert ("LU.b N+ farther" in output) != passes


@pytest.mark.parametrize("offset, passes", [(14.0, True), (14.5, False)])
def test_lu_b_diagonal(tmp_path, offset, passes, run):
    # Corner to corner at 45 degrees: 19.80 and 20.51 um, although each axis is below the limit.
    path = write_gds(tmp_path / "lu.gds", tie() + n_plus(0.8 + offset, 0.8 + offset, 0.2))
    code, figures, output = run(path)
    assert figures["lu_b_max_distance_um"] == pytest.approx(offset * 2 ** 0.5, abs=0.02)
    assert (code == 0) == passes, output


def test_lu_b_tie_needs_contact(tmp_path, run):
    shapes = [shape for shape in tie() if shape[0] != CONT] + n_plus(5, 0)
    code, figures, output = run(write_gds(tmp_path / "lu.gds", shapes))
    assert code == 1
    assert figures["lu_b_max_distance_um"] == float("inf")


def test_lu_b_nwell(tmp_path, run):
    # N+ inside NWell is no concern of LU.b, and p+ inside NWell is no substrate tie.
    far_in_nwell = n_plus(40, 0) + [(NWELL, 39, -1, 42, 2)]
    code, figures, output = run(write_gds(tmp_path / "clean.gds", tie() + n_plus(10, 0) + far_in_nwell))
    assert code == 0, output
    assert figures["lu_b_max_distance_um"] == pytest.approx(10.0, abs=0.02)

    tie_in_nwell = tie(30, 0) + [(NWELL, 29, -1, 32, 2)]
    code, figures, output = run(write_gds(tmp_path / "fail.gds", tie() + n_plus(28, 0) + tie_in_nwell))
    assert code == 1, output
    assert figures["lu_b_max_distance_um"] == pytest.approx(28.0, abs=0.02)


# SPACING BESIDE WIDE LINES
@pytest.mark.parametrize("space, violations", [(0.20, {"m1_e": 1}), (0.23, {})])
def test_metal1_wide(tmp_path, space, violations, run):
    path = write_gds(tmp_path / "m1.gds", tie() + pair("Metal1", 0.5, space, 2.0))
    code, figures, output = run(path)
    assert space_violations(figures) == violations
    assert (code == 0) == (not violations), output
    if violations:
        assert "M1.e Metal1 space 0.200 um < 0.22 um near (51.000, 50.600) um" in output


@pytest.mark.parametrize("width, run_length, violations", [
    (0.28, 2.0, {}),                    # narrow lines, only the plain space rule applies
    (0.32, 2.0, {"m1_e": 1}),
    (0.5, 0.9, {}),                     # run too short
])
def test_metal1_wide_thresholds(tmp_path, width, run_length, violations, run):
    code, figures, output = run(write_gds(tmp_path / "m1.gds", tie() + pair("Metal1", width, 0.18, run_length)))
    assert space_violations(figures) == violations
    assert (code == 0) == (not violations), output


def test_narrow_beside_wide(tmp_path, run):
    shapes = tie() + [(METAL["Metal1"], 50, 50, 52, 50.5), (METAL["Metal1"], 50, 50.7, 52, 50.86)]
    code, figures, output = run(write_gds(tmp_path / "m1.gds", shapes))
    assert space_violations(figures) == {"m1_e": 1}
    assert code == 1


def test_narrow_fingers_off_wide_bus(tmp_path, run):
    # Fingers 0.2 um wide at 0.2 um space joined to a wide bus: no wide line runs beside the gaps.
    shapes = tie() + [(METAL["Metal1"], 50, 50, 55, 51)]
    shapes += [(METAL["Metal1"], x, 51, x + 0.2, 54) for x in (50, 50.4, 50.8, 51.2)]
    code, figures, output = run(write_gds(tmp_path / "m1.gds", shapes))
    assert code == 0, output


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, fails", [(0.23, True), (0.25, False)])
def test_upper_metal_wide(tmp_path, layer, space, fails, run):
    code, figures, output = run(write_gds(tmp_path / "mn.gds", tie() + pair(layer, 0.5, space, 2.0)))
    rule = f"m{layer[-1]}_e"
    assert space_violations(figures) == ({rule: 1} if fails else {})
    assert (code == 0) == (not fails), output


@pytest.mark.parametrize("width, violations", [(0.38, {}), (0.40, {"m2_e": 1})])
def test_metal2_width_threshold(tmp_path, width, violations, run):
    code, figures, output = run(write_gds(tmp_path / "m2.gds", tie() + pair("Metal2", width, 0.22, 2.0)))
    assert space_violations(figures) == violations
    assert (code == 0) == (not violations), output


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, fails", [(0.5, True), (0.65, False)])
def test_very_wide(tmp_path, layer, space, fails, run):
    code, figures, output = run(write_gds(tmp_path / "wide.gds", tie() + pair(layer, 11.0, space, 12.0)))
    assert space_violations(figures) == ({f"m{layer[-1]}_f": 1} if fails else {})
    assert (code == 0) == (not fails), output


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("width, run_length, fails", [
    (11.0, 10.5, True),
    (9.0, 12.0, False),
    (11.0, 9.0, False),
])
def test_very_wide_thresholds(tmp_path, layer, width, run_length, fails, run):
    path = write_gds(tmp_path / "wide.gds", tie() + pair(layer, width, 0.5, run_length, length=20.0))
    code, figures, output = run(path)
    assert space_violations(figures) == ({f"m{layer[-1]}_f": 1} if fails else {})
    assert (code == 0) == (not fails), output


@pytest.mark.parametrize("width, space, run_length, fails", [
    (6.0, 4.5, 60.0, True),
    (6.0, 5.5, 60.0, False),
    (4.5, 4.5, 60.0, False),
    (6.0, 4.5, 40.0, False),
    (6.0, 4.5, 55.0, True),
])
def test_topmetal2(tmp_path, width, space, run_length, fails, run):
    shapes = tie() + pair("TopMetal2", width, space, run_length, x=0, y=10, length=60.0)
    path = write_gds(tmp_path / "tm2.gds", shapes)
    code, figures, output = run(path)
    assert space_violations(figures) == ({"tm2_br": 1} if fails else {})
    assert (code == 0) == (not fails), output


# COMMAND LINE
@pytest.mark.parametrize("name, code", [("clean", 0), ("violation", 1), ("missing", 2)])
def test_exit_code(tmp_path, name, code):
    shapes = {"clean": tie() + n_plus(3, 0), "violation": tie() + n_plus(21, 0)}
    path = tmp_path / f"{name}.gds"
    if name in shapes:
        write_gds(path, shapes[name])
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr


# CLEAN LAYOUT
def test_clean(tmp_path, run):
    shapes = tie() + n_plus(3, 0) + [(NWELL, 10, -2, 20, 4), (ACTIV, 12, 0, 13, 1), (PSD, 11.8, -0.2, 13.2, 1.2)]
    for layer in METAL:
        shapes += pair(layer, 12.0, 12.0 if layer == "TopMetal2" else 0.7, 70.0)
    shapes += pair("Metal1", 0.16, 0.18, 5.0, y=100)
    code, figures, output = run(write_gds(tmp_path / "clean.gds", shapes), "--top", "sram_array")
    assert code == 0, output
    assert figures["lu_b_max_distance_um"] == pytest.approx(3.0, abs=0.02)
    assert space_violations(figures) == {}
    assert "passes" in output


# INPUTS THAT MUST FAIL
def test_missing_file(tmp_path, run):
    code, figures, output = run(tmp_path / "sram_array.gds")
    assert code == 2 and figures == {}
    assert "no such file" in output


@pytest.mark.parametrize("content, message", [
    (b"", "empty file"),
    (b"not a stream file\n" * 20, "cannot read"),
    (bytes(range(256)) * 8, "cannot read"),
])
def test_unreadable_file(tmp_path, content, message, run):
    path = tmp_path / "sram_array.gds"
    path.write_bytes(content)
    code, figures, output = run(path)
    assert code == 2 and figures == {}
    assert message in output


def test_truncated_file(tmp_path, run):
    path = write_gds(tmp_path / "sram_array.gds", tie() + n_plus(3, 0))
    path.write_bytes(path.read_bytes()[:-40])
    code, figures, output = run(path)
    assert code == 2 and figures == {}
    assert "cannot read" in output


def test_missing_top_cell(tmp_path, run):
    code, figures, output = run(write_gds(tmp_path / "other.gds", tie() + n_plus(3, 0)), "--top", "nocell")
    assert code == 2 and figures == {}
    assert "no cell nocell" in output


def test_no_cell(tmp_path, run):
    path = tmp_path / "sram_array.gds"
    db.Layout().write(str(path))
    code, figures, output = run(path)
    assert code == 2 and figures == {}
    assert "no cell" in output


def test_two_top_cells(tmp_path, run):
    path = write_gds(tmp_path / "two.gds", tie() + n_plus(3, 0))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    code, figures, output = run(path)
    assert code == 2 and figures == {}
    assert "needs --top" in output
    code, figures, output = run(path, "--top", "sram_array")
    assert code == 0, output


def test_no_activ(tmp_path, run):
    code, figures, output = run(write_gds(tmp_path / "metal.gds", pair("Metal1", 0.5, 0.3, 2.0)))
    assert code == 2 and figures == {}
    assert "no Activ" in output

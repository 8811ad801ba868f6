"""Latch-up and wide-metal spacing rules, on layouts written here."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import kit_rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "kit_rules.py")


class Drawing:
    """A one-cell layout drawn in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=1.0):
        self.box(kit_rules.ACTIV, left, bottom, left + size, bottom + size)
        self.box(kit_rules.PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)
        self.box(kit_rules.CONT, left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56)

    def n_active(self, left, bottom, size=1.0):
        self.box(kit_rules.ACTIV, left, bottom, left + size, bottom + size)
        self.box((7, 0), left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)

    def write(self, folder, name="case.gds"):
        path = os.path.join(str(folder), name)
        self.layout.write(path)
        return path


def latchup(path):
    layout, cell = kit_rules.load(path)
    return kit_rules.latchup_violations(layout, cell)


def spacing(path, layer, space, width, run):
    layout, cell = kit_rules.load(path)
    return kit_rules.spacing_violations(layout, cell, kit_rules.METALS[layer], space, width, run)


# latch-up, LU.b

@pytest.mark.parametrize("gap, count", [(19.9, 0), (20.1, 1)])
def test_n_active_beside_a_tie(tmp_path, gap, count):
    print(f"far side of an N+ area {gap} um to the right of a tie")
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.n_active(gap, 0)
    boxes = latchup(drawing.write(tmp_path))
    assert len(boxes) == count
    if count:
        box = boxes[0]
        assert box.left == pytest.approx(21000, abs=2)
        assert box.right == 21100


@pytest.mark.parametrize("gap, count", [(19.9, 0), (20.1, 1)])
def test_n_active_on_the_diagonal(tmp_path, gap, count):
    print(f"far corner of an N+ area {gap} um from a tie corner at 45 degrees")
    step = gap / 2 ** 0.5
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.n_active(step, step)
    assert len(latchup(drawing.write(tmp_path))) == count


def test_far_part_of_a_long_strip_is_flagged(tmp_path):
    print("N+ strip running from 5 to 40 um away from a tie")
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(kit_rules.ACTIV, 6.0, 0, 41.0, 1.0)
    drawing.box((7, 0), 5.9, -0.1, 41.1, 1.1)
    boxes = latchup(drawing.write(tmp_path))
    assert len(boxes) == 1
    assert boxes[0].left == pytest.approx(21000, abs=2)
    assert boxes[0].right == 41000


def test_n_active_in_nwell_is_not_counted(tmp_path):
    print("N+ tap inside an NWell 40 um from any tie")
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.n_active(41.0, 0)
    drawing.box(kit_rules.NWELL, 40.0, -1.0, 43.0, 2.0)
    assert latchup(drawing.write(tmp_path)) == []


@pytest.mark.parametrize("what", ["no contact", "in an NWell"])
def test_tie_that_does_not_count(tmp_path, what):
    print(f"the only tie has {what}, N+ 5 um away")
    drawing = Drawing()
    drawing.box(kit_rules.ACTIV, 0, 0, 1.0, 1.0)
    drawing.box(kit_rules.PSD, -0.1, -0.1, 1.1, 1.1)
    if what == "in an NWell":
        drawing.box(kit_rules.CONT, 0.4, 0.4, 0.56, 0.56)
        drawing.box(kit_rules.NWELL, -1.0, -1.0, 2.0, 2.0)
    drawing.n_active(6.0, 0)
    assert len(latchup(drawing.write(tmp_path))) == 1


def test_shapes_in_placed_cells_are_counted(tmp_path):
    print("N+ area in a child cell placed 30 um from a tie")
    drawing = Drawing()
    drawing.tie(0, 0)
    child = drawing.layout.create_cell("CHILD")
    child.shapes(drawing.layout.layer(*kit_rules.ACTIV)).insert(db.DBox(0, 0, 1.0, 1.0))
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(30.0, 0)))
    boxes = latchup(drawing.write(tmp_path))
    assert len(boxes) == 1
    assert boxes[0].left == 30000


def test_no_n_active_is_clean(tmp_path):
    print("a tie alone")
    drawing = Drawing()
    drawing.tie(0, 0)
    assert latchup(drawing.write(tmp_path)) == []


# wide-metal spacing

def two_lines(layer, wide, narrow, gap, run, narrow_run=None):
    """A wide line and a narrow one above it, left-aligned."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, run, wide)
    drawing.box(layer, 0, wide + gap, narrow_run or run, wide + gap + narrow)
    return drawing


@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.22, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, count):
    print(f"Metal1 {gap} um beside a 0.31 um line over 1.1 um")
    path = two_lines((8, 0), 0.31, 0.2, gap, 1.1).write(tmp_path)
    boxes = spacing(path, "Metal1", 0.22, 0.30, 1.0)
    assert len(boxes) == count
    if count:
        assert boxes[0].bottom == 310
        assert boxes[0].top == 520
        assert boxes[0].width() == 1100


def test_metal1_between_two_wide_lines(tmp_path):
    print("Metal1 0.21 um between two 0.31 um lines over 1.1 um")
    path = two_lines((8, 0), 0.31, 0.31, 0.21, 1.1).write(tmp_path)
    boxes = spacing(path, "Metal1", 0.22, 0.30, 1.0)
    assert len(boxes) == 1
    assert boxes[0].bottom == 310
    assert boxes[0].top == 520


def test_metal1_short_run_does_not_count(tmp_path):
    print("Metal1 0.21 um beside a 0.31 um line over 0.9 um")
    path = two_lines((8, 0), 0.31, 0.2, 0.21, 3.0, narrow_run=0.9).write(tmp_path)
    assert spacing(path, "Metal1", 0.22, 0.30, 1.0) == []


def test_metal1_line_of_exactly_the_width_does_not_count(tmp_path):
    print("Metal1 0.21 um beside a 0.30 um line over 1.1 um")
    path = two_lines((8, 0), 0.30, 0.2, 0.21, 1.1).write(tmp_path)
    assert spacing(path, "Metal1", 0.22, 0.30, 1.0) == []


@pytest.mark.parametrize("name, layer", [("Metal2", (10, 0)), ("Metal5", (67, 0))])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.24, 0)])
def test_upper_metal_beside_a_wide_line(tmp_path, name, layer, gap, count):
    print(f"{name} {gap} um beside a 0.40 um line over 1.1 um")
    path = two_lines(layer, 0.40, 0.2, gap, 1.1).write(tmp_path)
    assert len(spacing(path, name, 0.24, 0.39, 1.0)) == count


def test_upper_rule_is_not_the_metal1_rule(tmp_path):
    print("Metal2 0.23 um beside a 0.35 um line, wide for Metal1 only")
    path = two_lines((10, 0), 0.35, 0.2, 0.23, 1.1).write(tmp_path)
    assert spacing(path, "Metal2", 0.24, 0.39, 1.0) == []


@pytest.mark.parametrize("name, layer", [("Metal1", (8, 0)), ("Metal3", (30, 0))])
@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.60, 0)])
def test_very_wide_lines(tmp_path, name, layer, gap, count):
    print(f"{name} {gap} um between 10.1 um lines over 10.1 um")
    path = two_lines(layer, 10.1, 10.1, gap, 10.1).write(tmp_path)
    assert len(spacing(path, name, 0.60, 10.0, 10.0)) == count


def test_very_wide_rule_needs_its_run(tmp_path):
    print("Metal1 0.59 um between 10.1 um lines over 9.9 um")
    path = two_lines((8, 0), 10.1, 10.1, 0.59, 9.9).write(tmp_path)
    assert spacing(path, "Metal1", 0.60, 10.0, 10.0) == []


@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.0, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, gap, count):
    print(f"TopMetal2 {gap} um beside a 5.1 um line over 50.1 um")
    path = two_lines((134, 0), 5.1, 2.0, gap, 50.1).write(tmp_path)
    assert len(spacing(path, "TopMetal2", 5.0, 5.0, 50.0)) == count


def test_topmetal2_short_run_does_not_count(tmp_path):
    print("TopMetal2 4.9 um beside a 5.1 um line over 49.9 um")
    path = two_lines((134, 0), 5.1, 2.0, 4.9, 49.9).write(tmp_path)
    assert spacing(path, "TopMetal2", 5.0, 5.0, 50.0) == []


# whole script

def run_script(*args):
    result = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_script_passes_a_clean_layout(tmp_path):
    print("tie, N+ and a Metal1 pair at 0.22 um")
    drawing = two_lines((8, 0), 0.31, 0.2, 0.22, 1.1)
    drawing.tie(0, 5.0)
    drawing.n_active(5.0, 5.0)
    result = run_script(drawing.write(tmp_path))
    assert result.returncode == 0
    assert "violations = 0" in result.stdout


def test_script_fails_and_places_each_violation(tmp_path):
    print("N+ with no tie and a Metal1 pair at 0.21 um")
    drawing = two_lines((8, 0), 0.31, 0.2, 0.21, 1.1)
    drawing.n_active(5.0, 5.0)
    result = run_script(drawing.write(tmp_path))
    assert result.returncode == 1
    assert "LU.b (5.000, 5.000) to (6.000, 6.000) um" in result.stdout
    assert "M1.e (0.000, 0.310) to (1.100, 0.520) um" in result.stdout
    assert "violations = 2" in result.stdout


def test_missing_file_fails(tmp_path):
    print("a file that does not exist")
    result = run_script(os.path.join(str(tmp_path), "none.gds"))
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("a GDS cut short")
    drawing = Drawing()
    drawing.tie(0, 0)
    path = drawing.write(tmp_path)
    data = open(path, "rb").read()
    with open(path, "wb") as handle:
        handle.write(data[: len(data) // 2])
    result = run_script(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_text_file_fails(tmp_path):
    print("a text file named .gds")
    path = os.path.join(str(tmp_path), "notes.gds")
    with open(path, "w") as handle:
        handle.write("not a layout\n")
    assert run_script(path).returncode == 2


def test_missing_top_cell_fails(tmp_path):
    print("a named top cell that is not there")
    drawing = Drawing()
    drawing.tie(0, 0)
    result = run_script(drawing.write(tmp_path), "--top", "ashref_core")
    assert result.returncode == 2
    assert "no cell ashref_core" in result.stderr


def test_two_top_cells_fail_without_a_name(tmp_path):
    print("two top cells and no --top")
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.layout.create_cell("OTHER")
    path = drawing.write(tmp_path)
    assert run_script(path).returncode == 2
    assert run_script(path, "--top", "TOP").returncode == 0

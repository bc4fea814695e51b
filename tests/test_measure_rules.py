"""Tests of the layout rule measurements."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "measure_rules.py")
CASES = os.path.join(ROOT, "tests", "cases")


def write_case(name, folder):
    """Write the rectangles of tests/cases/NAME.txt to a GDS with top cell TOP."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    with open(os.path.join(CASES, name + ".txt")) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            layer, datatype = (int(number) for number in fields[0].split("/"))
            x1, y1, x2, y2 = (float(number) for number in fields[1:])
            index = layout.layer(layer, datatype)
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def run(*arguments):
    """Run the script and return its exit code, figures, other lines and messages."""
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    figures = {}
    notes = []
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
        else:
            notes.append(line)
    return result.returncode, figures, notes, result.stderr


def test_tie_at_19um_passes(tmp_path):
    code, figures, _, _ = run(write_case("rules_tie_19um", tmp_path))
    assert code == 0
    assert figures["lu_b_farthest_um"] == pytest.approx(19.0, abs=0.01)


def test_tie_at_21um_fails(tmp_path):
    code, figures, _, errors = run(write_case("rules_tie_21um", tmp_path))
    assert code == 1
    assert figures["lu_b_farthest_um"] == pytest.approx(21.0, abs=0.01)
    assert "LU.b" in errors


def test_uncontacted_tie_is_no_tie(tmp_path):
    code, figures, _, errors = run(write_case("rules_tie_uncontacted", tmp_path))
    assert code == 2
    assert figures == {}
    assert "no substrate tie" in errors


def test_metal1_gap_021_fails(tmp_path):
    code, figures, _, errors = run(write_case("rules_metal1_gap_021", tmp_path))
    assert code == 1
    assert figures["lu_b_farthest_um"] == pytest.approx(3.0, abs=0.01)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.21, abs=0.0005)
    assert "metal1" in errors


def test_metal1_gap_023_passes(tmp_path):
    code, figures, notes, _ = run(write_case("rules_metal1_gap_023", tmp_path))
    assert code == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=0.0005)
    assert "metal2: no line wider than 0.39 um" in notes


def test_metal1_short_run_is_not_counted(tmp_path):
    code, figures, notes, _ = run(write_case("rules_metal1_short_run", tmp_path))
    assert code == 0
    assert "metal1_wide_space_um" not in figures
    assert any(note.startswith("metal1: 1 line wider than 0.3 um, no neighbour") for note in notes)


def test_metal2_gap_023_fails(tmp_path):
    code, figures, notes, _ = run(write_case("rules_metal2_gap_023", tmp_path))
    assert code == 1
    assert figures["metal2_wide_space_um"] == pytest.approx(0.23, abs=0.0005)
    assert "metal1: no line wider than 0.3 um" in notes


def test_missing_gds_fails(tmp_path):
    code, figures, _, errors = run(str(tmp_path / "absent.gds"))
    assert code == 2
    assert figures == {}
    assert "no GDS file" in errors


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS file\n")
    code, figures, _, errors = run(str(path))
    assert code == 2
    assert figures == {}
    assert "cannot read" in errors


def test_missing_top_cell_fails(tmp_path):
    code, figures, _, errors = run(write_case("rules_tie_19um", tmp_path), "sram_array")
    assert code == 2
    assert figures == {}
    assert "no cell sram_array" in errors

"""Tests of the SNM post-processing script."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "snm.py")
STEPS = 400


def inverter(low, high, floor=0.0):
    """Ideal inverter: 1 V below `low`, falling linearly to `floor` at `high`."""
    def output(voltage):
        if voltage <= low:
            return 1.0
        if voltage >= high:
            return floor
        return 1.0 - (1.0 - floor) * (voltage - low) / (high - low)
    return output


def write_curves(folder, right, left, prefix="snm", steps=STEPS):
    """Write both sweeps as the decks do, with `right` driven by Q and `left` by QB."""
    header = " v-sweep           v(xc.q)           v(xc.qb)\n"
    sweep = [index / steps for index in range(steps + 1)]
    with open(os.path.join(folder, f"{prefix}_force_q.txt"), "w") as handle:
        handle.write(header)
        for value in sweep:
            handle.write(f" {value:.10e}  {value:.10e}  {right(value):.10e}\n")
    with open(os.path.join(folder, f"{prefix}_force_qb.txt"), "w") as handle:
        handle.write(header)
        for value in sweep:
            handle.write(f" {value:.10e}  {left(value):.10e}  {value:.10e}\n")


def run(folder, script=SCRIPT):
    """Run a script as the bench does and return its exit code and figures."""
    result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    print(result.stdout + result.stderr)
    return result.returncode, figures


def test_unequal_lobes(tmp_path):
    # Q = 0 lobe: corner (0, 0.6) on the QB-driven curve, side 7/30 V
    # Q = 1 lobe: mirror image with the thresholds exchanged, side 13/30 V
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["snm_q0_mv"] == pytest.approx(233.33, abs=0.5)
    assert figures["snm_q1_mv"] == pytest.approx(433.33, abs=0.5)
    assert figures["snm_mv"] == pytest.approx(233.33, abs=0.5)


def test_unequal_lobes_other_order(tmp_path):
    write_curves(tmp_path, inverter(0.4, 0.6), inverter(0.2, 0.4))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["snm_q0_mv"] == pytest.approx(433.33, abs=0.5)
    assert figures["snm_q1_mv"] == pytest.approx(233.33, abs=0.5)
    assert figures["snm_mv"] == pytest.approx(233.33, abs=0.5)


def test_matched_inverters(tmp_path):
    # square from (0, 0.55) to (0.45, 1.0) in either lobe
    write_curves(tmp_path, inverter(0.45, 0.55), inverter(0.45, 0.55))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["snm_q0_mv"] == pytest.approx(450.0, abs=0.5)
    assert figures["snm_q1_mv"] == pytest.approx(450.0, abs=0.5)
    assert figures["snm_mv"] == pytest.approx(450.0, abs=0.5)


def test_one_state_lost(tmp_path):
    # the Q-driven inverter never pulls QB below 0.6 V, so Q = 1 is not held
    write_curves(tmp_path, inverter(0.2, 1.0, floor=0.6), inverter(0.4, 0.6))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["snm_q1_mv"] == 0.0
    assert figures["snm_mv"] == 0.0
    assert figures["snm_q0_mv"] > 100.0


def test_missing_file(tmp_path):
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6))
    os.remove(tmp_path / "snm_force_qb.txt")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("damage", ["empty", "header", "text", "columns", "short", "nan"])
def test_garbled_file(tmp_path, damage):
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6))
    path = tmp_path / "snm_force_q.txt"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "empty":
        lines = []
    elif damage == "header":
        lines[0] = " v-sweep  v(q)  v(qb)\n"
    elif damage == "text":
        lines[100] = lines[100].replace("e-01", "e-O1", 1)
    elif damage == "columns":
        lines[100] = " ".join(lines[100].split()[:2]) + "\n"
    elif damage == "short":
        lines = lines[:10]
    elif damage == "nan":
        lines[100] = " 2.5e-01  nan  1.0e+00\n"
    path.write_text("".join(lines))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_files_exchanged(tmp_path):
    write_curves(tmp_path, inverter(0.2, 0.4), inverter(0.4, 0.6))
    os.rename(tmp_path / "snm_force_q.txt", tmp_path / "swap.txt")
    os.rename(tmp_path / "snm_force_qb.txt", tmp_path / "snm_force_q.txt")
    os.rename(tmp_path / "swap.txt", tmp_path / "snm_force_qb.txt")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}

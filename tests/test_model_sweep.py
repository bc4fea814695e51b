# Model sweep over the timing table
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts/model"))
import sweep  # noqa: E402

CASES = ROOT / "tests/cases/model_sweep"
CORNERS = "tests/cases/model_sweep/corners.toml"


def log(name):
    return (CASES / name).read_text()


def run_sweep(capsys, tmp_path, table, config=CORNERS):
    """Run the sweep in this process; (exit code, printed lines)."""
    code = sweep.main(["--table", str(table), "--config", str(config), "--out", str(tmp_path / "run")])
    output = capsys.readouterr().out
    print(output)
    return code, output.splitlines()


def figures(lines):
    return {name: int(value) for name, _, value in (line.partition(" = ") for line in lines)
            if name.startswith("model_sweep_")}


# Harness output

def test_clean_run_counts_nothing():
    assert sweep.entry_counts(log("clean.log"), 0, "tt", "fast", 27.0, 1.2) == (0, 0, 10.0)


def test_flagged_run_counts_its_edge_and_reads():
    assert sweep.entry_counts(log("flagged.log"), 1, "ss_cold", "fast", 85.0, 1.08) == (1, 2, 10.0)


def test_printed_counts_are_taken():
    assert sweep.entry_counts(log("flagged_counts.log"), 1, "ss_cold", "fast", 85.0, 1.08) == (1, 2, 10.0)


def test_supply_fault_counts_as_core_flags():
    assert sweep.entry_counts(log("supply_fault.log"), 1, "tt", "fast", 27.0, 1.0) == (3, 2, 10.0)


@pytest.mark.parametrize("name, code, message", [
    ("cut_short.log", 0, "1 of its 2 reads"),
    ("clean.log", -11, "signal 11"),
    ("clean.log", 1, "vvp exited with 1"),
    ("bad_range.log", 1, "no header line"),
])
def test_unreadable_run_fails(name, code, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.entry_counts(log(name), code, "tt", "fast", 27.0, 1.2)


def test_errors_without_fatal_fail():
    text = log("flagged.log").split("FATAL")[0] + log("clean.log").splitlines()[-1]
    with pytest.raises(sweep.SweepError, match="passed with 1 flags and 2 read errors"):
        sweep.entry_counts(text, 0, "ss_cold", "fast", 85.0, 1.08)


def test_run_of_another_entry_fails():
    with pytest.raises(sweep.SweepError, match="not tt, 85 C"):
        sweep.entry_counts(log("clean.log"), 0, "tt", "fast", 85.0, 1.2)


def test_printed_counts_must_match_the_error_lines():
    text = log("flagged_counts.log").replace("model_read_errors = 2", "model_read_errors = 0")
    with pytest.raises(sweep.SweepError, match="differ from its error lines"):
        sweep.entry_counts(text, 1, "ss_cold", "fast", 85.0, 1.08)


def test_unknown_error_line_fails():
    text = log("clean.log").replace("model_t_access_ns = 2.3750\n", "Error: something else\n", 1)
    with pytest.raises(sweep.SweepError):
        sweep.entry_counts(text, 0, "tt", "fast", 27.0, 1.2)


# Corners

def test_corners_come_through_the_include():
    assert sweep.config_corners(CORNERS) == {"tt": {"fast": 1.2, "low": 0.9},
                                            "ss_cold": {"fast": 1.08, "low": 0.85}}


def test_corner_without_low_supply_fails(tmp_path):
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n')
    with pytest.raises(sweep.SweepError, match="vdd_low"):
        sweep.config_corners(config)


# Whole sweeps in Icarus

def test_one_entry(capsys, tmp_path):
    code, lines = run_sweep(capsys, tmp_path, CASES / "one_entry.svh")
    assert code == 0
    assert figures(lines) == {"model_sweep_entries": 1, "model_sweep_flags": 0, "model_sweep_read_errors": 0}
    assert any(line.split()[:2] == ["tt", "fast"] for line in lines)


def test_test_table_of_the_access_harness(capsys, tmp_path):
    code, lines = run_sweep(capsys, tmp_path, ROOT / "tests/cases/model/sram_timing_table.svh")
    assert code == 0
    assert figures(lines) == {"model_sweep_entries": 3, "model_sweep_flags": 0, "model_sweep_read_errors": 0}
    assert len(list((tmp_path / "run").glob("*/model_access.vvp"))) == 2


def test_flagged_entry_is_a_figure_not_a_failure(capsys, tmp_path):
    code, lines = run_sweep(capsys, tmp_path, CASES / "ss_cold_fast.svh")
    assert code == 0
    assert figures(lines) == {"model_sweep_entries": 1, "model_sweep_flags": 1, "model_sweep_read_errors": 2}


@pytest.mark.parametrize("table, message", [
    ("empty.svh", "no entry"),
    ("unknown_corner.svh", "no corner ff_hot"),
    ("missing.svh", "cannot read the table"),
])
def test_bad_table_fails(capsys, tmp_path, table, message):
    code, lines = run_sweep(capsys, tmp_path, CASES / table)
    assert code != 0
    assert lines[-1].startswith("Error:") and message in lines[-1]
    assert figures(lines) == {}


def test_crashing_simulator_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "VVP", [sys.executable, str(CASES / "crashing_vvp.py")])
    code, lines = run_sweep(capsys, tmp_path, CASES / "one_entry.svh")
    assert code != 0
    assert lines[-1].startswith("Error:") and "signal" in lines[-1]
    assert figures(lines) == {}


def test_compile_error_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SOURCES", sweep.SOURCES + ("tests/cases/model_sweep/broken.sv",))
    code, lines = run_sweep(capsys, tmp_path, CASES / "one_entry.svh")
    assert code != 0
    assert lines[-1].startswith("Error: iverilog failed")
    assert figures(lines) == {}


def test_command_bench_runs_in_its_signoff_folder(tmp_path):
    print("sweep as a command bench, in SIGNOFF_DIR")
    result = subprocess.run([sys.executable, "scripts/model/sweep.py", "--table", str(CASES / "one_entry.svh"),
                             "--config", CORNERS], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "model_sweep_entries = 1" in result.stdout.splitlines()
    assert (tmp_path / "tt_27C" / "fast.log").exists()

# Reading signoff sim's summary lines for make cycle and make crossings
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sim_runs  # noqa: E402

LOG = (ROOT / "tests/cases/sim_summary.txt").read_text()


def test_summaries_take_one_bench_at_one_corner():
    lines = sim_runs.summaries(LOG, "access_fast", "ss_cold")
    assert len(lines) == 1 and "t_access_ns=3.4962..3.5645" in lines[0]
    assert sim_runs.summaries(LOG, "access_fast", "tt") == []


def test_row_lines_are_not_summaries():
    assert all(not line.startswith("row") for line in sim_runs.summaries(LOG, "access_fast", "ss_cold"))


def test_sweep_gives_lowest_and_highest():
    line = sim_runs.summaries(LOG, "access_fast", "ss_cold")[0]
    assert sim_runs.figure(line, "t_access_ns") == [3.4962, 3.5645]


def test_single_value_and_exponent():
    assert sim_runs.figure(sim_runs.summaries(LOG, "access_fast", "ff_hot")[0], "t_access_ns") == [1.959]
    assert sim_runs.figure(sim_runs.summaries(LOG, "snm", "tt")[0], "snm_mv") == [-125.0]


def test_figure_name_is_whole():
    line = sim_runs.summaries(LOG, "access_fast", "ss_cold")[0]
    assert sim_runs.figure(line, "ratio") is None
    assert sim_runs.figure(line, "replica_ratio") == [1.9736]


def test_missing_figure_and_error_line():
    line = sim_runs.summaries(LOG, "access_low", "ss_cold")[0]
    assert sim_runs.failed(line)
    assert sim_runs.figure(line, "t_access_ns") is None
    assert not sim_runs.failed(sim_runs.summaries(LOG, "access_fast", "ss_cold")[0])

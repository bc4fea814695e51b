#!/usr/bin/env python3
# Sequencer flow and routed timing tests
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts" / "launch"))
import launch  # noqa: E402

CASE = ROOT / "tests/cases/routed_sequencer"
TYPICAL = launch.LIBERTY_FOLDER / "sg13g2_stdcell_typ_1p20V_25C.lib"


def timing(results, liberty=TYPICAL):
    environment = dict(os.environ, SEQUENCER_RESULTS=str(results), SEQUENCER_LIBERTY=str(liberty))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(launch.TIMING)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


class Timing(unittest.TestCase):
    """flow/timing.tcl on a small stand-in whose GO is one flip-flop's Q."""

    @classmethod
    def setUpClass(cls):
        done = timing(CASE)
        print(done.stdout)
        cls.returncode = done.returncode
        cls.figures = launch.read_routed(done.stdout + done.stderr)

    def test_launch_is_the_flip_flop_arc(self):
        library = TYPICAL.read_text()
        load = launch.port_load(launch.SDC.read_text(), "GO")
        expected = launch.lookup(launch.table(launch.arc(library, "sg13g2_dfrbpq_1", "Q", "CLK"), "cell_rise"),
                                 launch.CLK_SLEW_NS, load)
        print(f"launch {self.figures['launch_go_rise_ns']:.4f} ns, Liberty {expected:.4f} ns")
        self.assertEqual(self.returncode, 0)
        self.assertAlmostEqual(self.figures["launch_go_rise_ns"], expected, delta=0.001)

    def test_derate_late_and_early(self):
        launch_ns = self.figures["launch_go_rise_ns"]
        self.assertAlmostEqual(self.figures["go_rise_max_ns"], 1.05 * launch_ns, delta=0.0003)
        self.assertAlmostEqual(self.figures["go_rise_min_ns"], 0.95 * launch_ns, delta=0.0003)

    def test_skew_is_latest_control_behind_earliest_go(self):
        latest = max(self.figures[f"{name}_max_ns"] for name in ("ra", "col", "din", "write", "mode_low"))
        self.assertAlmostEqual(self.figures["skew_ns"], latest - self.figures["go_rise_min_ns"], delta=0.0002)
        self.assertGreater(self.figures["col_max_ns"], self.figures["mode_low_max_ns"])

    def test_pin_and_window_signs(self):
        # Ideal clock: inputs reach D through gates, so hold is negative and setup positive
        for pin in ("a", "d", "we", "en", "mode", "rst_n"):
            self.assertGreater(self.figures[f"setup_{pin}_ns"], 0.0, pin)
            self.assertLess(self.figures[f"hold_{pin}_ns"], 0.0, pin)
        self.assertLess(self.figures["window_before_ns"], 0.0)
        self.assertGreater(self.figures["window_after_ns"], -self.figures["window_before_ns"])
        self.assertGreater(self.figures["done_to_go_ns"], 0.0)

    def test_missing_results_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            done = timing(Path(folder))
        self.assertNotEqual(done.returncode, 0)
        with self.assertRaises(RuntimeError):
            launch.read_routed(done.stdout + done.stderr)


class Run(unittest.TestCase):
    def test_failed_flow_prints_an_error(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, FLOW_HOME=str(Path(folder) / "noflow"),
                               SEQUENCER_FLOW_BUILD=str(Path(folder) / "build"))
            done = subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, env=environment, capture_output=True,
                                  text=True, timeout=300)
        print(done.stdout[-500:])
        self.assertNotEqual(done.returncode, 0)
        self.assertRegex(done.stdout, r"(?m)^Error: sequencer_flow: the flow stopped")
        self.assertNotRegex(done.stdout, r"(?m)^slack_slow_ns = ")


if __name__ == "__main__":
    unittest.main(verbosity=2)

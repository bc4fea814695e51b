#!/usr/bin/env python3
# Reset test of the sequencer on the model
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sram_sequencer.sv", "model/sram_core_model.sv", "model/sram64x4.sv", "bench/model/sequencer_reset.sv"]


class ResetTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = Path(cls.folder.name) / "reset.vvp"
        print("compiling the reset test on the model")
        subprocess.run(["iverilog", "-g2012", "-I", "bench/cosim", "-I", "model", "-s", "sequencer_reset",
                        "-o", str(cls.program), *SOURCES], cwd=ROOT, check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_reset(self, *plusargs):
        result = subprocess.run(["vvp", "-n", str(self.program), *plusargs], cwd=self.folder.name,
                                capture_output=True, text=True, check=True)
        return result.stdout

    def test_two_edges_leave_nothing_unknown(self):
        print("RST_N low over two edges")
        output = self.run_reset()
        self.assertRegex(output, r"(?m)^unknowns = 0$")

    def test_one_edge_is_seen(self):
        print("RST_N low over one edge")
        output = self.run_reset("+reset_edges=1")
        found = re.search(r"over 1 edges, (\d+) outputs were unknown", output)
        self.assertIsNotNone(found, output)
        self.assertGreater(int(found.group(1)), 0)
        self.assertNotIn("unknowns =", output)


if __name__ == "__main__":
    unittest.main()

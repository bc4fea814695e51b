#!/usr/bin/env python3
# Model access harness tests on a test stage table
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
SOURCES = ["rtl/sram_sequencer.sv", "model/sram_core_model.sv", "model/sram64x4.sv", "bench/model/model_access_tb.sv"]
# buffers, decoder, replica, sense and output of the test table's entries (corner tt)
READ_STAGES = {(0, 27.0): (0.010, 1.000, 0.300, 0.040, 0.005),
               (0, 85.0): (0.020, 1.400, 0.500, 0.060, 0.007),
               (1, 27.0): (0.030, 2.000, 0.900, 0.080, 0.011)}


def launch_ns(low):
    table = (ROOT / "bench/cosim/launch_table.svh").read_text()
    name = "LAUNCH_LOW_TT_NS" if low else "LAUNCH_FAST_TT_NS"
    return float(re.search(rf"{name}\s*=\s*([0-9.]+)", table).group(1))


def access(low, temp=27.0, vdd=None):
    """Compile the harness on the test table and run it; (exit code, output)."""
    with tempfile.TemporaryDirectory() as folder:
        program = Path(folder) / "access.vvp"
        subprocess.run(["iverilog", "-g2012", "-I", str(CASES), "-I", "bench/cosim", "-I", "model",
                        f"-Pmodel_access_tb.TEMP={temp}", "-s", "model_access_tb", "-o", str(program), *SOURCES],
                       cwd=ROOT, check=True)
        plusargs = ["+range=low" if low else "+range=fast"] + ([f"+vdd={vdd}"] if vdd else [])
        result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout


def figures(output):
    return [float(value) for value in re.findall(r"(?m)^model_t_access_ns = ([0-9.]+)$", output)]


class ModelAccessTest(unittest.TestCase):
    def test_fast_access_is_the_sum_of_its_stages(self):
        print("fast range, tt, 27 C")
        code, output = access(low=False)
        self.assertEqual(code, 0, output)
        expected = launch_ns(False) + sum(READ_STAGES[(0, 27.0)])
        self.assertEqual(len(figures(output)), 2, output)
        for figure in figures(output):
            self.assertAlmostEqual(figure, expected, delta=0.002)

    def test_low_access_takes_the_low_entries(self):
        print("low range, tt, 27 C")
        code, output = access(low=True, vdd=0.9)
        self.assertEqual(code, 0, output)
        expected = launch_ns(True) + sum(READ_STAGES[(1, 27.0)])
        for figure in figures(output):
            self.assertAlmostEqual(figure, expected, delta=0.002)

    def test_temperature_between_entries_interpolates(self):
        print("fast range, tt, 56 C")
        code, output = access(low=False, temp=56.0)
        self.assertEqual(code, 0, output)
        share = (56.0 - 27.0) / (85.0 - 27.0)
        stages = [cold + (hot - cold) * share for cold, hot in zip(READ_STAGES[(0, 27.0)], READ_STAGES[(0, 85.0)])]
        for figure in figures(output):
            self.assertAlmostEqual(figure, launch_ns(False) + sum(stages), delta=0.002)

    def test_temperature_outside_the_entries_fails(self):
        print("fast range, tt, 100 C, beyond the table")
        code, output = access(low=False, temp=100.0)
        self.assertNotEqual(code, 0)
        self.assertIn("no fast-range entry for corner tt at 100.0 C", output)
        self.assertEqual(figures(output), [])

    def test_supply_outside_the_range_fails(self):
        print("fast range at 1.0 V")
        code, output = access(low=False, vdd=1.0)
        self.assertNotEqual(code, 0)
        self.assertIn("outside the fast range", output)


if __name__ == "__main__":
    unittest.main()

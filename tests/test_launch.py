#!/usr/bin/env python3
# Launch measurement tests
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts" / "launch"))
import launch  # noqa: E402

SLEWS = (0.02, 0.1, 0.4)
LOADS = (0.001, 0.01, 0.05)


def plane(base, per_slew, per_load):
    """Table rows of base + per_slew * slew + per_load * load, which bilinear lookup meets exactly."""
    return [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def liberty_table(name, rows):
    values = ", \\\n".join('"' + ", ".join(f"{value:.6f}" for value in row) + '"' for row in rows)
    return (f"        {name} (delay_template) {{\n"
            f'          index_1 ("{", ".join(map(str, SLEWS))}");\n'
            f'          index_2 ("{", ".join(map(str, LOADS))}");\n'
            f"          values ( \\\n{values} \\\n          );\n        }}\n")


def library(q_rise=0.30, q_fall=0.25, gate_rise=0.10, gate_fall=0.08, skip_cell=None):
    """A two-cell Liberty with planar tables. Transitions are a constant 0.05 ns."""
    slew = plane(0.05, 0.0, 0.0)
    flip_flop = (
        "  cell (sg13g2_dfrbp_1) {\n    pin (Q) {\n      timing () {\n"
        '        related_pin : "CLK";\n'
        + liberty_table("cell_rise", plane(q_rise, 0.5, 4.0))
        + liberty_table("rise_transition", slew)
        + liberty_table("cell_fall", plane(q_fall, 0.5, 4.0))
        + liberty_table("fall_transition", slew)
        + "      }\n    }\n  }\n")
    gate = (
        "  cell (sg13g2_buf_1) {\n    pin (A) {\n      capacitance : 0.003;\n    }\n"
        "    pin (X) {\n      timing () {\n"
        '        related_pin : "A";\n'
        + liberty_table("cell_rise", plane(gate_rise, 1.0, 2.0))
        + liberty_table("cell_fall", plane(gate_fall, 1.0, 2.0))
        + "      }\n    }\n  }\n")
    cells = {"sg13g2_dfrbp_1": flip_flop, "sg13g2_buf_1": gate}
    return "library (test) {\n" + "".join(text for name, text in cells.items() if name != skip_cell) + "}\n"


def expected_ps(q_base, gate_base):
    load = 0.003 + launch.WIRE_PF
    clock_to_q = q_base + 0.5 * launch.CLK_SLEW_NS + 4.0 * load
    through_gate = gate_base + 1.0 * 0.05 + 2.0 * load
    return (clock_to_q + through_gate) * 1e3


class FastRange(unittest.TestCase):
    def test_known_answer(self):
        edge, delay = launch.fast_launch(library())
        self.assertEqual(edge, "rise")
        self.assertAlmostEqual(delay, expected_ps(0.30, 0.10), places=3)

    def test_worst_edge_in_both_orders(self):
        edge, delay = launch.fast_launch(library(q_rise=0.25, q_fall=0.30, gate_rise=0.08, gate_fall=0.10))
        self.assertEqual(edge, "fall")
        self.assertAlmostEqual(delay, expected_ps(0.30, 0.10), places=3)

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            launch.fast_launch(library(skip_cell="sg13g2_buf_1"))

    def test_garbled_table_fails(self):
        text = library().replace(', 0.050000"', '"', 1)
        with self.assertRaises(ValueError):
            launch.fast_launch(text)

    def test_slew_outside_table_fails(self):
        with self.assertRaises(ValueError):
            launch.lookup(([0.1, 0.2], [0.001, 0.01], [[1, 2], [3, 4]]), 0.05, 0.005)


LOW_LOG = """launch_rise_ps_0 = 1082.25
launch_fall_ps_0 = 995.45
clk_slew_ps_0 = 60.76
launch_rise_ps_85 = 936.44
launch_fall_ps_85 = 863.95
"""


class LowRange(unittest.TestCase):
    def test_known_answer(self):
        key, delay = launch.worst(launch.read_low(LOW_LOG))
        self.assertEqual(key, (0, "rise"))
        self.assertAlmostEqual(delay, 1082.25)

    def test_worst_in_both_orders(self):
        swapped = LOW_LOG.replace("1082.25", "900.0").replace("863.95", "1200.0")
        key, delay = launch.worst(launch.read_low(swapped))
        self.assertEqual(key, (85, "fall"))
        self.assertAlmostEqual(delay, 1200.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low(LOW_LOG.replace("launch_fall_ps_85 = 863.95\n", ""))

    def test_garbled_figure_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low(LOW_LOG.replace("936.44", "$&rise_ps"))

    def test_error_line_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low("Error: bad type given for option temp --\n" + LOW_LOG)

    def test_empty_output_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low("")


if __name__ == "__main__":
    unittest.main(verbosity=2)

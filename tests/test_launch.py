#!/usr/bin/env python3
# Launch table tests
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

SLEWS = (0.02, 0.1, 0.4)
LOADS = (0.001, 0.01, 0.05)
WRAPPER = ROOT / "bench/cosim/sequencer_cosim.sv"
SEQUENCER = ROOT / "rtl/sram_sequencer.sv"
INCLUDE = ROOT / "bench/sram64x4_tb.inc"
CASE = ROOT / "tests/cases/launch_seq.sp"


def plane(base, per_slew, per_load):
    """Table rows of base + per_slew * slew + per_load * load, which bilinear lookup meets exactly."""
    return [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def liberty_table(name, rows):
    values = ", \\\n".join('"' + ", ".join(f"{value:.6f}" for value in row) + '"' for row in rows)
    return (f"        {name} (delay_template) {{\n"
            f'          index_1 ("{", ".join(map(str, SLEWS))}");\n'
            f'          index_2 ("{", ".join(map(str, LOADS))}");\n'
            f"          values ( \\\n{values} \\\n          );\n        }}\n")


def library(gate_rise=0.10, gate_fall=0.08, skip_cell=None):
    """A one-cell Liberty with planar tables."""
    gate = (
        "  cell (sg13g2_buf_1) {\n    pin (A) {\n      capacitance : 0.003;\n    }\n"
        "    pin (X) {\n      timing () {\n"
        '        related_pin : "A";\n'
        + liberty_table("cell_rise", plane(gate_rise, 1.0, 2.0))
        + liberty_table("cell_fall", plane(gate_fall, 1.0, 2.0))
        + "      }\n    }\n  }\n")
    cells = {"sg13g2_buf_1": gate}
    return "library (test) {\n" + "".join(text for name, text in cells.items() if name != skip_cell) + "}\n"


def routed_log(**changes):
    figures = {name: 0.5 for name in launch.ROUTED_FIGURES}
    figures.update(launch_go_rise_ns=0.9, window_before_ns=-0.06, window_after_ns=1.0)
    figures.update(changes)
    return "OpenSTA 3.1.0\n" + "".join(f"{name} = {value:.4f}\n" for name, value in figures.items())


class FastRange(unittest.TestCase):
    """The routed CLK to GO delay less the deck's two rising buffers."""

    def test_buffers_known_answer(self):
        clock, control = launch.deck_buffers(library(), 0.004)
        # rise plane 0.10 + 1.0 * slew + 2.0 * load, at the CLK edge and the table's least load,
        # and at the bridge's edge (below the table) and the GO load
        self.assertAlmostEqual(clock, 0.10 + 0.1 + 2.0 * 0.001, places=9)
        self.assertAlmostEqual(control, 0.10 + 0.006 + 2.0 * 0.004, places=9)

    def test_entry_known_answer(self):
        routed = launch.read_routed(routed_log())
        entry, clock, control = launch.fast_entry(routed, library(), 0.004)
        print(f"routed 0.9 ns less {clock:.3f} and {control:.3f} ns gives {entry:.3f} ns")
        self.assertAlmostEqual(entry, 0.9 - 0.202 - 0.114, places=9)

    def test_rising_edge_only(self):
        _, slow_fall = launch.deck_buffers(library(gate_fall=0.5), 0.004)
        _, fast_fall = launch.deck_buffers(library(gate_fall=0.01), 0.004)
        self.assertAlmostEqual(slow_fall, fast_fall, places=9)

    def test_entry_shorter_than_buffers_fails(self):
        with self.assertRaises(ValueError):
            launch.fast_entry(launch.read_routed(routed_log(launch_go_rise_ns=0.3)), library(), 0.004)

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            launch.deck_buffers(library(skip_cell="sg13g2_buf_1"), 0.004)

    def test_garbled_table_fails(self):
        text = re.sub(r', [0-9.]+"', '"', library(), count=1)
        with self.assertRaises(ValueError):
            launch.deck_buffers(text, 0.004)

    def test_slew_outside_table_fails(self):
        with self.assertRaises(ValueError):
            launch.lookup(([0.1, 0.2], [0.001, 0.01], [[1, 2], [3, 4]]), 0.05, 0.005)

    def test_extrapolation_below_the_table_only(self):
        tables = ([0.1, 0.2], [0.001, 0.01], [[1, 1], [3, 3]])
        self.assertAlmostEqual(launch.lookup(tables, 0.05, 0.005, extrapolate=True), 0.0)
        with self.assertRaises(ValueError):
            launch.lookup(tables, 0.3, 0.005, extrapolate=True)


class Routed(unittest.TestCase):
    def test_known_answer(self):
        routed = launch.read_routed(routed_log(skew_ns=0.28))
        self.assertAlmostEqual(routed["skew_ns"], 0.28)
        self.assertAlmostEqual(routed["launch_go_rise_ns"], 0.9)

    def test_missing_figure_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_routed(routed_log().replace("window_after_ns", "window_ns"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_routed(routed_log().replace("skew_ns = 0.5000", "skew_ns = -nan"))

    def test_error_line_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_routed("Error: timing.tcl, 40 no timing path\n" + routed_log())

    def test_project_sdc(self):
        sdc = launch.SDC.read_text()
        self.assertAlmostEqual(launch.input_transition(sdc), launch.CLK_SLEW_NS)
        self.assertAlmostEqual(launch.port_load(sdc, "GO"), 0.0043)
        self.assertAlmostEqual(launch.port_load(sdc, "COL[*]"), 0.0364)

    def test_missing_load_fails(self):
        with self.assertRaises(ValueError):
            launch.port_load("set_load 0.004 [get_ports RA]\n", "GO")
        with self.assertRaises(ValueError):
            launch.input_transition("set_input_transition 0.1 [get_ports CLK]\n")


class Window(unittest.TestCase):
    def test_start_after_the_fall_is_widened_to_it(self):
        fast, low = launch.windows(launch.read_routed(routed_log(window_before_ns=-0.06)), 2.0)
        self.assertEqual(fast, (0.0, 1.0))
        self.assertEqual(low[0], 0.0)
        self.assertAlmostEqual(low[1], 1.0 * 2.0 * 1.25)

    def test_start_before_the_fall_is_scaled(self):
        fast, low = launch.windows(launch.read_routed(routed_log(window_before_ns=0.2)), 2.0)
        self.assertAlmostEqual(fast[0], 0.2)
        self.assertAlmostEqual(low[0], 0.2 * 2.0 * 1.25)

    def test_margin_at_least_20_percent(self):
        self.assertGreaterEqual(launch.WINDOW_MARGIN, 1.2)

    def test_end_before_the_fall_fails(self):
        with self.assertRaises(ValueError):
            launch.windows(launch.read_routed(routed_log(window_after_ns=-0.1)), 2.0)

    def test_ratio_worst_in_both_orders(self):
        self.assertEqual(launch.low_ratio({0.0: 0.3, 85.0: 0.25}, {0.0: 0.6, 85.0: 0.6}), (2.4, 85.0))
        self.assertEqual(launch.low_ratio({0.0: 0.25, 85.0: 0.3}, {0.0: 0.6, 85.0: 0.6}), (2.4, 0.0))

    def test_ratio_needs_the_same_temperatures(self):
        with self.assertRaises(ValueError):
            launch.low_ratio({0.0: 0.3}, {85.0: 0.6})


LOW_LOG = """clk_q_rise_ps = 789.036
clk_q_fall_ps = 716.226
gate_rise_ps = 293.737
gate_fall_ps = 279.909
bridge_rise_ps = 197.53
bridge_fall_ps = 204.982
clk_slew_ps = 61.0323
q_rise_slew_ps = 116.938
q_fall_slew_ps = 103.423
"""


class LowRange(unittest.TestCase):
    def test_known_answer(self):
        key, delay = launch.worst(launch.read_low(LOW_LOG))
        self.assertEqual(key, "rise")
        self.assertAlmostEqual(delay, 789.036 + 293.737 - 197.53, places=3)

    def test_worst_in_both_orders(self):
        swapped = LOW_LOG.replace("789.036", "600.0")
        key, delay = launch.worst(launch.read_low(swapped))
        self.assertEqual(key, "fall")
        self.assertAlmostEqual(delay, 716.226 + 279.909 - 204.982, places=3)

    def test_missing_figure_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low(LOW_LOG.replace("bridge_fall_ps = 204.982\n", ""))

    def test_garbled_figure_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low(LOW_LOG.replace("293.737", "$&gate_rise_ps"))

    def test_error_line_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low("Error: bad type given for option temp --\n" + LOW_LOG)

    def test_empty_output_fails(self):
        with self.assertRaises(RuntimeError):
            launch.read_low("")


CORNER = """[[corner]]
name = "{name}"
process = "{process}"
vdd = 1.2
temp = 27
params = {{ vdd_low = 0.9 }}
"""


def limits(processes):
    return "".join(CORNER.format(name=f"{process}_{index}", process=process)
                   for index, process in enumerate(processes))


def table_entries(text):
    return {(match[1], match[2]): float(match[3]) for match in
            re.finditer(r"(?m)^localparam real LAUNCH_(FAST|LOW)_(\w+)_NS = ([0-9.]+);  // \S+: \S", text)}


def window_entries(text):
    return {(match[1], match[2], match[3]): float(match[4]) for match in
            re.finditer(r"(?m)^localparam real WINDOW_(FAST|LOW)_(\w+?)_(BEFORE|AFTER)_NS = ([0-9.]+);  // \S+: \S",
                        text)}


class Table(unittest.TestCase):
    def test_project_corners_cover_the_wrapper(self):
        found = launch.corners(launch.LIMITS.read_text())
        self.assertEqual(set(found), set(launch.PROCESSES))
        print("corners:", ", ".join(f"{process} {row['name']} {row['vdd_low']} V {row['temp']:g} C"
                                    for process, row in found.items()))

    def test_shared_process_fails(self):
        with self.assertRaises(ValueError):
            launch.corners(limits(("tt", "ss", "ff", "sf", "fs", "ss")))

    def test_missing_process_fails(self):
        with self.assertRaises(ValueError):
            launch.corners(limits(("tt", "ss", "ff", "sf")))

    def test_corner_without_low_supply_fails(self):
        with self.assertRaises(ValueError):
            launch.corners(limits(launch.PROCESSES).replace("params = { vdd_low = 0.9 }\n", "", 1))

    def test_written_table(self):
        rows = [{"process": process, "corner": process, "fast": 0.1 * (index + 1), "fast_source": "a",
                 "low": 1.0 + index / 1e3, "low_source": "b", "ratio": 2.0, "window_source": "c",
                 "window_fast": (0.0, 0.5 + index / 10), "window_low": (0.01, 2.0 + index / 10)}
                for index, process in enumerate(launch.PROCESSES)]
        text = launch.svh(rows)
        self.assertIn("Generated by `make launch`", text.splitlines()[0])
        entries = table_entries(text)
        self.assertEqual(len(entries), 10)
        self.assertAlmostEqual(entries[("FAST", "SS")], 0.2)
        self.assertAlmostEqual(entries[("LOW", "FS")], 1.004)
        found = window_entries(text)
        self.assertEqual(len(found), 20)
        self.assertAlmostEqual(found[("FAST", "FF", "AFTER")], 0.7)
        self.assertAlmostEqual(found[("LOW", "TT", "BEFORE")], 0.01)
        self.assertAlmostEqual(found[("LOW", "FS", "AFTER")], 2.4)

    def test_committed_table_is_whole(self):
        text = launch.TABLE.read_text()
        self.assertIn("Generated by `make launch`", text.splitlines()[0])
        entries = table_entries(text)
        self.assertEqual(set(entries), {(kind, process.upper()) for kind in ("FAST", "LOW")
                                        for process in launch.PROCESSES})
        self.assertTrue(all(0.05 < value < 3.0 for value in entries.values()), entries)
        found = window_entries(text)
        self.assertEqual(len(found), 20)
        for process in launch.PROCESSES:
            for kind in ("FAST", "LOW"):
                before, after = (found[(kind, process.upper(), side)] for side in ("BEFORE", "AFTER"))
                self.assertTrue(0.0 <= before < after < 10.0, (kind, process))
            self.assertGreaterEqual(found[("LOW", process.upper(), "AFTER")],
                                    1.2 * found[("FAST", process.upper(), "AFTER")])


def section_parameter(text, section, name):
    body = re.search(rf"(?ims)^\.lib {section}\s*$(.*?)^\.endl", text)
    if not body:
        raise ValueError(f"no section {section}")
    value = re.search(rf"(?m)^\s*\.param\s+{name}\s*=\s*([-0-9.eE+]+)\s*$", body[1])
    if not value:
        raise ValueError(f"section {section} sets no {name}")
    return float(value[1])


class CornerBits(unittest.TestCase):
    def setUp(self):
        self.include = INCLUDE.read_text()
        self.thresholds = {match[1]: float(match[2]) for match in re.finditer(
            r"(?m)^\.param corner_(\w+)=\{abs\(sg13g2_lv_nmos_ctl - ([0-9.]+)\) < 1e-4\}", self.include)}

    def test_every_section_raises_its_own_bit(self):
        library = launch.MODELS.read_text()
        self.assertEqual(list(self.thresholds), list(launch.PROCESSES))
        for process in launch.PROCESSES:
            for section in (f"mos_{process}", f"mos_{process}_mismatch"):
                value = section_parameter(library, section, "sg13g2_lv_nmos_ctl")
                raised = [name for name, threshold in self.thresholds.items() if abs(value - threshold) < 1e-4]
                print(f"{section}: sg13g2_lv_nmos_ctl = {value}, bit {raised}")
                self.assertEqual(raised, [process], section)

    def test_bridge_order_matches_the_wrapper(self):
        bits = re.search(r"(?m)^Aseq \[(.*?)\]", self.include)[1].split()
        self.assertEqual(bits[:5], [f"{process}_d" for process in launch.PROCESSES])
        self.assertEqual(len(bits), 21)
        self.assertIn("input  logic [20:0] pins", WRAPPER.read_text())


def corner_deck(folder, section, vdd, celsius):
    """Write the model and subcircuit includes of tests/cases/launch_seq.sp."""
    models = "".join(f"osdi {path}\n" for path in sorted(launch.OSDI.glob("*.osdi")))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + models)
    (folder / "launch_corner.sp").write_text(
        f".lib {launch.MODELS} {section}\n.include {launch.CELLS}\n.param vdd={vdd}\n.temp {celsius:g}\n")
    # Take the global corner parameters along with the subcircuit that reads them
    text = INCLUDE.read_text()
    corners = "".join(re.findall(r"(?m)^\.param corner_\w+=.*\n", text))
    subcircuit = corners + re.search(r"(?ms)^\.subckt sram64x4_seq .*?^\.ends sram64x4_seq", text)[0]
    (folder / "sequencer.inc").write_text(subcircuit.replace("$ROOT/build/cosim/sequencer.vvp",
                                                             str(folder / "sequencer.vvp")))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(launch.TABLE.parent), "-s", "sequencer_cosim",
                    "-o", str(folder / "sequencer.vvp"), str(SEQUENCER), str(WRAPPER)], check=True)
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


class Wrapper(unittest.TestCase):
    """The launch from CLK_B to GO_DAC in ngspice, the bridges included, at each corner."""

    def floor_ns(self):
        text = WRAPPER.read_text()
        return sum(float(re.search(rf"parameter real {name} = ([0-9.]+)", text)[1])
                   for name in ("COSIM_DELAY_NS", "BRIDGE_NS"))

    def test_each_corner_applies_its_own_launch(self):
        entries = table_entries(launch.TABLE.read_text())
        corners = launch.corners(launch.LIMITS.read_text())
        for process in launch.PROCESSES:
            with tempfile.TemporaryDirectory() as folder:
                log = corner_deck(Path(folder), f"mos_{process}", corners[process]["vdd"], corners[process]["temp"])
            for kind, name in (("FAST", "fast"), ("LOW", "low")):
                applied = max(entries[(kind, process.upper())], self.floor_ns())
                printed = re.search(rf"corner {process}, {name} range, launch ([0-9.]+) ns, applied ([0-9.]+) ns", log)
                measured = re.search(rf"(?m)^seq_{name}_ps = ([0-9.]+)$", log)
                self.assertTrue(printed and measured, log[-2000:])
                print(f"{process} {name}: table {entries[(kind, process.upper())]:.3f} ns, "
                      f"applied {printed[2]} ns, measured {float(measured[1]) / 1e3:.3f} ns")
                self.assertAlmostEqual(float(printed[2]), applied, places=3)
                # ngspice sees the bridge's edge only at its next time point
                self.assertLess(abs(float(measured[1]) / 1e3 - applied), 0.02)

    def test_unknown_models_stop_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            log = corner_deck(Path(folder), "mos_tt_stat", 1.2, 27)
        self.assertRegex(log, r"(?m)^FATAL: .*corner bits 00000 name no corner")
        self.assertNotIn("sequencer_cosim: corner tt", log)


if __name__ == "__main__":
    unittest.main(verbosity=2)

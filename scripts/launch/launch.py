#!/usr/bin/env python3
# Sequencer launch delays
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIBERTY = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = KIT / "libs.tech/ngspice/osdi"
DECK = Path(__file__).resolve().parent / "launch_low.sp"

FLIP_FLOP = "sg13g2_dfrbp_1"
GATE = "sg13g2_buf_1"
CLK_SLEW_NS = 0.1
WIRE_PF = 0.005
TEMPERATURES = (0, 85)


def group(text, head):
    """Return the body of the first Liberty group named head, with any argument."""
    match = re.search(r"\b" + re.escape(head) + r"\s*\([^)]*\)\s*\{", text)
    if not match:
        raise ValueError(f"no group {head!r}")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise ValueError(f"group {head!r} is not closed")


def timing_groups(pin_body):
    return [group(pin_body[match.start():], "timing")
            for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_body)]


def numbers(text):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", text)]


def table(body, name):
    """Read one 2-D table as (slew index, load index, rows)."""
    table_body = group(body, name)
    slews = numbers(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", table_body).group(1))
    loads = numbers(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", table_body).group(1))
    rows = [numbers(row) for row in re.findall(r"\"([^\"]*)\"", group_values(table_body))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise ValueError(f"table {name} does not match its indices")
    return slews, loads, rows


def group_values(table_body):
    match = re.search(r"values\s*\((.*?)\)\s*;", table_body, re.S)
    if not match:
        raise ValueError("table has no values")
    return match.group(1)


def bracket(axis, value):
    if value < axis[0] or value > axis[-1]:
        raise ValueError(f"{value} lies outside the table ({axis[0]} to {axis[-1]})")
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index
    return len(axis) - 2


def lookup(tables, slew, load):
    slews, loads, rows = tables
    i, j = bracket(slews, slew), bracket(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def cell_pin(library, cell, pin):
    cell_body = group_named(library, "cell", cell)
    return group_named(cell_body, "pin", pin)


def group_named(text, kind, name):
    match = re.search(r"\b" + kind + r"\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text)
    if not match:
        raise ValueError(f"no {kind} {name}")
    return group(text[match.start():], kind)


def arc(library, cell, pin, related):
    pin_body = cell_pin(library, cell, pin)
    for body in timing_groups(pin_body):
        if re.search(r"related_pin\s*:\s*\"" + related + "\"", body) and "cell_rise" in body:
            return body
    raise ValueError(f"{cell}: no arc {related} to {pin}")


def capacitance(library, cell, pin):
    pin_body = cell_pin(library, cell, pin)
    match = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body, re.M)
    if not match:
        raise ValueError(f"{cell}: pin {pin} has no capacitance")
    return float(match.group(1))


def worst(delays):
    """Return the key and value of the longest delay."""
    if not delays:
        raise ValueError("no delays to compare")
    key = max(delays, key=delays.get)
    return key, delays[key]


def fast_launch(library):
    gate_input = capacitance(library, GATE, "A")
    load = gate_input + WIRE_PF
    clock_arc = arc(library, FLIP_FLOP, "Q", "CLK")
    gate_arc = arc(library, GATE, "X", "A")

    # Follow each Q edge through the gate
    paths = {}
    for edge in ("rise", "fall"):
        clock_to_q = lookup(table(clock_arc, f"cell_{edge}"), CLK_SLEW_NS, load)
        q_slew = lookup(table(clock_arc, f"{edge}_transition"), CLK_SLEW_NS, load)
        through_gate = lookup(table(gate_arc, f"cell_{edge}"), q_slew, load)
        paths[edge] = (clock_to_q + through_gate) * 1e3
        print(f"  {edge}: CLK to Q {clock_to_q * 1e3:.1f} ps, Q slew {q_slew * 1e3:.1f} ps, "
              f"gate {through_gate * 1e3:.1f} ps", flush=True)
    return worst(paths)


def low_launch(run_folder):
    run_folder.mkdir(parents=True, exist_ok=True)
    models = "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi")))
    (run_folder / ".spiceinit").write_text("set num_threads=1\n" + models)
    (run_folder / "launch_models.sp").write_text(f".lib {MODELS} mos_ss\n.include {CELLS}\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run_folder,
                            capture_output=True, text=True)
    (run_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {run_folder / 'run.log'}")
    delays = read_low(result.stdout + result.stderr)
    for (celsius, edge), delay in delays.items():
        print(f"  {celsius} C {edge}: {delay:.1f} ps", flush=True)
    return worst(delays)


def read_low(log):
    """Collect every edge at every temperature from the deck's output."""
    errors = re.findall(r"(?m)^\s*Error.*$", log)
    if errors:
        raise RuntimeError(f"ngspice reported: {errors[0].strip()}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log))
    delays = {}
    for celsius in TEMPERATURES:
        for edge in ("rise", "fall"):
            name = f"launch_{edge}_ps_{celsius}"
            try:
                delays[(celsius, edge)] = float(figures[name])
            except (KeyError, ValueError):
                raise RuntimeError(f"{name} missing or unreadable in the ngspice output") from None
            if not delays[(celsius, edge)] > 0:
                raise RuntimeError(f"{name} is not a positive delay")
    return delays


def main():
    run_folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/launch").resolve()

    print(f"Reading {LIBERTY.name}: {FLIP_FLOP} CLK to Q plus {GATE}, "
          f"CLK slew {CLK_SLEW_NS * 1e3:.0f} ps", flush=True)
    library = LIBERTY.read_text()
    print(f"  load on Q and on the gate {(capacitance(library, GATE, 'A') + WIRE_PF) * 1e3:.2f} fF",
          flush=True)
    fast_edge, fast_ps = fast_launch(library)

    print(f"Running {DECK.name} at ss, 0.85 V, {TEMPERATURES[0]} and {TEMPERATURES[1]} C", flush=True)
    (celsius, low_edge), low_ps = low_launch(run_folder)

    print(f"launch_fast_ps = {fast_ps:.0f}  ({fast_edge})")
    print(f"launch_low_ps = {low_ps:.0f}  ({low_edge}, {celsius} C)")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"launch: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# Sequencer launch table
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIBERTY_FOLDER = KIT / "libs.ref/sg13g2_stdcell/lib"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = KIT / "libs.tech/ngspice/osdi"
DECK = Path(__file__).resolve().parent / "launch_low.sp"

# Temperatures at which the access rows run every corner
ROW_TEMPERATURES = (0.0, 85.0)
LIMITS = ROOT / "signoff/sram64x4.limits.toml"
TABLE = ROOT / "bench/cosim/launch_table.svh"

FLIP_FLOP = "sg13g2_dfrbp_1"
GATE = "sg13g2_buf_1"
CLK_SLEW_NS = 0.1
WIRE_PF = 0.005
# The dac_bridge ramps in 10 ps, which is 6 ps from 20 to 80 %
BRIDGE_SLEW_NS = 0.006

# Order of the corner bits in sram64x4_seq and the wrapper
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The kit has no skewed Liberty. sf and fs take the slow one, the only one at
# their 1.08 V supply, and a slow process bounds the skewed ones from above.
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sf": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fs": "sg13g2_stdcell_slow_1p08V_125C.lib",
}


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


def bracket(axis, value, extrapolate=False):
    if value > axis[-1] or (value < axis[0] and not extrapolate):
        raise ValueError(f"{value} lies outside the table ({axis[0]} to {axis[-1]})")
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index
    return len(axis) - 2


def lookup(tables, slew, load, extrapolate=False):
    """Interpolate bilinearly. extrapolate lets the slew fall below the first index, as STA tools do."""
    slews, loads, rows = tables
    i, j = bracket(slews, slew, extrapolate), bracket(loads, load)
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
    """CLK to Q, plus what Q's own edge adds to the next buffer against the bridge's edge, in ps."""
    load = capacitance(library, GATE, "A") + WIRE_PF
    clock_arc = arc(library, FLIP_FLOP, "Q", "CLK")
    gate_arc = arc(library, GATE, "X", "A")

    # Follow each Q edge into the gate
    paths = {}
    for edge in ("rise", "fall"):
        clock_to_q = lookup(table(clock_arc, f"cell_{edge}"), CLK_SLEW_NS, load)
        q_slew = lookup(table(clock_arc, f"{edge}_transition"), CLK_SLEW_NS, load)
        gate_table = table(gate_arc, f"cell_{edge}")
        slew_penalty = (lookup(gate_table, q_slew, load)
                        - lookup(gate_table, BRIDGE_SLEW_NS, load, extrapolate=True))
        paths[edge] = (clock_to_q + slew_penalty) * 1e3
        print(f"    {edge}: CLK to Q {clock_to_q * 1e3:.1f} ps, Q slew {q_slew * 1e3:.1f} ps, "
              f"slew penalty {slew_penalty * 1e3:.1f} ps", flush=True)
    return worst(paths)


def corners(limits_text):
    """Map each process to its corner of the limits file."""
    found = {}
    for corner in tomllib.loads(limits_text).get("corner", []):
        process = corner["process"]
        if process in found:
            raise ValueError(f"corners {found[process]['name']} and {corner['name']} share process {process}")
        try:
            found[process] = {"name": corner["name"], "vdd": float(corner["vdd"]),
                              "vdd_low": float(corner["params"]["vdd_low"]), "temp": float(corner["temp"])}
        except KeyError as missing:
            raise ValueError(f"corner {corner.get('name')} has no {missing}") from None
    if set(found) != set(PROCESSES):
        raise ValueError(f"the limits name processes {sorted(found)}, the wrapper {sorted(PROCESSES)}")
    return found


def simulate(run_folder, process, vdd, celsius):
    """Run the launch deck at one process, supply and temperature."""
    run_folder.mkdir(parents=True, exist_ok=True)
    models = "".join(f"osdi {path}\n" for path in sorted(OSDI.glob("*.osdi")))
    (run_folder / ".spiceinit").write_text("set num_threads=1\n" + models)
    (run_folder / "launch_corner.sp").write_text(
        f".lib {MODELS} mos_{process}\n.include {CELLS}\n.param vdd={vdd}\n.temp {celsius:g}\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {run_folder / 'run.log'}")
    return read_low(result.stdout + result.stderr)


def read_low(log):
    """Launch of each Q edge from the deck's output, in ps."""
    errors = re.findall(r"(?m)^\s*Error.*$", log)
    if errors:
        raise RuntimeError(f"ngspice reported: {errors[0].strip()}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log))

    def figure(name):
        try:
            value = float(figures[name])
        except (KeyError, ValueError):
            raise RuntimeError(f"{name} missing or unreadable in the ngspice output") from None
        if not value > 0:
            raise RuntimeError(f"{name} is not a positive delay")
        return value

    delays = {}
    for edge in ("rise", "fall"):
        clock_to_q = figure(f"clk_q_{edge}_ps")
        slew_penalty = figure(f"gate_{edge}_ps") - figure(f"bridge_{edge}_ps")
        delays[edge] = clock_to_q + slew_penalty
        print(f"    {edge}: CLK to Q {clock_to_q:.1f} ps, Q slew {figure(f'q_{edge}_slew_ps'):.1f} ps, "
              f"slew penalty {slew_penalty:.1f} ps", flush=True)
    return delays


def svh(rows):
    """The wrapper's table, one localparam for each range and process."""
    lines = ["// Generated by `make launch` (scripts/launch/launch.py). Do not edit.",
             "// Sequencer launch in ns: sg13g2_dfrbp_1 CLK to Q into one sg13g2_buf_1 input and 5 fF, plus what",
             "// Q's own edge adds to the delay of the benches' buffer over the bridge's 10 ps edge.",
             ""]
    for low in (False, True):
        lines.append("// Low-voltage range, ngspice on the kit's cell netlists" if low
                     else "// Fast range, the kit's Liberty")
        for row in rows:
            picoseconds, source = (row["low_ps"], row["low_source"]) if low else (row["fast_ps"], row["fast_source"])
            name = f"LAUNCH_{'LOW' if low else 'FAST'}_{row['process'].upper()}_NS"
            lines.append(f"localparam real {name} = {picoseconds / 1e3:.3f};  // {row['corner']}: {source}")
        lines.append("")
    return "\n".join(lines)


def main():
    run_root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/launch").resolve()
    output = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else TABLE
    by_process = corners(LIMITS.read_text())

    rows = []
    for process in PROCESSES:
        corner = by_process[process]
        row = {"process": process, "corner": corner["name"]}

        # Read the fast range from the Liberty of the process
        liberty = LIBERTY[process]
        print(f"{corner['name']}, fast range: {liberty}, CLK slew {CLK_SLEW_NS * 1e3:.0f} ps", flush=True)
        edge, row["fast_ps"] = fast_launch((LIBERTY_FOLDER / liberty).read_text())
        name = liberty.removeprefix("sg13g2_stdcell_").removesuffix(".lib")

        # Check it against ngspice at the corner itself
        print(f"  check in ngspice at {process}, {corner['vdd']:g} V, {corner['temp']:g} C", flush=True)
        check_edge, check_ps = worst(simulate(run_root / f"{corner['name']}_fast", process,
                                              corner["vdd"], corner["temp"]))
        row["fast_source"] = (f"Liberty {name}, {edge} ({check_ps / 1e3:.3f} in ngspice at {process}, "
                              f"{corner['vdd']:g} V, {corner['temp']:g} C, {check_edge})")

        # Simulate the low range at the corner's process and supply
        # The access rows run every corner at 0 and 85 C, so take the slower of the two.
        runs = {}
        for celsius in ROW_TEMPERATURES:
            print(f"{corner['name']}, low range: ngspice at {process}, {corner['vdd_low']:g} V, {celsius:g} C",
                  flush=True)
            edge, picoseconds = worst(simulate(run_root / f"{corner['name']}_low_{celsius:g}", process,
                                               corner["vdd_low"], celsius))
            runs[(celsius, edge)] = picoseconds
        (celsius, edge), row["low_ps"] = worst(runs)
        row["low_source"] = f"ngspice at {process}, {corner['vdd_low']:g} V, {celsius:g} C, {edge}"
        rows.append(row)
        print(f"  launch_fast_ps = {row['fast_ps']:.0f}, launch_low_ps = {row['low_ps']:.0f}", flush=True)

    output.write_text(svh(rows))
    print(f"Wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"launch: {error}", file=sys.stderr)
        sys.exit(1)

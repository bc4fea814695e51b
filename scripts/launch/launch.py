#!/usr/bin/env python3
# Sequencer launch table
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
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

# Routed sequencer from flow/run.sh
ROUTED = ROOT / "build/flow/results/ihp-sg13g2/sram_sequencer/base"
ROUTED_METRICS = ROOT / "build/flow/logs/ihp-sg13g2/sram_sequencer/base/6_report.json"
SDC = ROOT / "flow/constraint.sdc"
TIMING = ROOT / "flow/timing.tcl"

GATE = "sg13g2_buf_1"
# CLK edge at the macro pin, the input transition of flow/constraint.sdc
CLK_SLEW_NS = 0.1
# The dac_bridge ramps in 10 ps, which is 6 ps from 20 to 80 %
BRIDGE_SLEW_NS = 0.006
# Widening of the low range's window over the scaled fast range's
WINDOW_MARGIN = 1.25
ENGINES = 2

# Figures of flow/timing.tcl that the table and the datasheet use
ROUTED_FIGURES = (
    "launch_go_rise_ns", "window_before_ns", "window_after_ns", "done_to_go_ns", "skew_ns",
    "go_rise_max_ns", "go_rise_min_ns",
    *(f"{control}_{edge}_ns" for control in ("ra", "col", "din", "write", "mode_low") for edge in ("max", "min")),
    *(f"{kind}_{pin}_ns" for pin in ("a", "d", "we", "en", "mode", "rst_n") for kind in ("setup", "hold")),
)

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


def worst(delays):
    """Return the key and value of the longest delay."""
    if not delays:
        raise ValueError("no delays to compare")
    key = max(delays, key=delays.get)
    return key, delays[key]


def port_load(sdc_text, port):
    """The set_load of one port in the SDC, in pF."""
    match = re.search(r"(?m)^set_load\s+([0-9.eE+-]+)\s+\[get_ports\s+\{?" + re.escape(port) + r"\}?\]", sdc_text)
    if not match:
        raise ValueError(f"the SDC sets no load on {port}")
    return float(match.group(1))


def input_transition(sdc_text):
    match = re.search(r"(?m)^set_input_transition\s+([0-9.eE+-]+)\s+\[all_inputs\]", sdc_text)
    if not match:
        raise ValueError("the SDC sets no input transition on all inputs")
    return float(match.group(1))


def deck_buffers(library, go_load):
    """Delays in ns of the deck's CLK pin buffer and its GO control buffer, both rising.

    The pin buffer sees the CLK edge of the routed timing and drives only the
    adc_bridge, so it takes the table's least load. The control buffer sees the
    dac_bridge's edge and drives the core's GO gate.
    """
    tables = table(arc(library, GATE, "X", "A"), "cell_rise")
    clock = lookup(tables, CLK_SLEW_NS, tables[1][0])
    control = lookup(tables, BRIDGE_SLEW_NS, go_load, extrapolate=True)
    return clock, control


def run_timing(liberty, results, log_path):
    """Run flow/timing.tcl in OpenSTA on the routed netlist with one Liberty."""
    environment = dict(os.environ, SEQUENCER_LIBERTY=str(liberty), SEQUENCER_RESULTS=str(results))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING)],
                          env=environment, capture_output=True, text=True)
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"OpenSTA exited with {done.returncode}, see {log_path}")
    return read_routed(done.stdout + done.stderr)


def read_routed(log):
    """Figures of flow/timing.tcl, in ns."""
    errors = re.findall(r"(?m)^\s*Error.*$", log)
    if errors:
        raise RuntimeError(f"OpenSTA reported: {errors[0].strip()}")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log))
    figures = {}
    for name in ROUTED_FIGURES:
        try:
            figures[name] = float(printed[name])
        except (KeyError, ValueError):
            raise RuntimeError(f"{name} missing or unreadable in the OpenSTA output") from None
        if not math.isfinite(figures[name]):
            raise RuntimeError(f"{name} is {printed[name]} in the OpenSTA output")
    return figures


def fast_entry(routed, library, go_load):
    """Launch of the fast range in ns, and the buffer delays taken out of it.

    The deck's pin and control buffers stand where the routed netlist has its
    clock root and its GO output buffer, so the entry is the routed CLK pin to
    GO pin delay less the two kit buffers that the deck simulates in their place.
    """
    clock, control = deck_buffers(library, go_load)
    launch = routed["launch_go_rise_ns"] - clock - control
    if not launch > 0:
        raise ValueError(f"the routed launch {routed['launch_go_rise_ns']} ns is not longer than the deck's buffers")
    return launch, clock, control


def low_ratio(fast_runs, low_runs):
    """The largest ratio of the low-range to the fast-range launch at one temperature, and that temperature."""
    if set(fast_runs) != set(low_runs) or not fast_runs:
        raise ValueError("the fast and low runs are not at the same temperatures")
    ratios = {celsius: low_runs[celsius] / fast_runs[celsius] for celsius in fast_runs}
    return worst(ratios)[::-1]


def windows(routed, ratio):
    """Window around DONE's fall in ns: (before, after) for the fast range and the low range.

    The window always contains DONE's fall: a routed window that starts after
    the fall is widened back to it.
    """
    before = max(routed["window_before_ns"], 0.0)
    after = routed["window_after_ns"]
    if not after > 0:
        raise ValueError(f"the window ends {after} ns after DONE falls, not after it")
    scale = ratio * WINDOW_MARGIN
    return (before, after), (before * scale, after * scale)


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
    return delays


def svh(rows):
    """The wrapper's and the model's table, one localparam for each range and process."""
    lines = ["// Generated by `make launch` (scripts/launch/launch.py). Do not edit.",
             "// Sequencer launch in ns, from the output of the deck's CLK pin buffer to the input of its",
             "// GO control buffer (both sg13g2_buf_1, simulated by the deck and left out here): the routed",
             "// sequencer's CLK pin to GO pin delay (OpenSTA, flow/timing.tcl, no derate) less the kit",
             "// buffer delays that the deck simulates in place of the routed clock root and GO output buffer.",
             ""]
    for low in (False, True):
        lines.append(f"// Low-voltage range: the fast range's entry times the ngspice ratio of the kit flip-flop and"
                     f"\n// buffer at vdd_low over vdd (scripts/launch/launch_low.sp), the larger of 0 and 85 C" if low
                     else "// Fast range: routed sequencer, OpenSTA with the Liberty of the process")
        for row in rows:
            kind = "low" if low else "fast"
            name = f"LAUNCH_{kind.upper()}_{row['process'].upper()}_NS"
            lines.append(f"localparam real {name} = {row[kind]:.3f};  // {row['corner']}: {row[kind + '_source']}")
        lines.append("")
    lines += ["// Window around DONE's fall at the sequencer's DONE pin in which a CLK edge is neither surely",
              "// taken nor surely ignored: DONE fall - BEFORE <= edge <= DONE fall + AFTER, in ns.",
              "// Fast range: the routed paths from DONE into the registers' D and clear pins (OpenSTA, 5 %",
              "// derate), AFTER the latest arrival plus setup or recovery less the clock latency, BEFORE the",
              "// clock latency plus hold or removal less the earliest arrival, and never below 0.",
              f"// Low range: the fast range's times the launch ratio above and a margin of "
              f"{round((WINDOW_MARGIN - 1) * 100)} %.", ""]
    for low in (False, True):
        kind = "low" if low else "fast"
        for row in rows:
            for side, value in zip(("BEFORE", "AFTER"), row[f"window_{kind}"]):
                name = f"WINDOW_{kind.upper()}_{row['process'].upper()}_{side}_NS"
                lines.append(f"localparam real {name} = {value:.3f};  // {row['corner']}: {row['window_source']}"
                             + (f", times {row['ratio']:.3f} and {WINDOW_MARGIN:g}" if low else ""))
        lines.append("")
    return "\n".join(lines)


def routed_metrics(path):
    """Cell count and area of the routed sequencer from the flow's final report."""
    try:
        report = json.loads(path.read_text())
        return int(report["finish__design__instance__count__stdcell"]), \
            float(report["finish__design__instance__area__stdcell"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path} has no cell count or area ({error})") from None


def datasheet(name, routed):
    """Print the pin timing of one Liberty corner."""
    print(f"  {name}: setup and hold at the pins against CLK (ns, 5 % derate)")
    for pin in ("a", "d", "we", "en", "mode", "rst_n"):
        print(f"    {pin.upper():6s} setup {routed[f'setup_{pin}_ns']:7.3f}  hold {routed[f'hold_{pin}_ns']:7.3f}")
    print(f"  {name}: CLK to output, latest and earliest (ns, 5 % derate)")
    print(f"    GO     {routed['go_rise_max_ns']:7.3f} {routed['go_rise_min_ns']:7.3f}  (rise)")
    for control in ("ra", "col", "din", "write", "mode_low"):
        print(f"    {control.upper():8s} {routed[f'{control}_max_ns']:7.3f} {routed[f'{control}_min_ns']:7.3f}")
    print(f"  {name}: DONE to GO falling {routed['done_to_go_ns']:.3f} ns, skew {routed['skew_ns']:.3f} ns, "
          f"window {-routed['window_before_ns']:.3f} to {routed['window_after_ns']:.3f} ns after DONE falls, "
          f"launch {routed['launch_go_rise_ns']:.3f} ns without derate", flush=True)


def main():
    run_root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/launch").resolve()
    output = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else TABLE
    by_process = corners(LIMITS.read_text())
    sdc = SDC.read_text()
    if abs(input_transition(sdc) - CLK_SLEW_NS) > 1e-9:
        raise ValueError(f"flow/constraint.sdc gives inputs {input_transition(sdc)} ns edges, the table {CLK_SLEW_NS}")
    go_load = port_load(sdc, "GO")
    for name in ("6_final.v", "6_final.spef"):
        if not (ROUTED / name).is_file():
            raise OSError(f"no routed sequencer in {ROUTED} ({name}); run flow/run.sh first")
    run_root.mkdir(parents=True, exist_ok=True)

    # Time the routed sequencer with each Liberty
    cells, area = routed_metrics(ROUTED_METRICS)
    print(f"Routed sequencer: {cells} cells, {area:.1f} um2 (flow/run.sh, {ROUTED})")
    routed = {}
    for liberty in sorted(set(LIBERTY.values())):
        name = liberty.removeprefix("sg13g2_stdcell_").removesuffix(".lib")
        print(f"OpenSTA on the routed netlist with {name}", flush=True)
        routed[liberty] = run_timing(LIBERTY_FOLDER / liberty, ROUTED, run_root / f"timing_{name}.log")
        datasheet(name, routed[liberty])

    # Simulate the kit flip-flop and buffer at both supplies of each corner
    jobs = {(process, supply, celsius): (by_process[process][supply], celsius)
            for process in PROCESSES for supply in ("vdd", "vdd_low") for celsius in ROW_TEMPERATURES}
    print(f"ngspice: {len(jobs)} runs of {DECK.name}, {ENGINES} at a time", flush=True)
    with ThreadPoolExecutor(ENGINES) as pool:
        futures = {key: pool.submit(simulate, run_root / f"{key[0]}_{key[1]}_{key[2]:g}", key[0], volts, celsius)
                   for key, (volts, celsius) in jobs.items()}
        simulated = {key: worst(future.result())[1] / 1e3 for key, future in futures.items()}

    rows = []
    for process in PROCESSES:
        corner = by_process[process]
        liberty = LIBERTY[process]
        library = (LIBERTY_FOLDER / liberty).read_text()
        name = liberty.removeprefix("sg13g2_stdcell_").removesuffix(".lib")
        row = {"process": process, "corner": corner["name"]}

        # Fast range from the routed timing
        timing = routed[liberty]
        row["fast"], clock, control = fast_entry(timing, library, go_load)
        row["fast_source"] = (f"routed, {name}, CLK to GO {timing['launch_go_rise_ns']:.3f} less buffers "
                              f"{clock:.3f} and {control:.3f}")

        # Low range scaled by the kit cells' ratio
        fast_runs = {celsius: simulated[(process, "vdd", celsius)] for celsius in ROW_TEMPERATURES}
        low_runs = {celsius: simulated[(process, "vdd_low", celsius)] for celsius in ROW_TEMPERATURES}
        row["ratio"], celsius = low_ratio(fast_runs, low_runs)
        row["low"] = row["fast"] * row["ratio"]
        row["low_source"] = (f"times {row['ratio']:.3f}, ngspice at {process}, {low_runs[celsius]:.3f} at "
                             f"{corner['vdd_low']:g} V over {fast_runs[celsius]:.3f} at {corner['vdd']:g} V, "
                             f"{celsius:g} C")

        # Window around DONE's fall
        row["window_fast"], row["window_low"] = windows(timing, row["ratio"])
        row["window_source"] = (f"routed, {name}, {-timing['window_before_ns']:.3f} to "
                                f"{timing['window_after_ns']:.3f} after the fall")
        rows.append(row)
        print(f"{corner['name']}: launch_fast_ns = {row['fast']:.3f}, launch_low_ns = {row['low']:.3f}, "
              f"ratio {row['ratio']:.3f} at {celsius:g} C, window fast {row['window_fast'][0]:.3f} before and "
              f"{row['window_fast'][1]:.3f} after, low {row['window_low'][0]:.3f} and {row['window_low'][1]:.3f}",
              flush=True)

    output.write_text(svh(rows))
    print(f"Wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"launch: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# Stage delays of the timed model
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/sram64x4.toml"
STAGE_BENCH = "model_stages"
BENCHES = ROOT / "bench/model"
CORE = ROOT / "netlist/sram_core.sp"
TABLE = ROOT / "model/sram_timing_table.svh"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = KIT / "libs.tech/ngspice/osdi"

STAGES = ("buffers", "decoder", "write_lead", "replica", "sense", "output", "done", "rest")
RANGES = ("fast", "low")
TOLERANCE_PCT = 2.0

# Row of the drawn array that the core bench keeps; the access benches read it too
ROW = 15

# GO high and low time of the core bench in each range, in ns
# Long enough for DONE at ss_cold; the deck fails when they are not.
SPAN_NS = {"fast": (8.0, 4.0), "low": (20.0, 8.0)}

# Corners and temperatures of the table (make model-table)
TABLE_POINTS = (("tt", (0.0, 27.0, 85.0)), ("ss_cold", (0.0, 85.0)), ("ff_hot", (0.0, 85.0)),
                ("sf_cold", (0.0, 85.0)), ("fs_hot", (0.0, 85.0)))

# Pieces that the core bench prints, in ns
CORE_FIGURES = ("decoder_read_ns", "decoder_write_ns", "replica_ns", "sense_ns", "output_rise_ns",
                "output_fall_ns", "done_read_ns", "done_write_ns", "rest_read_ns", "rest_write_ns")
BUFFER_FIGURES = ("clk_buffer_ns", "go_buffer_ns")

ENTRY = re.compile(r'^`SRAM_STAGES\(\s*"(\w+)"\s*,\s*([01])\s*,\s*(-?[0-9.]+)\s*,(.*)\)\s*$')
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class CharacteriseError(Exception):
    pass


# Netlists of the core bench

def join_continuations(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def other_row(node, row):
    """True for a cell node of the extracted array in a row other than row."""
    match = re.match(r"xr(\d+)c\d+_", node, re.I)
    return bool(match) and int(match.group(1)) != row


def array_slice(netlist, row=ROW):
    """sram_array_slice: the extracted sram_array with the devices of one row and the replica column.

    Devices that touch a cell node of another row are left out, and every
    capacitor on such a node is taken to VSS, so the lines keep all their
    extracted wire. Returns the subcircuit text and the counts kept and left out.
    """
    match = re.search(r"^\.subckt\s+sram_array\s(.*?)^\.ends\b", netlist, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError("the netlist has no subcircuit sram_array")
    lines = join_continuations(".subckt sram_array " + match.group(1))
    ports = lines[0].split()[2:]
    if "RBL_REP" not in ports or f"WL{row}" not in ports:
        raise CharacteriseError("sram_array has no ports RBL_REP and WL%d" % row)

    body, kept, dropped = [], 0, 0
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            if any(other_row(node, row) for node in fields[1:5]):
                dropped += 1
                continue
            kept += 1
            body.append(line)
        elif kind == "C":
            first, second = ("VSS" if other_row(node, row) else node for node in fields[1:3])
            if first != second:
                body.append(" ".join([fields[0], first, second] + fields[3:]))
        else:
            raise CharacteriseError(f"sram_array holds an element this slice cannot take: {fields[0]}")
    if kept == 0:
        raise CharacteriseError("sram_array holds no device of the kept row")
    text = "\n".join([".subckt sram_array_slice " + " ".join(ports)] + body + [".ends sram_array_slice", ""])
    return text, kept, dropped


def core_slice(core):
    """netlist/sram_core.sp as sram_core_slice, on the array slice."""
    text, renamed = re.subn(r"^\.subckt\s+sram_core\b", ".subckt sram_core_slice", core, flags=re.M | re.I)
    text, ended = re.subn(r"^\.ends\s+sram_core\b", ".ends sram_core_slice", text, flags=re.M | re.I)
    text, placed = re.subn(r"^(Xarray\s.*\s)sram_array\s*$", r"\1sram_array_slice", text, flags=re.M | re.I)
    if (renamed, ended, placed) != (1, 1, 1):
        raise CharacteriseError("netlist/sram_core.sp has not one sram_core with one Xarray of sram_array")
    return text


# Runs

def spiceinit():
    models = sorted(OSDI.glob("*.osdi"))
    if not models:
        raise CharacteriseError(f"no OSDI models in {OSDI}")
    return "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" + "".join(f"osdi {path}\n" for path in models)


def deck(title, header, netlist, extra, parameters, body):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    return "\n".join(lines) + "\n\n" + body.rstrip() + "\n.end\n"


def ngspice(folder, text):
    """Run one deck in its own folder; returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return log


def figures(log, names):
    """The named figures of a run; any Error line or a missing or unreadable figure fails."""
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise CharacteriseError(f"the run reported: {errors[0]}")
    found = dict(FIGURE.findall(log))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except KeyError:
            raise CharacteriseError(f"{name} is missing from the run") from None
        except ValueError:
            raise CharacteriseError(f"{name} is not a number: {found[name]!r}") from None
    return values


def combine(buffers, core):
    """The eight stages of one range from the pieces of its two benches."""
    read = core["decoder_read_ns"]
    stages = {
        "buffers": buffers["clk_buffer_ns"] + buffers["go_buffer_ns"],
        "decoder": read,
        "write_lead": core["decoder_write_ns"] - read,
        "replica": core["replica_ns"],
        "sense": core["sense_ns"],
        "output": max(core["output_rise_ns"], core["output_fall_ns"]),
        "done": max(core["done_read_ns"], core["done_write_ns"]),
        "rest": max(core["rest_read_ns"], core["rest_write_ns"]),
    }
    for name, value in stages.items():
        if not value > 0:
            raise CharacteriseError(f"stage {name} is {value:.4f} ns, not a positive delay")
    return stages


def characterise(folder, header, netlist, supplies, jobs=2):
    """Run both benches in both ranges; returns {range: {stage: ns}}."""
    folder.mkdir(parents=True, exist_ok=True)
    slice_text, kept, dropped = array_slice(Path(netlist).read_text())
    slice_path = folder / "core_slice.sp"
    slice_path.write_text("* sram64x4 core on one row of the extracted array\n\n" + slice_text + "\n"
                          + core_slice(CORE.read_text()))
    print(f"core bench: row {ROW} and the replica column, {kept} devices of the array kept, "
          f"{dropped} left out", flush=True)

    def run(job):
        name, range_name = job
        span, gap = SPAN_NS[range_name]
        parameters = {"vsup": supplies[range_name], "mode_low": int(range_name == "low"),
                      "span": f"{span}n", "gap": f"{gap}n"}
        extra = [slice_path] if name == "core" else []
        text = deck(f"{name} stage bench, {range_name} range", header, netlist, extra, parameters,
                    (BENCHES / f"{name}.sp").read_text())
        start = time.time()
        log = ngspice(folder / f"{name}_{range_name}", text)
        values = figures(log, CORE_FIGURES if name == "core" else BUFFER_FIGURES)
        print(f"  {name}, {range_name} range: {time.time() - start:.0f} s", flush=True)
        return values

    jobs_list = [(name, range_name) for range_name in RANGES for name in ("core", "buffers")]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(zip(jobs_list, pool.map(run, jobs_list)))
    return {range_name: combine(results[("buffers", range_name)], results[("core", range_name)])
            for range_name in RANGES}


# Table

def entry_line(corner, range_name, celsius, stages):
    values = ", ".join(f"{stages[name]:.4f}" for name in STAGES)
    return f'`SRAM_STAGES("{corner}", {RANGES.index(range_name)}, {celsius:.1f}, {values})'


def read_table(text):
    """Entries of a table as {(corner, range, temp): {stage: ns}}; a line of another form fails."""
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        match = ENTRY.match(line.strip())
        if not match:
            raise CharacteriseError(f"line {number} is not an SRAM_STAGES entry: {line.strip()}")
        corner, range_index, celsius, rest = match.groups()
        try:
            values = [float(value) for value in rest.split(",")]
        except ValueError:
            raise CharacteriseError(f"line {number} has a delay that is not a number") from None
        if len(values) != len(STAGES):
            raise CharacteriseError(f"line {number} has {len(values)} delays, not {len(STAGES)}")
        key = (corner, RANGES[int(range_index)], float(celsius))
        if key in entries:
            raise CharacteriseError(f"line {number} repeats the entry {key}")
        entries[key] = dict(zip(STAGES, values))
    if not entries:
        raise CharacteriseError("the table has no entry")
    return entries


def write_table(path, entries, record, maker="`make model-table`"):
    lines = [f"// Generated by {maker} (scripts/model/characterise.py). Do not edit.",
             "// Stage delays in ns: SRAM_STAGES(corner, range (0 fast, 1 low), temperature in C,",
             "// " + ", ".join(STAGES) + ")."]
    lines += [f"// {line}" if line else "//" for line in record]
    lines.append("")
    for (corner, range_name, celsius), stages in entries.items():
        lines.append(entry_line(corner, range_name, celsius, stages))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def compare(committed, fresh, tolerance_pct=TOLERANCE_PCT):
    """Lines that name each stage of fresh that differs from committed by more than the tolerance."""
    failures = []
    for key, stages in fresh.items():
        corner, range_name, celsius = key
        where = f"{corner}, {range_name} range, {celsius:g} C"
        if key not in committed:
            failures.append(f"check-model: {where}: the committed table has no entry")
            continue
        for name in STAGES:
            old, new = committed[key][name], stages[name]
            change = 100.0 * (new - old) / old
            if abs(change) > tolerance_pct:
                failures.append(f"check-model: {where}: stage {name} differs by {change:+.2f} % "
                                f"(table {old:.4f} ns, now {new:.4f} ns), over the {tolerance_pct:g} % allowed")
    return failures


# Commands

def signoff_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VDD", "SIGNOFF_VDD_LOW")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError("run from a signoff command bench; not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def stages_here(jobs):
    """Characterise at the command bench's corner; prints the stages and writes its table."""
    env = signoff_environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner, celsius = env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])
    supplies = {"fast": float(env["SIGNOFF_VDD"]), "low": float(env["SIGNOFF_VDD_LOW"])}
    print(f"characterise: {corner}, {celsius:g} C, {supplies['fast']} V and {supplies['low']} V", flush=True)
    measured = characterise(folder / "stages", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], supplies, jobs)
    entries = {(corner, range_name, celsius): measured[range_name] for range_name in RANGES}
    for range_name in RANGES:
        for name in STAGES:
            print(f"{name}_{range_name}_ns = {measured[range_name][name]:.4f}")
    write_table(folder / "sram_timing_table.svh", entries,
                [f"Characterised at {corner}, {celsius:g} C, on the extracted array."], maker="a signoff command bench")
    return entries


def signoff_stages(corner, temperatures, out):
    """Run the stage bench through signoff sim; returns the entries its runs wrote."""
    command = ["signoff", "sim", CONFIG, STAGE_BENCH, "--corner", corner,
               "--at", "temp=" + ",".join(f"{value:g}" for value in temperatures),
               "-j", "1", "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(out).parent / f"{Path(out).name}.log").write_text(log)
    summaries = [line for line in log.splitlines() if line.startswith(f"{STAGE_BENCH} {corner}")]
    for line in summaries:
        print("  " + line, flush=True)
    if result.returncode != 0 or len(summaries) != len(temperatures) or any("Error" in line for line in summaries):
        raise CharacteriseError(f"signoff sim of {STAGE_BENCH} at {corner} failed, see {out}.log")
    entries = {}
    for table in sorted(Path(out).glob(f"spec/{STAGE_BENCH}/*/sram_timing_table.svh")):
        entries.update(read_table(table.read_text()))
    wanted = {(corner, range_name, float(value)) for range_name in RANGES for value in temperatures}
    if set(entries) != wanted:
        raise CharacteriseError(f"the runs at {corner} wrote {sorted(entries)}, not {sorted(wanted)}")
    return entries


def make_table(out):
    entries = {}
    start = time.time()
    for corner, temperatures in TABLE_POINTS:
        found = signoff_stages(corner, temperatures, Path(out) / corner)
        entries.update({key: found[key] for key in sorted(found, key=lambda key: (RANGES.index(key[1]), key[2]))})
    record = ["Each entry comes from the stage benches bench/model/buffers.sp and bench/model/core.sp, run by",
              f"`signoff sim {CONFIG} {STAGE_BENCH}` at its corner and temperature: the schematic periphery",
              f"on row {ROW} and the replica column of the array as extracted from its layout, with the wire of",
              "the other rows kept as capacitance. Supplies are the corners' vdd (fast) and vdd_low (low)."]
    write_table(TABLE, entries, record)
    print(f"wrote {TABLE.relative_to(ROOT)} with {len(entries)} entries in {time.time() - start:.0f} s")


def check(out):
    """Characterise at tt and 27 C and compare with the committed table."""
    if not TABLE.exists():
        raise CharacteriseError(f"check-model: {TABLE.relative_to(ROOT)} is missing")
    committed = read_table(TABLE.read_text())
    fresh = signoff_stages("tt", (27.0,), Path(out) / "tt")
    for key, stages in fresh.items():
        corner, range_name, celsius = key
        for name in STAGES:
            old = committed.get(key, {}).get(name)
            shown = f"{old:.4f}" if old is not None else "none"
            print(f"  {range_name:4} {name:10} table {shown} ns, now {stages[name]:.4f} ns")
    failures = compare(committed, fresh)
    for line in failures:
        print(line)
    if failures:
        return 1
    print(f"check-model: the committed tt entries agree with a fresh characterisation within {TOLERANCE_PCT:g} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("stages", "table", "check"))
    parser.add_argument("--out", default="build/model", help="folder for signoff sim runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once in a stages run")
    args = parser.parse_args(argv)
    try:
        if args.command == "stages":
            stages_here(args.jobs)
            return 0
        if args.command == "table":
            make_table(ROOT / args.out / "table")
            return 0
        return check(ROOT / args.out / "check")
    except CharacteriseError as error:
        print(f"Error: {error}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Model access over the timing table
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import characterise
from characterise import ROOT, CharacteriseError

CONFIG = "signoff/sram64x4.toml"
TABLE = "model/sram_timing_table.svh"
DEFAULT_OUT = "build/model_sweep"
HARNESS_TOP = "model_access_tb"
SOURCES = ("bench/model/model_access_tb.sv", "model/sram64x4.sv", "model/sram_core_model.sv",
           "rtl/sram_sequencer.sv")
INCLUDES = ("bench/cosim", "model")
VVP = ["vvp", "-n"]
READS = 2
TIMEOUT_S = 120

HEADER = re.compile(r"^model_access_tb: corner (\S+), (-?[0-9.]+) C, (\w+) range, ([0-9.]+) V, "
                    r"period ([0-9.]+) ns\s*$", re.M)
ACCESS = re.compile(r"^model_t_access_ns = [0-9.]+\s*$", re.M)
READ_ERROR = re.compile(r"^Error: (read \d+ returned \S+, expected \S+|Q did not change after the CLK edge "
                        r"of read \d+)\s*$", re.M)
FLAGGED = re.compile(r"^Error: the model flagged (\d+) CLK edges near DONE's fall and (\d+) supply or "
                     r"table faults\s*$", re.M)
COUNT = re.compile(r"^(model_window_flags|model_core_flags|model_read_errors) = (\S+)\s*$", re.M)
ERROR_COUNT = re.compile(rf"^FATAL: .*{HARNESS_TOP}: (\d+) errors\s*$", re.M)
FINISHED = re.compile(r"\$finish called")


class SweepError(Exception):
    pass


# Corners and supplies

def config_corners(config):
    """{corner: {"fast": vdd, "low": vdd_low}} from a configuration and the files it includes."""
    corners = {}
    seen = set()

    def load(path):
        path = (ROOT / path).resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include)
        for corner in data.get("corner", []):
            name = corner.get("name")
            if name in corners:
                raise SweepError(f"corner {name} is given twice")
            try:
                corners[name] = {"fast": float(corner["vdd"]), "low": float(corner["params"]["vdd_low"])}
            except (KeyError, TypeError, ValueError):
                raise SweepError(f"corner {name} in {path} has no numeric vdd and params.vdd_low") from None

    load(config)
    if not corners:
        raise SweepError(f"{config} gives no corner")
    return corners


# Harness output

def entry_counts(log, returncode, corner, range_name, celsius, supply):
    """(flags, read errors, period in ns) of one harness run.

    The harness ends in $fatal whenever it counted an error, so exit code 1
    is accepted only with its own error count, and that count must match
    the lines it printed.
    """
    if returncode < 0:
        raise SweepError(f"vvp was killed by signal {-returncode}")

    header = HEADER.search(log)
    if not header:
        raise SweepError("the harness printed no header line")
    ran = (header[1], float(header[2]), header[3], float(header[4]))
    if ran != (corner, round(celsius, 1), range_name, round(supply, 3)):
        raise SweepError(f"the harness ran {header[0].strip()!r}, not {corner}, {celsius:g} C, "
                         f"{range_name} range, {supply} V")
    period = float(header[5])

    accesses = len(ACCESS.findall(log))
    read_errors = len(READ_ERROR.findall(log))
    if accesses + read_errors != READS:
        raise SweepError(f"the harness reported {accesses + read_errors} of its {READS} reads")

    # Take the counts the harness prints where it does
    printed = dict(COUNT.findall(log))
    flagged = [tuple(int(value) for value in match) for match in FLAGGED.findall(log)]
    if len(flagged) > 1:
        raise SweepError("the harness printed its flag count twice")
    if printed:
        try:
            window, core, printed_reads = (int(printed[name]) for name in
                                           ("model_window_flags", "model_core_flags", "model_read_errors"))
        except (KeyError, ValueError):
            raise SweepError(f"the harness printed an incomplete or unreadable count: {printed}") from None
        if printed_reads != read_errors or flagged and flagged[0] != (window, core):
            raise SweepError("the counts that the harness printed differ from its error lines")
    else:
        window, core = flagged[0] if flagged else (0, 0)
    flags = window + core

    unknown = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)
               and not (READ_ERROR.match(line.strip()) or FLAGGED.match(line.strip()))]
    if unknown:
        raise SweepError(f"the harness printed an error this sweep cannot read: {unknown[0]}")

    expected = read_errors + (1 if flags else 0)
    if returncode == 0:
        if not FINISHED.search(log):
            raise SweepError("vvp exited with 0 without reaching $finish")
        if expected:
            raise SweepError(f"the harness passed with {flags} flags and {read_errors} read errors")
    else:
        total = ERROR_COUNT.findall(log)
        if len(total) != 1:
            fatal = [line.strip() for line in log.splitlines() if "FATAL" in line or "Error" in line]
            raise SweepError(f"vvp exited with {returncode}" + (f": {fatal[0]}" if fatal else ""))
        if int(total[0]) != expected:
            raise SweepError(f"the harness counted {total[0]} errors, but printed {read_errors} read errors "
                             f"and {flags} flags")
    return flags, read_errors, period


# Runs

def compile_harness(folder, table_folder, corner, celsius):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_access.vvp"
    # Put the table's folder first, so that its copy shadows the committed one in model/
    command = ["iverilog", "-g2012", "-I", str(table_folder)]
    for include in INCLUDES:
        command += ["-I", str(ROOT / include)]
    command += [f'-P{HARNESS_TOP}.CORNER="{corner}"', f"-P{HARNESS_TOP}.TEMP={celsius!r}",
                "-s", HARNESS_TOP, "-o", str(program)]
    command += [str(ROOT / path) for path in SOURCES]
    result = run(command, folder)
    (folder / "compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"iverilog failed at {corner}, {celsius:g} C, see {folder / 'compile.log'}")
    return program


def run_entry(folder, program, corner, range_name, celsius, supply):
    command = VVP + [str(program), f"+range={range_name}", f"+vdd={supply}"]
    result = run(command, folder)
    log = result.stdout + result.stderr
    log_path = folder / f"{range_name}.log"
    log_path.write_text(log)
    try:
        return entry_counts(log, result.returncode, corner, range_name, celsius, supply)
    except SweepError as error:
        raise SweepError(f"{corner}, {range_name} range, {celsius:g} C: {error}, see {log_path}") from None


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SweepError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{Path(command[0]).name} ran over {TIMEOUT_S} s in {folder}") from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def sweep(table, config, out):
    """Run every entry of the table; returns (entries, flags, read errors)."""
    try:
        entries = characterise.read_table(Path(table).read_text())
    except OSError as error:
        raise SweepError(f"cannot read the table: {error}") from None
    except CharacteriseError as error:
        raise SweepError(f"{table}: {error}") from None
    corners = config_corners(config)
    missing = sorted({corner for corner, _, _ in entries} - set(corners))
    if missing:
        raise SweepError(f"{config} has no corner {', '.join(missing)} that the table names")

    # Copy the table in, as the model includes it by name
    out.mkdir(parents=True, exist_ok=True)
    copy = out / "sram_timing_table.svh"
    if Path(table).resolve() != copy:
        shutil.copyfile(table, copy)
    print(f"model sweep: {len(entries)} entries of {shown(table)}, supplies from {config}, runs in {shown(out)}",
          flush=True)

    programs = {}
    flags_total = read_errors_total = 0
    for corner, range_name, celsius in entries:
        folder = out / f"{corner}_{celsius:g}C"
        if (corner, celsius) not in programs:
            programs[(corner, celsius)] = compile_harness(folder, out, corner, celsius)
        supply = corners[corner][range_name]
        flags, read_errors, period = run_entry(folder, programs[(corner, celsius)], corner, range_name,
                                               celsius, supply)
        print(f"  {corner:8} {range_name:4} {celsius:5.1f} C  {supply:.3f} V  {period:4.1f} ns: "
              f"{flags} flags, {read_errors} read errors", flush=True)
        flags_total += flags
        read_errors_total += read_errors
    return len(entries), flags_total, read_errors_total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model access harness at every entry of the timing table.")
    parser.add_argument("--table", default=str(ROOT / TABLE), help="timing table to run")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration that holds the corners")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/model_sweep)")
    args = parser.parse_args(argv)
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / DEFAULT_OUT).resolve()
    try:
        entries, flags, read_errors = sweep(Path(args.table), args.config, out)
    except SweepError as error:
        print(f"Error: {error}", flush=True)
        return 1
    print(f"model_sweep_entries = {entries}")
    print(f"model_sweep_flags = {flags}")
    print(f"model_sweep_read_errors = {read_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Model read access against the extracted macro
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import characterise
from characterise import RANGES, ROOT, CharacteriseError

HARNESS = "bench/model/model_access_tb.sv"
MODEL_SOURCES = (HARNESS, "model/sram64x4.sv", "model/sram_core_model.sv", "rtl/sram_sequencer.sv")
ACCESS_DECKS = {"fast": "bench/access_fast.sp", "low": "bench/access_low.sp"}
COSIM = ROOT / "build/cosim/sequencer.vvp"


def access_times(log, name):
    """Every value printed as name; an Error line or no value fails."""
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise CharacteriseError(f"the run reported: {errors[0]}")
    values = [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)\s*$", log)]
    if not values:
        raise CharacteriseError(f"the run printed no {name}")
    return values


def agreement_pct(model_ns, macro_ns):
    if not macro_ns > 0:
        raise CharacteriseError(f"the macro's access of {macro_ns} ns is not a positive delay")
    return 100.0 * abs(model_ns - macro_ns) / macro_ns


def macro_deck(deck, header, netlist):
    """An access deck with the corner's models and cells and its own includes typed in.

    ngspice lowers the case of netlist lines, so the sequencer's compiled
    program is reached through a link in the run folder, as signoff does.
    """
    path = ROOT / deck
    title, rest = path.read_text().split("\n", 1)

    def include(match):
        return (path.parent / match.group(1)).resolve().read_text()

    rest, count = re.subn(r"(?m)^\.include\s+(\S+)\s*$", include, rest)
    if count == 0:
        raise CharacteriseError(f"{deck} includes nothing")
    rest, linked = re.subn(r'"\$ROOT/build/cosim/sequencer\.vvp"', f'"./{COSIM.name}"', rest)
    if linked != 1:
        raise CharacteriseError(f"{deck} does not run build/cosim/sequencer.vvp once")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run_macro(folder, range_name, header, netlist):
    run_folder = folder / f"access_{range_name}"
    run_folder.mkdir(parents=True, exist_ok=True)
    link = run_folder / COSIM.name
    if not link.exists():
        link.symlink_to(COSIM)
    log = characterise.ngspice(run_folder, macro_deck(ACCESS_DECKS[range_name], header, netlist))
    times = access_times(log, "t_access_ns")
    cpu = re.findall(r"(?m)^cpu_s = (\S+)\s*$", log)
    print(f"  macro, {range_name} range: reads of {', '.join(f'{value:.4f}' for value in times)} ns"
          + (f", {float(cpu[-1]):.0f} s of CPU" if cpu else ""), flush=True)
    return max(times)


def run_model(folder, table_folder, corner, celsius):
    """Compile the model against a fresh table and run the access harness in each range."""
    missing = [path for path in MODEL_SOURCES if not (ROOT / path).exists()]
    if missing:
        raise CharacteriseError("the model is not built yet: missing " + ", ".join(missing))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_access.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(table_folder), "-I", str(ROOT / "bench/cosim"),
                       "-I", str(ROOT / "model"), f'-Pmodel_access_tb.CORNER="{corner}"',
                       f"-Pmodel_access_tb.TEMP={celsius:.1f}", "-s", "model_access_tb", "-o", str(program)]
    result = subprocess.run(compile_command + [str(ROOT / path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacteriseError(f"iverilog failed, see {folder / 'compile.log'}")

    access = {}
    for range_name in RANGES:
        result = subprocess.run(["vvp", "-n", str(program), f"+range={range_name}"],
                                cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"model_{range_name}.log").write_text(log)
        if result.returncode != 0:
            raise CharacteriseError(f"the model run failed in the {range_name} range, see {folder}")
        times = access_times(log, "model_t_access_ns")
        if len(times) != 2:
            raise CharacteriseError(f"the model printed {len(times)} read accesses in the {range_name} range, not 2")
        print(f"  model, {range_name} range: reads of {', '.join(f'{value:.4f}' for value in times)} ns", flush=True)
        access[range_name] = max(times)
    return access


def main():
    try:
        env = characterise.signoff_environment()
        folder = Path(env["SIGNOFF_DIR"])
        corner, celsius = env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])
        if not COSIM.exists():
            raise CharacteriseError(f"{COSIM.relative_to(ROOT)} is missing; run make build")

        # Measure the stages and write the table the model reads
        characterise.stages_here(jobs=2)

        # Run the extracted macro in both ranges, one thread each
        print("access runs of the macro with the extracted array", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            macro = dict(zip(RANGES, pool.map(
                lambda range_name: run_macro(folder, range_name, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]),
                RANGES)))

        # Run the model on the fresh table last
        model = run_model(folder / "model", folder, corner, celsius)

        for range_name in RANGES:
            print(f"model_access_ns = {model[range_name]:.4f}")
            print(f"macro_access_ns = {macro[range_name]:.4f}")
            print(f"agreement_pct = {agreement_pct(model[range_name], macro[range_name]):.3f}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
        return 0
    except CharacteriseError as error:
        print(f"Error: {error}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())

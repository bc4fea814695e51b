#!/usr/bin/env python3
"""Block benches at the crossings of the ranges that the corners leave out"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sim_runs  # noqa: E402

CONFIG = "signoff/sram64x4.toml"
JOBS = 2

# Supplies of each range: the corners take the bottom at ss, sf and fs and the
# top at ff, so the crossings take the other end
RANGES = {"fast": {"top": 1.32, "bottom": 1.08}, "low": {"top": 0.95, "bottom": 0.85}}

# Process, the corner that carries it, the end of each range, and temperatures
CROSSINGS = [
    ("ss", "ss_cold", "top", (0,)),
    ("ff", "ff_hot", "bottom", (0, 85)),
    ("sf", "sf_cold", "top", (0, 85)),
    ("fs", "fs_hot", "top", (0, 85)),
]

# Shortest bench of each block, the parameter that sets its supply, and the ranges it runs in
# The cell benches take their supply from vdd_low, so both ranges' ends are set there.
BENCHES = [
    ("access_fast", "vdd", ("fast",)),
    ("access_low", "vdd_low", ("low",)),
    ("snm", "vdd_low", ("low", "fast")),
    ("wm", "vdd_low", ("low", "fast")),
    ("halfselect", "vdd_low", ("low", "fast")),
]

# Figures to report and the limit that each must hold
LIMITS = {
    "access_fast": [("t_access_ns", None, 4.0)],
    "access_low": [("t_access_ns", None, 20.0)],
    "snm": [("snm_mv", 50.0, None)],
    "wm": [("wm_mv", 100.0, None)],
    "halfselect": [("flips", None, 0.0)],
}


def cases():
    for bench, parameter, ranges in BENCHES:
        for process, corner, end, temperatures in CROSSINGS:
            for range_name in ranges:
                for celsius in temperatures:
                    yield bench, corner, parameter, RANGES[range_name][end], celsius, range_name, process


def run(case):
    bench, corner, parameter, supply, celsius, range_name, process = case
    name = f"{bench}_{process}_{range_name}_{supply:g}V_{celsius}C".replace(".", "p")
    out = ROOT / "build" / "crossings" / name
    # Reuse a finished run's log; delete build/crossings to run everything again
    saved = ROOT / "build" / "crossings" / f"{name}.log"
    if saved.exists():
        print(f"{name}: reading {saved.name}", flush=True)
        log = saved.read_text()
    else:
        print(f"{name}: running", flush=True)
        log = sim_runs.sim(CONFIG, bench, corner, [(parameter, supply), ("temp", celsius)], out, samples=0)
        saved.write_text(log)
    lines = sim_runs.summaries(log, bench, corner)
    verdict, shown = "pass", []
    if len(lines) != 1 or sim_runs.failed(lines[0]):
        verdict = "fail"
        shown.append("no figures" if not lines else lines[0].split(":", 1)[1].strip()[:80])
    else:
        for figure, low, high in LIMITS[bench]:
            values = sim_runs.figure(lines[0], figure)
            if not values:
                verdict = "fail"
                shown.append(f"{figure} missing")
                continue
            worst = min(values) if low is not None else max(values)
            if (low is not None and worst < low) or (high is not None and worst > high):
                verdict = "fail"
            shown.append(f"{figure} {worst:g}")
    print(f"{name}: {verdict}, {', '.join(shown)}", flush=True)
    return process, range_name, supply, celsius, bench, verdict, ", ".join(shown)


def main():
    (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(run, cases()))

    # Print every result as a table for doc/crossings.rst
    print()
    print("| Process | Range | Supply (V) | Temp (C) | Bench | Result | Figures |")
    print("|---|---|---|---|---|---|---|")
    for process, range_name, supply, celsius, bench, verdict, shown in results:
        print(f"| {process} | {range_name} | {supply:g} | {celsius} | {bench} | {verdict} | {shown} |")
    if any(verdict != "pass" for *_, verdict, _ in results):
        sys.exit(1)


if __name__ == "__main__":
    main()

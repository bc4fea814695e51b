#!/usr/bin/env python3
"""Minimum clock period of each range"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402
import sim_runs  # noqa: E402

# Bisection bounds and resolution in ns: the upper bounds are the 10 ns and
# 30 ns periods that every corner passes, and 6 ns is below the fast range's
# busy time at ss
SEARCH = {"fast": (6.0, 10.0, 0.25), "low": (10.0, 30.0, 0.5)}
CORNER = "ss_cold"
CONFIRM = "ff_hot"
TEMPERATURES = "0,85"
JOBS = 2


def deck(range_name, period_ns):
    """The access deck of one range at another clock period, with its includes from build/cycle."""
    text = gen_benches.access(range_name, period_ns)
    text = text.replace(".include ../netlist/", ".include ../../netlist/")
    return text.replace(".include sram64x4_tb.inc", ".include ../../bench/sram64x4_tb.inc")


def configuration(folder, name):
    """A sign-off configuration with the project's corners, cells and this bench."""
    own = (ROOT / "signoff" / "sram64x4.toml").read_text()
    head = own[:own.index("# Whole macro")]
    lines = [head.rstrip(), ""]
    lines += ["[[bench]]", f'name = "{name}"', f'deck = "{(folder / name).relative_to(ROOT)}.sp"', ""]
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path


def run(folder, range_name, period_ns, corner):
    """Run the access bench at one period and corner; True when every read held."""
    name = f"access_{range_name}_{period_ns:.2f}".replace(".", "p")
    (folder / f"{name}.sp").write_text(deck(range_name, period_ns))
    config = configuration(folder, name)
    out = folder / "runs" / f"{name}_{corner}"
    print(f"{range_name} range, {period_ns:.2f} ns, {corner}: running", flush=True)
    log = sim_runs.sim(config.relative_to(ROOT), name, corner, [("temp", TEMPERATURES)], out, jobs=JOBS)
    (folder / f"{name}_{corner}.log").write_text(log)
    runs = sim_runs.summaries(log, name, corner)
    if not runs:
        raise RuntimeError(f"no run reported for {name} at {corner}, see {folder / (name + '_' + corner + '.log')}")
    times = []
    margins = []
    passed = True
    for line in runs:
        # Both reads must report an access time, printed as a range
        found = sim_runs.figure(line, "t_access_ns")
        ready = sim_runs.figure(line, "ready_margin_ns")
        if sim_runs.failed(line) or not found or len(found) != 2 or not ready:
            passed = False
            continue
        times.append(max(found))
        margins.append(min(ready))
        # The next CLK edge must also clear the sequencer's window after DONE's fall
        if min(ready) < 0:
            passed = False
    worst = f"{max(times):.3f} ns" if times else "none"
    least_ready = f"{min(margins):.3f} ns" if margins else "none"
    verdict = "pass" if passed else "fail"
    print(f"{range_name} range, {period_ns:.2f} ns, {corner}: {verdict}, slowest t_access {worst}, "
          f"ready margin {least_ready}", flush=True)
    return passed, worst, least_ready


def bisect(folder, range_name, steps):
    low, high, resolution = SEARCH[range_name]
    while high - low > resolution:
        period = round((low + high) / 2 / resolution) * resolution
        if period in (low, high):
            break
        passed, worst, ready = run(folder, range_name, period, CORNER)
        steps.append((range_name, period, CORNER, passed, worst, ready))
        if passed:
            high = period
        else:
            low = period
    return high


def main():
    ranges = sys.argv[1:] or list(SEARCH)
    folder = ROOT / "build" / "cycle"
    folder.mkdir(parents=True, exist_ok=True)
    steps = []
    for range_name in ranges:
        minimum = bisect(folder, range_name, steps)
        passed, worst, ready = run(folder, range_name, minimum, CONFIRM)
        steps.append((range_name, minimum, CONFIRM, passed, worst, ready))
        print(f"minimum_period_{range_name}_ns = {minimum:.2f}  (confirmed at {CONFIRM}: {'pass' if passed else 'fail'})",
              flush=True)

    # Print every step as a table for doc/timing.rst
    print()
    print("| Range | Period (ns) | Corner | Result | Slowest t_access | Ready margin |")
    print("|---|---|---|---|---|---|")
    for range_name, period, corner, passed, worst, ready in steps:
        print(f"| {range_name} | {period:.2f} | {corner} | {'pass' if passed else 'fail'} | {worst} | {ready} |")
    if not all(passed for _, _, corner, passed, _, _ in steps if corner == CONFIRM):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cycle: {error}", file=sys.stderr)
        sys.exit(1)

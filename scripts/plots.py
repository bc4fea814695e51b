#!/usr/bin/env python3
"""Datasheet plots from the benches' own outputs"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram64x4.toml"
SIMS = ROOT / "build/signoff"
# Nominal cells at 0.85 V, and the access of each range over its supply range, all at tt
RUNS = (
    ("snm", ["--samples", "0", "--at", "vdd_low=0.85"]),
    ("wm", ["--samples", "0", "--at", "vdd_low=0.85"]),
    ("access_fast", ["--at", "vdd=1.08,1.2,1.32"]),
    ("access_low", ["--at", "vdd_low=0.85,0.9,0.95"]),
)
WIDTH_IN, HEIGHT_IN, DPI = 5.0, 3.4, 100


class PlotError(Exception):
    pass


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two data lines")
    names = [name.lower() for name in rows[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number")
    return columns


def column(columns, name, path):
    try:
        return columns[name]
    except KeyError:
        raise PlotError(f"{path}: no column {name}")


def simulate():
    for bench, options in RUNS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", *options]
        print("running " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode:
            raise PlotError(f"{bench}: signoff sim exited with {result.returncode}")


def run_folder(folder, bench, pattern):
    """The one run folder of bench whose name matches pattern."""
    spec = folder / f"sram64x4.sim.{bench}/spec/{bench}"
    found = sorted(path for path in spec.glob(pattern) if path.is_dir())
    if len(found) != 1:
        raise PlotError(f"{spec}: {len(found)} run folders match {pattern}, expected one")
    return found[0]


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"wrote {target}")


def butterfly(folder, target):
    """Hold butterfly of the nominal cell at 0.85 V."""
    run = run_folder(folder, "snm", "tt_vdd_low_0.85")
    figure, axes = plt.subplots(figsize=(HEIGHT_IN + 0.4, HEIGHT_IN))
    for name, label in (("snm_force_q.txt", "Q forced"), ("snm_force_qb.txt", "QB forced")):
        path = run / name
        columns = read_columns(path)
        axes.plot(column(columns, "v(xc.q)", path), column(columns, "v(xc.qb)", path), label=label)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Hold butterfly ({run.name})", fontsize=9)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, target)


def write_ramp(folder, target):
    """Q and QB of a cell holding 1 while WLA ramps in write-0 bias."""
    run = run_folder(folder, "wm", "tt_vdd_low_0.85")
    path = run / "wm_ramp_wave.txt"
    columns = read_columns(path)
    wla = column(columns, "v(wla)", path)
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for name, label in (("v(xc.q)", "Q"), ("v(xc.qb)", "QB")):
        axes.plot(wla, column(columns, name, path), label=label)
    axes.set_xlabel("WLA (V)")
    axes.set_ylabel("V")
    axes.set_title(f"Write of 0 by a slow WLA ramp ({run.name})", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, target)


def access_wave(folder, bench, pattern, target):
    """CLK, WL, RBL, STOP, SAE and Q around the read of the written word."""
    run = run_folder(folder, bench, pattern)
    path = run / "access_wave.txt"
    columns = read_columns(path)
    time = [value * 1e9 for value in column(columns, "time", path)]
    names = [name for name in columns if name != "time"]
    if len(names) != 6:
        raise PlotError(f"{path}: expected six waveforms, found {len(names)}")
    # The read of the written word is the last access of row 15: its CLK edge is
    # the last one before WL15's last rise (the clock runs on after it)
    clock = column(columns, names[0], path)
    word_line = column(columns, names[1], path)
    supply = max(clock)

    def rises(values):
        return [time[i] for i in range(1, len(time)) if values[i - 1] < supply / 2 <= values[i]]

    edges, word_line_rises = rises(clock), rises(word_line)
    if len(edges) < 2 or not word_line_rises:
        raise PlotError(f"{path}: CLK rises {len(edges)} times and WL15 {len(word_line_rises)} times")
    before = [edge for edge in edges if edge < word_line_rises[-1]]
    if not before:
        raise PlotError(f"{path}: no CLK edge before WL15's last rise")
    start = before[-1] - 1.0
    stop = before[-1] + 0.8 * (edges[1] - edges[0])
    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN + 1.6))
    for axis, name in zip(axes, names):
        shown = [(t, v) for t, v in zip(time, column(columns, name, path)) if start <= t <= stop]
        axis.plot([t for t, _ in shown], [v for _, v in shown], linewidth=1)
        label = re.sub(r"^v\((xmacro\.xcore\.)?(.*)\)$", r"\2", name).upper()
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.1 * supply, 1.1 * supply)
        axis.set_yticks([])
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"{bench}: read of the written word, {run.name}, {supply:.2f} V", fontsize=9)
    save(figure, target)


def sweep_points(values_csv, row):
    """(supply, temperature, t_access_ns) of row from a signoff sim values.csv."""
    points = []
    try:
        with open(values_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != row:
                    continue
                where = record.get("where", "")
                supply = re.search(r"\bvdd(?:_low)?=([0-9.]+)", where)
                temperature = re.search(r"\btemp=(-?[0-9.]+)", where)
                if not supply or not temperature:
                    raise PlotError(f"{values_csv}: row {row} names no supply or temperature: {where!r}")
                points.append((float(supply.group(1)), float(temperature.group(1)), float(record["value"])))
    except OSError as error:
        raise PlotError(f"{values_csv}: {error.strerror}")
    if not points:
        raise PlotError(f"{values_csv}: no row {row}")
    return points


def access_supply(sweep, target):
    """Read access against supply in both ranges, one curve a temperature."""
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN + 1.0, HEIGHT_IN))
    for axis, bench, row, limit in ((axes[0], "access_fast", "read_access_fast", 4.0),
                                    (axes[1], "access_low", "read_access_low", 20.0)):
        points = sweep_points(sweep / f"sram64x4.sim.{bench}/spec/values.csv", row)
        for temperature in sorted({t for _, t, _ in points}):
            curve = sorted((s, a) for s, t, a in points if t == temperature)
            axis.plot([s for s, _ in curve], [a for _, a in curve], marker="o", label=f"{temperature:.0f} C")
        axis.axhline(limit, color="red", linestyle="--", linewidth=1, label="limit")
        axis.set_xlabel("supply (V)")
        axis.set_ylabel("read access (ns)")
        axis.set_title(f"{bench}, tt", fontsize=9)
        axis.set_ylim(0, limit * 1.1)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--replot", action="store_true", help="plot the runs already in build/signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()
    try:
        if not options.replot:
            simulate()
        butterfly(SIMS, options.out / "hold_butterfly.png")
        write_ramp(SIMS, options.out / "write_ramp.png")
        access_wave(SIMS, "access_fast", "tt_temp_85_vdd_1.08", options.out / "access_fast_wave.png")
        access_wave(SIMS, "access_low", "tt_temp_0_vdd_low_0.85", options.out / "access_low_wave.png")
        access_supply(SIMS, options.out / "access_supply.png")
    except PlotError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

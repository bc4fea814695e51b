"""Run one bench with signoff sim and read the figures of its summary lines

make cycle and make crossings run benches outside CI through this module. A
summary line starts with the bench and the corner, and gives each figure as
name=value, or name=lowest..highest when the run swept a parameter.
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)"


def sim(config, bench, corner, settings, out, jobs=1, samples=None):
    """Run signoff sim from the project's root; returns its whole output.

    settings is a list of (name, value) pairs for --at, value a number or a
    comma-separated sweep.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    if samples is not None:
        command += ["--samples", str(samples)]
    for name, value in settings:
        command += ["--at", f"{name}={value}"]
    command += ["-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


def summaries(log, bench, corner):
    """The summary lines of one bench at one corner."""
    return [line for line in log.splitlines() if line.startswith(f"{bench} {corner}")]


def failed(line):
    """True when a summary line reports an error instead of figures."""
    return "Error" in line or "ngspice" in line


def figure(line, name):
    """The values of one figure in a summary line: one, or the lowest and highest of a sweep; None when missing."""
    found = re.search(rf"\b{re.escape(name)}={NUMBER}(?:\.\.{NUMBER})?", line)
    if not found:
        return None
    return [float(found.group(1))] + ([float(found.group(2))] if found.group(2) else [])

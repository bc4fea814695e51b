#!/usr/bin/env python3
"""Write margin from the files written by bench/wm.sp."""

import math
import os
import sys

from snm import CurveError, lobes, read_curve

RAMP = "wm_ramp.txt"
FORCE_Q = "wm_force_q.txt"
FORCE_QB = "wm_force_qb.txt"


def read_ramp(path):
    """Return the supply and the WLA level at the flip (negative for none) from the ramp record."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                name, equals, value = line.partition("=")
                try:
                    if not equals:
                        raise ValueError
                    values[name.strip()] = float(value)
                except ValueError:
                    raise CurveError(f"{path}:{number}: {line.strip()!r} is not 'name = number'")
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")

    # check the record before trusting it
    for name in ("supply", "wla_flip"):
        if name not in values:
            raise CurveError(f"{path}: no {name}")
        if not math.isfinite(values[name]):
            raise CurveError(f"{path}: {name} is not finite")
    supply, flip = values["supply"], values["wla_flip"]
    if supply <= 0:
        raise CurveError(f"{path}: supply {supply} V")
    if flip > supply:
        raise CurveError(f"{path}: flip at {flip} V, above the supply {supply} V")
    return supply, flip


def margin(folder):
    """Write margin in volts, negative when the cell keeps its 1 at full WLA."""
    supply, flip = read_ramp(os.path.join(folder, RAMP))
    force_q = read_curve(os.path.join(folder, FORCE_Q), "q")
    force_qb = read_curve(os.path.join(folder, FORCE_QB), "qb")
    if flip >= 0:
        return supply - flip

    # A cell that never flips scores minus the side of its surviving Q = 1 lobe,
    # so the figure passes through zero where the flip leaves the ramp.
    _, kept = lobes(force_q, force_qb)
    return -kept


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = margin(folder)
    except CurveError as error:
        print(f"wm.py: {error}", file=sys.stderr)
        return 1
    print(f"wm_mv = {1e3 * value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Static noise margin from the two transfer curves written by bench/snm.sp."""

import math
import os
import sys

FORCE_Q = "snm_force_q.txt"
FORCE_QB = "snm_force_qb.txt"
MIN_POINTS = 20


class CurveError(Exception):
    pass


def read_curve(path, forced):
    """Return (q, qb) pairs from a wrdata file, checking that `forced` rises."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    if not lines:
        raise CurveError(f"{path}: empty")

    # locate the columns by their header names
    header = [name.lower() for name in lines[0]]
    try:
        q_column = header.index("v(xc.q)")
        qb_column = header.index("v(xc.qb)")
    except ValueError:
        raise CurveError(f"{path}: header {' '.join(lines[0])!r} lacks v(xc.q) and v(xc.qb)")

    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: not finite")
        points.append((values[q_column], values[qb_column]))
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")

    # check that the forced node was the swept one
    index = 0 if forced == "q" else 1
    if any(b[index] <= a[index] for a, b in zip(points, points[1:])):
        raise CurveError(f"{path}: v(xc.{forced}) is not rising, so it was not the forced node")
    return points


def rotate(points):
    """Map (q, qb) to (u, v) on axes turned by 45 degrees, sorted by u."""
    root = math.sqrt(2.0)
    return sorted(((q - qb) / root, (q + qb) / root) for q, qb in points)


def interpolate(curve, u):
    """Piecewise-linear value of a sorted (u, v) curve at u."""
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    if u1 == u0:
        return max(v0, v1)
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(force_q, force_qb):
    """Sides of the largest squares in the lobes of states Q = 0 and Q = 1, in volts.

    The square of a lobe has two corners on its diagonal, one on each curve, so
    its side is the widest gap between the curves along q + qb at fixed q - qb,
    divided by the square root of 2. In the Q = 0 lobe the curve of the forced Q
    lies above the other one, in the Q = 1 lobe below it.
    """
    right = rotate(force_q)
    left = rotate(force_qb)
    start = max(right[0][0], left[0][0])
    stop = min(right[-1][0], left[-1][0])
    if stop <= start:
        raise CurveError("the two curves share no range of q - qb")

    # search the breakpoints only, where the widest gap of two piecewise-linear curves lies
    grid = sorted({start, stop} | {u for u, _ in right + left if start < u < stop})
    gaps = [interpolate(right, u) - interpolate(left, u) for u in grid]
    root = math.sqrt(2.0)
    return max(0.0, max(gaps)) / root, max(0.0, -min(gaps)) / root


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        force_q = read_curve(os.path.join(folder, FORCE_Q), "q")
        force_qb = read_curve(os.path.join(folder, FORCE_QB), "qb")
        low, high = lobes(force_q, force_qb)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"snm_q0_mv = {1e3 * low:.2f}")
    print(f"snm_q1_mv = {1e3 * high:.2f}")
    print(f"snm_mv = {1e3 * min(low, high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

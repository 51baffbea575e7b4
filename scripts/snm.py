#!/usr/bin/env python3
# ============================================================================
# snm.py  Static noise margin from two half-cell transfer curves
# ============================================================================
"""Print snm_mv, the largest square in the smaller lobe of a butterfly.

Each case is a pair of files CASE_left.txt and CASE_right.txt in $SIGNOFF_DIR
(or --dir), written by ngspice wrdata: the swept input and the output of one
half, one point a line. Without named cases every pair in the folder is read.
With several cases the smallest margin is printed.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 50
GRID_POINTS = 4001
TOUCH = 1e-5


class CurveError(Exception):
    pass


def read_curve(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: file not found")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}") from None

    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    curve = np.array(rows)
    if not np.all(np.isfinite(curve)):
        raise CurveError(f"{path}: non-finite value")

    # Sweep must run one way only
    steps = np.diff(curve[:, 0])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CurveError(f"{path}: sweep is not monotonic")
    if steps[0] < 0:
        curve = curve[::-1]
    return curve[:, 0], curve[:, 1]


def lobe_squares(left, right):
    """Largest squares of both lobes, in the units of the curves.

    left is (x, f(x)) of the half whose output is Q, right is (y, g(y)) of the
    half whose output is QB. In the plane (QB, Q) the first curve is
    (x, f(x)) and the second (g(y), y). A square in a lobe has its diagonal
    on a line x - y = c, so its side is the horizontal distance between the
    two curves along that line.
    """
    x_left, f_left = left
    y_right, g_right = right

    # Position along x - y = c, strictly monotonic for falling curves
    c_left = x_left - f_left
    c_right = g_right - y_right
    if np.any(np.diff(c_left) <= 0) or np.any(np.diff(c_right) >= 0):
        raise CurveError("transfer curve rises faster than the sweep; not an inverter")

    low = max(c_left[0], c_right[-1])
    high = min(c_left[-1], c_right[0])
    if high <= low:
        raise CurveError("the two curves share no range")
    c = np.linspace(low, high, GRID_POINTS)

    x_on_left = np.interp(c, c_left, x_left)
    y_on_right = np.interp(c, c_right[::-1], y_right[::-1])
    x_on_right = np.interp(y_on_right, y_right, g_right)
    gap = x_on_right - x_on_left

    # Crossings bound the lobes; the slivers outside the outer crossings are no lobe.
    # A stable point on a rail can sit a few uV outside the other sweep, so
    # curves closer than TOUCH of the supply span count as crossing.
    span = max(np.ptp(x_left), np.ptp(y_right))
    tolerance = TOUCH * span
    sign = np.where(np.abs(gap) <= tolerance, 0, np.sign(gap))
    crossings = list(np.flatnonzero(sign == 0))
    crossings += list(np.flatnonzero(sign[:-1] * sign[1:] < 0))
    if not crossings:
        raise CurveError("the two curves never cross")

    inside = gap[min(crossings):max(crossings) + 1]
    upper = max(0.0, float(np.max(inside)))
    lower = max(0.0, float(np.max(-inside)))
    return upper, lower


def snm(left, right):
    return min(lobe_squares(left, right))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    cases = args.cases or sorted(path.name[:-len("_left.txt")] for path in Path(args.dir).glob("*_left.txt"))
    try:
        if not cases:
            raise CurveError(f"{args.dir}: no *_left.txt curves found")
        margins = []
        for case in cases:
            left = read_curve(Path(args.dir, f"{case}_left.txt"))
            right = read_curve(Path(args.dir, f"{case}_right.txt"))
            margins.append(snm(left, right))
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {1000 * min(margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

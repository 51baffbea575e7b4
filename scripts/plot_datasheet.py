#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  Curves of the datasheet from simulation output
# ============================================================================
"""Write the datasheet's PNG plots.

butterflies: read and hold butterflies of one corner, from the wrdata curves
of the read_snm and hold_snm benches (nominal devices).
access: access time against supply at each corner, from the model's sweep
(scripts/model_records.py: corner, vdd_v, access_ns, read; one row a point).
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import snm  # noqa: E402

FIGURE_INCHES = (7.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Butterflies
# ----------------------------------------------------------------------------
def butterfly(axes, folder, case, title):
    left = snm.read_curve(Path(folder, f"{case}_left.txt"))
    right = snm.read_curve(Path(folder, f"{case}_right.txt"))
    margin = snm.snm(left, right)
    axes.plot(left[0], left[1], color="tab:blue", label="half with output Q")
    axes.plot(right[1], right[0], color="tab:red", label="half with output QB")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title(f"{title}, SNM {1000 * margin:.0f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.grid(True, linewidth=0.3)
    return margin


def plot_butterflies(args):
    figure, (read_axes, hold_axes) = plt.subplots(1, 2, figsize=FIGURE_INCHES)
    butterfly(read_axes, args.read, "read", f"read, {args.corner}, {args.read_vdd} V")
    hold_margins = {}
    for case in ("hold_vdd", "hold_vss"):
        left = snm.read_curve(Path(args.hold, f"{case}_left.txt"))
        right = snm.read_curve(Path(args.hold, f"{case}_right.txt"))
        hold_margins[case] = snm.snm(left, right)
    worst = min(hold_margins, key=hold_margins.get)
    bitlines = "VDD" if worst == "hold_vdd" else "VSS"
    butterfly(hold_axes, args.hold, worst, f"hold, {args.corner}, {args.hold_vdd} V, bitlines at {bitlines}")
    read_axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=DPI)
    print(f"plot_datasheet: wrote {args.out}")


# ----------------------------------------------------------------------------
# Access time against supply
# ----------------------------------------------------------------------------
def read_access(path):
    """{corner: [(vdd, access_ns)]} from the model's sweep; points where the read fails are left out."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    series = {}
    with path.open() as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = {"corner", "vdd_v", "access_ns", "read"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: columns {sorted(missing)} missing")
        for number, row in enumerate(reader, start=2):
            if row["read"] not in ("ok", "fails"):
                raise PlotError(f"{path}:{number}: read is {row['read']!r}, not ok or fails")
            if row["read"] == "fails":
                continue
            try:
                vdd, access = float(row["vdd_v"]), float(row["access_ns"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number") from None
            series.setdefault(row["corner"], []).append((vdd, access))
    if not series:
        raise PlotError(f"{path}: no points")
    return {corner: sorted(points) for corner, points in series.items()}


def plot_access(args):
    series = read_access(args.csv)
    figure, axes = plt.subplots(figsize=(FIGURE_INCHES[0] * 0.7, FIGURE_INCHES[1]))
    for corner, points in series.items():
        axes.plot([vdd for vdd, _ in points], [access for _, access in points], marker=".", label=corner)
    axes.axhline(args.limit, color="black", linestyle="--", linewidth=0.8, label=f"{args.limit:g} ns limit")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("read access from the model", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=DPI)
    print(f"plot_datasheet: wrote {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    butterflies = commands.add_parser("butterflies")
    butterflies.add_argument("--read", required=True)
    butterflies.add_argument("--hold", required=True)
    butterflies.add_argument("--corner", required=True)
    butterflies.add_argument("--read-vdd", default="0.9")
    butterflies.add_argument("--hold-vdd", default="0.7")
    butterflies.add_argument("--out", required=True)

    access = commands.add_parser("access")
    access.add_argument("--csv", required=True)
    access.add_argument("--limit", type=float, default=8.0)
    access.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "butterflies":
            plot_butterflies(args)
        else:
            plot_access(args)
    except (snm.CurveError, PlotError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

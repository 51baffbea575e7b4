#!/usr/bin/env python3
# ============================================================================
# pattern_check.py  Bit compare and timing of the macro pattern bench
# ============================================================================
"""Read the waveforms that benches/pattern.sp wrote and print its figures as name = value.

Usage: pattern_check.py [WAVEFORM] [--sequence pattern|supply]. WAVEFORM defaults to $SIGNOFF_DIR/pattern.txt.
"""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_table  # noqa: E402
import rawhide_pattern as seq  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.3
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2

# Devices whose thresholds mark precharge off and write driver on (tables/mos_lv.csv)
MOS_TABLE = Path(__file__).resolve().parents[1] / "tables" / "mos_lv.csv"
PRECHARGE_PMOS = ("pmos", 0.6, 0.2)
WRITE_ENABLE_NMOS = ("nmos", 1.0, 0.13)


SEQUENCES = {"pattern": seq.pattern_sequence, "supply": seq.supply_sequence, "sequences": seq.sequences_sequence}


class WaveformError(Exception):
    pass


def load(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, keyed by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable number ({error})") from None
    if not header or data.size == 0:
        raise WaveformError(f"{path}: empty waveform file")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    columns = dict(zip(names, data.T))
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    columns["time"] = columns.pop(names[0])
    return columns


def need(columns, name):
    if name not in columns:
        raise WaveformError(f"the waveform has no column {name}")
    return columns[name]


def crossing(time, wave, level, start, rising, stop=np.inf):
    """First time in [start, stop) at which wave crosses level in the given direction, or None."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        return None
    above = wave[inside] > level
    steps = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if not len(steps):
        return None
    first, second = inside[steps[0]], inside[steps[0] + 1]
    fraction = (level - wave[first]) / (wave[second] - wave[first])
    return float(time[first] + fraction * (time[second] - time[first]))


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def thresholds(process, temp, path=None):
    """(|Vtp| of a precharge PMOS, Vtn of a write driver enable NMOS) at the process and temperature."""
    path = Path(path or MOS_TABLE)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    found = {}
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    for row in csv.DictReader(lines):
        try:
            key = (row["device"], row["process"], float(row["temp_c"]), float(row["w_um"]), float(row["l_um"]))
            found[key] = abs(float(row["vth_v"]))
        except (KeyError, TypeError, ValueError):
            raise WaveformError(f"{path}: unreadable row {row}") from None
    values = []
    for device, width, length in (PRECHARGE_PMOS, WRITE_ENABLE_NMOS):
        key = (device, process, float(temp), width, length)
        if key not in found:
            raise WaveformError(f"{path}: no threshold of {device} {width}/{length} at {process}, {temp} C")
        values.append(found[key])
    return tuple(values)


def analyse(columns, cycles, vdd, controller_ns, vth=None):
    """Every figure of the bench from the waveforms and the cycle list. Times in seconds, figures in ns and mV.

    controller_ns is added to every access: the cosimulated controller has no clock-to-output delay. vth is
    (|Vtp|, Vtn) of thresholds(); without it the gap between precharge and write drive is not measured.
    """
    time = columns["time"]
    clock = need(columns, "clk")
    rows = seq.WORDS
    lines = {kind: [need(columns, f"xcore.{kind}{row}") for row in range(rows)] for kind in ("wl", "wwl")}
    precharge_n = need(columns, "xcore.pch_n")
    write_enable = need(columns, "xcore.wde") if vth is not None else None
    outputs = [need(columns, f"q{bit}") for bit in range(seq.BITS)]
    starts = seq.starts_ns(cycles)
    if time[-1] < starts[-1] * 1e-9 - SAMPLE_BEFORE_EDGE_NS * 1e-9:
        raise WaveformError(f"the waveform ends at {time[-1] * 1e9:.1f} ns, before the last check")

    # A sleep has no CLK rise; its window starts where the rise would be
    rises = []
    for index, start in enumerate(starts):
        nominal = start * 1e-9
        sleeping = index < len(cycles) and cycles[index].op == "sleep"
        edge = None if sleeping else crossing(time, clock, vdd / 2, nominal - 1e-9, True, nominal + 1e-9)
        if edge is None and index < len(cycles) and not sleeping:
            raise WaveformError(f"no CLK rise near {nominal * 1e9:.1f} ns")
        rises.append(edge if edge is not None else nominal)

    figures = {"bit_errors": 0, "bits_compared": 0}
    accesses, earliest, dips, peaks, gaps, drive_gaps, missing = [], [], [0.0], [0.0], [], [], 0
    held = None
    slept, after_sleep = False, None
    for index, cycle in enumerate(cycles):
        start, stop = rises[index], rises[index + 1]
        window = (time >= start) & (time < stop)
        slept = slept or cycle.op == "sleep"

        # Unselected word lines over the whole cycle
        for kind in ("wl", "wwl"):
            for row in range(rows):
                selected = cycle.op != "idle" and row == cycle.address and (kind == "wl" or cycle.op == "write")
                if not selected:
                    peaks.append(float(lines[kind][row][window].max()))

        # Far-end WWL low before precharge-on, every write
        if cycle.op == "write":
            wwl_low = crossing(time, lines["wwl"][cycle.address], 0.1 * vdd, start, False, stop)
            precharge_on = crossing(time, precharge_n, 0.9 * vdd, start, False, stop)
            if wwl_low is None or precharge_on is None:
                raise WaveformError(f"write at {start * 1e9:.1f} ns: WWL{cycle.address} or PCH_N never fell")
            gaps.append(precharge_on - wwl_low)

        # Precharge off before the write driver conducts, and back on only after it stops
        if cycle.op == "write" and write_enable is not None:
            precharge_off_level, drive_level = vdd - vth[0], vth[1]
            released = crossing(time, precharge_n, precharge_off_level, start, True, stop)
            driving = crossing(time, write_enable, drive_level, start, True, stop)
            stopped = crossing(time, write_enable, drive_level, start, False, stop)
            restored = crossing(time, precharge_n, precharge_off_level, start, False, stop)
            if None in (released, driving, stopped, restored):
                raise WaveformError(f"write at {start * 1e9:.1f} ns: PCH_N or WDE did not rise and fall")
            drive_gaps += [driving - released, restored - stopped]

        # Q compare just before the next edge; a read sets the expectation, an idle cycle re-checks it
        if cycle.op == "read" or cycle.op == "idle" and held is not None:
            expected = cycle.data if cycle.op == "read" else held
            sample = stop - SAMPLE_BEFORE_EDGE_NS * 1e-9
            last, first = start, stop
            for bit in range(seq.BITS):
                want = expected >> bit & 1
                level = value_at(time, outputs[bit], sample)
                right = level > HIGH_FRACTION * vdd if want else level < LOW_FRACTION * vdd
                figures["bits_compared"] += 1
                figures["bit_errors"] += not right
                if cycle.op != "read":
                    continue
                before = value_at(time, outputs[bit], start)
                if (before > vdd / 2) != bool(want):
                    edge = crossing(time, outputs[bit], vdd / 2, start, bool(want), stop)
                    if edge is None:
                        missing += 1
                    else:
                        last = max(last, edge)
                        first = min(first, edge)
                else:
                    rail = vdd if want else 0.0
                    dips.append(float(np.abs(outputs[bit][window] - rail).max()))
            if cycle.op == "read" and last > start:
                accesses.append(last - start)
                earliest.append(first - start)
                if slept and after_sleep is None:
                    after_sleep = last - start
            held = expected

    figures["unselected_peak_mv"] = max(peaks) * 1e3
    figures["unselected_peak_pct"] = max(peaks) / vdd * 100
    figures["kept_q_dip_mv"] = max(dips) * 1e3
    if gaps:
        figures["wwl_to_precharge_ns"] = min(gaps) * 1e9
    if drive_gaps:
        figures["write_precharge_gap_ns"] = min(drive_gaps) * 1e9
    if accesses and not missing:
        figures["clk_to_q_ns"] = max(accesses) * 1e9
        figures["access_ns"] = figures["clk_to_q_ns"] + controller_ns
        figures["clk_to_q_min_ns"] = min(earliest) * 1e9
    if after_sleep is not None and not missing:
        figures["first_read_after_retention_ns"] = after_sleep * 1e9 + controller_ns
    figures["missing_transitions"] = missing
    return figures


def add_point_arguments(parser):
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--process", default=None, help="default: $SIGNOFF_PROCESS")
    parser.add_argument("--temp", type=float, default=None, help="default: $SIGNOFF_TEMP")
    parser.add_argument("--controller-table", default=None, help="default: tables/controller_delay.csv")
    parser.add_argument("--mos-table", default=None, help="default: tables/mos_lv.csv")


def point(args):
    """Supply of the run and the controller's share of an access at its process, supply and temperature."""
    given = [("supply", "vdd", args.vdd, "SIGNOFF_VDD"), ("process", "process", args.process, "SIGNOFF_PROCESS"),
             ("temperature", "temp", args.temp, "SIGNOFF_TEMP")]
    values = {}
    for label, flag, value, variable in given:
        value = value if value is not None else os.environ.get(variable)
        if value is None or value == "":
            raise WaveformError(f"no {label} given (--{flag} or {variable})")
        values[flag] = value
    try:
        vdd, temp = float(values["vdd"]), float(values["temp"])
    except ValueError:
        raise WaveformError(f"supply {values['vdd']!r} or temperature {values['temp']!r} is not a number") from None
    try:
        return vdd, controller_table.reserve_ns(values["process"], vdd, temp, args.controller_table)
    except controller_table.TableError as error:
        raise WaveformError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?")
    parser.add_argument("--sequence", choices=SEQUENCES, default="pattern")
    add_point_arguments(parser)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    path = args.waveform or (folder and Path(folder, "pattern.txt"))
    try:
        if not path:
            raise WaveformError("no waveform given and SIGNOFF_DIR is not set")
        vdd, controller_ns = point(args)
        process = args.process if args.process is not None else os.environ["SIGNOFF_PROCESS"]
        temp = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
        vth = thresholds(process, temp, args.mos_table)
        cycles = SEQUENCES[args.sequence]()
        figures = analyse(load(path), cycles, vdd, controller_ns, vth)
    except WaveformError as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "access_ns" not in figures:
        print(f"pattern_check: access_ns not given, {figures['missing_transitions']} expected Q transitions never came",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

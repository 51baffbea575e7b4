#!/usr/bin/env python3
# ============================================================================
# march_check.py  Outcome and bit compare of the march bench
# ============================================================================
"""Read the waveforms that benches/march.sp wrote and print its figures as name = value.

Usage: march_check.py [WAVEFORM] [--vdd V]. WAVEFORM defaults to $SIGNOFF_DIR/march.txt, the supply to $SIGNOFF_VDD.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import march_sequence  # noqa: E402
import rawhide_pattern as seq  # noqa: E402
from pattern_check import WaveformError, crossing, load, need, value_at  # noqa: E402

SAMPLE_BEFORE_EDGE_NS = 0.3
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2
ADDRESS_BITS = 4


def level(wave, time, when, vdd, name):
    """Logic level of a node at a time; a level between the thresholds is an error."""
    value = value_at(time, wave, when)
    if value > HIGH_FRACTION * vdd:
        return 1
    if value < LOW_FRACTION * vdd:
        return 0
    raise WaveformError(f"{name} is at {value:.3f} V at {when * 1e9:.2f} ns, neither high nor low")


def rising_edges(time, wave, threshold):
    """Every rising crossing of threshold, interpolated."""
    above = wave > threshold
    steps = np.nonzero(above[1:] & ~above[:-1])[0]
    fraction = (threshold - wave[steps]) / (wave[steps + 1] - wave[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def analyse(columns, vdd, operations=None):
    """Figures of the run. operations defaults to the March C- list; edge k + 1 after the one that samples BIST_EN
    accepts operation k, and the read accepted at an edge is compared just before the next one."""
    operations = operations if operations is not None else march_sequence.operations()
    time = columns["time"]
    clock = need(columns, "clk")
    enable = need(columns, "bist_en")
    done = need(columns, "bist_done")
    fail = need(columns, "bist_fail")
    address = [need(columns, f"bist_addr{bit}") for bit in range(ADDRESS_BITS)]
    outputs = [need(columns, f"q{bit}") for bit in range(seq.BITS)]

    raised = crossing(time, enable, vdd / 2, time[0], True)
    if raised is None:
        raise WaveformError("BIST_EN never rises")
    rises = rising_edges(time, clock, vdd / 2)
    rises = rises[rises > raised]
    if not len(rises):
        raise WaveformError("no CLK rise samples BIST_EN")
    sampling = rises[0]

    # Q of each read just before the edge that compares it
    last_compare = max(index for index, operation in enumerate(operations) if operation[0] == "read") + 2
    if len(rises) <= last_compare:
        raise WaveformError(f"the waveform ends at {time[-1] * 1e9:.1f} ns, before the last read is compared")
    figures = {"bit_errors": 0, "bits_compared": 0}
    for index, (kind, _, word) in enumerate(operations):
        if kind != "read":
            continue
        sample = rises[index + 2] - SAMPLE_BEFORE_EDGE_NS * 1e-9
        for bit in range(seq.BITS):
            figures["bits_compared"] += 1
            figures["bit_errors"] += level(outputs[bit], time, sample, vdd, f"Q{bit}") != (word >> bit & 1)

    # Outcome at the end of the run
    end = time[-1]
    risen = crossing(time, done, vdd / 2, sampling, True)
    figures["done"] = int(risen is not None and level(done, time, end, vdd, "BIST_DONE") == 1)
    figures["fail"] = level(fail, time, end, vdd, "BIST_FAIL")
    figures["fail_addr"] = sum(level(address[bit], time, end, vdd, f"BIST_ADDR{bit}") << bit
                               for bit in range(ADDRESS_BITS))
    if figures["done"]:
        figures["done_cycle"] = int(np.count_nonzero(rises <= risen)) - 1
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    path = args.waveform or (folder and Path(folder, "march.txt"))
    try:
        if not path:
            raise WaveformError("no waveform given and SIGNOFF_DIR is not set")
        vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd is None or vdd == "":
            raise WaveformError("no supply given (--vdd or SIGNOFF_VDD)")
        try:
            vdd = float(vdd)
        except ValueError:
            raise WaveformError(f"supply {vdd!r} is not a number") from None
        figures = analyse(load(path), vdd)
    except WaveformError as error:
        print(f"march_check: {error}", file=sys.stderr)
        return 1
    for name in ("done", "fail", "fail_addr", "done_cycle", "bit_errors", "bits_compared"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    if not figures["done"]:
        print("march_check: BIST_DONE did not rise and stay high, so done_cycle is not given", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# rawhide_pattern.py  Cycle sequences and PWL stimulus of the macro benches
# ============================================================================
"""Write tests/cases/pattern_stimulus.sp, supply_stimulus.sp and sequences_stimulus.sp.

The stimulus files are generated from the sequences below; pattern_check.py reads the same sequences.
"""

import argparse
import random
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
PERIOD_NS = 25.0
FIRST_RISE_NS = 5.0
EDGE_NS = 0.1
INPUT_LEAD_NS = 7.5           # inputs settle this long before the rising edge
RESET_RELEASE_NS = 2.0
IDLE_AT_START = 3             # reset, then ready returns two cycles later
WORDS = 16
BITS = 16

# Retention: CLK stops low while VDD ramps to the retention supply and back
SLEEP_NS = 3000.0
SLEEP_SETTLE_NS = 250.0       # at the corner supply, before the ramp down and after the ramp up
SLEEP_RAMP_NS = 1000.0
RETENTION_V = 0.7

# Power-up state of the array. Left to the operating point, every cell sits at its metastable point
# (Q near 0.55 V, QB near 0.38 V at ss) and all 256 resolve together about 10 ns in, which stopped the
# sequences bench at ss with "timestep too small". A real array powers up by its mismatch into a random
# state; the benches start from one drawn with a fixed seed, so that a first write flips about half the cells.
# The macro benches simulate the array from its extracted layout, whose storage nets are named xrRcC_q and
# xrRcC_qb after the cell instances. signoff renames schematic probes only under a layout cell placed at the
# deck's top level, not under rawhide_core, so the lines name the extracted nets.
POWER_UP_SEED = 2026


@dataclass(frozen=True)
class Cycle:
    op: str                   # "write", "read", "idle" or "sleep"
    address: int = 0
    data: int = 0             # data written, or data expected on Q after a read
    ret: bool = False         # RET level, set up before the cycle's rising edge


def rise_ns(cycle):
    return FIRST_RISE_NS + PERIOD_NS * cycle


def starts_ns(cycles):
    """Start of each cycle and the end of the last. A cycle starts at its CLK rise; a sleep has no rise."""
    starts = [FIRST_RISE_NS]
    for cycle in cycles:
        starts.append(starts[-1] + (SLEEP_NS if cycle.op == "sleep" else PERIOD_NS))
    return starts


def checkerboard(address):
    return 0xAAAA if address % 2 == 0 else 0x5555


def address_in_data(address):
    return address | address << 4 | address << 8 | address << 12


def pattern_sequence():
    """Checkerboard, its inverse and address-in-data, each written then read, then an idle cycle."""
    cycles = [Cycle("idle")] * IDLE_AT_START
    for word in (checkerboard, lambda address: checkerboard(address) ^ 0xFFFF, address_in_data):
        cycles += [Cycle("write", address, word(address)) for address in range(WORDS)]
        cycles += [Cycle("read", address, word(address)) for address in range(WORDS)]
    cycles.append(Cycle("idle"))
    return cycles


def sequences_sequence():
    """Every word written, the opposite value read back at once, a write after a read of another row, then
    retention with VDD ramped down and back, and every word read."""
    memory = {address: address_in_data(address) for address in range(WORDS)}
    cycles = [Cycle("idle")] * IDLE_AT_START
    cycles += [Cycle("write", address, memory[address]) for address in range(WORDS)]

    # opposite value written, read in the next cycle
    for address in (5, 10):
        memory[address] ^= 0xFFFF
        cycles += [Cycle("write", address, memory[address]), Cycle("read", address, memory[address])]

    # write right after a read of another row
    memory[4] = checkerboard(4)
    cycles += [Cycle("read", 3, memory[3]), Cycle("write", 4, memory[4]), Cycle("read", 4, memory[4])]

    # RET through the two synchroniser flops, sleep, then the synchroniser and one precharge cycle
    cycles += [Cycle("idle", ret=True)] * 2 + [Cycle("sleep", ret=True)] + [Cycle("idle")] * 3
    cycles += [Cycle("read", address, memory[address]) for address in range(WORDS)]
    cycles.append(Cycle("idle"))
    return cycles


def supply_sequence():
    """Checkerboard write and read alternating on successive rows."""
    cycles = [Cycle("idle")] * IDLE_AT_START
    for address in range(6):
        cycles += [Cycle("write", address, checkerboard(address)), Cycle("read", address, checkerboard(address))]
    return cycles


# ----------------------------------------------------------------------------
# PWL stimulus
# ----------------------------------------------------------------------------
def levels(cycles):
    """Each input's logic level for each cycle."""
    names = ["RET", "RD", "WR"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
    table = {name: [] for name in names}
    for cycle in cycles:
        table["RET"].append(int(cycle.ret))
        table["RD"].append(int(cycle.op == "read"))
        table["WR"].append(int(cycle.op == "write"))
        for bit in range(4):
            table[f"A{bit}"].append(cycle.address >> bit & 1)
        for bit in range(BITS):
            table[f"D{bit}"].append(cycle.data >> bit & 1 if cycle.op == "write" else 0)
    return table


def pwl(values, starts):
    """Points of a PWL that holds each cycle's level from INPUT_LEAD_NS before its start."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = starts[cycle] - INPUT_LEAD_NS
            points += [(start, values[cycle - 1]), (start + EDGE_NS, values[cycle])]
    return " ".join(f"{time:.3f}n {'{vdd}' if level else 0}" for time, level in points)


def clock(cycles, starts):
    """CLK source: a pulse train, or a PWL that stays low through each sleep."""
    if not any(cycle.op == "sleep" for cycle in cycles):
        return (f"VCLK clk_source 0 pulse(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_NS}n {EDGE_NS}n "
                f"{PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)")
    points = [(0.0, 0)]
    for cycle, start in zip(cycles, starts):
        if cycle.op != "sleep":
            fall = start + PERIOD_NS / 2
            points += [(start, 0), (start + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return "VCLK clk_source 0 pwl(" + " ".join(f"{time:.3f}n {'{vdd}' if level else 0}" for time, level in points) + ")"


def supplies(cycles, starts):
    """Macro and controller supplies, ramped to RETENTION_V and back inside each sleep."""
    points = []
    for cycle, start in zip(cycles, starts):
        if cycle.op == "sleep":
            down = start + SLEEP_SETTLE_NS
            up = start + SLEEP_NS - SLEEP_SETTLE_NS - SLEEP_RAMP_NS
            points += [(down, "{vdd}"), (down + SLEEP_RAMP_NS, RETENTION_V), (up, RETENTION_V),
                       (up + SLEEP_RAMP_NS, "{vdd}")]
    if not points:
        return ["VDD  vdd  0 {vdd}", "VDDC vddc 0 {vdd}"]
    wave = "pwl(0 {vdd} " + " ".join(f"{time:.3f}n {level}" for time, level in points) + ")"
    return [f"VDD  vdd  0 {wave}", f"VDDC vddc 0 {wave}"]


def power_up_words():
    """Word held by each row at power-up, drawn with the fixed seed."""
    draw = random.Random(POWER_UP_SEED)
    return [draw.getrandbits(BITS) for _ in range(WORDS)]


def power_up_state():
    """.ic lines that start every cell of the array in its power-up state."""
    lines = ["", "* Power-up state of the array, a random word a row from a fixed seed"]
    for row, word in enumerate(power_up_words()):
        pairs = []
        for column in range(BITS):
            q, qb = ("{vdd}", "0") if word >> column & 1 else ("0", "{vdd}")
            cell = f"xcore.xarray.xr{row}c{column}"
            pairs.append(f"v({cell}_q)={q} v({cell}_qb)={qb}")
        lines.append(".ic " + pairs[0])
        lines += ["+ " + pair for pair in pairs[1:]]
    return lines


def stimulus(cycles, title):
    starts = starts_ns(cycles)
    lines = [f"* {title}", "* Generated by scripts/rawhide_pattern.py; edit the script, not this file.",
             f".param t_stop={starts[-1]:.3f}n", ""]
    lines += supplies(cycles, starts)
    lines.append(clock(cycles, starts))
    lines.append(f"VRST_N rst_n_source 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + EDGE_NS}n {{vdd}})")
    for name, values in levels(cycles).items():
        lines.append(f"V{name} {name.lower()}_source 0 pwl({pwl(values, starts)})")
    lines += power_up_state()
    return "\n".join(lines) + "\n"


# File, sequence and title of each stimulus that main writes
STIMULI = {
    "pattern_stimulus.sp": (pattern_sequence, "pattern test stimulus"),
    "supply_stimulus.sp": (supply_sequence, "supply current stimulus"),
    "sequences_stimulus.sp": (sequences_sequence, "sequences and retention stimulus"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tests/cases")
    args = parser.parse_args()
    for name, (cycles, title) in STIMULI.items():
        Path(args.out, name).write_text(stimulus(cycles(), title))


if __name__ == "__main__":
    main()

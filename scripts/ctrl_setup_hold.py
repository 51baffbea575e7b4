#!/usr/bin/env python3
# ============================================================================
# ctrl_setup_hold.py  Input setup and hold of the synthesized controller
# ============================================================================
"""Setup and hold of the controller's inputs against the CLK rise, gate netlist as kit-cell transistors."""

import argparse
import bisect
import os
import subprocess
import sys
from pathlib import Path

import ctrl_delay
from ctrl_delay import DelayError

PERIOD_NS = ctrl_delay.PERIOD_NS
FIRST_EDGE_NS = ctrl_delay.FIRST_EDGE_NS
RESET_RELEASE_NS = 2.5
FIRST_TRIAL_EDGE = 2
SAMPLE_NS = 10.0

BOUND_NS = 4.0
ROUNDS = 9
HIGH = 0.8
LOW = 0.2

# One trial a clock edge, in this order, so that the input toggles every cycle.
# A setup trial moves the input to its value at CLK + delta, a hold trial away
# from it, and either passes if that value is registered.
TRIALS = (("setup", 1), ("setup", 0), ("hold", 0), ("hold", 1))

# Each group is one copy of the controller. The held inputs keep the tested
# classes apart: with WR high every edge loads the address and data registers,
# and RD and RET are tested with no other access.
CLASSES = {"RD": ["rd"], "WR": ["wr"], "A[3:0]": [f"a[{bit}]" for bit in range(4)],
           "D[15:0]": [f"d[{bit}]" for bit in range(16)], "RET": ["ret"]}
GROUPS = {
    "data":      {"tested": ["A[3:0]", "D[15:0]"], "held": {"wr": 1}},
    "write":     {"tested": ["WR"], "held": {}},
    "read":      {"tested": ["RD"], "held": {}},
    "retention": {"tested": ["RET"], "held": {}},
}

FLOW_RESULT = "flow/results/ihp-sg13g2/rawhide_ctrl/base/1_2_yosys.v"


class SetupHoldError(Exception):
    pass


def node(group, pin):
    return f"{group}_{pin.replace('[', '').replace(']', '')}"


def observed(pin):
    """Output that shows the registered value of an input, whether it is inverted, and the edges it lags."""
    if pin.startswith("a["):
        return "a_q" + pin[1:], False, 0
    if pin.startswith("d["):
        return "d_q" + pin[1:], False, 0
    # accepted writes and reads raise their enables in the high phase; RET
    # reaches pch through a second flop, one edge later
    return {"wr": ("wde", False, 0), "rd": ("sne", False, 0), "ret": ("pch", True, 1)}[pin]


def edge_ns(slot):
    return FIRST_EDGE_NS + (FIRST_TRIAL_EDGE + slot) * PERIOD_NS


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def value_at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0 or index >= len(times):
        raise SetupHoldError(f"no sample at {time:.3f} ns")
    before, after = times[index - 1], times[index]
    fraction = (time - before) / (after - before)
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def registered(waves, vdd, group, pin, slots):
    """Registered value of one input at each trial edge: 1, 0, or None where the output is mid-rail."""
    output, inverted, lag = observed(pin)
    name = node(group, output)
    if name not in waves:
        raise SetupHoldError(f"waveform has no column {name}")
    found = []
    for slot in range(slots):
        level = value_at(waves["time"], waves[name], edge_ns(slot + lag) + SAMPLE_NS) / vdd
        value = 1 if level > HIGH else 0 if level < LOW else None
        found.append(None if value is None else value ^ inverted)
    return found


def measure_round(waveform, vdd, slots=len(TRIALS)):
    """Registered value of every tested pin at each trial edge of one round."""
    try:
        waves = ctrl_delay.read_waveform(waveform, stop_ns(slots))
    except DelayError as error:
        raise SetupHoldError(str(error)) from None
    return {pin: registered(waves, vdd, group, pin, slots)
            for group, spec in GROUPS.items() for name in spec["tested"] for pin in CLASSES[name]}


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
class Bracket:
    """Input edge times against CLK that passed and failed, in ns. Setup passes early, hold passes late."""

    def __init__(self, kind, bound):
        self.passing, self.failing = (-bound, bound) if kind == "setup" else (bound, -bound)
        self.seen_pass = self.seen_fail = False

    def middle(self):
        return (self.passing + self.failing) / 2

    def update(self, delta, ok):
        if ok:
            self.passing, self.seen_pass = delta, True
        else:
            self.failing, self.seen_fail = delta, True


def search(run_round, bound=BOUND_NS, rounds=ROUNDS):
    """Bisect every class and trial together. run_round maps {class: [delta a slot]} to
    {pin: [registered value a slot]}. A trial passes if every pin of the class registers the
    trial's value. Returns {(class, trial): Bracket}."""
    brackets = {(name, trial): Bracket(trial[0], bound) for name in CLASSES for trial in TRIALS}
    for _ in range(rounds):
        deltas = {name: [brackets[name, trial].middle() for trial in TRIALS] for name in CLASSES}
        values = run_round(deltas)
        for name, plan in deltas.items():
            for slot, (trial, delta) in enumerate(zip(TRIALS, plan)):
                got = []
                for pin in CLASSES[name]:
                    if pin not in values or len(values[pin]) != len(TRIALS):
                        raise SetupHoldError(f"{pin}: no registered value for every trial")
                    got.append(values[pin][slot])
                brackets[name, trial].update(delta, all(value == trial[1] for value in got))
    for (name, trial), bracket in brackets.items():
        if not (bracket.seen_pass and bracket.seen_fail):
            raise SetupHoldError(f"{name} {trial[0]} of {trial[1]}: boundary outside +-{bound:g} ns, "
                                 f"{'no trial passed' if not bracket.seen_pass else 'no trial failed'}")
    return brackets


def class_figures(brackets):
    """Setup and hold of each class in ns, the worse of its two values, with that value."""
    figures = {}
    for name in CLASSES:
        worst = {}
        for kind, sign in (("setup", -1), ("hold", 1)):
            # setup is the lead the input needs before CLK, hold the time it must stay after
            worst[kind] = max((sign * brackets[name, trial].passing, trial[1]) for trial in TRIALS if trial[0] == kind)
        figures[name] = worst
    return figures


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def stop_ns(slots):
    return edge_ns(slots) + SAMPLE_NS + 2.0


def edges(deltas):
    """PWL of an input that toggles once a slot, rising first, at the edge plus its delta."""
    points, level = ["0 0"], 0
    for slot, delta in enumerate(deltas):
        middle = edge_ns(slot) + delta
        points += [f"{middle - 0.05:.4f}n {{{level}*vdd}}", f"{middle + 0.05:.4f}n {{{1 - level}*vdd}}"]
        level = 1 - level
    return " ".join(points)


def deck(gates_file, header, kit_spice, waveform, deltas):
    lines = [
        "controller input setup and hold, gate netlist as kit cells",
        "* Generated by scripts/ctrl_setup_hold.py",
        f'.include "{header}"',
        f'.include "{kit_spice}"',
        f'.include "{gates_file}"',
        "* reltol 1e-3 as in the macro benches, half the run time of ctrl_delay's 1e-4",
        ".option method=gear reltol=1e-3 klu",
        "",
        "* supply and shared sources, each input through its own 50 ohm",
        "VDD   vdd          0 {vdd}",
        f"VCLK  clk_source   0 PULSE(0 {{vdd}} {FIRST_EDGE_NS - 0.05:g}n 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n)",
        f"VRST  rst_n_source 0 PWL(0 0 {RESET_RELEASE_NS - 0.05:g}n 0 {RESET_RELEASE_NS + 0.05:g}n {{vdd}})",
        "VLOW  low_source   0 0",
        "VHIGH high_source  0 {vdd}",
    ]
    saved = []
    for group, spec in GROUPS.items():
        lines += ["", f"* {group} group"]
        tested = {pin: name for name in spec["tested"] for pin in CLASSES[name]}
        for name in spec["tested"]:
            lines.append(f"V{group}_{name[0].lower()} {group}_{name[0].lower()}_source 0 PWL({edges(deltas[name])})")
        pins = []
        for pin in ctrl_delay.INPUTS:
            net = node(group, pin)
            pins.append(net)
            if pin in ("clk", "rst_n"):
                source = f"{pin}_source"
            elif pin in tested:
                source = f"{group}_{tested[pin][0].lower()}_source"
            else:
                source = "high_source" if spec["held"].get(pin) else "low_source"
            lines.append(f"R{net} {source} {net} 50")
        raw = [node(group, pin) + "_raw" for pin in ctrl_delay.OUTPUTS]
        lines.append(f"X{group} {' '.join(pins)} {' '.join(raw)} vdd 0 rawhide_ctrl_gates")
        for pin, inner in zip(ctrl_delay.OUTPUTS, raw):
            outer = node(group, pin)
            lines.append(f"XBUF{outer} {outer} {inner} vdd 0 sg13g2_buf_2")
            lines.append(f"C{outer} {outer} 0 10f")
        saved += [node(group, observed(pin)[0]) for pin in tested]
    lines += [
        "",
        f".tran 0.5n {stop_ns(len(TRIALS)):g}n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {waveform} " + " ".join(f"v({name})" for name in saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def synthesize(work, root):
    """The flow's own Yosys step, as scripts/ctrl_delay.sh runs it."""
    environment = dict(os.environ, RAWHIDE_ROOT=str(root))
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise SetupHoldError("FLOW_HOME is not set")
    with open(work / "synth.log", "w") as log:
        done = subprocess.run(["make", "-C", flow, f"DESIGN_CONFIG={root}/flow/rawhide_ctrl/config.mk",
                               f"WORK_HOME={work}/flow", "NUM_CORES=1", "synth"],
                              stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise SetupHoldError(f"synthesis failed, see {work / 'synth.log'}")
    return work / FLOW_RESULT


def simulator(work, vdd):
    """A run_round for search() that simulates each round in work."""
    kit_spice = Path(os.environ["PDK_ROOT"], ctrl_delay.KIT_SPICE)
    header = os.environ["SIGNOFF_HEADER"]
    count = [0]

    def run_round(deltas):
        count[0] += 1
        waveform = work / f"round{count[0]}.txt"
        waveform.unlink(missing_ok=True)
        deck_path = work / f"round{count[0]}.sp"
        deck_path.write_text(deck(work / "ctrl_gates.sp", header, kit_spice, waveform, deltas))
        try:
            ctrl_delay.simulate(deck_path, work / f"round{count[0]}.log")
        except DelayError as error:
            raise SetupHoldError(str(error)) from None
        return measure_round(waveform, vdd)

    return run_round


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="gate netlist; default: synthesize into the work folder")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--waveform", help="print the registered values of one round in this wrdata file")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        if args.waveform:
            for pin, values in measure_round(Path(args.waveform), vdd).items():
                print(f"{pin} {' '.join('x' if value is None else str(value) for value in values)}")
            return 0
        if not args.work:
            raise SetupHoldError("give --work (or $SIGNOFF_DIR)")
        work = Path(args.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        root = Path(__file__).resolve().parents[1]
        netlist = Path(args.netlist) if args.netlist else synthesize(work, root)
        kit_spice = Path(os.environ["PDK_ROOT"], ctrl_delay.KIT_SPICE)
        gates, count = ctrl_delay.netlist_to_spice(netlist.read_text(), ctrl_delay.kit_ports(kit_spice.read_text()))
        (work / "ctrl_gates.sp").write_text(f"* Generated by scripts/ctrl_setup_hold.py from {netlist}\n" + gates)
        print(f"controller cells: {count}")
        brackets = search(simulator(work, vdd))
    except (SetupHoldError, DelayError, KeyError, ValueError, OSError) as error:
        print(f"ctrl_setup_hold: {error}", file=sys.stderr)
        return 1

    figures = class_figures(brackets)
    for name, worst in figures.items():
        label = name.split("[")[0].lower()
        for kind in ("setup", "hold"):
            time, value = worst[kind]
            print(f"{label}_{kind}_ns = {time:.4f}")
            print(f"{label} {kind} set by registering {value}")
    print(f"setup_ns = {max(worst['setup'][0] for worst in figures.values()):.4f}")
    print(f"hold_ns = {max(worst['hold'][0] for worst in figures.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# characterize.py  Stage delays and failure supplies for the model
# ============================================================================
"""Characterize the blocks at the signoff corner and write the parameter file of model/rawhide_model.sv.

Run as a signoff command bench (SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the other
SIGNOFF_ variables set), or by hand with --dir, --header, --netlist and --corner.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import controller_table  # noqa: E402
import pattern_check as check  # noqa: E402
import rawhide_pattern as seq  # noqa: E402
import snm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
STAGES = ("enable", "decode", "split", "sense", "latch")
FIT_SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.32)
REFERENCE_V = 1.2
CONTROLLER_RESERVE_NS = controller_table.CONTROLLER_RESERVE_NS
JOBS = 2

# Process and temperature at which the controller table holds three supplies
CONTROLLER_LAW = ("tt", 27.0)

# Read path run
READ_ROW = 10
READ_WORD = 0xA5C3
READ_EDGE_NS = 5.0
READ_WINDOW_NS = 6.0
CLOCK_RISES_NS = (2.0, 3.0, READ_EDGE_NS)
CLOCK_HIGH_NS = 0.5
RESET_RELEASE_NS = 0.5
EDGE_NS = 0.1

# Butterflies swept in supply. A lobe under the floor counts as a lost eye, so numerical noise of a few
# microvolts on a closed butterfly is not read as a margin.
SNM_SUPPLIES = tuple(round(0.05 + 0.01 * step, 3) for step in range(76))
SNM_POINTS = 900
EYE_FLOOR_MV = 1.0

# Limits of the alpha-power fit
ALPHA_RANGE = (0.5, 3.0)
VT_RANGE = (0.0, 0.8)
FIT_TOLERANCE_PCT = 5.0

RULE = "# " + "=" * 76
ERROR_PATTERN = re.compile(r"timestep too small|aborted|^\s*error", re.IGNORECASE | re.MULTILINE)


class CharacterizeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stage delays from the read path waveforms
# ----------------------------------------------------------------------------
def stage_delays(columns, vdd, word=READ_WORD, row=READ_ROW, start_s=READ_EDGE_NS * 1e-9):
    """Stage delays in seconds of the slowest bit of one read, and that bit.

    The stages run CLK to WLE, WLE to the selected WL, WL to SAE, SAE to the first sense amplifier output
    below VDD/2, and from there to Q, each at VDD/2. Every Q must reach the bit of word; the bit whose Q
    arrives last is the one timed, so the stages add up to CLK to Q of the read.
    """
    try:
        return _stage_delays(columns, vdd, word, row, start_s)
    except check.WaveformError as error:
        raise CharacterizeError(str(error)) from None


def _stage_delays(columns, vdd, word, row, start_s):
    time = check.need(columns, "time")
    half = vdd / 2
    window = start_s - 1e-9

    def edge(name, rising, after):
        found = check.crossing(time, check.need(columns, name), half, after, rising)
        if found is None:
            raise CharacterizeError(f"{name} never {'rose' if rising else 'fell'} through VDD/2 after "
                                    f"{after * 1e9:.3f} ns")
        return found

    clock = edge("clk", True, window)
    enable = edge("wle", True, clock)
    word_line = edge(f"wl{row}", True, enable)
    sense_enable = edge("sae", True, word_line)

    slowest = None
    for bit in range(seq.BITS):
        want = word >> bit & 1
        outputs = [check.crossing(time, check.need(columns, f"{name}{bit}"), half, sense_enable, False)
                   for name in ("outp", "outn")]
        outputs = [found for found in outputs if found is not None]
        if not outputs:
            raise CharacterizeError(f"neither sense amplifier output of bit {bit} fell after SAE")
        decided = min(outputs)
        output = check.need(columns, f"q{bit}")
        arrived = check.crossing(time, output, half, decided, bool(want))
        if arrived is None or (output[-1] > half) != bool(want):
            raise CharacterizeError(f"Q{bit} did not settle to {want} after the read")
        if slowest is None or arrived > slowest[2]:
            slowest = (bit, decided, arrived)

    bit, decided, arrived = slowest
    delays = dict(zip(STAGES, (enable - clock, word_line - enable, sense_enable - word_line, decided - sense_enable,
                               arrived - decided)))
    for stage, delay in delays.items():
        if delay <= 0:
            raise CharacterizeError(f"stage {stage} has a delay of {delay * 1e9:.3f} ns; edges out of order")
    return delays, bit


# ----------------------------------------------------------------------------
# Alpha-power fit
# ----------------------------------------------------------------------------
def alpha_power(vdd, delay_ref, vt, alpha, vref=REFERENCE_V):
    """Stage delay at vdd, scaled from its delay at vref by V / (V - Vt)^alpha."""
    vdd = np.asarray(vdd, dtype=float)
    return delay_ref * (vdd / (vdd - vt) ** alpha) / (vref / (vref - vt) ** alpha)


def fit_alpha_power(supplies, delays, vref=REFERENCE_V):
    """Delay at vref, Vt and alpha of one stage, and the largest relative residual in percent."""
    supplies = np.asarray(supplies, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if supplies.shape != delays.shape or supplies.ndim != 1:
        raise CharacterizeError("supplies and delays differ in length")
    if len(supplies) < 3:
        raise CharacterizeError(f"{len(supplies)} supplies, at least 3 needed for three parameters")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(delays))):
        raise CharacterizeError("non-finite supply or delay")
    if np.any(delays <= 0) or np.any(supplies <= 0):
        raise CharacterizeError("delays and supplies must be positive")
    if len(set(supplies.tolist())) < 3:
        raise CharacterizeError("at least three different supplies are needed")

    vt_high = min(VT_RANGE[1], 0.9 * supplies.min())
    start_ref = float(np.interp(vref, *zip(*sorted(zip(supplies, delays)))))

    def residual(parameters):
        delay_ref, vt, alpha = parameters
        return alpha_power(supplies, delay_ref, vt, alpha, vref) / delays - 1

    best = None
    for vt_start in (0.2, 0.4, 0.6):
        vt_start = min(vt_start, 0.9 * vt_high)
        result = least_squares(residual, [start_ref, vt_start, 1.3],
                               bounds=([start_ref * 0.2, VT_RANGE[0], ALPHA_RANGE[0]],
                                       [start_ref * 5.0, vt_high, ALPHA_RANGE[1]]))
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise CharacterizeError(f"alpha-power fit failed: {best.message}")
    delay_ref, vt, alpha = (float(value) for value in best.x)
    worst_pct = float(np.max(np.abs(residual(best.x)))) * 100
    return delay_ref, vt, alpha, worst_pct


# ----------------------------------------------------------------------------
# Failure supply from a margin swept in supply
# ----------------------------------------------------------------------------
def failure_supply(supplies, margins_mv, floor_mv=EYE_FLOOR_MV):
    """Supply below which the eye is lost: above it every margin exceeds floor_mv.

    The highest supply whose margin is at or under the floor and the next supply above it bracket the
    boundary, which is interpolated linearly between them.
    """
    pairs = sorted(zip((float(v) for v in supplies), (float(m) for m in margins_mv)))
    if len(pairs) < 2:
        raise CharacterizeError("at least two supplies are needed")
    if any(not (math.isfinite(v) and math.isfinite(m)) for v, m in pairs):
        raise CharacterizeError("non-finite supply or margin")
    if len({v for v, _ in pairs}) != len(pairs):
        raise CharacterizeError("a supply appears twice")
    failing = [index for index, (_, margin) in enumerate(pairs) if margin <= floor_mv]
    if not failing:
        raise CharacterizeError(f"the eye is open at every supply down to {pairs[0][0]} V")
    last = failing[-1]
    if last == len(pairs) - 1:
        raise CharacterizeError(f"the eye is lost at every supply up to {pairs[-1][0]} V")
    (low_v, low_m), (high_v, high_m) = pairs[last], pairs[last + 1]
    return low_v + (floor_mv - low_m) / (high_m - low_m) * (high_v - low_v)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def inline(path, root):
    """A bench file's text with $ROOT replaced, ready to paste into a deck."""
    return Path(path).read_text().replace("$ROOT", str(root))


def read_path_deck(vdd, header, netlist, root=ROOT):
    """One read of READ_ROW through the controller and the blocks, wired here and not by rawhide_core."""
    words = seq.power_up_words()
    words[READ_ROW] = READ_WORD
    lines = [f"read path at {vdd:.3f} V", f".include {header}", f".param vdd={vdd}", f".include {netlist}",
             inline(root / "benches/common/controller.sp", root), ".options method=gear klu", ""]

    # Supplies and pins
    rises = [point for rise in CLOCK_RISES_NS for point in
             (f"{rise}n 0", f"{rise + EDGE_NS}n {{vdd}}", f"{rise + CLOCK_HIGH_NS}n {{vdd}}",
              f"{rise + CLOCK_HIGH_NS + EDGE_NS}n 0")]
    rises = rises[:-2]
    lines += ["* Supplies and pins, 50 ohm sources with 100 ps edges",
              "VDD  vdd  0 {vdd}", "VDDC vddc 0 {vdd}",
              "VCLK clk_source 0 pwl(0 0 " + " ".join(rises) + ")",
              f"VRST_N rst_n_source 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + EDGE_NS}n {{vdd}})",
              "VRET ret_source 0 0", "VRD rd_source 0 {vdd}", "VWR wr_source 0 0"]
    for bit in range(4):
        lines.append(f"VA{bit} a{bit}_source 0 {'{vdd}' if READ_ROW >> bit & 1 else 0}")
    for bit in range(seq.BITS):
        lines.append(f"VD{bit} d{bit}_source 0 0")
    for pin in ["clk", "rst_n", "ret", "rd", "wr"] + bus("a", 4) + bus("d", seq.BITS):
        lines.append(f"R{pin.upper()} {pin}_source {pin} 50")

    # Controller and blocks
    lines += ["", "* Controller, outputs through kit buffers",
              " ".join(["XCTRL clk rst_n ret rd wr", *bus("a", 4), *bus("d", seq.BITS), "pch wle wwle wde sne",
                        *bus("qa", 4), *bus("qd", seq.BITS), "vddc 0 controller"])]
    lines += ["", "* Array, decoder, timer and drivers",
              " ".join(["XARRAY", *bus("bl", seq.BITS), *bus("br", seq.BITS), *bus("wl", seq.WORDS),
                        *bus("wwl", seq.WORDS), "rwwl pch_n vdd 0 sram_array"]),
              " ".join(["XDEC", *bus("qa", 4), "wle wwle", *bus("wl", seq.WORDS), *bus("wwl", seq.WORDS),
                        "vdd 0 row_decoder"]),
              "XTIMER wle sne rwwl sae rwl_low vdd 0 sense_timer",
              "XPCH pch rwl_low pch_n vdd 0 pch_driver",
              "XWDE wde rwl_low wde_core wde_n vdd 0 wde_driver"]
    lines += ["", "* Columns and Q loads, one standard-cell input each"]
    for bit in range(seq.BITS):
        lines += [f"XWD{bit} qd{bit} wde_core wde_n bl{bit} br{bit} vdd 0 write_driver",
                  f"XSA{bit} bl{bit} br{bit} sae outp{bit} outn{bit} vdd 0 sense_amp",
                  f"XSR{bit} outn{bit} outp{bit} q{bit} vdd 0 sr_latch",
                  f"XLOAD{bit} qload{bit} q{bit} vdd 0 sg13g2_buf_2"]
    lines += ["", "* Wire loads of the column-wide enables, Metal2 estimate"]
    enable_ff = 0.1 * 3.5 * seq.BITS
    for net in ("sae", "wde_core", "wde_n"):
        lines.append(f"CW_{net} {net} 0 {enable_ff:.1f}f")

    # Power-up state: the array from the fixed seed, the read row set, every latch holding the complement
    lines += ["", "* Power-up state"]
    for row, word in enumerate(words):
        for column in range(seq.BITS):
            q, qb = ("{vdd}", "0") if word >> column & 1 else ("0", "{vdd}")
            lines.append(f".ic v(xarray.xr{row}c{column}_q)={q} v(xarray.xr{row}c{column}_qb)={qb}")
    for bit in range(seq.BITS):
        state, stateb = ("0", "{vdd}") if READ_WORD >> bit & 1 else ("{vdd}", "0")
        lines.append(f".ic v(xsr{bit}.state)={state} v(xsr{bit}.stateb)={stateb}")

    stop = READ_EDGE_NS + READ_WINDOW_NS
    saved = ["clk", "wle", f"wl{READ_ROW}", "sae"] + bus("outp", 16) + bus("outn", 16) + bus("q", 16)
    lines += ["", ".save " + " ".join(f"v({name})" for name in saved), "",
              "* The run starts from the .ic state (uic). The operating point of the whole array needs gmin",
              "* stepping and cost as much as the read itself, for the same stage delays to 1 ps.",
              f".tran 0.1n {stop}n uic", "", ".control", "set num_threads=1", "run", "rusage totiter",
              "set wr_vecnames", "set wr_singlescale", "wrdata read_path.txt " + " ".join(f"v({name})" for name in saved),
              ".endc", ".end", ""]
    return "\n".join(lines)


def butterfly_deck(kind, header, netlist, supplies=SNM_SUPPLIES):
    """Read or hold butterflies of two opened halves, nominal devices, one DC sweep a supply."""
    if kind not in ("read", "hold"):
        raise CharacterizeError(f"unknown butterfly {kind}")
    word_line, bias = ("VDD", "VDD") if kind == "read" else ("VSS", "BIAS")
    lines = [f"{kind} butterflies swept in supply", f".include {header}", f".include {netlist}", "",
             "XL BL IN_L OUT_L WL WWL VDD VSS st2_half", "XR BR IN_R OUT_R WL WWL VDD VSS st2_half",
             "VDD  VDD  0 {vdd}", "VSS  VSS  0 0", "VBL  BIAS 0 {vdd}",
             f"RBL  BL   {bias} {100 if kind == 'read' else '1k'}", f"RBR  BR   {bias} {100 if kind == 'read' else '1k'}",
             f"RWL  WL   {word_line} 1k", "RWWL WWL  VSS 1k",
             "VIN  IN   VSS 0", "RINL IN   IN_L 1k", "RINR IN   IN_R 1k", ".save v(out_l) v(out_r)", "",
             ".control", "set num_threads=1"]
    # The sweep stops a tenth of a step past the supply, so rounding never drops the last point
    levels = ("vdd",) if kind == "read" else ("vdd", "vss")
    for supply in supplies:
        for level in levels:
            tag = f"{kind}_{level}_{supply:.3f}".replace(".", "p")
            lines += [f"alter vdd dc={supply}", f"alter vbl dc={supply if level == 'vdd' else 0}",
                      f"dc vin 0 {supply * (1 + 0.1 / SNM_POINTS):.12g} {supply / SNM_POINTS:.12g}",
                      f"wrdata {tag}_left.txt v(out_l)", f"wrdata {tag}_right.txt v(out_r)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_ngspice(deck, folder):
    """Write and run one deck in its own folder; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0 or ERROR_PATTERN.search(text):
        found = ERROR_PATTERN.search(text)
        raise CharacterizeError(f"{path}: ngspice failed (exit {code}"
                                f"{', ' + found.group(0) if found else ''}); see {folder / 'run.log'}")
    return folder


def butterfly_margins(folder, kind, supplies=SNM_SUPPLIES):
    """Nominal SNM in mV at each supply, the worse bitline level for hold."""
    margins = []
    levels = ("vdd",) if kind == "read" else ("vdd", "vss")
    for supply in supplies:
        worst = None
        for level in levels:
            tag = f"{kind}_{level}_{supply:.3f}".replace(".", "p")
            try:
                left = snm.read_curve(Path(folder, f"{tag}_left.txt"))
                right = snm.read_curve(Path(folder, f"{tag}_right.txt"))
                margin = snm.snm(left, right) * 1e3
            except snm.CurveError as error:
                raise CharacterizeError(f"{kind} butterfly at {supply} V: {error}") from None
            worst = margin if worst is None else min(worst, margin)
        margins.append(worst)
    return margins


def fit_supplies(corner_vdd, supplies=FIT_SUPPLIES):
    return sorted(set(supplies) | {round(corner_vdd, 3)})


def run_decks(folder, header, netlist, supplies, jobs=JOBS):
    """Every simulation of the characterization, at most jobs at a time, each in its own folder."""
    tasks = {f"read_{supply:.3f}": read_path_deck(supply, header, netlist) for supply in supplies}
    tasks["read_butterflies"] = butterfly_deck("read", header, netlist)
    tasks["hold_butterflies"] = butterfly_deck("hold", header, netlist)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(run_ngspice, deck, Path(folder, name)) for name, deck in tasks.items()}
        failures = []
        for run in runs.values():
            try:
                run.result()
            except CharacterizeError as error:
                failures.append(str(error))
    if failures:
        raise CharacterizeError("; ".join(failures))


def analyse(folder, supplies, controller):
    """Parameters of the model from the runs in folder, with the stage delays and fit residuals behind them.

    controller is (read start in ns, supply, Vt, alpha) from controller_point: the controller's read start at
    the corner, which the ctrl_delay bench measures on the synthesized netlist and tables/controller_delay.csv
    holds, and its law in supply.
    """
    folder = Path(folder)
    measured = {}
    for supply in supplies:
        try:
            columns = check.load(folder / f"read_{supply:.3f}" / "read_path.txt")
        except check.WaveformError as error:
            raise CharacterizeError(str(error)) from None
        measured[supply] = stage_delays(columns, supply)

    parameters = {"reference_v": REFERENCE_V, "controller_reserve_ns": CONTROLLER_RESERVE_NS,
                  "controller_ns": controller[0], "controller_v": controller[1],
                  "controller_vt": controller[2], "controller_alpha": controller[3]}
    fits = {}
    for stage in STAGES:
        delay_ref, vt, alpha, worst_pct = fit_alpha_power(supplies, [measured[v][0][stage] * 1e9 for v in supplies])
        if worst_pct > FIT_TOLERANCE_PCT:
            raise CharacterizeError(f"stage {stage}: alpha-power fit off by {worst_pct:.1f} % at one supply, "
                                    f"over {FIT_TOLERANCE_PCT} %")
        parameters[f"{stage}_ns"] = delay_ref
        parameters[f"{stage}_vt"] = vt
        parameters[f"{stage}_alpha"] = alpha
        fits[stage] = worst_pct

    read_margins = butterfly_margins(folder / "read_butterflies", "read")
    hold_margins = butterfly_margins(folder / "hold_butterflies", "hold")
    parameters["read_fail_v"] = failure_supply(SNM_SUPPLIES, read_margins)
    parameters["hold_fail_v"] = failure_supply(SNM_SUPPLIES, hold_margins)
    return parameters, measured, fits


def controller_point(process, vdd, temp, table=None):
    """(read start, supply, Vt, alpha) of the controller at the corner, from tables/controller_delay.csv.

    The read start is the corner's own. Its law in supply is fitted to the table's points at the process and
    temperature of CONTROLLER_LAW, the only ones measured at three supplies, and is taken for every corner.
    """
    entries = controller_table.read_table(table)
    process_law, temp_law = CONTROLLER_LAW
    points = sorted((vdd_point, delay) for (process_point, vdd_point, temp_point), delay in entries.items()
                    if process_point == process_law and temp_point == temp_law)
    if len(points) < 3:
        raise CharacterizeError(f"the controller table has {len(points)} supplies at {process_law}, {temp_law} C; "
                                "3 are needed for its law in supply")
    supplies, delays = zip(*points)
    _, vt, alpha, worst_pct = fit_alpha_power(supplies, delays)
    if worst_pct > FIT_TOLERANCE_PCT:
        raise CharacterizeError(f"controller: alpha-power fit off by {worst_pct:.1f} %")
    return controller_table.read_start_ns(process, vdd, temp, table, entries), float(vdd), vt, alpha


def model_access_ns(parameters, vdd):
    """Access time that the model computes, for the figures printed here."""
    controller = float(alpha_power(vdd, parameters["controller_ns"], parameters["controller_vt"],
                                   parameters["controller_alpha"], parameters["controller_v"]))
    total = max(parameters["controller_reserve_ns"], controller)
    for stage in STAGES:
        total += float(alpha_power(vdd, parameters[f"{stage}_ns"], parameters[f"{stage}_vt"],
                                   parameters[f"{stage}_alpha"], parameters["reference_v"]))
    return total


def write_parameters(path, parameters, corner, process, temp, measured):
    lines = [f"# Generated by scripts/characterize.py at corner {corner}; run it again, do not edit.",
             RULE, "# Parameters of model/rawhide_model.sv", RULE,
             f"# Process {process}, {temp} C. Stage delays were measured on the read path at "
             + ", ".join(f"{supply:g}" for supply in measured) + " V.",
             "# Each stage scales as t(V) = t_ref * [V / (V - vt)^alpha] / [Vref / (Vref - vt)^alpha].", ""]
    width = max(len(name) for name in parameters)
    for name, value in parameters.items():
        lines.append(f"{name:<{width}}  {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="parameter file (default: $SIGNOFF_DIR/rawhide.params)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    try:
        for name in ("dir", "header", "netlist", "corner"):
            if not getattr(args, name):
                raise CharacterizeError(f"no {name} given and its SIGNOFF_ variable is not set")
        for variable in ("SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
            if variable not in os.environ:
                raise CharacterizeError(f"{variable} is not set")
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(args.dir, "characterize")
        supplies = fit_supplies(corner_vdd)
        run_decks(folder, Path(args.header).resolve(), Path(args.netlist).resolve(), supplies, args.jobs)
        controller = controller_point(os.environ["SIGNOFF_PROCESS"], corner_vdd, os.environ["SIGNOFF_TEMP"])
        parameters, measured, fits = analyse(folder, supplies, controller)
        out = Path(args.out) if args.out else Path(args.dir, "rawhide.params")
        write_parameters(out, parameters, args.corner, os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_TEMP"],
                         {supply: delays for supply, (delays, _) in measured.items()})
    except (CharacterizeError, controller_table.TableError, ValueError, OSError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    delays, bit = measured[min(measured, key=lambda supply: abs(supply - corner_vdd))]
    clk_to_q = sum(delays.values()) * 1e9
    for stage in STAGES:
        print(f"{stage}_ns = {delays[stage] * 1e9:.6g}")
    print(f"block_clk_to_q_ns = {clk_to_q:.6g}")
    print(f"block_access_ns = {clk_to_q + controller_table.share_ns(controller[0]):.6g}")
    print(f"model_access_ns = {model_access_ns(parameters, corner_vdd):.6g}")
    print(f"fit_error_pct = {max(fits.values()):.6g}")
    print(f"read_fail_v = {parameters['read_fail_v']:.6g}")
    print(f"hold_fail_v = {parameters['hold_fail_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

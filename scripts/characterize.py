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
import resource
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

# Input of the WLE buffer, driven by the controller's output bridge. The enable stage is timed from it, so
# the bridge's fixed delay and 100 ps edge are kept out of the enable fit and carried as bridge_ns.
ENABLE_INPUT = "xctrl.wle_b"

# Mismatch samples of the bitcell benches. Each is drawn as signoff draws sample N of a row: the corner's
# mismatch sections of the model libraries and the random seed N, set before the deck is parsed again.
SAMPLE_SEEDS = tuple(range(1, 101))
SIGMAS = 4.0
MARGIN_BENCHES = {"read": "benches/read_snm.sp", "hold": "benches/hold_snm.sp", "write": "benches/write_margin.sp"}
MARGIN_CELLS = {"read": ("st2_half",), "hold": ("st2_half",), "write": ("st2_half", "st2_cell")}
MARGIN_ROW_V = {"read": 0.9}
WRITE_STOP_S = 2040e-9
WRITE_BR_START_S = 1035e-9

# Boundary search: the first seeds on a coarse grid place it, then every seed at three supplies around it,
# moved a step at a time until they bracket it. A write margin that passes at the bottom of the grid is
# checked there with every seed, and the hold boundary then bounds the write (see analyse).
COARSE_SEEDS = 10
COARSE_SUPPLIES = {kind: tuple(round(0.08 + 0.04 * step, 3) for step in range(steps))
                   for kind, steps in (("read", 11), ("hold", 11), ("write", 17))}
FINE_STEP_V = 0.02
FINE_ROUNDS = 3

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
    """Delays in seconds of the slowest bit of one read, and that bit.

    The bridge runs from CLK to the WLE buffer's input, and the stages from there to WLE, WLE to the selected
    WL, WL to SAE, SAE to the first sense amplifier output below VDD/2, and from there to Q, each at VDD/2.
    Every Q must reach the bit of word; the bit whose Q arrives last is the one timed, so the bridge and the
    stages add up to CLK to Q of the read.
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
    bridge = edge(ENABLE_INPUT, True, clock)
    enable = edge("wle", True, bridge)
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
    delays = dict(zip(("bridge",) + STAGES, (bridge - clock, enable - bridge, word_line - enable,
                                             sense_enable - word_line, decided - sense_enable, arrived - decided)))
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
def failure_supply(supplies, margins_mv, floor_mv=0.0):
    """Supply below which a margin is lost: above it every margin exceeds floor_mv.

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
        raise CharacterizeError(f"the margin is above {floor_mv} mV at every supply down to {pairs[0][0]} V")
    last = failing[-1]
    if last == len(pairs) - 1:
        raise CharacterizeError(f"the margin is at or under {floor_mv} mV at every supply up to {pairs[-1][0]} V")
    (low_v, low_m), (high_v, high_m) = pairs[last], pairs[last + 1]
    return low_v + (floor_mv - low_m) / (high_m - low_m) * (high_v - low_v)


# ----------------------------------------------------------------------------
# Statistical margins
# ----------------------------------------------------------------------------
def write_trip_mv(columns, br_start_s=WRITE_BR_START_S, stop_s=WRITE_STOP_S):
    """Bitline trip voltage of a write margin run in mV, the smaller of the two writes.

    As in benches/write_margin.sp, BL is read where Q falls through QB and BR where Q rises through it after
    br_start_s. A write that never flips the cell scores 0 mV. The run must reach stop_s, so a run cut short
    is never scored as a failed write.
    """
    try:
        time = check.need(columns, "time")
        bl, br = check.need(columns, "bl"), check.need(columns, "br")
        split = check.need(columns, "xcell.q") - check.need(columns, "xcell.qb")
    except check.WaveformError as error:
        raise CharacterizeError(str(error)) from None
    if time[-1] < stop_s * (1 - 1e-6):
        raise CharacterizeError(f"the write run stops at {time[-1] * 1e9:.1f} ns, before {stop_s * 1e9:.0f} ns")
    if split[0] <= 0:
        raise CharacterizeError("the cell does not start with Q high")
    flip_bl = check.crossing(time, split, 0.0, 0.0, False)
    flip_br = check.crossing(time, split, 0.0, br_start_s, True)
    if flip_bl is None or flip_br is None:
        return 0.0
    return 1e3 * min(check.value_at(time, bl, flip_bl), check.value_at(time, br, flip_br))


def statistic_mv(margins_mv, sigmas=SIGMAS):
    """Mean, sigma (n - 1) and mean less sigmas times sigma of one supply's samples."""
    margins = np.asarray(margins_mv, dtype=float)
    if margins.ndim != 1 or len(margins) < 2:
        raise CharacterizeError(f"{margins.size} samples, at least 2 needed for a sigma")
    if not np.all(np.isfinite(margins)):
        raise CharacterizeError("non-finite margin among the samples")
    mean, sigma = float(np.mean(margins)), float(np.std(margins, ddof=1))
    return mean, sigma, mean - sigmas * sigma


def statistical_boundary(supplies, samples_mv, sigmas=SIGMAS):
    """Supply at which mean less sigmas times sigma of the samples reaches zero, and that figure at each supply.

    samples_mv holds the margins of the same seeds at each supply. The boundary is interpolated between the
    highest supply whose figure is at or under zero and the next supply above it.
    """
    if len(supplies) != len(samples_mv):
        raise CharacterizeError("supplies and sample sets differ in length")
    counts = {len(samples) for samples in samples_mv}
    if len(counts) != 1:
        raise CharacterizeError(f"the supplies hold different sample counts: {sorted(counts)}")
    figures = [statistic_mv(samples, sigmas)[2] for samples in samples_mv]
    return failure_supply(supplies, figures, floor_mv=0.0), figures


def mismatch_header(text, read=lambda path: Path(path).read_text(errors="replace")):
    """The corner header with every model library switched to its mismatch section where the library has one,
    and without a seed option.

    At least one MOS library must switch, or every sample would be the nominal cell.
    """
    lines, switched = [], []
    for line in text.splitlines():
        # A seed option would be applied again at every reset and undo setseed
        if re.match(r"\s*\.options?\b", line, re.IGNORECASE):
            line = re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if not line.split()[1:]:
                continue
        found = re.match(r"\s*\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and not found.group(2).lower().endswith("_mismatch"):
            path, section = found.groups()
            try:
                library = read(path)
            except OSError as error:
                raise CharacterizeError(f"model library {path}: {error}") from None
            if re.search(rf"^\s*\.lib\s+{re.escape(section)}_mismatch\s*$", library, re.IGNORECASE | re.MULTILINE):
                line = f".lib {path} {section}_mismatch"
                switched.append(section)
        elif found:
            switched.append(found.group(2))
        lines.append(line)
    if not any(section.lower().startswith("mos") for section in switched):
        raise CharacterizeError("the header has no MOS library with a mismatch section")
    return "\n".join(lines) + "\n"


def subcircuit(text, name):
    """The first definition of subcircuit name in a netlist's text, from .subckt to .ends."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise CharacterizeError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def margin_cells(kind, netlist):
    """Subcircuits of a margin bench, from the netlist; a cell missing from it fails."""
    text = Path(netlist).read_text(errors="replace")
    return "\n".join(subcircuit(text, name) for name in MARGIN_CELLS[kind])


def bench_circuit(path, root=ROOT):
    """A bitcell bench without its title, cell includes, control block and .end, its analysis kept."""
    lines, control = [], False
    for line in inline(path, root).splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and not word.startswith(".include") and word != ".end":
            lines.append(line)
    return "\n".join(lines)


def sample_tag(kind, supply, seed):
    return f"{kind}_{supply:.3f}_{seed}".replace(".", "p")


def margin_deck(kind, header, cells, seeds, supplies, root=ROOT):
    """Every seed of a bitcell bench at every supply in one ngspice session.

    Each sample sets its seed and supply and parses the deck again (reset), which draws its mismatch exactly
    as signoff draws that seed, then runs the bench's own analysis.
    """
    if kind not in MARGIN_BENCHES:
        raise CharacterizeError(f"unknown margin bench {kind}")
    lines = [f"{kind} margin, {len(seeds)} mismatch samples at {len(supplies)} supplies", f".include {header}",
             cells, bench_circuit(root / MARGIN_BENCHES[kind], root), "",
             ".control", "set num_threads=1", "set wr_singlescale"]
    if kind == "write":
        lines.append("set wr_vecnames")
    for supply in supplies:
        for seed in seeds:
            tag = sample_tag(kind, supply, seed)
            lines += [f"setseed {seed}", f"alterparam vdd={supply}", "reset", "run"]
            if kind == "read":
                lines += [f"wrdata {tag}_left.txt v(out_l)", f"wrdata {tag}_right.txt v(out_r)"]
            elif kind == "hold":
                lines += [f"wrdata {tag}_vdd_left.txt v(out_l)", f"wrdata {tag}_vdd_right.txt v(out_r)",
                          "alter vbl dc=0", "run",
                          f"wrdata {tag}_vss_left.txt v(out_l)", f"wrdata {tag}_vss_right.txt v(out_r)"]
            else:
                lines += [f"wrdata {tag}.txt v(bl) v(br) v(xcell.q) v(xcell.qb)"]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sample_margin_mv(folder, kind, supply, seed):
    """Margin in mV of one sample: SNM for read, the smaller of both bitline levels for hold, trip for write."""
    tag = sample_tag(kind, supply, seed)
    if kind == "write":
        try:
            return write_trip_mv(check.load(Path(folder, f"{tag}.txt")))
        except check.WaveformError as error:
            raise CharacterizeError(str(error)) from None
    cases = [tag] if kind == "read" else [f"{tag}_vdd", f"{tag}_vss"]
    try:
        return min(snm.snm(snm.read_curve(Path(folder, f"{case}_left.txt")),
                           snm.read_curve(Path(folder, f"{case}_right.txt"))) for case in cases) * 1e3
    except snm.CurveError as error:
        raise CharacterizeError(f"{kind} sample {seed} at {supply} V: {error}") from None


def margin_table(folder, kind, seeds, supplies):
    """Margins in mV of one run, one row a supply and one column a seed."""
    return np.array([[sample_margin_mv(folder, kind, supply, seed) for seed in seeds] for supply in supplies])


def next_supplies(figures, estimate=None, step=FINE_STEP_V):
    """Three supplies for the next full run: around estimate at first, then below the lowest supply tried if
    every figure passes or above the highest if every one fails. None once a failing supply has a passing one
    above it."""
    if not figures:
        return tuple(round(estimate + step * offset, 3) for offset in (-1, 0, 1))
    failing = [supply for supply, figure in figures.items() if figure <= 0]
    if failing and any(supply > max(failing) for supply in figures):
        return None
    if failing:
        return tuple(round(max(figures) + step * offset, 3) for offset in (1, 2, 3))
    lowest = min(figures)
    return tuple(round(lowest - step * offset, 3) for offset in (3, 2, 1) if lowest - step * offset > step / 2)


def save_margins(path, samples):
    """The table of margin_search: one line a sample with supply, seed and margin."""
    lines = ["# Generated by scripts/characterize.py, mismatch samples of one bitcell bench", "supply_v,seed,margin_mv"]
    for supply, row in samples.items():
        lines += [f"{supply:.3f},{seed},{margin:.4f}" for seed, margin in row.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def load_margins(path):
    """{supply: {seed: margin in mV}} from a file of save_margins."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"{path}: no margin table")
    text = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not text or text[0].strip() != "supply_v,seed,margin_mv":
        raise CharacterizeError(f"{path}: not a margin table")
    samples = {}
    for number, line in enumerate(text[1:], start=2):
        fields = line.split(",")
        try:
            supply, seed, margin = float(fields[0]), int(fields[1]), float(fields[2])
            if len(fields) != 3 or not (math.isfinite(supply) and math.isfinite(margin)):
                raise ValueError
        except (ValueError, IndexError):
            raise CharacterizeError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if seed in samples.setdefault(round(supply, 3), {}):
            raise CharacterizeError(f"{path}:{number}: seed {seed} twice at {supply} V")
        samples[round(supply, 3)][seed] = margin
    if not samples:
        raise CharacterizeError(f"{path}: no samples")
    return samples


def margin_search(folder, kind, header, netlist, seeds=SAMPLE_SEEDS):
    """Runs of one bitcell bench that bracket its statistical boundary, and their table KIND_margins.csv.

    The first COARSE_SEEDS seeds on COARSE_SUPPLIES place the boundary. Every seed then runs at three
    supplies around it, and again below or above them, at most FINE_ROUNDS times, until a supply that fails
    has one that passes above it. The run at the row's supply (MARGIN_ROW_V) goes with the first round.
    """
    folder = Path(folder)
    cells = margin_cells(kind, netlist)
    coarse_seeds = seeds[:COARSE_SEEDS]
    grid = COARSE_SUPPLIES[kind]
    run_ngspice(margin_deck(kind, header, cells, coarse_seeds, grid), folder / f"{kind}_coarse")
    coarse = margin_table(folder / f"{kind}_coarse", kind, coarse_seeds, grid)
    floor = kind == "write" and all(statistic_mv(row)[2] > 0 for row in coarse)
    if floor:
        supplies = grid[:1]
    else:
        supplies = next_supplies({}, statistical_boundary(grid, coarse)[0])

    samples, figures = {}, {}
    for step in range(FINE_ROUNDS):
        runs = supplies + ((MARGIN_ROW_V[kind],) if step == 0 and kind in MARGIN_ROW_V else ())
        run_folder = folder / f"{kind}_{step}"
        run_ngspice(margin_deck(kind, header, cells, seeds, runs), run_folder)
        table = margin_table(run_folder, kind, seeds, runs)
        for supply, row in zip(runs, table):
            samples[supply] = dict(zip(seeds, row.tolist()))
            if supply in supplies:
                figures[supply] = statistic_mv(row)[2]
        if floor and all(figure > 0 for figure in figures.values()):
            break
        supplies = next_supplies(figures)
        if supplies is None:
            break
        if not supplies:
            raise CharacterizeError(f"{kind}: the margin passes down to {min(figures)} V")
    else:
        raise CharacterizeError(f"{kind}: {FINE_ROUNDS} rounds did not bracket the boundary; figures "
                                + ", ".join(f"{figure:.1f} mV at {supply} V" for supply, figure in
                                            sorted(figures.items())))
    save_margins(folder / f"{kind}_margins.csv", samples)
    return folder / f"{kind}_margins.csv"


def margin_figures(path, kind, seeds=SAMPLE_SEEDS):
    """Boundary of one bitcell bench from its margin table, and mean and sigma at the row's supply.

    A write margin that passes at every supply tried gives no boundary but the lowest of them (write_pass_v).
    """
    samples = load_margins(path)
    for supply, row in samples.items():
        if sorted(row) != sorted(seeds):
            raise CharacterizeError(f"{path}: {len(row)} samples at {supply} V, {len(seeds)} expected")
    row_v = MARGIN_ROW_V.get(kind)
    supplies = sorted(supply for supply in samples if supply != row_v)
    table = [[samples[supply][seed] for seed in seeds] for supply in supplies]
    if kind == "write" and supplies and all(statistic_mv(row)[2] > 0 for row in table):
        figures = {"write_pass_v": supplies[0]}
    else:
        figures = {f"{kind}_fail_v": statistical_boundary(supplies, table)[0]}
    if row_v in samples:
        mean, sigma, _ = statistic_mv([samples[row_v][seed] for seed in seeds])
        figures[f"{kind}_row_mean_mv"] = mean
        figures[f"{kind}_row_sigma_mv"] = sigma
    return figures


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
    saved = ["clk", ENABLE_INPUT, "wle", f"wl{READ_ROW}", "sae"] + bus("outp", 16) + bus("outn", 16) + bus("q", 16)
    lines += ["", ".save " + " ".join(f"v({name})" for name in saved), "",
              "* The run starts from the .ic state (uic). The operating point of the whole array needs gmin",
              "* stepping and cost as much as the read itself, for the same stage delays to 1 ps.",
              f".tran 0.1n {stop}n uic", "", ".control", "set num_threads=1", "run", "rusage totiter",
              "set wr_vecnames", "set wr_singlescale", "wrdata read_path.txt " + " ".join(f"v({name})" for name in saved),
              ".endc", ".end", ""]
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


def fit_supplies(corner_vdd, supplies=FIT_SUPPLIES):
    return sorted(set(supplies) | {round(corner_vdd, 3)})


def run_decks(folder, header, netlist, supplies, jobs=JOBS):
    """Every simulation of the characterization, at most jobs at a time, each in its own folder.

    The margin searches go first, because each runs its sessions one after another.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sampled = folder / "header_mismatch.spice"
    sampled.write_text(mismatch_header(Path(header).read_text()))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {kind: pool.submit(margin_search, folder / "margins", kind, sampled, netlist)
                for kind in MARGIN_BENCHES}
        runs.update({f"read_{supply:.3f}": pool.submit(run_ngspice, read_path_deck(supply, header, netlist),
                                                       folder / f"read_{supply:.3f}") for supply in supplies})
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
    if REFERENCE_V not in measured:
        raise CharacterizeError(f"no read at the reference supply {REFERENCE_V} V for the bridge delay")
    parameters["bridge_ns"] = measured[REFERENCE_V][0]["bridge"] * 1e9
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

    margins = margin_tables(folder / "margins")
    parameters.update(failure_supplies(margins))
    return parameters, measured, fits, margins


def margin_tables(folder):
    """Figures of the read, hold and write margin tables in folder, by bench."""
    return {kind: margin_figures(Path(folder, f"{kind}_margins.csv"), kind) for kind in MARGIN_BENCHES}


def failure_supplies(figures):
    """read_fail_v, hold_fail_v and write_fail_v from the figures of the margin tables.

    A write is kept only where the cell also holds, so write_fail_v is the higher of the write and hold
    boundaries. A write margin that passes at every supply tried must do so at or below the hold boundary.
    """
    hold = figures["hold"]["hold_fail_v"]
    write = figures["write"].get("write_fail_v")
    if write is None:
        if figures["write"]["write_pass_v"] > hold:
            raise CharacterizeError(f"the write margin passes down to {figures['write']['write_pass_v']} V only, "
                                    f"above the hold boundary of {hold:.3f} V")
        write = hold
    return {"read_fail_v": figures["read"]["read_fail_v"], "hold_fail_v": hold, "write_fail_v": max(write, hold)}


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
    total = max(parameters["controller_reserve_ns"], controller) + parameters["bridge_ns"]
    for stage in STAGES:
        total += float(alpha_power(vdd, parameters[f"{stage}_ns"], parameters[f"{stage}_vt"],
                                   parameters[f"{stage}_alpha"], parameters["reference_v"]))
    return total


def write_parameters(path, parameters, corner, process, temp, measured):
    lines = [f"# Generated by scripts/characterize.py at corner {corner}; run it again, do not edit.",
             RULE, "# Parameters of model/rawhide_model.sv", RULE,
             f"# Process {process}, {temp} C. Stage delays were measured on the read path at "
             + ", ".join(f"{supply:g}" for supply in measured) + " V.",
             "# Each stage scales as t(V) = t_ref * [V / (V - vt)^alpha] / [Vref / (Vref - vt)^alpha].",
             "# bridge_ns is the cosimulation's CLK to WLE buffer input at Vref, held fixed in supply.",
             f"# The failure supplies are where mean less {SIGMAS:g} sigma of {len(SAMPLE_SEEDS)} mismatch samples "
             "(seeds", f"# {SAMPLE_SEEDS[0]} to {SAMPLE_SEEDS[-1]}) of the read SNM, hold SNM and write margin "
             "benches reaches zero.",
             "# A write is kept only where the cell also holds, so write_fail_v is at least hold_fail_v.", ""]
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
        parameters, measured, fits, margins = analyse(folder, supplies, controller)
        out = Path(args.out) if args.out else Path(args.dir, "rawhide.params")
        write_parameters(out, parameters, args.corner, os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_TEMP"],
                         {supply: delays for supply, (delays, _) in measured.items()})
        rows = {}
        for figures in margins.values():
            for name, value in figures.items():
                rows["write_margin_fail_v" if name == "write_fail_v" else name] = value
    except (CharacterizeError, controller_table.TableError, ValueError, OSError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    bridges = [delays["bridge"] * 1e12 for delays, _ in measured.values()]
    delays, bit = measured[min(measured, key=lambda supply: abs(supply - corner_vdd))]
    clk_to_q = sum(delays.values()) * 1e9
    for stage in ("bridge",) + STAGES:
        print(f"{stage}_ns = {delays[stage] * 1e9:.6g}")
    print(f"block_clk_to_q_ns = {clk_to_q:.6g}")
    print(f"block_access_ns = {clk_to_q + controller_table.share_ns(controller[0]):.6g}")
    print(f"model_access_ns = {model_access_ns(parameters, corner_vdd):.6g}")
    print(f"fit_error_pct = {max(fits.values()):.6g}")
    print(f"bridge_spread_ps = {max(bridges) - min(bridges):.6g}")
    print(f"enable_vt = {parameters['enable_vt']:.6g}")
    print(f"read_cutoff_v = {max(parameters[f'{stage}_vt'] for stage in STAGES):.6g}")
    for kind in MARGIN_BENCHES:
        print(f"{kind}_fail_v = {parameters[f'{kind}_fail_v']:.6g}")
    for name, value in rows.items():
        if name not in parameters:
            print(f"{name} = {value:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(use.ru_utime + use.ru_stime for use in usage) / 60:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

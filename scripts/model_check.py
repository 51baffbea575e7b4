#!/usr/bin/env python3
# ============================================================================
# model_check.py  Model access time against the transistor macro
# ============================================================================
"""Characterize at the signoff corner, run the model in Icarus and the transistor macro on the same read
sequence, and print access_error_pct, model_access_ns and transistor_access_ns.

Run as a signoff command bench. At corners not named by --compare (default tt) the transistor run is left
out and only the model's figures are printed.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterize as ch  # noqa: E402
import pattern_check as check  # noqa: E402
import read_timing_check as timing  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/rawhide_model_read_tb.sv", "model/rawhide_model.sv", "rtl/rawhide_ctrl.sv",
                 "rtl/rawhide_march.sv", "rtl/rawhide_ctrl_bist.sv")
MACRO_DECK = ROOT / "benches/read_timing.sp"
DATASHEET_V = 0.9


class ModelCheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transistor macro
# ----------------------------------------------------------------------------
def macro_deck(header, netlist, root=ROOT, deck=MACRO_DECK):
    """The read timing deck with its includes pasted in. Cells come from the netlist, so the .include lines
    inside files under cells/ are dropped and only their own subcircuits (rawhide_core) are kept."""
    lines = []
    for number, line in enumerate(Path(deck).read_text().splitlines()):
        if number == 0:
            lines += [line, f".include {header}", f".include {netlist}"]
            continue
        found = re.match(r"\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if not found:
            lines.append(line)
            continue
        path = root / found.group(1)
        text = ch.inline(path, root)
        if found.group(1).startswith("cells/"):
            text = "\n".join(part for part in text.splitlines() if not part.lower().startswith(".include"))
        lines += [f"* {found.group(1)}", text]
    return "\n".join(lines) + "\n"


def transistor_access_ns(folder, vdd, controller_ns):
    try:
        figures = check.analyse(check.load(Path(folder, "read_timing.txt")), timing.read_timing_sequence(), vdd,
                                controller_ns)
    except check.WaveformError as error:
        raise ModelCheckError(f"transistor run: {error}") from None
    if figures["bit_errors"] or figures["missing_transitions"] or "access_ns" not in figures:
        raise ModelCheckError(f"transistor run: {figures['bit_errors']} bit errors and "
                              f"{figures['missing_transitions']} missing Q transitions")
    return figures["access_ns"]


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def model_access_ns(parameters_path, vdd, folder, root=ROOT):
    """Worst access of the model's read timing sequence at vdd."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "rawhide_model_read_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(root / "model"), "-o", str(binary),
                               *(str(root / name) for name in MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelCheckError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters_path}", f"+vdd={vdd}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    return parse_model_log(ran.stdout, ran.returncode)


def parse_model_log(text, returncode=0):
    if returncode != 0:
        raise ModelCheckError(f"the model run exited with {returncode}: {text.strip()[-300:]}")
    accesses = [float(value) for value in re.findall(r"^access_ns = (\S+)$", text, re.MULTILINE)]
    errors = re.findall(r"^errors = (\d+)$", text, re.MULTILINE)
    if len(errors) != 1:
        raise ModelCheckError("the model run printed no error count")
    if int(errors[0]):
        raise ModelCheckError(f"the model run read {errors[0]} wrong words")
    if len(accesses) != 2:
        raise ModelCheckError(f"the model run timed {len(accesses)} reads, 2 expected")
    return max(accesses)


def error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise ModelCheckError("access times must be positive")
    return abs(model - transistors) / transistors * 100


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", default="tt", help="corners with a transistor run, comma-separated")
    parser.add_argument("--jobs", type=int, default=ch.JOBS)
    args = parser.parse_args(argv)

    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in
                       ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "PROCESS", "TEMP")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise ModelCheckError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
        folder = Path(environment["DIR"])
        header, netlist = Path(environment["HEADER"]).resolve(), Path(environment["NETLIST"]).resolve()
        vdd = float(environment["VDD"])
        compare = environment["CORNER"] in args.compare.split(",")

        # Transistor read first, since it is the longest run. The block simulations
        # keep their own jobs beside it, so a lone rerun of this bench (a fault's)
        # waits for the macro run and not for a queue of short decks.
        supplies = ch.fit_supplies(vdd)
        with ThreadPoolExecutor(max_workers=2) as pool:
            macro = None
            if compare:
                macro = pool.submit(ch.run_ngspice, macro_deck(header, netlist), folder / "macro")
            characterized = pool.submit(ch.run_decks, folder / "characterize", header, netlist, supplies, args.jobs)
            failures = []
            for run in (macro, characterized):
                if run is None:
                    continue
                try:
                    run.result()
                except ch.CharacterizeError as error:
                    failures.append(str(error))
        if failures:
            raise ModelCheckError("; ".join(failures))

        controller = ch.controller_point(environment["PROCESS"], vdd, environment["TEMP"])
        parameters, measured, _, _ = ch.analyse(folder / "characterize", supplies, controller)
        parameters_path = folder / "rawhide.params"
        ch.write_parameters(parameters_path, parameters, environment["CORNER"], environment["PROCESS"],
                            environment["TEMP"], {supply: delays for supply, (delays, _) in measured.items()})
        model = model_access_ns(parameters_path, vdd, folder / "model")
        model_datasheet = model_access_ns(parameters_path, DATASHEET_V, folder / "model_datasheet")
        controller_ns = ch.controller_table.share_ns(controller[0])
        transistors = transistor_access_ns(folder / "macro", vdd, controller_ns) if compare else None
    except (ModelCheckError, ch.CharacterizeError, ch.controller_table.TableError, ValueError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    print(f"model_access_ns = {model:.6g}")
    print(f"model_access_0v9_ns = {model_datasheet:.6g}")
    print(f"read_fail_v = {parameters['read_fail_v']:.6g}")
    print(f"hold_fail_v = {parameters['hold_fail_v']:.6g}")
    print(f"write_fail_v = {parameters['write_fail_v']:.6g}")
    if transistors is not None:
        print(f"transistor_access_ns = {transistors:.6g}")
        print(f"access_error_pct = {error_pct(model, transistors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# ctrl_delay.py  CLK to enable of the synthesized controller as transistors
# ============================================================================
"""CLK to enable of the controller's gate netlist, simulated as kit-cell transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

PERIOD_NS = 25.0
FIRST_EDGE_NS = 5.0
RESET_RELEASE_NS = 42.5
STOP_NS = 205.0

# Accesses at the third to sixth rising edge after RST_N rises: (kind, edge index)
ACCESSES = (("write", 4), ("read", 5), ("write", 6), ("read", 7))

ENABLES = ("pch", "wle", "wwle", "wde", "sne")

# CLK rise of a read to the last of its leading edges (pch off, wle and sne on):
# the controller's share of the read access
READ_START = "read_start"

# Enables that a write or a read turns on at the CLK rise; pch is the one that falls there
TURNED_ON = {"write": ("wle", "wwle", "wde", "pch"), "read": ("wle", "sne", "pch")}
ACTIVE_LOW = ("pch",)

# Ports of the cosimulated controller (benches/common/controller.sp), in its order
INPUTS = ["clk", "rst_n", "ret", "rd", "wr", *(f"a[{bit}]" for bit in range(4)), *(f"d[{bit}]" for bit in range(16))]
OUTPUTS = ["pch", "wle", "wwle", "wde", "sne", *(f"a_q[{bit}]" for bit in range(4)), *(f"d_q[{bit}]" for bit in range(16))]

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class DelayError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def crossings(times, values, level, rising):
    """Times where the waveform passes level upwards (rising) or downwards, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            fraction = before / (before - after) if before != after else 0.0
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def clock_edge(times, clk, level, nominal_ns, rising):
    """The CLK crossing within 1 ns of its nominal time."""
    near = [time for time in crossings(times, clk, level, rising) if abs(time - nominal_ns) <= 1.0]
    if len(near) != 1:
        raise DelayError(f"CLK {'rise' if rising else 'fall'} near {nominal_ns} ns: {len(near)} crossings")
    return near[0]


def edge_delay(times, enable, level, start_ns, rising, window_ns):
    """Delay from start_ns to the enable's first crossing in the given direction within the window."""
    late = [time for time in crossings(times, enable, level, rising) if start_ns <= time <= start_ns + window_ns]
    if not late:
        raise DelayError(f"no {'rising' if rising else 'falling'} edge within {window_ns} ns of {start_ns:.3f} ns")
    return late[0] - start_ns


def enable_delays(waves, vdd):
    """Each enable's delays from the CLK edge that switches it, over every access."""
    for name in ("time", "clk", *ENABLES):
        if name not in waves:
            raise DelayError(f"waveform has no column {name}")
    times, level = waves["time"], vdd / 2
    delays = {name: [] for name in ENABLES}
    delays[READ_START] = []
    for kind, index in ACCESSES:
        rise_nominal = FIRST_EDGE_NS + index * PERIOD_NS
        rise = clock_edge(times, waves["clk"], level, rise_nominal, True)
        fall = clock_edge(times, waves["clk"], level, rise_nominal + PERIOD_NS / 2, False)
        for name in TURNED_ON[kind]:
            on_rising = name not in ACTIVE_LOW
            try:
                leading = edge_delay(times, waves[name], level, rise, on_rising, PERIOD_NS / 2)
                delays[name].append(leading)
                delays[name].append(edge_delay(times, waves[name], level, fall, not on_rising, PERIOD_NS / 2))
                if kind == "read":
                    delays[READ_START].append(leading)
            except DelayError as error:
                raise DelayError(f"{name}, {kind} at {rise_nominal} ns: {error}") from None
    return delays


def check_transitions(waves, vdd):
    """Every enable switches exactly as often as the accesses ask, after reset."""
    times, level = waves["time"], vdd / 2
    start = FIRST_EDGE_NS + 3 * PERIOD_NS
    for name in ENABLES:
        expected = 2 * sum(name in TURNED_ON[kind] for kind, _ in ACCESSES)
        seen = sum(time >= start for rising in (True, False) for time in crossings(times, waves[name], level, rising))
        if seen != expected:
            raise DelayError(f"{name} switched {seen} times after reset, {expected} expected")


def worst_delays(delays):
    """The largest delay of each enable and of the read start, and the slowest enable."""
    each = {}
    for name, values in delays.items():
        if not values:
            raise DelayError(f"{name}: no edge measured")
        each[name] = max(values)
    slowest = max(ENABLES, key=each.get)
    return each, slowest


def read_waveform(path, end_ns=STOP_NS):
    """Columns of an ngspice wrdata file written with one time column and vector names: v(x) becomes x."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise DelayError(f"{path} is empty")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in lines[0].split()]
    if not header or header[0] != "time" or len(set(header)) != len(header):
        raise DelayError(f"{path}: header is not time and distinct names")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise DelayError(f"{path}, line {number}: {len(words)} columns, {len(header)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DelayError(f"{path}, line {number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise DelayError(f"{path}, line {number}: not finite")
        values[0] *= 1e9
        for name, value in zip(header, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DelayError(f"{path}: time does not increase")
    if times[-1] < end_ns - 0.5:
        raise DelayError(f"{path}: ends at {times[-1]:.1f} ns, {end_ns:g} ns expected")
    return columns


def measure(waves, vdd):
    delays = enable_delays(waves, vdd)
    check_transitions(waves, vdd)
    return worst_delays(delays)


# ----------------------------------------------------------------------------
# Gate netlist to SPICE
# ----------------------------------------------------------------------------
def kit_ports(text):
    """Port order of every subcircuit in the kit's standard-cell SPICE file."""
    return {match[1].lower(): match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)}


def spice_net(name):
    plain = name[1:] if name.startswith("\\") else name
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", plain)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"{IDENTIFIER}(?:\s*\[\d+\])?"


def netlist_to_spice(verilog, ports_of, top="rawhide_ctrl"):
    """The gate netlist as one subcircuit with the cosimulated controller's ports, VDD and VSS last."""
    body = re.search(rf"(?s)\bmodule\s+{top}\b.*?;(.*?)\bendmodule\b", verilog)
    if not body:
        raise DelayError(f"no module {top}")
    text = re.sub(r"\(\*.*?\*\)", "", re.sub(r"/\*.*?\*/", "", body[1], flags=re.S), flags=re.S)

    aliases = {}
    for left, right in re.findall(rf"(?m)^\s*assign\s+({NET})\s*=\s*(\S+?)\s*;", text):
        if not re.fullmatch(NET, right):
            raise DelayError(f"assign {left} = {right} is not a plain net")
        aliases[re.sub(r"\s", "", left)] = re.sub(r"\s", "", right)

    def resolve(net):
        net = re.sub(r"\s", "", net)
        seen = set()
        while net in aliases:
            if net in seen:
                raise DelayError(f"assign loop at {net}")
            seen.add(net)
            net = aliases[net]
        return net

    lines, used, spare = [], set(), 0
    for cell, instance, pins in re.findall(rf"(?ms)^\s*(\w+)\s+({IDENTIFIER})\s*\((\s*\..*?)\)\s*;", text):
        if cell in ("input", "output", "wire", "inout", "assign"):
            continue
        if cell.lower() not in ports_of:
            raise DelayError(f"cell {cell} of {instance} is not in the kit's netlist")
        connected = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
            if re.fullmatch(r"\d+'[bh][01]", net):
                raise DelayError(f"{instance}.{pin} is tied to a constant; the flow uses tie cells")
            connected[pin] = resolve(net) if net else ""
        nodes = []
        for port in ports_of[cell.lower()]:
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif connected.get(port):
                nodes.append(spice_net(connected[port]))
                used.add(connected[port])
            else:
                spare += 1
                nodes.append(f"open_{spare}")
        unknown = set(connected) - set(ports_of[cell.lower()])
        if unknown:
            raise DelayError(f"{instance} connects {sorted(unknown)}, which {cell} lacks")
        lines.append(f"X{spice_net(instance)[2:]} {' '.join(nodes)} {cell}")
    if not lines:
        raise DelayError("the netlist holds no cell")

    ports = []
    for port in INPUTS + OUTPUTS:
        net = resolve(port)
        if net not in used:
            raise DelayError(f"port {port} reaches no cell")
        ports.append(spice_net(net))
    if len(set(ports)) != len(ports):
        raise DelayError("two ports share one net")
    header = [f".subckt {top}_gates " + " ".join(ports) + " VDD VSS"]
    return "\n".join(header + lines + [f".ends {top}_gates"]) + "\n", len(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def pulses(edges):
    """PWL points of a 0/1 sequence that changes 7.5 ns before the given rising edges."""
    points, level = ["0 0"], 0
    for index in range(12):
        want = edges.get(index, 0)
        if want != level:
            time = FIRST_EDGE_NS + index * PERIOD_NS - 7.5
            points += [f"{time:g}n {{{level}*vdd}}", f"{time + 0.1:g}n {{{want}*vdd}}"]
            level = want
    return " ".join(points)


def deck(gates_file, header, netlist, kit_spice, waveform):
    writes = [index for kind, index in ACCESSES if kind == "write"]
    reads = [index for kind, index in ACCESSES if kind == "read"]
    address = {writes[0]: 0b0101, reads[0]: 0b0101, writes[1]: 0b1010, reads[1]: 0b1010}
    sources = [
        f"VCLK  clk_source   0 PULSE(0 {{vdd}} {FIRST_EDGE_NS - 0.05:g}n 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n)",
        f"VRST  rst_n_source 0 PWL(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + 0.1:g}n {{vdd}})",
        "VRET  ret_source   0 0",
        f"VRD   rd_source    0 PWL({pulses(dict.fromkeys(reads, 1))})",
        f"VWR   wr_source    0 PWL({pulses(dict.fromkeys(writes, 1))})",
    ]
    for bit in range(4):
        sources.append(f"VA{bit}   a{bit}_source    0 PWL({pulses({k: (v >> bit) & 1 for k, v in address.items()})})")
    sources.append(f"VDEVEN d_even_source 0 PWL({pulses({writes[0]: 1})})")
    sources.append(f"VDODD  d_odd_source  0 PWL({pulses({writes[1]: 1})})")
    inputs = ["clk", "rst_n", "ret", "rd", "wr", "a0", "a1", "a2", "a3", *(("d_even", "d_odd") * 8)]
    resistors = [f"R{name.upper()} {name}_source {name} 50" for name in dict.fromkeys(inputs)]

    raw = ["pch_raw", "wle_raw", "wwle_raw", "wde_raw", "sne_raw", *(f"qa{bit}_raw" for bit in range(4)),
           *(f"qd{bit}_raw" for bit in range(16))]
    buffered = [name[:-4] for name in raw]
    buffers = [f"XBUF{name.upper()} {name} {name}_raw vdd 0 sg13g2_buf_2" for name in buffered]
    data_loads = [f"CL{name.upper()} {name} 0 10f" for name in buffered if name.startswith("qd")]
    rows = " ".join(f"wl{row}" for row in range(16)) + " " + " ".join(f"wwl{row}" for row in range(16))
    row_loads = [f"CWL{row} wl{row} 0 17f" for row in range(16)] + [f"CWWL{row} wwl{row} 0 45f" for row in range(16)]
    saved = " ".join(f"v({name})" for name in ("clk", *ENABLES))
    return f"""controller clock to enable, gate netlist as kit cells
* Generated by scripts/ctrl_delay.py
.include "{header}"
.include "{netlist}"
.include "{kit_spice}"
.include "{gates_file}"
.option method=gear reltol=1e-4 klu

* supply
VDD vdd 0 {{vdd}}

* stimulus through 50 ohm with 100 ps edges
{chr(10).join(sources)}
{chr(10).join(resistors)}

* controller gates
XCTRL {' '.join(inputs)} {' '.join(raw)} vdd 0 rawhide_ctrl_gates

* kit output buffers, as in the cosimulated controller
{chr(10).join(buffers)}
{chr(10).join(data_loads)}

* next stages, connected as in rawhide_core
XDEC qa0 qa1 qa2 qa3 wle wwle {rows} vdd 0 row_decoder
XTIMER wle sne rwwl sae rwl_low vdd 0 sense_timer
XPCH pch rwl_low pch_n vdd 0 pch_driver
XWDE wde rwl_low wde_drive wde_n vdd 0 wde_driver

* word lines, replica row, precharge row, write drivers and sense amplifiers
{chr(10).join(row_loads)}
CRWWL rwwl 0 44f
CPCHN pch_n 0 80f
CWDE wde_drive 0 75f
CWDEN wde_n 0 75f
CSAE sae 0 50f

.tran 0.5n {STOP_NS:g}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waveform} {saved}
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
STOPPED = re.compile(r"(?im)^(.*timestep too small.*|.*simulation\(s\) aborted.*|error:.*|.*\berror\b(?!\s*=).*)$")


def simulate(deck_path, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if done.returncode != 0:
        raise DelayError(f"ngspice exited with {done.returncode}, see {log_path}")
    stopped = STOPPED.search(text)
    if stopped:
        raise DelayError(f"ngspice: {stopped[1].strip()} (see {log_path})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--waveform", help="measure this wrdata file and simulate nothing")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        if args.waveform:
            waveform = Path(args.waveform)
        else:
            if not args.netlist or not args.work:
                raise DelayError("give the netlist and --work (or $SIGNOFF_DIR)")
            work = Path(args.work).resolve()
            kit_spice = Path(os.environ["PDK_ROOT"], KIT_SPICE)
            gates, count = netlist_to_spice(Path(args.netlist).read_text(), kit_ports(kit_spice.read_text()))
            (work / "ctrl_gates.sp").write_text("* Generated by scripts/ctrl_delay.py from " + args.netlist + "\n" + gates)
            waveform = work / "ctrl_delay.txt"
            waveform.unlink(missing_ok=True)
            deck_path = work / "ctrl_delay.sp"
            deck_path.write_text(deck(work / "ctrl_gates.sp", os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], kit_spice, waveform))
            print(f"controller cells: {count}")
            simulate(deck_path, work / "ctrl_delay.log")
        each, slowest = measure(read_waveform(waveform), vdd)
    except (DelayError, KeyError, ValueError, OSError) as error:
        print(f"ctrl_delay: {error}", file=sys.stderr)
        return 1

    for name in ENABLES:
        print(f"{name}_ns = {each[name]:.4f}")
    print(f"clk_to_enable_ns = {each[slowest]:.4f}")
    print(f"{READ_START}_ns = {each[READ_START]:.4f}")
    print(f"slowest enable: {slowest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

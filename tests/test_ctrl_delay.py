# ============================================================================
# test_ctrl_delay.py  Known-answer tests of the CLK to enable measurement
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_delay as delay  # noqa: E402

VDD = 0.9
STEP_NS = 0.01


def ramp(time_ns, middle_ns, edge_ns=0.1):
    """0 to 1, linear, crossing one half at middle_ns."""
    return np.clip((time_ns - middle_ns) / edge_ns + 0.5, 0.0, 1.0)


def synthetic(on_ns=None, off_ns=None, swap_pch=False):
    """Ideal CLK and enables. on_ns and off_ns map an enable to one delay or a list, one entry an access."""
    on_ns, off_ns = on_ns or {}, off_ns or {}
    time = np.arange(0.0, delay.STOP_NS + STEP_NS, STEP_NS)
    clk = np.zeros_like(time)
    for index in range(9):
        rise = delay.FIRST_EDGE_NS + index * delay.PERIOD_NS
        clk += ramp(time, rise) - ramp(time, rise + delay.PERIOD_NS / 2)
    columns = {"time": time, "clk": clk * VDD}
    for name in delay.ENABLES:
        level = np.zeros_like(time)
        users = [(kind, index) for kind, index in delay.ACCESSES if name in delay.TURNED_ON[kind]]
        ons = on_ns.get(name, 0.3)
        offs = off_ns.get(name, 0.2)
        ons = ons if isinstance(ons, list) else [ons] * len(users)
        offs = offs if isinstance(offs, list) else [offs] * len(users)
        for (_, index), on, off in zip(users, ons, offs):
            rise = delay.FIRST_EDGE_NS + index * delay.PERIOD_NS
            level += ramp(time, rise + on) - ramp(time, rise + delay.PERIOD_NS / 2 + off)
        if name in delay.ACTIVE_LOW and not swap_pch:
            level = 1.0 - level
        columns[name] = level * VDD
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    data = np.column_stack([columns["time"] * 1e-9] + [columns[name] for name in names[1:]])
    np.savetxt(path, data, header=header, comments="")
    return path


def run(path, capsys):
    code = delay.main(["--waveform", str(path), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, figures, captured.err


# Known answers
def test_known_delays(tmp_path, capsys):
    on = {"pch": 0.45, "wle": 0.31, "wwle": 0.33, "wde": 0.29, "sne": 0.27}
    off = {"pch": 0.52, "wle": 0.22, "wwle": 0.24, "wde": 0.26, "sne": 0.21}
    code, figures, _ = run(write_wrdata(tmp_path / "w.txt", synthetic(on, off)), capsys)
    assert code == 0
    for name in delay.ENABLES:
        assert figures[f"{name}_ns"] == pytest.approx(max(on[name], off[name]), abs=0.002)
    assert figures["clk_to_enable_ns"] == pytest.approx(0.52, abs=0.002)


def test_off_edge_timed_from_clk_fall(tmp_path, capsys):
    # Timed from the CLK rise, an off edge would read 12.5 ns longer
    code, figures, _ = run(write_wrdata(tmp_path / "w.txt", synthetic(off_ns={"wle": 0.9})), capsys)
    assert code == 0
    assert figures["wle_ns"] == pytest.approx(0.9, abs=0.002)


def test_crossing_interpolated():
    times = [0.0, 1.0, 2.0]
    assert delay.crossings(times, [0.0, 0.2, 1.0], 0.6, True) == [pytest.approx(1.5)]
    assert delay.crossings(times, [1.0, 0.8, 0.0], 0.6, False) == [pytest.approx(1.25)]
    assert delay.crossings(times, [0.0, 0.2, 1.0], 0.6, False) == []


# Worst value, in both orders
@pytest.mark.parametrize("delays, slowest", [([0.3, 0.7], 0.7), ([0.7, 0.3], 0.7)])
def test_worst_access_picked(tmp_path, capsys, delays, slowest):
    code, figures, _ = run(write_wrdata(tmp_path / "w.txt", synthetic(on_ns={"wwle": delays})), capsys)
    assert code == 0
    assert figures["wwle_ns"] == pytest.approx(slowest, abs=0.002)


@pytest.mark.parametrize("first, second", [("sne", "wde"), ("wde", "sne")])
def test_worst_enable_picked(tmp_path, capsys, first, second):
    on = {first: 0.8, second: 0.6}
    code, figures, _ = run(write_wrdata(tmp_path / "w.txt", synthetic(on)), capsys)
    assert code == 0
    assert figures["clk_to_enable_ns"] == pytest.approx(0.8, abs=0.002)
    assert figures[f"{second}_ns"] == pytest.approx(0.6, abs=0.002)


# Wrong or missing edges fail
def test_swapped_pch_fails(tmp_path, capsys):
    code, _, error = run(write_wrdata(tmp_path / "w.txt", synthetic(swap_pch=True)), capsys)
    assert code == 1
    assert "pch" in error


def test_enable_late_past_half_period_fails(tmp_path, capsys):
    code, _, error = run(write_wrdata(tmp_path / "w.txt", synthetic(on_ns={"sne": [0.3, 13.0]})), capsys)
    assert code == 1
    assert "sne" in error


def test_extra_pulse_fails(tmp_path, capsys):
    columns = synthetic()
    time = columns["time"]
    columns["wwle"] = columns["wwle"] + VDD * (ramp(time, 131.0) - ramp(time, 132.0))
    code, _, error = run(write_wrdata(tmp_path / "w.txt", columns), capsys)
    assert code == 1
    assert "wwle switched" in error


# Missing or garbled input fails
def test_missing_column_fails(tmp_path, capsys):
    columns = synthetic()
    del columns["sne"]
    code, _, error = run(write_wrdata(tmp_path / "w.txt", columns), capsys)
    assert code == 1
    assert "sne" in error


def test_missing_file_fails(tmp_path, capsys):
    code, figures, _ = run(tmp_path / "absent.txt", capsys)
    assert code == 1
    assert not figures


def test_short_run_fails(tmp_path, capsys):
    columns = {name: values[: len(values) // 2] for name, values in synthetic().items()}
    code, _, error = run(write_wrdata(tmp_path / "w.txt", columns), capsys)
    assert code == 1
    assert "ends at" in error


def test_garbled_file_fails(capsys):
    code, figures, error = run(ROOT / "tests/cases/ctrl_delay_garbled.txt", capsys)
    assert code == 1
    assert not figures
    assert "not a number" in error


# Gate netlist to SPICE
KIT = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


def small_netlist(body):
    ports = ", ".join(port.split("[")[0] for port in dict.fromkeys(delay.INPUTS + delay.OUTPUTS))
    return f"module rawhide_ctrl({ports});\n{body}\nendmodule\n"


def chain_body():
    cells = []
    for number, (source, sink) in enumerate(zip(delay.INPUTS, delay.OUTPUTS)):
        cells.append(f"  sg13g2_inv_1 \\u{number}$x  (\n    .A({source}),\n    .Y({sink})\n  );")
    return "\n".join(cells)


def test_netlist_ports_in_order():
    text, count = delay.netlist_to_spice(small_netlist(chain_body()), KIT)
    assert count == len(delay.INPUTS)
    header = text.splitlines()[0].split()
    assert header[1] == "rawhide_ctrl_gates"
    assert header[2:4] == ["n_clk", "n_rst_n"]
    assert header[-2:] == ["VDD", "VSS"]
    assert "Xu0_x n_pch n_clk VDD VSS sg13g2_inv_1" in text


def test_netlist_unknown_cell_fails():
    with pytest.raises(delay.DelayError, match="not in the kit"):
        delay.netlist_to_spice(small_netlist(chain_body().replace("sg13g2_inv_1", "nokit_inv", 1)), KIT)


def test_netlist_open_port_fails():
    body = "\n".join(chain_body().split("\n")[4:])
    with pytest.raises(delay.DelayError, match="port clk reaches no cell"):
        delay.netlist_to_spice(small_netlist(body), KIT)


# Read start: leading edges of reads only
def test_read_start_takes_read_leading_edges(tmp_path, capsys):
    # pch and wle are used by both accesses, in order write, read, write, read
    on = {"pch": [0.90, 0.41, 0.95, 0.47], "wle": [0.80, 0.52, 0.85, 0.38], "sne": [0.44, 0.29]}
    off = {"pch": 1.5, "wle": 1.4, "sne": 1.3}
    code, figures, _ = run(write_wrdata(tmp_path / "w.txt", synthetic(on, off)), capsys)
    assert code == 0
    assert figures["read_start_ns"] == pytest.approx(0.52, abs=0.002)


def test_read_start_worst_in_both_orders(tmp_path, capsys):
    first = run(write_wrdata(tmp_path / "a.txt", synthetic({"sne": [0.61, 0.35]})), capsys)[1]
    second = run(write_wrdata(tmp_path / "b.txt", synthetic({"sne": [0.35, 0.61]})), capsys)[1]
    assert first["read_start_ns"] == pytest.approx(0.61, abs=0.002)
    assert second["read_start_ns"] == pytest.approx(0.61, abs=0.002)

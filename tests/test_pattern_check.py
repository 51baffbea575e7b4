# ============================================================================
# test_pattern_check.py  Known-answer tests of the pattern bench measurement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pattern_check as check  # noqa: E402
import rawhide_pattern as seq  # noqa: E402

VDD = 1.2
RESERVE_NS = 0.5
TABLE = Path(__file__).resolve().parent / "cases" / "controller_delay.csv"
POINT = ["--process", "tt", "--temp", "27", "--controller-table", str(TABLE)]
STEP_NS = 0.05


def ramp(time, start_ns, level_before, level_after, edge_ns=0.1):
    """A wave that moves linearly from one level to another starting at start_ns."""
    share = np.clip((time * 1e9 - start_ns) / edge_ns, 0.0, 1.0)
    return level_before + (level_after - level_before) * share


def synthetic(cycles, q_delay_ns=3.0, precharge_after_wwl_ns=0.4, flips=(), dip=None, drive_on_ns=0.8,
              drive_off_ns=12.6):
    """Ideal macro waveforms for a cycle list. q_delay_ns and drive_on_ns are numbers or lists, one entry a read
    or a write."""
    starts = seq.starts_ns(cycles)
    time = np.arange(0.0, starts[-1] + 1.0, STEP_NS) * 1e-9
    columns = {"time": time}
    columns["clk"] = np.zeros_like(time)
    for index, rise in enumerate(starts):
        if index < len(cycles) and cycles[index].op == "sleep":
            continue
        columns["clk"] = np.maximum(columns["clk"], ramp(time, rise, 0, VDD) - ramp(time, rise + 12.5, 0, VDD))
    columns["clk"] = np.clip(columns["clk"], 0.0, VDD)

    word_lines = {f"xcore.{kind}{row}": np.zeros_like(time) for kind in ("wl", "wwl") for row in range(seq.WORDS)}
    precharge_n = np.zeros_like(time)   # PCH_N is high while precharge is off
    q = [np.zeros_like(time) for _ in range(seq.BITS)]
    delays = iter(q_delay_ns if isinstance(q_delay_ns, (list, tuple)) else [q_delay_ns] * len(cycles))
    drive_ons = iter(drive_on_ns if isinstance(drive_on_ns, (list, tuple)) else [drive_on_ns] * len(cycles))
    write_enable = np.zeros_like(time)
    held = 0
    for index, cycle in enumerate(cycles):
        rise = starts[index]
        if cycle.op in ("idle", "sleep"):
            continue
        pulse = ramp(time, rise + 1.5, 0, VDD) - ramp(time, rise + 13.0, 0, VDD)
        word_lines[f"xcore.wl{cycle.address}"] += pulse
        if cycle.op == "write":
            word_lines[f"xcore.wwl{cycle.address}"] += pulse
            write_enable += ramp(time, rise + next(drive_ons), 0, VDD) - ramp(time, rise + drive_off_ns, 0, VDD)
        precharge_n += ramp(time, rise + 0.3, 0, VDD) - ramp(time, rise + 13.1 + precharge_after_wwl_ns, 0, VDD)
        if cycle.op == "read":
            when = rise + next(delays)
            for bit in range(seq.BITS):
                before, after = held >> bit & 1, cycle.data >> bit & 1
                if (index, bit) in flips:
                    after ^= 1
                q[bit] += ramp(time, when, before * VDD, after * VDD) - before * VDD * (time >= 0)
            held = cycle.data
    columns.update(word_lines)
    columns["xcore.pch_n"] = precharge_n
    columns["xcore.wde"] = write_enable
    for bit in range(seq.BITS):
        columns[f"q{bit}"] = q[bit]
    if dip is not None:
        index, bit, depth = dip
        rise = starts[index]
        bump = ramp(time, rise + 2.0, 0, depth, 0.2) - ramp(time, rise + 2.4, 0, depth, 0.2)
        columns[f"q{bit}"] = columns[f"q{bit}"] - bump
    return columns


def short_sequence():
    return [seq.Cycle("idle"),
            seq.Cycle("write", 2, 0x1234), seq.Cycle("write", 5, 0xF0F0),
            seq.Cycle("read", 2, 0x1234), seq.Cycle("read", 5, 0xF0F0), seq.Cycle("idle")]


def write_file(path, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    header = " ".join(names[:1] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=header, comments="")


# Known answers
def test_clean_pattern_known_access():
    cycles = short_sequence()
    figures = check.analyse(synthetic(cycles, q_delay_ns=3.0), cycles, VDD, RESERVE_NS)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == 3 * seq.BITS
    assert figures["clk_to_q_ns"] == pytest.approx(3.05, abs=0.06)
    assert figures["access_ns"] == pytest.approx(figures["clk_to_q_ns"] + RESERVE_NS)
    assert figures["wwl_to_precharge_ns"] == pytest.approx(0.4, abs=0.06)
    assert figures["unselected_peak_mv"] == pytest.approx(0.0, abs=1.0)


# Precharge PMOS at 0.4 V and write enable NMOS at 0.3 V: PCH_N (rising 0.3 ns after CLK over 0.1 ns) passes
# 0.8 V at 0.3667 ns, WDE (rising at drive_on_ns) passes 0.3 V 0.025 ns into its edge, and at the end WDE
# (falling at 12.6 ns) leaves 0.3 V at 12.675 ns while PCH_N (falling at 13.5 ns) passes 0.8 V at 13.5333 ns.
VTH = (0.4, 0.3)


def test_precharge_to_write_drive_gap_known_answer():
    cycles = short_sequence()
    figures = check.analyse(synthetic(cycles), cycles, VDD, RESERVE_NS, VTH)
    assert figures["write_precharge_gap_ns"] == pytest.approx(0.825 - 0.3667, abs=0.03)


def test_write_drive_before_precharge_off_is_negative():
    cycles = short_sequence()
    figures = check.analyse(synthetic(cycles, drive_on_ns=0.1), cycles, VDD, RESERVE_NS, VTH)
    assert figures["write_precharge_gap_ns"] == pytest.approx(0.125 - 0.3667, abs=0.03)


def test_precharge_on_before_write_drive_off_is_negative():
    cycles = short_sequence()
    figures = check.analyse(synthetic(cycles, drive_off_ns=13.8), cycles, VDD, RESERVE_NS, VTH)
    assert figures["write_precharge_gap_ns"] == pytest.approx(13.5333 - 13.875, abs=0.03)


def test_smallest_drive_gap_in_either_order():
    cycles = short_sequence()
    first = check.analyse(synthetic(cycles, drive_on_ns=[0.5, 1.5]), cycles, VDD, RESERVE_NS, VTH)
    second = check.analyse(synthetic(cycles, drive_on_ns=[1.5, 0.5]), cycles, VDD, RESERVE_NS, VTH)
    assert first["write_precharge_gap_ns"] == pytest.approx(0.525 - 0.3667, abs=0.03)
    assert second["write_precharge_gap_ns"] == pytest.approx(0.525 - 0.3667, abs=0.03)


def test_write_enable_that_never_rises_fails():
    cycles = short_sequence()
    columns = synthetic(cycles)
    columns["xcore.wde"] = np.zeros_like(columns["time"])
    with pytest.raises(check.WaveformError, match="did not rise and fall"):
        check.analyse(columns, cycles, VDD, RESERVE_NS, VTH)


def test_thresholds_from_kit_table():
    vtp, vtn = check.thresholds("ss", -40)
    assert vtp == pytest.approx(0.5145, abs=1e-4)
    assert vtn == pytest.approx(0.5503, abs=1e-4)
    hot_vtp, _ = check.thresholds("ff", 85)
    assert hot_vtp == pytest.approx(0.3170, abs=1e-4)


def test_threshold_missing_or_garbled_fails(tmp_path):
    with pytest.raises(check.WaveformError, match="no threshold"):
        check.thresholds("nokit", 27)
    path = tmp_path / "mos.csv"
    path.write_text("device,process,temp_c,w_um,l_um,vds_v,id_on_ua,id_off_na,vth_v\npmos,tt,27,0.6,0.2,0.9,1,1,x\n")
    with pytest.raises(check.WaveformError, match="unreadable"):
        check.thresholds("tt", 27, path)
    with pytest.raises(check.WaveformError, match="not found"):
        check.thresholds("tt", 27, tmp_path / "absent.csv")


def test_whole_pattern_compares_every_read_bit():
    cycles = seq.pattern_sequence()
    figures = check.analyse(synthetic(cycles), cycles, VDD, RESERVE_NS)
    reads = sum(cycle.op == "read" for cycle in cycles)
    assert reads * seq.BITS == 768
    assert figures["bits_compared"] == 768 + seq.BITS
    assert figures["bit_errors"] == 0


def test_slowest_and_earliest_read_in_either_order():
    cycles = short_sequence()
    early = check.analyse(synthetic(cycles, q_delay_ns=[2.0, 4.0]), cycles, VDD, RESERVE_NS)
    late = check.analyse(synthetic(cycles, q_delay_ns=[4.0, 2.0]), cycles, VDD, RESERVE_NS)
    assert early["clk_to_q_ns"] == pytest.approx(4.05, abs=0.06)
    assert late["clk_to_q_ns"] == pytest.approx(4.05, abs=0.06)
    assert early["clk_to_q_min_ns"] == pytest.approx(2.05, abs=0.06)
    assert late["clk_to_q_min_ns"] == pytest.approx(2.05, abs=0.06)


def test_wrong_bit_is_counted():
    cycles = short_sequence()
    figures = check.analyse(synthetic(cycles, flips={(4, 7)}), cycles, VDD, RESERVE_NS)
    # the flipped bit is wrong in the read and again in the idle re-check
    assert figures["bit_errors"] == 2


def test_precharge_before_word_line_gives_negative_gap():
    cycles = short_sequence()
    figures = check.analyse(synthetic(cycles, precharge_after_wwl_ns=-0.6), cycles, VDD, RESERVE_NS)
    assert figures["wwl_to_precharge_ns"] < 0


def test_unselected_pulse_and_kept_bit_dip():
    cycles = short_sequence()
    columns = synthetic(cycles, dip=(4, 0, 0.3))
    columns["xcore.wwl9"] = columns["xcore.wwl9"] + ramp(columns["time"], 60.0, 0, 0.2) \
        - ramp(columns["time"], 61.0, 0, 0.2)
    figures = check.analyse(columns, cycles, VDD, RESERVE_NS)
    assert figures["unselected_peak_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["unselected_peak_pct"] == pytest.approx(100 * 0.2 / VDD, abs=0.1)
    assert figures["kept_q_dip_mv"] == pytest.approx(300.0, abs=1.0)


def sleep_sequence():
    return [seq.Cycle("idle"), seq.Cycle("write", 2, 0x1234), seq.Cycle("read", 2, 0x1234),
            seq.Cycle("idle", ret=True), seq.Cycle("sleep", ret=True), seq.Cycle("idle"),
            seq.Cycle("read", 7, 0x00FF), seq.Cycle("read", 2, 0x1234), seq.Cycle("idle")]


def test_first_read_after_retention_in_either_order():
    cycles = sleep_sequence()
    slow_after = check.analyse(synthetic(cycles, q_delay_ns=[2.0, 4.5, 3.0]), cycles, VDD, RESERVE_NS)
    fast_after = check.analyse(synthetic(cycles, q_delay_ns=[4.5, 2.0, 3.0]), cycles, VDD, RESERVE_NS)
    assert slow_after["first_read_after_retention_ns"] == pytest.approx(4.55 + 0.5, abs=0.06)
    assert fast_after["first_read_after_retention_ns"] == pytest.approx(2.05 + 0.5, abs=0.06)
    assert slow_after["clk_to_q_ns"] == pytest.approx(4.55, abs=0.06)
    assert fast_after["clk_to_q_ns"] == pytest.approx(4.55, abs=0.06)
    assert slow_after["bit_errors"] == 0


def test_word_line_pulse_in_sleep_is_unselected():
    cycles = sleep_sequence()
    columns = synthetic(cycles)
    middle = seq.starts_ns(cycles)[4] + seq.SLEEP_NS / 2
    columns["xcore.wl3"] = columns["xcore.wl3"] + ramp(columns["time"], middle, 0, 0.3) \
        - ramp(columns["time"], middle + 5.0, 0, 0.3)
    figures = check.analyse(columns, cycles, VDD, RESERVE_NS)
    assert figures["unselected_peak_mv"] == pytest.approx(300.0, abs=1.0)


def test_no_retention_figure_without_sleep():
    cycles = short_sequence()
    assert "first_read_after_retention_ns" not in check.analyse(synthetic(cycles), cycles, VDD, RESERVE_NS)


def test_missing_transition_withholds_access():
    cycles = short_sequence()
    columns = synthetic(cycles)
    columns["q4"] = np.zeros_like(columns["time"])   # bit 4 of 0x1234 should rise and never does
    figures = check.analyse(columns, cycles, VDD, RESERVE_NS)
    assert figures["missing_transitions"] >= 1
    assert "access_ns" not in figures
    assert figures["bit_errors"] >= 1


# Inputs
def test_file_round_trip(tmp_path):
    cycles = seq.pattern_sequence()
    path = tmp_path / "pattern.txt"
    write_file(path, synthetic(cycles))
    assert check.main([str(path), "--vdd", str(VDD), *POINT]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "absent.txt"), "--vdd", "1.2", *POINT]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "pattern.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 zz\n")
    assert check.main([str(path), "--vdd", "1.2", *POINT]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    cycles = seq.pattern_sequence()
    columns = synthetic(cycles)
    del columns["xcore.pch_n"]
    path = tmp_path / "pattern.txt"
    write_file(path, columns)
    assert check.main([str(path), "--vdd", "1.2", *POINT]) == 1
    assert "no column xcore.pch_n" in capsys.readouterr().err


def test_short_file_fails(tmp_path, capsys):
    cycles = seq.pattern_sequence()
    columns = synthetic(cycles)
    cut = columns["time"] < 1000e-9
    path = tmp_path / "pattern.txt"
    write_file(path, {name: wave[cut] for name, wave in columns.items()})
    assert check.main([str(path), "--vdd", "1.2", *POINT]) == 1
    assert "before the last check" in capsys.readouterr().err


def test_no_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert check.main([str(tmp_path / "pattern.txt")]) == 1
    assert "no supply" in capsys.readouterr().err


def test_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert check.main([str(tmp_path / "pattern.txt"), *POINT]) == 1
    assert "not a number" in capsys.readouterr().err


# Controller share of an access
def test_access_takes_table_entry_over_reserve(tmp_path, capsys):
    cycles = seq.pattern_sequence()
    path = tmp_path / "pattern.txt"
    write_file(path, synthetic(cycles, q_delay_ns=3.0))
    assert check.main([str(path), "--vdd", "1.2", *POINT]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["access_ns"]) == pytest.approx(float(figures["clk_to_q_ns"]) + 0.62, abs=1e-4)


def test_access_keeps_reserve_over_smaller_entry(tmp_path, capsys):
    cycles = seq.pattern_sequence()
    path = tmp_path / "pattern.txt"
    write_file(path, synthetic(cycles, q_delay_ns=3.0))
    assert check.main([str(path), "--vdd", "0.9", *POINT]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["access_ns"]) == pytest.approx(float(figures["clk_to_q_ns"]) + 0.5, abs=1e-4)


def test_point_missing_from_table_fails(tmp_path, capsys):
    cycles = seq.pattern_sequence()
    path = tmp_path / "pattern.txt"
    write_file(path, synthetic(cycles))
    assert check.main([str(path), "--vdd", "1.32", *POINT]) == 1
    assert "no entry for tt, 1.32 V, 27.0 C" in capsys.readouterr().err


def test_no_process_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert check.main([str(tmp_path / "pattern.txt"), "--vdd", "1.2", "--temp", "27"]) == 1
    assert "no process" in capsys.readouterr().err

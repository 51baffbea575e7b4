# ============================================================================
# test_ctrl_setup_hold.py  Known-answer tests of the setup and hold search
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_setup_hold as setup_hold  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.9
RESOLUTION_NS = 2 * setup_hold.BOUND_NS / 2 ** setup_hold.ROUNDS


def flop_model(boundaries):
    """A run_round whose pins register the new value when the input edge comes before their boundary.
    boundaries maps a pin to (rising edge boundary, falling edge boundary) in ns; others take 0."""
    def run_round(deltas):
        values = {}
        for name, plan in deltas.items():
            for pin in setup_hold.CLASSES[name]:
                rising_boundary, falling_boundary = boundaries.get(pin, (0.0, 0.0))
                found = []
                for slot, delta in enumerate(plan):
                    rising = slot % 2 == 0
                    new, boundary = (1, rising_boundary) if rising else (0, falling_boundary)
                    found.append(new if delta < boundary else 1 - new)
                values[pin] = found
        return values
    return run_round


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def test_known_answer():
    # setup of 1 is 0.6 ns and of 0 is 1.1 ns; hold of 0 is -0.6 ns and of 1 is -1.1 ns
    figures = setup_hold.class_figures(setup_hold.search(flop_model({"wr": (-0.6, -1.1)})))
    setup, setup_value = figures["WR"]["setup"]
    hold, hold_value = figures["WR"]["hold"]
    assert setup == pytest.approx(1.1, abs=RESOLUTION_NS) and setup_value == 0
    assert hold == pytest.approx(-0.6, abs=RESOLUTION_NS) and hold_value == 0
    assert setup >= 1.1 and hold >= -0.6


def test_hold_after_clock():
    # an input path faster than the clock path: the edge may come 0.4 ns after CLK and still be lost
    figures = setup_hold.class_figures(setup_hold.search(flop_model({"ret": (0.4, 0.25)})))
    assert figures["RET"]["setup"][0] == pytest.approx(-0.25, abs=RESOLUTION_NS)
    assert figures["RET"]["hold"][0] == pytest.approx(0.4, abs=RESOLUTION_NS)
    assert figures["RET"]["hold"][1] == 0


@pytest.mark.parametrize("order", [("d[3]", "d[12]"), ("d[12]", "d[3]")])
def test_worst_pin_either_order(order):
    slow, fast = order
    figures = setup_hold.class_figures(setup_hold.search(flop_model({slow: (-1.5, -0.2), fast: (0.3, -0.9)})))
    assert figures["D[15:0]"]["setup"][0] == pytest.approx(1.5, abs=RESOLUTION_NS)
    assert figures["D[15:0]"]["setup"][1] == 1
    assert figures["D[15:0]"]["hold"][0] == pytest.approx(0.3, abs=RESOLUTION_NS)
    assert figures["D[15:0]"]["hold"][1] == 0
    # classes are kept apart
    assert figures["A[3:0]"]["setup"][0] == pytest.approx(0.0, abs=RESOLUTION_NS)


def test_mid_rail_fails_both():
    # a pin left mid-rail within 0.2 ns of its boundary fails setup and hold there
    def run_round(deltas):
        values = flop_model({})(deltas)
        for slot, delta in enumerate(deltas["RD"]):
            if abs(delta) < 0.2:
                values["rd"][slot] = None
        return values
    figures = setup_hold.class_figures(setup_hold.search(run_round))
    assert figures["RD"]["setup"][0] == pytest.approx(0.2, abs=RESOLUTION_NS)
    assert figures["RD"]["hold"][0] == pytest.approx(0.2, abs=RESOLUTION_NS)


def test_boundary_outside_bound_fails():
    with pytest.raises(setup_hold.SetupHoldError, match="outside"):
        setup_hold.search(flop_model({"a[2]": (-5.0, -0.5)}))


def test_missing_pin_fails():
    def run_round(deltas):
        values = flop_model({})(deltas)
        del values["d[7]"]
        return values
    with pytest.raises(setup_hold.SetupHoldError, match="d\\[7\\]"):
        setup_hold.search(run_round)


# ----------------------------------------------------------------------------
# Stimulus and waveform
# ----------------------------------------------------------------------------
def test_input_edges():
    points = setup_hold.edges([-1.0, 0.5]).split()
    first = setup_hold.edge_ns(0) - 1.0
    second = setup_hold.edge_ns(1) + 0.5
    assert points[2:6] == [f"{first - 0.05:.4f}n", "{0*vdd}", f"{first + 0.05:.4f}n", "{1*vdd}"]
    assert points[6:10] == [f"{second - 0.05:.4f}n", "{1*vdd}", f"{second + 0.05:.4f}n", "{0*vdd}"]


def write_waveform(path, levels, end_ns=None):
    """wrdata file whose columns hold each level from just before an edge's sample time."""
    end_ns = end_ns or setup_hold.stop_ns(len(setup_hold.TRIALS))
    times = [0.0]
    for slot in range(len(setup_hold.TRIALS) + 1):
        sample = setup_hold.edge_ns(slot) + setup_hold.SAMPLE_NS
        times += [sample - 1.0, sample + 1.0]
    times = [time for time in times if time < end_ns] + [end_ns]
    names = sorted(levels)
    rows = []
    for time in times:
        row = [time * 1e-9]
        for name in names:
            steps = levels[name]
            index = sum(time >= setup_hold.edge_ns(slot) + setup_hold.SAMPLE_NS - 1.0 for slot in range(len(steps)))
            row.append(steps[max(index - 1, 0)] * VDD)
        rows.append(" ".join(f"{value:.6e}" for value in row))
    path.write_text(" ".join(["time"] + [f"v({name})" for name in names]) + "\n" + "\n".join(rows) + "\n")
    return path


def all_outputs(default=0.0):
    outputs = {}
    for group, spec in setup_hold.GROUPS.items():
        for name in spec["tested"]:
            for pin in setup_hold.CLASSES[name]:
                outputs[setup_hold.node(group, setup_hold.observed(pin)[0])] = [default] * 5
    return outputs


def test_registered_values(tmp_path, capsys):
    levels = all_outputs()
    levels["data_a_q1"] = [1.0, 0.0, 0.5, 1.0, 1.0]
    levels["write_wde"] = [0.0, 1.0, 1.0, 0.05, 0.0]
    # pch is low while ret_sync holds the value registered one edge earlier
    levels["retention_pch"] = [1.0, 0.0, 1.0, 1.0, 0.0]
    path = write_waveform(tmp_path / "round.txt", levels)
    values = setup_hold.measure_round(path, VDD)
    assert values["a[1]"] == [1, 0, None, 1]
    assert values["wr"] == [0, 1, 1, 0]
    assert values["ret"] == [1, 0, 0, 1]
    assert values["d[15]"] == [0, 0, 0, 0]

    assert setup_hold.main(["--waveform", str(path), "--vdd", str(VDD)]) == 0
    lines = dict(line.split(" ", 1) for line in capsys.readouterr().out.splitlines())
    assert lines["a[1]"] == "1 0 x 1"


def test_short_waveform_fails(tmp_path):
    path = write_waveform(tmp_path / "short.txt", all_outputs(), end_ns=120.0)
    with pytest.raises(setup_hold.SetupHoldError, match="ends at"):
        setup_hold.measure_round(path, VDD)


@pytest.mark.parametrize("case", [CASES / "ctrl_setup_hold_garbled.txt", CASES / "ctrl_setup_hold_missing.txt"])
def test_garbled_or_missing_waveform_fails(case, capsys):
    assert setup_hold.main(["--waveform", str(case), "--vdd", str(VDD)]) == 1
    assert re.search(r"ctrl_setup_hold: .+", capsys.readouterr().err)


def test_missing_column_fails(tmp_path):
    levels = all_outputs()
    del levels["read_sne"]
    path = write_waveform(tmp_path / "round.txt", levels)
    with pytest.raises(setup_hold.SetupHoldError, match="read_sne"):
        setup_hold.measure_round(path, VDD)

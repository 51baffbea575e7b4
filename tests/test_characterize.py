# ============================================================================
# test_characterize.py  Known-answer tests of the model characterization
# ============================================================================
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import characterize as ch  # noqa: E402
import model_check as mc  # noqa: E402

VDD = 1.2
EDGE_S = 50e-12


# ----------------------------------------------------------------------------
# Synthetic read path waveforms
# ----------------------------------------------------------------------------
def ramp(time, at, rising, vdd=VDD):
    """A 50 ps linear edge centred on at."""
    fraction = np.clip((time - at) / EDGE_S + 0.5, 0, 1)
    return vdd * (fraction if rising else 1 - fraction)


def read_path(times_ns, q_ns, word=ch.READ_WORD, vdd=VDD, start=True):
    """Columns of one read: CLK, WLE, WL, SAE at times_ns, each bit's sense output 0.1 ns after SAE and its
    Q at q_ns[bit]."""
    time = np.linspace(0, 12e-9, 24001)
    clock, enable, word_line, sense = (t * 1e-9 for t in times_ns)
    columns = {"time": time, "clk": ramp(time, clock, True, vdd), "wle": ramp(time, enable, True, vdd),
               f"wl{ch.READ_ROW}": ramp(time, word_line, True, vdd), "sae": ramp(time, sense, True, vdd)}
    for bit in range(16):
        want = word >> bit & 1
        decided = sense + 0.1e-9
        columns[f"outp{bit}"] = vdd * np.ones_like(time) if want else ramp(time, decided, False, vdd)
        columns[f"outn{bit}"] = ramp(time, decided, False, vdd) if want else vdd * np.ones_like(time)
        columns[f"q{bit}"] = ramp(time, q_ns[bit] * 1e-9, bool(want), vdd) if start else vdd * want * np.ones_like(
            time)
    return columns


TIMES_NS = (5.0, 5.2, 5.6, 6.0)


def q_times(slowest_bit, slowest_ns=6.5):
    times = [6.3] * 16
    times[slowest_bit] = slowest_ns
    return times


@pytest.mark.parametrize("slowest_bit", [3, 12])
def test_stage_delays_known_answer(slowest_bit):
    delays, bit = ch.stage_delays(read_path(TIMES_NS, q_times(slowest_bit)), VDD, start_s=5e-9)
    assert bit == slowest_bit
    expected = {"enable": 0.2, "decode": 0.4, "split": 0.4, "sense": 0.1, "latch": 0.4}
    for stage, value in expected.items():
        assert delays[stage] * 1e9 == pytest.approx(value, abs=2e-3), stage
    assert sum(delays.values()) * 1e9 == pytest.approx(1.5, abs=2e-3)


def test_stage_delays_pick_the_last_q_in_both_orders():
    early = ch.stage_delays(read_path(TIMES_NS, q_times(2, 6.8)), VDD, start_s=5e-9)
    late = ch.stage_delays(read_path(TIMES_NS, q_times(14, 6.8)), VDD, start_s=5e-9)
    assert early[1] == 2 and late[1] == 14
    assert early[0]["latch"] == pytest.approx(late[0]["latch"], abs=1e-12)
    assert early[0]["latch"] * 1e9 == pytest.approx(0.7, abs=2e-3)


def test_swapped_edges_fail():
    # SAE before the word line
    with pytest.raises(ch.CharacterizeError, match="sae"):
        ch.stage_delays(read_path((5.0, 5.2, 5.6, 5.4), q_times(0)), VDD, start_s=5e-9)


def test_wrong_q_fails():
    columns = read_path(TIMES_NS, q_times(0))
    bit = next(bit for bit in range(16) if ch.READ_WORD >> bit & 1)
    columns[f"q{bit}"] = np.zeros_like(columns["time"])
    with pytest.raises(ch.CharacterizeError, match=f"Q{bit}"):
        ch.stage_delays(columns, VDD, start_s=5e-9)


def test_missing_column_fails():
    columns = read_path(TIMES_NS, q_times(0))
    del columns["sae"]
    with pytest.raises(ch.CharacterizeError, match="sae"):
        ch.stage_delays(columns, VDD, start_s=5e-9)


# ----------------------------------------------------------------------------
# Alpha-power fit
# ----------------------------------------------------------------------------
SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.32)


def test_fit_recovers_known_parameters():
    delays = ch.alpha_power(np.array(SUPPLIES), 0.35, 0.42, 1.4)
    delay_ref, vt, alpha, worst = ch.fit_alpha_power(SUPPLIES, delays)
    assert delay_ref == pytest.approx(0.35, rel=1e-3)
    assert vt == pytest.approx(0.42, abs=5e-3)
    assert alpha == pytest.approx(1.4, abs=2e-2)
    assert worst < 0.1


def test_fit_scales_with_the_delays():
    delays = ch.alpha_power(np.array(SUPPLIES), 0.35, 0.42, 1.4)
    single = ch.fit_alpha_power(SUPPLIES, delays)
    double = ch.fit_alpha_power(SUPPLIES, 2 * delays)
    assert double[0] == pytest.approx(2 * single[0], rel=1e-3)
    assert double[1] == pytest.approx(single[1], abs=5e-3)


def test_fit_slower_at_low_supply():
    delay_ref, vt, alpha, _ = ch.fit_alpha_power(SUPPLIES, ch.alpha_power(np.array(SUPPLIES), 0.35, 0.42, 1.4))
    assert ch.alpha_power(0.9, delay_ref, vt, alpha) > ch.alpha_power(1.32, delay_ref, vt, alpha)


@pytest.mark.parametrize("supplies, delays", [((0.9, 1.2), (1.0, 0.5)), (SUPPLIES, (1, 1, np.nan, 1, 1)),
                                              (SUPPLIES, (1, 1, -1, 1, 1)), (SUPPLIES, (1, 1, 1))])
def test_fit_rejects_bad_input(supplies, delays):
    with pytest.raises(ch.CharacterizeError):
        ch.fit_alpha_power(supplies, delays)


# ----------------------------------------------------------------------------
# Failure supply
# ----------------------------------------------------------------------------
def linear_margins(supplies, boundary):
    return [max(0.0, 400 * (supply - boundary)) for supply in supplies]


def test_failure_supply_known_answer():
    supplies = [0.1 + 0.01 * step for step in range(50)]
    found = ch.failure_supply(supplies, linear_margins(supplies, 0.3))
    assert found == pytest.approx(0.3 + 1 / 400, abs=1e-9)


def test_failure_supply_does_not_depend_on_order():
    supplies = [0.1 + 0.01 * step for step in range(50)]
    margins = linear_margins(supplies, 0.253)
    pairs = list(zip(supplies, margins))
    random.Random(1).shuffle(pairs)
    shuffled = ch.failure_supply(*zip(*pairs))
    assert shuffled == pytest.approx(ch.failure_supply(supplies, margins), abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_failure_supply_takes_the_highest_failure(reverse):
    # a lost eye at 0.40 V above an open one at 0.30 V: the boundary is above 0.40 V
    supplies = [0.2, 0.3, 0.4, 0.5, 0.6]
    margins = [0.0, 50.0, 0.0, 41.0, 90.0]
    if reverse:
        supplies, margins = supplies[::-1], margins[::-1]
    assert ch.failure_supply(supplies, margins) == pytest.approx(0.4 + 1 / 41 * 0.1)


@pytest.mark.parametrize("margins", [[10, 20, 30], [0, 0, 0], [0, float("nan"), 5]])
def test_failure_supply_unbracketed_fails(margins):
    with pytest.raises(ch.CharacterizeError):
        ch.failure_supply([0.2, 0.3, 0.4], margins)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def test_read_path_deck_wires_blocks_itself():
    deck = ch.read_path_deck(1.0, Path("header.spice"), Path("cells.spice"))
    assert "rawhide_core" not in deck.lower()
    assert ".param vdd=1.0" in deck
    for bit in range(16):
        stored = "{vdd}" if ch.READ_WORD >> bit & 1 else "0"
        assert f".ic v(xarray.xr{ch.READ_ROW}c{bit}_q)={stored} " in deck


def test_butterfly_deck_sweeps_every_supply():
    deck = ch.butterfly_deck("hold", Path("header.spice"), Path("cells.spice"), supplies=(0.2, 0.3))
    assert deck.count("dc vin") == 4
    with pytest.raises(ch.CharacterizeError):
        ch.butterfly_deck("write", Path("header.spice"), Path("cells.spice"))


def test_failed_ngspice_run_raises(tmp_path):
    deck = "broken deck\nV1 a 0 1\nR1 a 0 1k\nQ1 a b c nomodel\n.op\n.end\n"
    with pytest.raises(ch.CharacterizeError, match="ngspice failed"):
        ch.run_ngspice(deck, tmp_path / "run")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ch.CharacterizeError):
        ch.analyse(tmp_path, [1.2], (0.55, 1.2, 0.6, 1.3))


# ----------------------------------------------------------------------------
# Model check
# ----------------------------------------------------------------------------
def test_macro_deck_keeps_the_core_and_drops_its_includes():
    deck = mc.macro_deck(Path("header.spice"), Path("cells.spice"))
    lines = deck.lower().splitlines()
    assert lines[1] == ".include header.spice" and lines[2] == ".include cells.spice"
    assert ".subckt rawhide_core" in deck.lower()
    assert not any(line.startswith(".include") and "sram_array" in line for line in lines)
    assert "$root" not in deck.lower()


@pytest.mark.parametrize("text, worst", [("access_ns = 1.9\naccess_ns = 2.1\nerrors = 0\n", 2.1),
                                         ("access_ns = 2.1\naccess_ns = 1.9\nerrors = 0\n", 2.1)])
def test_model_log_worst_read(text, worst):
    assert mc.parse_model_log(text) == pytest.approx(worst)


@pytest.mark.parametrize("text, code", [("access_ns = 2.0\nerrors = 0\n", 0), ("access_ns = 2.0\naccess_ns = 2.0\n", 0),
                                        ("access_ns = 2.0\naccess_ns = 2.0\nerrors = 1\n", 0),
                                        ("access_ns = 2.0\naccess_ns = 2.0\nerrors = 0\n", 1)])
def test_model_log_failures(text, code):
    with pytest.raises(mc.ModelCheckError):
        mc.parse_model_log(text, code)


def test_error_pct_both_ways():
    assert mc.error_pct(2.3, 2.0) == pytest.approx(15.0)
    assert mc.error_pct(1.7, 2.0) == pytest.approx(15.0)
    with pytest.raises(mc.ModelCheckError):
        mc.error_pct(2.0, 0.0)


# ----------------------------------------------------------------------------
# Controller law
# ----------------------------------------------------------------------------
def controller_rows(path, rows):
    lines = ["process,vdd,temp,read_start_ns"] + [",".join(map(str, row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_controller_law_recovered_from_the_table(tmp_path):
    law = [(vdd, float(ch.alpha_power(vdd, 0.55, 0.6, 1.3))) for vdd in (0.8, 0.9, 1.2)]
    table = controller_rows(tmp_path / "table.csv", [("tt", vdd, 27, f"{delay:.6f}") for vdd, delay in law]
                            + [("ss", 0.9, -40, "1.612")])
    delay, vdd, vt, alpha = ch.controller_point("ss", 0.9, -40, table)
    assert (delay, vdd) == (1.612, 0.9)
    assert vt == pytest.approx(0.6, abs=0.01)
    assert alpha == pytest.approx(1.3, abs=0.02)


def test_controller_law_needs_three_supplies(tmp_path):
    table = controller_rows(tmp_path / "table.csv", [("tt", 1.2, 27, "0.55"), ("tt", 0.9, 27, "1.10")])
    with pytest.raises(ch.CharacterizeError, match="3 are needed"):
        ch.controller_point("tt", 1.2, 27, table)


def test_controller_point_missing_corner_fails(tmp_path):
    law = [("tt", vdd, 27, f"{float(ch.alpha_power(vdd, 0.55, 0.6, 1.3)):.6f}") for vdd in (0.8, 0.9, 1.2)]
    table = controller_rows(tmp_path / "table.csv", law)
    with pytest.raises(ch.controller_table.TableError):
        ch.controller_point("ff", 1.32, 85, table)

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


def read_path(times_ns, q_ns, word=ch.READ_WORD, vdd=VDD, start=True, bridge_ns=0.06):
    """Columns of one read: CLK, WLE, WL, SAE at times_ns, the WLE buffer input bridge_ns after CLK, each
    bit's sense output 0.1 ns after SAE and its Q at q_ns[bit]."""
    time = np.linspace(0, 12e-9, 24001)
    clock, enable, word_line, sense = (t * 1e-9 for t in times_ns)
    columns = {"time": time, "clk": ramp(time, clock, True, vdd), "wle": ramp(time, enable, True, vdd),
               ch.ENABLE_INPUT: ramp(time, clock + bridge_ns * 1e-9, True, vdd),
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
    expected = {"bridge": 0.06, "enable": 0.14, "decode": 0.4, "split": 0.4, "sense": 0.1, "latch": 0.4}
    for stage, value in expected.items():
        assert delays[stage] * 1e9 == pytest.approx(value, abs=2e-3), stage
    assert sum(delays.values()) * 1e9 == pytest.approx(1.5, abs=2e-3)


@pytest.mark.parametrize("bridge_ns", [0.03, 0.12])
def test_enable_stage_starts_at_the_buffer_input(bridge_ns):
    # The bridge moves between CLK and WLE; the enable stage is what is left of the 0.2 ns
    delays, _ = ch.stage_delays(read_path(TIMES_NS, q_times(0), bridge_ns=bridge_ns), VDD, start_s=5e-9)
    assert delays["bridge"] * 1e9 == pytest.approx(bridge_ns, abs=2e-3)
    assert delays["enable"] * 1e9 == pytest.approx(0.2 - bridge_ns, abs=2e-3)


def test_buffer_input_after_wle_fails():
    with pytest.raises(ch.CharacterizeError, match="wle"):
        ch.stage_delays(read_path(TIMES_NS, q_times(0), bridge_ns=0.3), VDD, start_s=5e-9)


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
    found = ch.failure_supply(supplies, linear_margins(supplies, 0.3), floor_mv=1.0)
    assert found == pytest.approx(0.3 + 1 / 400, abs=1e-9)
    margins = [400 * (supply - 0.2537) for supply in supplies]
    assert ch.failure_supply(supplies, margins) == pytest.approx(0.2537, abs=1e-9)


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
    assert ch.failure_supply(supplies, margins, floor_mv=1.0) == pytest.approx(0.4 + 1 / 41 * 0.1)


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


@pytest.mark.parametrize("kind", ["read", "hold", "write"])
def test_margin_deck_draws_every_seed_at_every_supply(kind):
    deck = ch.margin_deck(kind, Path("header.spice"), "* cells", (3, 7, 11), (0.2, 0.25))
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("setseed")] == ["setseed 3", "setseed 7", "setseed 11"] * 2
    # every sample sets its seed and supply and parses the deck again before it runs
    for index, line in enumerate(lines):
        if line.startswith("setseed"):
            assert lines[index + 1].startswith("alterparam vdd=") and lines[index + 2:index + 4] == ["reset", "run"]
    assert deck.count("alterparam vdd=0.25") == 3
    assert "$ROOT" not in deck and ".include header.spice" in deck
    assert sum(line.strip().lower().startswith((".dc", ".tran")) for line in lines) == 1
    assert deck.count("alter vbl dc=0") == (6 if kind == "hold" else 0)
    with pytest.raises(ch.CharacterizeError):
        ch.margin_deck("sense", Path("header.spice"), "* cells", (1,), (0.2,))


def test_bench_circuit_is_the_row_bench():
    circuit = ch.bench_circuit(ROOT / "benches/read_snm.sp")
    assert "XL BL IN_L OUT_L WL WWL VDD VSS st2_half" in circuit
    assert "RBL  BL   VDD 100" in circuit
    assert ".control" not in circuit.lower() and ".include" not in circuit.lower()
    assert ".dc VIN 0 {vdd} {vdd/900}" in circuit
    write = ch.bench_circuit(ROOT / "benches/write_margin.sp")
    assert ".ic v(xcell.q)={vdd} v(xcell.qb)=0" in write and ".tran 1n 2040n 0 1n" in write


def test_subcircuit_takes_the_named_cell():
    text = ".subckt st2_halfx A\nR1 A 0 1\n.ends\n.subckt st2_half A B\nR2 A B 1\n.ends st2_half\n"
    assert ch.subcircuit(text, "st2_half") == ".subckt st2_half A B\nR2 A B 1\n.ends st2_half"
    with pytest.raises(ch.CharacterizeError, match="st2_cell"):
        ch.subcircuit(text, "st2_cell")


def test_margin_cells_come_from_the_netlist_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    half = ".subckt st2_half BL IN OUT WL WWL VDD VSS\nR1 BL IN 1\n.ends st2_half\n"
    netlist.write_text(half + ".subckt st2_cell BL BR WL WWL VDD VSS\nR2 BL BR 1\n.ends st2_cell\n")
    cells = ch.margin_cells("write", netlist)
    assert "R1 BL IN 1" in cells and "R2 BL BR 1" in cells
    netlist.write_text(half)
    with pytest.raises(ch.CharacterizeError, match="st2_cell"):
        ch.margin_cells("write", netlist)


# ----------------------------------------------------------------------------
# Mismatch header
# ----------------------------------------------------------------------------
def libraries(tmp_path):
    mos = tmp_path / "cornerMOSlv.lib"
    mos.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    diode = tmp_path / "cornerDIO.lib"
    diode.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    return mos, diode


def test_mismatch_header_switches_only_libraries_that_have_it(tmp_path):
    mos, diode = libraries(tmp_path)
    header = f"* tt\n.lib {mos} mos_tt\n.lib {diode} dio_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n"
    lines = ch.mismatch_header(header).splitlines()
    assert lines == ["* tt", f".lib {mos} mos_tt_mismatch", f".lib {diode} dio_tt", ".temp 27", ".param vdd=1.2"]


def test_mismatch_header_keeps_other_options(tmp_path):
    mos, _ = libraries(tmp_path)
    header = f".lib {mos} mos_tt\n.options seed=4 reltol=1e-4\n"
    lines = ch.mismatch_header(header).splitlines()
    assert lines[1].split() == [".options", "reltol=1e-4"]


@pytest.mark.parametrize("section", ["dio_tt", "missing"])
def test_mismatch_header_without_a_mos_mismatch_fails(tmp_path, section):
    _, diode = libraries(tmp_path)
    path = diode if section == "dio_tt" else tmp_path / "none.lib"
    with pytest.raises(ch.CharacterizeError):
        ch.mismatch_header(f".lib {path} {section if section == 'dio_tt' else 'mos_tt'}\n")


# ----------------------------------------------------------------------------
# Write trip and statistics
# ----------------------------------------------------------------------------
def write_run(trip_bl_v, trip_br_v, vdd=0.9, stop_s=ch.WRITE_STOP_S):
    """Columns of a write margin run: BL falls 10 to 1010 ns and BR 1040 to 2040 ns, the cell flipping where
    each reaches its trip voltage; a trip of None never flips."""
    time = np.arange(0, stop_s + 0.5e-9, 1e-9)
    bl = np.interp(time, [0, 10e-9, 1010e-9, 1020e-9, 1030e-9], [vdd, vdd, 0, 0, vdd])
    br = np.interp(time, [0, 1040e-9, 2040e-9], [vdd, vdd, 0])
    q = np.full_like(time, vdd)
    if trip_bl_v is not None:
        flip_bl = np.argmax(bl <= trip_bl_v)
        q[flip_bl:] = 0
        if trip_br_v is not None:
            q[np.argmax((time > 1035e-9) & (br <= trip_br_v)):] = vdd
    return {"time": time, "bl": bl, "br": br, "xcell.q": q, "xcell.qb": vdd - q}


@pytest.mark.parametrize("trips, worst", [((0.40, 0.35), 350.0), ((0.35, 0.40), 350.0), ((0.2, 0.45), 200.0)])
def test_write_trip_known_answer_both_orders(trips, worst):
    assert ch.write_trip_mv(write_run(*trips)) == pytest.approx(worst, abs=2.0)


@pytest.mark.parametrize("trips", [(None, None), (0.4, None)])
def test_write_that_never_flips_scores_zero(trips):
    assert ch.write_trip_mv(write_run(*trips)) == 0.0


def test_write_run_cut_short_fails():
    with pytest.raises(ch.CharacterizeError, match="stops"):
        ch.write_trip_mv(write_run(None, None, stop_s=1500e-9))


def test_write_run_missing_node_fails():
    columns = write_run(0.4, 0.4)
    del columns["xcell.qb"]
    with pytest.raises(ch.CharacterizeError, match="xcell.qb"):
        ch.write_trip_mv(columns)


def test_write_sample_from_a_garbled_file_fails(tmp_path):
    tag = ch.sample_tag("write", 0.3, 5)
    (tmp_path / f"{tag}.txt").write_text("time v(bl) v(br) v(xcell.q) v(xcell.qb)\n0 0.3 0.3 0.3 oops\n")
    with pytest.raises(ch.CharacterizeError):
        ch.sample_margin_mv(tmp_path, "write", 0.3, 5)
    with pytest.raises(ch.CharacterizeError):
        ch.sample_margin_mv(tmp_path, "write", 0.3, 6)


def test_hold_sample_takes_the_smaller_bitline_level(tmp_path):
    cases = ROOT / "tests" / "cases"
    tag = ch.sample_tag("hold", 0.7, 1)
    for level, source in (("vdd", "snm_symmetric"), ("vss", "snm_unequal")):
        for side in ("left", "right"):
            (tmp_path / f"{tag}_{level}_{side}.txt").write_text((cases / f"{source}_{side}.txt").read_text())
    hold = ch.sample_margin_mv(tmp_path, "hold", 0.7, 1)
    unequal = 1e3 * ch.snm.snm(ch.snm.read_curve(cases / "snm_unequal_left.txt"),
                               ch.snm.read_curve(cases / "snm_unequal_right.txt"))
    symmetric = 1e3 * ch.snm.snm(ch.snm.read_curve(cases / "snm_symmetric_left.txt"),
                                 ch.snm.read_curve(cases / "snm_symmetric_right.txt"))
    assert hold == pytest.approx(min(unequal, symmetric))
    assert unequal != pytest.approx(symmetric)


def standard(count=100, seed=1):
    """count values of mean exactly 0 and sigma (n - 1) exactly 1."""
    values = np.random.default_rng(seed).normal(size=count)
    return (values - values.mean()) / values.std(ddof=1)


def test_statistic_known_answer():
    mean, sigma, figure = ch.statistic_mv([1, 2, 3, 4, 5])
    assert (mean, sigma) == (pytest.approx(3.0), pytest.approx(np.sqrt(2.5)))
    assert figure == pytest.approx(3.0 - 4 * np.sqrt(2.5))


@pytest.mark.parametrize("margins", [[5.0], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_statistic_bad_samples_fail(margins):
    with pytest.raises(ch.CharacterizeError):
        ch.statistic_mv(margins)


SEARCH_SUPPLIES = [round(0.10 + 0.02 * step, 3) for step in range(11)]


def linear_samples(supplies, sigma_mv=20.0):
    """Samples whose mean is 1000 mV/V above 0.1 V and whose sigma is sigma_mv: mean less 4 sigma reaches zero
    at 0.1 + 4 sigma / 1000 V."""
    return [(1000 * (supply - 0.1) + sigma_mv * standard()).tolist() for supply in supplies]


def test_statistical_boundary_known_answer():
    boundary, figures = ch.statistical_boundary(SEARCH_SUPPLIES, linear_samples(SEARCH_SUPPLIES))
    assert boundary == pytest.approx(0.18, abs=1e-9)
    assert figures[0] == pytest.approx(-80.0)


def test_statistical_boundary_moves_with_sigma():
    boundary, _ = ch.statistical_boundary(SEARCH_SUPPLIES, linear_samples(SEARCH_SUPPLIES, sigma_mv=40.0))
    assert boundary == pytest.approx(0.26, abs=1e-9)


def test_statistical_boundary_does_not_depend_on_order():
    samples = linear_samples(SEARCH_SUPPLIES)
    pairs = list(zip(SEARCH_SUPPLIES, samples))
    random.Random(2).shuffle(pairs)
    assert ch.statistical_boundary(*zip(*pairs))[0] == pytest.approx(0.18, abs=1e-9)


def test_statistical_boundary_unequal_counts_fail():
    samples = linear_samples(SEARCH_SUPPLIES)
    samples[3] = samples[3][:-1]
    with pytest.raises(ch.CharacterizeError, match="sample counts"):
        ch.statistical_boundary(SEARCH_SUPPLIES, samples)


@pytest.mark.parametrize("figures, expected", [
    ({}, (0.23, 0.25, 0.27)),
    ({0.23: 5.0, 0.25: 9.0, 0.27: 14.0}, (0.17, 0.19, 0.21)),
    ({0.23: -5.0, 0.25: -1.0, 0.27: -0.5}, (0.29, 0.31, 0.33)),
    ({0.23: -5.0, 0.25: 1.0, 0.27: 4.0}, None),
    ({0.25: 1.0, 0.23: -5.0, 0.27: 4.0}, None),
])
def test_next_supplies(figures, expected):
    assert ch.next_supplies(figures, 0.25) == expected


def test_next_supplies_stop_above_zero():
    assert ch.next_supplies({0.03: 5.0}) == ()


# ----------------------------------------------------------------------------
# Margin tables
# ----------------------------------------------------------------------------
def margin_file(path, kind, supplies, seeds=ch.SAMPLE_SEEDS, sigma_mv=20.0):
    samples = {supply: dict(zip(seeds, row)) for supply, row in zip(supplies, linear_samples(supplies, sigma_mv))}
    ch.save_margins(path, samples)
    return path


def test_margin_figures_known_answer(tmp_path):
    path = margin_file(tmp_path / "read_margins.csv", "read", [0.16, 0.18, 0.2, 0.9])
    figures = ch.margin_figures(path, "read")
    # the row's supply is no part of the bracket
    assert figures["read_fail_v"] == pytest.approx(0.18, abs=1e-6)
    assert figures["read_row_mean_mv"] == pytest.approx(800.0, abs=1e-3)
    assert figures["read_row_sigma_mv"] == pytest.approx(20.0, abs=1e-3)


def test_margin_figures_need_every_seed(tmp_path):
    path = margin_file(tmp_path / "hold_margins.csv", "hold", [0.16, 0.18, 0.2], seeds=ch.SAMPLE_SEEDS[:-1])
    with pytest.raises(ch.CharacterizeError, match="expected"):
        ch.margin_figures(path, "hold")


@pytest.mark.parametrize("text", ["", "supply,seed,margin\n0.2,1,3.0\n", "supply_v,seed,margin_mv\n0.2,1\n",
                                  "supply_v,seed,margin_mv\n0.2,1,x\n", "supply_v,seed,margin_mv\n0.2,1,nan\n",
                                  "supply_v,seed,margin_mv\n0.2,1,3.0\n0.2,1,4.0\n", "supply_v,seed,margin_mv\n"])
def test_garbled_margin_table_fails(tmp_path, text):
    path = tmp_path / "margins.csv"
    path.write_text(text)
    with pytest.raises(ch.CharacterizeError):
        ch.load_margins(path)


def test_missing_margin_table_fails(tmp_path):
    with pytest.raises(ch.CharacterizeError, match="no margin table"):
        ch.margin_figures(tmp_path / "write_margins.csv", "write")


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


# ----------------------------------------------------------------------------
# Failure supplies of the model
# ----------------------------------------------------------------------------
def boundary_tables(folder, boundaries, write_supplies=None):
    """Margin tables whose boundaries are at the given supplies (sigma 20 mV, slope 1000 mV/V)."""
    for kind, boundary in boundaries.items():
        offset = boundary - 0.18
        supplies = write_supplies if kind == "write" and write_supplies else [
            round(boundary - 0.02, 3), round(boundary, 3), round(boundary + 0.02, 3)]
        samples = {supply: dict(zip(ch.SAMPLE_SEEDS, row)) for supply, row in
                   zip(supplies, linear_samples([supply - offset for supply in supplies]))}
        ch.save_margins(Path(folder, f"{kind}_margins.csv"), samples)
    return folder


def test_failure_supplies_known_answer(tmp_path):
    tables = boundary_tables(tmp_path, {"read": 0.21, "hold": 0.15, "write": 0.28})
    found = ch.failure_supplies(ch.margin_tables(tables))
    assert found == {"read_fail_v": pytest.approx(0.21, abs=1e-6), "hold_fail_v": pytest.approx(0.15, abs=1e-6),
                     "write_fail_v": pytest.approx(0.28, abs=1e-6)}


@pytest.mark.parametrize("write, hold, expected", [(0.12, 0.15, 0.15), (0.15, 0.12, 0.15)])
def test_write_failure_supply_is_the_higher_of_write_and_hold(tmp_path, write, hold, expected):
    tables = boundary_tables(tmp_path, {"read": 0.21, "hold": hold, "write": write})
    found = ch.failure_supplies(ch.margin_tables(tables))
    assert found["write_fail_v"] == pytest.approx(expected, abs=1e-6)


def test_write_passing_below_the_hold_boundary_takes_it(tmp_path):
    # every write sample passes at 0.08 V, under the 0.15 V hold boundary
    boundary_tables(tmp_path, {"read": 0.21, "hold": 0.15, "write": 0.02}, write_supplies=[0.08])
    assert ch.margin_figures(tmp_path / "write_margins.csv", "write") == {"write_pass_v": 0.08}
    assert ch.failure_supplies(ch.margin_tables(tmp_path))["write_fail_v"] == pytest.approx(0.15, abs=1e-6)


def test_write_passing_only_above_the_hold_boundary_fails(tmp_path):
    boundary_tables(tmp_path, {"read": 0.21, "hold": 0.15, "write": 0.02}, write_supplies=[0.2])
    with pytest.raises(ch.CharacterizeError, match="hold boundary"):
        ch.failure_supplies(ch.margin_tables(tmp_path))


def test_read_passing_everywhere_fails(tmp_path):
    boundary_tables(tmp_path, {"read": 0.21, "hold": 0.15, "write": 0.28})
    ch.save_margins(tmp_path / "read_margins.csv",
                    {supply: dict(zip(ch.SAMPLE_SEEDS, (500 + 20 * standard()).tolist())) for supply in (0.3, 0.4)})
    with pytest.raises(ch.CharacterizeError, match="above"):
        ch.failure_supplies(ch.margin_tables(tmp_path))


def test_missing_hold_table_fails(tmp_path):
    boundary_tables(tmp_path, {"read": 0.21, "write": 0.28})
    with pytest.raises(ch.CharacterizeError, match="hold_margins.csv"):
        ch.failure_supplies(ch.margin_tables(tmp_path))

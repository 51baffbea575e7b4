# ============================================================================
# test_stimulus.py  Timing of the generated macro stimulus
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rawhide_pattern as seq  # noqa: E402

VDD = 0.9


def points(text, name):
    """(time in ns, level in V) pairs of a PWL source line, with {vdd} read as VDD."""
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    body = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", str(VDD)).split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(body[::2], body[1::2])]


def level_at(pairs, when):
    before = [level for time, level in pairs if time <= when]
    return before[-1]


def test_sequences_sleep_timing():
    cycles = seq.sequences_sequence()
    starts = seq.starts_ns(cycles)
    sleep = next(index for index, cycle in enumerate(cycles) if cycle.op == "sleep")
    begin, end = starts[sleep], starts[sleep + 1]
    text = seq.stimulus(cycles, "test")

    supply = points(text, "VDD")
    assert min(level for _, level in supply) == pytest.approx(seq.RETENTION_V)
    low = [time for time, level in supply if level == pytest.approx(seq.RETENTION_V)]
    assert begin < low[0] and low[-1] < end
    assert level_at(supply, end - seq.INPUT_LEAD_NS) == pytest.approx(VDD)

    clock = points(text, "VCLK")
    assert all(level == 0 for time, level in clock if begin + 13 < time < end)
    assert level_at(clock, end + 1) == pytest.approx(VDD)

    ret = points(text, "VRET")
    assert level_at(ret, starts[sleep - 2] - 1) == pytest.approx(VDD)
    assert level_at(ret, starts[sleep - 2] - seq.INPUT_LEAD_NS - 1) == 0
    assert level_at(ret, end - seq.INPUT_LEAD_NS - 1) == pytest.approx(VDD)
    assert level_at(ret, end - seq.INPUT_LEAD_NS + 1) == 0


def test_sequences_reads_expect_last_write():
    memory = {}
    for cycle in seq.sequences_sequence():
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        if cycle.op == "read":
            assert cycle.data == memory[cycle.address]
    assert len(memory) == seq.WORDS


def test_pattern_stimulus_keeps_a_steady_supply():
    text = seq.stimulus(seq.pattern_sequence(), "test")
    assert "VDD  vdd  0 {vdd}" in text
    assert "pulse(" in text


def test_power_up_state_sets_every_cell_once_with_opposite_nodes():
    text = seq.stimulus(seq.pattern_sequence(), "test")
    pairs = re.findall(r"v\(xcore\.xarray\.xr(\d+)c(\d+)_(qb?)\)=(\{vdd\}|0)", text)
    assert len(pairs) == 2 * seq.WORDS * seq.BITS
    state = {}
    for row, column, node, level in pairs:
        state.setdefault((int(row), int(column)), {})[node] = level
    assert len(state) == seq.WORDS * seq.BITS
    words = seq.power_up_words()
    for (row, column), nodes in state.items():
        assert nodes["q"] != nodes["qb"]
        assert (nodes["q"] == "{vdd}") == bool(words[row] >> column & 1)
    # a random state, not a constant or a stripe: both values in every row, and rows differ
    assert all(0 < word < 0xFFFF for word in words) and len(set(words)) > seq.WORDS // 2


@pytest.mark.parametrize("name", sorted(seq.STIMULI))
def test_committed_stimulus_is_current(name):
    """The committed files, power-up state included, are what the generator writes in a fresh process."""
    cycles, title = seq.STIMULI[name]
    committed = Path(__file__).resolve().parents[1] / "tests" / "cases" / name
    assert committed.read_text() == seq.stimulus(cycles(), title)

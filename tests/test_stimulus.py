"""Macro stimulus tests"""

import pytest

from phomap import stimulus
from phomap.stimulus import Cycle, WORD_MASK

VDD = 1.8


def crossings(points, level):
    """Return (time, direction) for each pass of a PWL wave through level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def signed_crossings(points, level):
    """Return crossing times, negative for a falling pass."""
    return [time * direction for time, direction in crossings(points, level)]


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) * (v1 - v0) / (t1 - t0)
    return points[-1][1]


# Expected data

def test_refresh_writes_back_the_read_word_not_d():
    cycles = [Cycle(), Cycle(write=3, data=0x1234),
              Cycle(read=3, write=3, data=0xBEEF, write_back=True), Cycle(read=3)]
    reads = stimulus.expected_reads(cycles)
    assert [(read.cycle, read.row, read.word) for read in reads] == [(2, 3, 0x1234), (3, 3, 0x1234)]


def test_write_back_without_read_uses_the_last_read():
    cycles = [Cycle(), Cycle(write=1, data=0x00FF), Cycle(write=2, data=0xF0F0), Cycle(read=1),
              Cycle(write=2, data=0x5555, write_back=True), Cycle(read=2)]
    assert stimulus.expected_reads(cycles)[-1].word == 0x00FF


def test_read_sees_earlier_writes_and_not_its_own_cycle():
    cycles = [Cycle(), Cycle(write=0, data=0xA5A5), Cycle(read=0, write=0, data=0x0F0F), Cycle(read=0)]
    assert [read.word for read in stimulus.expected_reads(cycles)] == [0xA5A5, 0x0F0F]


def test_d_is_kept_when_a_cycle_sets_none():
    cycles = [Cycle(), Cycle(data=0x8001), Cycle(write=5), Cycle(read=5)]
    assert stimulus.expected_reads(cycles)[0].word == 0x8001


def test_read_of_an_unwritten_row_raises():
    with pytest.raises(ValueError):
        stimulus.expected_reads([Cycle(), Cycle(read=4)])


def test_bad_cycles_raise():
    with pytest.raises(ValueError):
        Cycle(read=16)
    with pytest.raises(ValueError):
        Cycle(write=0, data=0x10000)
    with pytest.raises(ValueError):
        Cycle(write_back=True)


# Sequences

def test_typ_pattern_mixes_every_row_and_column():
    pattern = [stimulus.rotate(stimulus.TYP_PATTERN, row) for row in range(16)]
    assert pattern[1] == 0x4B87
    for row in range(16):
        assert 0 < pattern[row] < WORD_MASK
        assert pattern[row] != pattern[(row + 1) % 16]
    for bit in range(16):
        column = {(word >> bit) & 1 for word in pattern}
        assert column == {0, 1}


def test_typ_window_is_the_last_sixteen_cycles_with_a_refresh_every_fifth():
    cycles, window = stimulus.typ_sequence()
    assert len(cycles) == 65 and window == range(49, 65)
    refreshes = [index - window.start for index in window if cycles[index].write_back]
    assert refreshes == [4, 9, 14]
    assert all(cycles[index].read is not None for index in window)
    assert [cycles[window.start + slot].read for slot in refreshes] == [0, 1, 2]
    assert cycles[0] == Cycle()


@pytest.mark.parametrize("name", ["typ", "patterns"])
def test_every_bit_is_read_as_zero_and_as_one(name):
    if name == "typ":
        runs = [stimulus.typ_sequence()[0]]
    else:
        runs = [stimulus.march_sequence(), stimulus.checker_sequence()]
    seen = {(row, bit): set() for row in range(16) for bit in range(16)}
    for cycles in runs:
        for read in stimulus.expected_reads(cycles):
            for bit in range(16):
                seen[(read.row, bit)].add((read.word >> bit) & 1)
    assert all(values == {0, 1} for values in seen.values())


def test_pattern_runs_fit_the_cycle_limit_and_check_every_read():
    march, checker = stimulus.march_sequence(), stimulus.checker_sequence()
    print(f"march {len(march)} cycles, checker {len(checker)} cycles")
    assert len(march) == 97 and len(checker) == 81
    assert len(march) + len(checker) <= 200
    assert len(stimulus.expected_reads(march)) == 80
    assert len(stimulus.expected_reads(checker)) == 64
    assert march[0] == Cycle() and checker[0] == Cycle()


def test_checker_catches_a_write_back_that_takes_d():
    cycles = stimulus.checker_sequence()
    wrong = [Cycle(cycle.read, cycle.write, cycle.data) for cycle in cycles]
    good = stimulus.expected_reads(cycles)
    bad = stimulus.expected_reads(wrong)
    differing = [first for first, second in zip(good, bad) if first.word != second.word]
    assert len(differing) == 32


# Input timing

def test_every_input_switches_exactly_hold_after_its_edge():
    cycles, _ = stimulus.typ_sequence()
    waves = stimulus.input_waves(cycles, VDD)
    assert set(waves) == set(stimulus.input_names())
    clock = crossings(waves["clk"], VDD / 2)
    rising = [time for time, direction in clock if direction > 0]
    falling = [time for time, direction in clock if direction < 0]
    assert rising[:2] == pytest.approx([20.0, 120.0], abs=1e-9)
    assert falling[:2] == pytest.approx([70.0, 170.0], abs=1e-9)
    assert len(rising) == len(cycles)

    # read side after the falling edge of the cycle before
    for index in range(1, len(cycles)):
        switch = falling[index - 1] + stimulus.HOLD_NS
        for time, cycle in ((switch - 0.2, cycles[index - 1]), (switch + 0.2, cycles[index])):
            for row in range(16):
                assert level_at(waves[f"rsel{row}"], time) == (VDD if cycle.read == row else 0.0)
            assert level_at(waves["re"], time) == (VDD if cycle.read is not None else 0.0)

    # write side after the rising edge of its own cycle
    for index, cycle in enumerate(cycles):
        after = rising[index] + stimulus.HOLD_NS + 0.2
        before = rising[index] + stimulus.HOLD_NS - 0.2
        for row in range(16):
            assert level_at(waves[f"wsel{row}"], after) == (VDD if cycle.write == row else 0.0)
        assert level_at(waves["wb"], after) == (VDD if cycle.write_back else 0.0)
        if cycle.write is not None and not cycle.write_back:
            word = sum(1 << bit for bit in range(16) if level_at(waves[f"d{bit}"], after) == VDD)
            assert word == cycle.data
        if index and cycles[index - 1].write is not None:
            assert level_at(waves[f"wsel{cycles[index - 1].write}"], before) == VDD


def test_select_edges_sit_exactly_hold_after_clock_edges():
    cycles = [Cycle(), Cycle(read=2, write=7, data=0x0001), Cycle(), Cycle(read=2)]
    waves = stimulus.input_waves(cycles, VDD)
    assert signed_crossings(waves["rsel2"], VDD / 2) == pytest.approx([71.5, -171.5, 271.5], abs=1e-9)
    assert signed_crossings(waves["wsel7"], VDD / 2) == pytest.approx([121.5, -221.5], abs=1e-9)
    assert signed_crossings(waves["d0"], VDD / 2) == pytest.approx([121.5], abs=1e-9)
    assert crossings(waves["d1"], VDD / 2) == []
    edge = [time for time, _ in waves["wsel7"][1:3]]
    assert edge[1] - edge[0] == pytest.approx(stimulus.INPUT_EDGE_NS)


# Ripple

def test_ripple_collapses_inside_the_sensing_window():
    supply, ground = stimulus.ripple_waves(VDD, 2.0, 520.0)
    falls = [time for time, direction in crossings(supply, VDD) if direction < 0]
    rises = [time for time, direction in crossings(supply, VDD) if direction > 0]
    assert falls[:3] == pytest.approx([22.0, 72.0, 122.0], abs=1e-9)
    assert rises[:3] == pytest.approx([47.0, 97.0, 147.0], abs=1e-9)
    assert signed_crossings(ground, 0.0)[:2] == pytest.approx([22.0, -47.0], abs=1e-9)
    assert max(volts for _, volts in supply) == pytest.approx(VDD + 0.05)
    assert min(volts for _, volts in supply) == pytest.approx(VDD - 0.05)
    assert level_at(supply, 10.0) == pytest.approx(VDD + 0.05)
    assert level_at(ground, 30.0) == pytest.approx(0.05)
    assert supply[2][0] - supply[1][0] == pytest.approx(stimulus.RIPPLE_EDGE_NS)


def test_ripple_closes_every_write_in_the_collapsed_half():
    supply, ground = stimulus.ripple_waves(VDD, 88.0, 1020.0)
    falls = [time for time, direction in crossings(supply, VDD) if direction < 0]
    assert falls[:3] == pytest.approx([8.0, 58.0, 108.0], abs=1e-9)
    for cycle in range(1, 10):
        close = stimulus.rising_edge(cycle)
        assert level_at(supply, close) == pytest.approx(VDD - 0.05)
        assert level_at(ground, close) == pytest.approx(0.05)
        assert level_at(supply, close - 20.0) == pytest.approx(VDD + 0.05)


def test_pwl_text_is_strictly_increasing():
    cycles = stimulus.march_sequence()
    supply, _ = stimulus.ripple_waves(VDD, 2.0, stimulus.stop_time(cycles))
    for points in [supply] + list(stimulus.input_waves(cycles, VDD).values()):
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    text = stimulus.pwl([(0.0, 0.0), (21.4, 0.0), (21.6, 1.8)])
    assert text == "PWL(\n+ 0.0000n 0.0000 21.4000n 0.0000 21.6000n 1.8000)"


def test_a_strobe_only_cycle_raises_re_and_no_select():
    cycles = [Cycle(), Cycle(strobe=True)]
    read_side, _ = stimulus._levels(cycles)
    assert read_side[1]["re"] == 1 and read_side[0]["re"] == 0
    assert not any(read_side[1][f"rsel{row}"] for row in range(stimulus.ROWS))
    assert stimulus.expected_reads(cycles) == []
    with pytest.raises(ValueError, match="selects no row"):
        Cycle(read=2, strobe=True)

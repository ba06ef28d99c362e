"""Access and retention bench tests"""

import math
import pathlib

import pytest

from phomap import access, core_bench, kit, retention, stimulus
from phomap.core_bench import node
from phomap.decks import BenchError

VDD = 1.8
CASES = pathlib.Path(__file__).parent / "cases"


def ramp_waves(cycle, rwl_at, q_at, q_rises, extra=None):
    """Return waves with RWL rising at rwl_at and Q switching at q_at, ns after the cycle's edge."""
    edge = stimulus.rising_edge(cycle)
    times = [edge - 5, edge + rwl_at - 0.1, edge + rwl_at + 0.1, edge + q_at - 0.1, edge + q_at + 0.1, edge + 40]
    low, high = (0.0, VDD) if q_rises else (VDD, 0.0)
    waves = {
        "time": times,
        "v(vdd)": [VDD] * 6,
        "v(vss)": [0.0] * 6,
        node(f"rwl{access.ROW}"): [0, 0, VDD, VDD, VDD, VDD],
        "v(q0)": [low, low, low, low, high, high],
    }
    waves.update(extra or {})
    return waves


# Access time

def test_access_time_runs_from_the_rwl_edge_to_q():
    waves = ramp_waves(4, rwl_at=1.0, q_at=3.5, q_rises=True)
    assert access.access_time(waves, 4, 1) == pytest.approx(2.5, abs=1e-6)


def test_access_time_of_a_falling_q():
    waves = ramp_waves(5, rwl_at=0.8, q_at=2.0, q_rises=False)
    assert access.access_time(waves, 5, 0) == pytest.approx(1.2, abs=1e-6)


def test_q_moving_the_wrong_way_fails():
    waves = ramp_waves(4, rwl_at=1.0, q_at=3.5, q_rises=False)
    with pytest.raises(BenchError):
        access.access_time(waves, 4, 1)


def bitline_waves(cycle, rbl_rate, refbl_rate):
    """Return bitlines falling at constant rates in mV/ns from the cycle's edge."""
    edge = stimulus.rising_edge(cycle)
    times = [edge - 5] + [edge + step * 0.1 for step in range(0, 300)]
    fall = lambda rate: [VDD] + [VDD - rate * max(t - edge, 0) / 1000 for t in times[1:]]
    return {"time": times, "v(vdd)": [VDD] * len(times), "v(vss)": [0.0] * len(times),
            node("rbl"): fall(rbl_rate), node("refbl"): fall(refbl_rate)}


def test_fall_time_and_rate_ratio():
    waves = bitline_waves(access.READ_ONE, rbl_rate=60.0, refbl_rate=30.0)
    assert access.fall_time(waves, node("refbl"), access.READ_ONE) == pytest.approx(2.0, abs=0.01)
    ratio = access.fall_time(waves, node("rbl"), access.READ_ONE) / access.fall_time(waves, node("refbl"), access.READ_ONE)
    assert ratio == pytest.approx(0.5, abs=0.01)


def test_bitline_that_never_falls_fails():
    waves = bitline_waves(access.READ_ONE, rbl_rate=60.0, refbl_rate=0.0)
    with pytest.raises(BenchError):
        access.fall_time(waves, node("refbl"), access.READ_ONE)


def test_access_figure_is_the_slower_read_in_either_order():
    for one_at, zero_at in ((3.0, 2.0), (2.0, 3.0)):
        one = ramp_waves(access.READ_ONE, rwl_at=1.0, q_at=one_at, q_rises=True)
        zero = ramp_waves(access.READ_ZERO, rwl_at=1.0, q_at=zero_at, q_rises=False)
        assert max(access.access_time(one, access.READ_ONE, 1),
                   access.access_time(zero, access.READ_ZERO, 0)) == pytest.approx(max(one_at, zero_at) - 1.0, abs=1e-6)


# Cell currents

def test_current_ratio_of_printed_currents():
    assert access.current_ratio("i_one = -2.0e-05\ni_ref = -9.0e-06\n") == pytest.approx(0.45)


def test_current_ratio_refuses_missing_or_wrong_sign():
    with pytest.raises(BenchError):
        access.current_ratio("i_one = -2.0e-05\n")
    with pytest.raises(BenchError):
        access.current_ratio("i_one = 2.0e-05\ni_ref = -9.0e-06\n")


# Hold time

def test_hold_time_with_constant_current():
    # 5 fF falling 0.2 V at 2 pA takes 500 us
    hold = retention.hold_time([1.2, 1.1, 1.0], [-2e-12] * 3, [5e-15] * 3)
    assert hold == pytest.approx(500e-6, rel=1e-6)


def test_hold_time_with_exponential_current():
    # current halving every 0.1 V on the way down: integral of C exp(k dV) / I0
    levels = [1.2, 1.1, 1.0]
    currents = [-4e-12, -2e-12, -1e-12]
    slope = math.log(2) / 0.1
    expected = 5e-15 / 4e-12 * (math.exp(slope * 0.2) - 1) / slope
    assert retention.hold_time(levels, currents, [5e-15] * 3) == pytest.approx(expected, rel=1e-6)


def test_hold_time_of_a_rising_zero():
    hold = retention.hold_time([0.0, 0.5], [1e-12, 1e-12], [4e-15, 4e-15])
    assert hold == pytest.approx(2e-3, rel=1e-6)


def test_current_that_turns_back_never_trips():
    assert math.isinf(retention.hold_time([0.0, 0.3, 0.6], [3e-8, -1e-12, -1e-12], [5e-15] * 3))


def test_hold_time_needs_two_levels():
    with pytest.raises(BenchError):
        retention.hold_time([1.2], [-1e-12], [5e-15])


def test_margin_in_the_bit_s_favour():
    edge = stimulus.rising_edge(7)
    times = [edge, edge + 1.9, edge + 2.1, edge + 10]
    waves = {"time": times, "v(vdd)": [VDD] * 4, "v(vss)": [0.0] * 4,
             node("iso"): [0, 0, VDD, VDD], node("refbl"): [1.7] * 4, node("rbl"): [1.6] * 4}
    assert core_bench.input_difference(waves, 7, 1) == pytest.approx(100.0)
    assert core_bench.input_difference(waves, 7, 0) == pytest.approx(-100.0)


def test_worst_margin_in_either_order():
    assert retention.worst_margin([80.0, 120.0]) == 80.0
    assert retention.worst_margin([120.0, 80.0]) == 80.0
    with pytest.raises(BenchError):
        retention.worst_margin([80.0])


def test_drift_at_constant_current():
    # -2 pA on 5 fF for 10 us is -4 mV
    moved = retention.drift([1.2, 1.1, 1.0], [-2e-12] * 3, [5e-15] * 3, 10e-6)
    assert moved == pytest.approx(-4e-3, rel=1e-3)


def test_drift_stops_at_an_equilibrium():
    # current changes sign half-way between the two levels
    moved = retention.drift([0.0, 0.4], [1e-9, -1e-9], [5e-15, 5e-15], 10e-6)
    assert moved == pytest.approx(0.2, abs=2e-3)


# Read rows

def read_waves(reads, margins):
    """Return waves with Q holding each cycle's bit at its sample time and ISO rising 3 ns in.

    reads maps a cycle to the bit that Q shows, margins maps a cycle to REFBL - RBL in volts.
    """
    times, q, iso, refbl, rbl = [], [], [], [], []
    for cycle in range(6):
        edge = stimulus.rising_edge(cycle)
        level = VDD if reads.get(cycle, 0) else 0.0
        for offset, rising in ((0.5, 0.0), (2.9, 0.0), (3.1, VDD), (60.0, VDD), (95.0, 0.0)):
            times.append(edge + offset)
            q.append(level)
            iso.append(rising)
            refbl.append(1.7)
            rbl.append(1.7 - margins.get(cycle, 0.0))
    count = len(times)
    return {"time": times, "v(vdd)": [VDD] * count, "v(vss)": [0.0] * count, "v(q0)": q,
            node("iso"): iso, node("refbl"): refbl, node("rbl"): rbl,
            node(f"rwl{access.ROW}"): [0.0] * count}


def test_wrong_reads_are_counted_not_raised():
    waves = read_waves({access.READ_ONE: 0, access.READ_ZERO: 1}, {access.READ_ONE: 0.08, access.READ_ZERO: -0.05})
    figures = access.measure(waves)
    assert figures["read_errors"] == 2
    assert "t_ns" not in figures and "fall_ratio" not in figures


def test_read_margin_is_the_smaller_in_either_order():
    # Q shows the wrong bits, so no access time is taken and only the margins are read
    for one, zero in ((0.08, -0.12), (0.12, -0.08)):
        waves = read_waves({access.READ_ZERO: 1}, {access.READ_ONE: one, access.READ_ZERO: zero})
        figures = access.measure(waves)
        assert figures["read_margin_one_mv"] == pytest.approx(1000 * one)
        assert figures["read_margin_zero_mv"] == pytest.approx(-1000 * zero)
        assert figures["read_margin_mv"] == pytest.approx(80.0)


def test_read_margin_needs_iso():
    waves = read_waves({access.READ_ZERO: 1}, {access.READ_ONE: 0.08, access.READ_ZERO: -0.08})
    waves[node("iso")] = [0.0] * len(waves["time"])
    with pytest.raises(BenchError):
        access.measure(waves)



# Bitline lift and precharge release

def test_time_above_interpolates_both_crossings():
    # a triangle from 0 up to 100 mV and back over 4 ns is above 50 mV for 2 ns
    times, values = [0.0, 1.0, 3.0, 5.0, 6.0], [0.0, 0.0, 100.0, 0.0, 0.0]
    assert access.time_above(times, values, 50.0, 0.0, 6.0) == pytest.approx(2.0)
    assert access.time_above(times, values, 50.0, 3.0, 6.0) == pytest.approx(1.0)
    assert access.time_above(times, values, 150.0, 0.0, 6.0) == 0.0


def lift_waves(lifts):
    """Return waves in which ISO rises 3 ns into each strobe cycle and each bitline then stands its
    lift in volts above VDD for a time, as {(net, cycle): (volts, ns)}, falling back over 0.1 ns."""
    times = sorted({stimulus.rising_edge(cycle) + offset for cycle in range(7)
                    for offset in (0.0, 2.9, 3.1, 3.2, 60.0, 95.0)}
                   | {stimulus.rising_edge(cycle) + 3.2 + hold + step for (_, cycle), (_, hold) in lifts.items()
                      for step in (0.0, 0.1)})
    waves = {"time": times, "v(vdd)": [VDD] * len(times), "v(vss)": [0.0] * len(times)}
    waves[node("iso")] = [VDD if 3.0 < (time - stimulus.FIRST_EDGE_NS) % stimulus.PERIOD_NS < 60.0 else 0.0 for time in times]
    for net in ("rbl", "refbl"):
        values = []
        for time in times:
            cycle = int((time - stimulus.FIRST_EDGE_NS) // stimulus.PERIOD_NS)
            volts, hold = lifts.get((net, cycle), (0.0, 0.0))
            offset = time - stimulus.rising_edge(cycle)
            values.append(VDD + (volts if 3.2 - 1e-9 <= offset <= 3.2 + hold + 1e-9 else 0.0))
        waves[node(net)] = values
    return waves


def test_lift_is_the_worst_bitline_and_cycle_in_either_order():
    for rbl, refbl in (((0.2, 40.0), (0.1, 1.0)), ((0.1, 1.0), (0.2, 40.0))):
        waves = lift_waves({("rbl", access.READ_ONE): rbl, ("refbl", access.READ_ZERO): refbl,
                            ("rbl", 3): (0.06, 0.5)})
        figures = access.lift_figures(waves, access.STROBE_CYCLES)
        assert figures["bitline_peak_mv"] == pytest.approx(200.0)
        # 40 ns held, and three quarters of each 0.1 ns edge, where 200 mV ramps through 50 mV
        assert figures["bitline_high_ns"] == pytest.approx(40.0 + 2 * 0.075, abs=1e-6)
        assert figures["rbl_high_ns"] != figures["refbl_high_ns"]


def test_lift_needs_iso():
    waves = lift_waves({("rbl", access.READ_ONE): (0.2, 1.0)})
    waves[node("iso")] = [0.0] * len(waves["time"])
    with pytest.raises(BenchError):
        access.lift_figures(waves, access.STROBE_CYCLES)


def release_waves(saed_at, pre_fall_at):
    """Return waves with PRE_B high from 0.5 ns into each cycle until pre_fall_at, and SAED from saed_at to 70 ns."""
    times = sorted({stimulus.rising_edge(cycle) + offset for cycle in range(7)
                    for offset in (0.0, 0.4, 0.6, saed_at - 0.05, saed_at + 0.05, pre_fall_at - 0.05,
                                   pre_fall_at + 0.05, 70.0, 70.1)})
    waves = {"time": times, "v(vdd)": [VDD] * len(times), "v(vss)": [0.0] * len(times)}
    offsets = [(time - stimulus.FIRST_EDGE_NS) % stimulus.PERIOD_NS for time in times]
    ramp = lambda offset, at: min(1.0, max(0.0, (offset - at) / 0.1 + 0.5))
    waves[node("pre_b")] = [VDD * ramp(offset, 0.5) * (1 - ramp(offset, pre_fall_at)) for offset in offsets]
    waves[node("saed")] = [VDD * ramp(offset, saed_at) * (1 - ramp(offset, 70.0)) for offset in offsets]
    return waves


def test_precharge_release_after_saed_and_before():
    assert access.precharge_release(release_waves(6.0, 8.5), access.STROBE_CYCLES) == pytest.approx(2.5, abs=1e-6)
    assert access.precharge_release(release_waves(6.0, 4.0), access.STROBE_CYCLES) == pytest.approx(-2.0, abs=1e-6)


def test_precharge_release_needs_saed():
    waves = release_waves(6.0, 8.5)
    waves[node("saed")] = [0.0] * len(waves["time"])
    with pytest.raises(BenchError):
        access.precharge_release(waves, access.STROBE_CYCLES)


# Core deck

def core_settings(folder, netlist_text, header_text="* models\n"):
    netlist, header = folder / "netlist.spice", folder / "header.spice"
    netlist.write_text(netlist_text)
    header.write_text(header_text)
    return {"header": header, "netlist": netlist, "cells": CASES / "macro_cells.spice", "vdd": VDD}


def test_core_deck_refuses_a_netlist_without_the_drawn_core(tmp_path):
    settings = core_settings(tmp_path, ".subckt sense_amp inp inn iso sae q qb vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="phomap_core"):
        core_bench.deck_text("title", stimulus.access_sequence(), settings, access.SAVES)


def test_core_deck_takes_the_core_from_the_netlist(tmp_path):
    settings = core_settings(tmp_path, ".subckt phomap_core a b\n.ends\n.SUBCKT timing a b\n.ends\n")
    text = core_bench.deck_text("title", stimulus.access_sequence(), settings, access.SAVES)
    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    names = {pathlib.Path(path).name for path in included}
    assert {"rwl_driver.spice", "wwl_driver.spice", "write_driver.spice", "gc3t_ref.spice"} <= names
    assert not names & {"timing.spice", "phomap_core.spice", "bitcolumn.spice", "refcolumn.spice"}
    assert "cwirerbl" not in text and "cwirerefbl" not in text


def test_core_deck_skips_blocks_that_the_header_includes_from_the_project(tmp_path):
    header = f'.include "{kit.ROOT / "spice" / "gc3t_ref.spice"}"\n'
    settings = core_settings(tmp_path, ".subckt phomap_core a b\n.ends\n", header)
    text = core_bench.deck_text("title", stimulus.access_sequence(), settings, access.SAVES)
    assert not any(line.endswith("/gc3t_ref.spice") for line in text.splitlines() if line.startswith(".include"))


# Leakage ladder

CASE_LADDERS = {1: [1.19, 1.1, 1.0], 0: [-0.35, 0.0, 1.0]}


def ladder_table(ladders, value):
    """Return a ladder table holding value(quantity, state, bit, index) for every level."""
    lines = []
    for state in ("high", "low"):
        for quantity in ("current", "capacitance"):
            for bit, levels in ladders.items():
                lines += [f"{quantity}_{state}_{bit}_{index} = {value(quantity, state, bit, index):.6e}"
                          for index in range(len(levels))]
    return "\n".join(lines) + "\n"


def constant_ladder(current, capacitance):
    return lambda quantity, state, bit, index: current[bit] if quantity == "current" else capacitance


def test_ladder_levels_run_from_the_written_level_to_the_trip_level():
    for start, trip in ((1.19, 1.0), (-0.35, 1.0)):
        levels = retention.ladder_levels(start, trip)
        steps = [abs(later - earlier) for earlier, later in zip(levels, levels[1:])]
        assert len(levels) == retention.LADDER_LEVELS
        assert levels[0] == pytest.approx(start) and levels[-1] == pytest.approx(trip)
        assert all(step > 0 for step in steps)
        assert steps[0] < steps[-1] / 10


def test_ladder_deck_holds_the_hold_s_levels_at_both_rail_states():
    settings = {"vdd": VDD, "corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    deck = retention.ladder_deck(settings, CASE_LADDERS).splitlines()
    assert deck[0].startswith("phomap retention bench")
    options = [line for line in deck if line.startswith(".option")]
    assert options == [f".option num_threads=1 gmin={retention.GMIN:g}"] and retention.GMIN <= 1e-15
    assert "xcell1_2 vss vdd vss vss vss gc3t" in deck
    assert "xcell0_0 vdd vdd vss vss vss gc3t" in deck
    assert "vhold0_0 xcell0_0.sn vss dc -0.350000 ac 1" in deck
    assert deck.index("alter vsupply dc = 1.850000") < deck.index("alter vsupply dc = 1.750000")
    assert "alter vground dc = -0.050000" in deck and "alter vground dc = 0.050000" in deck
    assert len([line for line in deck if line.startswith("let ")]) == 4 * 6
    prints = [line for line in deck if line.startswith("print ")]
    assert prints and all(line.endswith(f">> {retention.LADDER_TABLE}") for line in prints)


def test_hold_time_of_a_constant_ladder():
    # 5 fF falling 0.19 V at 2 pA takes 475 us, and 4 fF rising 1.35 V at 1 pA takes 5.4 ms
    ladders = {1: retention.ladder_levels(1.19, 1.0), 0: retention.ladder_levels(-0.35, 1.0)}
    table = ladder_table(ladders, lambda quantity, state, bit, index:
                         ({1: -2e-12, 0: 1e-12}[bit] if quantity == "current" else {1: 5e-15, 0: 4e-15}[bit]))
    found = retention.ladder_from_table(table, ladders)
    assert retention.hold_time(*found[1]) == pytest.approx(475e-6, rel=1e-6)
    assert retention.hold_time(*found[0]) == pytest.approx(5.4e-3, rel=1e-6)


def test_current_away_from_the_trip_level_never_fails():
    ladders = {1: retention.ladder_levels(1.19, 1.0), 0: retention.ladder_levels(-0.35, 1.0)}
    table = ladder_table(ladders, constant_ladder({1: 2e-12, 0: -1e-12}, 5e-15))
    found = retention.ladder_from_table(table, ladders)
    assert math.isinf(retention.hold_time(*found[1]))
    assert math.isinf(retention.hold_time(*found[0]))


def test_rail_states_are_averaged_in_either_order():
    # -1 pA and -3 pA average to -2 pA, so 5 fF falls 0.19 V in 475 us
    ladders = {1: retention.ladder_levels(1.19, 1.0)}
    for high, low in ((-1e-12, -3e-12), (-3e-12, -1e-12)):
        table = ladder_table(ladders, lambda quantity, state, bit, index:
                             (high if state == "high" else low) if quantity == "current" else
                             (4e-15 if state == "high" else 6e-15))
        levels, currents, capacitances = retention.ladder_from_table(table, ladders)[1]
        assert currents == pytest.approx([-2e-12] * len(levels))
        assert capacitances == pytest.approx([5e-15] * len(levels))
        assert retention.hold_time(levels, currents, capacitances) == pytest.approx(475e-6, rel=1e-6)


def test_worst_hold_in_either_order():
    assert retention.worst_hold({1: 500.0, 0: 800.0}) == 500.0
    assert retention.worst_hold({1: 800.0, 0: 500.0}) == 500.0
    assert retention.worst_hold({1: math.inf, 0: 800.0}) == 800.0
    assert retention.worst_hold({1: 800.0, 0: math.inf}) == 800.0
    assert retention.worst_hold({1: math.inf, 0: math.inf}) is None


def test_equilibrium_where_the_current_turns_back():
    assert retention.equilibrium([0.0, 0.2, 0.4], [2e-12, 1e-12, -1e-12]) == pytest.approx(0.3)
    assert retention.equilibrium([1.2, 1.1, 1.0], [-1e-12, 1e-12, 1e-12]) == pytest.approx(1.15)
    assert retention.equilibrium([1.2, 1.1, 1.0], [1e-12, 1e-12, 1e-12]) == 1.2
    assert retention.equilibrium([1.2, 1.1, 1.0], [-1e-12] * 3) is None


def test_ladder_from_an_ngspice_table():
    text = (CASES / "retention_ladder_good.txt").read_text()
    found = retention.ladder_from_table(text, CASE_LADDERS)
    levels, currents, capacitances = found[1]
    assert levels == CASE_LADDERS[1]
    assert currents[0] == pytest.approx(-7.95045e-13)
    assert capacitances[2] == pytest.approx(8.210827e-15)

    # the stored 1 falls, the stored 0 rises from its written level and settles short of the trip level
    assert all(current < 0 for current in currents)
    assert retention.hold_time(*found[1]) == pytest.approx(8.27e-15 * 0.19 / 7.85e-13, rel=0.02)
    assert found[0][1][0] == pytest.approx((2.193262e-08 + 2.146307e-08) / 2)
    assert 0.0 < retention.equilibrium(*found[0][:2]) < 1.0
    assert math.isinf(retention.hold_time(*found[0]))


@pytest.mark.parametrize("case", ["retention_ladder_truncated.txt", "retention_ladder_garbled.txt"])
def test_broken_ngspice_table_fails(case):
    with pytest.raises(BenchError):
        retention.ladder_from_table((CASES / case).read_text(), CASE_LADDERS)


def test_empty_table_or_values_that_are_not_figures_fail():
    good = (CASES / "retention_ladder_good.txt").read_text()
    with pytest.raises(BenchError):
        retention.ladder_from_table("", CASE_LADDERS)
    for bad in ("nan", "inf", "-8.318075e-15", "0.0"):
        text = good.replace("capacitance_low_1_0 = 8.318075e-15", f"capacitance_low_1_0 = {bad}")
        assert text != good
        with pytest.raises(BenchError):
            retention.ladder_from_table(text, CASE_LADDERS)
    text = good.replace("current_high_0_1 = 7.750162e-13", "current_high_0_1 = nan")
    with pytest.raises(BenchError):
        retention.ladder_from_table(text, CASE_LADDERS)


def test_storage_nodes_must_be_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt phomap_core wbl vss\nX1 XCOLUMN_XCELL15_SN wwl15 wbl vss nfet\n"
                       "X2 xcolumn_xcell14_sn wwl14 wbl vss nfet\n.ends phomap_core\n")
    retention.check_storage_nodes(netlist)
    netlist.write_text(".subckt phomap_core wbl vss\nX1 xcolumn_xcell15_sn wwl15 wbl vss nfet\n.ends phomap_core\n")
    with pytest.raises(BenchError):
        retention.check_storage_nodes(netlist)


# Quiet cycles

def quiet_waves(collapse_step_mv=12.0, iso_step_mv=-3.0, iso_in_first=False):
    """Return two quiet cycles: RBL - REFBL steps across the collapse edge in the first, across ISO's rise in the second."""
    first, second = stimulus.rising_edge(access.QUIET_COLLAPSE), stimulus.rising_edge(access.QUIET_STROBE)
    collapse_start = first + access.QUIET_COLLAPSE_NS - stimulus.RIPPLE_EDGE_NS / 2
    collapse_stop = collapse_start + stimulus.RIPPLE_EDGE_NS
    iso_at = (first if iso_in_first else second) + 2.5
    times = [first - 5 + 0.01 * step for step in range(int((second + 20 - first + 5) / 0.01))]
    rbl, refbl, iso = [], [], []
    for time in times:
        moved = collapse_step_mv * min(max((time - collapse_start) / (collapse_stop - collapse_start), 0), 1)
        rising = min(max((time - iso_at) / 0.2, 0), 1)
        moved += iso_step_mv * rising
        refbl.append(1.80)
        rbl.append(1.80 + moved / 1000)
        iso.append(VDD * rising)
    return {"time": times, "v(vdd)": [VDD] * len(times), "v(vss)": [0.0] * len(times),
            node("rbl"): rbl, node("refbl"): refbl, node("iso"): iso}


def test_quiet_steps_across_the_collapse_and_iso_edges():
    figures = access.quiet_figures(quiet_waves())
    assert figures["quiet_collapse_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["quiet_iso_mv"] == pytest.approx(-3.0, abs=0.1)
    assert figures["quiet_at_iso_mv"] == pytest.approx(10.5, abs=0.1)


def test_quiet_signs_follow_rbl_less_refbl():
    figures = access.quiet_figures(quiet_waves(collapse_step_mv=-5.0, iso_step_mv=4.0))
    assert figures["quiet_collapse_mv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["quiet_iso_mv"] == pytest.approx(4.0, abs=0.1)


def test_a_strobe_in_the_collapse_cycle_fails():
    with pytest.raises(BenchError, match="ISO rises in cycle"):
        access.quiet_figures(quiet_waves(iso_in_first=True))


def test_the_quiet_rails_collapse_by_the_ripple_swing_and_return():
    supply, ground = access.quiet_rails(VDD)[1:]
    assert f" {VDD - stimulus.RIPPLE_MV / 1000:g} " in supply and supply.endswith(f"{VDD:g})")
    assert f" {stimulus.RIPPLE_MV / 1000:g} " in ground and ground.endswith(" 0)")

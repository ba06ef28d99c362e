"""Access and retention bench tests"""

import math

import pytest

from phomap import access, retention, stimulus
from phomap.core_bench import node
from phomap.macro_bench import BenchError

VDD = 1.8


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


def leak_waves(before, after):
    """Return a held-source current of before up to the step and after from it on."""
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    return {"time": times, "i(vhold)": [before if time < 4.0 else after for time in times]}


def test_capacitance_from_the_charge_step():
    # 10 mV onto 6 fF is 60 aC out of the source's positive terminal
    quiet = leak_waves(0.0, 0.0)
    assert retention.step_capacitance("step_charge = -6.0e-17\n", quiet) == pytest.approx(6e-15)
    with pytest.raises(BenchError):
        retention.step_capacitance("step_charge = 6.0e-17\n", quiet)
    with pytest.raises(BenchError):
        retention.step_capacitance("step_charge = abc\n", quiet)
    with pytest.raises(BenchError):
        retention.step_capacitance("mean_current = 1e-12\n", quiet)
    with pytest.raises(KeyError):
        retention.step_capacitance("step_charge = -6.0e-17\n", {"time": [0.0, 8.0]})


def test_capacitance_takes_off_the_leakage():
    # 20 nA of forward current over the 2.6 ns window is 52 aC, beside the step's 60 aC
    leak = 2e-8 * 2.6e-9
    text = f"step_charge = {-6.0e-17 + leak}\n"
    assert retention.step_capacitance(text, leak_waves(1.9e-8, 2.1e-8)) == pytest.approx(6e-15, rel=1e-6)


def test_margin_in_the_bit_s_favour():
    edge = stimulus.rising_edge(7)
    times = [edge, edge + 1.9, edge + 2.1, edge + 10]
    waves = {"time": times, "v(vdd)": [VDD] * 4, "v(vss)": [0.0] * 4,
             node("iso"): [0, 0, VDD, VDD], node("refbl"): [1.7] * 4, node("rbl"): [1.6] * 4}
    assert retention.hold_differential(waves, 7, 1) == pytest.approx(100.0)
    assert retention.hold_differential(waves, 7, 0) == pytest.approx(-100.0)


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

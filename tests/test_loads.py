"""Dummy load bench tests"""

import pathlib

import pytest

from phomap import loads
from phomap.decks import BenchError

VDD = 1.8
CORE = (pathlib.Path(__file__).parent / "cases" / "loads" / "core.spice").read_text()


# Netlists

def test_the_dummy_comes_out_with_its_capacitors():
    bare, taken = loads.without_dummy(CORE)
    assert taken == {"device": 3, "capacitor": 2}
    assert "xcolumn_xdummy" not in bare
    assert "X9 rbl rwl0" in bare and "Cw4 rbl vss" in bare


def test_a_core_without_a_dummy_fails():
    bare, _ = loads.without_dummy(CORE)
    with pytest.raises(BenchError, match="no RBL dummy"):
        loads.without_dummy(bare)


def test_the_live_amplifier_keeps_its_nets_and_maps_the_bitlines():
    lines = loads.live_amplifier(CORE, least=5)
    assert lines[0].split()[1:] == ["live_amp", "in", "partner", "iso", "sae", "vdd", "vss", "pre_b"]
    body = "\n".join(lines)
    assert "X0 in iso xsense_gn vdd" in body
    assert "X1 partner iso xsense_gp vdd" in body
    assert "X5 q qb vdd vdd" in body
    # a stray coupling to a column net goes to VSS, and the column's devices stay out
    assert "Cw5 xsense_dp vss" in body
    assert "X9" not in body and "xcolumn" not in body


def test_an_amplifier_device_on_a_foreign_net_fails():
    text = CORE.replace("X4 xsense_tail sae vss vss", "X4 xsense_tail rwl3 vss vss")
    with pytest.raises(BenchError, match="foreign net"):
        loads.live_amplifier(text, least=5)


# Measurement

def synthetic(c_bl_ff, c_vdd_ff, c_vss_ff, q_iso_fc, tilt=0.0):
    """Return RBL source current for a bitline of known capacitances, at 1 ps steps.

    c_bl_ff rises by tilt fF for each mV that RBL falls; the charge of each edge flows in its window.
    """
    times, currents = [], []
    slope = loads.SWING_MV / loads.RAMP_NS   # mV/ns
    ramp_stop = loads.RAMP_START_NS + loads.RAMP_NS
    rail = loads.RIPPLE_V
    edge = 1.0
    step = 0.001
    steps = int(loads.STOP_NS / step) + 1
    for index in range(steps):
        time = index * step
        current = 0.0
        if loads.RAMP_START_NS <= time <= ramp_stop:
            below = slope * (time - loads.RAMP_START_NS)
            current = (c_bl_ff + tilt * below) * 1e-15 * slope * 1e6
        # VDD falls by rail over edge ns: the bitline's source gives charge, current out of its + terminal
        if loads.VDD_EDGE_NS - edge / 2 <= time < loads.VDD_EDGE_NS + edge / 2:
            current += -c_vdd_ff * 1e-15 * rail / (edge * 1e-9)
        if loads.VSS_EDGE_NS - edge / 2 <= time < loads.VSS_EDGE_NS + edge / 2:
            current += c_vss_ff * 1e-15 * rail / (edge * 1e-9)
        if loads.ISO_EDGE_NS <= time < loads.ISO_EDGE_NS + 0.1:
            current += q_iso_fc * 1e-15 / 0.1e-9
        times.append(time)
        currents.append(current)
    return {"time": times, "i(vdrive)": currents}


def test_known_capacitances_and_charge_come_back():
    figures = loads.measure(synthetic(180.0, 60.0, 120.0, 5.5), VDD)
    assert figures["c_100"] == pytest.approx(180.0, rel=1e-3)
    assert figures["c_vdd"] == pytest.approx(60.0, rel=1e-2)
    assert figures["c_vss"] == pytest.approx(120.0, rel=1e-2)
    assert figures["q_iso"] == pytest.approx(5.5, rel=1e-2)


def test_the_capacitance_follows_the_bitline_level():
    figures = loads.measure(synthetic(180.0, 60.0, 120.0, 5.5, tilt=0.1), VDD)
    assert figures["c_50"] == pytest.approx(185.0, rel=1e-3)
    assert figures["c_250"] == pytest.approx(205.0, rel=1e-3)


def test_a_run_that_stops_early_fails():
    waves = synthetic(180.0, 60.0, 120.0, 5.5)
    short = {name: values[:20000] for name, values in waves.items()}
    with pytest.raises(BenchError, match="stops before"):
        loads.measure(short, VDD)


def runs(dummy, live):
    bare = {key: 10.0 for key in dummy}
    return {"without": bare, "with": {key: 10.0 + value for key, value in dummy.items()},
            "live": {key: 10.0 + value for key, value in live.items()}}


def shares(c_25=100.0, c_50=100.0, c_vdd=30.0, c_vss=70.0, q_iso=5.0):
    return {"c_25": c_25, "c_50": c_50, "c_100": 100.0, "c_150": 100.0, "c_200": 100.0, "c_250": 100.0,
            "c_275": 100.0, "c_vdd": c_vdd, "c_vss": c_vss, "q_iso": q_iso}


def test_each_terminal_error_is_the_dummy_against_the_live_inputs():
    figures = loads.compare(runs(shares(c_vdd=33.0, c_vss=68.6, q_iso=4.9), shares()))
    assert figures["c_vdd_err_pct"] == pytest.approx(10.0)
    assert figures["c_vss_err_pct"] == pytest.approx(-2.0)
    assert figures["q_iso_err_pct"] == pytest.approx(-2.0)
    assert figures["worst_err_pct"] == pytest.approx(10.0)
    assert figures["c_vdd_dummy_ff"] == pytest.approx(33.0)
    assert figures["c_vdd_live_ff"] == pytest.approx(30.0)


def test_the_worst_bitline_point_is_taken_in_either_order():
    first = loads.compare(runs(shares(c_25=97.0, c_50=104.0), shares()))
    second = loads.compare(runs(shares(c_25=104.0, c_50=97.0), shares()))
    assert first["cbl_err_pct"] == pytest.approx(4.0)
    assert second["cbl_err_pct"] == pytest.approx(4.0)
    lower = loads.compare(runs(shares(c_25=95.0, c_50=104.0), shares()))
    assert lower["cbl_err_pct"] == pytest.approx(-5.0)
    assert lower["worst_err_pct"] == pytest.approx(5.0)


def test_a_missing_run_fails():
    both = runs(shares(), shares())
    del both["live"]
    with pytest.raises(BenchError, match="no live run"):
        loads.compare(both)


def test_the_deck_holds_fifteen_live_copies_only_in_the_live_variant(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    settings = {"vdd": VDD, "header": header}
    amplifier = loads.live_amplifier(CORE, least=5)
    live = loads.deck_text("title", settings, tmp_path / "core.spice", "live", amplifier)
    bare = loads.deck_text("title", settings, tmp_path / "core.spice", "without", amplifier)
    assert sum(line.startswith("xlive") for line in live.splitlines()) == loads.COPIES
    assert "epartner partner 0 rbl 0 1" in live
    assert "live_amp" not in bare
    assert "method=gear" in bare


def test_refbl_loads_are_found_from_their_gate_nodes():
    assert loads.refbl_load_nets(CORE) == {"net_a", "net_d", "net_s"}
    bare, taken = loads.without_refbl_loads(CORE)
    assert taken == {"device": 3, "capacitor": 1}
    assert "X0 refbl iso xsense_gn" in bare and "net_" not in bare


def test_a_refbl_load_joined_to_the_live_amplifier_fails():
    text = CORE.replace("X12 net_d vss vdd vdd", "X12 net_d vss xsense_dn vdd")
    with pytest.raises(BenchError, match="live amplifier's net xsense_dn"):
        loads.refbl_load_nets(text)


def test_the_refbl_deck_drives_refbl_and_holds_rbl(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    amplifier = loads.live_amplifier(CORE, least=5)
    deck = loads.deck_text("title", {"vdd": VDD, "header": header}, tmp_path / "core.spice", "live", amplifier, "refbl")
    assert "vdrive refbl 0 pwl(" in deck and f"vheld rbl 0 {VDD}" in deck
    assert "xlive0 refbl partner" in deck and "epartner partner 0 refbl 0 1" in deck

"""Gate-node capacitance tests"""

import pathlib

import pytest

from phomap import gate_nodes
from phomap.decks import BenchError

CORE = (pathlib.Path(__file__).parent / "cases" / "gate_nodes" / "core.spice").read_text()


def test_known_capacitances_of_the_sampled_gate_nodes():
    figures = gate_nodes.report(CORE)
    assert figures["gp_ff"] == pytest.approx(4.0)
    assert figures["gn_ff"] == pytest.approx(2.5)
    assert figures["loads"] == 2
    assert figures["load_min_ff"] == pytest.approx(2.0)
    assert figures["load_max_ff"] == pytest.approx(2.5)
    assert figures["load_mean_ff"] == pytest.approx(2.25)
    assert figures["dummy_copies"] == 3
    assert figures["dummy_copy_ff"] == pytest.approx(2.5)
    assert figures["live_to_load_ff"] == pytest.approx(1.75)
    assert figures["gp_gn_ff"] == pytest.approx(1.5)


def test_the_worse_live_node_is_taken_in_either_order():
    swapped = CORE.replace("Cw0 live_p vss 3e-15", "Cw0 live_p vss 0.5e-15").replace(
        "Cw2 live_n vss 2e-15", "Cw2 live_n vss 4.5e-15")
    figures = gate_nodes.report(swapped)
    assert figures["gp_ff"] == pytest.approx(1.5)
    assert figures["gn_ff"] == pytest.approx(5.0)
    assert figures["live_to_load_ff"] == pytest.approx(2.75)


def test_a_missing_dummy_fails():
    text = "\n".join(line for line in CORE.splitlines() if "iso rbl" not in line and "rbl iso dummy" not in line)
    with pytest.raises(BenchError, match="dummy"):
        gate_nodes.report(text)


def test_a_live_amplifier_without_its_pair_fails():
    text = CORE.replace("X3 dn live_n tail", "X3 dn live_n other")
    with pytest.raises(BenchError, match="tail"):
        gate_nodes.report(text)


def test_a_garbled_capacitor_fails():
    with pytest.raises(BenchError, match="not a number"):
        gate_nodes.report(CORE.replace("Cw5 load_a vss 2e-15", "Cw5 load_a vss 2f-15x"))


def test_an_empty_netlist_fails():
    with pytest.raises(BenchError):
        gate_nodes.report("")


def test_the_bench_needs_a_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        gate_nodes.bench()

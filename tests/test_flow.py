"""Flow bench tests"""

import pathlib

import pytest

from phomap import flow
from phomap.decks import BenchError

CASES = pathlib.Path(__file__).parent / "cases"


def corner(name, case):
    return flow.parse_corner(flow.read_report(CASES / f"flow_{case}.txt"), name)


# Corner reports

def test_slow_report_gives_its_figures():
    assert corner("slow", "slow_good") == {
        "setup": 27.6249, "hold": 0.8671, "slew": 0, "cap": 0, "fanout": 0, "antenna": 0}


def test_negative_hold_keeps_its_sign():
    figures = corner("slow", "slow_tight_hold")
    assert figures["hold"] == -0.0473
    assert figures["antenna"] == 1


def test_electrical_counts_are_read():
    figures = corner("fast", "fast_tight_setup")
    assert (figures["slew"], figures["cap"], figures["fanout"]) == (2, 1, 0)


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(BenchError, match="names slow"):
        corner("fast", "slow_good")


@pytest.mark.parametrize("name, case", [("slow", "slow_truncated"), ("slow", "slow_garbled"),
                                        ("fast", "fast_no_paths")])
def test_unreadable_report_raises(name, case):
    with pytest.raises(BenchError):
        corner(name, case)


def test_missing_report_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flow.read_report(tmp_path / "slow.log")


# Worst over corners

def test_setup_worst_at_slow_and_hold_worst_at_fast():
    figures = flow.combine(0, {"slow": corner("slow", "slow_good"), "fast": corner("fast", "fast_good")})
    assert figures["setup_slack_ns"] == 27.6249
    assert figures["hold_slack_ns"] == 0.1982
    assert figures["setup_slack_fast_ns"] == 29.1007
    assert figures["hold_slack_slow_ns"] == 0.8671
    assert figures["violations"] == 0


def test_setup_worst_at_fast_and_hold_worst_at_slow():
    figures = flow.combine(3, {"slow": corner("slow", "slow_tight_hold"), "fast": corner("fast", "fast_tight_setup")})
    assert figures["setup_slack_ns"] == 12.7310
    assert figures["hold_slack_ns"] == -0.0473
    assert figures["setup_slack_slow_ns"] == 31.2045
    assert figures["hold_slack_fast_ns"] == 0.4420
    # three DRC markers, one antenna net, two slew and one capacitance violator
    assert (figures["drc_violations"], figures["antenna_violations"], figures["electrical_violations"]) == (3, 1, 3)
    assert figures["violations"] == 7


def test_missing_corner_raises():
    with pytest.raises(BenchError, match="fast"):
        flow.combine(0, {"slow": corner("slow", "slow_good")})


# DRC report

def test_drc_markers_are_counted():
    assert flow.count_drc(flow.read_report(CASES / "flow_drc_markers.txt")) == 3


def test_clean_drc_report_is_empty():
    assert flow.count_drc(flow.read_report(CASES / "flow_drc_clean.txt")) == 0


def test_garbled_drc_report_raises():
    with pytest.raises(BenchError):
        flow.count_drc(flow.read_report(CASES / "flow_drc_garbled.txt"))


# Command

def test_missing_tool_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None)
    assert flow.main(["--out", str(tmp_path)]) == 1


def test_bench_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) != 0

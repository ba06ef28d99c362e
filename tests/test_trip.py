"""Trip point bench tests"""

import pytest

from phomap import access, trip
from phomap.decks import BenchError

VDD = 1.8


def bisect_log(trips_mv, swapped=False, held=VDD, drop=None):
    """Return the lines that the deck echoes for an amplifier with the given trip point at each level."""
    lines = ["ngspice banner", "Note: Simulation executed from .control section"]
    for level in trip.LEVELS_MV:
        threshold = trips_mv[level] / 1000
        low, high = -trip.BRACKET_MV / 1000, trip.BRACKET_MV / 1000
        for step in range(trip.STEPS + 2):
            difference = low if step == 0 else high if step == 1 else (low + high) / 2
            reads_one = difference > threshold
            out = (held if reads_one else -held) * (-1 if swapped else 1)
            if (level, step) != drop:
                lines.append(f"{trip.MARK} {level} {step} {difference:.9g} {out:.6g}")
            if step > 1 and reads_one:
                high = difference
            elif step > 1:
                low = difference
    return "\n".join(lines)


def run_figures(text, tmp_path):
    folder = tmp_path / "trip"
    folder.mkdir()
    (folder / "ngspice.log").write_text(text)
    return trip.figures(folder / "trip.spice", VDD)


def test_known_trip_points_are_found_within_the_resolution(tmp_path):
    result = run_figures(bisect_log({"zero": -13.0, "one": 6.0}), tmp_path)
    resolution = 2 * trip.BRACKET_MV / 2 ** trip.STEPS
    assert result["trip_zero_mv"] == pytest.approx(-13.0, abs=resolution)
    assert result["trip_one_mv"] == pytest.approx(6.0, abs=resolution)
    assert result["trip_abs_mv"] == pytest.approx(13.0, abs=resolution)


@pytest.mark.parametrize("zero, one", [(1.5, -9.0), (-9.0, 1.5), (9.0, -1.5), (-1.5, 9.0)])
def test_the_larger_magnitude_is_taken_in_either_order(zero, one, tmp_path):
    result = run_figures(bisect_log({"zero": zero, "one": one}), tmp_path)
    assert result["trip_abs_mv"] == pytest.approx(9.0, abs=1.0)


def test_a_trip_point_beyond_the_bracket_reports_the_bracket_edge(tmp_path):
    result = run_figures(bisect_log({"zero": -70.0, "one": 55.0}), tmp_path)
    assert result["trip_zero_mv"] == pytest.approx(-trip.BRACKET_MV)
    assert result["trip_one_mv"] == pytest.approx(trip.BRACKET_MV)


def test_swapped_outputs_fail(tmp_path):
    with pytest.raises(BenchError, match="swapped"):
        run_figures(bisect_log({"zero": 2.0, "one": 2.0}, swapped=True), tmp_path)


def test_an_unresolved_output_fails(tmp_path):
    with pytest.raises(BenchError, match="unresolved"):
        run_figures(bisect_log({"zero": 2.0, "one": 2.0}, held=0.05), tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(BenchError, match="echoed steps"):
        run_figures(bisect_log({"zero": 2.0, "one": 2.0}, drop=("one", 4)), tmp_path)


def test_a_garbled_line_fails(tmp_path):
    text = bisect_log({"zero": 2.0, "one": 2.0}) + f"\n{trip.MARK} zero 3 nan-ish x"
    with pytest.raises(BenchError, match="unparsed"):
        run_figures(text, tmp_path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        trip.figures(tmp_path / "trip.spice", VDD)


def test_latch_margins_take_the_trip_point_from_a_one_and_give_it_to_a_zero():
    figures = {"read_margin_one_mv": 90.0, "read_margin_zero_mv": 80.0}
    result = access.latch_margins(figures, {"trip_one_mv": -6.0, "trip_zero_mv": -12.0})
    assert result["latch_margin_one_mv"] == pytest.approx(96.0)
    assert result["latch_margin_zero_mv"] == pytest.approx(68.0)
    assert result["latch_margin_mv"] == pytest.approx(68.0)


@pytest.mark.parametrize("one, zero, least", [(70.0, 90.0, 70.0), (90.0, 70.0, 70.0)])
def test_latch_margin_takes_the_smaller_in_either_order(one, zero, least):
    figures = {"read_margin_one_mv": one, "read_margin_zero_mv": zero}
    result = access.latch_margins(figures, {"trip_one_mv": 0.0, "trip_zero_mv": 0.0})
    assert result["latch_margin_mv"] == pytest.approx(least)


def test_the_deck_bisects_both_levels_on_the_drawn_core(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt phomap_core a b\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n"
                     ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    settings = {"header": tmp_path / "header.spice", "netlist": netlist, "cells": cells, "vdd": 1.62}
    text = trip.deck_text("title", settings)
    assert "alterparam common = 1.5800" in text and "alterparam common = 1.5000" in text
    assert "vrefbl refbl_source 0 {common + diff / 2}" in text
    assert text.count("tran ") == 2


def test_a_netlist_without_the_drawn_core_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt phomap a b\n.ends\n")
    with pytest.raises(BenchError, match="drawn core"):
        trip.deck_text("title", {"header": "h", "netlist": netlist, "cells": "c", "vdd": 1.8})


def test_a_barely_resolved_bisection_run_still_decides(tmp_path):
    text = bisect_log({"zero": -13.0, "one": 6.0}).splitlines()
    text = [line.replace(" 1.8", " 0.002").replace(" -1.8", " -0.002") if line.split()[2:3] == ["5"] else line
            for line in text]
    result = run_figures("\n".join(text), tmp_path)
    assert result["trip_zero_mv"] == pytest.approx(-13.0, abs=1.0)

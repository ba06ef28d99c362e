"""Kit rule deck tests"""

import pathlib

import gdstk
import pytest

from phomap import kit_rules
from phomap.decks import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
          "nsdm": (93, 44), "psdm": (94, 20)}


def layout(folder, name, shapes, top=None):
    """Write a GDS of rectangles given as (layer, x0, y0, x1, y1), top cell named after the file."""
    library = gdstk.Library()
    cell = library.new_cell(top or name)
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tap_in(implant, left):
    """A 0.41 x 2 um tap, its implant 0.2 um past it but for 'left' um on its left side."""
    return [("tap", 0, 0, 0.41, 2.0), (implant, -left, -0.2, 0.61, 2.2)]


def cuts_on_tap(*cuts):
    """Contact cuts (x0, y0, x1, y1) on a 1 x 0.5 um tap well inside its psdm."""
    return [("tap", 0, 0, 1.0, 0.5), ("psdm", -0.2, -0.2, 1.2, 0.7)] + [("licon",) + cut for cut in cuts]


def contact_in_npc(left):
    """A poly contact, its npc 0.2 um past it but for 'left' um on its left side."""
    return [("poly", 0, 0, 0.5, 0.5), ("licon", 0.165, 0.165, 0.335, 0.335), ("npc", 0.165 - left, -0.2, 0.7, 0.7)]


# Each case stands in its own 10 um slot of one layout, so that one KLayout run judges them all.
PITCH = 10
BOARD = {
    "psdm_short_left": tap_in("psdm", 0.1),
    "psdm_at_bar": tap_in("psdm", 0.125),
    "psdm_just_short": tap_in("psdm", 0.12),
    "psdm_wide": tap_in("psdm", 0.25),
    "nsdm_short_top": [("tap", 0, 0, 0.41, 2.0), ("nsdm", -0.2, -0.2, 0.61, 2.1)],
    "tap_flush": [("tap", 0, 0, 3.26, 0.41), ("psdm", 0, -0.125, 3.26, 0.535)],
    "butting": [("diff", 0, 0, 1.0, 0.5), ("psdm", -0.2, -0.2, 1.0, 0.7),
                ("tap", 1.0, 0, 1.5, 0.5), ("nsdm", 1.0, -0.2, 1.7, 0.7)],
    "implant_across_diff": [("diff", 0, 0, 1.0, 0.5), ("psdm", -0.2, -0.2, 0.6, 0.7),
                            ("nsdm", 0.6, -0.2, 1.2, 0.7)],
    "npc_short_left": contact_in_npc(0.06),
    "npc_just_short": contact_in_npc(0.095),
    "npc_at_bar": contact_in_npc(0.1),
    "no_npc": contact_in_npc(0.1)[:2],
    "diffusion_contact": [("tap", 0, 0, 0.5, 0.5), ("psdm", -0.2, -0.2, 0.7, 0.7),
                          ("licon", 0.165, 0.165, 0.335, 0.335)],
    "cuts_merged": cuts_on_tap((0.1, 0.165, 0.27, 0.335), (0.105, 0.165, 0.275, 0.335)),
    "cuts_apart": cuts_on_tap((0.1, 0.165, 0.27, 0.335), (0.44, 0.165, 0.61, 0.335)),
    "cut_tall": cuts_on_tap((0.1, 0.165, 0.27, 0.34)),
    "cut_small": cuts_on_tap((0.1, 0.17, 0.26, 0.33)),
    "cut_wide_beside_square": cuts_on_tap((0.1, 0.165, 0.27, 0.335), (0.27, 0.335, 0.79, 0.505)),
}


@pytest.fixture(scope="module")
def board(tmp_path_factory):
    """Return {case: {rule: [(x, y) within the case's slot]}} from one run over every case."""
    folder = tmp_path_factory.mktemp("board")
    shapes = [(layer, x0 + PITCH * index, y0, x1 + PITCH * index, y1)
              for index, case in enumerate(BOARD.values()) for layer, x0, y0, x1, y1 in case]
    found = kit_rules.check(layout(folder, "board", shapes), folder)
    names = list(BOARD)
    placed = {name: {rule: [] for rule in kit_rules.RULES} for name in names}
    for rule, places in found.items():
        for x, y in places:
            index = int((x + PITCH / 2) // PITCH)
            placed[names[index]][rule].append((x - PITCH * index, y))
    return placed


def counts(found):
    return {rule: len(places) for rule, places in found.items() if places}


# Implant enclosure

def test_short_enclosure_is_flagged_on_its_own_side(board):
    assert counts(board["psdm_short_left"]) == {"psd.5a": 1}
    x, y = board["psdm_short_left"]["psd.5a"][0]
    assert x == pytest.approx(0.0125, abs=1e-3) and y == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("case, count", [("psdm_at_bar", 0), ("psdm_just_short", 1), ("psdm_wide", 0)])
def test_enclosure_bar_is_0_125_um(board, case, count):
    assert len(board[case]["psd.5a"]) == count


def test_nsdm_is_judged_as_its_own_rule(board):
    assert counts(board["nsdm_short_top"]) == {"nsd.5a": 1}
    assert board["nsdm_short_top"]["nsd.5a"][0] == (pytest.approx(0.205, abs=1e-3), pytest.approx(1.9875, abs=1e-3))


def test_tap_flush_with_its_implant_is_flagged_at_both_ends(board):
    assert sorted(x for x, _ in board["tap_flush"]["psd.5a"]) == [pytest.approx(0.0625, abs=1e-3),
                                                                   pytest.approx(3.1975, abs=1e-3)]


def test_butting_edge_is_exempt(board):
    assert counts(board["butting"]) == {}


def test_implant_edge_across_diffusion_is_flagged(board):
    found = board["implant_across_diff"]
    assert counts(found) == {"psd.5a": 1, "nsd.5a": 1}
    assert found["psd.5a"][0][0] < 0.6 < found["nsd.5a"][0][0]


# npc enclosure of poly contacts

@pytest.mark.parametrize("case, count", [("npc_short_left", 1), ("npc_just_short", 1), ("npc_at_bar", 0)])
def test_npc_bar_is_0_1_um(board, case, count):
    assert counts(board[case]) == ({"licon.15": count} if count else {})


def test_contact_without_npc_is_flagged(board):
    assert board["no_npc"]["licon.15"] == [(pytest.approx(0.25), pytest.approx(0.25))]


def test_diffusion_contact_needs_no_npc(board):
    assert counts(board["diffusion_contact"]) == {}


# Contact cut size

def test_cuts_drawn_5_nm_apart_are_one_wide_cut(board):
    assert counts(board["cuts_merged"]) == {"licon.1": 1}
    assert board["cuts_merged"]["licon.1"][0] == (pytest.approx(0.1875, abs=1e-3), pytest.approx(0.25, abs=1e-3))


def test_lone_cuts_of_0_17_um_pass(board):
    assert counts(board["cuts_apart"]) == {}


@pytest.mark.parametrize("case", ["cut_tall", "cut_small"])
def test_cut_must_be_exactly_0_17_um_each_way(board, case):
    assert counts(board[case]) == {"licon.1": 1}


def test_cuts_touching_at_a_corner_are_flagged_as_one_shape(board):
    # merging joins them, so a square touching a wide cut is not passed as a square
    assert board["cut_wide_beside_square"]["licon.1"] == [(pytest.approx(0.445, abs=1e-3), pytest.approx(0.335, abs=1e-3))]


# Inputs that must fail

def test_missing_layout_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        kit_rules.check(tmp_path / "absent.gds", tmp_path)
    assert kit_rules.main([str(tmp_path / "absent.gds"), "--out", str(tmp_path)]) == 1


def test_top_cell_of_another_name_fails(tmp_path):
    path = layout(tmp_path, "case", tap_in("psdm", 0.2), top="other")
    with pytest.raises(BenchError, match="klayout stopped"):
        kit_rules.check(path, tmp_path)


@pytest.mark.parametrize("case, message", [("garbled", "cannot be read"), ("no_licon", "no licon.15 section"),
                                           ("edge_pair", "not a polygon")])
def test_unreadable_report_fails(case, message):
    with pytest.raises(BenchError, match=message):
        kit_rules.read_report(CASES / f"kit_rules_{case}.lyrdb")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        kit_rules.read_report(tmp_path / "case.lyrdb")


def test_markers_fail_the_command(tmp_path, capsys):
    path = layout(tmp_path, "flush", [("tap", 0, 0, 3.26, 0.41), ("psdm", 0, -0.125, 3.26, 0.535)])
    assert kit_rules.main([str(path), "--out", str(tmp_path)]) == 1
    assert "flush/psd.5a: 2 at" in capsys.readouterr().out

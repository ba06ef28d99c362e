"""Sequencer bench tests"""

import pathlib

import pytest

from phomap import sequencer
from phomap.decks import BenchError

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Bench output

def test_good_output_parses_to_its_figures():
    figures, centroids = sequencer.bench_figures(case("sequencer_good.txt"))
    assert figures["failures"] == 0
    assert figures["read_latency_cycles"] == 2
    assert figures["hold_us"] == 1500.0
    assert figures["refreshes"] == 3311
    assert figures["cycles"] == 16556
    assert (figures["centroids"], figures["centroid_misses"], figures["centroid_strays"]) == (13, 0, 0)
    assert figures["centroid_error_max"] == 0.5
    assert len(centroids) == 13
    assert centroids[0] == {"image": "discs", "object": 0, "pixels": 21, "true": (4.0, 4.0),
                            "found": (3.5, 3.5), "error": 0.5, "period": 2}
    assert centroids[-1]["image"] == "squares" and centroids[-1]["found"] == (9.5, 9.5)


def test_fault_output_counts_its_failures():
    text = case("sequencer_fault.txt")
    figures, _ = sequencer.bench_figures(text)
    assert figures["failures"] == 8
    assert len(sequencer.failure_lines(text)) == 8
    assert "FAIL hold: row 15 read back fffX after 1500 us, written ffff" in text


def test_a_missed_object_parses_as_a_miss():
    text = case("sequencer_good.txt")
    found = "centroid discs object 0 pixels 21 true 4.00 4.00 found 3.5 3.5 error 0.50 period 2"
    assert found in text
    text = text.replace(found, "centroid discs object 0 pixels 21 true 4.00 4.00 found none\n"
                               "FAIL discs: no CENTRE within 1.0 pixel of object 0 at 4.00 4.00")
    text = text.replace("sequencer centroid_misses = 0", "sequencer centroid_misses = 1")
    text = text.replace("sequencer failures = 0", "sequencer failures = 1")
    figures, centroids = sequencer.bench_figures(text)
    assert figures["failures"] == 1 and figures["centroid_misses"] == 1
    assert centroids[0]["found"] is None


def test_output_cut_before_done_raises():
    text = case("sequencer_good.txt")
    with pytest.raises(BenchError, match="before 'done'"):
        sequencer.bench_figures(text[:text.index("sequencer checks")])
    with pytest.raises(BenchError):
        sequencer.bench_figures("")


@pytest.mark.parametrize("old, new", [
    ("sequencer failures = 0", "sequencer failures = none"),
    ("sequencer failures = 0", "sequencer failures = nan"),
    ("sequencer failures = 0", "sequencer failures 0"),
    ("sequencer refreshes = 3311\n", ""),
    ("sequencer checks", "sequencer failures = 0\nsequencer checks"),
    ("sequencer done", "sequencer done\nsequencer done"),
    ("found 3.5 3.5 error 0.50 period 2", "found 3.5 error 0.50 period 2"),
    ("found 3.5 3.5 error 0.50 period 2", "found 3.5 3.5 error half period 2"),
    ("centroid mixed object 1 pixels 21 true 3.00 11.00 found 2.5 10.5 error 0.50 period 2\n", ""),
])
def test_garbled_output_raises(old, new):
    text = case("sequencer_good.txt")
    assert old in text
    with pytest.raises(BenchError):
        sequencer.bench_figures(text.replace(old, new, 1))


def test_fail_lines_must_agree_with_the_count():
    text = case("sequencer_fault.txt")
    line = sequencer.failure_lines(text)[0]
    with pytest.raises(BenchError, match="FAIL lines"):
        sequencer.bench_figures(text.replace(line + "\n", ""))
    with pytest.raises(BenchError, match="FAIL lines"):
        sequencer.bench_figures(case("sequencer_good.txt") + "FAIL edge 9: rd_valid 1, expected 0\n")


# Reset test output

def test_reset_output_parses():
    assert sequencer.reset_figures(case("sequencer_reset_good.txt")) == {"output_bits": 68, "samples": 23,
                                                                          "unknowns": 0}
    figures = sequencer.reset_figures(case("sequencer_reset_unknown.txt"))
    assert figures["unknowns"] == 16 and figures["samples"] == 23


def test_garbled_reset_output_raises():
    good = case("sequencer_reset_good.txt")
    for text in (good.replace("reset done", ""), good.replace("reset unknowns = 0\n", ""),
                 good.replace("reset unknowns = 0", "reset unknowns = x"),
                 good.replace("reset unknowns = 0", "reset unknowns = 4"),
                 good.replace("reset unknowns = 0", "reset unknowns = 69")):
        with pytest.raises(BenchError):
            sequencer.reset_figures(text)
    unknown = case("sequencer_reset_unknown.txt")
    with pytest.raises(BenchError, match="FAIL lines"):
        sequencer.reset_figures(unknown.replace("reset unknowns = 16", "reset unknowns = 0"))


# Images

def test_images_are_16_by_16_with_objects():
    paths = sorted(sequencer.IMAGES.glob(sequencer.IMAGE_GLOB))
    assert len(paths) >= 4
    for path in paths:
        rows = sequencer.read_image(path)
        assert len(rows) == 16 and all(len(row) == 16 for row in rows)


def test_frames_put_column_c_in_bit_c(tmp_path):
    rows = ["0" * 16] * 16
    rows[2] = "1100000000000001"
    path = tmp_path / "objects_corner.txt"
    path.write_text("\n".join(rows) + "\n")
    lines = sequencer.frames_text([path]).splitlines()
    assert lines[:2] == ["images 1", "image corner"]
    assert lines[2 + 2] == "8003"
    assert len(lines) == 2 + 16


@pytest.mark.parametrize("change", ["short line", "bad character", "missing line", "no object"])
def test_bad_image_raises(tmp_path, change):
    rows = ["0" * 16] * 16
    rows[5] = "0001111000000000"
    if change == "short line":
        rows[5] = rows[5][:15]
    elif change == "bad character":
        rows[5] = rows[5].replace("1", "#")
    elif change == "missing line":
        rows = rows[:15]
    else:
        rows[5] = "0" * 16
    path = tmp_path / "objects_bad.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError):
        sequencer.read_image(path)


# Icarus runs

def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        sequencer.run(tmp_path / "run")


def test_command_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer.main([]) == 1


def test_reset_test_in_icarus(tmp_path):
    sequencer.tools()
    binary = sequencer.compile_bench(tmp_path, "reset", "tb_reset", [sequencer.RTL, sequencer.RESET])
    text, _ = sequencer.simulate(tmp_path, "reset", binary, [])
    assert sequencer.reset_figures(text)["unknowns"] == 0


def test_bench_in_icarus_on_one_image_with_a_short_hold(tmp_path):
    figures = sequencer.run(tmp_path, images=[sequencer.IMAGES / "objects_squares.txt"], hold_cycles=200)
    assert figures["failures"] == 0 and figures["reset_unknowns"] == 0
    assert figures["centroids"] == 3 and figures["centroid_misses"] == 0
    assert figures["hold_us"] == 20.0

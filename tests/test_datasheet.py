"""Datasheet tests"""

import pathlib
import shutil

import pytest

from phomap import datasheet, plots
from phomap.datasheet import DatasheetError, Row

CASES = pathlib.Path(__file__).parent / "cases"
ACCESS = Row("access", "access.t_ns", "ns", maximum=8)
MARGIN = Row("read_margin", "access.read_margin_mv", "mV", minimum=60)
ROWS = [ACCESS, MARGIN]


def worst_of(path, row):
    values = datasheet.parse_values(CASES / path)
    found = {result.row.name: result for result in datasheet.results(ROWS, values, check_runs=False)}
    result = found[row.name]
    print(f"{path}: {row.name} worst {result.worst.value:g} at {result.worst.where}")
    return result.worst.value, result.worst.where


# Worst value and its corner

@pytest.mark.parametrize("path", ["datasheet_values_good.csv", "datasheet_values_reversed.csv"])
def test_max_row_takes_the_largest_value_in_either_order(path):
    assert worst_of(path, ACCESS) == (6.5, "ss temp=0")


@pytest.mark.parametrize("path", ["datasheet_values_good.csv", "datasheet_values_reversed.csv"])
def test_min_row_takes_the_smallest_value_in_either_order(path):
    assert worst_of(path, MARGIN) == (65.0, "ss temp=70")


def test_row_with_no_value_is_not_in_this_run():
    values = datasheet.parse_values(CASES / "datasheet_values_good.csv")
    power = Row("power", "typ.power_uw", "uW", maximum=200)
    result = datasheet.results([ACCESS, MARGIN, power], values, check_runs=False)[-1]
    assert result.worst is None and result.status == "not in this run"


def test_places_read_as_corner_and_temperature():
    assert datasheet.place("fs temp=0") == "fs, 0 C"
    assert datasheet.place("tt, sigma of 30 samples") == "tt, sigma of 30 samples"
    assert datasheet.places_text(["tt temp=0", "tt temp=70"], 2) == "equal at tt, 0 C and tt, 70 C"


# Values files that cannot be read

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "phomap")


@pytest.mark.parametrize("path", ["datasheet_values_bad_header.csv", "datasheet_values_not_number.csv"])
def test_garbled_values_file_fails(path):
    with pytest.raises(DatasheetError):
        datasheet.parse_values(CASES / path)


def test_unknown_row_and_wrong_unit_fail():
    values = datasheet.parse_values(CASES / "datasheet_values_good.csv")
    with pytest.raises(DatasheetError):
        datasheet.results([ACCESS], values, check_runs=False)
    with pytest.raises(DatasheetError):
        datasheet.results([Row("access", "access.t_ns", "us", maximum=8), MARGIN], values, check_runs=False)


# Bench logs

def test_worst_value_is_checked_against_its_bench_log():
    values = datasheet.read_values(CASES / "datasheet_run")
    result, = datasheet.results([ACCESS], values)
    print(f"access worst {result.worst.value:g} at {result.worst.where}, from the {result.source}")
    assert result.worst.where == "tt temp=70"
    assert result.source == "extracted core"


def test_missing_bench_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    (run / "spec" / "access" / "tt_temp_70" / "command.log").unlink()
    with pytest.raises(DatasheetError):
        datasheet.results([ACCESS], datasheet.read_values(run))


def test_bench_log_that_disagrees_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    log = run / "spec" / "access" / "tt_temp_70" / "command.log"
    log.write_text(log.read_text().replace("t_ns = 3.00386", "t_ns = 2.9"))
    with pytest.raises(DatasheetError):
        datasheet.results([ACCESS], datasheet.read_values(run))


def test_garbled_bench_log_fails(tmp_path):
    shutil.copy(CASES / "datasheet_log_garbled.log", tmp_path / "command.log")
    with pytest.raises(DatasheetError):
        datasheet.bench_figures(tmp_path)


# Configuration

def test_own_rows_follow_their_bench():
    names = [row.name for row in datasheet.load_rows(datasheet.CONFIG)]
    print(f"{len(names)} rows: {' '.join(names)}")
    assert names.index("patterns_strobe") == names.index("patterns_cycles") + 1
    assert names.index("read_errors") > names.index("access_stretch")
    stretch = {row.name for row in datasheet.load_rows(datasheet.CONFIG) if row.stretch}
    assert stretch == {"access_stretch", "retention_stretch"}


# Plots

def test_access_plot_writes_a_png(tmp_path):
    points = [("tt", "0 C", 2.8), ("tt", "70 C", 3.0), ("ss", "0 C", 6.5), ("ss", "70 C", 5.9)]
    path = plots.access_plot(points, [("access 8 ns", 8.0)], tmp_path / "access.png", "test", "test run")
    size = path.stat().st_size
    print(f"wrote {path} ({size} bytes)")
    assert 0 < size < 100_000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# Area table of the drawn core

def test_area_table_reads_every_part():
    parts = datasheet.layout_areas(CASES / "layout_area_good.csv")
    print(f"parts: {parts}")
    assert parts[0] == ("data cell", 9.26, 9.3)
    assert parts[1] == ("sense amplifier with both precharges, a sixteenth", 18.59, 5.0)
    assert parts[-1] == ("core outline, a sixteenth", 626.79, None)


@pytest.mark.parametrize("name", ["layout_area_garbled.csv", "layout_area_no_bit.csv", "no_such_area.csv"])
def test_bad_or_missing_area_table_fails(name):
    print(f"checking that {name} is refused")
    with pytest.raises(DatasheetError):
        datasheet.layout_areas(CASES / name)


# Reads of the drawn core at every corner

def test_read_table_gives_every_corner_in_run_order():
    run = CASES / "datasheet_core_run"
    lines = datasheet.read_table(run, datasheet.read_values(run))
    print("\n".join(lines))
    assert len(lines) == 4
    assert lines[2].startswith("| tt, 0 C | 2.84 | 95.5 | 80.2 | -1.25 | 0.75 | 94.8 | 79.0 |")
    assert lines[3].startswith("| tt, 70 C | 3.00 | 90.0 | 85.0 | 0.50 | 1.50 | 88.5 | 85.5 |")


def test_read_table_without_the_trip_point_fails():
    run = CASES / "datasheet_run"
    with pytest.raises(DatasheetError, match="trip_zero_mv"):
        datasheet.read_table(run, datasheet.read_values(run))


def test_dummy_table_gives_both_shares_and_the_error_at_every_corner():
    run = CASES / "datasheet_core_run"
    found = datasheet.dummy_places(run, datasheet.read_values(run))
    assert [where for where, _ in found] == ["ss", "tt"]
    lines = datasheet.dummy_table(found)
    print("\n".join(lines))
    assert lines[3] == "| tt | 181.4 / 180.0 (+0.8%) | 59.7 / 60.0 (-0.5%) | 120.3 / 120.0 (+0.2%) | 5.5 / 5.5 (+0.1%) |"
    assert "(-1.5%)" in lines[2]


def test_dummy_table_without_a_share_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_core_run", run)
    log = run / "spec" / "loads" / "tt" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("c_vss_live")))
    with pytest.raises(DatasheetError, match="c_vss_live_ff"):
        datasheet.dummy_places(run, datasheet.read_values(run))


def test_the_dummy_plot_is_drawn_from_every_corner(tmp_path):
    run = CASES / "datasheet_core_run"
    found = datasheet.dummy_places(run, datasheet.read_values(run))
    path, words = datasheet.draw_dummy(found, datasheet.Run(run, None, None, None), tmp_path)
    assert path.is_file() and path.stat().st_size < 100_000
    assert "every corner" in words

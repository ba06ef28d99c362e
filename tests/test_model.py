"""Model characterisation and replay tests"""

import math
import pathlib
import shutil

import pytest

from phomap import model
from phomap.decks import BenchError
from phomap.stimulus import Cycle

CASES = pathlib.Path(__file__).parent / "cases"
PARAMS = pathlib.Path(__file__).parent.parent / "model" / "params_sf.txt"


def record_line(kind, number, **values):
    return f"{kind} {number} " + " ".join(f"{name} {value}" for name, value in values.items())


# Replay output

def test_parse_replay_reads_records():
    text = "\n".join([
        record_line("early", 0, time=105.0, sn0=0.02, sn1=0.03),
        record_line("cycle", 0, edge=100.0, q="00a1", dv0=12.5, dv1=-80.0, access0=3.25, access1=3.5,
                    strobe=2.4, sn0=0.02, sn1=0.03),
        record_line("late", 0, time=195.0, sn0=0.021, sn1=0.031),
        "replay done 1"])
    records = model.parse_replay(text, 1)
    assert records["cycle"][0]["dv1"] == -80.0
    assert records["cycle"][0]["q"] == "00a1"
    assert records["late"][0]["sn0"] == 0.021


@pytest.mark.parametrize("text", [
    record_line("cycle", 0, edge=100.0, q="0001", dv0=1.0),
    record_line("cycle", 0, edge=100.0, q="0001", dv0="abc") + "\nreplay done 1",
    record_line("cycle", 0, edge=100.0, q="0001", dv0=1.0) + "\nreplay done 2",
    record_line("cycle", 0, edge=100.0, q="0001", dv0=1.0) + " extra\nreplay done 1",
    "",
])
def test_parse_replay_refuses_short_or_garbled_output(text):
    with pytest.raises(BenchError):
        model.parse_replay(text, 1)


def test_q_bit_by_column():
    assert model.q_bit({"q": "0001"}, 0) == 1
    assert model.q_bit({"q": "0001"}, 1) == 0
    assert model.q_bit({"q": "8000"}, 15) == 1
    assert model.q_bit({"q": "000x"}, 0) is None
    assert model.q_bit({"q": "000X"}, 3) is None
    assert model.q_bit({"q": "x000"}, 0) == 0


# Figures

def probe_records(values, column=0):
    """Return replay records with reads at 1 us steps after a write closing at 300 ns."""
    cycles = {1: {"edge": 200.0}, 2: {"edge": 300.0}}
    for index, value in enumerate(values):
        cycles[3 + index] = {"edge": 300.0 + 1000.0 * (index + 1), f"dv{column}": value}
    cycles[0] = {"edge": 100.0}
    return {"cycle": cycles, "early": {}, "late": {}}


def test_hold_from_probes_interpolates_the_crossing():
    # dv falls through zero a quarter of the way from the 3 us read to the 4 us read
    records = probe_records([90.0, 60.0, 30.0, -90.0, -150.0])
    assert model.hold_from_probes(records, 0, 1) == pytest.approx(3.25)


def test_hold_from_probes_of_a_stored_zero_takes_the_rising_crossing():
    records = probe_records([-40.0, -20.0, 20.0], column=1)
    assert model.hold_from_probes(records, 1, -1) == pytest.approx(2.5)
    assert model.hold_from_probes(records, 1, 1) is None


def test_hold_from_probes_without_a_crossing():
    assert model.hold_from_probes(probe_records([90.0, 80.0, 70.0]), 0, 1) is None


def test_access_figures_take_the_slower_read_and_the_smaller_margin():
    def records(one, zero):
        return {"cycle": {4: {"q": "0001", "dv0": one[1], "access0": one[0], "strobe": 2.0},
                          5: {"q": "0000", "dv0": zero[1], "access0": zero[0], "strobe": 2.0}}}
    first = model.access_figures(records((3.0, 100.0), (2.5, -70.0)), 4, 5)
    second = model.access_figures(records((2.5, 70.0), (3.0, -100.0)), 4, 5)
    assert first["t_model_ns"] == second["t_model_ns"] == 3.0
    assert first["model_margin_mv"] == second["model_margin_mv"] == 70.0
    assert first["model_read_errors"] == 0


def test_access_figures_count_an_unknown_or_wrong_read():
    records = {"cycle": {4: {"q": "000x", "dv0": 10.0, "access0": 3.0, "strobe": 2.0},
                         5: {"q": "0001", "dv0": 90.0, "access0": 3.0, "strobe": 2.0}}}
    found = model.access_figures(records, 4, 5)
    assert found["model_read_errors"] == 2
    assert found["model_margin_mv"] == -90.0


def test_droop_is_late_less_early_in_millivolts():
    records = {"early": {3: {"sn0": 1.30}}, "late": {100: {"sn0": 1.28}}}
    assert model.droop(records, 3, 100) == pytest.approx(-20.0)


def test_error_pct():
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model.error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(BenchError):
        model.error_pct(1.0, 0.0)


@pytest.mark.parametrize("hold_model, droop_model, expected", [(1200.0, 105.0, 20.0), (1020.0, 150.0, 50.0)])
def test_retention_error_takes_the_worst_part(hold_model, droop_model, expected):
    figures = {"hold1_us": 1000.0, "hold1_model_us": hold_model, "droop1_mv": -3.0, "droop1_model_mv": -9.0,
               "droop0_mv": 100.0, "droop0_model_mv": droop_model}
    errors = model.retention_error(figures)
    assert "droop1_err_pct" not in errors
    assert max(errors.values()) == pytest.approx(expected)


def test_retention_error_of_a_model_that_never_fails():
    figures = {"hold1_us": 1000.0, "droop1_mv": -3.0, "droop1_model_mv": -3.0, "droop0_mv": 1.0,
               "droop0_model_mv": 1.0}
    assert model.retention_error(figures)["hold1_err_pct"] == model.MISSING_PCT


def test_retention_error_needs_something_to_compare():
    figures = {"droop1_mv": -3.0, "droop1_model_mv": -3.0, "droop0_mv": 1.0, "droop0_model_mv": 1.0}
    with pytest.raises(BenchError):
        model.retention_error(figures)


# Leaf logs

def test_tran_parameters_from_a_known_log():
    figures = model.tran_parameters((CASES / "model_tran_good.log").read_text(), 1.8)
    assert figures["t_rwl_ns"] == pytest.approx(0.0914028)
    assert figures["t_iso_ns"] == pytest.approx(0.3503)
    assert figures["t_sae_ns"] == pytest.approx(0.7267)
    assert figures["develop_dbl_ns"] == pytest.approx(122.4969 - 120.0837 - 0.2815567, abs=1e-4)
    assert figures["v_one"] == pytest.approx(1.080489)
    assert figures["i_ref_ua"] == pytest.approx(9.185945)
    assert figures["t_latch_ns"] == pytest.approx((123.7910 + 123.7323) / 2 - 123.2236, abs=1e-4)
    assert figures["tau_ns"] > 0
    assert figures["k_wbl"] == pytest.approx((1.080669 - 1.080489) / (0.0 - 1.8), rel=1e-2)


@pytest.mark.parametrize("name", ["model_tran_missing.log", "model_tran_garbled.log"])
def test_tran_parameters_refuse_a_short_or_garbled_log(name):
    with pytest.raises(BenchError):
        model.tran_parameters((CASES / name).read_text(), 1.8)


def test_dc_parameters_refuse_a_missing_value():
    with pytest.raises(BenchError):
        model.dc_parameters("read_0 = 1e-9\n", 1.8)


def test_stimulus_lines_hold_the_bus_between_writes():
    lines = model.stimulus_lines([Cycle(write=3, data=0x00a5), Cycle(read=3), 500.0,
                                  Cycle(read=3, write=3, write_back=True)])
    assert lines == ["cycle -1 3 00a5 0", "cycle 3 -1 00a5 0", "idle 500.000", "cycle 3 3 00a5 1"]


# The model itself, in Icarus



def test_model_flags_a_missed_refresh(tmp_path):
    # a row of ones, WBL then held low, read within its hold time and again well past it
    row = 15
    cycles = [Cycle(), Cycle(write=row, data=0xFFFF), Cycle(write=row - 1, data=0x0000), Cycle(read=row),
              400_000.0, Cycle(read=row), 3_000_000.0, Cycle(read=row)]
    records = model.replay(tmp_path, PARAMS, cycles)
    assert records["cycle"][3]["q"] == "ffff"
    assert records["cycle"][4]["q"] == "ffff"
    late = records["cycle"][5]["q"]
    print(f"read after 3.4 ms unrefreshed: {late}")
    assert late != "ffff"


def test_model_refuses_a_parameter_file_without_a_scalar(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines() if not line.startswith("tau_ns")))
    with pytest.raises(BenchError):
        model.replay(tmp_path / "run", short, [Cycle(), Cycle(read=0)])

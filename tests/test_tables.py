"""Device table measurements"""

import pathlib

import pytest

from phomap import tables


@pytest.fixture(autouse=True)
def case_storage_gate(monkeypatch):
    # the sweep cases were written for a 1.5/0.6 um storage gate
    monkeypatch.setattr(tables, "STORE", ("nfet_01v8_lvt", 1.5, 0.6))

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SWEEP = CASES / "tables_sweep.dat"
INVERTER = CASES / "tables_inverter.dat"


def test_reads_named_columns():
    print("reading a wrdata sweep")
    data = tables.read_wrdata(SWEEP, ["vm0#branch", "VM6#branch"])
    assert len(data["scale"]) == 51
    assert data["scale"][-1] == pytest.approx(1.0)
    assert data["vm0#branch"][0] == pytest.approx(2.39587578e-11)
    assert data["VM6#branch"][0] == pytest.approx(-2.39587578e-13)


@pytest.mark.parametrize("name", ["tables_truncated.dat", "tables_garbled.dat",
                                  "tables_header_only.dat"])
def test_bad_wrdata_raises(name):
    print(f"reading {name}")
    with pytest.raises(ValueError):
        tables.read_wrdata(CASES / name, ["vm0#branch"])


def test_missing_input_raises():
    print("reading a missing file and a missing column")
    with pytest.raises(FileNotFoundError):
        tables.read_wrdata(CASES / "no_such_sweep.dat", ["vm0#branch"])
    with pytest.raises(ValueError):
        tables.read_wrdata(SWEEP, ["vm10#branch"])


def sweep_columns():
    names = []
    for index, (device, _, _) in enumerate(tables.sweep_devices()):
        names += [f"vm{index}#branch", tables.probe(index, device, "gm"),
                  tables.probe(index, device, "cgg")]
    return tables.read_wrdata(SWEEP, names)


def test_thresholds_of_known_sweep():
    print("extracting thresholds of 0.40 V to 0.67 V in 30 mV steps")
    found = tables.device_thresholds(sweep_columns())
    expected = {key: 0.40 + 0.03 * index for index, key in enumerate(tables.sweep_devices())}
    assert found.keys() == expected.keys()
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-4), key


def test_threshold_target_and_sign():
    print("extracting thresholds at a doubled target and of a wrong-signed pfet current")
    data = tables.read_wrdata(SWEEP, ["vm0#branch", "vm6#branch"])
    target = 100e-9 / 0.15
    nfet = tables.drain_current(data, 0, "nfet_01v8")
    assert tables.threshold(data["scale"], nfet, target) == pytest.approx(0.40, abs=1e-4)

    # doubling the target moves the threshold by 90 mV/dec times log10(2)
    assert tables.threshold(data["scale"], nfet, 2 * target) == pytest.approx(0.4271, abs=1e-3)

    with pytest.raises(ValueError):
        tables.threshold(data["scale"], data["vm6#branch"], target)
    with pytest.raises(ValueError):
        tables.threshold(data["scale"], nfet, 1e3)
    with pytest.raises(ValueError):
        tables.threshold(data["scale"], nfet, 1e-15)
    with pytest.raises(ValueError):
        tables.threshold(data["scale"][:-1], nfet, target)


def test_gmid_rows_of_known_sweep():
    print("building gm/ID rows at 90 mV/dec, where gm/ID is ln(10)/0.09 V")
    currents = [f"vm{index}#branch" for index in range(10)]
    leak = tables.read_wrdata(CASES / "tables_leak.dat", currents)
    rows = tables.gmid_rows({"name": "tt"}, sweep_columns(), leak)
    assert len(rows) == 9 * 51
    found = {(row[0], row[2], row[3]): row for row in rows}
    nfet = found[("nfet_01v8", 0.15, "0.5000")]
    assert float(nfet[4]) == pytest.approx(0.10, abs=1e-4)
    assert float(nfet[5]) == pytest.approx(25.584, rel=1e-3)
    assert float(nfet[6]) == pytest.approx(1e-7 / 0.15 * 10 ** (0.1 / 0.09), rel=1e-3)
    assert float(nfet[7]) == pytest.approx(1e-15, rel=1e-3)
    assert float(nfet[9]) == pytest.approx(1e-12, rel=1e-3)
    pfet = found[("pfet_01v8", 0.5, "0.5000")]
    assert float(pfet[8]) == pytest.approx(0.61, abs=1e-4)
    assert float(pfet[4]) == pytest.approx(-0.11, abs=1e-4)
    assert float(pfet[9]) == pytest.approx(8e-12, rel=1e-3)


def test_inverter_edges():
    print("timing an inverter with 60 ps and 45 ps delays, 80 ps rise and 40 ps fall")
    data = tables.read_wrdata(INVERTER, ["a0", "y0"])
    rising, falling, rise, fall = tables.edge_timing(data["scale"], data["a0"], data["y0"], 1.8)
    assert rising == pytest.approx(60e-12, abs=0.1e-12)
    assert falling == pytest.approx(45e-12, abs=0.1e-12)
    assert rise == pytest.approx(80e-12, abs=0.1e-12)
    assert fall == pytest.approx(40e-12, abs=0.1e-12)


def test_stuck_output_raises():
    print("timing an inverter whose output never moves")
    data = tables.read_wrdata(INVERTER, ["a0", "y0"])
    with pytest.raises(ValueError):
        tables.edge_timing(data["scale"], data["a0"], [0.0] * len(data["scale"]), 1.8)
    with pytest.raises(ValueError):
        tables.edge_timing(data["scale"], data["y0"], data["a0"], 1.8)


def test_sample_interpolates():
    print("sampling a waveform between points")
    data = tables.read_wrdata(INVERTER, ["y0"])
    assert tables.sample(data["scale"], data["y0"], 0.71e-9) == pytest.approx(0.9)
    assert tables.sample(data["scale"], data["y0"], 3.71e-9) == pytest.approx(0.36)
    with pytest.raises(ValueError):
        tables.sample(data["scale"], data["y0"], 7e-9)


@pytest.mark.parametrize("name", ["tables_error.log", "tables_aborted.log"])
def test_failed_log_raises(name):
    print(f"checking {name}")
    with pytest.raises(RuntimeError):
        tables.check_log((CASES / name).read_text(), name)


def test_clean_log_passes():
    print("checking a log with model warnings only")
    tables.check_log((CASES / "tables_clean.log").read_text(), "tables_clean.log")


def test_junctions_of_one_finger():
    print("sizing junctions of a 0.6 um finger")
    assert tables.junctions(0.6) == "ad=0.174 as=0.174 pd=1.78 ps=1.78"


def test_cell_device_reads_the_gain_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt c a b\nxstore m s 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.85 ad=0.1\n.ends\n")
    assert tables.cell_device("xstore", netlist) == ("nfet_01v8_lvt", 0.6, 1.85)
    with pytest.raises(ValueError):
        tables.cell_device("xwrite", netlist)
    netlist.write_text("xstore m s 0 0 sky130_fd_pr__nfet_01v8_lvt l=1.85\n")
    with pytest.raises(ValueError):
        tables.cell_device("xstore", netlist)

"""Whole-macro bench tests"""

import pathlib
import subprocess

import pytest

from phomap import decks, kit, macro_bench, stimulus
from phomap.decks import BenchError
from phomap.stimulus import Cycle, Read

CASES = pathlib.Path(__file__).parent / "cases"
HIGH_Q, LOW_Q = 1.3, 1.0


def reverse_bits(word):
    return int(f"{word:016b}"[::-1], 2)


def sampled_waves(words, supply=1.9, ground=0.3):
    """Return waves whose Q holds each word around its cycle's sample time."""
    waves = {"time": [0.0], "v(vdd)": [supply], "v(vss)": [ground]}
    for bit in range(16):
        waves[f"v(q{bit})"] = [LOW_Q]
    for cycle, word in sorted(words.items()):
        for time in (stimulus.sample_time(cycle) - 2, stimulus.sample_time(cycle) + 2):
            waves["time"].append(time)
            waves["v(vdd)"].append(supply)
            waves["v(vss)"].append(ground)
            for bit in range(16):
                waves[f"v(q{bit})"].append(HIGH_Q if (word >> bit) & 1 else LOW_Q)
    return waves


READS = [Read(3, 0, 0xA5C3), Read(4, 1, 0x4B87), Read(5, 2, 0x0001)]


# Read checker

def test_right_words_pass_against_the_rail_midpoint():
    waves = sampled_waves({read.cycle: read.word for read in READS})
    assert macro_bench.check_reads(READS, waves) == (0, 48, [])


def test_swapped_bit_order_is_caught():
    waves = sampled_waves({read.cycle: reverse_bits(read.word) for read in READS})
    errors, bits, failures = macro_bench.check_reads(READS, waves)
    expected = sum(bin(read.word ^ reverse_bits(read.word)).count("1") for read in READS)
    assert errors == expected == 8 + 8 + 2
    assert bits == 48 and len(failures) == 3


def test_inverted_data_is_caught():
    waves = sampled_waves({read.cycle: stimulus.invert(read.word) for read in READS})
    errors, _, failures = macro_bench.check_reads(READS, waves)
    assert errors == 48
    assert failures[0] == "cycle 3 row 0: read 0x5a3c, expected 0xa5c3"


def test_one_flipped_bit_names_its_cycle():
    words = {read.cycle: read.word for read in READS}
    words[4] ^= 1 << 15
    errors, _, failures = macro_bench.check_reads(READS, sampled_waves(words))
    assert errors == 1
    assert failures == ["cycle 4 row 1: read 0xcb87, expected 0x4b87"]


def test_q_just_under_the_midpoint_reads_zero():
    waves = sampled_waves({3: 0xFFFF}, supply=2.5, ground=0.2)
    assert macro_bench.read_word(waves, 3) == 0
    waves = sampled_waves({3: 0xFFFF}, supply=1.8, ground=0.0)
    assert macro_bench.read_word(waves, 3) == 0xFFFF


def test_missing_sample_or_vector_raises():
    waves = sampled_waves({3: 0xA5C3})
    with pytest.raises(BenchError):
        macro_bench.check_reads([Read(9, 0, 0)], waves)
    del waves["v(q7)"]
    with pytest.raises(BenchError):
        macro_bench.check_reads([Read(3, 0, 0xA5C3)], waves)
    with pytest.raises(BenchError):
        macro_bench.check_reads([], sampled_waves({}))


# Power

def test_power_average_over_a_linear_current():
    times = [0.0, 7.0, 61.0, 99.5, 150.25, 222.0, 301.0, 400.0]
    waves = {"time": times, "v(vdd)": [1.8] * len(times), "v(vss)": [-0.05] * len(times),
             "i(vmacro)": [2e-7 * time for time in times]}
    # mean current is its value at 200 ns, the middle of the window, across 1.85 V
    assert macro_bench.average_power(waves, 100.0, 300.0) == pytest.approx(1.85 * 4e-5, rel=1e-12)


def test_power_window_excludes_current_outside_it():
    times = [0.0, 99.0, 100.0, 200.0, 200.001, 300.0, 301.0, 400.0]
    current = [1e-3, 1e-3, 10e-6, 10e-6, 30e-6, 30e-6, 1e-3, 1e-3]
    waves = {"time": times, "v(vdd)": [1.8] * 8, "v(vss)": [0.0] * 8, "i(vmacro)": current}
    assert 1e6 * macro_bench.average_power(waves, 100.0, 300.0) == pytest.approx(36.0, rel=1e-4)


def test_power_window_out_of_range_or_reversed_raises():
    waves = {"time": [0.0, 10.0], "v(vdd)": [1.8, 1.8], "v(vss)": [0.0, 0.0], "i(vmacro)": [1e-6, 1e-6]}
    with pytest.raises(BenchError):
        macro_bench.average_power(waves, 0.0, 20.0)
    with pytest.raises(BenchError):
        macro_bench.average_power(waves, 8.0, 2.0)


# REFBL fall rate

def falling_refbl(rates, supply=1.85):
    """Return waves in which REFBL falls at each rate (mV/ns) from 2 ns after cycle c's rising edge."""
    waves = {"time": [0.0], "v(vdd)": [supply], "v(xdut.refbl)": [supply]}
    for cycle, rate in rates.items():
        edge = stimulus.rising_edge(cycle)
        for time, drop in ((edge, 0.0), (edge + 2.0, 0.0), (edge + 2.0 + 150.0 / rate, 150.0),
                           (edge + 60.0, 0.0)):
            waves["time"].append(time)
            waves["v(vdd)"].append(supply)
            waves["v(xdut.refbl)"].append(supply - drop / 1000)
    return waves


def test_refbl_fall_rate_is_the_mean_slope():
    waves = falling_refbl({2: 10.0, 3: 30.0})
    assert macro_bench.refbl_fall_rate(waves, [2, 3]) == pytest.approx(20.0, rel=1e-9)
    assert macro_bench.refbl_fall_rate(waves, [3]) == pytest.approx(30.0, rel=1e-9)


def test_refbl_that_does_not_fall_raises():
    waves = falling_refbl({2: 10.0})
    with pytest.raises(BenchError):
        macro_bench.refbl_fall_rate(waves, [4])
    waves["v(xdut.refbl)"] = [value - 0.05 for value in waves["v(xdut.refbl)"]]
    with pytest.raises(BenchError):
        macro_bench.refbl_fall_rate(waves, [2])


# Waveform files

def test_good_waves_file_reads_in_ns():
    waves = decks.read_waves(CASES / "macro_waves_good.txt", ["v(vdd)", "v(vss)"])
    assert waves["time"] == pytest.approx([0.0, 1.0, 2.0])
    assert waves["v(vss)"] == [0.0, -0.05, 0.05]
    assert decks.value_at(waves, "v(vdd)", 1.5) == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["macro_waves_garbled.txt", "macro_waves_short_row.txt",
                                  "macro_waves_no_header.txt", "macro_waves_backwards.txt", "absent.txt"])
def test_bad_waves_file_raises(name):
    with pytest.raises(BenchError):
        decks.read_waves(CASES / name, ["v(vdd)"])


def test_waves_lacking_a_vector_or_holding_nan_raise(tmp_path):
    with pytest.raises(BenchError):
        decks.read_waves(CASES / "macro_waves_good.txt", ["v(q0)"])
    path = tmp_path / "waves.txt"
    path.write_text(" time v(vdd)\n 0 1.8\n 1e-9 nan\n")
    with pytest.raises(BenchError):
        decks.read_waves(path, ["v(vdd)"])


# ngspice runs

def test_log_errors_raise():
    decks.check_log(CASES / "macro_ngspice_good.log")
    for name in ("macro_ngspice_error.log", "macro_ngspice_abort.log"):
        with pytest.raises(BenchError):
            decks.check_log(CASES / name)


def test_failed_process_raises(tmp_path):
    (tmp_path / decks.LOG).write_text((CASES / "macro_ngspice_good.log").read_text())
    assert decks.finish_run(subprocess.Popen(["true"]), tmp_path) >= 0.0
    with pytest.raises(BenchError):
        decks.finish_run(subprocess.Popen(["sh", "-c", "exit 3"]), tmp_path)
    (tmp_path / decks.LOG).write_text((CASES / "macro_ngspice_error.log").read_text())
    with pytest.raises(BenchError):
        decks.finish_all({"one": (subprocess.Popen(["true"]), tmp_path)})


# Deck

def deck_lines(power, collapse_ns=None):
    cycles, _ = stimulus.typ_sequence()
    text = macro_bench.deck_text("phomap test deck", cycles, "/models/header.spice", "/leaves/netlist.spice",
                                 CASES / "macro_cells.spice", 1.8, collapse_ns, power)
    return text.replace("\n+ ", " ").splitlines()


def test_deck_connects_every_port_and_saves_what_is_read():
    lines = deck_lines(power=True)
    assert lines[0] == "phomap test deck"
    assert lines[1:3] == [".include /models/header.spice", ".include /leaves/netlist.spice"]
    assert lines[3] == f".include {kit.ROOT / 'spice' / 'bitcolumn.spice'}"
    assert ".option num_threads=1 klu method=gear" in lines and ".tran 1n 6520n 0 1n" in lines
    assert "vmacro vdd vdd_macro 0" in lines and "vsupply vdd 0 1.8" in lines
    macro = [line for line in lines if line.startswith("xdut ")][0].split()
    assert len(macro) == 1 + 3 + 16 * 4 + 2 + 1
    assert macro[1:4] == ["clk", "re", "wb"] and macro[4] == "rsel0" and macro[20] == "wsel0"
    assert macro[36] == "d0" and macro[52] == "q0" and macro[-3:] == ["vdd_macro", "vss", "phomap"]
    assert "xdrive_clk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_4" in lines
    assert "xdrive_d15 d15_in vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2" in lines
    assert "xload0 q0 vss vss vdd vdd qb0 sky130_fd_sc_hd__inv_1" in lines
    assert sum(line.startswith("xdrive_") for line in lines) == 51
    saved = " ".join(line[6:] for line in lines if line.startswith(".save "))
    assert saved.split() == macro_bench.saved_vectors(True)
    assert [line for line in lines if line.startswith("wrdata ")][0].split()[2:] == saved.split()


def test_pattern_deck_ripples_and_saves_no_power():
    lines = deck_lines(power=False, collapse_ns=2.0)
    saved = " ".join(line[6:] for line in lines if line.startswith(".save ")).split()
    assert "i(vmacro)" not in saved and "v(xdut.sae)" in saved and len(saved) == 19
    supply = [line for line in lines if line.startswith("vsupply ")][0]
    assert supply.startswith("vsupply vdd 0 PWL(") and "21.5000n 1.8500 22.5000n 1.7500" in supply


def test_unknown_cell_or_pin_raises():
    with pytest.raises(BenchError):
        decks.cell_pins(CASES / "macro_cells.spice", "sky130_fd_sc_hd__buf_8")
    with pytest.raises(BenchError):
        decks.cell_instance("x1", "cell", ["A", "KAPWR", "X"], "a", "x")


def bench_environment(tmp_path, monkeypatch):
    """Set the environment that signoff gives a command bench, with empty model files."""
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setattr(kit, "standard_cells", lambda: CASES / "macro_cells.spice")


def test_dry_run_writes_decks_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    assert macro_bench.main(["patterns", "--dry-run"]) == 0
    assert (tmp_path / "run" / "march" / "march.spice").is_file()
    assert (tmp_path / "run" / "checker" / "checker.spice").is_file()
    assert capsys.readouterr().out == ""
    monkeypatch.delenv("SIGNOFF_DIR")
    assert macro_bench.main(["typ", "--dry-run"]) == 1


# Strobe count

def strobe_waves(pulses):
    """Return waves in which SAE pulses high for 1 ns at each (cycle, ns after the edge)."""
    times, strobe = [0.0], [0.0]
    for cycle, offset in sorted(pulses):
        edge = stimulus.rising_edge(cycle) + offset
        times += [edge - 0.1, edge + 0.1, edge + 1.0, edge + 1.2]
        strobe += [0.0, 1.8, 1.8, 0.0]
    times.append(stimulus.rising_edge(6))
    strobe.append(0.0)
    count = len(times)
    return {"time": times, "v(vdd)": [1.8] * count, "v(vss)": [0.0] * count, "v(xdut.sae)": strobe}


STROBE_CYCLES = [Cycle(write=0, data=1), Cycle(read=0), Cycle(), Cycle(read=0), Cycle(read=0), Cycle()]


def test_one_strobe_in_each_read_phase_passes():
    waves = strobe_waves([(1, 4.0), (3, 4.0), (4, 4.0)])
    assert macro_bench.strobe_faults(STROBE_CYCLES, waves) == (0, [])


def test_second_strobe_missing_strobe_and_idle_strobe_are_counted():
    # cycle 1 fires twice, cycle 2 fires with RE low, cycle 3 never fires
    waves = strobe_waves([(1, 4.0), (1, 40.0), (2, 4.0), (4, 4.0)])
    count, lines = macro_bench.strobe_faults(STROBE_CYCLES, waves)
    assert count == 3
    assert [line.split(":")[0] for line in lines] == ["cycle 1", "cycle 2", "cycle 3"]


def test_strobe_in_the_write_phase_is_not_counted():
    waves = strobe_waves([(1, 4.0), (2, 60.0), (3, 4.0), (4, 4.0)])
    assert macro_bench.strobe_faults(STROBE_CYCLES, waves)[0] == 0


def test_strobe_count_needs_sae():
    waves = strobe_waves([(1, 4.0)])
    del waves["v(xdut.sae)"]
    with pytest.raises(BenchError):
        macro_bench.strobe_faults(STROBE_CYCLES, waves)


def test_pattern_figures_add_both_runs(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(macro_bench, "start_run", lambda deck, kind: deck.parent.name)
    monkeypatch.setattr(macro_bench, "finish_all", lambda runs: {"march": 10.0, "checker": 20.0})
    own = {"march": {"errors": 1, "bits_checked": 100, "cycles": 97, "strobe_faults": 2},
           "checker": {"errors": 3, "bits_checked": 50, "cycles": 81, "strobe_faults": 0}}
    monkeypatch.setattr(macro_bench, "measure", lambda name, cycles, folder: (None, dict(own[name])))
    assert macro_bench.main(["patterns"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["errors"] == "4" and printed["strobe_faults"] == "2"
    assert printed["bits_checked"] == "150" and printed["cycles"] == "178"
    assert printed["cpu_s"] == "30" and printed["checker_strobe_faults"] == "0"

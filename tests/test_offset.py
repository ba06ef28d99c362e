# Offset bench parsing and bisection

import subprocess

import pytest

from phomap import offset

VDD = 1.8
RESOLUTION = 2 * offset.SPAN / 2**offset.STEPS


def latch_trace(threshold, span=offset.SPAN, steps=offset.STEPS):
    """Return ngspice output for a latch whose Q reads 1 below threshold."""
    def result(vdiff):
        return VDD if vdiff < threshold else -VDD

    lines = ["Circuit: sense amplifier latch offset", ""]
    for end in (-span, span):
        lines.append(f"offset_bracket {end:g} {result(end):g}")
    low, high = -span, span
    for step in range(steps):
        middle = (low + high) / 2
        value = result(middle)
        lines.append(f"offset_step {step} {middle:.9g} {value:g}")
        if value > 0:
            low = middle
        else:
            high = middle
    lines.append("offset_done")
    return "\n".join(lines) + "\n"


def replace_result(text, step, value):
    """Return text with the latch result of one bisection step replaced."""
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"offset_step {step} "))
    lines[index] = lines[index].rsplit(" ", 1)[0] + f" {value:g}"
    return "\n".join(lines) + "\n"


def cell_trace(d_nominal=0.1035, d_sample=0.1130, ref=6.4e-6, cell=14.0e-6, strobe=48.4e-9):
    return (
        f"cell_nominal {strobe:.6g} {d_nominal:.6g} {ref:.6g} {cell:.6g}\n"
        f"cell_sample 1.80467 {d_sample:.6g} {ref * 1.02:.6g} {cell * 1.05:.6g}\n"
        "cell_done\n"
    )


# latch bisection

@pytest.mark.parametrize("threshold", [0.0033, -0.0071, 0.0204, -0.0377])
def test_latch_threshold_known_answer(threshold):
    print(f"bisecting a latch with its threshold at {threshold * 1e3:.1f} mV")
    found = offset.latch_offset(latch_trace(threshold), VDD)
    assert abs(found - threshold) <= RESOLUTION


def test_latch_sign_follows_inp_minus_inn():
    print("checking that Q reading 1 below the threshold gives a positive offset")
    assert offset.latch_offset(latch_trace(0.005), VDD) > 0.004
    assert offset.latch_offset(latch_trace(-0.005), VDD) < -0.004


def test_threshold_outside_span_fails():
    print("rejecting a threshold beyond the bracket")
    with pytest.raises(offset.BenchError, match="outside"):
        offset.latch_offset(latch_trace(0.05), VDD)
    with pytest.raises(offset.BenchError, match="outside"):
        offset.latch_offset(latch_trace(-0.05), VDD)


def test_step_off_its_interval_fails():
    print("rejecting a step that left the bisection interval")
    text = latch_trace(0.003).replace("offset_step 1 0.02 ", "offset_step 1 0.03 ")
    with pytest.raises(offset.BenchError, match="interval"):
        offset.latch_offset(text, VDD)


def test_inconsistent_decision_is_caught():
    print("rejecting a trace whose later step ignores an earlier decision")
    text = replace_result(latch_trace(0.003), 0, -VDD)
    with pytest.raises(offset.BenchError, match="interval"):
        offset.latch_offset(text, VDD)


def test_missing_step_fails():
    print("rejecting a trace with a step missing")
    lines = [line for line in latch_trace(0.003).splitlines() if not line.startswith("offset_step 9 ")]
    with pytest.raises(offset.BenchError, match="steps"):
        offset.latch_offset("\n".join(lines), VDD)


def test_unfinished_run_fails():
    print("rejecting a run that stopped before its end marker")
    text = latch_trace(0.003).replace("offset_done", "")
    with pytest.raises(offset.BenchError, match="stopped"):
        offset.latch_offset(text, VDD)


def test_garbled_record_fails():
    print("rejecting a record with an unsubstituted vector")
    text = latch_trace(0.003).replace("offset_step 4 ", "offset_step 4 $&middle ", 1)
    with pytest.raises(offset.BenchError, match="garbled"):
        offset.latch_offset(text, VDD)


def test_unresolved_latch_fails():
    print("rejecting a latch left between the rails")
    text = replace_result(latch_trace(0.003), 2, 0.2)
    with pytest.raises(offset.BenchError, match="unresolved"):
        offset.latch_offset(text, VDD)


# cell against replica

def test_cell_error_known_answer():
    print("taking the sample's REFBL - RBL less the nominal one")
    error, ratio, ratio_nominal = offset.cell_error(cell_trace(), VDD)
    assert error == pytest.approx(0.0095, abs=1e-6)
    assert ratio_nominal == pytest.approx(6.4 / 14.0, rel=1e-4)
    assert ratio == pytest.approx(6.4 * 1.02 / (14.0 * 1.05), rel=1e-4)


def test_cell_error_sign_both_orders():
    print("checking the sign of the cell error in both orders")
    stronger, _, _ = offset.cell_error(cell_trace(d_nominal=0.100, d_sample=0.112), VDD)
    weaker, _, _ = offset.cell_error(cell_trace(d_nominal=0.112, d_sample=0.100), VDD)
    assert stronger == pytest.approx(0.012, abs=1e-6)
    assert weaker == pytest.approx(-0.012, abs=1e-6)


def test_failed_strobe_measure_fails():
    print("rejecting a strobe time left at its placeholder")
    with pytest.raises(offset.BenchError, match="never fell"):
        offset.cell_error(cell_trace(strobe=-1), VDD)


def test_failed_sample_measure_fails():
    print("rejecting a sample difference left at its placeholder")
    with pytest.raises(offset.BenchError, match="not measured"):
        offset.cell_error(cell_trace(d_sample=-1), VDD)


def test_stored_zero_is_rejected():
    print("rejecting a nominal read that shows no stored 1")
    with pytest.raises(offset.BenchError, match="no stored 1"):
        offset.cell_error(cell_trace(d_nominal=-0.05), VDD)


def test_short_cell_record_fails():
    print("rejecting a cell record with a field missing")
    text = cell_trace().replace("cell_nominal 4.84e-08 ", "cell_nominal ")
    with pytest.raises(offset.BenchError, match="garbled"):
        offset.cell_error(text, VDD)


def test_missing_cell_record_fails():
    print("rejecting a run without its sample record")
    text = "\n".join(line for line in cell_trace().splitlines() if not line.startswith("cell_sample"))
    with pytest.raises(offset.BenchError, match="one nominal and one sample"):
        offset.cell_error(text, VDD)


# figures

def test_total_is_signed_sum():
    print("adding the latch and cell offsets with their signs")
    lines = offset.figures(0.002, -0.005, 0.45, 0.46)
    assert "latch_mv = 2.000" in lines
    assert "cell_mv = -5.000" in lines
    assert "total_mv = -3.000" in lines
    lines = offset.figures(-0.002, 0.005, 0.45, 0.46)
    assert "total_mv = 3.000" in lines


# running ngspice

def fake_runner(returncode, stdout):
    def run(command, **options):
        assert command[:2] == ["ngspice", "-b"]
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


def test_clean_run_returns_output(tmp_path):
    print("returning the output of a clean run")
    output = offset.run_ngspice("deck\n", tmp_path, "latch", fake_runner(0, "offset_done\n"))
    assert output.startswith("offset_done")
    assert (tmp_path / "latch.sp").read_text() == "deck\n"


def test_nonzero_exit_fails(tmp_path):
    print("rejecting a run that exited with an error code")
    with pytest.raises(offset.BenchError, match="exited"):
        offset.run_ngspice("deck\n", tmp_path, "latch", fake_runner(1, ""))


def test_error_line_fails(tmp_path):
    print("rejecting a run that printed an error")
    text = "offset_done\nError: measure  tstrobe  when(WHEN) : out of interval\n"
    with pytest.raises(offset.BenchError, match="tstrobe"):
        offset.run_ngspice("deck\n", tmp_path, "cell", fake_runner(0, text))


def test_missing_environment_fails(tmp_path):
    print("rejecting a run without the signoff environment")
    with pytest.raises(offset.BenchError, match="SIGNOFF_HEADER"):
        offset.environment({"SIGNOFF_DIR": str(tmp_path)})


def test_missing_netlist_fails(tmp_path):
    print("rejecting a run whose netlist file is missing")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_SEED": "1",
    }
    with pytest.raises(offset.BenchError, match="cells.spice"):
        offset.environment(env)


def test_nominal_run_needs_no_seed(tmp_path):
    print("accepting a nominal run without a mismatch seed")
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    env = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": "1.8",
    }
    settings = offset.environment(env)
    assert settings["seed"].startswith("none") and settings["vdd"] == 1.8
    del env["SIGNOFF_VDD"]
    with pytest.raises(offset.BenchError, match="SIGNOFF_VDD"):
        offset.environment(env)

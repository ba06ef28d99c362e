# Offset contributor patching and arithmetic

import pathlib

import pytest

from phomap import offset_contributors as contributors

CASES = pathlib.Path(__file__).parent / "cases"
PAIR = CASES / "offset_contributors_pair.spice"
RESOLUTION = 2 * contributors.SPAN / 2**contributors.STEPS


def bisection_trace(threshold):
    """Return latch deck output for a latch whose Q reads 1 below threshold."""
    def result(vdiff):
        return 1.8 if vdiff < threshold else -1.8

    span, steps = contributors.SPAN, contributors.STEPS
    lines = [f"offset_bracket {-span:g} {result(-span):g}", f"offset_bracket {span:g} {result(span):g}"]
    low, high = -span, span
    for step in range(steps):
        middle = (low + high) / 2
        lines.append(f"offset_step {step} {middle:.9g} {result(middle):g}")
        if result(middle) > 0:
            low = middle
        else:
            high = middle
    return "\n".join(lines + ["offset_done"]) + "\n"


# gate patching

def test_patch_sources_only_the_named_gate():
    print("patching xright of the made-up pair with +1 mV")
    lines = contributors.read_subcircuit(PAIR, "pair")
    copy = contributors.patch(lines, "xright", 1e-3, "pair_probe").splitlines()
    right = next(line for line in copy if line.startswith("xright "))
    assert right.split()[1:5] == ["outb", contributors.PROBE_NET, "tail", "vss"]
    sources = [line for line in copy if line.lower().startswith("v")]
    assert sources == [f"vprobe {contributors.PROBE_NET} inn 0.001"]
    assert sum(contributors.PROBE_NET in line for line in copy) == 2


def test_patch_keeps_ports_and_other_lines():
    print("checking the port list and the untouched lines of the patched copy")
    lines = contributors.read_subcircuit(PAIR, "pair")
    copy = contributors.patch(lines, "xleft", -1e-3, "pair_probe").splitlines()
    assert copy[0].split()[2:] == lines[0].split()[2:]
    assert copy[0].split()[1] == "pair_probe"
    assert copy[-1] == ".ends pair_probe"
    untouched = [line for line in lines[1:-1] if not line.startswith("xleft ")]
    assert [line for line in copy[1:-1] if not line.startswith(("xleft ", "vprobe "))] == untouched
    assert f"vprobe {contributors.PROBE_NET} inp -0.001" in copy


def test_patch_unknown_device_raises():
    print("patching a device the subcircuit does not hold")
    lines = contributors.read_subcircuit(PAIR, "pair")
    with pytest.raises(contributors.ContributorError):
        contributors.patch(lines, "xmissing", 1e-3, "pair_probe")


def test_transistors_read_sizes_and_skip_cells():
    print("reading the kit devices of the made-up pair")
    found = contributors.transistors(contributors.read_subcircuit(PAIR, "pair"))
    assert [device["name"] for device in found] == ["xleft", "xright", "xsink", "xloadl", "xloadr"]
    right = found[1]
    assert (right["model"], right["w"], right["l"]) == ("sky130_fd_pr__nfet_01v8", 2.0, 0.5)
    assert right["pins"][1] == "inn"


def test_retarget_keeps_instance_parameters():
    print("switching an instance with parameters to the patched copy")
    deck = "title\nxdummy rbl iso vdd 0 sa_load copies=15\nxcell a b c d 0 gc3t\n"
    assert contributors.instances(deck, "sa_load") == ["xdummy"]
    switched = contributors.retarget(deck, "xdummy", "sa_load_probe")
    assert "xdummy rbl iso vdd 0 sa_load_probe copies=15" in switched.splitlines()
    assert "xcell a b c d 0 gc3t" in switched.splitlines()


# gain, quadrature and ranking

@pytest.mark.parametrize("expected", [1.0525, -0.3823, 0.0636])
@pytest.mark.parametrize("volts", [1e-3, -1e-3])
def test_gain_from_two_bisections(expected, volts):
    print(f"gain {expected:+.4f} from bisections with a {volts * 1e3:+.0f} mV source")
    reference = 2.1e-3
    before = contributors.latch_trip(bisection_trace(reference))
    after = contributors.latch_trip(bisection_trace(reference + expected * volts))
    found = contributors.gain(before, after, volts)
    assert found == pytest.approx(expected, abs=0.01)


def test_gain_of_zero_source_raises():
    with pytest.raises(contributors.ContributorError):
        contributors.gain(0.0, 1e-3, 0.0)


def test_quadrature_sum():
    print("summing 3, 4 and 12 in quadrature")
    assert contributors.quadrature([3.0, 4.0, 12.0]) == pytest.approx(13.0)
    assert contributors.quadrature([]) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_the_worst_in_either_order(order):
    print(f"ranking shares, order {order:+d}")
    rows = [{"device": name, "share": share} for name, share in (("a", 1.2e-3), ("b", 2.5e-3), ("c", 0.4e-3))]
    picked = contributors.largest(rows[::order], 2)
    assert [row["device"] for row in picked] == ["b", "a"]


# missing and garbled inputs

def test_missing_netlist_raises():
    with pytest.raises(contributors.ContributorError):
        contributors.read_subcircuit(CASES / "offset_contributors_absent.spice", "pair")


def test_missing_subcircuit_raises():
    with pytest.raises(contributors.ContributorError):
        contributors.read_subcircuit(PAIR, "comparator")


def test_subcircuit_without_ends_raises():
    with pytest.raises(contributors.ContributorError):
        contributors.read_subcircuit(CASES / "offset_contributors_no_ends.spice", "open")


def test_device_without_length_raises():
    lines = contributors.read_subcircuit(CASES / "offset_contributors_no_length.spice", "broken")
    with pytest.raises(contributors.ContributorError):
        contributors.transistors(lines)


def test_device_with_copies_raises():
    lines = [".subckt load in vss", "xcopy in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 "
             "pd=2.58 ps=2.58 m=4", ".ends load"]
    with pytest.raises(contributors.ContributorError):
        contributors.transistors(lines)


def test_garbled_sigma_run_raises():
    output = (CASES / "offset_contributors_sigma_garbled.log").read_text()
    with pytest.raises(RuntimeError):
        contributors.sigma_samples(output, 3)


def test_failed_cell_measure_raises():
    output = (CASES / "offset_contributors_cell_failed.log").read_text()
    with pytest.raises(contributors.ContributorError):
        contributors.cell_difference(output)


def test_unfinished_bisection_raises():
    output = bisection_trace(1e-3).replace("offset_done\n", "")
    with pytest.raises(RuntimeError):
        contributors.latch_trip(output)

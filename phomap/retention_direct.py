"""Direct hold of a stored 1 to the trip level, against the model"""

import argparse
import pathlib
import sys

from phomap import decks, model, stimulus
from phomap.decks import BenchError, cell_instance, cell_pins, printed, progress, require
from phomap.stimulus import WRITE_COLLAPSE_NS

CORNER = "sf"
VDD = 1.62
TEMP = 70
HOLD_NS = 1.5e6
SAMPLE_NS = 50e3
MAX_STEP_NS = 5.0
WRITE_EDGE = 1


def trip_level(params_text):
    """Return the SN level at which the model's read difference changes sign, from its parameters."""
    scalars, read = {}, []
    for line in params_text.splitlines():
        fields = line.split()
        if len(fields) == 2 and not fields[0].startswith("#"):
            scalars[fields[0]] = float(fields[1])
        elif len(fields) == 4 and fields[0] == "read":
            read.append((float(fields[2]), float(fields[3])))
    require(read and "i_ref_ua" in scalars, "parameters without a read table or a replica current")
    target = scalars["i_ref_ua"] * scalars["c_rbl_ff"] / scalars["c_refbl_ff"]
    for (low, first), (high, second) in zip(read, read[1:]):
        if first <= target <= second:
            return low + (high - low) * (target - first) / (second - first)
    raise BenchError(f"no read level carries the replica's {target:g} uA")


def hold_deck(settings, trip):
    """Return a deck of one cell written a 1 in the collapsed half, then held under the ripple
    with WBL low, both wordlines at VSS and RBL at VDD, measuring when SN falls to the trip level."""
    vdd = settings["vdd"]
    swing = stimulus.RIPPLE_MV / 2000
    half = stimulus.RIPPLE_PERIOD_NS / 2
    edge = stimulus.RIPPLE_EDGE_NS
    cells = settings["cells"]
    buffer_pins = cell_pins(cells, "sky130_fd_sc_hd__buf_4")
    close = stimulus.rising_edge(WRITE_EDGE + 1)
    collapse = stimulus.rising_edge(WRITE_EDGE) + WRITE_COLLAPSE_NS
    lines = [f"phomap direct hold, corner {settings['corner']}, vdd {vdd:g} V",
             f".include {settings['header']}", f".include {settings['netlist']}", f".include {cells}",
             ".option num_threads=1 klu method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15", ""]

    # ripple rails, collapsing at the write's last edge before its close
    start = collapse - 2 * half - edge / 2
    lines += [f"vsupply vdd 0 pulse({vdd + swing:.4f} {vdd - swing:.4f} {start:g}n {edge:g}n {edge:g}n "
              f"{half - edge:g}n {2 * half:g}n)",
              f"vground vss 0 pulse({-swing:.4f} {swing:.4f} {start:g}n {edge:g}n {edge:g}n "
              f"{half - edge:g}n {2 * half:g}n)"]

    # write phase of one cycle, then WBL low for the hold
    write = stimulus.rising_edge(WRITE_EDGE) + stimulus.PERIOD_NS / 2
    lines += [f"vclkn clkn_in 0 pwl(0 0 {write:g}n 0 {write + 0.2:g}n {vdd} {close:g}n {vdd} {close + 0.2:g}n 0)",
              cell_instance("xdrive_clkn", "sky130_fd_sc_hd__buf_4", buffer_pins, "clkn_in", "clkn"),
              f"vwbl wbl_in 0 pwl(0 {vdd} {close + 50:g}n {vdd} {close + 50.2:g}n 0)",
              cell_instance("xdrive_wbl", "sky130_fd_sc_hd__buf_4", buffer_pins, "wbl_in", "wbl"),
              "xwwl vdd clkn wwl vdd vss wwl_driver", "xcell wbl vdd wwl vss vss gc3t", ""]

    # when SN reaches the trip level, and SN at every sample
    samples = [close + 100.0 + index * SAMPLE_NS for index in range(int(HOLD_NS // SAMPLE_NS))]
    lines += [".save v(xcell.sn) v(vss)", ".control", f"tran 1n {HOLD_NS:g}n 0 {MAX_STEP_NS:g}n",
              "let level = v(xcell.sn) - v(vss)",
              f"meas tran written find level at={close + 100.0:g}n",
              f"meas tran t_trip when level={trip:.6f} fall=1"]
    # times in seconds, because the measure parser drops a unit after an exponent
    lines += [f"meas tran sn_{index} find level at={time * 1e-9:.6e}" for index, time in enumerate(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), close, samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.retention_direct")
    parser.add_argument("--out", default="build/retention_direct")
    arguments = parser.parse_args(argv)
    try:
        settings = model.standalone_settings(CORNER, arguments.out, TEMP, VDD)

        # the model at the same corner, written levels under the ripple
        texts, _ = model.characterise(settings, settings["folder"] / "model", WRITE_COLLAPSE_NS)
        params, _ = model.write_parameters(settings["folder"] / "model", settings, texts)
        records = model.replay(settings["folder"] / "model" / "hold", params, model.hold_probes())
        predicted = model.hold_from_probes(records, 0, 1)
        trip = trip_level(params.read_text())
        progress(f"model: trip level {trip:.4f} V, first failed read after {predicted} us")

        # the cell on transistors
        text, close, samples = hold_deck(settings, trip)
        deck = decks.write_deck(settings["folder"] / "hold", "hold", text)
        cpu = decks.finish_run(decks.start_run(deck, "leaf"), deck.parent)
        log = (deck.parent / decks.LOG).read_text(errors="replace")
        written = printed(log, "written")
        try:
            reached = (printed(log, "t_trip") * 1e9 - close) / 1000
        except BenchError:
            reached = None
    except (BenchError, ValueError, KeyError, OSError, RuntimeError) as error:
        progress(f"retention-direct: failed: {error}")
        return 1

    print(f"corner = {CORNER}, {VDD:g} V, {TEMP} C")
    print(f"written_v = {written:.4f}")
    print(f"trip_v = {trip:.4f}")
    print("transistors_us = " + ("not reached" if reached is None else f"{reached:.1f}"))
    print("model_us = " + ("not reached" if predicted is None else f"{predicted:.1f}"))
    for index, time in enumerate(samples):
        print(f"sn_{(time - close) / 1000:.0f}us = {printed(log, f'sn_{index}'):.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Macro model: leaf-block characterisation and Icarus runs"""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from phomap import kit, stimulus, wires
from phomap.decks import (LOG, OTHER_COLUMNS, BenchError, cell_instance, cell_pins, finish_all, level_includes, printed,
                          progress, require, start_run, write_deck)
from phomap.stimulus import COMPARE_MV, READ_ONE, READ_ZERO, WRITE_COLLAPSE_NS, Cycle, rising_edge

MODEL = kit.ROOT / "model" / "phomap_model.sv"
REPLAY = kit.ROOT / "model" / "tb_replay.sv"
LEAF_TABLE = "leaf.txt"

READ_LEVELS = 25
LEAK_LEVELS = 50
LEAK_GMIN = 1e-18
LEAK_LOWEST_V = -0.5
CAPACITANCE_HZ = 1e3
BITLINE_HZ = 1e6
RAIL_STATES = {"high": 1, "low": -1}
COLUMN_CELLS = 16

# The offset band is the margin row's 60 mV, six sigma of the offset budget: an input difference
# inside it is not a certain decision, so the model reads X.
BAND_MV = 60.0

# Sense inputs held a little below VDD, as a developed bitline pair stands at the strobe
SENSE_COMMON_V = 0.1
LATCH_DIFFERENCES_MV = (20.0, 100.0)

# Loads of the timing block's outputs in the core bench: gate estimates of the wordline and write
# drivers beside its devices, and the sense inputs and the other columns' strobe loads, which
# the latch section adds as devices
TIMING_LOADS = {"clkp": "90f", "clkn": "70f", "pre_b": "50f", "saed": "40f", "rwbl": "20f"}
LATCHES = 4
ISO_LOADS = 30
OTHER_ISO = "15f"
OTHER_SAE = "120f"

# Hold probes: every microsecond for the first 10 us, then 1% further each time, up to 200 ms
PROBE_FIRST_NS = 1000.0
PROBE_LINEAR_NS = 10000.0
PROBE_GROWTH = 1.01
PROBE_LAST_NS = 2e8


# Leaf decks

def dc_deck(settings):
    """Return the operating-point deck: read current, leakage law and bitline capacitances."""
    vdd = settings["vdd"]
    swing = stimulus.RIPPLE_MV / 2000
    lines = [f"phomap model, leaf operating points, corner {settings['corner']}, vdd {vdd:g} V",
             f".include {settings['header']}", f".include {settings['netlist']}",
             *level_includes(settings, LEAVES),
             f".option num_threads=1 gmin={LEAK_GMIN:g}", f"vsupply vdd 0 {vdd}", "vground vss 0 0", ""]

    # read current against SN, RWL and RBL at VDD
    lines.append("* read current, SN held")
    for index, level in enumerate(read_levels(vdd)):
        lines += [f"xread{index} vss rbl{index} vss vdd vss gc3t", f"vrbl{index} vdd rbl{index} 0",
                  f"vread{index} xread{index}.sn vss {level:.6f}"]

    # leakage with WBL high and low, wordlines at VSS, RBL at VDD
    lines.append("* leakage, SN held")
    for state, wbl in (("high", "vdd"), ("low", "vss")):
        for index, level in enumerate(leak_levels(vdd)):
            lines += [f"xleak{state}{index} {wbl} vdd vss vss vss gc3t",
                      f"vleak{state}{index} xleak{state}{index}.sn vss dc {level:.6f} ac 1"]

    # data bitline: 16 cells, precharge off, the live sense input and the dummy of 15
    # The dense dummy's schematic lacks the wire that the drawing adds for the junctions that its
    # shared diffusions lack, about 30 fF, so the leaf deck keeps 15 front-end copies, which lie
    # within about 10 fF of the drawn dummy; with sa_dummy the model's holds ran 23 to 25% long.
    lines.append("* data bitline")
    for row in range(COLUMN_CELLS):
        lines.append(f"xrblcell{row} vss rblc vdd vss vss gc3t")
    lines += ["xrblpre rblc vdd vdd precharge", "xrblsa rblc senseref vss vss rblq rblqb vdd vss sense_amp",
              "xrbldummy rblc vss vdd vss sa_load copies=15", "vsenseref senseref vdd 0"]
    lines.append(f"crblcwire rblc vss {wire('rbl')}")
    lines.append("vrblc rblc 0 dc {vdd} ac 1".format(vdd=vdd))

    # reference bitline: 16 replica cells holding a 1, precharge off, 16 sense inputs
    lines.append("* reference bitline")
    for row in range(COLUMN_CELLS):
        lines.append(f"xrefcell{row} refblc vss vdd vdd vss gc3t_ref")
    lines += ["xrefpre refblc vdd vdd precharge", "xrefsa senseref2 refblc vss vss refq refqb vdd vss sense_amp",
              "xrefloads refblc vss vdd vss sa_load copies=15", "vsenseref2 senseref2 vdd 0"]
    lines += wires.reference("refblc")
    lines.append(f"vrefblc refblc 0 dc {vdd} ac 1")

    # dummy bitline inside the timing block, read phase with RE low
    lines += ["* dummy bitline", "xtiming vdd vss tclkp tclkn tpre_b trwbl tiso tsae tsaed vdd vss timing",
              f"vdbl xtiming.dbl 0 dc {vdd} ac 1"]

    # operating point and bitline capacitances at the nominal rails
    lines += ["", ".control", "op"]
    names = []
    for index in range(READ_LEVELS):
        lines.append(f"let read_{index} = i(vrbl{index})")
        names.append(f"read_{index}")
    lines += prints(names)
    lines.append(f"ac lin 1 {BITLINE_HZ:g} {BITLINE_HZ:g}")
    names = []
    for name, source in (("c_rbl", "vrblc"), ("c_refbl", "vrefblc"), ("c_dbl", "vdbl")):
        lines.append(f"let {name} = -imag(i({source})) / (2 * pi * {BITLINE_HZ:g})")
        names.append(name)
    lines += prints(names)

    # leakage and SN capacitance at each rail state of the ripple
    for state, sign in RAIL_STATES.items():
        lines += [f"alter vsupply dc = {vdd + sign * swing:.6f}", f"alter vground dc = {-sign * swing:.6f}"]
        lines += [f"alter vrblc dc = {vdd + sign * swing:.6f}", f"alter vrefblc dc = {vdd + sign * swing:.6f}",
                  f"alter vdbl dc = {vdd + sign * swing:.6f}", "op"]
        names = []
        for wbl in ("high", "low"):
            for index in range(LEAK_LEVELS):
                name = f"i_{state}_{wbl}_{index}"
                lines.append(f"let {name} = i(vleak{wbl}{index})")
                names.append(name)
        lines += prints(names)
        lines.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
        names = []
        for wbl in ("high", "low"):
            for index in range(LEAK_LEVELS):
                name = f"c_{state}_{wbl}_{index}"
                lines.append(f"let {name} = -imag(i(vleak{wbl}{index})) / (2 * pi * {CAPACITANCE_HZ:g})")
                names.append(name)
        lines += prints(names)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def prints(names):
    """Return control lines that print the named values to LEAF_TABLE.

    The values go to a file of their own, because the kit's model warnings on stderr interleave
    with them in the log.
    """
    return [f"print {' '.join(names[start:start + 8])} >> {LEAF_TABLE}" for start in range(0, len(names), 8)]


def wire(net):
    """Return the wire estimate of a data column's net."""
    for _, loads in wires.BITLINE:
        for name, value in loads:
            if name == net:
                return value
    raise BenchError(f"no wire estimate for {net}")


def sense_node(name, node):
    """Return a latch instance's node as the deck names it: its ports by their outer nets."""
    return f"{node}{name}" if node in ("q", "qb") else f"xsa{name}.{node}"


def read_levels(vdd):
    return [vdd * index / (READ_LEVELS - 1) for index in range(READ_LEVELS)]


def leak_levels(vdd):
    """Return the leakage table's levels, from below a written 0, which WWL's fall pushes under VSS,
    to VDD."""
    return [LEAK_LOWEST_V + (vdd - LEAK_LOWEST_V) * index / (LEAK_LEVELS - 1) for index in range(LEAK_LEVELS)]


def pulse(start, stop, vdd, edge=stimulus.INPUT_EDGE_NS):
    """Return PWL points of a pulse from start to stop, in ns."""
    return [(0.0, 0.0), (start - edge / 2, 0.0), (start + edge / 2, vdd), (stop - edge / 2, vdd),
            (stop + edge / 2, 0.0)]


def levels_wave(changes, vdd, edge=stimulus.INPUT_EDGE_NS):
    """Return PWL points of a logic signal from (time, level) changes, starting low."""
    points, level = [(0.0, 0.0)], 0
    for time, new in changes:
        if new != level:
            points += [(time - edge / 2, vdd * level), (time + edge / 2, vdd * new)]
            level = new
    return points


TRAN_CYCLES = 4


def tran_deck(settings, collapse_ns=None):
    """Return the transient deck: strobe path, wordline driver, latch, written levels, replica current."""
    vdd = settings["vdd"]
    stop = rising_edge(TRAN_CYCLES)
    cells = settings["cells"]
    buffer_pins = cell_pins(cells, "sky130_fd_sc_hd__buf_4")
    load_pins = cell_pins(cells, "sky130_fd_sc_hd__inv_1")
    lines = [f"phomap model, leaf transients, corner {settings['corner']}, vdd {vdd:g} V",
             f".include {settings['header']}", f".include {settings['netlist']}",
             *level_includes(settings, LEAVES), f".include {cells}",
             ".option num_threads=1 klu gmin=1e-15 method=gear", ""]

    # rails
    lines += stimulus.rail_sources(vdd, collapse_ns, stop)

    def drive(name, points):
        return [f"v{name} {name}_in 0 {stimulus.pwl(points)}",
                cell_instance(f"xdrive_{name}", "sky130_fd_sc_hd__buf_4", buffer_pins, f"{name}_in", name)]

    high = rising_edge(1)

    # strobe path: the timing block with its outputs loaded
    lines.append("* timing block")
    # The timing block clocks every section but the wordline driver's. Its first cycle writes the
    # dummy bitline's replica cells a fresh 1 over a 0, and the strobe is timed in the second.
    strobe_clock = []
    for cycle in range(TRAN_CYCLES):
        strobe_clock += [(rising_edge(cycle), 1), (rising_edge(cycle) + stimulus.PERIOD_NS / 2, 0)]
    lines += drive("sclk", levels_wave(strobe_clock, vdd))
    lines.append("xtiming sclk vdd sclkp sclkn spre_b srwbl siso ssae ssaed vdd vss timing")
    lines += [f"cs{net} s{net} vss {value}" for net, value in TIMING_LOADS.items()]

    # wordline driver with a row of cells and its wire
    lines.append("* read wordline driver")
    lines += drive("rclkp", pulse(high, high + stimulus.PERIOD_NS / 2, vdd))
    lines.append("xrwl vdd rclkp vss rrwl vdd vss rwl_driver")
    lines += [f"xrrow{column} vss vdd vss rrwl vss gc3t" for column in range(stimulus.COLUMNS)]
    lines += ["xrrowref vdd rrwl vss vdd vss gc3t_ref", f"crrwl rrwl vss {wires.WORDLINE[1]}"]

    # latches on the timing block's strobe, resolving 20 and 100 mV each way; the first read sets Q opposite
    lines += ["* sense amplifiers", wires.SENSE_NODES[0]]
    lines += [f"xisoloads vdd siso vdd vss sa_load copies={ISO_LOADS}", f"csiso siso vss {OTHER_ISO}",
              f"cssae ssae vss {OTHER_SAE}"]
    for comment, net, value in wires.STROBE:
        lines += [comment, f"cs{net}wire s{net} vss {value}"]
    base = vdd - SENSE_COMMON_V
    swap = high - 10.0
    for difference in LATCH_DIFFERENCES_MV:
        for direction, sign in (("rise", 1), ("fall", -1)):
            name = f"{direction}{difference:g}"
            low = base - difference / 1000
            # INP below INN reads a 1, as a discharged RBL does
            before, after = (base, low) if sign > 0 else (low, base)
            lines += [f"vinp{name} inp{name} 0 pwl(0 {before:.4f} {swap:g}n {before:.4f} {swap + 0.2:g}n {after:.4f})",
                      f"vinn{name} inn{name} 0 pwl(0 {after:.4f} {swap:g}n {after:.4f} {swap + 0.2:g}n {before:.4f})",
                      f"xsa{name} inp{name} inn{name} siso ssae q{name} qb{name} vdd vss sense_amp",
                      *[f"cxsa{name}{node} {sense_node(name, node)} vss {value}" for node, value in wires.SENSE_NODES[1].items()],
                      cell_instance(f"xload{name}", "sky130_fd_sc_hd__inv_1", load_pins, f"q{name}", f"ql{name}")]

    # written levels: write drivers, write wordlines and a column on WBL
    lines.append("* written levels and replica current")
    hold = stimulus.HOLD_NS
    rows = {"a": 1, "b": 2}
    data = {1: 1, 2: 0}
    lines += drive("wd", levels_wave([(rising_edge(cycle) + hold, bit) for cycle, bit in data.items()], vdd))
    lines.append("xwrite wd vss vss sclkp wwbl vdd vss write_driver")
    for name, cycle in rows.items():
        lines += drive(f"wsel{name}", pulse(rising_edge(cycle) + hold, rising_edge(cycle + 1) + hold, vdd))
        lines += [f"xwwl{name} wsel{name} sclkn wwwl{name} vdd vss wwl_driver", f"cwwl{name} wwwl{name} vss {OTHER_COLUMNS['wwl'][0]}",
                  f"cwwlwire{name} wwwl{name} vss {wires.WORDLINE[1]}",
                  f"xcell{name} wwbl wrbl{name} wwwl{name} wrwl vss gc3t", f"vwrbl{name} vdd wrbl{name} 0"]
    lines += [f"xwcolumn{row} wwbl vdd vss vss vss gc3t" for row in range(COLUMN_CELLS - len(rows))]
    lines.append(f"cwwblwire wwbl vss {wire('wbl')}")

    # replica written in the same write phases, then read with cell a in the last cycle
    lines += ["xrwwl vdd sclkn wrwwl vdd vss wwl_driver", f"cwrwwl wrwwl vss {OTHER_COLUMNS['wwl'][0]}",
              f"cwrwwlwire wrwwl vss {wires.WORDLINE[1]}", "xreplica wrefbl wrwl wrwwl srwbl vss gc3t_ref",
              "vwrefbl vdd wrefbl 0"]
    lines += drive("wrwl", pulse(rising_edge(3) + 1.0, rising_edge(3) + 40.0, vdd))

    # measurements
    half = vdd / 2
    read_at = rising_edge(3) + 30.0
    saves = ["v(vdd)", "v(vss)", "v(sclk)", "v(sclkp)", "v(xtiming.drwl)", "v(xtiming.isob)", "v(xtiming.dbl)",
             "v(siso)", "v(ssae)", "v(rclkp)", "v(rrwl)", "v(xcella.sn)", "v(xcellb.sn)", "v(wwbl)",
             "i(vwrefbl)", "i(vwrbla)"]
    saves += [f"v(q{direction}{difference:g})" for difference in LATCH_DIFFERENCES_MV for direction in ("rise", "fall")]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += ["", ".control", f"tran 0.5n {stop:g}n", "let vmid = (v(vdd) + v(vss)) / 2",
              f"meas tran t_sclk when v(sclk)={half:g} rise=2",
              f"meas tran t_clkp trig v(sclk) val={half:g} rise=2 targ v(sclkp) val={half:g} rise=2",
              f"meas tran t_drwl trig v(sclk) val={half:g} rise=2 targ v(xtiming.drwl) val={half:g} rise=2",
              f"meas tran t_trip when v(xtiming.isob)={half:g} fall=2",
              "meas tran v_trip_dbl find v(xtiming.dbl) when v(xtiming.isob)=" + f"{half:g} fall=2",
              f"meas tran t_iso when v(siso)={half:g} rise=2",
              f"meas tran t_sae when v(ssae)={half:g} rise=2",
              f"meas tran t_rwl trig v(rclkp) val={half:g} rise=1 targ v(rrwl) val={half:g} rise=1",
              f"meas tran t_sae2 when v(ssae)={half:g} rise=2"]
    for difference in LATCH_DIFFERENCES_MV:
        lines += [f"meas tran t_q_rise{difference:g} when v(qrise{difference:g})={half:g} rise=1 from={high:g}n",
                  f"meas tran t_q_fall{difference:g} when v(qfall{difference:g})={half:g} fall=1 from={high:g}n"]
    one_close, zero_close = rising_edge(2), rising_edge(3)
    lines += [f"meas tran v_one find v(xcella.sn) at={one_close + 5.0:g}n",
              f"meas tran vss_one find v(vss) at={one_close + 5.0:g}n",
              f"meas tran v_one_late find v(xcella.sn) at={zero_close - 5.0:g}n",
              f"meas tran vss_one_late find v(vss) at={zero_close - 5.0:g}n",
              f"meas tran v_zero find v(xcellb.sn) at={zero_close + 5.0:g}n",
              f"meas tran vss_zero find v(vss) at={zero_close + 5.0:g}n",
              f"meas tran wbl_before find v(wwbl) at={one_close + 5.0:g}n",
              f"meas tran wbl_after find v(wwbl) at={zero_close - 5.0:g}n",
              f"meas tran i_ref find i(vwrefbl) at={read_at:g}n",
              f"meas tran i_fresh find i(vwrbla) at={read_at:g}n",
              ".endc", ".end", ""]
    return "\n".join(lines)


# Parameters

def table_values(text, names):
    return {name: printed(text, name) for name in names}


def dc_parameters(table_text, vdd):
    """Return the read table, leakage table and bitline capacitances from the DC deck's table."""
    read = [(level, 1e6 * printed(table_text, f"read_{index}")) for index, level in enumerate(read_levels(vdd))]
    require(all(math.isfinite(current) for _, current in read), "read current table holds a non-number")
    require(read[-1][1] > read[0][1] and read[-1][1] > 0,
            f"read current does not grow with SN: {read[0][1]:g} uA at 0 V, {read[-1][1]:g} uA at {vdd:g} V")
    capacitances = {name: 1e15 * printed(table_text, name) for name in ("c_rbl", "c_refbl", "c_dbl")}
    for name, value in capacitances.items():
        require(10.0 < value < 1000.0, f"{name} is {value:g} fF")
    leak = []
    for index, level in enumerate(leak_levels(vdd)):
        row = [level]
        for wbl in ("high", "low"):
            currents = [printed(table_text, f"i_{state}_{wbl}_{index}") for state in RAIL_STATES]
            farads = [printed(table_text, f"c_{state}_{wbl}_{index}") for state in RAIL_STATES]
            require(all(value > 0 for value in farads), f"SN capacitance {farads} F at {level:g} V")
            row += [1e15 * sum(currents) / len(currents), 1e15 * sum(farads) / len(farads)]
        leak.append(row)
    return read, leak, capacitances


def tran_parameters(log_text, vdd):
    """Return the timing, latch, written-level and replica figures of the transient deck."""
    value = {name: printed(log_text, name) for name in (
        "t_sclk", "t_clkp", "t_drwl", "t_trip", "v_trip_dbl", "t_iso", "t_sae", "t_rwl", "v_one", "vss_one",
        "v_one_late", "vss_one_late", "v_zero", "vss_zero", "wbl_before", "wbl_after", "i_ref", "i_fresh")}
    figures = {}
    figures["t_clkp_ns"] = 1e9 * value["t_clkp"]
    figures["t_rwl_ns"] = 1e9 * value["t_rwl"]
    figures["t_iso_ns"] = 1e9 * (value["t_iso"] - value["t_trip"])
    figures["t_sae_ns"] = 1e9 * (value["t_sae"] - value["t_trip"])
    figures["v_trip_dbl"] = value["v_trip_dbl"]
    figures["develop_dbl_ns"] = 1e9 * (value["t_trip"] - value["t_sclk"] - value["t_drwl"])
    figures["i_ref_ua"] = 1e6 * value["i_ref"]
    figures["i_fresh_ua"] = 1e6 * value["i_fresh"]
    figures["v_one"] = value["v_one"] - value["vss_one"]
    figures["v_zero"] = value["v_zero"] - value["vss_zero"]
    swing = value["wbl_after"] - value["wbl_before"]
    require(abs(swing) > vdd / 2, f"WBL swung {swing:g} V between the writes")
    figures["k_wbl"] = ((value["v_one_late"] - value["vss_one_late"]) - figures["v_one"]) / swing

    # regeneration: the mean of rising and falling Q at each input difference
    delays = []
    strobe = printed(log_text, "t_sae2")
    for difference in LATCH_DIFFERENCES_MV:
        rise, fall = printed(log_text, f"t_q_rise{difference:g}"), printed(log_text, f"t_q_fall{difference:g}")
        delays.append(1e9 * ((rise + fall) / 2 - strobe))
    small, large = LATCH_DIFFERENCES_MV
    figures["t_latch_ns"] = delays[0]
    figures["dv_latch_mv"] = small
    figures["tau_ns"] = (delays[0] - delays[1]) / math.log(large / small)
    for name in ("t_clkp_ns", "t_rwl_ns", "t_iso_ns", "t_sae_ns", "t_latch_ns", "i_ref_ua"):
        require(figures[name] > 0, f"leaf figure {name} is {figures[name]:g}")
    # A write driver that stores inverted data gives a 1 below the 0, and the model keeps that, so
    # that it reads what such a macro would read.
    for name in ("v_one", "v_zero", "k_wbl"):
        require(math.isfinite(figures[name]), f"leaf figure {name} is {figures[name]:g}")
    return figures


def parameters(dc_text, tran_text, vdd, levels_text=None):
    """Return the model's parameters; levels_text, when given, supplies the written levels."""
    read, leak, capacitances = dc_parameters(dc_text, vdd)
    timing = tran_parameters(tran_text, vdd)
    scalars = {
        "vdd": vdd,
        "t_clkp_ns": timing["t_clkp_ns"],
        "t_rwl_ns": timing["t_rwl_ns"],
        "t_iso_ns": timing["t_iso_ns"],
        "t_sae_ns": timing["t_sae_ns"],
        "t_latch_ns": timing["t_latch_ns"],
        "tau_ns": timing["tau_ns"],
        "dv_latch_mv": timing["dv_latch_mv"],
        "c_rbl_ff": capacitances["c_rbl"],
        "c_refbl_ff": capacitances["c_refbl"],
        "c_dbl_ff": capacitances["c_dbl"],
        "i_ref_ua": timing["i_ref_ua"],
        # the dummy bitline's mean current from its wordline's edge to the trip
        "i_dbl_ua": capacitances["c_dbl"] * (vdd - timing["v_trip_dbl"]) / timing["develop_dbl_ns"],
        "v_trip_dbl": timing["v_trip_dbl"],
        "band_mv": BAND_MV,
        "v_one": timing["v_one"],
        "v_zero": timing["v_zero"],
        "k_wbl": timing["k_wbl"],
    }
    if levels_text is not None:
        levels = tran_parameters(levels_text, vdd)
        for name in ("v_one", "v_zero", "k_wbl"):
            scalars[name] = levels[name]
    return scalars, read, leak


def parameter_text(scalars, read, leak, title):
    lines = [f"# {title}", "# scalars"]
    lines += [f"{name} {value:.6g}" for name, value in scalars.items()]
    lines.append("# read: index, SN (V), read current (uA)")
    lines += [f"read {index} {level:.6f} {current:.6g}" for index, (level, current) in enumerate(read)]
    lines.append("# leak: index, SN (V), WBL high current (fA) and capacitance (fF), WBL low current and capacitance")
    lines += [f"leak {index} " + " ".join(f"{value:.6g}" for value in row) for index, row in enumerate(leak)]
    return "\n".join(lines) + "\n"


# Leaf runs

def characterise(settings, folder, ripple_ns=None):
    """Run the leaf decks side by side and return their texts and CPU seconds.

    With ripple_ns, a second transient deck writes the levels under the ripple, collapsing
    ripple_ns after each rising edge, as the retention bench's writes do.
    """
    folder = pathlib.Path(folder)
    title = f"corner {settings['corner']}"
    decks = {"dc": write_deck(folder / "dc", "dc", dc_deck(settings)),
             "tran": write_deck(folder / "tran", "tran", tran_deck(settings))}
    if ripple_ns is not None:
        decks["levels"] = write_deck(folder / "levels", "levels", tran_deck(settings, ripple_ns))
    (folder / "dc" / LEAF_TABLE).unlink(missing_ok=True)
    progress(f"model: characterising the leaf blocks at {title}")
    cpu = finish_all({name: (start_run(deck, "leaf"), deck.parent) for name, deck in decks.items()})
    table = folder / "dc" / LEAF_TABLE
    require(table.is_file(), f"ngspice wrote no {table}")
    texts = {"dc": table.read_text(), "tran": (folder / "tran" / LOG).read_text()}
    if ripple_ns is not None:
        texts["levels"] = (folder / "levels" / LOG).read_text()
    return texts, sum(cpu.values())


def write_parameters(folder, settings, texts):
    """Write the model's parameter file from the leaf runs and return its path and scalars."""
    scalars, read, leak = parameters(texts["dc"], texts["tran"], settings["vdd"], texts.get("levels"))
    title = (f"phomap_model parameters, corner {settings['corner']}, from the leaf-block runs of "
             "phomap/model.py" + (", written levels under the ripple" if "levels" in texts else ""))
    path = pathlib.Path(folder) / "params.txt"
    path.write_text(parameter_text(scalars, read, leak, title))
    for name, value in scalars.items():
        progress(f"model: {name} = {value:.6g}")
    return path, scalars


# Icarus replay

def stimulus_lines(cycles):
    """Return the replay testbench's lines for stimulus cycles; the data bus holds between writes."""
    lines, bus = [], 0
    for cycle in cycles:
        if isinstance(cycle, (int, float)):
            lines.append(f"idle {cycle:.3f}")
            continue
        if cycle.data is not None:
            bus = cycle.data
        read = -1 if cycle.read is None else cycle.read
        write = -1 if cycle.write is None else cycle.write
        lines.append(f"cycle {read} {write} {bus:04x} {int(cycle.write_back)}")
    return lines


def replay(folder, params, cycles, watch=stimulus.ROWS - 1):
    """Run the model in Icarus through the cycles and return the printed records."""
    for tool in ("iverilog", "vvp"):
        require(shutil.which(tool) is not None, f"{tool} is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(params).resolve()
    source = folder / "stimulus.txt"
    source.write_text("\n".join(stimulus_lines(cycles)) + "\n")
    binary = folder / "replay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(REPLAY), str(MODEL)],
                              capture_output=True, text=True)
    require(compiled.returncode == 0, f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+stimulus={source}",
                          f"+watch={watch}"], capture_output=True, text=True, cwd=folder)
    (folder / "replay.log").write_text(ran.stdout + ran.stderr)
    require(ran.returncode == 0, f"vvp exited with {ran.returncode}, see {folder / 'replay.log'}")
    return parse_replay(ran.stdout, sum(1 for cycle in cycles if not isinstance(cycle, (int, float))))


def parse_replay(text, expected):
    """Return the replay's records: cycle, early and late lines by cycle number."""
    records = {"cycle": {}, "early": {}, "late": {}}
    done = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("cycle", "early", "late", "replay"):
            continue
        if fields[0] == "replay":
            require(len(fields) == 3 and fields[1] == "done", f"garbled replay line '{line}'")
            done = int(fields[2])
            continue
        require(len(fields) % 2 == 0, f"garbled replay line '{line}'")
        record = {}
        try:
            for name, value in zip(fields[2::2], fields[3::2]):
                record[name] = value if name == "q" else float(value)
            number = int(fields[1])
        except ValueError:
            raise BenchError(f"garbled replay line '{line}'") from None
        records[fields[0]][number] = record
    require(done == expected, f"the replay ran {done} of {expected} cycles")
    require(len(records["cycle"]) == expected, f"the replay printed {len(records['cycle'])} of {expected} cycles")
    return records


def q_bit(record, column=0):
    """Return a column's Q bit of a cycle record, or None where it is unknown."""
    text = record["q"].lower()
    digit = text[-1 - column // 4]
    if digit in "xz":
        return None
    return (int(digit, 16) >> (column % 4)) & 1


# Agreement

def error_pct(model, transistors):
    require(transistors != 0, "a transistor figure of zero has no relative error")
    return 100.0 * abs(model - transistors) / abs(transistors)


def access_figures(records, read_one, read_zero):
    """Return the model's access time, margin, strobe time and wrong reads for the two timed reads."""
    one, zero = records["cycle"][read_one], records["cycle"][read_zero]
    figures = {"model_read_errors": int(q_bit(one) != 1) + int(q_bit(zero) != 0)}
    figures["t_model_one_ns"], figures["t_model_zero_ns"] = one["access0"], zero["access0"]
    figures["t_model_ns"] = max(one["access0"], zero["access0"])
    figures["model_margin_mv"] = min(one["dv0"], -zero["dv0"])
    figures["model_strobe_ns"] = one["strobe"]
    return figures


def hold_probes(bits=(1, 0)):
    """Return the hold replay: a 1 in column 0 and a 0 in column 1 of the last row, each WBL opposite,
    then reads of that row at growing intervals with the clock stopped between them.

    Column 0 holds the first bit and column 1 its inverse; the probe times count from the write's close.
    """
    row = stimulus.ROWS - 1
    stored = 0b01 if bits[0] else 0b10
    cycles = [Cycle(), Cycle(write=row, data=stored), Cycle(write=row - 1, data=stored ^ 0b11),
              Cycle(read=row)]
    times, moment = [], 2 * stimulus.PERIOD_NS
    target = PROBE_FIRST_NS
    while target <= PROBE_LAST_NS:
        cycles += [target - moment - stimulus.PERIOD_NS, Cycle(read=row)]
        times.append(target)
        moment = target
        target = target + PROBE_FIRST_NS if target < PROBE_LINEAR_NS else target * PROBE_GROWTH
    return cycles


def hold_from_probes(records, column, sign):
    """Return the time in us from the write's close to the model's read flipping, or None.

    sign is +1 for a stored 1 (its input difference falls through zero) and -1 for a stored 0.
    The crossing is interpolated between the two probes around it.
    """
    close = records["cycle"][1]["edge"] + stimulus.PERIOD_NS
    previous = None
    for number in sorted(records["cycle"])[3:]:
        record = records["cycle"][number]
        value = sign * record[f"dv{column}"]
        if previous is not None and previous[1] > 0 >= value:
            share = previous[1] / (previous[1] - value)
            return (previous[0] + share * (record["edge"] - previous[0]) - close) / 1000.0
        previous = (record["edge"], value)
    return None


def droop(records, start_cycle, end_cycle, column=0):
    """Return the model's SN movement in mV from early in start_cycle to late in end_cycle."""
    return 1000.0 * (records["late"][end_cycle][f"sn{column}"] - records["early"][start_cycle][f"sn{column}"])


def retention_error(figures):
    """Return the model's retention error in percent from the bench's figures.

    It is the worst of the hold-time error of each bit with a finite transistor hold and the
    droop error of each direct run whose transistor SN moved COMPARE_MV or more.
    """
    errors = {}
    for bit in (1, 0):
        if f"hold{bit}_us" in figures:
            model = figures.get(f"hold{bit}_model_us")
            errors[f"hold{bit}_err_pct"] = MISSING_PCT if model is None else error_pct(model, figures[f"hold{bit}_us"])
        moved = figures[f"droop{bit}_mv"]
        if abs(moved) >= COMPARE_MV:
            errors[f"droop{bit}_err_pct"] = error_pct(figures[f"droop{bit}_model_mv"], moved)
    require(errors, "no transistor hold time and no droop large enough to compare the model with")
    return errors


# A model that never fails where the transistors do is printed as this error, far outside any limit.
MISSING_PCT = 1000.0


# Stand-alone runs

LEAVES = ("gc3t", "gc3t_ref", "precharge", "sense_amp", "sa_load", "rwl_driver", "wwl_driver", "write_driver",
          "timing")


def standalone_settings(corner_name, folder, temp=None, vdd=None):
    """Return bench settings for a corner of the limits file, on the leaf blocks' schematics.

    temp and vdd, when given, replace the corner's own, for the crossed corners.
    """
    corner = dict(kit.corner(corner_name))
    if vdd is not None:
        corner["vdd"] = vdd
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = corner["temp"] if temp is None else temp
    header = folder / "header.spice"
    header.write_text(kit.header(corner["process"], temp, corner["vdd"], corner.get("res", "typ"),
                                 corner.get("cap", "typ")))
    netlist = folder / "leaves.spice"
    netlist.write_text("".join((kit.ROOT / "spice" / f"{leaf}.spice").read_text() + "\n" for leaf in LEAVES))
    return {"header": header, "netlist": netlist, "folder": folder, "corner": corner_name,
            "vdd": corner["vdd"], "cells": kit.standard_cells()}


def logged(path, name):
    """Return the figure a bench printed as 'name = value' in its command log."""
    require(path.is_file(), f"missing {path}")
    return printed(path.read_text(errors="replace"), name)


def bench_log(run, bench, corner, temp):
    return pathlib.Path(run) / "spec" / bench / f"{corner}_temp_{temp:g}" / "command.log"


def agreement(corner, temp, run, folder):
    """Characterise the leaf blocks at a corner and temperature, run the model, and return table rows."""
    rows = []
    settings = standalone_settings(corner, pathlib.Path(folder) / f"{corner}_{temp:g}", temp)
    ripple = WRITE_COLLAPSE_NS if temp == RETENTION_TEMP else None
    texts, _ = characterise(settings, settings["folder"], ripple)

    # access, on the levels written without ripple
    plain = {key: value for key, value in texts.items() if key != "levels"}
    params, _ = write_parameters(settings["folder"] / "access", settings, plain)
    records = replay(settings["folder"] / "access" / "replay", params, stimulus.access_sequence())
    figure = access_figures(records, READ_ONE, READ_ZERO)["t_model_ns"]
    measured = logged(bench_log(run, "access", corner, temp), "t_ns")
    rows.append(("access (ns)", corner, temp, measured, figure, error_pct(figure, measured)))

    # retention, on the levels written under the ripple
    if ripple is not None:
        params, _ = write_parameters(settings["folder"], settings, texts)
        records = replay(settings["folder"] / "hold", params, hold_probes())
        figure = hold_from_probes(records, 0, 1)
        measured = logged(bench_log(run, "retention", corner, temp), "hold1_us")
        rows.append(("hold of a 1 (us)", corner, temp, measured, figure,
                     MISSING_PCT if figure is None else error_pct(figure, measured)))
    return rows, settings["folder"]


RETENTION_TEMP = 70
ACCESS_TEMPS = (0, 70)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.model")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("params", help="characterise the leaf blocks at one corner")
    one.add_argument("--corner", required=True)
    one.add_argument("--temp", type=float)
    one.add_argument("--ripple", action="store_true", help="take the written levels under the ripple")
    one.add_argument("--out", required=True)
    table = commands.add_parser("table", help="agreement with the transistors of a signoff run")
    table.add_argument("--run", default="build/signoff/phomap")
    table.add_argument("--out", default="build/model")
    table.add_argument("--sequencer-params", default="model/params_sf.txt",
                       help="where the worst corner's parameters go, for the sequencer bench")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "params":
            settings = standalone_settings(arguments.corner, arguments.out, arguments.temp)
            texts, cpu = characterise(settings, settings["folder"], WRITE_COLLAPSE_NS if arguments.ripple else None)
            path, _ = write_parameters(settings["folder"], settings, texts)
            print(f"parameters = {path}")
            print(f"cpu_s = {cpu:.1f}")
            return 0
        return print_table(arguments)
    except (BenchError, ValueError, KeyError, OSError, RuntimeError) as error:
        progress(f"model: failed: {error}")
        return 1


def print_table(arguments):
    jobs = [(corner["name"], temp) for corner in kit.corners() for temp in ACCESS_TEMPS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: agreement(*job, arguments.run, arguments.out), jobs))
    print(f"{'figure':<18} {'corner':<7} {'temp':>5} {'transistors':>12} {'model':>10} {'error %':>8}")
    worst = 0.0
    for rows, _ in results:
        for name, corner, temp, measured, figure, error in rows:
            shown = "none" if figure is None else f"{figure:.4g}"
            print(f"{name:<18} {corner:<7} {temp:>5g} {measured:>12.4g} {shown:>10} {error:>8.2f}")
            worst = max(worst, error)
    print(f"worst error = {worst:.2f} %")

    # keep the worst corner's retention parameters for the sequencer bench
    sequencer = dict(zip(jobs, results))[("sf", RETENTION_TEMP)][1] / "params.txt"
    text = sequencer.read_text().replace("# phomap_model parameters", "# generated by make model: phomap_model parameters", 1)
    pathlib.Path(arguments.sequencer_params).write_text(text)
    progress(f"model: wrote {arguments.sequencer_params}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Core benches: phomap_core with its drivers, timing and a write driver"""

from phomap import stimulus
from phomap.decks import (BenchError, cell_instance, cell_pins, first_crossing, fixture, level_includes, require,
                          subcircuits, value_at)
from phomap.stimulus import ROWS

# blocks around the drawn core, included from spice/ unless the netlist defines them
LEVELS = ("timing", "rwl_driver", "wwl_driver", "write_driver", "gc3t_ref", "precharge", "sa_load")
WAVES = "waves.txt"
STEP_NS = 1.0


def deck_text(title, cycles, settings, saves, collapse_ns=None, shift=None, extra=(), rails=None, stop_ns=None):
    """Return a core deck that runs the cycles and writes the saved vectors to WAVES.

    rails, as source lines, stand in place of the steady or rippling rails, and stop_ns ends the run
    before the last cycle does.
    """
    stop = stop_ns or stimulus.stop_time(cycles)
    vdd = settings["vdd"]
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]

    # phomap_core comes from the extraction alone, never from the schematic levels
    if "phomap_core" not in subcircuits(settings["netlist"]):
        raise BenchError(f"{settings['netlist']} defines no phomap_core: the core bench runs on the drawn core only")
    lines += level_includes(settings, LEVELS)
    # gmin off the junctions: its 1 pA/V would rival the storage node's leakage
    lines += [f".include {settings['cells']}", ".option num_threads=1 klu gmin=1e-15 method=gear", ""]
    lines += fixture() + [""]

    # rails
    lines += rails if rails else stimulus.rail_sources(vdd, collapse_ns, stop, shift)

    # sources through standard-cell drivers
    buffer_pins = cell_pins(settings["cells"], "sky130_fd_sc_hd__buf_2")
    clock_pins = cell_pins(settings["cells"], "sky130_fd_sc_hd__buf_4")
    load_pins = cell_pins(settings["cells"], "sky130_fd_sc_hd__inv_1")
    inputs = ["clk", "re", "wb"] + [f"rsel{row}" for row in range(ROWS)]
    inputs += [f"wsel{row}" for row in range(ROWS)] + ["d0"]
    waves = stimulus.input_waves(cycles, vdd)
    for name in inputs:
        lines.append(f"v{name} {name}_in 0 {stimulus.pwl(waves[name])}")
        if name == "clk":
            lines.append(cell_instance("xdrive_clk", "sky130_fd_sc_hd__buf_4", clock_pins, "clk_in", "clk"))
        else:
            lines.append(cell_instance(f"xdrive_{name}", "sky130_fd_sc_hd__buf_2", buffer_pins, f"{name}_in", name))
    lines.append("xdut " + " ".join(inputs) + " q0 vdd vss core_fixture")
    lines.append(cell_instance("xloadq", "sky130_fd_sc_hd__inv_1", load_pins, "q0", "qload"))
    lines += list(extra)

    # analysis
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [f".tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {WAVES} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def node(name):
    """Return the saved vector of a net inside the fixture."""
    return f"v(xdut.{name})"


def read_bit(waves, cycle):
    """Return Q of a cycle's read, sampled against the rail midpoint."""
    time = stimulus.sample_time(cycle)
    middle = (value_at(waves, "v(vdd)", time) + value_at(waves, "v(vss)", time)) / 2
    return int(value_at(waves, "v(q0)", time) > middle)


def input_difference(waves, cycle, bit):
    """Return the sense input difference in mV, in the bit's favour, as ISO isolates the inputs."""
    start = stimulus.rising_edge(cycle)
    times = waves["time"]
    middle = [(supply + ground) / 2 for supply, ground in zip(waves["v(vdd)"], waves["v(vss)"])]
    iso = [value - level for value, level in zip(waves[node("iso")], middle)]
    moment = first_crossing(times, iso, 0.0, start, start + stimulus.PERIOD_NS / 2)
    require(moment is not None, f"ISO does not rise in cycle {cycle}")
    difference = value_at(waves, node("refbl"), moment) - value_at(waves, node("rbl"), moment)
    return 1000 * (difference if bit else -difference)


def cell_pair_deck(title, settings, body):
    """Return a deck of a data cell and a replica cell on their own, on a plain supply."""
    return "\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}",
                      ".option num_threads=1 gmin=1e-15 method=gear", f"vsupply vdd 0 {settings['vdd']}",
                      "vground vss 0 0", body.format(vdd=settings["vdd"])])

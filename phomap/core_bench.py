"""Core benches: phomap_core with its drivers, timing and a write driver"""

import pathlib

from phomap import kit, stimulus, wires
from phomap.macro_bench import BenchError, cell_instance, cell_pins, first_crossing, value_at
from phomap.stimulus import ROWS

# blocks around the drawn core, included from spice/ unless the netlist defines them
LEVELS = ("timing", "rwl_driver", "wwl_driver", "write_driver", "gc3t_ref", "precharge", "sa_load")
WAVES = "waves.txt"
STEP_NS = 1.0
ROW = ROWS - 1

# Loads that the macro's other 15 columns put on the shared nets, from the leaf sizes
# (gate area at 8.5 fF/um2 plus 0.25 fF/um of overlap on each side).
OTHER_COLUMNS = {
    "rwl": ("11f", "15 read gates, 0.42/0.15 um, 0.75 fF each"),
    "wwl": ("65f", "15 write gates, 0.6/0.8 um, 4.3 fF each"),
    "clkp": ("45f", "15 write drivers' clock inverters and latch gates, 3 fF each"),
    "iso": ("15f", "15 isolation pairs, 0.42/0.15 um, 1 fF a pair"),
    "sae": ("150f", "15 latch tails, reset gates and gate boosts, 7.4 um of gate and 10 fF each"),
}


def fixture():
    """Return the subcircuit that wraps phomap_core with the macro's drivers and timing."""
    rows = range(ROWS)
    ports = ["clk", "re", "wb"] + [f"rsel{row}" for row in rows] + [f"wsel{row}" for row in rows]
    ports += ["d0", "q0", "vdd", "vss"]
    lines = [".subckt core_fixture " + " ".join(ports)]
    lines.append("xtiming clk re clkp clkn pre_b rwbl iso sae saed vdd vss timing")
    for row in rows:
        lines.append(f"xrwl{row} rsel{row} clkp saed rwl{row} vdd vss rwl_driver")
        lines.append(f"xwwl{row} wsel{row} clkn wwl{row} vdd vss wwl_driver")
    lines.append("xrwwl vdd clkn rwwl vdd vss wwl_driver")
    lines.append("xwrite d0 q0 wb clkp wbl vdd vss write_driver")
    wordlines = " ".join(f"wwl{row}" for row in rows) + " " + " ".join(f"rwl{row}" for row in rows)
    lines.append(f"xcore wbl rbl refbl {wordlines} rwwl rwbl pre_b iso sae q0 qb vdd vss phomap_core")

    # the row wires and the other columns' gates; the core's own wires come from its extraction
    lines += wires.wordlines(ROWS)
    for net, (value, reason) in OTHER_COLUMNS.items():
        lines.append(f"* {reason}")
        if net in ("rwl", "wwl"):
            lines += [f"c{net}load{row} {net}{row} vss {value}" for row in rows]
        else:
            lines.append(f"c{net}load {net} vss {value}")
    lines.append(".ends core_fixture")
    return lines


def deck_text(title, cycles, settings, saves, collapse_ns=None, shift=None, extra=()):
    """Return a core deck that runs the cycles and writes the saved vectors to WAVES."""
    stop = stimulus.stop_time(cycles)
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
    lines += stimulus.rail_sources(vdd, collapse_ns, stop, shift)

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


def subcircuits(path):
    fields = [line.split() for line in pathlib.Path(path).read_text(errors="replace").splitlines()]
    return {words[1].lower() for words in fields if len(words) > 1 and words[0].lower() == ".subckt"}


def level_includes(settings, levels):
    """Return .include lines for the blocks that neither the netlist nor the header defines."""
    defined = subcircuits(settings["netlist"])

    # blocks that the header brings in from the project count as defined too
    for line in pathlib.Path(settings["header"]).read_text(errors="replace").splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include":
            path = pathlib.Path(words[1].strip("\"'"))
            if path.is_relative_to(kit.ROOT) and path.is_file():
                defined |= subcircuits(path)
    return [f".include {kit.ROOT / 'spice' / (level + '.spice')}" for level in levels if level not in defined]


def write_deck(folder, name, text):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def node(name):
    """Return the saved vector of a net inside the fixture."""
    return f"v(xdut.{name})"


def require(condition, message):
    if not condition:
        raise BenchError(message)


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


def printed(log_text, name):
    """Return the number that ngspice printed as 'name = value'."""
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                raise BenchError(f"'{line.strip()}' is not a number") from None
    raise BenchError(f"ngspice printed no {name}")


def cell_pair_deck(title, settings, body):
    """Return a deck of a data cell and a replica cell on their own, on a plain supply."""
    return "\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}",
                      ".option num_threads=1 gmin=1e-15 method=gear", f"vsupply vdd 0 {settings['vdd']}",
                      "vground vss 0 0", body.format(vdd=settings["vdd"])])

"""Whole-macro benches"""

import argparse
import bisect
import sys

from phomap import kit, stimulus
from phomap.decks import (BenchError, cell_instance, cell_pins, finish_all, first_crossing, interpolate, progress,
                          read_waves, run_command, settings_from_environment, start_run, value_at)
from phomap.stimulus import COLUMNS

LEVELS = ("bitcolumn.spice", "refcolumn.spice", "phomap.spice")
WAVES = "waves.txt"
STEP_NS = 1.0
REFBL_FROM_MV = 30.0
REFBL_TO_MV = 90.0
MARCH_COLLAPSE_NS = 2.0
CHECKER_COLLAPSE_NS = 88.0


# Deck

STROBE = "v(xdut.sae)"


def saved_vectors(power):
    vectors = ["v(vdd)", "v(vss)", STROBE] + [f"v(q{bit})" for bit in range(COLUMNS)]
    if power:
        vectors += ["i(vmacro)", "v(xdut.refbl)"]
    return vectors


def deck_text(title, cycles, header, netlist, cells, vdd, collapse_ns=None, power=False):
    """Return a whole-macro deck that runs the cycles and writes the saved vectors to WAVES."""
    stop = stimulus.stop_time(cycles)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {kit.ROOT / 'spice' / level}" for level in LEVELS]
    lines += [f".include {cells}", ".option num_threads=1 klu method=gear", ""]

    # rails
    lines += stimulus.rail_sources(vdd, collapse_ns, stop)

    # macro supply apart from the drivers
    lines += ["vmacro vdd vdd_macro 0", ""]

    # sources and drivers
    buffer_pins = cell_pins(cells, "sky130_fd_sc_hd__buf_2")
    clock_pins = cell_pins(cells, "sky130_fd_sc_hd__buf_4")
    for name, points in stimulus.input_waves(cycles, vdd).items():
        lines.append(f"v{name} {name}_in 0 {stimulus.pwl(points)}")
        if name == "clk":
            lines.append(cell_instance("xdrive_clk", "sky130_fd_sc_hd__buf_4", clock_pins, "clk_in", "clk"))
        else:
            lines.append(cell_instance(f"xdrive_{name}", "sky130_fd_sc_hd__buf_2", buffer_pins, f"{name}_in", name))
    lines.append("")

    # macro and output loads
    ports = ["clk", "re", "wb"]
    ports += [f"rsel{row}" for row in range(stimulus.ROWS)]
    ports += [f"wsel{row}" for row in range(stimulus.ROWS)]
    ports += [f"d{bit}" for bit in range(COLUMNS)]
    ports += [f"q{bit}" for bit in range(COLUMNS)]
    lines.append("xdut " + " ".join(ports) + "\n+ vdd_macro vss phomap")
    load_pins = cell_pins(cells, "sky130_fd_sc_hd__inv_1")
    for bit in range(COLUMNS):
        lines.append(cell_instance(f"xload{bit}", "sky130_fd_sc_hd__inv_1", load_pins, f"q{bit}", f"qb{bit}"))
    lines.append("")

    # analysis
    vectors = saved_vectors(power)
    lines += [".save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]
    lines += [f".tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {WAVES} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(folder, name, cycles, settings, collapse_ns=None, power=False):
    folder.mkdir(parents=True, exist_ok=True)
    title = f"phomap {name} bench, corner {settings['corner']}, vdd {settings['vdd']:g} V"
    text = deck_text(title, cycles, settings["header"], settings["netlist"], settings["cells"],
                     settings["vdd"], collapse_ns, power)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


# Measurements

def read_word(waves, cycle):
    """Sample Q of a cycle's read against the rail midpoint."""
    time = stimulus.sample_time(cycle)
    middle = (value_at(waves, "v(vdd)", time) + value_at(waves, "v(vss)", time)) / 2
    word = 0
    for bit in range(COLUMNS):
        if value_at(waves, f"v(q{bit})", time) > middle:
            word |= 1 << bit
    return word


def check_reads(reads, waves):
    """Return the bit errors, the bits compared and a line for each wrong read."""
    if not reads:
        raise BenchError("no read to check")
    errors = 0
    failures = []
    for read in reads:
        word = read_word(waves, read.cycle)
        wrong = bin(word ^ read.word).count("1")
        if wrong:
            errors += wrong
            failures.append(f"cycle {read.cycle} row {read.row}: read {word:#06x}, expected {read.word:#06x}")
    return errors, COLUMNS * len(reads), failures


def strobe_faults(cycles, waves):
    """Return the read phases whose strobe count is wrong, and a line for each.

    SAE must rise exactly once in a read phase with RE set and never with RE low. A rise is a
    crossing of the rail midpoint from below, and a phase that starts with SAE high counts one.
    """
    if STROBE not in waves:
        raise BenchError(f"no vector {STROBE}")
    times = waves["time"]
    middle = [(supply + ground) / 2 for supply, ground in zip(waves["v(vdd)"], waves["v(vss)"])]
    strobe = [value - level for value, level in zip(waves[STROBE], middle)]
    faults = []
    for index, cycle in enumerate(cycles):
        start = stimulus.rising_edge(index)
        stop = start + stimulus.PERIOD_NS / 2
        previous = interpolate(times, strobe, start, STROBE)
        count = int(previous >= 0)
        for sample in range(bisect.bisect_right(times, start), bisect.bisect_right(times, stop)):
            count += previous < 0 <= strobe[sample]
            previous = strobe[sample]
        expected = int(cycle.read is not None)
        if count != expected:
            faults.append(f"cycle {index}: SAE rose {count} times in the read phase, expected {expected}")
    return len(faults), faults


def window_mean(times, values, start, stop, name="vector"):
    """Return the time average of values from start to stop in ns, by trapezoids between interpolated ends."""
    if not stop > start:
        raise BenchError(f"{name} window is empty")
    points = [(start, interpolate(times, values, start, name))]
    points += [(times[index], values[index]) for index in range(bisect.bisect_right(times, start), len(times))
               if times[index] < stop]
    points.append((stop, interpolate(times, values, stop, name)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def average_power(waves, start, stop):
    """Return the mean of (v(vdd) - v(vss)) * i(vmacro) in W from start to stop in ns."""
    times = waves["time"]
    supply, ground, current = waves["v(vdd)"], waves["v(vss)"], waves["i(vmacro)"]
    power = [(supply[index] - ground[index]) * current[index] for index in range(len(times))]
    return window_mean(times, power, start, stop, "power")


def refbl_fall_rate(waves, cycles):
    """Return REFBL's mean fall rate in mV/ns below v(vdd) over the read phases of the cycles."""
    times = waves["time"]
    drop = [1000 * (supply - refbl) for supply, refbl in zip(waves["v(vdd)"], waves["v(xdut.refbl)"])]
    rates = []
    for cycle in cycles:
        start = stimulus.rising_edge(cycle)
        stop = start + stimulus.PERIOD_NS / 2
        if interpolate(times, drop, start) >= REFBL_FROM_MV:
            raise BenchError(f"REFBL starts cycle {cycle} more than {REFBL_FROM_MV:g} mV below v(vdd)")
        upper = first_crossing(times, drop, REFBL_FROM_MV, start, stop)
        lower = None if upper is None else first_crossing(times, drop, REFBL_TO_MV, upper, stop)
        if lower is None or lower <= upper:
            raise BenchError(f"REFBL does not fall {REFBL_TO_MV:g} mV in the read phase of cycle {cycle}")
        rates.append((REFBL_TO_MV - REFBL_FROM_MV) / (lower - upper))
    if not rates:
        raise BenchError("no cycle for the REFBL fall rate")
    return sum(rates) / len(rates)


def measure(name, cycles, folder, power=False):
    reads = stimulus.expected_reads(cycles)
    waves = read_waves(folder / WAVES, saved_vectors(power))
    errors, bits, failures = check_reads(reads, waves)
    for line in failures:
        progress(f"{name}: {line}")
    progress(f"{name}: {len(reads)} reads, {bits} bits, {errors} wrong")
    strobes, lines = strobe_faults(cycles, waves)
    for line in lines:
        progress(f"{name}: {line}")
    figures = {"errors": errors, "bits_checked": bits, "cycles": len(cycles), "strobe_faults": strobes}
    return waves, figures


def run_typ(settings, dry_run):
    cycles, window = stimulus.typ_sequence()
    folder = settings["folder"]
    deck = write_deck(folder, "typ", cycles, settings, power=True)
    progress(f"typ: wrote {deck} ({len(cycles)} cycles)")
    if dry_run:
        return {}

    cpu = finish_all({"typ": (start_run(deck, "macro"), folder)})["typ"]
    waves, figures = measure("typ", cycles, folder, power=True)
    start, stop = stimulus.rising_edge(window.start), stimulus.rising_edge(window.stop)
    figures["power_uw"] = 1e6 * average_power(waves, start, stop)
    figures["refbl_fall_mv_ns"] = refbl_fall_rate(waves, window)
    figures["cpu_s"] = cpu
    return figures


def run_patterns(settings, dry_run):
    plans = {"march": (stimulus.march_sequence(), MARCH_COLLAPSE_NS),
             "checker": (stimulus.checker_sequence(), CHECKER_COLLAPSE_NS)}
    decks = {}
    for name, (cycles, collapse_ns) in plans.items():
        decks[name] = write_deck(settings["folder"] / name, name, cycles, settings, collapse_ns)
        progress(f"patterns: wrote {decks[name]} ({len(cycles)} cycles)")
    if dry_run:
        return {}

    # run both side by side
    runs = {}
    try:
        for name, deck in decks.items():
            runs[name] = (start_run(deck, "macro"), deck.parent)
    except OSError:
        finish_all(runs)
        raise
    cpu = finish_all(runs)

    figures = {}
    for name, (cycles, _) in plans.items():
        _, own = measure(name, cycles, decks[name].parent)
        own["cpu_s"] = cpu[name]
        for key, value in own.items():
            figures[key] = figures.get(key, 0) + value
            figures[f"{name}_{key}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.macro_bench")
    parser.add_argument("bench", choices=("typ", "patterns"))
    parser.add_argument("--dry-run", action="store_true", help="write the decks and stop")
    arguments = parser.parse_args(argv)
    run = run_typ if arguments.bench == "typ" else run_patterns
    return run_command(arguments.bench, lambda: run(settings_from_environment(), arguments.dry_run))


if __name__ == "__main__":
    sys.exit(main())

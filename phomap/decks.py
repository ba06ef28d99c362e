"""Bench decks, runs and waveforms"""

import bisect
import fcntl
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from phomap import kit, wires
from phomap.stimulus import ROWS

LOG = "ngspice.log"
EDGE_SLACK_NS = 1e-3
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


class BenchError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def require(condition, message):
    if not condition:
        raise BenchError(message)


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


# Standard cells

def cell_pins(path, cell):
    """Return the pin order of a standard cell from its .subckt line."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    raise BenchError(f"{path} defines no {cell}")


def cell_instance(name, cell, pins, input_node, output_node):
    nodes = {"A": input_node, "X": output_node, "Y": output_node,
             "VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
    unknown = [pin for pin in pins if pin not in nodes]
    if unknown:
        raise BenchError(f"{cell} has pins {unknown} that the bench cannot connect")
    return f"{name} {' '.join(nodes[pin] for pin in pins)} {cell}"


# Core fixture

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


# Levels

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


# Waveforms

def read_waves(path, names):
    """Return the columns of a wrdata file by vector name, with time in ns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise BenchError(f"{path} has no header line")
        missing = [name for name in names if name not in header]
        if missing:
            raise BenchError(f"{path} lacks {missing}")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path} line {number} is not numeric") from None
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path} line {number} holds a value that is not finite")
            for name, value in zip(header, values):
                columns[name].append(value)
    times = [value * 1e9 for value in columns["time"]]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has too few points or time running backwards")
    columns["time"] = times
    return columns


def interpolate(times, values, time, name="vector"):
    """Interpolate linearly at a time in ns inside the run."""
    if not times[0] - EDGE_SLACK_NS <= time <= times[-1] + EDGE_SLACK_NS:
        raise BenchError(f"{name} has no sample at {time:g} ns (run spans {times[0]:g} to {times[-1]:g} ns)")
    index = bisect.bisect_left(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    before, after = times[index - 1], times[index]
    share = (time - before) / (after - before) if after > before else 1.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def value_at(waves, name, time):
    if name not in waves:
        raise BenchError(f"no vector {name}")
    return interpolate(waves["time"], waves[name], time, name)


def first_crossing(times, values, level, start, stop):
    """Return the first time in [start, stop] at which values reach level from below, or None."""
    previous_time, previous_value = start, interpolate(times, values, start)
    if previous_value >= level:
        return start
    for index in range(bisect.bisect_right(times, start), len(times)):
        if times[index] > stop:
            break
        value = values[index]
        if value >= level:
            step = (level - previous_value) / (value - previous_value)
            return previous_time + step * (times[index] - previous_time)
        previous_time, previous_value = times[index], value
    return None


# Runs

def settings_from_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {missing}")
    settings = {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "cells": kit.standard_cells(),
    }
    for key in ("header", "netlist"):
        if not settings[key].is_file():
            raise BenchError(f"missing {settings[key]}")
    try:
        settings["vdd"] = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    return settings


# The kit's models are subcircuits with many parameters, and ngspice's default parser takes
# time that grows with the square of the instance count (150 s for the macro). Its HSPICE
# mode for library files parses the same netlist in 7 s. The decks also ask for KLU, which
# took the macro from 32 s to 12 s a cycle with the same waveforms. A relative tolerance of 3e-3
# would save another fifth, but with trapezoidal integration it let REFBL and Q ring above VDD
# and misread rows, so the default stays.
SPICEINIT = "set ngbehavior=hs\nset num_threads=1\n"


# Every kit device instance costs ngspice about 0.7 MB, so a whole-macro run holds 1.9 GB and a
# core run 0.65 GB. signoff starts eight benches at once and each may start several runs, so the
# runs share numbered lock files and wait for a free one, which keeps the machine's 24 GB in hand.
# Leaf decks of a few hundred devices hold under 0.6 GB and take slots of their own, so that they
# never queue behind the long core runs.
SLOTS = {"macro": 6, "core": 8, "leaf": 6, "hold": 8, "macro_wait": 16}
LOCKS = kit.ROOT / "build" / "locks"

# The retention holds are the long core runs (about 15 CPU minutes each). Started beside the first
# wave of whole-macro runs they shared the cores with it, so the second wave started late and the
# machine idled at the end. A hold therefore starts only while the whole-macro runs and the holds
# together leave a core free, and the whole-macro runs keep their priority for the cores: a run
# that waits for a whole-macro slot counts as running, so a hold never takes the core of a slot
# that has just come free. A hold first waits HOLD_DELAY_S, so the whole-macro runs that signoff
# starts beside it take their slots before it counts them.
CORES = os.cpu_count() or 1
HOLD_DELAY_S = 20


def busy(kind):
    """Return how many of the kind's slots are held now."""
    count = 0
    for index in range(SLOTS[kind]):
        path = LOCKS / f"{kind}{index}"
        if not path.exists():
            continue
        with open(path) as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
                fcntl.flock(handle, fcntl.LOCK_UN)
            except BlockingIOError:
                count += 1
    return count


def macro_demand():
    """Return the whole-macro runs that hold a slot or wait for one, at most the slots."""
    return min(SLOTS["macro"], busy("macro") + busy("macro_wait"))


def take(kind):
    """Return an open lock file of a free slot of the kind, or None."""
    for index in range(SLOTS[kind]):
        handle = open(LOCKS / f"{kind}{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


def acquire(kind):
    """Return the open lock files of a run once the kind's slots allow it to start."""
    LOCKS.mkdir(parents=True, exist_ok=True)
    waited, marker = False, None
    if kind == "hold":
        time.sleep(HOLD_DELAY_S)
    while True:
        if kind == "hold":
            # decide under one gate, so two holds never both take the last free core
            with open(LOCKS / "gate", "w") as gate:
                fcntl.flock(gate, fcntl.LOCK_EX)
                if macro_demand() + busy("hold") < CORES:
                    handle = take("hold")
                    if handle:
                        return [handle] + acquire("core")
        else:
            handle = take(kind)
            if handle:
                if marker:
                    marker.close()
                return [handle]
        if not waited:
            progress(f"waiting for a free {kind} slot")
            waited = True

            # a waiting whole-macro run holds a mark that the holds count
            if kind == "macro":
                marker = take("macro_wait")
        time.sleep(2)


def start_run(deck, kind="core"):
    """Start ngspice on a deck once a slot is free; the slot is freed when ngspice exits."""
    slots = acquire(kind)
    progress(f"starting ngspice on {deck}")
    (deck.parent / ".spiceinit").write_text(SPICEINIT)

    # Hand the slot's locks to ngspice alone, so they end with it. A bench that waited with a
    # finished run's slot until it reaped that run could block another bench waiting the other
    # way round, as the access benches did on their core and leaf slots.
    with open(deck.parent / LOG, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   pass_fds=[slot.fileno() for slot in slots])
    for slot in slots:
        slot.close()
    return process


def finish_run(process, folder):
    """Wait for one ngspice run and return its CPU seconds, or raise when it failed."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"ngspice in {folder} ended with code {process.returncode} after {cpu:.1f} s of CPU")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {folder / LOG}")
    check_log(folder / LOG)
    return cpu


def check_log(path):
    # ngspice exits 0 after most errors, so the log is searched as well
    text = pathlib.Path(path).read_text(errors="replace")
    for line in text.splitlines():
        if re.search(r"error|abort|timestep too small", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported '{line.strip()}' in {path}")


def finish_all(runs):
    """Wait for every run, then raise the first failure."""
    results, failure = {}, None
    for name, (process, folder) in runs.items():
        try:
            results[name] = finish_run(process, folder)
        except BenchError as error:
            failure = failure or error
    if failure:
        raise failure
    return results


def run_command(name, body):
    """Run a bench, print its figures as name = value, and return the exit code."""
    try:
        figures = body()
    except (BenchError, ValueError, RuntimeError, OSError) as error:
        progress(f"{name}: failed: {error}")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0

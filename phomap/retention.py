"""Retention bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from phomap import core_bench, macro_bench, stimulus
from phomap.core_bench import ROW, node, printed, read_bit, require
from phomap.macro_bench import BenchError, first_crossing, progress, value_at
from phomap.stimulus import Cycle

HOLD_CYCLES = 100
WRITE_COLLAPSE_NS = 88.0
HOLD_SHIFT_NS = 25.0
OTHER_ROWS = ROW
LADDER_LEVELS = 3
STEP_MV = 10.0
STEP_WINDOW_NS = (2.9, 5.5)
BASELINE_NS = ((1.5, 2.9), (5.5, 7.5))
COMPARE_MV = 5.0
SN = node(f"xcore.xcolumn.xcell{ROW}.sn")
NEIGHBOUR_SN = node(f"xcore.xcolumn.xcell{ROW - 1}.sn")


def write_close(cycle):
    """Return the time at which the write of a cycle closes: the next rising edge."""
    return stimulus.rising_edge(cycle + 1)


def shift():
    """Move the ripple half a period once the cell's write has closed."""
    return (write_close(1) + 5.0, HOLD_SHIFT_NS)


# Sequences

def direct_sequence(bit):
    """Write the bit into the last row, access the other rows for 10 us with WBL opposite, read it."""
    cycles = [Cycle(), Cycle(write=ROW, data=bit)]
    for index in range(HOLD_CYCLES):
        row = index % OTHER_ROWS
        cycles.append(Cycle(read=row, write=row, data=1 - bit))
    cycles.append(Cycle(read=ROW))
    return cycles


def written_sequence():
    """Write a 1 into the last row and a 0 into the row before, each closing in the collapsed half."""
    return [Cycle(), Cycle(write=ROW, data=1), Cycle(write=ROW - 1, data=0), Cycle()]


def held_sequence(bit):
    """Access the other rows with WBL opposite to the bit."""
    return [Cycle()] + [Cycle(read=row, write=row, data=1 - bit) for row in (0, 1, 2)]


# Measurements

def hold_differential(waves, cycle, bit):
    """Return the sense input difference in mV, in the bit's favour, as ISO isolates the inputs."""
    start = stimulus.rising_edge(cycle)
    times = waves["time"]
    middle = [(supply + ground) / 2 for supply, ground in zip(waves["v(vdd)"], waves["v(vss)"])]
    iso = [value - level for value, level in zip(waves[node("iso")], middle)]
    moment = first_crossing(times, iso, 0.0, start, start + stimulus.PERIOD_NS / 2)
    require(moment is not None, f"ISO does not rise in cycle {cycle}")
    difference = value_at(waves, node("refbl"), moment) - value_at(waves, node("rbl"), moment)
    return 1000 * (difference if bit else -difference)


def level(waves, name, time):
    """Return a storage node's level against VSS."""
    return value_at(waves, name, time) - value_at(waves, "v(vss)", time)


def hold_time(levels, currents, capacitances):
    """Return the time in s for SN to move across the levels, from the first to the last.

    currents are the holding source's mean currents (ngspice sign, so SN moves as i/C), and each
    step assumes the current exponential in the level between its two ends. A current that pushes
    SN back towards the first level gives an infinite time.
    """
    require(len(levels) == len(currents) == len(capacitances) >= 2, "ladder needs two levels or more")
    total = 0.0
    for index in range(len(levels) - 1):
        start, stop = levels[index], levels[index + 1]
        first, second = currents[index], currents[index + 1]
        span = stop - start
        if first * span <= 0 or second * span <= 0:
            return math.inf
        capacitance = (capacitances[index] + capacitances[index + 1]) / 2
        ratio = second / first
        if abs(ratio - 1) < 1e-6:
            total += capacitance * span / first
        else:
            slope = math.log(ratio) / span
            total += capacitance * (1 / first - 1 / second) / slope
    return total


def drift(levels, currents, capacitances, duration, steps=2000):
    """Return how far SN moves in duration seconds from the first level, following the ladder.

    Between two levels the current is exponential where both ends have the same sign and linear
    where it changes sign, so SN stops at an equilibrium inside the ladder.
    """
    require(len(levels) == len(currents) == len(capacitances) >= 2, "ladder needs two levels or more")
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    volts = [levels[index] for index in order]
    amps = [currents[index] for index in order]
    farads = [capacitances[index] for index in order]

    def rate(value):
        value = min(max(value, volts[0]), volts[-1])
        for index in range(len(volts) - 1):
            if volts[index] <= value <= volts[index + 1]:
                share = (value - volts[index]) / (volts[index + 1] - volts[index])
                first, second = amps[index], amps[index + 1]
                if first * second > 0:
                    current = first * (second / first) ** share
                else:
                    current = first + share * (second - first)
                capacitance = farads[index] + share * (farads[index + 1] - farads[index])
                return current / capacitance
        raise BenchError(f"SN level {value:g} V lies outside the ladder")

    value = levels[0]
    step = duration / steps
    for _ in range(steps):
        value = min(max(value + rate(value) * step, volts[0]), volts[-1])
    return value - levels[0]


def step_capacitance(log_text, waves):
    """Return C = Q / dV from the charge step printed as step_charge.

    The source delivers the step's charge out of its positive terminal, so ngspice integrates
    a negative current. The leakage before and after the step is taken off, because near a
    forward-biased junction it carries more charge over the window than the step does. The
    leakage comes from the saved current, since a .meas window of 1.4 ns can hold no time point.
    """
    times, current = waves["time"], waves["i(vhold)"]
    baseline = sum(macro_bench.window_mean(times, current, *window) for window in BASELINE_NS) / len(BASELINE_NS)
    span = (STEP_WINDOW_NS[1] - STEP_WINDOW_NS[0]) * 1e-9
    charge = -(printed(log_text, "step_charge") - baseline * span)
    require(charge > 0, f"the charge step moved {charge:g} C, the wrong way")
    return charge / (STEP_MV / 1000)


def worst_margin(margins):
    """Return the smallest sense margin of the stored values."""
    require(len(margins) == 2, f"expected a margin for 1 and for 0, got {margins}")
    return min(margins)


# Runs

def held_lines(volts, bit):
    """Return the source that holds SN, and the measures of its charge step and mean current.

    The source starts at 0 V and reaches the level at 1 ns, because an operating point with SN
    forced mid-way falls back on slow gmin stepping. The step comes before the first ripple
    edge at 8 ns.
    """
    cycles = held_sequence(bit)
    low = volts - STEP_MV / 1000
    lines = [f"vhold {SN[2:-1]} vss pwl(0 0 1n {low:.5f} 3n {low:.5f} 4n {volts:.5f})"]
    start, stop = stimulus.rising_edge(2), stimulus.rising_edge(4)
    lines.append(f".meas tran step_charge integ i(vhold) from={STEP_WINDOW_NS[0]}n to={STEP_WINDOW_NS[1]}n")
    lines.append(f".meas tran mean_current avg i(vhold) from={start}n to={stop}n")
    return cycles, lines


TRIP_BODY = """* fresh 1 in the replica, then both read with the bitlines held at VDD while the data
* cell's SN sweeps from its written 0 to its written 1
vwwl wwl 0 pwl(0 0 5n 0 5.2n {vdd} 45n {vdd} 45.2n 0)
vrwbl rwbl 0 pwl(0 0 5n 0 7n 0 7.2n {vdd})
vrwl rwl 0 pwl(0 0 50n 0 50.2n {vdd})
vrbl rbl 0 {vdd}
vrefbl refbl 0 {vdd}
vwbl wbl 0 0
xcell wbl rbl vss rwl vss gc3t
xreplica refbl rwl wwl rwbl vss gc3t_ref
vsweep xcell.sn vss pwl(0 {{low}} 60n {{low}} 160n {{high}})
.control
tran 0.1n 160n
let difference = i(vrbl) - i(vrefbl)
meas tran i_ref find i(vrefbl) at=59n
meas tran trip_time when difference=0 cross=1 from=60n
.endc
.end
"""


def trip_level(settings, low, high):
    """Run the sweep from low to high and return the trip level and the run's CPU seconds."""
    folder = settings["folder"] / "trip"
    title = f"phomap retention bench, trip level, corner {settings['corner']}"
    body = TRIP_BODY.replace("{{low}}", f"{low:.5f}").replace("{{high}}", f"{high:.5f}")
    deck = core_bench.write_deck(folder, "trip", core_bench.cell_pair_deck(title, settings, body))
    cpu = macro_bench.finish_run(macro_bench.start_run(deck), folder)
    return trip_from_log((folder / macro_bench.LOG).read_text(), low, high), cpu


def trip_from_log(log_text, low, high):
    """Return the held SN level at which the data cell's read current equals the replica's."""
    time = printed(log_text, "trip_time") * 1e9
    require(60.0 <= time <= 160.0, f"trip crossing at {time:g} ns lies outside the sweep")
    return low + (high - low) * (time - 60.0) / 100.0


def run_decks(settings, jobs):
    """Run (name, cycles, saves, extra) decks, at most two at once; return each folder."""
    def one(job):
        name, cycles, saves, extra = job
        title = f"phomap retention bench, {name}, corner {settings['corner']}, vdd {settings['vdd']:g} V"
        text = core_bench.deck_text(title, cycles, settings, saves, WRITE_COLLAPSE_NS, shift(), extra)
        deck = core_bench.write_deck(settings["folder"] / name, name, text)
        cpu = macro_bench.finish_run(macro_bench.start_run(deck), deck.parent)
        return deck.parent, cpu

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, jobs))


SAVES = ["v(vdd)", "v(vss)", "v(q0)", node("refbl"), node("rbl"), node("iso"), SN]
WRITE_SAVES = ["v(vdd)", "v(vss)", SN, NEIGHBOUR_SN]
LADDER_SAVES = ["v(vdd)", "v(vss)", "i(vhold)"]


def ladder_levels(start, trip):
    return [start + (trip - start) * index / (LADDER_LEVELS - 1) for index in range(LADDER_LEVELS)]


def written_levels(folder):
    written = macro_bench.read_waves(folder / "written" / core_bench.WAVES, WRITE_SAVES)
    return level(written, SN, write_close(1) + 5.0), level(written, NEIGHBOUR_SN, write_close(2) + 5.0)


def main():
    settings = macro_bench.settings_from_environment()
    folder = settings["folder"]
    cpu = 0.0

    # direct holds side by side with the written-level run
    jobs = [(f"direct{bit}", direct_sequence(bit), SAVES, ()) for bit in (1, 0)]
    jobs.append(("written", written_sequence(), WRITE_SAVES, ()))
    with ThreadPoolExecutor(max_workers=1) as outer:
        direct = outer.submit(run_decks, settings, jobs[:2])
        (_, used), = run_decks(settings, jobs[2:])
        cpu += used
        one_level, zero_level = written_levels(folder)
        progress(f"written levels: 1 at {one_level:.3f} V, 0 at {zero_level:.3f} V")

        # trip level from a current sweep
        trip, used = trip_level(settings, zero_level, one_level)
        cpu += used
        progress(f"trip level {trip:.3f} V")

        # ladders from each written level to the trip level
        for bit, start in ((1, one_level), (0, zero_level)):
            jobs = []
            for index, volts in enumerate(ladder_levels(start, trip)):
                cycles, lines = held_lines(volts, bit)
                jobs.append((f"ladder{bit}_{index}", cycles, LADDER_SAVES, lines))
            cpu += sum(used for _, used in run_decks(settings, jobs))
        cpu += sum(used for _, used in direct.result())

    figures = evaluate(folder)
    figures["cpu_s"] = cpu
    return figures


def evaluate(folder):
    """Return the bench's figures from the runs in folder."""
    one_level, zero_level = written_levels(folder)
    trip = trip_from_log((folder / "trip" / macro_bench.LOG).read_text(), zero_level, one_level)

    # ladders from each written level to the trip level
    ladders = {}
    for bit, start in ((1, one_level), (0, zero_level)):
        levels = ladder_levels(start, trip)
        currents, capacitances = [], []
        try:
            for index in range(len(levels)):
                run = folder / f"ladder{bit}_{index}"
                log = (run / macro_bench.LOG).read_text()
                waves = macro_bench.read_waves(run / core_bench.WAVES, LADDER_SAVES)
                currents.append(printed(log, "mean_current"))
                capacitances.append(step_capacitance(log, waves))
        except BenchError as error:
            # a ladder that cannot be read gives no hold time for its bit; the other bit and the
            # direct holds still stand
            progress(f"ladder {bit} unreadable at level {len(capacitances)}: {error}")
            continue
        ladders[bit] = (levels, currents, capacitances)
        for volts, current, capacitance in zip(levels, currents, capacitances):
            progress(f"ladder {bit}: SN {volts:.3f} V, {current * 1e12:.3f} pA, {capacitance * 1e15:.2f} fF")

    figures = {}
    holds = {}
    for bit, (levels, currents, capacitances) in ladders.items():
        hold = hold_time(levels, currents, capacitances) * 1e6
        if math.isfinite(hold):
            holds[bit] = figures[f"hold{bit}_us"] = hold
        else:
            progress(f"stored {bit} never reaches the trip level: its leakage turns back before it")
    if holds:
        figures["hold_us"] = min(holds.values())
    else:
        # leave hold_us out, so the row reads as not measured rather than passing
        progress("no hold time at this corner: neither ladder resolved a current that carries SN "
                 "towards the trip level, and ngspice resolves about 2 pA here")
    figures["trip_v"] = trip

    # direct holds: the read, the margin and the cross-check
    margins = []
    for bit in (1, 0):
        cycles = direct_sequence(bit)
        waves = macro_bench.read_waves(folder / f"direct{bit}" / core_bench.WAVES, SAVES)
        last = len(cycles) - 1
        got = read_bit(waves, last)
        if got != bit:
            raise BenchError(f"stored {bit} read as {got} after {HOLD_CYCLES / 10:g} us")
        margins.append(hold_differential(waves, last, bit))
        start = level(waves, SN, stimulus.rising_edge(2) + 5.0)
        end = level(waves, SN, stimulus.rising_edge(last) - 5.0)
        duration = (stimulus.rising_edge(last) - stimulus.rising_edge(2) - 10.0) * 1e-9
        figures[f"droop{bit}_mv"] = 1000 * (end - start)
        if bit not in ladders:
            progress(f"stored {bit}: no ladder to compare the direct droop with")
        else:
            predicted = drift(*ladders[bit], duration)
            figures[f"predicted{bit}_mv"] = 1000 * predicted
            if abs(end - start) * 1000 >= COMPARE_MV:
                figures[f"cross{bit}_pct"] = 100 * (predicted - (end - start)) / (end - start)
            else:
                progress(f"stored {bit}: droop {1000 * (end - start):.2f} mV is under {COMPARE_MV:g} mV, too small to compare")
        figures[f"dv{bit}_mv"] = margins[-1]
    figures["dv_mv"] = worst_margin(margins)
    return figures

if __name__ == "__main__":
    sys.exit(macro_bench.run_command("retention", main))

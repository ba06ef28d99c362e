"""Retention bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from phomap import core_bench, macro_bench, stimulus
from phomap.core_bench import ROW, node, require
from phomap.macro_bench import BenchError, first_crossing, progress, value_at
from phomap.stimulus import Cycle

HOLD_CYCLES = 100
WRITE_COLLAPSE_NS = 88.0
HOLD_SHIFT_NS = 25.0
OTHER_ROWS = ROW
TRIP_STEPS = 7
LADDER_LEVELS = 4
STEP_MV = 10.0
STEP_WINDOW_NS = (2.0, 15.0)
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


def held_sequence(bit, read):
    """Access the other rows with WBL opposite to the bit, then read the held cell if asked."""
    cycles = [Cycle()] + [Cycle(read=row, write=row, data=1 - bit) for row in (0, 1, 2)]
    if read:
        cycles.append(Cycle(read=ROW, write=0, data=1 - bit))
    return cycles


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


def read_bit(waves, cycle):
    time = stimulus.sample_time(cycle)
    middle = (value_at(waves, "v(vdd)", time) + value_at(waves, "v(vss)", time)) / 2
    return int(value_at(waves, "v(q0)", time) > middle)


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


def step_capacitance(log_text):
    """Return C = Q / dV from the charge step printed as step_charge."""
    charge = printed(log_text, "step_charge")
    return charge / (STEP_MV / 1000)


def printed(log_text, name):
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                raise BenchError(f"'{line.strip()}' is not a number") from None
    raise BenchError(f"ngspice printed no {name}")


# Runs

def held_lines(volts, bit, read, charge_step):
    """Return the source that holds SN, and the measures of its charge and mean current."""
    cycles = held_sequence(bit, read)
    lines = []
    if charge_step:
        low = volts - STEP_MV / 1000
        lines.append(f"vhold {SN[2:-1]} vss pwl(0 {low:.5f} 3n {low:.5f} 5n {volts:.5f})")
    else:
        lines.append(f"vhold {SN[2:-1]} vss {volts:.5f}")
    start, stop = stimulus.rising_edge(2), stimulus.rising_edge(4)
    lines.append(f".meas tran step_charge integ i(vhold) from={STEP_WINDOW_NS[0]}n to={STEP_WINDOW_NS[1]}n")
    lines.append(f".meas tran mean_current avg i(vhold) from={start}n to={stop}n")
    return cycles, lines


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


def main():
    settings = macro_bench.settings_from_environment()
    cpu = 0.0

    # direct holds side by side with the written-level run
    jobs = [(f"direct{bit}", direct_sequence(bit), SAVES, ()) for bit in (1, 0)]
    jobs.append(("written", written_sequence(), WRITE_SAVES, ()))
    with ThreadPoolExecutor(max_workers=1) as outer:
        direct = outer.submit(run_decks, settings, jobs[:2])
        (written_folder, written_cpu), = run_decks(settings, jobs[2:])
        cpu += written_cpu
        written = macro_bench.read_waves(written_folder / core_bench.WAVES, WRITE_SAVES)
        one_level = level(written, SN, write_close(1) + 5.0)
        zero_level = level(written, NEIGHBOUR_SN, write_close(2) + 5.0)
        progress(f"written levels: 1 at {one_level:.3f} V, 0 at {zero_level:.3f} V")

        # trip level by bisection on the held level
        low, high = zero_level, one_level
        for step in range(TRIP_STEPS):
            middle = (low + high) / 2
            cycles, lines = held_lines(middle, 1, True, False)
            (folder, used), = run_decks(settings, [(f"trip{step}", cycles, SAVES, lines)])
            cpu += used
            got = read_bit(macro_bench.read_waves(folder / core_bench.WAVES, SAVES), len(cycles) - 1)
            progress(f"trip search: SN at {middle:.3f} V reads {got}")
            if got:
                high = middle
            else:
                low = middle
        trip = (low + high) / 2
        progress(f"trip level {trip:.3f} V")

        # ladders from each written level to the trip level
        ladders = {}
        for bit, start in ((1, one_level), (0, zero_level)):
            levels = [start + (trip - start) * index / (LADDER_LEVELS - 1) for index in range(LADDER_LEVELS)]
            jobs = []
            for index, volts in enumerate(levels):
                cycles, lines = held_lines(volts, bit, False, True)
                jobs.append((f"ladder{bit}_{index}", cycles, ["v(vdd)", "v(vss)"], lines))
            results = run_decks(settings, jobs)
            currents, capacitances = [], []
            for folder, used in results:
                cpu += used
                log = (folder / macro_bench.LOG).read_text()
                currents.append(printed(log, "mean_current"))
                capacitances.append(step_capacitance(log))
            ladders[bit] = (levels, currents, capacitances)
            for volts, current, capacitance in zip(levels, currents, capacitances):
                progress(f"ladder {bit}: SN {volts:.3f} V, {current * 1e12:.3f} pA, {capacitance * 1e15:.2f} fF")
        results = direct.result()

    figures = {}
    holds = {}
    for bit, (levels, currents, capacitances) in ladders.items():
        holds[bit] = hold_time(levels, currents, capacitances) * 1e6
    figures["hold_one_us"] = holds[1]
    figures["hold_zero_us"] = holds[0]
    figures["hold_us"] = min(holds.values())
    figures["trip_v"] = trip

    # direct holds: the read, the margin and the cross-check
    margins = []
    for (folder, used), bit in zip(results, (1, 0)):
        cpu += used
        cycles = direct_sequence(bit)
        waves = macro_bench.read_waves(folder / core_bench.WAVES, SAVES)
        last = len(cycles) - 1
        got = read_bit(waves, last)
        if got != bit:
            raise BenchError(f"stored {bit} read as {got} after {HOLD_CYCLES / 10:g} us")
        margins.append(hold_differential(waves, last, bit))
        start = level(waves, SN, stimulus.rising_edge(2) + 5.0)
        end = level(waves, SN, stimulus.rising_edge(last) - 5.0)
        levels, currents, capacitances = ladders[bit]
        predicted = currents[0] / capacitances[0] * (stimulus.rising_edge(last) - 5.0 - stimulus.rising_edge(2) - 5.0) * 1e-9
        figures[f"droop{bit}_mv"] = 1000 * (end - start)
        figures[f"predicted{bit}_mv"] = 1000 * predicted
        if abs(end - start) * 1000 >= COMPARE_MV:
            figures[f"cross{bit}_pct"] = 100 * (predicted - (end - start)) / (end - start)
        else:
            progress(f"stored {bit}: droop {1000 * (end - start):.2f} mV is under {COMPARE_MV:g} mV, too small to compare")
        figures[f"dv{bit}_mv"] = margins[-1]
    figures["dv_mv"] = min(margins)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)

"""Retention bench"""

import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from phomap import core_bench, decks, model, stimulus
from phomap.core_bench import input_difference, node, read_bit
from phomap.decks import BenchError, printed, progress, require, value_at
from phomap.stimulus import COMPARE_MV, ROW, WRITE_COLLAPSE_NS, Cycle

HOLD_CYCLES = 100
HOLD_SHIFT_NS = 25.0
OTHER_ROWS = ROW
LADDER_LEVELS = 33
RAIL_STATES = {"high": 1, "low": -1}
LADDER_TABLE = "ladder.txt"

# The ladder runs at a gmin of 1e-18 S, because 1e-15 S carries about 1% of the 90 fA that a
# settled 0 leaks. SN capacitance is taken at 1 kHz, slow against the hold, so the small-signal
# run counts the charge that a slow droop moves.
GMIN = 1e-18
CAPACITANCE_HZ = 1e3

# storage nodes by their extracted names, the schematic path joined with underscores
SN_NETS = (f"xcolumn_xcell{ROW}_sn", f"xcolumn_xcell{ROW - 1}_sn")
SN, NEIGHBOUR_SN = (node(f"xcore.{net}") for net in SN_NETS)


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
    """Write a 1 into the last row and a 0 into the row before, each closing in the collapsed half.

    Each level is taken after the next write has swung WBL to the opposite level, because that
    swing couples SN down by 7 to 9 mV through the drawn wiring, and the hold starts from there.
    """
    return [Cycle(), Cycle(write=ROW, data=1), Cycle(write=ROW - 1, data=0), Cycle(write=ROW - 2, data=1), Cycle()]


# Measurements

def level(waves, name, time):
    """Return a storage node's level against VSS."""
    return value_at(waves, name, time) - value_at(waves, "v(vss)", time)


def hold_time(levels, currents, capacitances):
    """Return the time in s for SN to move across the levels, from the first to the last.

    currents are the holding source's currents (ngspice sign, so SN moves as i/C), and each step
    assumes the current exponential in the level between its two ends. A current that pushes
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


def worst_margin(margins):
    """Return the smallest sense margin of the stored values."""
    require(len(margins) == 2, f"expected a margin for 1 and for 0, got {margins}")
    return min(margins)


def equilibrium(levels, currents):
    """Return the level at which the current stops carrying SN from the first level towards the last.

    The current is taken as linear between the last level that carries SN on and the first that
    does not, and None is returned when every level carries it on.
    """
    direction = levels[-1] - levels[0]
    for index, current in enumerate(currents):
        if current * direction > 0:
            continue
        if index == 0:
            return levels[0]
        before = currents[index - 1]
        share = before / (before - current)
        return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return None


def worst_hold(holds):
    """Return the shortest finite hold time of the stored values, or None when none is finite."""
    finite = [hold for hold in holds.values() if math.isfinite(hold)]
    return min(finite) if finite else None


def ladder_name(quantity, state, bit, index):
    return f"{quantity}_{state}_{bit}_{index}"


def rail_values(table_text, quantity, bit, index):
    """Return a printed quantity at each of the ripple's two rail states."""
    values = [printed(table_text, ladder_name(quantity, state, bit, index)) for state in RAIL_STATES]
    require(all(math.isfinite(value) for value in values),
            f"ngspice printed {values} for the {quantity} of the stored {bit} at level {index}")
    if quantity == "capacitance":
        require(all(value > 0 for value in values),
                f"SN capacitance of the stored {bit} at level {index} is {values} F")
    return values


def ladder_from_table(table_text, ladders):
    """Return each bit's (levels, currents, capacitances) from the ladder run's table.

    ladders maps each bit to its held levels. Every current and capacitance is the mean of the
    two rail states, because the ripple spends equal time in each.
    """
    found = {}
    for bit, levels in ladders.items():
        figures = {}
        for quantity in ("current", "capacitance"):
            figures[quantity] = [sum(rail_values(table_text, quantity, bit, index)) / len(RAIL_STATES)
                                 for index in range(len(levels))]
        found[bit] = (list(levels), figures["current"], figures["capacitance"])
    return found


# Runs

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
    deck = decks.write_deck(folder, "trip", core_bench.cell_pair_deck(title, settings, body))
    cpu = decks.finish_run(decks.start_run(deck, "leaf"), folder)
    return trip_from_log((folder / decks.LOG).read_text(), low, high), cpu


def trip_from_log(log_text, low, high):
    """Return the held SN level at which the data cell's read current equals the replica's."""
    time = printed(log_text, "trip_time") * 1e9
    require(60.0 <= time <= 160.0, f"trip crossing at {time:g} ns lies outside the sweep")
    return low + (high - low) * (time - 60.0) / 100.0


def ladder_levels(start, trip, count=LADDER_LEVELS):
    """Return held levels from start to trip, closest together at start, where SN moves fastest."""
    return [start + (trip - start) * (index / (count - 1)) ** 2 for index in range(count)]


def ladder_deck(settings, ladders):
    """Return a deck of one gc3t for each held level, printing its leakage and SN capacitance.

    Each cell's SN is held by its own source, so one operating point and one small-signal run at
    each rail state of the ripple give every level at once.
    """
    vdd = settings["vdd"]
    swing = stimulus.RIPPLE_MV / 2000
    lines = [f"phomap retention bench, leakage ladder, corner {settings['corner']}, vdd {vdd:g} V",
             f".include {settings['header']}", f".include {settings['netlist']}",
             f".option num_threads=1 gmin={GMIN:g}", f"vsupply vdd 0 {vdd}", "vground vss 0 0", ""]

    # cells with the hold's neighbour levels
    for bit, levels in ladders.items():
        wbl = "vss" if bit else "vdd"
        lines.append(f"* stored {bit}: WBL at {wbl.upper()}, WWL and RWL at VSS, RBL precharged")
        for index, volts in enumerate(levels):
            lines.append(f"xcell{bit}_{index} {wbl} vdd vss vss vss gc3t")
            lines.append(f"vhold{bit}_{index} xcell{bit}_{index}.sn vss dc {volts:.6f} ac 1")

    # operating points and capacitances at each rail state
    lines += ["", ".control"]
    for state, sign in RAIL_STATES.items():
        lines += [f"alter vsupply dc = {vdd + sign * swing:.6f}", f"alter vground dc = {-sign * swing:.6f}", "op"]
        lines += ladder_prints(ladders, "current", state, "i(vhold{bit}_{index})")
        lines.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
        lines += ladder_prints(ladders, "capacitance", state,
                               f"-imag(i(vhold{{bit}}_{{index}})) / (2 * pi * {CAPACITANCE_HZ:g})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ladder_prints(ladders, quantity, state, expression):
    """Return control lines that name each level's value and print it to LADDER_TABLE.

    The values go to a file of their own, because the kit's model warnings on stderr interleave
    with them in the log.
    """
    lines, names = [], []
    for bit, levels in ladders.items():
        for index in range(len(levels)):
            name = ladder_name(quantity, state, bit, index)
            lines.append(f"let {name} = " + expression.format(bit=bit, index=index))
            names.append(name)
    lines += [f"print {' '.join(names[start:start + 8])} >> {LADDER_TABLE}" for start in range(0, len(names), 8)]
    return lines


def run_ladder(settings, ladders):
    """Run the ladder deck and return its CPU seconds."""
    folder = settings["folder"] / "ladder"
    deck = decks.write_deck(folder, "ladder", ladder_deck(settings, ladders))

    # remove an earlier table, since the deck appends to it
    (folder / LADDER_TABLE).unlink(missing_ok=True)
    return decks.finish_run(decks.start_run(deck, "leaf"), folder)


def run_decks(settings, jobs):
    """Run (name, cycles, saves, extra) decks, at most two at once; return each folder."""
    def one(job):
        name, cycles, saves, extra = job
        title = f"phomap retention bench, {name}, corner {settings['corner']}, vdd {settings['vdd']:g} V"
        text = core_bench.deck_text(title, cycles, settings, saves, WRITE_COLLAPSE_NS, shift(), extra)
        deck = decks.write_deck(settings["folder"] / name, name, text)
        cpu = decks.finish_run(decks.start_run(deck, "hold" if name.startswith("direct") else "core"), deck.parent)
        return deck.parent, cpu

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, jobs))


SAVES = ["v(vdd)", "v(vss)", "v(q0)", node("refbl"), node("rbl"), node("iso"), SN]
WRITE_SAVES = ["v(vdd)", "v(vss)", SN, NEIGHBOUR_SN]


def ladders_from(one_level, zero_level, trip):
    return {1: ladder_levels(one_level, trip), 0: ladder_levels(zero_level, trip)}


def check_storage_nodes(netlist):
    """Fail before the runs start when the netlist's core lacks a storage node that the bench saves."""
    nets = set(pathlib.Path(netlist).read_text(errors="replace").lower().split())
    for net in SN_NETS:
        require(net in nets, f"{netlist} has no net {net}, a storage node that the bench saves")


def written_levels(folder):
    written = decks.read_waves(folder / "written" / core_bench.WAVES, WRITE_SAVES)
    return level(written, SN, write_close(2) + 5.0), level(written, NEIGHBOUR_SN, write_close(3) + 5.0)


def main():
    settings = decks.settings_from_environment()
    check_storage_nodes(settings["netlist"])
    folder = settings["folder"]
    cpu = 0.0

    # direct holds side by side with the written-level run and the model's leaf runs
    jobs = [(f"direct{bit}", direct_sequence(bit), SAVES, ()) for bit in (1, 0)]
    jobs.append(("written", written_sequence(), WRITE_SAVES, ()))
    with ThreadPoolExecutor(max_workers=2) as outer:
        direct = outer.submit(run_decks, settings, jobs[:2])
        leaves = outer.submit(model.characterise, settings, folder / "model", WRITE_COLLAPSE_NS)
        (_, used), = run_decks(settings, jobs[2:])
        cpu += used
        one_level, zero_level = written_levels(folder)
        progress(f"written levels: 1 at {one_level:.3f} V, 0 at {zero_level:.3f} V")

        # trip level from a current sweep
        trip, used = trip_level(settings, zero_level, one_level)
        cpu += used
        progress(f"trip level {trip:.3f} V")

        # leakage ladders from each written level to the trip level
        cpu += run_ladder(settings, ladders_from(one_level, zero_level, trip))
        cpu += sum(used for _, used in direct.result())
        try:
            texts, used = leaves.result()
            cpu += used
        except BenchError as error:
            progress(f"retention: the model's leaf runs failed: {error}")
            texts = None

    figures = evaluate(folder)

    # a model that cannot be built leaves its figures out, so its row fails while the rest print
    try:
        require(texts is not None, "no leaf runs")
        figures.update(model_figures(settings, folder, texts, figures))
    except BenchError as error:
        progress(f"retention: no model figures: {error}")
    figures["cpu_s"] = cpu
    return figures


def model_figures(settings, folder, texts, figures):
    """Run the model on the leaf runs' parameters and return its hold times, droops and error.

    The model replays the direct holds' cycles and a hold of its own, read at growing intervals.
    """
    params, _ = model.write_parameters(folder / "model", settings, texts)
    found = {}
    records = model.replay(folder / "model" / "hold", params, model.hold_probes())
    for bit, column, sign in ((1, 0, 1), (0, 1, -1)):
        hold = model.hold_from_probes(records, column, sign)
        if hold is None:
            progress(f"model: stored {bit} reads right to the end of the probes")
        else:
            found[f"hold{bit}_model_us"] = hold
    for bit in (1, 0):
        cycles = direct_sequence(bit)
        records = model.replay(folder / "model" / f"direct{bit}", params, cycles)
        found[f"droop{bit}_model_mv"] = model.droop(records, 2 + 1, len(cycles) - 2)
        progress(f"model: stored {bit} moved {found[f'droop{bit}_model_mv']:.2f} mV in the direct hold, "
                 f"transistors {figures[f'droop{bit}_mv']:.2f} mV")
    worst = [bit for bit in (1, 0) if figures.get(f"hold{bit}_us") == figures.get("hold_us")]
    if worst and f"hold{worst[0]}_model_us" in found:
        found["hold_model_us"] = found[f"hold{worst[0]}_model_us"]
    errors = model.retention_error({**figures, **found})
    for name, value in errors.items():
        progress(f"model: {name} = {value:.2f}")
    found.update(errors)
    found["model_err_pct"] = max(errors.values())
    return found


def evaluate(folder):
    """Return the bench's figures from the runs in folder."""
    one_level, zero_level = written_levels(folder)
    trip = trip_from_log((folder / "trip" / decks.LOG).read_text(), zero_level, one_level)

    # leakage ladders from each written level to the trip level
    table = folder / "ladder" / LADDER_TABLE
    require(table.is_file(), f"ngspice wrote no {table}")
    ladders = ladder_from_table(table.read_text(), ladders_from(one_level, zero_level, trip))
    for bit, (levels, currents, capacitances) in ladders.items():
        for volts, current, capacitance in zip(levels, currents, capacitances):
            progress(f"ladder {bit}: SN {volts:.4f} V, {current * 1e15:.3f} fA, {capacitance * 1e15:.3f} fF")

    # hold time of each bit
    figures = {}
    holds = {}
    for bit, (levels, currents, capacitances) in ladders.items():
        holds[bit] = hold_time(levels, currents, capacitances) * 1e6
        if math.isfinite(holds[bit]):
            figures[f"hold{bit}_us"] = holds[bit]
            progress(f"stored {bit}: reaches the trip level at {trip:.3f} V after {holds[bit]:.1f} us")
        else:
            settle = equilibrium(levels, currents)
            figures[f"equilibrium{bit}_v"] = settle
            progress(f"stored {bit}: never fails, because its leakage turns back at {settle:.3f} V, "
                     f"short of the trip level at {trip:.3f} V; its hold time is left out")
    worst = worst_hold(holds)
    if worst is None:
        # leave hold_us out, so the row reads as not measured rather than passing
        progress("no hold time at this corner: both bits reach an equilibrium short of the trip level")
    else:
        figures["hold_us"] = worst
    figures["trip_v"] = trip

    # direct holds: the read, the margin and the cross-check
    margins = []
    for bit in (1, 0):
        cycles = direct_sequence(bit)
        waves = decks.read_waves(folder / f"direct{bit}" / core_bench.WAVES, SAVES)
        last = len(cycles) - 1
        got = read_bit(waves, last)
        if got != bit:
            raise BenchError(f"stored {bit} read as {got} after {HOLD_CYCLES / 10:g} us")
        margins.append(input_difference(waves, last, bit))
        start = level(waves, SN, write_close(2) + 5.0)
        end = level(waves, SN, stimulus.rising_edge(last) - 5.0)
        duration = (stimulus.rising_edge(last) - write_close(2) - 10.0) * 1e-9
        predicted = drift(*ladders[bit], duration)
        figures[f"droop{bit}_mv"] = 1000 * (end - start)
        figures[f"predicted{bit}_mv"] = 1000 * predicted
        progress(f"stored {bit}: SN moved {1000 * (end - start):.2f} mV in the direct hold, "
                 f"{1000 * predicted:.2f} mV by the ladder")
        if abs(end - start) * 1000 >= COMPARE_MV:
            figures[f"cross{bit}_pct"] = 100 * (predicted - (end - start)) / (end - start)
        else:
            progress(f"stored {bit}: droop under {COMPARE_MV:g} mV, too small to compare")
        figures[f"dv{bit}_mv"] = margins[-1]
    figures["dv_mv"] = worst_margin(margins)
    return figures


if __name__ == "__main__":
    sys.exit(decks.run_command("retention", main))

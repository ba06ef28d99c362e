"""Access bench"""

import sys
from concurrent.futures import ThreadPoolExecutor

from phomap import core_bench, decks, model, stimulus, trip
from phomap.core_bench import input_difference, node, read_bit
from phomap.decks import BenchError, first_crossing, interpolate, printed, progress, require, value_at
from phomap.stimulus import ONE, READ_ONE, READ_ZERO, ROW, ZERO, Cycle

FROM_MV = 30.0
TO_MV = 90.0

# Two last cycles select no row, so no cell reads on either bitline and RBL - REFBL shows only how
# the two bitlines' loads differ. In the first RE is low: the precharge is released, no strobe
# fires, and one collapse edge of the ripple (each rail moves by the ripple's swing) falls once the
# replica's write wordline has fallen, whose edge kicks REFBL alone. The rails return in its write
# phase. The second fires the strobe, for the ISO edge.
QUIET_COLLAPSE = READ_ZERO + 1
QUIET_STROBE = READ_ZERO + 2
QUIET_COLLAPSE_NS = 3.0
QUIET_RETURN_NS = 60.0
QUIET_STOP_NS = 12.0
ISO_START = 0.02
SETTLE_NS = 0.1

CURRENT_BODY = """* clear both storage nodes, write a fresh 1 into both cells, then read with the bitlines held at VDD
vwwl wwl 0 pwl(0 0 5n 0 5.2n {vdd} 45n {vdd} 45.2n 0)
vwbl wbl 0 pwl(0 0 5n 0 7n 0 7.2n {vdd})
vrwl rwl 0 pwl(0 0 60n 0 60.2n {vdd})
vrbl rbl 0 {vdd}
vrefbl refbl 0 {vdd}
xcell wbl rbl wwl rwl vss gc3t
xreplica refbl rwl wwl wbl vss gc3t_ref
.control
tran 0.1n 70n
meas tran i_one find i(vrbl) at=69n
meas tran i_ref find i(vrefbl) at=69n
.endc
.end
"""


SAVES = ["v(vdd)", "v(vss)", "v(q0)", node(f"rwl{ROW}"), node("refbl"), node("rbl"), node("iso"), node("saed"),
         node("pre_b")]

# cycles that fire the strobe, and the level above VDD that a floating bitline may hold only briefly
STROBE_CYCLES = (3, READ_ONE, READ_ZERO)
LIFT_MV = 50.0


def access_time(waves, cycle, bit):
    """Return the time in ns from the RWL edge to Q reaching the rail midpoint."""
    start = stimulus.rising_edge(cycle)
    stop = start + stimulus.PERIOD_NS / 2
    times = waves["time"]
    middle = [(supply + ground) / 2 for supply, ground in zip(waves["v(vdd)"], waves["v(vss)"])]
    rwl = [value - level for value, level in zip(waves[node(f"rwl{ROW}")], middle)]
    edge = first_crossing(times, rwl, 0.0, start, stop)
    require(edge is not None, f"RWL does not rise in cycle {cycle}")
    sign = 1 if bit else -1
    q = [sign * (value - level) for value, level in zip(waves["v(q0)"], middle)]
    require(value_at({"time": times, "q": q}, "q", edge) < 0, f"Q already holds {bit} at the RWL edge of cycle {cycle}")
    settled = first_crossing(times, q, 0.0, edge, stop)
    require(settled is not None, f"Q does not reach {bit} in cycle {cycle}")
    return settled - edge


def fall_time(waves, name, cycle):
    """Return the time in ns that a bitline takes to fall from FROM_MV to TO_MV below v(vdd)."""
    start = stimulus.rising_edge(cycle)
    stop = start + stimulus.PERIOD_NS / 2
    times = waves["time"]
    drop = [1000 * (supply - line) for supply, line in zip(waves["v(vdd)"], waves[name])]
    upper = first_crossing(times, drop, FROM_MV, start, stop)
    lower = None if upper is None else first_crossing(times, drop, TO_MV, upper, stop)
    require(lower is not None and lower > upper, f"{name} does not fall {TO_MV:g} mV in cycle {cycle}")
    return lower - upper


def measure(waves):
    """Return the figures; a wrong read is counted, and its access time left out."""
    figures = {"read_errors": 0}
    margins = []
    for cycle, bit in ((3, ZERO), (READ_ONE, ONE), (READ_ZERO, ZERO)):
        got = read_bit(waves, cycle)
        if got != bit:
            progress(f"cycle {cycle} read {got}, expected {bit}")
            figures["read_errors"] += 1
        elif cycle in (READ_ONE, READ_ZERO):
            figures[f"t_{'one' if bit else 'zero'}_ns"] = access_time(waves, cycle, bit)
    for cycle, bit in ((READ_ONE, ONE), (READ_ZERO, ZERO)):
        margins.append(input_difference(waves, cycle, bit))
    figures["read_margin_one_mv"], figures["read_margin_zero_mv"] = margins
    figures["read_margin_mv"] = min(margins)
    if "t_one_ns" in figures and "t_zero_ns" in figures:
        figures["t_ns"] = max(figures["t_one_ns"], figures["t_zero_ns"])

    # Compare the fall rates of the stored 1's read only when it read right, because a wrong read
    # leaves RBL high. The rates judge no row, so a bitline that stops short of TO_MV, as REFBL
    # does when the strobe ends RWL early, leaves them out. A slower fall is a longer time, so the
    # rate ratio is the inverse time ratio.
    if "t_one_ns" in figures:
        try:
            refbl = fall_time(waves, node("refbl"), READ_ONE)
            figures["fall_ratio"] = fall_time(waves, node("rbl"), READ_ONE) / refbl
            figures["refbl_fall_mv_ns"] = (TO_MV - FROM_MV) / refbl
        except BenchError as error:
            progress(f"no fall rates: {error}")
    return figures


def latch_margins(figures, trips):
    """Return each read margin less the amplifier's trip point at that read's common level.

    The trip point is V(REFBL) - V(RBL) at which the amplifier turns from 0 to 1, so it takes from a
    fresh 1's margin and adds to a fresh 0's.
    """
    result = {"latch_margin_one_mv": figures["read_margin_one_mv"] - trips["trip_one_mv"],
              "latch_margin_zero_mv": figures["read_margin_zero_mv"] + trips["trip_zero_mv"]}
    result["latch_margin_mv"] = min(result.values())
    return result


def quiet_rails(vdd):
    """Return steady rails with one collapse edge in the first quiet cycle and the return in its write phase."""
    swing = stimulus.RIPPLE_MV / 1000.0
    edge = stimulus.RIPPLE_EDGE_NS
    start = stimulus.rising_edge(QUIET_COLLAPSE) + QUIET_COLLAPSE_NS - edge / 2
    back = stimulus.rising_edge(QUIET_COLLAPSE) + QUIET_RETURN_NS - edge / 2
    shape = lambda base, moved: (f"pwl(0 {base:g} {start:g}n {base:g} {start + edge:g}n {moved:g} "
                                 f"{back:g}n {moved:g} {back + edge:g}n {base:g})")
    return [f"* one collapse edge {QUIET_COLLAPSE_NS:g} ns into cycle {QUIET_COLLAPSE}",
            f"vsupply vdd 0 {shape(vdd, vdd - swing)}", f"vground vss 0 {shape(0, swing)}"]


def iso_crossings(waves, cycle, shares):
    """Return the times at which ISO passes each share of the rails in a cycle's high half."""
    start = stimulus.rising_edge(cycle)
    found = {}
    for share in shares:
        iso = [value - ground - share * (supply - ground)
               for value, supply, ground in zip(waves[node("iso")], waves["v(vdd)"], waves["v(vss)"])]
        found[share] = first_crossing(waves["time"], iso, 0.0, start, start + stimulus.PERIOD_NS / 2)
    return found


def quiet_figures(waves):
    """Return RBL - REFBL in mV across the collapse edge, across the ISO edge and as ISO isolates the inputs."""
    difference = lambda time: 1000 * (value_at(waves, node("rbl"), time) - value_at(waves, node("refbl"), time))

    # collapse edge on the floating bitlines, with no strobe in that cycle
    require(iso_crossings(waves, QUIET_COLLAPSE, [0.5])[0.5] is None, f"ISO rises in cycle {QUIET_COLLAPSE}")
    edge_start = stimulus.rising_edge(QUIET_COLLAPSE) + QUIET_COLLAPSE_NS - stimulus.RIPPLE_EDGE_NS / 2
    edge_stop = edge_start + stimulus.RIPPLE_EDGE_NS + SETTLE_NS

    # ISO edge, from its first rise to its 90% point
    levels = iso_crossings(waves, QUIET_STROBE, [ISO_START, 0.5, 0.9])
    require(all(time is not None for time in levels.values()), f"ISO does not rise in cycle {QUIET_STROBE}")
    return {"quiet_collapse_mv": difference(edge_stop) - difference(edge_start),
            "quiet_iso_mv": difference(levels[0.9] + SETTLE_NS) - difference(levels[ISO_START]),
            "quiet_at_iso_mv": difference(levels[0.5])}


def time_above(times, values, level, start, stop):
    """Return the time in [start, stop] that values spend above level, crossings interpolated."""
    inside = [start] + [time for time in times if start < time < stop] + [stop]
    points = [(time, interpolate(times, values, time)) for time in inside]
    total = 0.0
    for (t0, a), (t1, b) in zip(points, points[1:]):
        if a > level and b > level:
            total += t1 - t0
        elif a > level or b > level:
            share = (max(a, b) - level) / abs(b - a)
            total += share * (t1 - t0)
    return total


def rail_middle(waves, name):
    """Return a vector less the rails' midpoint."""
    return [value - (supply + ground) / 2 for value, supply, ground in zip(waves[name], waves["v(vdd)"], waves["v(vss)"])]


def lift_figures(waves, cycles):
    """Return each bitline's highest level above VDD after isolation and the time it spends more than
    LIFT_MV above VDD, from ISO's midpoint to the next cycle, the worst over the cycles."""
    times = waves["time"]
    end = times[-1]
    figures = {}
    for name in ("rbl", "refbl"):
        lift = [1000 * (line - supply) for line, supply in zip(waves[node(name)], waves["v(vdd)"])]
        peaks, highs = [], []
        for cycle in cycles:
            start = iso_crossings(waves, cycle, [0.5])[0.5]
            require(start is not None, f"ISO does not rise in cycle {cycle}")
            stop = min(stimulus.rising_edge(cycle + 1), end)
            peaks.append(max([interpolate(times, lift, start)] + [value for time, value in zip(times, lift) if start <= time <= stop]))
            highs.append(time_above(times, lift, LIFT_MV, start, stop))
        figures[f"{name}_peak_mv"], figures[f"{name}_high_ns"] = max(peaks), max(highs)
    figures["bitline_peak_mv"] = max(figures["rbl_peak_mv"], figures["refbl_peak_mv"])
    figures["bitline_high_ns"] = max(figures["rbl_high_ns"], figures["refbl_high_ns"])
    return figures


def precharge_release(waves, cycles):
    """Return the shortest time in ns from SAED's rise to PRE_B's fall over the cycles; negative
    where the precharge turns on before the strobe has ended the read."""
    times = waves["time"]
    saed, pre_b = rail_middle(waves, node("saed")), rail_middle(waves, node("pre_b"))
    falling = [-value for value in pre_b]
    # PRE_B's fall is sought once it has passed 90% of the rails, so its own rise is never taken for it
    near_top = [value - ground - 0.9 * (supply - ground)
                for value, supply, ground in zip(waves[node("pre_b")], waves["v(vdd)"], waves["v(vss)"])]
    gaps = []
    for cycle in cycles:
        start = stimulus.rising_edge(cycle)
        stop = start + stimulus.PERIOD_NS
        released = first_crossing(times, near_top, 0.0, start, stop)
        require(released is not None, f"PRE_B does not rise in cycle {cycle}")
        strobe = first_crossing(times, saed, 0.0, start, stop)
        fall = first_crossing(times, falling, 0.0, released, stop)
        require(strobe is not None and fall is not None, f"SAED does not rise or PRE_B does not fall in cycle {cycle}")
        gaps.append(fall - strobe)
    return min(gaps)


def current_ratio(log_text):
    one, replica = printed(log_text, "i_one"), printed(log_text, "i_ref")
    require(one < 0 and replica < 0, f"cell currents flow the wrong way: i_one {one:g} A, i_ref {replica:g} A")
    return replica / one


def main(latch=False, quiet=False):
    settings = decks.settings_from_environment()
    folder = settings["folder"]
    title = f"phomap access bench, corner {settings['corner']}, vdd {settings['vdd']:g} V"

    # start the core run and the current run side by side, and the model's leaf runs beside them
    if quiet:
        cycles = stimulus.access_sequence() + [Cycle(), Cycle(strobe=True)]
        text = core_bench.deck_text(title, cycles, settings, SAVES, rails=quiet_rails(settings["vdd"]),
                                    stop_ns=stimulus.rising_edge(QUIET_STROBE) + QUIET_STOP_NS)
    else:
        text = core_bench.deck_text(title, stimulus.access_sequence(), settings, SAVES)
    deck = decks.write_deck(folder / "core", "access", text)
    current = decks.write_deck(folder / "current", "current",
                               core_bench.cell_pair_deck(title + ", cell currents", settings, CURRENT_BODY))
    with ThreadPoolExecutor(max_workers=1) as pool:
        leaves = pool.submit(model.characterise, settings, folder / "model")
        runs = {"core": (decks.start_run(deck), deck.parent),
                "current": (decks.start_run(current, "leaf"), current.parent)}
        if latch:
            process, trip_deck = trip.run(settings, folder / "trip", title + ", trip point")
            runs["trip"] = (process, trip_deck.parent)
        cpu = decks.finish_all(runs)
        try:
            texts, model_cpu = leaves.result()
        except BenchError as error:
            progress(f"access: the model's leaf runs failed: {error}")
            texts, model_cpu = None, 0.0

    waves = decks.read_waves(deck.parent / core_bench.WAVES, SAVES)
    figures = measure(waves)
    figures.update(lift_figures(waves, STROBE_CYCLES + ((QUIET_STROBE,) if quiet else ())))
    figures["saed_to_pre_ns"] = precharge_release(waves, STROBE_CYCLES)
    if quiet:
        figures.update(quiet_figures(waves))
    figures["i_ratio"] = current_ratio((current.parent / decks.LOG).read_text())
    if latch:
        trips = trip.figures(trip_deck, settings["vdd"])
        figures.update(trips)
        figures.update(latch_margins(figures, trips))

    # The model, from the leaf runs alone. A model that cannot be built leaves its figures out, so
    # its row fails while the transistors' figures still print.
    try:
        require(texts is not None, "no leaf runs")
        params, _ = model.write_parameters(folder / "model", settings, texts)
        records = model.replay(folder / "model" / "replay", params, stimulus.access_sequence())
        figures.update(model.access_figures(records, READ_ONE, READ_ZERO))
    except BenchError as error:
        progress(f"access: no model figures: {error}")
    if "t_ns" in figures and "t_model_ns" in figures:
        figures["model_err_pct"] = model.error_pct(figures["t_model_ns"], figures["t_ns"])
        progress(f"access: transistors {figures['t_ns']:.3f} ns, model {figures['t_model_ns']:.3f} ns")
    else:
        progress("access: no model error, for want of a transistor or a model access time")
    figures["cpu_s"] = sum(cpu.values()) + model_cpu
    return figures


if __name__ == "__main__":
    # --latch also bisects the amplifier's trip point and prints the margins at the latch, and --quiet
    # adds the two cycles that read no cell
    options = sys.argv[1:]
    sys.exit(decks.run_command("access", lambda: main(latch="--latch" in options, quiet="--quiet" in options)))

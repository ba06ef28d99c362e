"""Sense amplifier trip point"""

import sys

from phomap import decks
from phomap.decks import BenchError, cell_instance, cell_pins, progress, require
from phomap.stimulus import ROWS

# Each bitline is held through 100 kOhm below VDD and the difference V(REFBL) - V(RBL) is bisected
# between the bracket's ends. The ends are run first, so a trip point outside the bracket is reported
# at the bracket's edge, never as a guess. The trip point moves with the common level (about 12 mV
# from VDD to 200 mV below it on the compact drawing), so it is found at the two levels that the
# reads meet at the strobe: a fresh 0 (RBL near VDD, REFBL about 80 mV down) and a fresh 1 (RBL
# about 160 mV down).
LEVELS_MV = {"zero": 40.0, "one": 120.0}
BRACKET_MV = 40.0
STEPS = 7
HOLD_OHMS = "100k"
ISO_NS = 1.0
SAE_NS = 1.15
EDGE_NS = 0.1
STOP_NS = 5.0
STEP_PS = 10
MARK = "trip_step"

# the other 15 amplifiers' loads on the strobe nets
STROBE_LOADS = {"iso": decks.OTHER_COLUMNS["iso"][0], "sae": decks.OTHER_COLUMNS["sae"][0]}

CONTROL = """setplot const
alterparam common = {common}
let low = {low}
let high = {high}
let step = 0
while step < {runs}
  setplot const
  if step = 0
    let diff = low
  else
    if step = 1
      let diff = high
    else
      let diff = (low + high) / 2
    end
  end
  alterparam diff = $&diff
  reset
  tran {step_ps}p {stop}n 0 {step_ps}p
  let last = length(time) - 1
  let held = v(q)[last] - v(qb)[last]
  set decided = "$&held"
  setplot const
  let out = $decided
  echo "{mark} {level} $&step $&diff $&out"
  if step > 1
    if out > 0
      let high = diff
    else
      let low = diff
    end
  end
  let step = step + 1
end
"""


def deck_text(title, settings):
    """Return a deck that bisects the drawn amplifier's trip point in one ngspice run."""
    vdd = settings["vdd"]
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    if "phomap_core" not in decks.subcircuits(settings["netlist"]):
        raise BenchError(f"{settings['netlist']} defines no phomap_core: the trip bench runs on the drawn core only")
    lines += [f".include {settings['cells']}", ".option num_threads=1 klu method=gear", ""]
    lines += [f"vsupply vdd 0 {vdd}", "vground vss 0 0", ".param diff=0", f".param common={vdd:g}"]

    # bitlines held apart about the common level
    lines += ["vrbl rbl_source 0 {common - diff / 2}", f"rrbl rbl_source rbl {HOLD_OHMS}",
              "vrefbl refbl_source 0 {common + diff / 2}", f"rrefbl refbl_source refbl {HOLD_OHMS}"]

    # precharge off, rows idle, ISO and then SAE through kit buffers
    lines.append(f"vpre pre_b 0 {vdd}")
    buffer_pins = cell_pins(settings["cells"], "sky130_fd_sc_hd__buf_4")
    for net, start in (("iso", ISO_NS), ("sae", SAE_NS)):
        lines.append(f"v{net} {net}_in 0 pwl(0 0 {start:g}n 0 {start + EDGE_NS:g}n {vdd})")
        lines.append(cell_instance(f"xdrive_{net}", "sky130_fd_sc_hd__buf_4", buffer_pins, f"{net}_in", net))
        lines.append(f"c{net}load {net} vss {STROBE_LOADS[net]}")
    wordlines = " ".join(["vss"] * (2 * ROWS))
    lines.append(f"xcore vss rbl refbl {wordlines} vss vss pre_b iso sae q qb vdd vss phomap_core")
    load_pins = cell_pins(settings["cells"], "sky130_fd_sc_hd__inv_1")
    lines.append(cell_instance("xloadq", "sky130_fd_sc_hd__inv_1", load_pins, "q", "qload"))
    lines.append(cell_instance("xloadqb", "sky130_fd_sc_hd__inv_1", load_pins, "qb", "qbload"))
    lines.append(".save v(q) v(qb)")
    lines += [".control", "set wr_singlescale"]
    for level, below_mv in LEVELS_MV.items():
        lines.append(CONTROL.format(common=f"{vdd - below_mv / 1000:.4f}", low=-BRACKET_MV / 1000,
                                    high=BRACKET_MV / 1000, runs=STEPS + 2, step_ps=STEP_PS, stop=STOP_NS,
                                    mark=MARK, level=level))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def steps(log_text):
    """Return {level: [(step, difference in V, Q - QB in V)]} for every run that the deck echoed."""
    found = {level: [] for level in LEVELS_MV}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != MARK:
            continue
        require(len(fields) == 5 and fields[1] in found, f"unparsed trip line '{line.strip()}'")
        try:
            found[fields[1]].append((int(float(fields[2])), float(fields[3]), float(fields[4])))
        except ValueError:
            raise BenchError(f"unparsed trip line '{line.strip()}'") from None
    for level, runs in found.items():
        numbers = [step for step, _, _ in runs]
        require(numbers == list(range(STEPS + 2)), f"the deck echoed steps {numbers} at level {level}, not 0 to {STEPS + 1}")
    return found


def trip_point(found, vdd):
    """Return the trip point V(REFBL) - V(RBL) in mV from the echoed runs.

    Q must be resolved past half the supply at the bracket's ends, which shows that the amplifier
    fires. A bisection run may land within microvolts of the trip point and leave Q barely apart
    from QB at the end of the run; its sign still decides, since the trip point then lies within
    the bench's resolution of that run's difference. The low end must read 0 and the high end 1;
    where both ends read alike, the trip point lies beyond that end and the end is returned.
    """
    for step, difference, held in found[:2]:
        require(abs(held) > vdd / 2, f"run {step} at {1000 * difference:.2f} mV left Q - QB at {held:.3f} V, unresolved")
    (_, low, low_out), (_, high, high_out) = found[0], found[1]
    require(low < high, "the bracket's ends are out of order")
    if low_out > 0 and high_out > 0:
        progress("trip point below the bracket: both ends read 1")
        return 1000 * low
    if low_out < 0 and high_out < 0:
        progress("trip point above the bracket: both ends read 0")
        return 1000 * high

    # the amplifier must read 1 when REFBL stands above RBL, as for a stored 1
    require(low_out < 0 < high_out, "the amplifier reads 1 with RBL above REFBL: its outputs are swapped")
    for _, difference, held in found[2:]:
        if held > 0:
            high = difference
        else:
            low = difference
    return 1000 * (low + high) / 2


def run(settings, folder, title):
    """Start the trip deck in folder; return the process and the deck path."""
    deck = decks.write_deck(folder, "trip", deck_text(title, settings))
    return decks.start_run(deck), deck


def figures(deck, vdd):
    """Return the trip point at each level and the larger magnitude, from a finished deck's log."""
    found = steps((deck.parent / decks.LOG).read_text())
    result = {f"trip_{level}_mv": trip_point(runs, vdd) for level, runs in found.items()}
    result["trip_abs_mv"] = max(abs(value) for value in result.values())
    return result


def main():
    settings = decks.settings_from_environment()
    title = f"phomap trip bench, corner {settings['corner']}, vdd {settings['vdd']:g} V"
    process, deck = run(settings, settings["folder"] / "trip", title)
    cpu = decks.finish_run(process, deck.parent)
    result = figures(deck, settings["vdd"])
    progress("trip: " + ", ".join(f"{name} {value:.2f} mV" for name, value in result.items()))
    result["cpu_s"] = cpu
    return result


if __name__ == "__main__":
    sys.exit(decks.run_command("trip", main))

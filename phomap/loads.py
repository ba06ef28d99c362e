"""RBL dummy against fifteen live inputs"""

import collections
import sys

from phomap import decks, gate_nodes, stimulus
from phomap.decks import progress, require
from phomap.stimulus import ROWS

# The dummy's share of each figure is the extracted core's less the same core with every device
# and capacitor on the dummy's nets taken out. The live inputs' share is that of fifteen copies of
# the extracted live amplifier on the bare core, each with its REFBL side on RBL, as REFBL meets the
# macro's other fifteen amplifiers. Each copy's RBL side follows the bitline that it samples: across
# a word the other columns' bitlines fall on average as REFBL does, since REFBL stands midway between
# a fresh 0 and a fresh 1. (With the partners held at VDD instead, as when every column reads a 0, the
# copies held 8% more at tt on the extraction at d77b09b, a data-dependent load that no dummy removes.)
DUMMY_PREFIX = "xcolumn_xdummy_"
LIVE_GATE = "xsense_gn"
COPIES = 15
# nets that the loads share with the rest of the core
SHARED_NETS = {"rbl", "refbl", "iso", "sae", "pre_b", "vdd", "vss"}

# Bench plan in ns and mV. RBL is held by a source: it ramps from LEAD_MV above VDD down past the lowest level that
# RBL reaches at ISO at any corner (about 230 mV at ff on the extracted core), then stands at HOLD_MV
# below VDD for a collapse edge of each rail, as the ripple makes it, and last for the ISO edge.
SWING_MV = 300.0
RAMP_START_NS = 5.0
RAMP_NS = 6.0
# The ramp starts this far above VDD, so the floating nodes behind the isolation pfets follow it at a
# steady rate by the first point, 25 mV below VDD. Started at VDD, the first point read 1 to 3 fF low.
LEAD_MV = 50.0
POINTS_MV = [25.0 * step for step in range(1, 12)]
PRINTED_MV = (25.0, 50.0, 100.0, 150.0, 200.0, 250.0, 275.0)
HOLD_MV = 80.0
VDD_EDGE_NS = 16.0
VSS_EDGE_NS = 24.0
ISO_EDGE_NS = 32.0
ISO_RISE_NS = 0.1
WINDOW_NS = (-0.5, 3.0)
STOP_NS = 35.5
STEP_PS = 5
MAX_STEP_PS = 20
RIPPLE_V = stimulus.RIPPLE_MV / 2000.0
WAVES = "waves.txt"
VARIANTS = ("with", "without", "live")
VECTORS = ("i(vdrive)",)


def join_lines(text):
    """Return the netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element_nodes(fields):
    """Return the nodes of a device or capacitor line, or None for any other line."""
    kind = fields[0][0].upper()
    if kind == "X":
        return fields[1:5]
    if kind in "CR":
        return fields[1:3]
    return None


def without_nets(text, inside):
    """Return the netlist with every device and capacitor on a net that inside() picks taken out, and the count taken."""
    kept, taken = [], collections.Counter()
    for line in join_lines(text):
        fields = line.split()
        nodes = element_nodes(fields) if fields and not fields[0].startswith(("*", ".")) else None
        if nodes and any(inside(node) for node in nodes):
            taken["device" if fields[0][0].upper() == "X" else "capacitor"] += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", taken


def without_dummy(text):
    """Return the netlist with the RBL dummy taken out, and the count taken."""
    bare, taken = without_nets(text, lambda node: node.startswith(DUMMY_PREFIX))
    require(taken["device"] > 0, f"the netlist holds no device on a net named {DUMMY_PREFIX}*: no RBL dummy to take out")
    return bare, taken


def refbl_load_nets(text):
    """Return the inner nets of REFBL's loads: their gate nodes and every net that their devices reach."""
    devices, _ = gate_nodes.parse(text)
    seeds = [node for node in gate_nodes.gate_nodes(devices)["refbl"] if node != LIVE_GATE]
    require(seeds, "REFBL carries no load gate nodes")
    linked = collections.defaultdict(set)
    for _, terminals, _, _ in devices:
        inner = [node for node in terminals if node not in SHARED_NETS]
        for node in inner:
            linked[node].update(inner)
    found, waiting = set(seeds), list(seeds)
    while waiting:
        for node in linked[waiting.pop()]:
            require(not amp_local(node), f"a REFBL load reaches the live amplifier's net {node}")
            if node not in found:
                found.add(node)
                waiting.append(node)
    return found


def without_refbl_loads(text):
    """Return the netlist with REFBL's loads taken out, and the count taken."""
    nets = refbl_load_nets(text)
    return without_nets(text, lambda node: node in nets)


AMP_PORTS = {"refbl": "in", "rbl": "partner", "iso": "iso", "sae": "sae", "vdd": "vdd", "vss": "vss", "pre_b": "pre_b"}
AMP_LOCAL = ("xsense_", "q", "qb")


def amp_local(node):
    return node.startswith(AMP_LOCAL[0]) or node in AMP_LOCAL[1:]


def live_amplifier(text, least=50):
    """Return a subcircuit of the live amplifier as extracted, its REFBL side on in and its RBL side on partner."""
    lines, stray = [".subckt live_amp in partner iso sae vdd vss pre_b"], collections.Counter()
    for line in join_lines(text):
        fields = line.split()
        nodes = element_nodes(fields) if fields and not fields[0].startswith(("*", ".")) else None
        if not nodes or not any(amp_local(node) for node in nodes):
            continue
        mapped = []
        for node in nodes:
            if amp_local(node):
                mapped.append(node)
            elif node in AMP_PORTS:
                mapped.append(AMP_PORTS[node])
            else:
                require(fields[0][0].upper() == "C", f"amplifier device on a foreign net: {line}")
                stray[node] += 1e15 * float(fields[3])
                mapped.append("vss")
        lines.append(" ".join([fields[0]] + mapped + fields[1 + len(nodes):]))
    require(len(lines) > least, "the netlist holds no live amplifier")
    require(sum(stray.values()) < 0.2, f"the amplifier couples to foreign nets: {dict(stray)}")
    return lines + [".ends live_amp"]


def rails(vdd):
    """Return the rail sources: each rail's collapse edge and its return, as the ripple makes them."""
    edge = stimulus.RIPPLE_EDGE_NS
    def step(base, sign, start):
        moved = base + sign * RIPPLE_V
        return (f"pwl(0 {base} {start - edge / 2:g}n {base} {start + edge / 2:g}n {moved:.4f} "
                f"{start + 5 - edge / 2:g}n {moved:.4f} {start + 5 + edge / 2:g}n {base})")
    return [f"vsupply vdd 0 {step(vdd, -1, VDD_EDGE_NS)}", f"vground vss 0 {step(0.0, 1, VSS_EDGE_NS)}"]


def deck_text(title, settings, netlist, variant, amplifier, driven="rbl"):
    """Return the deck of one variant: the core's ports held quiet and the driven bitline (RBL or REFBL) ramped."""
    vdd = settings["vdd"]
    low = vdd - SWING_MV / 1000
    hold = vdd - HOLD_MV / 1000
    stop_ramp = RAMP_START_NS + RAMP_NS
    slope = SWING_MV / 1000 / RAMP_NS   # V/ns
    lines = [title, f".include {settings['header']}", f".include {netlist}"]
    lines += [".option num_threads=1 klu gmin=1e-15 method=gear", ""]
    lines += rails(vdd)

    # ISO and SAE are driven from VSS, PRE_B from VDD, so each follows its rail's edge
    lines.append(f"viso iso vss pwl(0 0 {ISO_EDGE_NS:g}n 0 {ISO_EDGE_NS + ISO_RISE_NS:g}n {vdd})")
    held = "refbl" if driven == "rbl" else "rbl"
    lines += ["vsae sae vss 0", "vpre pre_b vdd 0", f"vheld {held} 0 {vdd}"]
    lead = LEAD_MV / 1000
    lines.append(f"vdrive {driven} 0 pwl(0 {vdd + lead:.4f} {RAMP_START_NS - lead / slope:g}n {vdd + lead:.4f} "
                 f"{stop_ramp:g}n {low:.4f} "
                 f"{stop_ramp + 2:g}n {low:.4f} {stop_ramp + 3:g}n {hold:.4f})")
    wordlines = " ".join(["vss"] * (2 * ROWS))
    lines.append(f"xcore vss rbl refbl {wordlines} vss vss pre_b iso sae q qb vdd vss phomap_core")
    if variant == "live":
        # the copies' partner sides follow the driven bitline, and their SAE is low
        lines += amplifier + [f"epartner partner 0 {driven} 0 1"]
        lines += [f"xlive{index} {driven} partner iso vss vdd vss pre_b live_amp" for index in range(COPIES)]
    lines += [f".save {' '.join(VECTORS)}", f".tran {STEP_PS}p {STOP_NS:g}n 0 {MAX_STEP_PS}p", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(VECTORS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def charge(waves, start, stop):
    """Return the charge in fC that flows into the driven bitline's source between two times in ns."""
    times, current = waves["time"], waves["i(vdrive)"]
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        middle = (left + right) / 2
        share = (middle - times[index - 1]) / (times[index] - times[index - 1])
        value = current[index - 1] + share * (current[index] - current[index - 1])
        total += value * (right - left)
    # i(vdrive) is the current into the source's positive terminal, ns * A = 1e6 fC
    return 1e6 * total


def measure(waves, vdd):
    """Return the capacitances in fF and the ISO charge in fC that the driven bitline's source sees."""
    require(waves["time"] and waves["time"][-1] >= STOP_NS - 1e-3, "the run stops before the ISO edge")
    slope = SWING_MV / RAMP_NS  # mV/ns, falling
    result = {}
    for below in POINTS_MV:
        moment = RAMP_START_NS + below / slope
        # a falling bitline draws current out of the core into the source: i(vdrive) > 0 by SPICE's sign
        current = decks.value_at(waves, "i(vdrive)", moment)
        result[f"c_{below:g}"] = 1e15 * current / (slope * 1e6)
    for name, start in (("vdd", VDD_EDGE_NS), ("vss", VSS_EDGE_NS)):
        # VDD falls and VSS rises by RIPPLE_V; a capacitance to the rail gives charge of the rail's sign
        moved = charge(waves, start + WINDOW_NS[0], start + WINDOW_NS[1])
        sign = -1 if name == "vdd" else 1
        result[f"c_{name}"] = sign * moved / RIPPLE_V
    result["q_iso"] = charge(waves, ISO_EDGE_NS + WINDOW_NS[0], ISO_EDGE_NS + WINDOW_NS[1])
    return result


def compare(runs):
    """Return the dummy's and the live inputs' shares and their errors in percent from the three runs."""
    for variant in VARIANTS:
        require(variant in runs, f"no {variant} run")
    bare = runs["without"]
    shares = {variant: {key: runs[variant][key] - bare[key] for key in bare} for variant in ("with", "live")}
    figures = {}
    errors = {}
    for key in bare:
        dummy, live = shares["with"][key], shares["live"][key]
        require(abs(live) > 1e-3, f"the live inputs' share of {key} is {live:g}, too small to compare")
        errors[key] = 100 * (dummy - live) / live
    bitline = [key for key in bare if key[2:].replace(".", "").isdigit()]
    figures["cbl_err_pct"] = max((errors[key] for key in bitline), key=abs)
    for term in ("c_vdd", "c_vss", "q_iso"):
        figures[f"{term}_err_pct"] = errors[term]
    figures["worst_err_pct"] = max(abs(figures[key]) for key in ("cbl_err_pct", "c_vdd_err_pct", "c_vss_err_pct",
                                                                  "q_iso_err_pct"))
    for below in PRINTED_MV:
        key = f"c_{below:g}"
        figures[f"cbl_dummy_ff_{below:g}"] = shares["with"][key]
        figures[f"cbl_live_ff_{below:g}"] = shares["live"][key]
    for term, unit in (("c_vdd", "ff"), ("c_vss", "ff"), ("q_iso", "fc")):
        figures[f"{term}_dummy_{unit}"] = shares["with"][term]
        figures[f"{term}_live_{unit}"] = shares["live"][term]
    return figures


def main(refbl=False):
    """Measure the RBL dummy, or with refbl REFBL's fifteen loads, against fifteen live inputs."""
    settings = decks.settings_from_environment()
    text = settings["netlist"].read_text()
    require("phomap_core" in decks.subcircuits(settings["netlist"]), "the netlist defines no phomap_core")
    bare, taken = without_refbl_loads(text) if refbl else without_dummy(text)
    driven, name = ("refbl", "REFBL's loads") if refbl else ("rbl", "the dummy")
    amplifier = live_amplifier(text)
    progress(f"loads: took out {taken['device']} devices and {taken['capacitor']} capacitors of {name}")
    folder = settings["folder"]
    bare_path = folder / "bare.spice"
    folder.mkdir(parents=True, exist_ok=True)
    bare_path.write_text(bare)
    runs = {}
    for variant in VARIANTS:
        netlist = settings["netlist"] if variant == "with" else bare_path
        title = f"phomap load bench on {driven}, {variant}, corner {settings['corner']}"
        deck = decks.write_deck(folder / variant, "loads", deck_text(title, settings, netlist, variant, amplifier, driven))
        runs[variant] = (decks.start_run(deck), deck.parent)
    cpu = decks.finish_all(runs)
    measured = {variant: measure(decks.read_waves(folder / variant / WAVES, VECTORS), settings["vdd"])
                for variant in VARIANTS}
    figures = compare(measured)
    progress("loads: " + ", ".join(f"{key} {value:.2f}" for key, value in figures.items() if "err" in key))
    figures["cpu_s"] = sum(cpu.values())
    return figures


if __name__ == "__main__":
    # --refbl measures REFBL's loads in the dummy's place; no row reads it
    sys.exit(decks.run_command("loads", lambda: main(refbl="--refbl" in sys.argv[1:])))

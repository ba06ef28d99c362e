"""Sense offset contributors."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import statistics
import subprocess
import sys
import time

from phomap import kit, offset

SPICE = kit.ROOT / "spice"
PROCESS, TEMP, VDD = "tt", 27, 1.8
LATCH_BLOCK = "sense_amp"
CELL_BLOCKS = ("gc3t", "gc3t_ref", "precharge")
INCLUDED_BLOCKS = ("gc3t", "gc3t_ref", "precharge", "sa_load", "sense_amp")
PROBE_SUFFIX = "_probe"
PROBE_NET = "probe_gate"

# gate sources and the latch bisection, 1.2 uV resolution
SOURCE = 1e-3
SPAN = 0.040
STEPS = 16
SKEW = 3.1e-6

# mismatch samples, one ngspice run per seed
SEEDS = 100
CURRENT_PER_SQUARE = 100e-9
DRAIN_DROP = 0.1

PROCESSES = 6

# 30-sample sigmas of the offset bench at tt, in mV
BENCH_MV = {"latch": 4.78, "cell": 8.54}
BENCH_TOTAL_MV = 10.76


class ContributorError(RuntimeError):
    pass


def say(message):
    print(message, flush=True)


# netlist reading and patching

def logical_lines(text):
    """Return the SPICE lines of text with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ContributorError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    """Return the lines of one subcircuit, from .subckt to .ends."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ContributorError(f"missing netlist {path}")
    lines = logical_lines(path.read_text())
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise ContributorError(f"{path} defines subcircuit {name} {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        keyword = lines[index].split()[0].lower()
        if keyword == ".ends":
            return lines[starts[0]:index + 1]
        if keyword == ".subckt":
            break
    raise ContributorError(f"subcircuit {name} in {path} has no .ends")


def transistors(lines):
    """Return the kit transistors of a subcircuit with their pins and sizes."""
    found = []
    for line in lines[1:-1]:
        tokens = line.split()
        kit_tokens = [index for index, token in enumerate(tokens) if token.lower().startswith("sky130_fd_pr__")]
        if not kit_tokens:
            continue
        if not tokens[0].lower().startswith("x") or kit_tokens != [5]:
            raise ContributorError(f"kit device without four pins: {line}")
        parameters = {}
        for token in tokens[6:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value:
                raise ContributorError(f"garbled parameter '{token}' in: {line}")
            parameters[key.lower()] = value
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise ContributorError(f"{tokens[0]} has no {key}: {line}")
        # Copies made with m share one draw whose sigma the single-device sample run does not give.
        if {"m", "mult", "nf"} & set(parameters):
            raise ContributorError(f"{tokens[0]} has copies or fingers, which the sigma runs do not model: {line}")
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
        except ValueError:
            raise ContributorError(f"{tokens[0]} has a size that is no number: {line}") from None
        found.append({"name": tokens[0], "pins": tokens[1:5], "model": tokens[5],
                      "w": width, "l": length, "parameters": parameters})
    if not found:
        raise ContributorError(f"subcircuit {lines[0].split()[1]} holds no kit device")
    return found


def patch(lines, device, volts, name):
    """Return a renamed copy of a subcircuit with a source in series with one device's gate."""
    if any(PROBE_NET == token.lower() for line in lines for token in line.split()):
        raise ContributorError(f"net {PROBE_NET} already exists in {lines[0].split()[1]}")
    header = lines[0].split()
    header[1] = name
    copy = [" ".join(header)]
    patched = 0
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens[0].lower() != device.lower():
            copy.append(line)
            continue
        gate = tokens[2]
        tokens[2] = PROBE_NET
        copy.append(" ".join(tokens))
        # the device's gate sits volts above the net that drives it
        copy.append(f"vprobe {PROBE_NET} {gate} {volts!r}")
        patched += 1
    if patched != 1:
        raise ContributorError(f"device {device} found {patched} times in {lines[0].split()[1]}")
    copy.append(f".ends {name}")
    return "\n".join(copy) + "\n"


def subcircuit_position(tokens):
    """Return the index of the subcircuit name in an instance line, ahead of any parameters."""
    names = [index for index, token in enumerate(tokens) if "=" not in token]
    if len(names) < 2:
        raise ContributorError(f"instance line without a subcircuit: {' '.join(tokens)}")
    return names[-1]


def instances(deck, block):
    """Return the instance names of a subcircuit in a deck."""
    found = []
    for line in logical_lines(deck):
        tokens = line.split()
        if tokens[0].lower().startswith("x") and tokens[subcircuit_position(tokens)] == block:
            found.append(tokens[0])
    return found


def retarget(deck, instance, name):
    """Return the deck with one instance switched to another subcircuit."""
    lines = deck.splitlines()
    matches = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(matches) != 1:
        raise ContributorError(f"instance {instance} found {len(matches)} times in the deck")
    tokens = lines[matches[0]].split()
    tokens[subcircuit_position(tokens)] = name
    lines[matches[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


# decks

def netlist_text(spice, probe=""):
    """Return a netlist of the leaf blocks with an optional patched copy."""
    lines = ["* leaf blocks"] + [f".include {spice / block}.spice" for block in INCLUDED_BLOCKS]
    return "\n".join(lines) + "\n" + probe


def cell_control(strobe):
    """Return the control block that reads the sense input difference at the strobe."""
    # A strobe of None finds it as the offset bench does on its nominal run.
    at = "$&tstrobe" if strobe is None else repr(strobe)
    return f""".control
set numdgt=12
save v(rbl) v(refbl)
tran 20p 52n
let vstart = -1
meas tran vstart find v(refbl) at=45.9n
let level = vstart - {offset.STROBE_DROP}
let tstrobe = -1
meas tran tstrobe when v(refbl)=$&level fall=1 td=46n
let difference = v(refbl) - v(rbl)
let dstrobe = -1
meas tran dstrobe find difference at={at}
let probe_start = vstart
let probe_strobe = tstrobe
let probe_difference = dstrobe
print probe_start probe_strobe probe_difference
echo probe_done
.endc
.end
"""


def cell_deck(header, netlist, cells, strobe):
    deck = offset.cell_deck(header, netlist, cells, VDD)
    if deck.count(".control") != 1:
        raise ContributorError("offset.cell_deck has no single control block")
    return deck[:deck.index(".control")] + cell_control(strobe)


def latch_deck(header, netlist, cells):
    """Return offset.latch_deck with its inputs skewed by SKEW."""
    # A symmetric latch balances exactly at the first bisection step, 0 V, and can stay there
    # to the end of the run, so every step sees SKEW more than it bisects.
    deck = offset.latch_deck(header, netlist, cells, VDD, span=SPAN, steps=STEPS)
    for sign in "+-":
        if deck.count(f"{sign}vdiff/2}}") != 1:
            raise ContributorError("offset.latch_deck no longer drives the inputs with vdiff/2")
        deck = deck.replace(f"{sign}vdiff/2}}", f"{sign}(vdiff+{SKEW!r})/2}}")
    return deck


def sigma_deck(header, sizes, seed):
    """Return a deck that measures every size's gate voltage at a fixed drain current."""
    lines = [f"mismatch sample {seed}", f".include {header}",
             f".option num_threads=1 seed={seed}", "",
             "vsweep sweep 0 0", f"vsupply vdd 0 {VDD}",
             "engate ngate 0 sweep 0 1", "epgate pgate 0 vdd sweep 1", ""]
    measures = []
    for index, size in enumerate(sizes):
        model, width, length = size["model"], size["w"], size["l"]
        parameters = " ".join(f"{key}={size['parameters'][key]}" for key in ("ad", "as", "pd", "ps"))
        current = CURRENT_PER_SQUARE * width / length
        if "pfet" in model:
            lines.append(f"vdrain{index} drain{index} 0 {VDD - DRAIN_DROP}")
            lines.append(f"xdevice{index} drain{index} pgate vdd vdd {model} w={width} l={length} {parameters}")
            target = current
        else:
            lines.append(f"vdrain{index} drain{index} 0 {DRAIN_DROP}")
            lines.append(f"xdevice{index} drain{index} ngate 0 0 {model} w={width} l={length} {parameters}")
            target = -current
        measures += [f"let gate{index} = -1", f"meas dc gate{index} when i(vdrain{index})={target:.6g}"]
    echo = " ".join(f"$&gate{index}" for index in range(len(sizes)))
    lines += ["", ".control", "dc vsweep 0 1.5 0.2m", *measures,
              f"echo sigma_sample {seed} {echo}", "echo sigma_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


def run(folder, deck):
    """Run one deck in its own folder and return its output, raising on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        raise ContributorError(f"ngspice exited with {result.returncode}, see {folder}/deck.log")
    for line in output.splitlines():
        if offset.FAILURE.search(line) or TRANSIENT_OP.search(line):
            raise ContributorError(f"ngspice reported '{line.strip()}', see {folder}/deck.log")
    return output


def run_all(jobs, pool, done=None):
    """Run (key, folder, deck) jobs on the pool and return {key: output}."""
    futures = {pool.submit(run, folder, deck): key for key, folder, deck in jobs}
    outputs = {}
    try:
        for future in concurrent.futures.as_completed(futures):
            outputs[futures[future]] = future.result()
            if done:
                done(futures[future], outputs)
    except BaseException:
        # drop the queued runs so that a failure ends the script promptly
        for future in futures:
            future.cancel()
        raise
    return outputs


# measurement

def latch_trip(output):
    """Return the latch trip point of V(INP) - V(INN) in volts from one skewed bisection run."""
    offset.require_done(output, "offset_done")
    brackets = offset.records(output, "offset_bracket", 2)
    steps = offset.records(output, "offset_step", 3)
    return offset.replay_bisection(brackets, steps, VDD, span=SPAN, count=STEPS) + SKEW


def cell_difference(output):
    """Return (strobe time, V(REFBL) - V(RBL) at the strobe) from one cell run."""
    offset.require_done(output, "probe_done")
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(rf"\s*(probe_\w+)\s*=\s*({offset.NUMBER})\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("probe_start", "probe_strobe", "probe_difference"):
        if name not in values:
            raise ContributorError(f"cell run printed no {name}")
    # every placeholder left at -1 means a measure failed
    if values["probe_start"] < 0.9 * VDD:
        raise ContributorError(f"REFBL precharged only to {values['probe_start']:.3f} V")
    if values["probe_strobe"] <= 0:
        raise ContributorError("REFBL never fell by the strobe drop")
    if not 0 < values["probe_difference"] < VDD:
        raise ContributorError(f"REFBL above RBL by {values['probe_difference']:.4f} V is no stored 1")
    return values["probe_strobe"], values["probe_difference"]


def sigma_samples(output, count):
    """Return the gate voltages of one mismatch run, one for each size."""
    offset.require_done(output, "sigma_done")
    found = offset.records(output, "sigma_sample", count + 1)
    if len(found) != 1:
        raise ContributorError(f"expected one sigma sample record, found {len(found)}")
    gates = found[0][1:]
    if any(not 0 < gate < 1.5 for gate in gates):
        raise ContributorError(f"gate voltage outside the sweep in seed {found[0][0]:g}: {gates}")
    return gates


def gain(reference, shifted, volts):
    """Return the signed shift of the figure per volt of gate source."""
    if volts == 0:
        raise ContributorError("gate source of 0 V")
    return (shifted - reference) / volts


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def largest(rows, count):
    """Return the count rows with the largest shares, largest first."""
    return sorted(rows, key=lambda row: row["share"], reverse=True)[:count]


# report

def format_row(row):
    model = row["model"].replace("sky130_fd_pr__", "")
    return (f"{row['device']:<16} {row['block']:<10} {model:<13} {row['w']:>5g} {row['l']:>5g} "
            f"{row['gain_plus']:>+10.4f} {row['gain_minus']:>+10.4f} {row['sigma'] * 1e3:>11.3f} "
            f"{row['share'] * 1e3:>8.3f}")


def table_header():
    return (f"{'device':<16} {'block':<10} {'model':<13} {'w':>5} {'l':>5} "
            f"{'gain +1mV':>10} {'gain -1mV':>10} {'sigma_vt mV':>11} {'share mV':>8}")


def summary(rows):
    """Return the quadrature sums beside the bench and the latch's largest shares."""
    sums = {kind: quadrature(row["share"] for row in rows if row["kind"] == kind) for kind in ("latch", "cell")}
    lines = []
    for kind, title in (("latch", "latch"), ("cell", "cell with replica")):
        lines.append(f"{title} shares in quadrature {sums[kind] * 1e3:.3f} mV, "
                     f"offset bench 30 samples {BENCH_MV[kind]:.2f} mV")
    lines.append(f"total in quadrature {quadrature(sums.values()) * 1e3:.3f} mV, offset bench 30 samples "
                 f"{BENCH_TOTAL_MV:.2f} mV (its latch and cell sigmas in quadrature "
                 f"{quadrature(BENCH_MV.values()):.2f} mV)")
    lines += ["", "largest latch shares, with the running quadrature sum"]
    running = []
    for row in largest([row for row in rows if row["kind"] == "latch"], 10):
        running.append(row["share"])
        lines.append(f"  {row['device']:<10} {row['share'] * 1e3:6.3f} mV  {quadrature(running) * 1e3:6.3f} mV")
    return lines


def write_csv(path, rows):
    with open(path, "w") as handle:
        handle.write("device,block,model,w,l,gain_plus,gain_minus,sigma_vt_mv,share_mv\n")
        for row in rows:
            handle.write(f"{row['device']},{row['block']},{row['model']},{row['w']:g},{row['l']:g},"
                         f"{row['gain_plus']:.6f},{row['gain_minus']:.6f},{row['sigma'] * 1e3:.4f},"
                         f"{row['share'] * 1e3:.4f}\n")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=kit.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


# script

def find_probes(spice, header, cells):
    """Return every probed device with its block, instance and size, read from the netlists."""
    placeholder = spice / "netlist.spice"
    probes = []
    latch_instances = instances(latch_deck(header, placeholder, cells), LATCH_BLOCK)
    if len(latch_instances) != 1:
        raise ContributorError(f"offset.latch_deck places {len(latch_instances)} {LATCH_BLOCK}")
    for block in (LATCH_BLOCK,) + CELL_BLOCKS:
        kind = "latch" if block == LATCH_BLOCK else "cell"
        lines = read_subcircuit(spice / f"{block}.spice", block)
        names = latch_instances if kind == "latch" else instances(cell_deck(header, placeholder, cells, None), block)
        if not names:
            raise ContributorError(f"offset.cell_deck places no {block}")
        for instance in names:
            for device in transistors(lines):
                label = device["name"] if kind == "latch" else f"{instance}.{device['name']}"
                probes.append({"kind": kind, "block": block, "lines": lines, "instance": instance,
                               "device": device, "label": label,
                               "size": (device["model"], device["w"], device["l"])})
    return probes


def measure_sigmas(outputs, sizes):
    """Return sigma_vt in volts for each size, checking that every seed draws afresh."""
    samples = [sigma_samples(outputs[("sigma", seed)], len(sizes)) for seed in range(1, SEEDS + 1)]
    for index, size in enumerate(sizes[:3]):
        shown = " ".join(f"{sample[index] * 1e3:.2f}" for sample in samples[:5])
        say(f"  {size['model']} {size['w']:g}/{size['l']:g}, gate at seeds 1 to 5: {shown} mV")
    if len({tuple(sample) for sample in samples}) != SEEDS:
        raise ContributorError("two seeds gave the same mismatch draw, .option seed does not reach the kit")
    sigma = {}
    for index, size in enumerate(sizes):
        sigma[size["key"]] = statistics.stdev(sample[index] for sample in samples)
        if sigma[size["key"]] <= 0:
            raise ContributorError(f"no mismatch on {size['model']} {size['w']:g}/{size['l']:g}")
    return sigma


def prepare(folder, spice, probe=""):
    """Create a run folder and return the path of its netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist_text(spice, probe))
    return netlist


def main():
    parser = argparse.ArgumentParser(description="Sense offset contributors by gate sensitivity")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--spice", type=pathlib.Path, default=SPICE,
                        help="folder of the leaf block netlists, the project's spice/ by default")
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    spice = arguments.spice.resolve()
    runs = out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # write the nominal and mismatch headers
    cells = kit.standard_cells()
    nominal = kit.header(PROCESS, TEMP, VDD)
    if nominal.count(".param MC_MM_SWITCH=0") != 1:
        raise ContributorError("kit header does not set MC_MM_SWITCH=0 exactly once")
    header = out / "header.spice"
    header.write_text(nominal)
    mismatch_header = out / "header_mismatch.spice"
    mismatch_header.write_text(nominal.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    say(f"offset contributors at {PROCESS}, {VDD} V, {TEMP} C, commit {commit()}, netlists in {spice}, "
        f"runs in {runs}")

    # read the devices and their sizes
    probes = find_probes(spice, header, cells)
    sizes = []
    for probe in probes:
        if probe["size"] not in [size["key"] for size in sizes]:
            sizes.append(dict(probe["device"], key=probe["size"]))
    say(f"{sum(probe['kind'] == 'latch' for probe in probes)} latch devices, "
        f"{sum(probe['kind'] == 'cell' for probe in probes)} cell and replica devices, {len(sizes)} sizes")

    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        # run the mismatch samples and both references
        say(f"{SEEDS} mismatch seeds, latch reference ({STEPS} steps over +-{SPAN * 1e3:.0f} mV), cell strobe")
        jobs = [(("sigma", seed), runs / f"sigma_seed{seed:03d}", sigma_deck(mismatch_header, sizes, seed))
                for seed in range(1, SEEDS + 1)]
        netlist = prepare(runs / "latch_reference", spice)
        jobs.append(("latch_reference", netlist.parent,
                     latch_deck(header, netlist, cells)))
        netlist = prepare(runs / "cell_strobe", spice)
        jobs.append(("cell_strobe", netlist.parent, cell_deck(header, netlist, cells, None)))
        outputs = run_all(jobs, pool)
        sigma = measure_sigmas(outputs, sizes)
        latch_reference = latch_trip(outputs["latch_reference"])
        strobe, strobe_difference = cell_difference(outputs["cell_strobe"])
        say(f"latch reference trip {latch_reference * 1e3:+.6f} mV, cell strobe {strobe * 1e9:.4f} ns "
            f"at V(REFBL) - V(RBL) {strobe_difference * 1e3:.4f} mV")

        # write a patched copy and its deck for each device and sign
        netlist = prepare(runs / "cell_reference", spice)
        jobs = [("cell_reference", netlist.parent, cell_deck(header, netlist, cells, strobe))]
        for probe in probes:
            for sign, volts in (("plus", SOURCE), ("minus", -SOURCE)):
                name = probe["block"] + PROBE_SUFFIX
                copy = patch(probe["lines"], probe["device"]["name"], volts, name)
                netlist = prepare(runs / f"{probe['kind']}_{probe['label'].replace('.', '_')}_{sign}", spice, copy)
                if probe["kind"] == "latch":
                    deck = latch_deck(header, netlist, cells)
                else:
                    deck = cell_deck(header, netlist, cells, strobe)
                jobs.append(((probe["label"], sign), netlist.parent, retarget(deck, probe["instance"], name)))

        # run them, printing each device once both signs and its reference are in
        rows = {}
        say(f"{len(jobs)} patched and reference runs, at most {PROCESSES} at once")
        say(table_header())

        def figure(output, kind):
            return latch_trip(output) if kind == "latch" else cell_difference(output)[1]

        def report(key, outputs):
            for probe in probes:
                label, kind = probe["label"], probe["kind"]
                needed = [(label, "plus"), (label, "minus")] + (["cell_reference"] if kind == "cell" else [])
                if label in rows or key not in needed or not all(item in outputs for item in needed):
                    continue
                reference = latch_reference if kind == "latch" else figure(outputs["cell_reference"], kind)
                plus = gain(reference, figure(outputs[(label, "plus")], kind), SOURCE)
                minus = gain(reference, figure(outputs[(label, "minus")], kind), -SOURCE)
                device = probe["device"]
                rows[label] = {"device": label, "kind": kind, "block": probe["block"], "model": device["model"],
                               "w": device["w"], "l": device["l"], "gain_plus": plus, "gain_minus": minus,
                               "sigma": sigma[probe["size"]],
                               "share": (abs(plus) + abs(minus)) / 2 * sigma[probe["size"]]}
                say(format_row(rows[label]))

        outputs = run_all(jobs, pool, report)

    # write the table and the sums
    ordered = [rows[probe["label"]] for probe in probes]
    reference_difference = cell_difference(outputs["cell_reference"])[1]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    preamble = [
        f"offset contributors at {PROCESS}, {VDD} V, {TEMP} C, schematic leaf blocks, commit {commit()}",
        f"gate sources +-{SOURCE * 1e3:g} mV, latch bisection of {STEPS} steps over +-{SPAN * 1e3:.0f} mV, "
        f"sigma_vt from {SEEDS} seeds at {CURRENT_PER_SQUARE * 1e9:g} nA per square and |Vds| {DRAIN_DROP} V",
        f"latch reference trip {latch_reference * 1e3:+.6f} mV, cell strobe {strobe * 1e9:.4f} ns, "
        f"V(REFBL) - V(RBL) {strobe_difference * 1e3:.4f} mV in the strobe run and "
        f"{reference_difference * 1e3:.4f} mV in the reference run", ""]
    closing = summary(ordered) + ["", f"wall {time.time() - start:.0f} s, "
                                      f"ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s"]
    table = [table_header()] + [format_row(row) for row in ordered]
    (out / "contributors.txt").write_text("\n".join(preamble + table + [""] + closing) + "\n")
    write_csv(out / "contributors.csv", ordered)
    say("")
    say("\n".join(closing))
    say(f"table in {out / 'contributors.txt'} and {out / 'contributors.csv'}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print(f"offset_contributors: failed, {error}", file=sys.stderr)
        sys.exit(1)

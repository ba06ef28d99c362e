"""Sense offset bench."""

import os
import pathlib
import re
import subprocess
import sys

from phomap import kit

# latch bisection on V(INP) - V(INN), in volts
SPAN = 0.040
STEPS = 10
COMMON_MODE_DROP = 0.1

# strobe where the nominal REFBL has fallen this far, in volts
STROBE_DROP = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"offset: {message}", file=sys.stderr, flush=True)


def environment(env=os.environ):
    """Return the settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise BenchError("missing environment " + " ".join(missing))
    settings = {
        "header": pathlib.Path(env["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(env["SIGNOFF_NETLIST"]),
        "folder": pathlib.Path(env["SIGNOFF_DIR"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        # a nominal run, with no mismatch sample, has no seed
        "seed": env.get("SIGNOFF_SEED", "none (nominal run)"),
    }
    for key in ("header", "netlist"):
        if not settings[key].is_file():
            raise BenchError(f"missing file {settings[key]}")
    settings["folder"].mkdir(parents=True, exist_ok=True)
    return settings


def latch_deck(header, netlist, cells, vdd, span=SPAN, steps=STEPS):
    """Return the deck that bisects the latch threshold in one ngspice run."""
    common = vdd - COMMON_MODE_DROP
    return f"""sense amplifier latch offset
.include {header}
.include {cells}
.include {netlist}
.option num_threads=1 method=gear
.param vdiff=0

* bitline stand-ins
vinp sourcep 0 {{{common}+vdiff/2}}
vinn sourcen 0 {{{common}-vdiff/2}}
rinp sourcep inp 10k
rinn sourcen inn 10k
cinp inp 0 160f
cinn inn 0 160f

* supply and strobe drivers
vsupply vdd 0 {vdd}
visob isob 0 PULSE({vdd} 0 1n 200p 200p 20n 40n)
vsaeb saeb 0 PULSE({vdd} 0 1.2n 200p 200p 20n 40n)
xisodrive isob 0 0 vdd vdd iso sky130_fd_sc_hd__inv_2
xsaedrive saeb 0 0 vdd vdd sae sky130_fd_sc_hd__inv_4

* amplifier and its loads
xsense inp inn iso sae q qb vdd 0 sense_amp
xloadq q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
xloadqb qb 0 0 vdd vdd qbload sky130_fd_sc_hd__inv_1
cmuxq q 0 3f
cmuxqb qb 0 3f

.control
save v(q) v(qb)

* check the bracket at both ends
foreach vdiff -{span} {span}
alterparam vdiff = $vdiff
reset
tran 5p 5n
let dq = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
echo offset_bracket $vdiff $&dq
destroy all
end

* bisect with a fixed count
let low = -{span}
let high = {span}
let step = 0
while step lt {steps}
let middle = (low + high) / 2
alterparam vdiff = $&middle
reset
tran 5p 5n
let dq = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
echo offset_step $&step $&middle $&dq
if dq gt 0
let low = middle
else
let high = middle
end
destroy all
let step = step + 1
end
echo offset_done
.endc
.end
"""


def cell_deck(header, netlist, cells, vdd):
    """Return the deck that reads a fresh 1 against the replica, sample then nominal."""
    refbl_loads = "\n".join(f"xrefload{index} refbl iso vdd 0 sa_load" for index in range(1, 16))
    return f"""replica against cell at the sense input
.include {header}
.include {cells}
.include {netlist}
.option num_threads=1 method=gear

vsupply vdd 0 {vdd}

* control sources through standard-cell drivers
vwwlb wwlb 0 PWL(0 {vdd} 1n {vdd} 1.2n 0 41n 0 41.2n {vdd})
vpreb preb 0 PWL(0 {vdd} 45n {vdd} 45.2n 0)
vrwlb rwlb 0 PWL(0 {vdd} 46n {vdd} 46.2n 0)
vhold hold 0 {vdd}
xwwldrive wwlb 0 0 vdd vdd wwl sky130_fd_sc_hd__inv_2
xrwwldrive wwlb 0 0 vdd vdd rwwl sky130_fd_sc_hd__inv_2
xwbldrive 0 0 0 vdd vdd wbl sky130_fd_sc_hd__inv_1
xpredrive preb 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_2
xrwldrive rwlb 0 0 vdd vdd rwl sky130_fd_sc_hd__inv_2
xisodrive hold 0 0 vdd vdd iso sky130_fd_sc_hd__inv_2
xsaedrive hold 0 0 vdd vdd sae sky130_fd_sc_hd__inv_2

* data bitline
xcell wbl rblcell wwl rwl 0 gc3t
vcell rbl rblcell 0
xprerbl rbl pre_b vdd precharge
xdummy rbl iso vdd 0 sa_dummy
* 60 um of metal1
cwirerbl rbl 0 8f

* reference bitline
xreplica refblcell rwl rwwl vdd 0 gc3t_ref
vreplica refbl refblcell 0
xprerefbl refbl pre_b vdd precharge
{refbl_loads}
* 60 um of metal1
cwirerefbl refbl 0 8f

* live sense amplifier, held in reset
xsense rbl refbl iso sae q qb vdd 0 sense_amp

.control
save v(rbl) v(refbl) i(vcell) i(vreplica)

* run the sample as drawn, kept as plot tran1
tran 20p 52n
let vstart = -1
meas tran vstart find v(refbl) at=45.9n
let difference = v(refbl) - v(rbl)

* run without mismatch for the strobe time
alterparam MC_MM_SWITCH = 0
reset
tran 20p 52n
let vnominal = -1
let tstrobe = -1
meas tran vnominal find v(refbl) at=45.9n
let level = vnominal - {STROBE_DROP}
meas tran tstrobe when v(refbl)=$&level fall=1 td=46n
let difference = v(refbl) - v(rbl)
let dnominal = -1
meas tran dnominal find difference at=$&tstrobe
meas tran refnominal find i(vreplica) at=$&tstrobe
meas tran cellnominal find i(vcell) at=$&tstrobe
echo cell_nominal $&tstrobe $&dnominal $&refnominal $&cellnominal
set strobe = $&tstrobe

* measure the sample at the nominal strobe
setplot tran1
let dsample = -1
meas tran dsample find difference at=$strobe
meas tran refsample find i(vreplica) at=$strobe
meas tran cellsample find i(vcell) at=$strobe
echo cell_sample $&vstart $&dsample $&refsample $&cellsample
echo cell_done
.endc
.end
"""


def run_ngspice(deck, folder, name, runner=subprocess.run):
    """Run one deck in batch mode and return its output, raising on any failure."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    log(f"running {deck_path.name}")
    result = runner(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice reported '{line.strip()}', see {log_path}")
    return output


def records(output, tag, fields):
    """Return the numeric fields of every line that starts with tag."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BenchError(f"garbled record: {line.strip()}")
        found.append([float(word) for word in words[1:]])
    return found


def require_done(output, tag):
    if not any(line.split()[:1] == [tag] for line in output.splitlines()):
        raise BenchError(f"run stopped before {tag}")


def decide(difference, vdd):
    """Return True when Q reads 1 (INP below INN), raising on an unresolved latch."""
    if abs(difference) < vdd / 2:
        raise BenchError(f"latch unresolved, Q above QB by {difference:.3f} V")
    return difference > 0


def replay_bisection(brackets, steps, vdd, span=SPAN, count=STEPS):
    """Check a bisection trace and return the threshold of V(INP) - V(INN) in volts."""
    if len(brackets) != 2:
        raise BenchError(f"expected 2 bracket runs, found {len(brackets)}")
    (low_end, low_result), (high_end, high_result) = sorted(brackets)
    if abs(low_end + span) > 1e-9 or abs(high_end - span) > 1e-9:
        raise BenchError("bracket runs not at the span ends")
    if not decide(low_result, vdd) or decide(high_result, vdd):
        raise BenchError(f"threshold outside +-{span * 1e3:.0f} mV")

    if len(steps) != count:
        raise BenchError(f"expected {count} bisection steps, found {len(steps)}")
    low, high = -span, span
    for expected, (index, middle, result) in enumerate(steps):
        if int(index) != expected:
            raise BenchError(f"bisection step {int(index)} out of order")
        if abs(middle - (low + high) / 2) > 1e-7:
            raise BenchError(f"bisection step {expected} at {middle} outside its interval")
        if decide(result, vdd):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def latch_offset(output, vdd):
    require_done(output, "offset_done")
    brackets = records(output, "offset_bracket", 2)
    steps = records(output, "offset_step", 3)
    return replay_bisection(brackets, steps, vdd)


def cell_error(output, vdd):
    """Return (cell error in volts, sample I_ref/I_1, nominal I_ref/I_1) from the cell run."""
    require_done(output, "cell_done")
    nominal = records(output, "cell_nominal", 4)
    sample = records(output, "cell_sample", 4)
    if len(nominal) != 1 or len(sample) != 1:
        raise BenchError("expected one nominal and one sample record")
    strobe, d_nominal, ref_nominal, cell_nominal = nominal[0]
    start, d_sample, ref_sample, cell_sample = sample[0]

    # every placeholder left at -1 means a measure failed
    if strobe <= 0:
        raise BenchError("REFBL never fell by the strobe drop")
    if start < 0.9 * vdd:
        raise BenchError(f"REFBL precharged only to {start:.3f} V")
    if not 0 < d_nominal < vdd:
        raise BenchError(f"nominal REFBL above RBL by {d_nominal:.4f} V is no stored 1")
    if d_sample <= -1:
        raise BenchError("sample difference not measured")
    if cell_nominal <= 0 or cell_sample <= 0 or ref_nominal <= 0 or ref_sample <= 0:
        raise BenchError("read currents must flow from the bitlines into the cells")
    return d_sample - d_nominal, ref_sample / cell_sample, ref_nominal / cell_nominal


def figures(latch, cell, ratio, ratio_nominal):
    """Return the printed figures, offsets in mV, both signed so that positive favours reading a 1."""
    return [
        f"latch_mv = {latch * 1e3:.3f}",
        f"cell_mv = {cell * 1e3:.3f}",
        f"total_mv = {(latch + cell) * 1e3:.3f}",
        f"i_ratio = {ratio:.4f}",
        f"i_ratio_nominal = {ratio_nominal:.4f}",
    ]


def main():
    settings = environment()
    cells = kit.standard_cells()
    folder = settings["folder"]
    vdd = settings["vdd"]
    log(f"seed {settings['seed']}, VDD {vdd} V, folder {folder}")

    # bisect the latch threshold
    log(f"latch threshold by bisection, {STEPS} steps over +-{SPAN * 1e3:.0f} mV")
    output = run_ngspice(latch_deck(settings["header"], settings["netlist"], cells, vdd), folder, "latch")
    latch = latch_offset(output, vdd)
    log(f"latch threshold {latch * 1e3:.3f} mV")

    # read a fresh 1 against the replica
    log("cell and replica read, sample then nominal")
    output = run_ngspice(cell_deck(settings["header"], settings["netlist"], cells, vdd), folder, "cell")
    cell, ratio, ratio_nominal = cell_error(output, vdd)

    for line in figures(latch, cell, ratio, ratio_nominal):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as error:
        log(f"failed, {error}")
        sys.exit(1)

"""Device tables"""

import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys
import time

from phomap import kit

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}
LENGTHS = (0.15, 0.5, 1.0)
WIDTH = 1.0
CELL = pathlib.Path(__file__).resolve().parent.parent / "spice" / "gc3t.spice"


def cell_device(name, path=CELL):
    """Return (device, width, length) of one transistor of the gain cell's netlist."""
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if model is None or "w" not in sizes or "l" not in sizes:
                raise ValueError(f"{path}: {name} has no kit model, w or l")
            return model[len("sky130_fd_pr__"):], float(sizes["w"]), float(sizes["l"])
    raise ValueError(f"{path} has no device {name}")


STORE = cell_device("xstore")
WRITE = cell_device("xwrite")
INVERTER_WIDTHS = (0.42, 0.84, 1.68)
FANOUTS = (1, 2, 4, 8, 16)
LEAK_TEMP = 70.0
COMMON_TEMP = 27.0
COMMON_VDS = 0.9
SWEEP_STEP = 0.01
CURRENT_PER_SQUARE = 100e-9
MIN_OVERDRIVE = 0.2

# Inverter stimulus (s)
EDGE = 50e-12
RISE_AT = 0.5e-9
FALL_AT = 3.5e-9
STOP_AT = 6.5e-9

# Written-1 stimulus (s)
WWL_EDGE = 0.2e-9
WRITE_TIME = 40e-9
SETTLE = 5e-9
FALL_START = WWL_EDGE + WRITE_TIME
FALL_END = FALL_START + WWL_EDGE

GMID_HEADER = """\
# DC sweep of Vgs at Vds = vdd/2 and the corner's own temp, W = 1 um, source and bulk at 0 V, gmin 1e-15 S
# pfet rows give magnitudes of vgs, vov, vth and currents
# vth: Vgs at which the drain current reaches 100 nA x W/L at Vds = vdd/2 (constant-current method)
# gm_id: BSIM4 small-signal gm @m[gm] over the drain current
# id_per_w: drain terminal current over W, so it includes the drain junction leakage
# cgg_per_w: BSIM4 small-signal gate capacitance @m[cgg] over W
# ioff70_per_w: drain current at Vgs = 0, Vds = vdd, 70 C over W
"""
WRITTEN_HEADER = """\
# thresholds by constant current (100 nA x W/L), at the corner's own temp and Vds = vdd/2
# *_common: the same at 27 C and Vds = 0.9 V, so that corners differ by process alone
# vth_nfet: nfet_01v8 W=1 L=0.15; vth_lvt: the cell's storage gate; vth_pfet: pfet_01v8 W=1 L=0.15 (magnitude)
# before_fall: storage gate as the write gate starts to fall; written_one: 5 ns after it has fallen
# overdrive: written_one minus vth_lvt
"""
INVERTER_HEADER = """\
# nfet_01v8 and pfet_01v8 inverter, L = 0.15 um, Wp = 2 Wn, fanout as copies of the same inverter
# input edge from a 50 ps ramp through an inverter of the same size
# tpd_ps: mean of the rising and falling 50% delays; tr_ps, tf_ps: output 10% to 90% times
"""


def header(corner):
    return kit.header(
        corner["process"], corner["temp"], corner["vdd"],
        corner.get("res", "typ"), corner.get("cap", "typ"),
    ).rstrip("\n")


def junctions(width):
    """Return drain and source areas and perimeters for one finger."""
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def is_pfet(device):
    return device.startswith("pfet")


def sweep_devices():
    """Return (device, width, length) of every swept transistor."""
    found = [(device, WIDTH, length) for device in MODELS for length in LENGTHS]
    return found + [STORE]


def probe(index, device, parameter):
    return f"@m.x{index}.m{MODELS[device]}[{parameter}]"


def gmid_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* gm/ID sweep {corner['name']}", header(corner), ".option num_threads=1"]

    # Drop gmin from the default 1e-12 S, because its 1 pA/V would swamp the off-currents.
    lines.append(".option gmin=1e-15")

    # bias sources
    lines += [
        "vg g 0 dc 0",
        "egp gp 0 g 0 -1",
        f"vdn dn 0 dc {vdd / 2}",
        f"vdp dp 0 dc {-vdd / 2}",
    ]

    # one ammeter per device
    saved = []
    for index, (device, width, length) in enumerate(sweep_devices()):
        drain, gate = ("dp", "gp") if is_pfet(device) else ("dn", "g")
        lines.append(f"vm{index} {drain} d{index} dc 0")
        lines.append(
            f"x{index} d{index} {gate} 0 0 {MODELS[device]} w={width} l={length} {junctions(width)}"
        )
        saved += [probe(index, device, "gm"), probe(index, device, "cgg"), f"vm{index}#branch"]
    currents = " ".join(f"vm{index}#branch" for index in range(len(sweep_devices())))

    # sweep, leak at 70 C, sweep again at the common bias
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(saved),
        f"dc vg 0 {vdd} {SWEEP_STEP}",
        "wrdata sweep.dat " + " ".join(saved),
        f"alter vdn dc={vdd}",
        f"alter vdp dc={-vdd}",
        "alter vg dc=0",
        f"dc temp {LEAK_TEMP} {LEAK_TEMP} 1",
        "wrdata leak.dat " + currents,
        f"alter vdn dc={COMMON_VDS}",
        f"alter vdp dc={-COMMON_VDS}",
        f"option temp={COMMON_TEMP}",
        f"dc vg 0 {vdd} {SWEEP_STEP}",
        "wrdata common.dat " + currents,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_cell(width):
    name = f"inv{round(width * 100):03d}"
    text = "\n".join([
        f".subckt {name} a y vdd",
        f"xn y a 0 0 {MODELS['nfet_01v8']} w={width} l=0.15 {junctions(width)}",
        f"xp y a vdd vdd {MODELS['pfet_01v8']} w={2 * width} l=0.15 {junctions(2 * width)}",
        f".ends {name}",
    ])
    return name, text


def inverter_stages():
    return [(width, fanout) for width in INVERTER_WIDTHS for fanout in FANOUTS]


def inverter_deck(corner):
    vdd = corner["vdd"]
    lines = [f"* inverter delay {corner['name']}", header(corner), ".option num_threads=1 method=gear"]
    for width in INVERTER_WIDTHS:
        lines.append(inverter_cell(width)[1])

    # ramp source
    points = [(0, 0), (RISE_AT, 0), (RISE_AT + EDGE, vdd), (FALL_AT, vdd), (FALL_AT + EDGE, 0)]
    lines.append(f"vsupply vdd 0 dc {vdd}")
    lines.append("vin in 0 pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")")

    # shaping stage, stage under test, fanout copies
    saved = []
    for index, (width, fanout) in enumerate(inverter_stages()):
        cell = inverter_cell(width)[0]
        lines.append(f"xs{index} in a{index} vdd {cell}")
        lines.append(f"xt{index} a{index} y{index} vdd {cell}")
        for copy in range(fanout):
            lines.append(f"xl{index}_{copy} y{index} z{index}_{copy} vdd {cell}")
        saved += [f"a{index}", f"y{index}"]

    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(saved),
        f"tran 1p {STOP_AT:.4g} 0 2p",
        "wrdata inverter.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def written_deck(corner):
    vdd = corner["vdd"]
    write_device, write_width, write_length = WRITE
    store_device, store_width, store_length = STORE
    points = [(0, 0), (WWL_EDGE, vdd), (FALL_START, vdd), (FALL_END, 0)]
    lines = [
        f"* written-1 level {corner['name']}",
        header(corner),
        ".option num_threads=1 method=gear",
        f"vsupply vdd 0 dc {vdd}",
        f"vhalf half 0 dc {vdd / 2}",
        "vwwl wwl 0 pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")",
        f"xwrite vdd wwl sn 0 {MODELS[write_device]} w={write_width} l={write_length} "
        + junctions(write_width),
        f"xstore half sn 0 0 {MODELS[store_device]} w={store_width} l={store_length} "
        + junctions(store_width),
        # Start the storage gate from 0 V, because a floating node takes its level from leakage.
        ".ic v(sn)=0",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save sn",
        f"tran 10p {FALL_END + SETTLE + 0.1e-9:.4g} 0 20p",
        "wrdata written.dat v(sn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text, source):
    """Raise when an ngspice log reports an error or an aborted run."""
    alarms = ("aborted", "interrupted", "too small", "stepping failed", "transient op")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or any(alarm in lowered for alarm in alarms):
            raise RuntimeError(f"{source}: ngspice reports: {line.strip()}")


def read_wrdata(path, names):
    """Return the named columns of an ngspice wrdata file as lists of floats."""
    path = pathlib.Path(path)
    rows = path.read_text().splitlines()
    if not rows:
        raise ValueError(f"{path}: empty")
    titles = rows[0].split()
    missing = [name for name in names if name.lower() not in titles]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    columns = {title: [] for title in titles}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(titles):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(titles)}")
        for title, field in zip(titles, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {field} in {title}")
            columns[title].append(value)
    if not columns[titles[0]]:
        raise ValueError(f"{path}: no data rows")
    return {name: columns[name.lower()] for name in names} | {"scale": columns[titles[0]]}


def threshold(vgs, ids, target):
    """Return the gate voltage where the drain current first reaches target, log-interpolated."""
    if len(vgs) != len(ids) or len(vgs) < 2:
        raise ValueError("threshold needs two equal-length sequences")
    if target <= 0:
        raise ValueError("threshold target must be positive")
    if ids[0] >= target:
        raise ValueError(f"current {ids[0]:.3g} A already above {target:.3g} A at the start")
    for index in range(1, len(ids)):
        if ids[index] >= target:
            low, high = ids[index - 1], ids[index]
            if low <= 0:
                raise ValueError(f"non-positive current {low:.3g} A below the threshold")
            fraction = math.log(target / low) / math.log(high / low)
            return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])
    raise ValueError(f"current never reaches {target:.3g} A")


def crossing(times, values, level, rising, start, stop):
    """Return the first time in [start, stop) where values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            moment = times[index - 1] + (level - before) / (after - before) * (
                times[index] - times[index - 1])
            if start <= moment < stop:
                return moment
    edge = "rising" if rising else "falling"
    raise ValueError(f"no {edge} crossing of {level:.3g} V between {start:.3g} s and {stop:.3g} s")


def sample(times, values, moment):
    """Return values linearly interpolated at one time."""
    for index in range(1, len(times)):
        if times[index - 1] <= moment <= times[index]:
            span = times[index] - times[index - 1]
            fraction = (moment - times[index - 1]) / span if span else 0.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise ValueError(f"time {moment:.4g} s is outside the waveform")


def edge_timing(times, stage_in, stage_out, vdd):
    """Return (rising delay, falling delay, rise time, fall time) of an inverting stage in s."""
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd

    # input falls, output rises
    input_fall = crossing(times, stage_in, half, False, RISE_AT, FALL_AT)
    output_rise = crossing(times, stage_out, half, True, RISE_AT, FALL_AT)
    rise_time = (crossing(times, stage_out, high, True, RISE_AT, FALL_AT)
                 - crossing(times, stage_out, low, True, RISE_AT, FALL_AT))

    # input rises, output falls
    end = times[-1] + 1.0
    input_rise = crossing(times, stage_in, half, True, FALL_AT, end)
    output_fall = crossing(times, stage_out, half, False, FALL_AT, end)
    fall_time = (crossing(times, stage_out, low, False, FALL_AT, end)
                 - crossing(times, stage_out, high, False, FALL_AT, end))

    return output_rise - input_fall, output_fall - input_rise, rise_time, fall_time


def drain_current(data, index, device):
    """Return drain currents, positive into an nfet drain and out of a pfet drain."""
    sign = -1.0 if is_pfet(device) else 1.0
    return [sign * value for value in data[f"vm{index}#branch"]]


def device_thresholds(data):
    """Return the threshold of every swept device in one sweep."""
    found = {}
    for index, (device, width, length) in enumerate(sweep_devices()):
        target = CURRENT_PER_SQUARE * width / length
        ids = drain_current(data, index, device)
        found[(device, width, length)] = threshold(data["scale"], ids, target)
    return found


def gmid_rows(corner, sweep, leak):
    """Return the gm/ID rows of one corner."""
    rows = []
    vgs = sweep["scale"]
    thresholds = device_thresholds(sweep)
    for index, (device, width, length) in enumerate(sweep_devices()):
        if (device, width, length) == STORE:
            continue
        vth = thresholds[(device, width, length)]
        ids = drain_current(sweep, index, device)
        ioff = drain_current(leak, index, device)[0] / width
        gm = sweep[probe(index, device, "gm")]
        cgg = sweep[probe(index, device, "cgg")]
        for point, gate in enumerate(vgs):
            current = ids[point]
            if current <= 0:
                raise ValueError(f"{device} L={length} carries {current:.3g} A at Vgs {gate:.3f} V")
            rows.append([
                device, corner["name"], length, f"{gate:.4f}", f"{gate - vth:.4f}",
                f"{abs(gm[point]) / current:.5g}", f"{current / width:.5g}",
                f"{abs(cgg[point]) / width:.5g}", f"{vth:.4f}", f"{ioff:.4g}",
            ])
    return rows


def write_csv(path, comment, titles, rows):
    lines = [comment.rstrip("\n"), ",".join(titles)]
    lines += [",".join(str(field) for field in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, outputs):
    """Run one deck in batch mode and fail on a bad exit, an error line or a missing output."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    check_log(log.read_text(), log)
    for output in outputs:
        if not (folder / output).is_file():
            raise RuntimeError(f"{deck}: ngspice wrote no {output}, see {log}")


def run_corner(corner, out):
    name, vdd = corner["name"], corner["vdd"]
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)

    # sweep devices
    run_deck(folder, "gmid", gmid_deck(corner), ["sweep.dat", "leak.dat", "common.dat"])
    count = len(sweep_devices())
    sweep_names = [f"vm{index}#branch" for index in range(count)]
    for index, (device, _, _) in enumerate(sweep_devices()):
        sweep_names += [probe(index, device, "gm"), probe(index, device, "cgg")]
    sweep = read_wrdata(folder / "sweep.dat", sweep_names)
    leak = read_wrdata(folder / "leak.dat", sweep_names[:count])
    if abs(leak["scale"][0] - LEAK_TEMP) > 1e-6:
        raise RuntimeError(f"{folder / 'leak.dat'}: leakage taken at {leak['scale'][0]} C")
    common = device_thresholds(read_wrdata(folder / "common.dat", sweep_names[:count]))
    thresholds = device_thresholds(sweep)
    rows = gmid_rows(corner, sweep, leak)
    write_csv(out / f"gmid_{name}.csv", GMID_HEADER,
              ["device", "corner", "l_um", "vgs", "vov", "gm_id", "id_per_w", "cgg_per_w",
               "vth", "ioff70_per_w"], rows)
    print(f"{name}: gm/ID table, {len(rows)} rows in gmid_{name}.csv", flush=True)

    # time inverters
    run_deck(folder, "inverter", inverter_deck(corner), ["inverter.dat"])
    stages = inverter_stages()
    nodes = [node for index in range(len(stages)) for node in (f"a{index}", f"y{index}")]
    waves = read_wrdata(folder / "inverter.dat", nodes)
    if waves["scale"][-1] < STOP_AT * 0.999:
        raise RuntimeError(f"{folder}/inverter.dat ends at {waves['scale'][-1]:.4g} s")
    inverter = []
    for index, (width, fanout) in enumerate(stages):
        rising, falling, rise_time, fall_time = edge_timing(
            waves["scale"], waves[f"a{index}"], waves[f"y{index}"], vdd)
        inverter.append([name, width, fanout, f"{(rising + falling) / 2 * 1e12:.2f}",
                         f"{rise_time * 1e12:.2f}", f"{fall_time * 1e12:.2f}"])
    write_csv(out / f"inverter_{name}.csv", INVERTER_HEADER,
              ["corner", "wn_um", "fanout", "tpd_ps", "tr_ps", "tf_ps"], inverter)
    print(f"{name}: inverter table, {len(inverter)} rows in inverter_{name}.csv", flush=True)

    # write a 1
    run_deck(folder, "written_one", written_deck(corner), ["written.dat"])
    wave = read_wrdata(folder / "written.dat", ["v(sn)"])
    before = sample(wave["scale"], wave["v(sn)"], FALL_START)
    level = sample(wave["scale"], wave["v(sn)"], FALL_END + SETTLE)
    result = {
        "corner": name, "process": corner["process"], "vdd": vdd, "temp": corner["temp"],
        "vth_nfet": thresholds[("nfet_01v8", WIDTH, 0.15)],
        "vth_lvt": thresholds[STORE],
        "vth_pfet": thresholds[("pfet_01v8", WIDTH, 0.15)],
        "vth_nfet_common": common[("nfet_01v8", WIDTH, 0.15)],
        "vth_pfet_common": common[("pfet_01v8", WIDTH, 0.15)],
        "before_fall": before, "written_one": level, "overdrive": level - thresholds[STORE],
    }
    print(f"{name}: written-1 level {level:.3f} V", flush=True)
    return result


def summarize(results, out):
    titles = ["corner", "process", "vdd", "temp", "vth_nfet", "vth_lvt", "vth_pfet",
              "vth_nfet_common", "vth_pfet_common", "before_fall", "written_one", "overdrive"]
    rows = [[result[title] if title in ("corner", "process", "vdd", "temp")
             else f"{result[title]:.4f}" for title in titles] for result in results]
    write_csv(out / "written_one.csv", WRITTEN_HEADER, titles, rows)
    print("written-1 table in written_one.csv", flush=True)

    # print the thresholds and the written 1
    print("corner   vdd   temp  vth_nfet  vth_lvt  vth_pfet  written_1  overdrive")
    for result in results:
        print(f"{result['corner']:<6} {result['vdd']:5.2f} {result['temp']:5g}"
              f"  {result['vth_nfet']:8.3f} {result['vth_lvt']:8.3f} {result['vth_pfet']:9.3f}"
              f"  {result['written_one']:9.3f} {result['overdrive']:10.3f}")

    # show the process skew apart from supply and temperature
    typical = next((result for result in results if result["corner"] == "tt"), None)
    for result in results:
        shift = ""
        if typical:
            delta = result["vth_nfet_common"] - typical["vth_nfet_common"]
            shift = f" ({1000 * delta:+.0f} mV from tt)"
        print(f"nfet_01v8 threshold at {result['corner']}: {result['vth_nfet']:.3f} V at its own "
              f"{result['temp']:g} C and Vds {result['vdd'] / 2:.2f} V, "
              f"{result['vth_nfet_common']:.3f} V at {COMMON_TEMP:g} C and Vds {COMMON_VDS} V"
              + shift)

    # check the stored-1 headroom
    headroom = next((result for result in results if result["corner"] == "fs"), None)
    if headroom is None:
        raise RuntimeError("no corner named fs for the stored-1 overdrive")
    verdict = "met" if headroom["overdrive"] >= MIN_OVERDRIVE else "NOT met"
    print(f"stored-1 overdrive at fs {headroom['vdd']:.2f} V {headroom['temp']:g} C: "
          f"{headroom['overdrive']:.2f} V (rule: at least {MIN_OVERDRIVE} V) {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.tables",
                                     description="gm/ID, inverter delay and written-1 tables")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "tables"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # run corners
    corners = kit.corners()
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(run_corner, corner, out): corner["name"] for corner in corners}
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except Exception as error:
                failures.append(jobs[job])
                print(f"{jobs[job]}: FAILED: {error}", flush=True)
    if failures:
        print(f"tables failed at {', '.join(sorted(failures))}")
        return 1

    summarize([results[corner["name"]] for corner in corners], out)
    print(f"tables written to {out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

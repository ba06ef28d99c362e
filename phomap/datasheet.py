"""Datasheet generator"""

import argparse
import csv
import dataclasses
import json
import math
import os
import pathlib
import re
import statistics
import sys
import tomllib

from phomap import access, kit, plots, retention, stimulus
from phomap.core_bench import WAVES, node
from phomap.decks import BenchError, read_waves
from phomap.macro_bench import average_power

ROOT = kit.ROOT
CONFIG = ROOT / "signoff" / "phomap.toml"
CORE_CONFIG = ROOT / "signoff" / "phomap_core.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
AREAS = ROOT / "build" / "layout" / "phomap_core_area.csv"
CELL_PART = "data cell"
BIT_PART = "bit without the periphery"
LAYOUT_PNG = ROOT / "doc" / "layout.png"
HEADER = ["row", "where", "value", "unit", "netlist"]
LOG = "command.log"

LATCH = "sky130_fd_sc_hd__dlxtp_1"
LATCH_CORNERS = ("tt_025C_1v80", "tt_100C_1v80")
BITS = stimulus.ROWS * stimulus.COLUMNS

# where each bench's figures come from, checked against the run's own netlist for the core benches
SOURCES = {
    "typ": "schematic macro",
    "patterns": "schematic macro",
    "offset": "schematic leaf blocks",
    "access": "extracted core",
    "retention": "extracted core",
    "trip": "extracted core",
    "gates": "extracted core",
    "loads": "extracted core",
    "sequencer": "logic",
    "flow": "logic",
}
CORE_BENCHES = ("access", "retention", "trip", "gates", "loads")
EXTRACTED_MARK = "extracted by Magic"

PLOTS = ("read", "access", "retention", "offset", "power", "model", "dummy")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
COMMIT = re.compile(r"\bcommit\s+([0-9a-f]{7,40})\b")
LADDER_LINE = re.compile(r"^ladder 1: SN (\S+) V, (\S+) fA, (\S+) fF$")


class DatasheetError(RuntimeError):
    pass


def progress(message):
    print(f"datasheet: {message}", flush=True)


def shown(path):
    """Return a path relative to the project where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def with_unit(text, unit):
    return f"{text}{unit}" if unit in ("", "%") else f"{text} {unit}"


def power_text(watts):
    """Format a small power in nW or uW."""
    return f"{watts * 1e9:.3g} nW" if abs(watts) < 1e-6 else f"{watts * 1e6:.3g} uW"


def current_text(amps):
    """Format a small current in pA or nA."""
    return f"{amps * 1e12:.3g} pA" if abs(amps) < 1e-9 else f"{amps * 1e9:.3g} nA"


def ratio_text(ratio):
    return f"{ratio:,.0f}" if ratio >= 100 else f"{ratio:.3g}"


def number(value):
    """Format a figure to four significant digits, with a thousands separator."""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


# Rows

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """Return the distance to the nearer limit, negative when the value misses it."""
        margins = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(margins, default=0.0)

    def limit_text(self):
        unit = with_unit("", self.unit)
        if self.maximum == 0 and self.minimum is None:
            return f"0{unit}"
        words = [f"at least {number(self.minimum)}{unit}"] if self.minimum is not None else []
        words += [f"at most {number(self.maximum)}{unit}"] if self.maximum is not None else []
        return " and ".join(words) + (f", {self.statistic}" if self.samples and self.statistic != "worst" else "")


def load_config(path):
    """Return a configuration with its included files merged, the included rows first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing configuration {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(ROOT / include).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def load_rows(path):
    """Return the specification rows of a configuration, each own row after the last row of its bench."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        own_names = {entry["name"] for entry in tomllib.load(handle).get("spec", [])}
    rows = []
    for entry in load_config(path).get("spec", []):
        if "name" not in entry or "." not in entry.get("figure", ""):
            raise DatasheetError(f"{path}: a [[spec]] row lacks a name or a BENCH.NAME figure: {entry}")
        rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        entry.get("samples", 0), entry.get("statistic", "worst")))
    ordered = [row for row in rows if row.name not in own_names]
    for row in rows:
        if row.name in own_names:
            places = [index for index, other in enumerate(ordered) if other.bench == row.bench]
            ordered.insert(places[-1] + 1 if places else len(ordered), row)
    return ordered


def load_corners(path):
    return load_config(path).get("corner", [])


# Values

@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: pathlib.Path


def read_values(run):
    """Return the values of a run folder's spec/values.csv."""
    run = pathlib.Path(run)
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run}")
    return parse_values(run / "spec" / "values.csv", run)


def parse_values(path, run=None):
    """Return the values of a values file; run defaults to the folder that holds its spec folder."""
    path = pathlib.Path(path)
    run = pathlib.Path(run) if run else path.parent.parent
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = []
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(HEADER)}")
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path} line {index} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {index}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {index}: {text!r} is not finite")
        if not name or not where:
            raise DatasheetError(f"{path} line {index} has no row name or place")
        values.append(Value(name, where, value, unit, netlist, run))
    return values


def worst(row, values):
    """Return the value with the least margin to the row's limits and every place that shares it."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    least = min(values, key=lambda value: row.margin(value.value))
    return least, [value.where for value in values if value.value == least.value]


def parse_where(where):
    """Split signoff's place, such as 'fs temp=0' or 'tt, sigma of 30 samples', into its parts."""
    head, _, rest = where.partition(", ")
    words = head.split()
    if not words:
        raise DatasheetError(f"place {where!r} names no corner")
    conditions, sample = {}, None
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words):
            sample = words[index + 1]
            index += 2
            continue
        name, equals, setting = words[index].partition("=")
        if not equals:
            raise DatasheetError(f"place {where!r} holds {words[index]!r}, which is not NAME=VALUE")
        conditions[name] = setting
        index += 1
    return words[0], conditions, sample, rest


def place(where):
    """Return a reader's label of a place, such as 'fs, 0 C'."""
    corner, conditions, sample, rest = parse_where(where)
    parts = [corner]
    for name, setting in conditions.items():
        parts.append(f"{setting} C" if name == "temp" else f"{setting} V" if name == "vdd" else f"{name} {setting}")
    if sample is not None:
        parts.append(f"sample {sample}")
    if rest:
        parts.append(rest)
    return ", ".join(parts)


def places_text(shared, count):
    if count > 1 and len(shared) == count:
        if count > 3:
            return f"equal in all {count} runs"
        return "equal at " + " and ".join(place(where) for where in shared)
    text = place(shared[0])
    return text + (f" and {len(shared) - 1} more" if len(shared) > 1 else "")


def run_folder(run, bench, where):
    """Return the folder of one bench run, named as signoff names it."""
    return pathlib.Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def bench_figures(folder):
    """Return the figures that a bench printed as 'name = value' in its command.log."""
    log = pathlib.Path(folder) / LOG
    if not log.is_file():
        raise DatasheetError(f"missing bench log {log}")
    figures = {}
    for index, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{log} line {index}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{log} line {index}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{log} holds no figure")
    return figures


def sample_folders(run, bench, where):
    """Return the sample folders of a statistic's place, in sample order."""
    head = where.partition(", ")[0]
    prefix = re.sub(r"[^\w.+-]", "_", head) + "_sample_"
    folders = [path for path in (pathlib.Path(run) / "spec" / bench).glob(prefix + "*") if path.is_dir()]
    return sorted(folders, key=lambda path: int(re.sub(r"\D", "", path.name[len(prefix):]) or 0))


def source_of(row, value, check_run=True):
    """Return what a row's worst value simulated, from the run's own netlist for the core benches."""
    if row.name.startswith("model_"):
        return "model"
    source = SOURCES.get(row.bench, "schematic")
    if row.bench in CORE_BENCHES and check_run:
        cells = run_folder(value.run, row.bench, value.where) / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"missing {cells}, so the source of row {row.name} is unknown")
        with open(cells, errors="replace") as handle:
            opening = "".join(handle.readline() for _ in range(5))
        source = "extracted core" if EXTRACTED_MARK in opening else "schematic core"
    return source


# Results

@dataclasses.dataclass
class Result:
    row: Row
    values: list
    worst: Value | None = None
    shared: list = dataclasses.field(default_factory=list)
    source: str = ""

    @property
    def status(self):
        if self.worst is None:
            return "not in this run"
        word = "met" if self.row.margin(self.worst.value) >= 0 else "missed"
        return word + " (stretch, gates nothing)" * self.row.stretch


def check_figure(row, value):
    """Fail when the bench log of a value is missing or disagrees with the values file."""
    if row.samples and row.statistic != "worst":
        folders = sample_folders(value.run, row.bench, value.where)
        if not folders:
            raise DatasheetError(f"row {row.name}: no sample folder under {value.run / 'spec' / row.bench}")
        numbers = [bench_figures(folder).get(row.quantity) for folder in folders]
        if None in numbers or len(numbers) < 2:
            raise DatasheetError(f"row {row.name}: a sample log under {value.run / 'spec' / row.bench} "
                                 f"lacks {row.quantity}")
        found = statistics.stdev(numbers) if row.statistic == "sigma" else statistics.fmean(numbers)
        if row.statistic in ("sigma", "mean") and not math.isclose(found, value.value, rel_tol=1e-6, abs_tol=1e-9):
            raise DatasheetError(f"row {row.name}: the sample logs give {found:g}, the values file {value.value:g}")
        return
    folder = run_folder(value.run, row.bench, value.where)
    figures = bench_figures(folder)
    if row.quantity not in figures:
        raise DatasheetError(f"{folder / LOG} prints no {row.quantity}")
    if not math.isclose(figures[row.quantity], value.value, rel_tol=1e-6, abs_tol=1e-9):
        raise DatasheetError(f"row {row.name}: {folder / LOG} prints {figures[row.quantity]:g}, "
                             f"the values file {value.value:g}")


def results(rows, values, check_runs=True):
    """Return a result for every row, with its worst value where the run holds any.

    check_runs reads each worst value's run folder, for its figure and its netlist.
    """
    by_name = {row.name: row for row in rows}
    for value in values:
        if value.row not in by_name:
            raise DatasheetError(f"{value.run}: the values file holds row {value.row}, which no configuration names")
        if value.unit != by_name[value.row].unit:
            raise DatasheetError(f"{value.run}: row {value.row} is in {value.unit!r}, "
                                 f"its limit in {by_name[value.row].unit!r}")
    found = []
    for row in rows:
        own = [value for value in values if value.row == row.name]
        result = Result(row, own)
        if own:
            result.worst, result.shared = worst(row, own)
            result.source = source_of(row, result.worst, check_runs)
            for value in own if check_runs else []:
                check_figure(row, value)
        found.append(result)
    return found


def merge_values(runs):
    """Return the values of several run folders, failing where two hold the same row."""
    merged, owner = [], {}
    for run in runs:
        values = read_values(run)
        progress(f"read {shown(run)}/spec/values.csv ({len(values)} value{'s' * (len(values) != 1)})")
        for value in values:
            if owner.setdefault(value.row, run) != run:
                raise DatasheetError(f"row {value.row} is in both {owner[value.row]} and {run}")
        merged += values
    return merged


# Runs

@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    commit: str | None
    verdict: str | None
    report: dict | None

    def label(self):
        return shown(self.folder) + (f", commit {self.commit}" if self.commit else "")

    def prose(self):
        return f"run `{shown(self.folder)}`" + (f" at commit {self.commit}" if self.commit else "")


def commit_of(folder):
    """Return the commit that a run log names, or None."""
    folder = pathlib.Path(folder)
    candidates = [folder.parent.parent / "check" / f"{folder.name}.log", *sorted(folder.glob("*.log"))]
    for path in candidates:
        if path.is_file():
            match = COMMIT.search(path.read_text(errors="replace"))
            if match:
                return match.group(1)
    return None


def open_run(folder):
    folder = pathlib.Path(folder)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values} is missing")
    report = None
    if (folder / "report.json").is_file():
        try:
            report = json.loads((folder / "report.json").read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{folder / 'report.json'} is not JSON: {error}") from None
    return Run(folder, commit_of(folder), report.get("verdict") if report else None, report)


def describe(run):
    """Return a run folder with its commit and verdict, as far as the run records them."""
    words = [f"commit {run.commit}" if run.commit else "no commit in its log"]
    words.append(f"verdict SIGNOFF {run.verdict}" if run.verdict else "no verdict, as the folder holds no report.json")
    return f"`{shown(run.folder)}` ({', '.join(words)})"


def pending_reasons(path=PENDING):
    """Return the pending list as {key: reason}."""
    reasons = {}
    if pathlib.Path(path).is_file():
        for line in pathlib.Path(path).read_text().splitlines():
            key, _, reason = line.strip().partition(" ")
            if key and not key.startswith("#"):
                reasons[key] = reason.strip()
    return reasons


# Kit and README facts

def readme_ports(path=README, heading="## Using the macro"):
    """Return the first table of a README section, which must be a port table."""
    text = pathlib.Path(path).read_text()
    section = text.partition(heading + "\n")[2].partition("\n## ")[0]
    table = []
    for line in section.splitlines():
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if not table or not table[0].startswith("| Port |"):
        raise DatasheetError(f"{path} has no port table under '{heading}'")
    return table


def layout_areas(path=AREAS):
    """Return [(part, drawn um2, budget um2 or None)] from the area table that the layout script writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}: draw the core first (python3 layout/phomap_core.py)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["part", "drawn_um2", "budget_um2"]:
        raise DatasheetError(f"{path} has no header 'part,drawn_um2,budget_um2'")
    parts = []
    for row in rows[1:]:
        try:
            name, drawn, budget = row
            parts.append((name, float(drawn), float(budget) if budget else None))
        except ValueError:
            raise DatasheetError(f"{path}: garbled row {row}") from None
    names = [name for name, _, _ in parts]
    for needed in (CELL_PART, BIT_PART):
        if needed not in names:
            raise DatasheetError(f"{path} has no row '{needed}'")
    return parts


def latch_area(pdk):
    """Return the kit latch's area in um2 from its LEF."""
    lef = pdk / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not lef.is_file():
        raise DatasheetError(f"missing {lef}")
    text = lef.read_text(errors="replace")
    match = re.search(rf"MACRO {LATCH}\b.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.DOTALL)
    if not match:
        raise DatasheetError(f"{lef} has no SIZE for {LATCH}")
    return float(match.group(1)) * float(match.group(2))


def latch_leakage(pdk, corner):
    """Return the kit latch's leakage current in A and power in W at a Liberty corner."""
    liberty = pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not liberty.is_file():
        raise DatasheetError(f"missing {liberty}")
    text = liberty.read_text(errors="replace")
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w)W"', text)
    volts = re.search(r"nom_voltage\s*:\s*([\d.]+)", text)
    start = text.find(f'cell ("{LATCH}")')
    power = re.search(r"cell_leakage_power\s*:\s*([\d.eE+-]+)", text[start:]) if start >= 0 else None
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}.get(unit.group(1)) if unit else None
    if not (volts and power and scale):
        raise DatasheetError(f"{liberty}: no leakage power unit, nominal voltage or leakage of {LATCH}")
    watts = float(power.group(1)) * scale
    return watts / float(volts.group(1)), watts


def liberty_label(corner):
    """Return 'tt, 25 C' for the Liberty corner tt_025C_1v80."""
    match = re.fullmatch(r"(\w\w)_n?(\d+)C_(\d)v(\d+)", corner)
    if not match:
        return corner
    sign = "-" if "_n" in corner else ""
    return f"{match.group(1)}, {sign}{int(match.group(2))} C"


def stored_one_leakage(folder):
    """Return the leakage in A off a stored 1 at its written level, from the retention ladder's first line."""
    log = pathlib.Path(folder) / LOG
    if not log.is_file():
        raise DatasheetError(f"missing bench log {log}")
    for line in log.read_text(errors="replace").splitlines():
        match = LADDER_LINE.match(line.strip())
        if match:
            return float(match.group(2)) * 1e-15, float(match.group(1))
    raise DatasheetError(f"{log} prints no ladder of a stored 1")


# Plots

def stamp(run, source, where=""):
    return f"{source}; run {run.label()}" + (f", {where}" if where else "")


def draw_read(result, run, out):
    """Draw the read of a stored 1 and a stored 0 at the corner of the worst access time."""
    folder = run_folder(result.worst.run, "access", result.worst.where)
    waves = read_waves(folder / "core" / WAVES, access.SAVES)
    panels = []
    for cycle, name in ((stimulus.READ_ONE, "stored 1"), (stimulus.READ_ZERO, "stored 0")):
        start = stimulus.rising_edge(cycle) - 1
        indices = [index for index, time in enumerate(waves["time"]) if start <= time <= start + 12]
        traces = {}
        for vector, label in ((node(f"rwl{stimulus.ROW}"), "RWL"), (node("rbl"), "RBL"), (node("refbl"), "REFBL"),
                              (node("iso"), "ISO"), ("v(q0)", "Q")):
            traces[label] = [waves[vector][index] for index in indices]
        panels.append((name, [waves["time"][index] - start - 1 for index in indices], traces))
    label = place(result.worst.where)
    title = f"Read of the {result.source} at {label}, the corner of the slowest access"
    path = plots.read_plot(panels, out / "datasheet_read.png", title,
                           stamp(run, result.source, f"spec/access/{folder.name}"))
    return path, (f"The read of a stored 1 and a stored 0 on the {result.source} at {label}, "
                  "where the access time is longest")


def draw_access(result, run, rows, out):
    corners = list(dict.fromkeys(parse_where(value.where)[0] for value in result.values))
    points = []
    for value in result.values:
        corner, conditions, _, _ = parse_where(value.where)
        temperature = f"{conditions['temp']} C" if "temp" in conditions else "corner temperature"
        points.append((corner, temperature, value.value))
    points.sort(key=lambda point: (corners.index(point[0]), point[1]))
    limits = [(f"{row.name}, {row.limit_text()}", row.maximum) for row in rows
              if row.figure == result.row.figure and row.maximum is not None]
    title = f"Access time of the {result.source} at every corner and temperature of the run"
    path = plots.access_plot(points, limits, out / "datasheet_access.png", title, stamp(run, result.source))
    return path, f"Access time of the {result.source} against corner and temperature, with the limits"


def draw_retention(result, run, out):
    """Draw the storage node over both direct holds at the corner of the shortest hold."""
    folder = run_folder(result.worst.run, "retention", result.worst.where)
    figures = bench_figures(folder)
    missing = [name for name in ("trip_v", "droop1_mv", "droop0_mv") if name not in figures]
    if missing:
        raise DatasheetError(f"{folder / LOG} prints no {missing}")
    trip = figures["trip_v"]
    start = retention.write_close(1)
    panels = []
    for bit in (1, 0):
        # stop short of the final read, whose wordline kicks SN
        stop = stimulus.rising_edge(len(retention.direct_sequence(bit)) - 1)
        waves = read_waves(folder / f"direct{bit}" / WAVES, ["v(vss)", retention.SN])
        indices = [index for index, time in enumerate(waves["time"]) if start <= time < stop]
        times = [(waves["time"][index] - start) / 1000 for index in indices]
        levels = [waves[retention.SN][index] - waves["v(vss)"][index] for index in indices]
        panels.append((f"stored {bit}", times, levels))
    label = place(result.worst.where)
    title = f"Storage node of the {result.source} over the direct holds at {label}, under ripple"
    path = plots.retention_plot(panels, trip, out / "datasheet_retention.png", title,
                                stamp(run, result.source, f"spec/retention/{folder.name}"))
    return path, (f"The storage node of the {result.source} over the direct 10 us holds at {label}, the corner of "
                  f"the shortest hold, with the trip level at {trip:.3f} V. In the hold the stored 1 moved "
                  f"{figures['droop1_mv']:.1f} mV and the stored 0 {figures['droop0_mv']:.1f} mV")


def draw_offset(result, run, out):
    folders = sample_folders(result.worst.run, "offset", result.worst.where)
    samples = []
    for folder in folders:
        figures = bench_figures(folder)
        missing = [name for name in ("latch_mv", "cell_mv", "total_mv") if name not in figures]
        if missing:
            raise DatasheetError(f"{folder / LOG} prints no {missing}")
        samples.append(figures)
    limit = result.row.maximum
    title = f"Offset of {len(samples)} mismatch samples, {result.source}, sigma {number(result.worst.value)} mV"
    path = plots.offset_plot(samples, limit, out / "datasheet_offset.png", title, stamp(run, result.source))
    return path, (f"The offset of each of the {len(samples)} mismatch samples of the {result.source}, with the "
                  f"sigma limit of {number(limit)} mV. Each device's share of the offset, by sensitivity, and a "
                  "200-sample run are in `doc/offset.md`")


def typ_current(folder):
    """Return the supply current trace and the energy of each cycle of the typ bench's power window, or None."""
    path = folder / WAVES
    if not path.is_file():
        return None
    waves = read_waves(path, ["v(vdd)", "v(vss)", "i(vmacro)"])
    cycles, window = stimulus.typ_sequence()
    start, stop = stimulus.rising_edge(window.start), stimulus.rising_edge(window.stop)
    indices = [index for index, time in enumerate(waves["time"]) if start <= time <= stop]
    trace = ([waves["time"][index] for index in indices], [1e6 * waves["i(vmacro)"][index] for index in indices])
    refreshes, energies = [], {"refresh": [], "read": []}
    for cycle in window:
        begin, end = stimulus.rising_edge(cycle), stimulus.rising_edge(cycle + 1)
        energy = average_power(waves, begin, end) * stimulus.PERIOD_NS * 1e-9
        kind = "refresh" if cycles[cycle].write_back else "read"
        energies[kind].append(energy)
        if kind == "refresh":
            refreshes.append((begin, end))
    return (*trace, refreshes), energies


def draw_power(result, run, out):
    folder = run_folder(result.worst.run, "typ", result.worst.where)
    found = typ_current(folder)
    current, energies = found if found else (None, None)
    title = f"Power of the {result.source} at {place(result.worst.where)}, 10 MHz with refresh"
    path = plots.power_plot(result.worst.value, result.row.maximum, out / "datasheet_power.png", title,
                            stamp(run, result.source, f"spec/typ/{folder.name}"), current)
    words = f"The power of the {result.source} at {place(result.worst.where)} against its limit"
    words += ", and the supply current over the measured window" if current else \
        " (the typ run folder holds no waves, so the supply current is not drawn)"
    return path, words, energies


def model_points(result, measured, modelled):
    points = []
    for value in result.values:
        figures = bench_figures(run_folder(value.run, result.row.bench, value.where))
        if measured in figures and modelled in figures:
            points.append((place(value.where), figures[measured], figures[modelled]))
    return points


def draw_model(found, run_of, out):
    """Draw the model's access and hold times against the transistors, where the benches print both."""
    panels, used = [], []
    for label, name, measured, modelled in (("access time (ns)", "access", "t_ns", "t_model_ns"),
                                            ("hold time (us)", "retention", "hold_us", "hold_model_us")):
        result = found[name]
        points = model_points(result, measured, modelled) if result.worst else []
        if points:
            panels.append((label, points))
            used.append(result)
    if not panels:
        return None
    runs = [run_of[folder] for folder in dict.fromkeys(result.worst.run for result in used)]
    sources = " and ".join(dict.fromkeys(result.source for result in used))
    title = f"Model against the {sources}, at every corner of the run"
    runs_text = "; run ".join(run.label() for run in runs)
    path = plots.model_plot(panels, out / "datasheet_model.png", title, f"model and {sources}; run {runs_text}")
    quantities = " and ".join(label.partition(" (")[0] for label, _ in panels)
    words = f"The model's {quantities} against the transistors of the {sources}"
    return path, words, runs[0] if len(runs) == 1 else runs


# Document

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]


def result_lines(found, several):
    lines = []
    for result in found:
        row = result.row
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if result.worst is None:
            cells = [name, row.limit_text(), "not in this run", "", SOURCES.get(row.bench, "") if not
                     row.name.startswith("model_") else "model", result.status]
        else:
            cells = [name, row.limit_text(), with_unit(number(result.worst.value), row.unit),
                     places_text(result.shared, len(result.values)), result.source, result.status]
        if several:
            cells.append(result.worst.run.name if result.worst else "")
        lines.append(cells)
    return lines


# figures of the core's access bench at each corner, in the table's order
READ_COLUMNS = (("Access", "t_ns", "ns"), ("Margin of a 1", "read_margin_one_mv", "mV"),
                ("Margin of a 0", "read_margin_zero_mv", "mV"), ("Trip, 0 level", "trip_zero_mv", "mV"),
                ("Trip, 1 level", "trip_one_mv", "mV"), ("Latch margin of a 1", "latch_margin_one_mv", "mV"),
                ("Latch margin of a 0", "latch_margin_zero_mv", "mV"), ("Quiet, collapse", "quiet_collapse_mv", "mV"),
                ("Quiet, ISO edge", "quiet_iso_mv", "mV"), ("Quiet, at ISO", "quiet_at_iso_mv", "mV"))


def bench_places(run, values, row, bench, needed):
    """Return [(place, figures)] of a bench at every place of a row in a run, each holding the needed figures."""
    places = [value.where for value in values if value.row == row]
    if not places:
        raise DatasheetError(f"{run} holds no {row} value")
    found = []
    for where in dict.fromkeys(places):
        figures = bench_figures(run_folder(run, bench, where))
        missing = [name for name in needed if name not in figures]
        if missing:
            raise DatasheetError(f"the {bench} run at {where} printed no {', '.join(missing)}")
        found.append((where, figures))
    return found


def read_table(run, values):
    """Return a table of the access bench's reads at every place of the access row in a run."""
    lines = []
    for where, figures in bench_places(run, values, "access", "access", [name for _, name, _ in READ_COLUMNS]):
        lines.append([place(where)] + [f"{figures[name]:.2f}" if unit == "ns" or name.startswith(("trip", "quiet"))
                                       else f"{figures[name]:.1f}" for _, name, unit in READ_COLUMNS])
    return table(["Corner"] + [f"{label} ({unit})" for label, _, unit in READ_COLUMNS], lines)


# the dummy's share and the live inputs' share of each terminal at each corner, in the table's order
DUMMY_COLUMNS = (("C to RBL at 100 mV", "cbl_dummy_ff_100", "cbl_live_ff_100", "fF"),
                 ("C to VDD", "c_vdd_dummy_ff", "c_vdd_live_ff", "fF"), ("C to VSS", "c_vss_dummy_ff", "c_vss_live_ff", "fF"),
                 ("ISO charge", "q_iso_dummy_fc", "q_iso_live_fc", "fC"))
DUMMY_ERRORS = ("cbl_err_pct", "c_vdd_err_pct", "c_vss_err_pct", "q_iso_err_pct")


def dummy_places(run, values):
    """Return [(place, figures)] of the loads bench at every place of its row in a run."""
    needed = [name for _, dummy, live, _ in DUMMY_COLUMNS for name in (dummy, live)] + list(DUMMY_ERRORS)
    return bench_places(run, values, "dummy_match", "loads", needed)


def dummy_table(found):
    """Return a table of the RBL dummy's share against fifteen live inputs' at every corner."""
    lines = []
    for where, figures in found:
        cells = [place(where)]
        for (_, dummy, live, _), error in zip(DUMMY_COLUMNS, DUMMY_ERRORS):
            cells.append(f"{figures[dummy]:.1f} / {figures[live]:.1f} ({figures[error]:+.1f}%)")
        lines.append(cells)
    header = ["Corner"] + [f"{label}, dummy / live ({unit})" for label, _, _, unit in DUMMY_COLUMNS]
    return table(header, lines)


def draw_dummy(found, run, out):
    """Draw the dummy's and the live inputs' capacitance to RBL against RBL's level at every corner."""
    curves = []
    for where, figures in found:
        levels = sorted(float(name.rpartition("_")[2]) for name in figures if name.startswith("cbl_dummy_ff_"))
        dummy = [figures[f"cbl_dummy_ff_{level:g}"] for level in levels]
        live = [figures[f"cbl_live_ff_{level:g}"] for level in levels]
        curves.append((place(where), levels, dummy, live))
    title = "Capacitance that the RBL dummy and fifteen live inputs give RBL, against RBL's level"
    path = plots.dummy_plot(curves, out / "datasheet_dummy.png", title, stamp(run, "extracted core"))
    return path, ("The RBL dummy's capacitance to the bitline (solid) against fifteen copies of the extracted live "
                  "amplifier's REFBL side (dashed), from VDD down past the lowest level that RBL reaches at "
                  "isolation, at every corner")


def caption(path, heading, words, runs, out):
    runs = runs if isinstance(runs, list) else [runs]
    return [f"![{heading}]({os.path.relpath(path, out)})", "",
            f"{words}. From {' and '.join(run.prose() for run in runs)}.", ""]


def write_datasheet(arguments):
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = [open_run(folder) for folder in arguments.run]
    core_run = open_run(arguments.core_run)
    rows = load_rows(CONFIG)
    core_rows = load_rows(CORE_CONFIG)
    found = results(rows, merge_values([run.folder for run in runs]))
    core_values = read_values(core_run.folder)
    progress(f"read {shown(core_run.folder)}/spec/values.csv ({len(core_values)} value{'s' * (len(core_values) != 1)})")
    core_found = results(core_rows, core_values)
    by_name = {result.row.name: result for result in found}
    run_of = {run.folder: run for run in runs}
    pending = pending_reasons()
    pdk = kit.pdk_root()
    several = len(runs) > 1

    def owner(result):
        return run_of[result.worst.run]

    # header and design
    names = ", ".join(run.label() for run in runs)
    text = [f"<!-- Generated by phomap/datasheet.py from {names} and {core_run.label()}; "
            "edit the generator, not this file. -->", "", "# phomap datasheet", ""]
    text += ["phomap is a 256-bit (16 by 16) three-transistor gain-cell eDRAM macro in SKY130 at 1.8 V. It holds one "
             "16 by 16 tile of the STATE plane of a focal-plane centroiding vision processor beside the processor's "
             "logic, in place of static storage. Every operation is row-parallel. The high half of each 100 ns clock "
             "cycle reads a row and the low half writes a row, and a refresh reads and writes back the same row in "
             "one cycle.", ""]
    text += ["The figures of this datasheet come from the macro's run in " + " and ".join(describe(run) for run in runs)
             + f", and from the drawn core's run in {describe(core_run)}.", ""]

    # ports
    text += ["## Ports and timing", ""] + readme_ports() + [""]
    latency = arguments.latency
    text += ["A read in cycle n sees every write of earlier cycles. Assert RE only together with a row select, "
             "because a strobe on an idle array latches an undefined value.", ""]
    text += ["### Refresh sequencer", "", "The refresh sequencer (`rtl/phomap_ctrl.sv`) drives the macro for the "
             "processor's logic, refreshes one row at each refresh request and holds the row decoders.", ""]
    text += readme_ports(heading="### Refresh sequencer") + [""]
    text += [f"The read latency through the refresh sequencer is {latency}." if latency else
             "The read latency through the refresh sequencer is **not given** (generate with `--latency`).", ""]

    # corners
    text += ["## Corners", "", "A row is judged at every corner below unless it names its own corners. A row that "
             "gives temperatures runs at each corner's process and supply at each of those temperatures.", ""]
    text += table(["Corner", "Process", "VDD", "Temperature"],
                  [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
                   for corner in load_corners(CONFIG)]) + [""]

    # results
    header = ["Row", "Limit", "Worst value", "Where", "From", "Status"] + ["Run"] * several
    text += ["## Results", "", "The worst value of a row is the one with the least margin to its limit over every "
             "corner, temperature and sample of the run. Stretch rows are printed and gate nothing. The core rows "
             "simulate the extracted core inside schematic timing, wordline and write drivers.", ""]
    text += table(header, result_lines(found, several)) + [""]
    absent = [result.row.name for result in found if result.worst is None]
    if absent:
        text += ["These rows are not in this run:", ""]
        for name in absent:
            reason = pending.get(f"phomap:spec:{name}")
            text.append(f"- {name}" + (f" (pending: {reason})" if reason else ""))
        text.append("")

    # drawn core
    text += ["### Drawn core", "", "`signoff/phomap_core.toml` judges DRC, LVS and its rows on the drawn "
             f"core, here from {core_run.prose()}.", ""]
    text += table(["Row", "Limit", "Worst value", "Where", "From", "Status"], result_lines(core_found, False)) + [""]
    checks = (core_run.report or {}).get("checks", {})
    check_lines = []
    for key, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        entry = checks.get(key)
        if entry:
            items = "; ".join(item.get("text", "") for item in entry.get("items", []))
            check_lines.append([label, entry.get("status", ""), items])
        else:
            check_lines.append([label, "not in this run", ""])
    text += table(["Check", "Status", "Result"], check_lines) + [""]
    text += ["Each read on the drawn core at every corner of the run follows. A margin is the input difference "
             "V(REFBL) - V(RBL) in the bit's favour as ISO isolates the inputs. The trip point is the difference "
             "at which the extracted amplifier turns from 0 to 1 with both bitlines held (trip bench), at the "
             "common level of a 0's read and of a 1's, and the latch margins take it away from a 1 and add it "
             "to a 0.", ""]
    text += read_table(core_run.folder, core_values) + [""]
    text += ["The quiet columns are RBL - REFBL with no cell reading, from two last cycles that select no row: "
             "its step across a collapse edge of the ripple with ISO low, its step across the ISO edge of a "
             "strobe, and its value as that ISO isolates the inputs.", ""]
    dummy_found = dummy_places(core_run.folder, core_values)
    text += ["The RBL dummy stands for the fifteen other live inputs that REFBL meets in the macro. Its share "
             "of each terminal (loads bench) is the extracted core's less the same core with the dummy taken "
             "out, and the live inputs' share is that of fifteen copies of the extracted live amplifier, each "
             "with its REFBL side on RBL and its RBL side following RBL.", ""]
    text += dummy_table(dummy_found) + [""]

    # plots
    text += ["## Plots", ""]
    written = []

    def add(heading, drawn, missing):
        text.extend([f"### {heading}", ""])
        if drawn:
            path, words = drawn[:2]
            written.append(path.name)
            progress(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")
            text.extend(caption(path, heading, words, drawn[2], out))
        else:
            text.extend([missing, ""])

    access_result, retention_result = by_name["access"], by_name["retention"]
    if access_result.worst:
        run = owner(access_result)
        add("Read", (*draw_read(access_result, run, out), run), "")
        add("Access time", (*draw_access(access_result, run, rows, out), run), "")
    else:
        add("Read", None, "The access bench is not in this run, so the read is not drawn.")
        add("Access time", None, "The access bench is not in this run, so the access time is not drawn.")

    if retention_result.worst:
        run = owner(retention_result)
        add("Retention", (*draw_retention(retention_result, run, out), run), "")
    else:
        add("Retention", None, "The retention bench is not in this run, so the storage node is not drawn.")

    offset_result = by_name["offset"]
    if offset_result.worst:
        run = owner(offset_result)
        add("Offset", (*draw_offset(offset_result, run, out), run), "")
    else:
        add("Offset", None, "The offset bench's samples are not in this run, so they are not drawn.")

    power_result = by_name["power"]
    energies = None
    if power_result.worst:
        run = owner(power_result)
        path, words, energies = draw_power(power_result, run, out)
        add("Power", (path, words, run), "")
    else:
        add("Power", None, "The typ bench is not in this run, so the power is not drawn.")

    add("Model against transistors", draw_model(by_name, run_of, out),
        "The model's figures (t_model_ns, hold_model_us) are not in this run, so the model is not drawn against "
        "the transistors.")

    add("RBL dummy", (*draw_dummy(dummy_found, core_run, out), core_run), "")

    text += ["### Layout", ""]
    if LAYOUT_PNG.is_file():
        text += [f"![Core layout]({os.path.relpath(LAYOUT_PNG, out)})", "",
                 "The drawn core, rendered by `make core` from `build/layout/phomap_core.gds`. "
                 + (f"Its DRC and LVS are judged in the drawn core's {core_run.prose()}."
                    if checks else "The drawn core's run holds no DRC or LVS result."), ""]
    else:
        text += ["`doc/layout.png` is missing; `make core` renders it.", ""]

    # stale plots of an earlier run
    for name in PLOTS:
        stale = out / f"datasheet_{name}.png"
        if stale.name not in written and stale.is_file():
            stale.unlink()
            progress(f"removed {shown(stale)}, which this run does not draw")

    text += trade_section(by_name, owner, energies, pdk)
    (out / "datasheet.md").write_text("\n".join(text).rstrip() + "\n")
    progress(f"wrote {shown(out / 'datasheet.md')}")


def trade_section(by_name, owner, energies, pdk):
    """Return the comparison with the kit's smallest latch."""
    parts = layout_areas()
    drawn = {name: area for name, area, _ in parts}
    bit, cell = drawn[BIT_PART], drawn[CELL_PART]
    latch = latch_area(pdk)
    leaks = {corner: latch_leakage(pdk, corner) for corner in LATCH_CORNERS}
    refresh_ns = stimulus.REFRESH_EVERY * stimulus.PERIOD_NS
    every_row_us = stimulus.ROWS * refresh_ns / 1000
    text = ["## Against static storage", "",
            f"The macro replaces {BITS} latches of the kit. The comparison is with `{LATCH}`, the kit's smallest "
            "latch, whose area comes from the kit's LEF and whose leakage comes from its tt Liberty files.", ""]

    # area
    text += [f"A bit of the macro takes about {number(bit)} um2 with its share of the sense amplifier, the "
             f"dummies and the replica column, against {latch:.1f} um2 for the latch. The cell alone takes "
             f"{number(cell)} um2, {cell / latch:.2f} of the latch's area. In this drawing the bit "
             f"takes {ratio_text(bit / latch)} times the latch's area. The table gives each part of the bit "
             "as drawn in the core (`layout/phomap_core.py`) against its budget.", ""]
    text += table(["Part of a bit", "Drawn (um2)", "Budget (um2)"],
                  [[name, f"{area:.2f}", "" if budget is None else f"{budget:.1f}"] for name, area, budget in parts])
    text += [""]

    # static current
    lines = [[f"{LATCH}, {liberty_label(corner)}", current_text(leaks[corner][0]),
              current_text(BITS * leaks[corner][0])] for corner in LATCH_CORNERS]
    retention_result = by_name["retention"]
    cell_words = "The retention bench is not in this run, so the cell's leakage is not given."
    if retention_result.worst:
        leakages = []
        for value in retention_result.values:
            current, level = stored_one_leakage(run_folder(value.run, "retention", value.where))
            leakages.append((abs(current), level, value.where))
        current, level, where = max(leakages)
        lines.append([f"gc3t holding a 1 at {level:.3f} V, {place(where)}", current_text(current),
                      current_text(BITS * current)])
        cell_words = (f"The cell's figure is the leakage off a stored 1 at its written level, the largest of the "
                      f"corners in the retention bench's ladder ({owner(retention_result).prose()}). The refresh "
                      "must replace that charge. A stored 0 drifts up until the currents into and out of its "
                      "storage node balance, short of its trip level.")
    text += table(["Static current of", "Each bit", f"All {BITS} bits"], lines) + [""]
    text += [cell_words + " The static current of the periphery (sense amplifiers, timing, drivers) is not "
             "measured by any bench, so the table compares the storage alone.", ""]

    # refresh
    text += [f"The macro needs refresh and the latch does not. One row is refreshed every {number(refresh_ns)} ns, "
             f"so every row is refreshed every {number(every_row_us)} us."]
    if retention_result.worst:
        hold = retention_result.worst.value
        text[-1] += (f" The shortest hold is {number(hold)} us at {place(retention_result.worst.where)} "
                     f"({owner(retention_result).prose()}), {hold / every_row_us:.0f} times that period.")
    power_result = by_name["power"]
    if power_result.worst:
        label = owner(power_result).prose()
        if energies and energies["refresh"]:
            energy = statistics.fmean(energies["refresh"])
            read = statistics.fmean(energies["read"]) if energies["read"] else None
            text[-1] += (f" A refresh cycle takes {energy * 1e12:.3g} pJ, the mean over the refresh cycles of the "
                         f"typ bench's power window ({label})" +
                         (f", against {read * 1e12:.3g} pJ for a read cycle" if read else "") + ". That is the "
                         "energy of the whole cycle, clock, timing and precharge included, which a read cycle spends "
                         "as well, so it bounds the refresh's own energy from above.")
        else:
            energy = power_result.worst.value * 1e-6 * stimulus.PERIOD_NS * 1e-9
            text[-1] += (f" As an estimate, a refresh cycle takes about {energy * 1e12:.3g} pJ, the energy of a mean "
                         f"cycle at the typ bench's {number(power_result.worst.value)} uW ({label}), in which "
                         f"every cycle reads and one in {stimulus.REFRESH_EVERY} refreshes.")
        refresh = energy / (refresh_ns * 1e-9)
        latches = {corner: BITS * leaks[corner][1] for corner in LATCH_CORNERS}
        cool, hot = LATCH_CORNERS
        text[-1] += (f" Refresh at this rate draws about {power_text(refresh)}, which is "
                     f"{ratio_text(refresh / latches[cool])} times the leakage of {BITS} kit latches at "
                     f"{liberty_label(cool)} ({power_text(latches[cool])}) and {ratio_text(refresh / latches[hot])} "
                     f"times their leakage at {liberty_label(hot)} ({power_text(latches[hot])}).")
        if refresh > latches[hot]:
            drawn = f"more power than their leakage even at {liberty_label(hot)}"
        elif refresh < latches[cool]:
            drawn = f"less power than their leakage at {liberty_label(cool)}"
        else:
            drawn = f"more power than their leakage at {liberty_label(cool)} and less than at {liberty_label(hot)}"
        text += ["", f"As drawn, the macro takes {'more' if bit > latch else 'less'} area than {BITS} kit latches, "
                 f"and its refresh at this rate draws {drawn}."]
    else:
        text[-1] += " The typ bench is not in this run, so the energy of a refresh is not given."
    text.append("")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.datasheet")
    parser.add_argument("--run", action="append", help="macro run folder (repeat to combine signoff sim folders); "
                        "default build/signoff/phomap")
    parser.add_argument("--core-run", default="build/signoff/phomap_core", help="drawn core's run folder")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--latency", help="the refresh sequencer's read latency, as a phrase ('two clock cycles')")
    arguments = parser.parse_args(argv)
    arguments.run = [ROOT / folder for folder in arguments.run or ["build/signoff/phomap"]]
    arguments.core_run = ROOT / arguments.core_run
    arguments.out = ROOT / arguments.out
    try:
        write_datasheet(arguments)
    except (DatasheetError, BenchError, RuntimeError, OSError) as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

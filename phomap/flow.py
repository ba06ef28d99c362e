"""Sequencer through the stock flow"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from phomap.decks import BenchError, progress, run_command

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "phomap_ctrl"
STAGES = pathlib.Path("sky130hd") / DESIGN / "base"
TOOLS = ("bash", "make", "yosys", "openroad", "klayout")

# Liberty corner of the flow and the kit's extraction rules that go with it
CORNERS = {"slow": "max", "fast": "min"}

# Slack beyond this many ns means that no path was timed.
NO_PATH_NS = 1e6


# Reports

def read_report(path):
    """Return a report's text, or raise if the flow left none."""
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None


def count_drc(text):
    """Return the number of markers in a detailed-routing DRC report."""
    markers = len(re.findall(r"^violation type:", text, re.M))
    if markers == 0 and text.strip():
        raise BenchError("the DRC report holds text but no marker that can be read")
    return markers


def single(pattern, text, what, corner):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"{corner}: found {len(found)} lines of {what}, expected one")
    return found[0]


def parse_corner(text, corner):
    """Return the slacks and violation counts of one corner's report log."""
    named = single(r"^corner (\S+)$", text, "corner name", corner)
    if named != corner:
        raise BenchError(f"the report of the {corner} corner names {named}")
    figures = {}
    for key, side in (("setup", "max"), ("hold", "min")):
        value = single(rf"^worst slack {side} (\S+)$", text, f"{key} slack", corner)
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"{corner}: {key} slack {value} is no number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise BenchError(f"{corner}: {key} slack {value} means that no path was timed")
        figures[key] = slack
    for key in ("slew", "cap", "fanout"):
        figures[key] = int(single(rf"^max {key} violation count (\d+)$", text, f"{key} violations", corner))
    figures["antenna"] = int(single(r"Found (\d+) net violations\.", text, "antenna violations", corner))
    return figures


def combine(drc, corners):
    """Return the bench's figures from the DRC count and each corner's parsed report."""
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise BenchError(f"no report of the {' and '.join(missing)} corner")
    antenna = max(figures["antenna"] for figures in corners.values())
    electrical = sum(max(figures[key] for figures in corners.values()) for key in ("slew", "cap", "fanout"))
    result = {
        "violations": drc + antenna + electrical,
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
        "drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
    }
    for name in CORNERS:
        result[f"setup_slack_{name}_ns"] = corners[name]["setup"]
        result[f"hold_slack_{name}_ns"] = corners[name]["hold"]
    return result


# Runs

def check_tools(rtl):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {' '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not pathlib.Path(os.environ[name]).is_dir():
            raise BenchError(f"{name} names no folder")
    if not rtl.is_file():
        raise BenchError(f"{rtl} is missing")


def flow_setting(name, out, environment):
    """Return a variable of the flow's configuration as make sees it."""
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}", f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True, errors="replace", env=environment, cwd=out)
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise BenchError(f"make could not name {name}: {result.stderr.strip()[-300:]}")
    return match[1]


def run_flow(out, environment):
    """Run flow/run.sh into out, logging every line and echoing each stage."""
    log_path = out / "flow.log"
    progress(f"flow: running the stock flow, log in {log_path}")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(FLOW / "run.sh"), str(out)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", env=environment, cwd=ROOT)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                progress(f"flow: {line.strip()}")
        code = process.wait()
    if code != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise BenchError(f"the flow exited with {code}:\n{tail}")


def report_corner(out, corner, rules, environment):
    """Time the final layout at one corner and return the report log's text."""
    results = out / "results" / STAGES
    folder = out / "timing"
    folder.mkdir(exist_ok=True)
    liberty = flow_setting(f"{corner.upper()}_LIB_FILES", out, environment)
    names = {
        "PHOMAP_CORNER": corner,
        "PHOMAP_LIBERTY": liberty,
        "PHOMAP_ODB": str(results / "6_final.odb"),
        "PHOMAP_RULES": f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre",
        "PHOMAP_SPEF": str(folder / f"{corner}.spef"),
        "PHOMAP_SDC": str(FLOW / "constraint.sdc"),
        "PHOMAP_PATHS": str(folder / corner),
    }
    for key in ("PHOMAP_LIBERTY", "PHOMAP_ODB", "PHOMAP_RULES"):
        if not pathlib.Path(names[key]).is_file():
            raise BenchError(f"{names[key]} is missing")
    log_path = folder / f"{corner}.log"
    progress(f"flow: timing the {corner} corner, log in {log_path}")
    with open(log_path, "w") as log:
        code = subprocess.call(["openroad", "-exit", "-no_splash", "-threads", "1", str(FLOW / "report.tcl")],
                               stdout=log, stderr=subprocess.STDOUT, env=environment | names, cwd=folder)
    if code != 0:
        raise BenchError(f"openroad exited with {code} at the {corner} corner; see {log_path}")
    return read_report(log_path)


def run(out, rtl):
    check_tools(rtl)
    out.mkdir(parents=True, exist_ok=True)
    out = out.resolve()
    environment = dict(os.environ, PHOMAP_RTL=str(rtl.resolve()), NUM_CORES=os.environ.get("NUM_CORES", "2"))
    run_flow(out, environment)

    drc = count_drc(read_report(out / "reports" / STAGES / "5_route_drc.rpt"))
    progress(f"flow: routed with {drc} DRC markers")
    corners = {}
    for corner, rules in CORNERS.items():
        corners[corner] = parse_corner(report_corner(out, corner, rules, environment), corner)
        progress(f"flow: {corner} setup {corners[corner]['setup']:.3f} ns, hold {corners[corner]['hold']:.3f} ns")
    return combine(drc, corners)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.flow")
    parser.add_argument("--out", type=pathlib.Path, help="output folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl" / f"{DESIGN}.sv")
    arguments = parser.parse_args(argv)
    out = arguments.out or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        progress("flow: failed: give --out or set SIGNOFF_DIR")
        return 2
    return run_command("flow", lambda: run(out, arguments.rtl))


if __name__ == "__main__":
    sys.exit(main())

"""Refresh sequencer benches: phomap_ctrl around the macro model, and its reset test, in Icarus"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from phomap import kit
from phomap.decks import BenchError, progress, require, run_command

RTL = kit.ROOT / "rtl" / "phomap_ctrl.sv"
MODEL = kit.ROOT / "model" / "phomap_model.sv"
PARAMS = kit.ROOT / "model" / "params_sf.txt"
BENCH = kit.ROOT / "tb" / "tb_sequencer.sv"
RESET = kit.ROOT / "tb" / "tb_reset.sv"
IMAGES = kit.ROOT / "tests" / "cases"
IMAGE_GLOB = "objects_*.txt"
FRAMES = "frames.txt"
SIZE = 16

# Figures that each testbench prints as "PREFIX NAME = VALUE", each once, before "PREFIX done"
BENCH_FIGURES = ("cycles", "refreshes", "hold_us", "read_latency_cycles", "centroids", "centroid_misses",
                 "centroid_strays", "centroid_error_max", "checks", "failures")
RESET_FIGURES = ("output_bits", "samples", "unknowns")

FIGURE = re.compile(r"^(\w+) (\w+) = (\S+)$")
CENTROID = re.compile(r"^centroid (\w+) object (\d+) pixels (\d+) true (\S+) (\S+) found "
                      r"(?:(\S+) (\S+) error (\S+) period (\d+)|none)$")


# Images

def read_image(path):
    """Return an image file's rows as lists of 0 and 1: 16 lines of 16 characters 0 or 1."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    require(len(lines) == SIZE, f"{path} has {len(lines)} lines, not {SIZE}")
    for number, line in enumerate(lines, start=1):
        require(len(line) == SIZE and set(line) <= {"0", "1"},
                f"{path} line {number} is not {SIZE} characters of 0 and 1")
    require(any("1" in line for line in lines), f"{path} holds no object")
    return [[int(character) for character in line] for line in lines]


def image_name(path):
    name = pathlib.Path(path).stem
    return name[len("objects_"):] if name.startswith("objects_") else name


def frames_text(paths):
    """Return the testbench's frames file: a count, then each image's name and rows in hex, bit c column c."""
    require(paths, "no image to replay")
    lines = [f"images {len(paths)}"]
    for path in paths:
        lines.append(f"image {image_name(path)}")
        for row in read_image(path):
            lines.append(f"{sum(bit << column for column, bit in enumerate(row)):04x}")
    return "\n".join(lines) + "\n"


# Testbench output

def parse_figures(text, prefix, names):
    """Return the figures that a testbench printed as 'PREFIX NAME = VALUE', each once, before 'PREFIX done'."""
    figures = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == f"{prefix} done":
            require(not done, f"the {prefix} bench printed 'done' twice")
            done = True
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) != prefix:
            continue
        name, value = match.group(2), match.group(3)
        require(not done, f"the {prefix} bench printed {name} after 'done'")
        require(name not in figures, f"the {prefix} bench printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"the {prefix} bench printed {name} = {value}, not a number") from None
        require(math.isfinite(number), f"the {prefix} bench printed {name} = {value}")
        figures[name] = int(number) if number.is_integer() and "." not in value else number
    require(done, f"the {prefix} bench stopped before 'done'")
    missing = [name for name in names if name not in figures]
    require(not missing, f"the {prefix} bench printed no {missing}")
    return {name: figures[name] for name in names}


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def parse_centroids(text):
    """Return the centroid lines as dicts; found is None for a miss."""
    centroids = []
    for line in text.splitlines():
        if not line.startswith("centroid "):
            continue
        match = CENTROID.match(line.strip())
        require(match is not None, f"garbled centroid line '{line}'")
        image, index, pixels, true_row, true_column, row, column, error, period = match.groups()
        try:
            entry = {"image": image, "object": int(index), "pixels": int(pixels),
                     "true": (float(true_row), float(true_column)), "found": None}
            if row is not None:
                entry["found"] = (float(row), float(column))
                entry["error"] = float(error)
                entry["period"] = int(period)
        except ValueError:
            raise BenchError(f"garbled centroid line '{line}'") from None
        centroids.append(entry)
    return centroids


def bench_figures(text):
    """Return the sequencer bench's figures and centroids, checked against each other."""
    figures = parse_figures(text, "sequencer", BENCH_FIGURES)
    centroids = parse_centroids(text)
    failed = failure_lines(text)
    require(len(failed) == figures["failures"],
            f"the bench counts {figures['failures']} failures but printed {len(failed)} FAIL lines")
    require(figures["centroids"] > 0, "the bench judged no centroid")
    require(len(centroids) == figures["centroids"],
            f"the bench judged {figures['centroids']} objects but printed {len(centroids)} centroid lines")
    misses = sum(1 for entry in centroids if entry["found"] is None)
    require(misses == figures["centroid_misses"],
            f"the bench counts {figures['centroid_misses']} misses but printed {misses}")
    require(figures["checks"] > 0, "the bench made no check")
    return figures, centroids


def reset_figures(text):
    figures = parse_figures(text, "reset", RESET_FIGURES)
    require(figures["samples"] > 0, "the reset test sampled no output")
    require(figures["unknowns"] <= figures["output_bits"],
            f"the reset test counts {figures['unknowns']} unknown bits of {figures['output_bits']}")
    failed = failure_lines(text)
    require(bool(failed) == (figures["unknowns"] > 0),
            f"the reset test counts {figures['unknowns']} unknown bits but printed {len(failed)} FAIL lines")
    return figures


# Icarus runs

def tools():
    for tool in ("iverilog", "vvp"):
        require(shutil.which(tool) is not None, f"{tool} is not on PATH")


def compile_bench(folder, name, top, sources):
    for source in sources:
        require(pathlib.Path(source).is_file(), f"missing {source}")
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}_iverilog.log").write_text(compiled.stdout + compiled.stderr)
    require(compiled.returncode == 0 and binary.is_file(),
            f"iverilog failed on {name}: {compiled.stderr.strip() or compiled.returncode}")
    return binary


def simulate(folder, name, binary, plusargs):
    """Run a compiled bench, keep its output in NAME.log and return the text and its CPU seconds."""
    log = folder / f"{name}.log"
    progress(f"sequencer: running {name}")
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(binary)] + plusargs, cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"sequencer: {name} ended with code {process.returncode} after {cpu:.1f} s of CPU")
    text = log.read_text(errors="replace")
    require(process.returncode == 0, f"vvp exited with {process.returncode} on {name}, see {log}")
    for line in text.splitlines():
        require(not line.startswith(("FATAL", "ERROR")), f"{name} reported '{line.strip()}', see {log}")
    return text, cpu


def run(folder, images=None, params=PARAMS, hold_cycles=None):
    """Run the sequencer bench and the reset test in folder and return their figures.

    images and hold_cycles shorten the bench for tests; signoff runs it whole.
    """
    tools()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    require(pathlib.Path(params).is_file(), f"missing the model's parameters {params}")
    images = sorted(IMAGES.glob(IMAGE_GLOB)) if images is None else images
    frames = folder / FRAMES
    frames.write_text(frames_text(images))

    binary = compile_bench(folder, "reset", "tb_reset", [RTL, RESET])
    text, reset_cpu = simulate(folder, "reset", binary, [])
    reset = reset_figures(text)
    for line in failure_lines(text):
        progress(f"reset: {line}")

    binary = compile_bench(folder, "sequencer", "tb_sequencer", [RTL, MODEL, BENCH])
    plusargs = [f"+model_params={pathlib.Path(params).resolve()}", f"+frames={frames}"]
    if hold_cycles is not None:
        plusargs.append(f"+hold_cycles={hold_cycles}")
    text, bench_cpu = simulate(folder, "sequencer", binary, plusargs)
    bench, centroids = bench_figures(text)
    for line in failure_lines(text):
        progress(f"sequencer: {line}")
    for entry in centroids:
        found = "none"
        if entry["found"] is not None:
            found = f"{entry['found'][0]:.1f} {entry['found'][1]:.1f}, error {entry['error']:.2f} px"
        progress(f"sequencer: {entry['image']} object {entry['object']}: true {entry['true'][0]:.2f} "
                 f"{entry['true'][1]:.2f}, found {found}")

    figures = {"failures": bench["failures"], "reset_unknowns": reset["unknowns"]}
    figures.update({name: bench[name] for name in BENCH_FIGURES if name != "failures"})
    for entry in centroids:
        if entry["found"] is not None:
            figures[f"centroid_{entry['image']}_{entry['object']}_error_px"] = entry["error"]
    figures["reset_samples"] = reset["samples"]
    figures["cpu_s"] = reset_cpu + bench_cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.sequencer")
    parser.add_argument("--out", help="working folder when run by hand (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    def body():
        folder = arguments.out or os.environ.get("SIGNOFF_DIR")
        require(folder, "give --out or set SIGNOFF_DIR")
        return run(folder)

    return run_command("sequencer", body)


if __name__ == "__main__":
    sys.exit(main())

"""Sampled gate-node capacitance"""

import argparse
import collections
import os
import pathlib
import sys

from phomap.decks import BenchError, progress, require, run_command

DEFAULT = pathlib.Path("build/signoff/phomap_core/netlists/phomap_core.spice")
BITLINES = ("rbl", "refbl")


def parse(text):
    """Return the devices as (name, terminals, model, w) and the capacitance between each pair of nets."""
    devices, pairs = [], collections.defaultdict(float)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+", ".")):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            require(len(fields) >= 4, f"line {number}: capacitor without a value: '{line.strip()}'")
            try:
                value = float(fields[3])
            except ValueError:
                raise BenchError(f"line {number}: capacitor value '{fields[3]}' is not a number") from None
            if fields[1] != fields[2]:
                pairs[tuple(sorted(fields[1:3]))] += value
        elif kind == "X":
            models = [field for field in fields if field.startswith("sky130_fd_pr__")]
            require(len(fields) >= 6 and models, f"line {number}: device without four terminals and a model")
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            require("w" in values, f"line {number}: device without a width")
            devices.append((fields[0], fields[1:5], models[0], float(values["w"])))
    return devices, pairs


def gate_nodes(devices):
    """Return {bitline: {gate node: isolation pfets on it}} from the pfets gated by ISO."""
    found = {bitline: collections.Counter() for bitline in BITLINES}
    for _, (drain, gate, source, _), model, _ in devices:
        if "pfet" not in model or gate != "iso":
            continue
        for bitline, other in ((drain, source), (source, drain)):
            if bitline in found:
                found[bitline][other] += 1
    return found


def input_sources(devices, node):
    """Return the source nets of the nfets gated by a node."""
    return {source for _, (drain, gate, source, _), model, _ in devices if "nfet" in model and gate == node
            and drain != source}


def report(text):
    """Return the wire capacitance in fF on each sampled gate node and the live nodes' distance from a load's."""
    devices, pairs = parse(text)
    totals = collections.defaultdict(float)
    for (first, second), value in pairs.items():
        totals[first] += value
        totals[second] += value
    nodes = gate_nodes(devices)

    # RBL: the live gp alone behind one pfet, the dummy's merged node behind fifteen
    singles = [node for node, count in nodes["rbl"].items() if count == 1]
    merged = [(node, count) for node, count in nodes["rbl"].items() if count > 1]
    require(len(singles) == 1, f"RBL has {len(singles)} gate nodes behind one isolation pfet, not the live gp alone")
    require(len(merged) == 1, f"RBL has {len(merged)} merged dummy gate nodes, not one")
    live_p = singles[0]
    dummy, copies = merged[0]

    # REFBL: gn shares its input pair's tail with gp, the rest are the loads
    tail = input_sources(devices, live_p)
    require(tail, f"no input nfet is gated by {live_p}")
    live_n = [node for node in nodes["refbl"] if input_sources(devices, node) & tail]
    require(len(live_n) == 1, f"REFBL has {len(live_n)} gate nodes on the live amplifier's tail, not one")
    loads = sorted((node for node in nodes["refbl"] if node != live_n[0]), key=lambda node: totals[node])
    require(loads, "REFBL carries no load gate nodes")

    femto = lambda node: 1e15 * totals[node]
    load_values = [femto(node) for node in loads]
    mean = sum(load_values) / len(load_values)
    figures = {
        "gp_ff": femto(live_p), "gn_ff": femto(live_n[0]),
        "load_min_ff": min(load_values), "load_max_ff": max(load_values), "load_mean_ff": mean,
        "loads": len(loads), "dummy_copy_ff": femto(dummy) / copies, "dummy_copies": copies,
    }
    figures["live_to_load_ff"] = max(abs(figures["gp_ff"] - mean), abs(figures["gn_ff"] - mean))
    figures["gp_gn_ff"] = abs(figures["gp_ff"] - figures["gn_ff"])
    return figures


def bench():
    path = os.environ.get("SIGNOFF_NETLIST")
    require(path and pathlib.Path(path).is_file(), "SIGNOFF_NETLIST names no netlist")
    progress(f"gate nodes: reading {path}")
    return report(pathlib.Path(path).read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(DEFAULT), help="extracted phomap_core netlist")
    args = parser.parse_args()
    if "SIGNOFF_NETLIST" in os.environ and len(sys.argv) == 1:
        return run_command("gates", bench)
    return run_command("gates", lambda: report(pathlib.Path(args.netlist).read_text()))


if __name__ == "__main__":
    sys.exit(main())

"""Kit corners and model headers."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "phomap.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / "sky130A").is_dir():
        raise RuntimeError("PDK_ROOT must point at a folder holding sky130A")
    return pathlib.Path(root) / "sky130A"


def corners(path=LIMITS):
    """Return the corners of the limits file as a list of dicts."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = data.get("corner", [])
    if not found:
        raise ValueError(f"{path} lists no corner")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner named {name} in {path}")


def header(process, temp, vdd, res="typ", cap="typ"):
    """Return SPICE lines that load the kit's device models at one corner."""
    combined = pdk_root() / "libs.tech" / "combined"
    level = {"typ": "nom", "high": "high", "low": "low"}
    rescap = {"typ": "typical", "high": "high", "low": "low"}
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process {process}")
    lines = [
        f"* {process} temp={temp}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{level[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{level[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
        f".include {combined}/rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def standard_cells():
    """Return the path of the kit's standard-cell SPICE netlist."""
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return path

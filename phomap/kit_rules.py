"""Kit rules outside the sign-off deck"""

import argparse
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from phomap.decks import BenchError, progress, require

DECK = pathlib.Path(__file__).resolve().with_name("kit_rules.drc")
RULES = ("psd.5a", "nsd.5a", "licon.1", "licon.15")
CELLS = ("phomap_core", "sa_dummy", "rwl_driver", "wwl_driver", "write_driver")
POINT = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


def read_report(path):
    """Return {rule: [(x, y) centre of each marker]} from a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    require(root.tag == "report-database", f"{path} is no KLayout report database")
    names = [element.text.strip("'") for element in root.findall("./categories/category/name")]
    missing = [rule for rule in RULES if rule not in names]
    require(not missing, f"{path} holds no {', '.join(missing)} section")

    found = {rule: [] for rule in RULES}
    for item in root.iter("item"):
        category = (item.findtext("category") or "").strip("'")
        require(category in found, f"{path} has a marker of unknown rule '{category}'")
        value = item.findtext("values/value") or ""
        points = [(float(x), float(y)) for x, y in POINT.findall(value)]
        require(value.startswith("polygon: (") and len(points) >= 3, f"{path}: marker '{value[:60]}' is not a polygon")
        xs, ys = zip(*points)
        found[category].append(((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2))
    return found


def check(gds, folder):
    """Run the deck on one layout, whose top cell is its file's name; return the markers by rule."""
    gds = pathlib.Path(gds).resolve()
    require(gds.is_file(), f"{gds} is missing")
    report = pathlib.Path(folder).resolve() / f"{gds.stem}.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"top={gds.stem}", "-rd", f"report={report}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("klayout is not on PATH") from None
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise BenchError(f"klayout stopped on {gds.name} with code {done.returncode}: {' / '.join(tail)}")
    return read_report(report)


def describe(cell, found):
    """Return one line for each rule with markers, as CELL/RULE: count at places."""
    lines = []
    for rule, places in found.items():
        if places:
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            lines.append(f"{cell}/{rule}: {len(places)} at {shown}{more}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomap.kit_rules")
    parser.add_argument("gds", nargs="*", type=pathlib.Path,
                        default=[pathlib.Path("build/layout") / f"{cell}.gds" for cell in CELLS])
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/kit_rules"))
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for gds in arguments.gds:
        try:
            lines = describe(gds.stem, check(gds, arguments.out))
        except BenchError as error:
            progress(f"kit rules: {gds}: failed: {error}")
            failed += 1
            continue
        for line in lines:
            print(line)
        print(f"kit rules: {gds.stem}: {'clean' if not lines else 'FAIL'} ({', '.join(RULES)})")
        failed += bool(lines)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Periphery layout"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import phomap_core as core  # noqa: E402

ROOT = core.ROOT
OUT = ROOT / "build" / "layout"

# block name -> function that draws it into a cell and returns its ports {net: (layer, x, y)}
BLOCKS = {}


def block(function):
    """Register a drawing function under the block name that follows its draw_ prefix."""
    BLOCKS[function.__name__.removeprefix("draw_")] = function
    return function


def build(names):
    if core.gdstk is None:
        sys.exit("gdstk is missing: python3 -m pip install -r requirements.txt")
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        library = core.gdstk.Library("phomap", unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        ports = BLOCKS[name](cell)
        board = core.Canvas(cell)
        for net, (layer, x, y) in ports.items():
            board.label(layer, net, x, y)
        path = OUT / f"{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help="blocks to draw (default: every one)")
    args = parser.parse_args()
    unknown = [name for name in args.blocks if name not in BLOCKS]
    if unknown:
        sys.exit(f"no drawing for {', '.join(unknown)}; drawn blocks: {', '.join(BLOCKS) or 'none'}")
    build(args.blocks or list(BLOCKS))

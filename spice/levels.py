#!/usr/bin/env python3
"""Write the level netlists above the leaf blocks."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from phomap import wires  # noqa: E402

ROWS = 16
COLUMNS = 16

def bus(name, count=ROWS):
    return " ".join(f"{name}{index}" for index in range(count))


def banner(title):
    return f"* {title}\n* written by spice/levels.py\n"


def bitcolumn():
    lines = [banner("data column"), f".subckt bitcolumn wbl rbl {bus('wwl')} {bus('rwl')} pre_b iso vdd vss"]
    lines.append("* cells")
    for row in range(ROWS):
        lines.append(f"xcell{row} wbl rbl wwl{row} rwl{row} vss gc3t")
    lines += [
        "* precharge",
        "xpre rbl pre_b vdd precharge",
        "* the other 15 sense inputs that REFBL carries, in one dense element",
        "xdummy rbl iso vdd vss sa_dummy",
        ".ends bitcolumn",
    ]
    return "\n".join(lines) + "\n"


def refcolumn():
    lines = [banner("replica column"), f".subckt refcolumn refbl {bus('rwl')} rwwl rwbl pre_b vdd vss"]
    lines.append("* replica cells, rewritten to 1 in every write phase")
    for row in range(ROWS):
        lines.append(f"xref{row} refbl rwl{row} rwwl rwbl vss gc3t_ref")
    lines += [
        "* precharge",
        "xpre refbl pre_b vdd precharge",
        ".ends refcolumn",
    ]
    return "\n".join(lines) + "\n"


def core():
    ports = f"wbl rbl refbl {bus('wwl')} {bus('rwl')} rwwl rwbl pre_b iso sae q qb vdd vss"
    lines = [banner("drawn core slice"), f".subckt phomap_core {ports}"]
    lines += [
        f"xcolumn wbl rbl {bus('wwl')} {bus('rwl')} pre_b iso vdd vss bitcolumn",
        f"xreplica refbl {bus('rwl')} rwwl rwbl pre_b vdd vss refcolumn",
        "xsense rbl refbl iso sae q qb vdd vss sense_amp",
        "* the other 15 sense amplifiers' inputs on REFBL",
    ]
    for index in range(COLUMNS - 1):
        lines.append(f"xload{index} refbl iso vdd vss sa_load")
    lines.append(".ends phomap_core")
    return "\n".join(lines) + "\n"


def macro():
    ports = f"clk re wb {bus('rsel')} {bus('wsel')} {bus('d', COLUMNS)} {bus('q', COLUMNS)} vdd vss"
    lines = [banner("256-bit gain-cell macro"), f".subckt phomap {ports}"]
    lines.append("* timing")
    lines.append("xtiming clk re clkp clkn pre_b rwbl iso sae saed vdd vss timing")
    lines += wires.strobes()
    lines.append("* wordline drivers")
    for row in range(ROWS):
        lines.append(f"xrwl{row} rsel{row} clkp saed rwl{row} vdd vss rwl_driver")
        lines.append(f"xwwl{row} wsel{row} clkn wwl{row} vdd vss wwl_driver")
    lines.append("xrwwl vdd clkn rwwl vdd vss wwl_driver")
    lines += wires.wordlines(ROWS)
    lines.append("* columns")
    for column in range(COLUMNS):
        lines.append(f"xcolumn{column} wbl{column} rbl{column} {bus('wwl')} {bus('rwl')} pre_b iso vdd vss bitcolumn")
        lines.append(f"xsense{column} rbl{column} refbl iso sae q{column} qb{column} vdd vss sense_amp")
        lines.append(f"xwrite{column} d{column} q{column} wb clkp wbl{column} vdd vss write_driver")
        lines += wires.column(f"rbl{column}", f"wbl{column}", f"_{column}")
    lines.append("* replica column")
    lines.append(f"xreplica refbl {bus('rwl')} rwwl rwbl pre_b vdd vss refcolumn")
    lines.append("* Every sense amplifier is drawn with both precharges, but REFBL takes one pull-up, so the")
    lines.append("* other 15 copies keep their REFBL-side pfet as a dummy on VDD for their symmetry.")
    for column in range(1, COLUMNS):
        lines.append(f"xpredummy{column} vdd pre_b vdd precharge")
    lines += wires.reference("refbl")
    lines.append(".ends phomap")
    return "\n".join(lines) + "\n"


def main():
    for name, text in (("bitcolumn", bitcolumn()), ("refcolumn", refcolumn()),
                       ("phomap_core", core()), ("phomap", macro())):
        path = HERE / f"{name}.spice"
        path.write_text(text)
        print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main()

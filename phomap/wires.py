"""Wire load estimates"""

# Each estimate below stands for wire outside every drawn block: the array's row wires and columns
# in the macro schematic, the macro's strobe wires, and the core's wiring for the model's leaf runs.
# The drawn periphery leaves carry only their own internal wiring in their extractions, which no
# estimate here stood for; their outputs' row and column wires stay here until the macro is drawn.
#
# The bitline loads are those of the first drawing of the core (Magic, capacitance only): metal2
# down the column and a metal3 run across 15 sense-input slots of 9.3 um, about half of it to VSS.
# The compact drawing extracts 33 fF on each bitline, with its run folded to the macro's length,
# and about 50 fF more on the sense inputs' gate nodes behind the isolation pfets. The macro and
# the timing block's dummy bitline keep the first drawing's 26 fF until the periphery is drawn and
# the dummy bitline becomes REFBL's drawn twin. The wordline estimate is 0.16 fF/um of metal1 with
# neighbours on both sides. They stand at the macro level and in the timing block's dummy
# bitline, never inside a drawn level, because LVS refuses ideal capacitors.
WORDLINE = ("* 48 um of metal1 across 17 cells", "8f")
BITLINE = (
    ("* extracted: RBL down the column and across its 15 dummy slots", (("rbl", "26f"),)),
    ("* extracted: WBL down the column", (("wbl", "11f"),)),
)
REFBL = (
    ("* extracted: REFBL down the replica column and across 16 sense-amplifier pitches", "26f"),
)


def column(rbl, wbl, suffix=""):
    """Return the wire capacitors of one data column, on the named nets."""
    nets = {"rbl": rbl, "wbl": wbl}
    lines = []
    for index, (comment, loads) in enumerate(BITLINE):
        lines.append(comment)
        lines += [f"cwire{net}{index}{suffix} {nets[net]} vss {value}" for net, value in loads]
    return lines


def reference(refbl):
    """Return the wire capacitors of the replica column and REFBL's run."""
    lines = []
    for index, (comment, value) in enumerate(REFBL):
        lines += [comment, f"cwirerefbl{index} {refbl} vss {value}"]
    return lines


# The macro's strobe wires, until the macro is drawn: its 16 sense amplifiers stand three deep, six
# 9.78 um pitches a tier, and ISO also runs along the 16 RBL dummies. Metal2 at 0.16 fF/um.
MACRO_STROBE = (
    ("* ISO: three tiers of 59 um, their 25 um spine and 59 um along the RBL dummies, about 260 um", "iso", "42f"),
    ("* SAE: three tiers of 59 um and their 25 um spine to the 16 latch tails, about 200 um", "sae", "32f"),
)


def strobes():
    """Return the macro's ISO and SAE wire capacitors."""
    lines = []
    for comment, net, value in MACRO_STROBE:
        lines += [comment, f"cwire{net} {net} vss {value}"]
    return lines


def wordlines(rows):
    """Return the row wires of every read and write wordline and of RWWL."""
    comment, value = WORDLINE
    lines = [comment]
    for row in range(rows):
        lines += [f"crwl{row} rwl{row} vss {value}", f"cwwl{row} wwl{row} vss {value}"]
    lines.append(f"crwwl rwwl vss {value}")
    return lines


# Strobe wires and the sense amplifier's own wiring, from the extraction of the redrawn core (commit
# 50f3a3d, the sum of every coupling capacitor on the net). The core benches take them from the
# extraction itself; the model's leaf runs place them as loads.
STROBE = (
    ("* extracted: ISO across the sense amplifier and both load blocks", "iso", "54f"),
    ("* extracted: SAE to the latch tail", "sae", "6f"),
)
SENSE_NODES = ("* extracted: wiring on each node inside the sense amplifier",
               {"gp": "2.4f", "gn": "2.5f", "dp": "4.1f", "dn": "4.2f", "tail": "2.8f", "outp": "6.5f", "outn": "6.6f",
                "sp": "1.8f", "sn": "1.8f", "spb": "1.5f", "snb": "1.5f", "q": "3.2f", "qb": "3.2f"})

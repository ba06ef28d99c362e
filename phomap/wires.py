"""Wire load estimates"""

# Estimates at 0.16 fF/um for metal1 and metal2 with neighbours on both sides. They stand at the
# macro level and in the core benches' fixture, never inside a drawn level, because LVS refuses
# ideal capacitors.
WORDLINE = ("* 48 um of metal1 across 17 cells", "8f")
BITLINE = (
    ("* 55 um of metal2 down the column to the sense amplifier", (("rbl", "9f"), ("wbl", "9f"))),
    ("* the dummy inputs' run, mirroring REFBL's across 16 sense-amplifier pitches (80 um of metal3)",
     (("rbl", "13f"),)),
)
REFBL = (
    ("* 55 um of metal2 down the replica column", "9f"),
    ("* 80 um of metal3 across 16 sense-amplifier pitches", "13f"),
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


def wordlines(rows):
    """Return the row wires of every read and write wordline and of RWWL."""
    comment, value = WORDLINE
    lines = [comment]
    for row in range(rows):
        lines += [f"crwl{row} rwl{row} vss {value}", f"cwwl{row} wwl{row} vss {value}"]
    lines.append(f"crwwl rwwl vss {value}")
    return lines

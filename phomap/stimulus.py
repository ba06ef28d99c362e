"""Macro stimulus"""

from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
WORD_MASK = (1 << COLUMNS) - 1

PERIOD_NS = 100.0
FIRST_EDGE_NS = 20.0
HOLD_NS = 1.5
SAMPLE_NS = 95.0
INPUT_EDGE_NS = 0.2
RIPPLE_PERIOD_NS = 50.0
RIPPLE_EDGE_NS = 1.0
RIPPLE_MV = 100.0
POWER_CYCLES = 16
REFRESH_EVERY = 5

TYP_PATTERN = 0xA5C3

# core bench rows and bits
ROW = ROWS - 1
OTHER_ROW = ROW - 1
ONE, ZERO = 1, 0

# cycle numbers of the access sequence's two timed reads
READ_ONE = 4
READ_ZERO = 5

# retention writes and droops
WRITE_COLLAPSE_NS = 88.0
COMPARE_MV = 5.0


@dataclass(frozen=True)
class Cycle:
    """One clock cycle: a read in the high half, a write in the low half."""

    read: int | None = None
    write: int | None = None
    data: int | None = None
    write_back: bool = False
    strobe: bool = False

    def __post_init__(self):
        for row in (self.read, self.write):
            if row is not None and not 0 <= row < ROWS:
                raise ValueError(f"row {row} outside 0..{ROWS - 1}")
        if self.data is not None and not 0 <= self.data <= WORD_MASK:
            raise ValueError(f"data word {self.data:#x} wider than {COLUMNS} bits")
        if self.write_back and self.write is None:
            raise ValueError("write-back set in a cycle with no write")
        # RE high with no row selected: the strobe fires and no cell reads
        if self.strobe and self.read is not None:
            raise ValueError("a strobe-only cycle selects no row")


@dataclass(frozen=True)
class Read:
    cycle: int
    row: int
    word: int


def rotate(word, shift):
    shift %= COLUMNS
    return ((word << shift) | (word >> (COLUMNS - shift))) & WORD_MASK


def invert(word):
    return ~word & WORD_MASK


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


# Sequences

def typ_sequence():
    """Return the typ cycles and the range of cycles that the power window spans."""
    pattern = [rotate(TYP_PATTERN, row) for row in range(ROWS)]
    cycles = [Cycle()]

    # write the pattern
    cycles += [Cycle(write=row, data=pattern[row]) for row in range(ROWS)]

    # read it, write the inverse
    cycles += [Cycle(read=row, write=row, data=invert(pattern[row])) for row in range(ROWS)]

    # read the inverse, write all ones
    cycles += [Cycle(read=row, write=row, data=WORD_MASK) for row in range(ROWS)]

    # read in turn with a refresh every fifth cycle
    first = len(cycles)
    next_read = 0
    next_refresh = 0
    for slot in range(POWER_CYCLES):
        if slot % REFRESH_EVERY == REFRESH_EVERY - 1:
            cycles.append(Cycle(read=next_refresh, write=next_refresh, write_back=True))
            next_refresh = (next_refresh + 1) % ROWS
        else:
            cycles.append(Cycle(read=next_read))
            next_read = (next_read + 1) % ROWS
    return cycles, range(first, len(cycles))


def march_sequence():
    """Return a row-parallel March C- with solid data."""
    up = list(range(ROWS))
    down = up[::-1]
    zeros, ones = 0, WORD_MASK
    cycles = [Cycle()]
    cycles += [Cycle(write=row, data=zeros) for row in up]
    for order, data in ((up, ones), (up, zeros), (down, ones), (down, zeros)):
        cycles += [Cycle(read=row, write=row, data=data) for row in order]
    cycles += [Cycle(read=row) for row in up]
    return cycles


def checker_sequence():
    """Return a checkerboard and its inverse, with refreshes that D would corrupt."""
    rows = range(ROWS)
    cycles = [Cycle()]
    cycles += [Cycle(write=row, data=checkerboard(row)) for row in rows]

    # refresh with D opposite to the stored word
    cycles += [Cycle(read=row, write=row, data=invert(checkerboard(row)), write_back=True) for row in rows]

    cycles += [Cycle(read=row, write=row, data=invert(checkerboard(row))) for row in rows]
    cycles += [Cycle(read=row, write=row, data=checkerboard(row), write_back=True) for row in rows]
    cycles += [Cycle(read=row) for row in rows]
    return cycles


def access_sequence():
    """Return the access bench's cycles: write a 1 and a 0, read the 0, the 1, then the rewritten 0."""
    return [
        Cycle(),
        Cycle(write=ROW, data=ONE),
        Cycle(write=OTHER_ROW, data=ZERO),
        Cycle(read=OTHER_ROW),
        Cycle(read=ROW, write=ROW, data=ZERO),
        Cycle(read=ROW),
    ]


# Expected data

def expected_reads(cycles):
    """Return every read with the word that the macro must return."""
    memory = [None] * ROWS
    bus = 0
    latched = None
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.read is not None:
            latched = memory[cycle.read]
            if latched is None:
                raise ValueError(f"cycle {index} reads row {cycle.read} before any write")
            reads.append(Read(index, cycle.read, latched))
        if cycle.data is not None:
            bus = cycle.data
        if cycle.write is not None:
            if cycle.write_back:
                if latched is None:
                    raise ValueError(f"cycle {index} writes back before any read")
                memory[cycle.write] = latched
            else:
                memory[cycle.write] = bus
    return reads


# Timing

def rising_edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def sample_time(cycle):
    return rising_edge(cycle) + SAMPLE_NS


def stop_time(cycles):
    return rising_edge(len(cycles))


def input_names():
    names = ["clk", "re", "wb"]
    names += [f"rsel{row}" for row in range(ROWS)]
    names += [f"wsel{row}" for row in range(ROWS)]
    names += [f"d{bit}" for bit in range(COLUMNS)]
    return names


def _levels(cycles):
    """Return the read-side and write-side input levels of each cycle."""
    bus = 0
    read_side, write_side = [], []
    for cycle in cycles:
        if cycle.data is not None:
            bus = cycle.data
        levels = {"re": int(cycle.read is not None or cycle.strobe)}
        levels.update({f"rsel{row}": int(cycle.read == row) for row in range(ROWS)})
        read_side.append(levels)
        levels = {"wb": int(cycle.write_back)}
        levels.update({f"wsel{row}": int(cycle.write == row) for row in range(ROWS)})
        levels.update({f"d{bit}": (bus >> bit) & 1 for bit in range(COLUMNS)})
        write_side.append(levels)
    return read_side, write_side


def _ramps(initial, events, off, on, edge):
    """Return PWL points for a two-level signal with edges centred on the event times."""
    level = initial
    points = [(0.0, on if level else off)]
    for time, new in events:
        if new == level:
            continue
        points.append((time - edge / 2, on if level else off))
        points.append((time + edge / 2, on if new else off))
        level = new
    return points


def input_waves(cycles, vdd):
    """Return the PWL points (ns, V) of every macro input."""
    read_side, write_side = _levels(cycles)
    waves = {}

    # clock
    clock_events = []
    for index in range(len(cycles)):
        clock_events.append((rising_edge(index), 1))
        clock_events.append((rising_edge(index) + PERIOD_NS / 2, 0))
    waves["clk"] = _ramps(0, clock_events, 0.0, vdd, INPUT_EDGE_NS)

    # read selects after the falling edge
    for name in read_side[0]:
        events = [(rising_edge(index - 1) + PERIOD_NS / 2 + HOLD_NS, read_side[index][name])
                  for index in range(1, len(cycles))]
        waves[name] = _ramps(read_side[0][name], events, 0.0, vdd, INPUT_EDGE_NS)

    # write selects and data after the rising edge
    for name in write_side[0]:
        events = [(rising_edge(index) + HOLD_NS, write_side[index][name]) for index in range(len(cycles))]
        waves[name] = _ramps(0, events, 0.0, vdd, INPUT_EDGE_NS)
    return waves


def ripple_waves(vdd, collapse_ns, stop_ns, shift=None):
    """Return the PWL points of the VDD and VSS rails, collapsing collapse_ns after each rising edge.

    shift, as (time_ns, extra_ns), moves the collapse edges extra_ns later from time_ns on.
    """
    half = RIPPLE_PERIOD_NS / 2
    swing = RIPPLE_MV / 2000.0

    def edges(phase, start, stop):
        time = (FIRST_EDGE_NS + phase) % RIPPLE_PERIOD_NS - RIPPLE_PERIOD_NS
        collapsed = True
        found = []
        while time - RIPPLE_EDGE_NS / 2 < stop:
            if time - RIPPLE_EDGE_NS / 2 > start:
                found.append((time, int(collapsed)))
            time += half
            collapsed = not collapsed
        return found

    # collect edges whose ramps lie inside the run
    if shift is None:
        events = edges(collapse_ns, 0.0, stop_ns)
    else:
        moment, extra = shift
        events = edges(collapse_ns, 0.0, moment) + edges(collapse_ns + extra, moment, stop_ns)
    if not events:
        raise ValueError("run too short for one ripple edge")
    initial = 1 - events[0][1]

    supply = _ramps(initial, events, vdd + swing, vdd - swing, RIPPLE_EDGE_NS)
    ground = _ramps(initial, events, -swing, swing, RIPPLE_EDGE_NS)
    return supply, ground


def rail_sources(vdd, collapse_ns, stop_ns, shift=None):
    """Return the VDD and VSS sources: steady without collapse_ns, else the ripple of ripple_waves."""
    if collapse_ns is None:
        return [f"vsupply vdd 0 {vdd}", "vground vss 0 0"]
    supply, ground = ripple_waves(vdd, collapse_ns, stop_ns, shift)
    return [f"* ripple collapsing {collapse_ns:g} ns after each rising edge",
            f"vsupply vdd 0 {pwl(supply)}", f"vground vss 0 {pwl(ground)}"]


def pwl(points):
    """Return a SPICE PWL argument for points in ns and V."""
    pairs = [f"{time:.4f}n {volts:.4f}" for time, volts in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    return "PWL(\n" + "\n".join(lines) + ")"

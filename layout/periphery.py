"""Periphery layout"""

import argparse
import dataclasses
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


# Wordline drivers

ROW_PITCH = core.CellPlan(*(core.leaf("gc3t")[name] for name in ("xwrite", "xstore", "xread"))).pitch
EDGE = 0.255            # supply strap from the top or bottom edge: li of stacked drivers 0.18 apart
NDIFF_FLOOR = 0.34      # ndiff above the bottom edge, clear of the n-well of the driver below
WELL = 0.18             # n-well past pdiff and the n-tap
STRAP_CLEAR = 0.5       # a strap level to the pad level: a contact column's li clear of the pads' li
SECTION_GAP = 0.52      # diffusion to the next section: ndiff 0.34 from its n-well, pdiff 0.18 inside that
STRAP_GAP = 0.48        # contacts of two nets on one level: their straps 0.14 apart
TAP_X = 0.385           # tap column at the far end: the n-tap's n-well reaches the edge
TAP_EDGE = 0.715        # tap column's implants, and the first section's from there
FIRST_X = 0.865         # first diffusion: difftap spacing from the taps
SUPPLY_X = (0.285, 0.715)   # VSS and VDD across the driver
IMPLANT_STEP = 0.38     # implant width and spacing
IMPLANT_ENCLOSURE = 0.125
NWELL_CLEAR = 0.34      # ndiff and the substrate tap to the n-well
NWELL_WIDTH = 0.84
NWELL_SPACE = 1.27      # n-well of one driver to that of the driver above
MIN_W = 0.42


@dataclasses.dataclass
class Roles:
    """A driver's devices by role: an optional local inverse, a NAND and an output inverter."""

    ports: list
    vdd: str
    vss: str
    output: str
    gate: str
    out_p: core.Device
    out_n: core.Device
    pulls: dict            # NAND pfets by gate
    stack: list            # NAND nfets from the output down to VSS
    inverse: tuple = None  # (pfet, nfet) of the local inverse that drives the foot of the stack


def subckt_ports(block):
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", block]:
            return [field for field in fields[2:] if "=" not in field]
    sys.exit(f"spice/{block}.spice holds no subcircuit {block}")


def roles(block):
    """Sort the leaf's devices into the driver's roles; exit on any device the arrangement does not place."""
    devices = core.leaf(block)
    ports = subckt_ports(block)
    pfets = [device for device in devices.values() if device.pfet]
    nfets = [device for device in devices.values() if not device.pfet]
    wells = {device.nets[3] for device in pfets}, {device.nets[3] for device in nfets}
    if len(wells[0]) != 1 or len(wells[1]) != 1:
        sys.exit(f"spice/{block}.spice: the driver has one n-well net and one substrate net")
    vdd, vss = wells[0].pop(), wells[1].pop()

    def inverter(net):
        up = [device for device in pfets if device.nets[0] == net and device.nets[2] == vdd]
        down = [device for device in nfets if device.nets[0] == net and device.nets[2] == vss]
        if len(up) == 1 and len(down) == 1 and up[0].nets[1] == down[0].nets[1]:
            return up[0], down[0]
        return None

    outputs = [port for port in ports if port not in (vdd, vss) and inverter(port)]
    if len(outputs) != 1:
        sys.exit(f"spice/{block}.spice: the driver needs exactly one port driven by an inverter")
    output = outputs[0]
    out_p, out_n = inverter(output)
    gate = out_p.nets[1]

    # NAND: parallel pfets onto the output inverter's gate, one series stack down to VSS
    pulls = {device.nets[1]: device for device in pfets if device.nets[0] == gate and device.nets[2] == vdd}
    stack, node = [], gate
    while node != vss:
        step = [device for device in nfets if device.nets[0] == node and device not in stack]
        if len(step) != 1:
            sys.exit(f"spice/{block}.spice: no single series nfet below {node}")
        stack.append(step[0])
        node = step[0].nets[2]
    inputs = [device.nets[1] for device in stack]
    if sorted(inputs) != sorted(pulls) or len(pulls) != len([d for d in pfets if d.nets[0] == gate]):
        sys.exit(f"spice/{block}.spice: the NAND's pfets and series nfets take different inputs")
    if inputs[0] not in ports:
        sys.exit(f"spice/{block}.spice: the top of the stack must be an input port, as SEL is")

    # local inverse, only at the foot of the stack, so that it faces the NAND's inner end
    inverse = None
    for net in inputs:
        if net in ports:
            continue
        pair = inverter(net)
        if net != inputs[-1] or inverse or not pair or pair[0].nets[1] not in ports:
            sys.exit(f"spice/{block}.spice: {net} must come from one inverter of an input port, at the foot of the stack")
        inverse = pair

    placed = {device.name for device in [out_p, out_n, *pulls.values(), *stack, *(inverse or ())]}
    extra = sorted(set(devices) - placed)
    if extra:
        sys.exit(f"spice/{block}.spice holds {', '.join(extra)}, which the driver's arrangement does not place")
    return Roles(ports, vdd, vss, output, gate, out_p, out_n, pulls, stack, inverse)


# Bands: nfets below a row of gate pads, pfets above, straps at fixed levels

def levels_for(height):
    vss, vdd = EDGE, height - EDGE
    return vss, vdd, vdd - core.LEVEL


def finger(w, count):
    width = core.snap(w / count)
    return width if abs(width * count - w) < 1e-6 and width >= MIN_W - 1e-9 else None


def pad_level(height, n_w, p_w, straps):
    """Return the gate pad level of a band with straps n-side levels under it, or None if it does not fit."""
    vss, _, top_strap = levels_for(height)
    low = max(vss + core.LEVEL * straps + STRAP_CLEAR, NDIFF_FLOOR + n_w + core.GATE_TO_PAD)
    high = min(height - WELL - p_w - core.PGATE_TO_PAD, top_strap - STRAP_CLEAR)
    return core.snap((low + high) / 2) if low <= high + 1e-9 else None


@dataclasses.dataclass
class Section:
    n: list                # nfet chains, left to right
    p: core.Chain          # the pfet chain over them, finger over finger
    pad: float
    n_levels: dict
    p_levels: dict

    def shift(self, dx):
        for chain in self.n + [self.p]:
            chain.x0 += dx

    @property
    def x0(self):
        return self.n[0].x0

    @property
    def end(self):
        return self.n[-1].end

    @property
    def seam(self):
        return self.pad + core.PGATE_TO_PAD - WELL

    def pads(self, net):
        chain = self.p
        return [(a + b) / 2 for (gate, _, _), (a, b) in zip(chain.fingers, chain.gate_x()) if gate == net]

    def regions(self, net):
        return [x for chain in self.n for name, x in zip(chain.regions, chain.region_x()) if name == net]


def flipped(chain):
    return core.Chain(chain.regions[::-1], chain.fingers[::-1])


def over(islands, gate_widths, vdd, drain):
    """Return a pfet chain of parallel fingers whose gates stand over those of the nfet islands."""
    spans = [span for island in islands for span in island.gate_x()]
    gates = [finger[0] for island in islands for finger in island.fingers]
    regions = [vdd if index % 2 == 0 else drain for index in range(len(gates) + 1)]
    fingers = [(gate, gate_widths[gate][0], gate_widths[gate][1]) for gate in gates]
    steps = tuple((index + 1, b[0] - a[1]) for index, (a, b) in enumerate(zip(spans, spans[1:])))
    chain = core.Chain(regions, fingers, spans[0][0] - core.END, wide=steps)
    if any(abs(a[0] - b[0]) > 1e-6 for a, b in zip(chain.gate_x(), spans)):
        sys.exit("the NAND's pfet and nfet fingers differ in length, so their gates cannot share a poly line")
    return chain


def inverter_section(height, pfet, nfet, vdd, vss, top_level):
    """Return an inverter of equal pfet and nfet finger counts, its output on the first n-side level."""
    for count in range(1, 13):
        p_w, n_w = finger(pfet.w, count), finger(nfet.w, count)
        pad = p_w and n_w and pad_level(height, n_w, p_w, 1)
        if pad:
            p, n = core.aligned(core.part(pfet, first="source", count=count), core.part(nfet, first="source", count=count))
            if pfet.l != nfet.l:
                sys.exit(f"{pfet.name} and {nfet.name} differ in length, so their gates cannot share a poly line")
            out = pfet.nets[0]
            return Section([n], p, pad, {vss: EDGE, out: EDGE + core.LEVEL}, {vdd: height - EDGE, out: top_level})
    sys.exit(f"{pfet.name} and {nfet.name} do not fit the row pitch of {height:.2f} um")


def colour(spans):
    """Return a strap level index for each net, nets on one level kept apart; and the number of levels."""
    used, index_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, taken in enumerate(used):
            if all(high + STRAP_GAP <= a or b + STRAP_GAP <= low for a, b in taken):
                break
        else:
            index = len(used)
            used.append([])
        used[index].append((low, high))
        index_of[net] = index
    return index_of, len(used)


def nand_section(height, roles, reverse, top_level):
    """Return the NAND: the series stack as fingered islands, its pfets over them.

    Each series device is split into equal fingers that share their contact regions, so an
    internal node may appear in several regions; those are joined by straps.
    """
    vdd, vss, out = roles.vdd, roles.vss, roles.gate
    for count in range(1, 13):
        n_widths = [finger(device.w, count) for device in roles.stack]
        p_widths = {net: (device.l, finger(device.w, count)) for net, device in roles.pulls.items()}
        if not all(n_widths) or not all(w for _, w in p_widths.values()):
            continue

        # stack top to bottom, each part starting where the last one ended
        parts, end = [], None
        for index, device in enumerate(roles.stack):
            if index == 0:
                first = "source" if count % 2 == 0 else "drain"
            else:
                first = "drain" if end == device.nets[0] else "source"
            parts.append(core.part(device, first=first, count=count))
            end = parts[-1].regions[-1]
        if reverse:
            parts = [flipped(chain) for chain in reversed(parts)]
        islands = core.place(0.0, parts)
        p = over(islands, p_widths, vdd, out)

        # straps for the nets in more than one region, and for the output's riser
        xs = {}
        for island in islands:
            for net, x in zip(island.regions, island.region_x()):
                xs.setdefault(net, []).append(x)
        spans = {net: (min(x), max(x)) for net, x in xs.items() if net != vss and (len(x) > 1 or net == out)}
        index_of, straps = colour(spans)
        pad = pad_level(height, max(n_widths), max(w for _, w in p_widths.values()), straps)
        if not pad:
            continue
        n_levels = {vss: EDGE}
        for net, x in xs.items():
            if net in index_of:
                n_levels[net] = EDGE + core.LEVEL * (index_of[net] + 1)
            elif net != vss:
                n_levels[net] = (pad - core.GATE_TO_PAD - max(n_widths) / 2,)
        return Section(islands, p, pad, n_levels, {vdd: height - EDGE, out: top_level})
    sys.exit(f"the NAND onto {out} does not fit the row pitch of {height:.2f} um")


def p_tap(canvas, wiring, net, x, low, high, level):
    """Draw an upright substrate tap from low to high and contact it at level below it."""
    canvas.rect("tap", x - 0.205, low, x + 0.205, high)
    count = int((high - low - 0.24 - core.CUT) / 0.34) + 1
    start = (low + high) / 2 - (count - 1) * 0.17
    cuts = [core.snap(start + 0.34 * index) for index in range(count)]
    for y in cuts:
        canvas.square("licon", x, y, core.CUT)
    core.region_li(canvas, x, cuts, level)
    wiring.contact(canvas, net, x, level)


def through_line(canvas, wiring, net, x, level, height):
    """Run a net across the driver in metal2, so that stacked drivers join it by abutment, with a via at level."""
    wiring.riser(canvas, net, x, level, level)
    canvas.rect("met2", x - core.RISER / 2, 0, x + core.RISER / 2, height)


def draw_driver(cell, block):
    """Draw a wordline driver on the gain cell's row pitch; return its ports.

    From the far end: the taps, the local inverse if any, the NAND and the output inverter, whose
    output leaves on metal1 at the end that faces the array. Supplies and clocks cross the driver
    in metal2, so a column of drivers shares them by abutment.
    """
    height = ROW_PITCH
    plan = roles(block)
    vdd, vss, out, gate = plan.vdd, plan.vss, plan.output, plan.gate
    vss_y, vdd_y, top_level = levels_for(height)
    sel = plan.stack[0].nets[1]

    # place the sections left to right
    sections, x = [], FIRST_X
    if plan.inverse:
        inverse = inverter_section(height, *plan.inverse, vdd, vss, top_level)
        inverse.shift(x)
        sections.append(inverse)
        inverse_riser = core.snap(inverse.end + 0.2)
        x = max(inverse.end + SECTION_GAP, inverse_riser + 0.5)
    nand = nand_section(height, plan, reverse=plan.inverse is not None, top_level=top_level)
    nand.shift(x - nand.x0)
    sections.append(nand)
    gate_riser = core.snap(nand.end + 0.34)
    output = inverter_section(height, plan.out_p, plan.out_n, vdd, vss, top_level)
    output.shift(nand.end + SECTION_GAP)
    sections.append(output)
    out_riser = core.snap(output.end + 0.1)
    right = max(output.end + WELL, out_riser + 0.17)
    print(f"{block}: gate pads at {', '.join(f'{section.pad:.3f}' for section in sections)} um, NAND fingers "
          f"{nand.n[0].fingers[0][2]:.2f} um (n) and {nand.p.fingers[0][2]:.2f} um (p), {len(output.p.fingers)} output fingers")

    wiring = core.Wiring(cell)
    board = wiring.board

    # draw the devices
    for section in sections:
        pads = {finger[0]: section.pad for finger in section.p.fingers}
        for chain in section.n:
            core.draw_chain(board, wiring, chain, section.pad - core.GATE_TO_PAD, -1, pads, section.n_levels)
        core.draw_chain(board, wiring, section.p, section.pad + core.PGATE_TO_PAD, 1, pads, section.p_levels)

    # Taps at the far end, the substrate's under the n-well's. The column's implants run psdm, nsdm,
    # psdm upwards, so that stacked drivers meet psdm on psdm at their edges, never corner to corner.
    first = sections[0]
    well = min(first.seam, first.pad - core.GATE_TO_PAD + NWELL_CLEAR)
    seam = min(first.seam - IMPLANT_STEP, well - 0.02)
    cap = height - IMPLANT_STEP - IMPLANT_ENCLOSURE
    p_tap(board, wiring, vss, TAP_X, NDIFF_FLOOR, min(seam - IMPLANT_ENCLOSURE, well - NWELL_CLEAR), vss_y)
    core.side_tap(board, wiring, vdd, TAP_X, well + WELL, cap, vdd_y)
    board.rect("psdm", 0.0, 0.0, TAP_EDGE, seam)
    board.rect("nsdm", 0.0, seam, TAP_EDGE, cap + IMPLANT_ENCLOSURE)
    board.rect("psdm", 0.0, cap + IMPLANT_ENCLOSURE, TAP_EDGE, height)
    board.rect("nwell", 0.0, well, max(first.x0 - WELL, NWELL_WIDTH), height)

    # implants and n-well, each section's seam where its pfets begin
    bounds = [TAP_EDGE] + [(a.end + b.x0) / 2 for a, b in zip(sections, sections[1:])] + [right]
    for section, low, high in zip(sections, bounds, bounds[1:]):
        board.rect("nsdm", low, 0.0, high, section.seam)
        board.rect("psdm", low, section.seam, high, height)
        board.rect("nwell", section.x0 - WELL, section.seam, section.end + WELL, height)
    for a, b in zip(sections, sections[1:]):
        board.rect("nwell", a.end, max(a.seam, b.seam), b.x0, height)

    # supplies across the far end
    through_line(board, wiring, vss, SUPPLY_X[0], vss_y, height)
    through_line(board, wiring, vdd, SUPPLY_X[1], vdd_y, height)
    ports = {vss: ("met2", SUPPLY_X[0], height / 2), vdd: ("met2", SUPPLY_X[1], height / 2)}
    metal2 = list(SUPPLY_X)

    # clocks across the driver, each at the middle of its pads
    for device in plan.stack[1:]:
        net = device.nets[1]
        if net in plan.ports:
            x = core.snap(sum(nand.pads(net)) / len(nand.pads(net)))
            through_line(board, wiring, net, x, nand.pad, height)
            ports[net] = ("met2", x, height / 2)
            metal2.append(x)

    # local inverse: its input across the driver, its output up to the foot of the stack
    if plan.inverse:
        source, inverted = plan.inverse[0].nets[1], plan.inverse[0].nets[0]
        pads = inverse.pads(source)
        x = core.snap(sum(pads) / len(pads))
        through_line(board, wiring, source, x, inverse.pad, height)
        ports[source] = ("met2", x, height / 2)
        wiring.riser(board, inverted, inverse_riser, inverse.n_levels[inverted], top_level, [nand.pad])
        metal2 += [x, inverse_riser]

    # NAND output: from its nfets up to its pfets, then down to the output inverter's pads
    stack_out = nand.regions(gate)[0]
    wiring.riser(board, gate, stack_out, nand.n_levels[gate], top_level)
    wiring.riser(board, gate, gate_riser, output.pad, top_level)
    metal2 += [stack_out, gate_riser]

    # SEL from the far end: along the pad level in metal1, or over the local inverse in metal3
    if not plan.inverse:
        wiring.reach(board, sel, 0.17, nand.pad)
        ports[sel] = ("met1", 0.1, nand.pad)
    else:
        x = core.snap(max(nand.pads(sel)) + 0.215)
        wiring.reach(board, sel, x, nand.pad)
        core.via1(board, x, nand.pad)
        core.via2(board, x, nand.pad)
        board.rect("met3", 0.0, nand.pad - core.LINE / 2, x + 0.2, nand.pad + core.LINE / 2)
        ports[sel] = ("met3", 0.2, nand.pad)
        metal2.append(x)

    # output to the end that faces the array
    low = output.n_levels[out]
    wiring.riser(board, out, out_riser, low, top_level)
    wiring.reach(board, out, right - 0.17, low)
    ports[out] = ("met1", right - 0.1, low)
    metal2.append(out_riser)
    wiring.finish()

    # checks
    metal2.sort()
    close = [(a, b) for a, b in zip(metal2, metal2[1:]) if b - a < core.RISER + 0.14 - 1e-6]
    if close:
        sys.exit(f"{block}: metal2 lines at {close} stand closer than their spacing")
    if min(well, *(section.seam for section in sections)) < NWELL_SPACE:
        sys.exit(f"{block}: its n-well stands closer than {NWELL_SPACE} um to that of the driver above")
    (x0, y0), (x1, y1) = cell.bounding_box()
    if y1 - y0 > height + 1e-6:
        sys.exit(f"{block} is {y1 - y0:.2f} um tall, more than the gain cell's row pitch of {height:.2f} um")
    return ports


@block
def draw_rwl_driver(cell):
    return draw_driver(cell, "rwl_driver")


@block
def draw_wwl_driver(cell):
    return draw_driver(cell, "wwl_driver")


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

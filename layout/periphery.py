"""Periphery layout"""

import argparse
import dataclasses
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import phomap_core as core  # noqa: E402

ROOT = core.ROOT
OUT = ROOT / "build" / "layout"

# block name -> function that draws it into a cell and returns its ports {net: (layer, x, y)}
BLOCKS = {}

# the gain cell whose column pitch the write driver and whose row pitch the wordline drivers take
CELL = core.CellPlan(*(core.leaf("gc3t")[name] for name in ("xwrite", "xstore", "xread")))


def block(function):
    """Register a drawing function under the block name that follows its draw_ prefix."""
    BLOCKS[function.__name__.removeprefix("draw_")] = function
    return function


# Write driver

EDGE = 0.195           # cell side to a chain's diffusion, n-well enclosure of pdiff with margin
NEAR, FAR = 0.25, 0.65 # region strap levels in from a row's channel edge
PAD_CLEAR = 0.47       # gate pads one metal1 level apart keep poly 0.21 apart at this finger pitch
FAR_DEPTH = 1.1        # channel edge to the tap strip when a row uses its far level, li-clear of the tap
RAIL_END = 0.33        # tap strip centre to the cell's bottom or top edge


def subckt_ports(block):
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", block]:
            return [field for field in fields[2:] if "=" not in field]
    sys.exit(f"spice/{block}.spice holds no subcircuit {block}")


@dataclasses.dataclass
class Band:
    """A row of pfets and a row of nfets facing across a channel of gate levels, between two tap strips.

    Gate levels are counted from the n row. A region level is 0 (near the channel), 1 (far), "tap" or
    "local" (li over its own contacts).
    """

    p: list
    n: list
    p_pads: dict
    n_pads: dict
    p_levels: dict
    n_levels: dict
    gates: int

    def place(self, base, n_first):
        """Set the band's levels up from the tap strip at base; the n row comes first if n_first."""
        wp = max(finger[2] for chain in self.p for finger in chain.fingers)
        wn = max(finger[2] for chain in self.n for finger in chain.fingers)
        depth_p = max(wp + core.TAP_CLEAR, FAR_DEPTH if 1 in self.p_levels.values() else 0)
        depth_n = max(wn + core.TAP_CLEAR, FAR_DEPTH if 1 in self.n_levels.values() else 0)
        pitch = self.pitch()
        span = core.GATE_TO_PAD + (self.gates - 1) * pitch + core.PGATE_TO_PAD
        if n_first:
            self.n_edge = base + depth_n
            self.p_edge = self.n_edge + span
            self.top = self.p_edge + depth_p
        else:
            self.p_edge = base + depth_p
            self.n_edge = self.p_edge + span
            self.top = self.n_edge + depth_n
        toward = 1 if n_first else -1
        self.p_away, self.n_away = toward, -toward
        self.gate_y = [self.n_edge + toward * (core.GATE_TO_PAD + index * pitch) for index in range(self.gates)]
        self.p_tap, self.n_tap = (self.top, base) if n_first else (base, self.top)
        return self.top

    def pitch(self):
        """Return the gate level pitch: a metal1 pitch where no two gate pads stand closer than poly allows."""
        for chains, pads in ((self.p, self.p_pads), (self.n, self.n_pads)):
            for chain in chains:
                places = [(pads[gate], (left + right) / 2) for (gate, _, _), (left, right) in zip(chain.fingers, chain.gate_x())]
                for (level, x), (next_level, next_x) in zip(places, places[1:]):
                    if abs(level - next_level) == 1 and next_x - x < PAD_CLEAR:
                        return core.GATE_PITCH
        for p_chain, n_chain in zip(self.p, self.n):
            for (p_gate, _, _), (n_gate, _, _) in zip(p_chain.fingers, n_chain.fingers):
                if abs(self.p_pads[p_gate] - self.n_pads[n_gate]) == 1:
                    return core.GATE_PITCH
        return core.LEVEL

    def end(self):
        return max(chain.end for chain in self.p + self.n)

    def level(self, row, index):
        edge, away = (self.p_edge, self.p_away) if row == "p" else (self.n_edge, self.n_away)
        return core.snap(edge + away * (NEAR, FAR)[index])

    def gate(self, index):
        return core.snap(self.gate_y[index])

    def draw(self, canvas, wiring):
        for row, chains, pads, levels in (("p", self.p, self.p_pads, self.p_levels), ("n", self.n, self.n_pads, self.n_levels)):
            edge, away = (self.p_edge, self.p_away) if row == "p" else (self.n_edge, self.n_away)
            tap_y = self.p_tap if row == "p" else self.n_tap
            ys = {}
            for net, index in levels.items():
                if index == "tap":
                    ys[net] = (tap_y,)
                elif index == "local":
                    ys[net] = (edge + away * NEAR,)
                else:
                    ys[net] = self.level(row, index)
            for chain in chains:
                core.draw_chain(canvas, wiring, chain, edge, away, {net: self.gate(index) for net, index in pads.items()}, ys)

    def implants(self, canvas, width):
        """Draw each row's implant from its tap strip's implant to the middle of the channel."""
        middle = (self.n_edge + self.p_edge) / 2
        for tap_y, layer in ((self.n_tap, "nsdm"), (self.p_tap, "psdm")):
            side = 1 if tap_y > middle else -1
            canvas.rect(layer, 0, middle, width, tap_y - side * RAIL_END)


def straight(p, n, what):
    """Give a p chain and an n chain the same gate places, and check that their gates stand in the same order."""
    p, n = core.aligned(p, n)
    if [finger[0] for finger in p.fingers] != [finger[0] for finger in n.fingers] or abs(p.width - n.width) > 1e-6:
        sys.exit(f"the write driver's {what} pfets and nfets no longer line up gate for gate")
    return p, n


def one_chain(x, parts, what):
    chains = core.place(x, parts)
    if len(chains) != 1:
        sys.exit(f"the write driver's {what} devices no longer share their contacts")
    return chains[0]


@block
def draw_write_driver(cell):
    d = core.leaf("write_driver")
    width = core.snap(CELL.width + 0.27)
    wiring = core.Wiring(cell)
    board = wiring.board
    placed = set()

    def take(*names):
        missing = [name for name in names if name not in d]
        if missing:
            sys.exit(f"spice/write_driver.spice has no {', '.join(missing)}, which the drawing places")
        placed.update(names)
        return [d[name] for name in names]

    # read the nets and check the wiring that the arrangement assumes
    vdd, vss = d["xwbp"].nets[2], d["xwbn"].nets[2]
    wbb, wb = d["xwbp"].nets[:2]
    clkpb, clkp = d["xckp"].nets[:2]
    muxb, q, mq = d["xmn1"].nets[:3]
    data, md = d["xmn3"].nets[1:3]
    mx = d["xmp1"].nets[0]
    latb, lat = d["xtgn"].nets[2], d["xlin"].nets[0]
    fp, fn = d["xfbp1"].nets[0], d["xfbn1"].nets[0]
    expected = {
        "xwbp": [wbb, wb, vdd, vdd], "xwbn": [wbb, wb, vss, vss], "xckp": [clkpb, clkp, vdd, vdd], "xckn": [clkpb, clkp, vss, vss],
        "xmp1": [mx, q, vdd, vdd], "xmp2": [mx, wb, vdd, vdd], "xmp3": [muxb, data, mx, vdd], "xmp4": [muxb, wbb, mx, vdd],
        "xmn1": [muxb, q, mq, vss], "xmn2": [mq, wb, vss, vss], "xmn3": [muxb, data, md, vss], "xmn4": [md, wbb, vss, vss],
        "xtgn": [muxb, clkpb, latb, vss], "xtgp": [muxb, clkp, latb, vdd], "xlip": [lat, latb, vdd, vdd], "xlin": [lat, latb, vss, vss],
        "xfbp1": [fp, lat, vdd, vdd], "xfbp2": [latb, clkpb, fp, vdd], "xfbn1": [fn, lat, vss, vss], "xfbn2": [latb, clkp, fn, vss]}
    for name, nets in expected.items():
        if name in d and d[name].nets != nets:
            sys.exit(f"spice/write_driver.spice no longer wires {name} as drawn")

    # collect the output buffer: every pair xb<k>p, xb<k>n in order, each stage driving the next
    numbers = sorted({int(match.group(1)) for match in (re.fullmatch(r"xb(\d+)[pn]", name) for name in d) if match})
    stages, source = [], lat
    for number in numbers:
        up, down = take(f"xb{number}p", f"xb{number}n")
        if up.nets != [up.nets[0], source, vdd, vdd] or down.nets != [up.nets[0], source, vss, vss]:
            sys.exit(f"xb{number}p and xb{number}n are no inverter stage driven by {source}")
        stages.append((up, down))
        source = up.nets[0]
    ports = subckt_ports("write_driver")
    if not stages or source not in ports:
        sys.exit("the write driver's output buffer does not end on a port")
    output = source

    # place the AOI22 mux, its pfets and nfets gate for gate
    xmp1, xmp2, xmp3, xmp4, xmn1, xmn2, xmn3, xmn4 = take("xmp1", "xmp2", "xmp3", "xmp4", "xmn1", "xmn2", "xmn3", "xmn4")
    mux_p = one_chain(EDGE, [core.part(xmp1), core.part(xmp2, first="source"), core.part(xmp4, first="source"), core.part(xmp3)], "mux")
    mux_n = one_chain(EDGE, [core.part(xmn1), core.part(xmn2), core.part(xmn4, first="source"), core.part(xmn3, first="source")], "mux")
    mux_p, mux_n = straight(mux_p, mux_n, "mux")
    mux = Band([mux_p], [mux_n], {q: 0, wbb: 0, wb: 1, data: 1}, {q: 0, wbb: 0, wb: 1, data: 1},
               {mx: 1, vdd: "tap", muxb: 0}, {muxb: 0, mq: "local", md: "local", vss: "tap"}, 2)

    # place the select and clock inverters, then the transmission gate, under the CLKP and WB rails
    xckp, xwbp, xtgp, xckn, xwbn, xtgn = take("xckp", "xwbp", "xtgp", "xckn", "xwbn", "xtgn")
    inverter_p, gate_p = core.place(EDGE, [core.part(xckp), core.part(xwbp, first="source"), core.part(xtgp)])
    inverter_n, gate_n = core.place(EDGE, [core.part(xckn), core.part(xwbn, first="source"), core.part(xtgn)])
    inverter_p, inverter_n = straight(inverter_p, inverter_n, "select and clock inverter")
    gate_p, gate_n = core.aligned(gate_p, gate_n)
    clock_rail, select_rail = 2, 1
    inverters = Band([inverter_p, gate_p], [inverter_n, gate_n], {clkp: clock_rail, wb: select_rail},
                     {clkp: clock_rail, wb: select_rail, clkpb: 0},
                     {clkpb: 0, vdd: "tap", wbb: 0, muxb: 0, latb: 1}, {clkpb: 0, vss: "tap", wbb: 0, muxb: 0, latb: 1}, 3)

    # place the latch inverter and its clocked feedback. The clock finger stands off the lat finger
    # so that their gate pads can share a level.
    xlip, xfbp1, xfbp2, xlin, xfbn1, xfbn2 = take("xlip", "xfbp1", "xfbp2", "xlin", "xfbn1", "xfbn2")
    latch_p = one_chain(EDGE, [core.part(xlip), core.part(xfbp1, first="source"), core.part(xfbp2, first="source")], "latch")
    latch_n = one_chain(EDGE, [core.part(xlin), core.part(xfbn1, first="source"), core.part(xfbn2, first="source")], "latch")
    latch_p.wide = latch_n.wide = ((2, core.JOG),)
    latch_p, latch_n = core.aligned(latch_p, latch_n)
    if [finger[0] for finger in latch_p.fingers[:2]] != [finger[0] for finger in latch_n.fingers[:2]]:
        sys.exit("the write driver's latch pfets and nfets no longer line up gate for gate")
    latch = Band([latch_p], [latch_n], {latb: 1, lat: 0, clkpb: 2}, {latb: 1, lat: 0, clkp: 0},
                 {lat: 0, vdd: "tap", fp: "local", latb: 0}, {lat: 0, vss: "tap", fn: "local", latb: 0}, 3)

    # place the buffer stages in one row, abutted on their supplies, the output under the gain cell's WBL
    def buffer_chains(x):
        parts_p, parts_n = [], []
        for index, (up, down) in enumerate(stages):
            count = max(core.fingers(up.w), core.fingers(down.w))
            first = "drain" if index == 0 else "source"
            parts_p.append(core.part(up, first=first, count=count))
            parts_n.append(core.part(down, first=first, count=count))
        pairs = [core.aligned(p, n) for p, n in zip(core.place(x, parts_p), core.place(x, parts_n))]
        return [p for p, _ in pairs], [n for _, n in pairs]

    buffer_p, _ = buffer_chains(EDGE)
    lat_x = latch_p.x_of(lat)
    highest = width - EDGE - (buffer_p[-1].end - EDGE)
    lowest = lat_x + core.RISER_PITCH - 0.145
    if highest < EDGE:
        sys.exit(f"the write driver's {len(stages)} buffer stages do not fit across the {width:.2f} um pitch")
    wanted = EDGE + CELL.wbl_x - buffer_p[-1].x_of(output)
    x0 = min(max(wanted, lowest, EDGE), highest)
    buffer_p, buffer_n = buffer_chains(core.snap(x0))
    levels = [1 - index % 2 for index in range(len(stages))]
    buffer_pads = {up.nets[1]: level for (up, _), level in zip(stages, levels)}
    buffer = Band(buffer_p, buffer_n, buffer_pads, buffer_pads, dict({up.nets[0]: 0 for up, _ in stages}, **{vdd: "tap"}),
                  dict({up.nets[0]: 0 for up, _ in stages}, **{vss: "tap"}), 2)

    unplaced = sorted(set(d) - placed)
    if unplaced:
        sys.exit(f"the write driver's arrangement places no {', '.join(unplaced)}")
    bands = [mux, inverters, latch, buffer]
    if max(band.end() for band in bands) > width - EDGE + 1e-6:
        sys.exit(f"the write driver does not fit the column pitch of {width:.2f} um")

    # stack the bands up from the bottom tap, the n row first in every second one
    taps = [RAIL_END]
    for index, band in enumerate(bands):
        taps.append(band.place(taps[-1], index % 2 == 0))
    supplies = [vss if index % 2 == 0 else vdd for index in range(len(taps))]
    for band in bands:
        band.draw(board, wiring)
    top = taps[-1] + RAIL_END

    # draw the tap strips and their rails across the cell; the taps stop short of the sides, inside
    # their implant (psd.5a, nsd.5a) and the well, 0.36 um from the next column's
    inset = 0.18
    for y, net in zip(taps, supplies):
        core.tap(board, inset, width - inset, y)
        board.rect("li", inset, y - 0.085, width - inset, y + 0.085)
        board.rect("met1", 0, y - core.STRAP / 2, width, y + core.STRAP / 2)
        board.rect("psdm" if net == vss else "nsdm", 0, y - RAIL_END, width, y + RAIL_END)

    # run the CLKP and WB rails across the cell in the inverters' channel
    for index in (clock_rail, select_rail):
        y = inverters.gate(index)
        board.rect("met1", 0, y - core.STRAP / 2, width, y + core.STRAP / 2)

    # list the risers as (net, x, levels); each gets a via wherever its net has a contact at a level
    risers = []
    bottom, ceiling = 0.16, top - 0.16
    buffer_drains = []
    for index, (up, _) in enumerate(stages):
        chain = next(chain for chain in buffer_p if up.nets[0] in chain.regions)
        xs = [x for net, x in zip(chain.regions, chain.region_x()) if net == up.nets[0]]
        buffer_drains.append(xs[-1] if index + 1 < len(stages) else xs[len(xs) // 2])
    input_x = min(lat_x, buffer_drains[0] - core.RISER_PITCH)
    if input_x < 0.21:
        sys.exit("the write driver's buffer leaves no room for the latch output's riser")
    q_x, data_x = mux_n.finger_x(q), mux_p.region_x()[-1] + core.RISER_PITCH
    risers += [
        (q, q_x, [bottom, mux.gate(0)]),
        (data, data_x, [bottom, mux.gate(1)]),
        (wb, inverter_p.x_of(vdd), [mux.gate(1), inverters.gate(select_rail)]),
        (wbb, inverter_p.x_of(wbb), [mux.gate(0), inverters.level("p", 0), inverters.level("n", 0)]),
        (muxb, gate_p.x_of(muxb), [mux.level("n", 0), mux.level("p", 0), inverters.level("p", 0), inverters.level("n", 0)]),
        (clkpb, inverter_p.x_of(clkpb), [inverters.level("p", 0), inverters.gate(0), inverters.level("n", 0)]),
        (clkpb, inverter_p.x_of(vdd), [inverters.gate(0), latch.gate(2)]),
        (latb, gate_p.x_of(latb), [inverters.level("p", 1), inverters.level("n", 1), latch.level("n", 0), latch.gate(1),
                                   latch.level("p", 0)]),
        (clkp, gate_p.x_of(latb) + core.RISER_PITCH, [inverters.gate(clock_rail), latch.gate(0)]),
        (lat, input_x, [latch.level("n", 0), latch.gate(0), latch.level("p", 0), buffer.gate(levels[0])]),
    ]
    for index, (x, (up, _)) in enumerate(zip(buffer_drains, stages)):
        ys = [buffer.level("p", 0), buffer.level("n", 0)]
        ys.append(buffer.gate(levels[index + 1]) if index + 1 < len(stages) else ceiling)
        risers.append((up.nets[0], x, ys))

    # join the supply rails: VSS in metal2 and VDD in metal3 up the right side
    vss_x = core.snap(width - 0.21)
    vdd_x = core.snap(vss_x - core.RISER_PITCH)
    vss_taps = [y for y, net in zip(taps, supplies) if net == vss]
    vdd_taps = [y for y, net in zip(taps, supplies) if net == vdd]
    for y in vss_taps:
        wiring.contact(board, vss, vss_x, y)
    risers.append((vss, vss_x, vss_taps))
    for y in vdd_taps:
        core.via1(board, vdd_x, y)
        core.via2(board, vdd_x, y)
    board.rect("met3", vdd_x - core.LINE / 2, vdd_taps[0] - 0.2, vdd_x + core.LINE / 2, vdd_taps[-1] + 0.2)
    stacks = [(vdd, vdd_x, [y, y]) for y in vdd_taps]

    # check that risers of different nets keep a metal2 space apart
    def reach(levels):
        return min(levels) - 0.16, max(levels) + 0.16
    for index, (net, x, ys) in enumerate(risers + stacks):
        for other, x_other, ys_other in (risers + stacks)[index + 1:]:
            (low, high), (low_other, high_other) = reach(ys), reach(ys_other)
            if net != other and abs(x - x_other) < core.RISER + 0.14 - 1e-6 and low < high_other + 0.14 and low_other < high + 0.14:
                sys.exit(f"the write driver's {net} and {other} risers run into each other at x = {x:.3f} and {x_other:.3f}")
    for net, x, ys in risers:
        wiring.riser(board, net, x, min(ys), max(ys), ys)
    wiring.finish()

    # draw the wells around the pfets on each side of every VDD tap, and the implants
    for y in vdd_taps:
        index = taps.index(y)
        low = bands[index - 1].p_edge - 0.18 if index > 0 else y - 0.385
        high = bands[index].p_edge + 0.18 if index < len(bands) else y + 0.385
        board.rect("nwell", 0, low, width, high)
    for band in bands:
        band.implants(board, width)

    # label D and Q at the bottom, WBL at the top and the rails at the middle
    middle = width / 2
    labels = {vss: ("met1", middle, taps[0]), vdd: ("met1", middle, vdd_taps[0]), q: ("met2", q_x, 0.1),
              data: ("met2", data_x, 0.1), wb: ("met1", middle, inverters.gate(select_rail)),
              clkp: ("met1", middle, inverters.gate(clock_rail)), output: ("met2", buffer_drains[-1], top - 0.1)}
    if sorted(labels) != sorted(ports):
        sys.exit(f"the write driver's labels {sorted(labels)} do not match its ports {sorted(ports)}")
    return labels


# Wordline drivers

ROW_PITCH = CELL.pitch
SUPPLY_EDGE = 0.255     # supply strap from the top or bottom edge: li of stacked drivers 0.18 apart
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
    vss, vdd = SUPPLY_EDGE, height - SUPPLY_EDGE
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
            return Section([n], p, pad, {vss: SUPPLY_EDGE, out: SUPPLY_EDGE + core.LEVEL}, {vdd: height - SUPPLY_EDGE, out: top_level})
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
        n_levels = {vss: SUPPLY_EDGE}
        for net, x in xs.items():
            if net in index_of:
                n_levels[net] = SUPPLY_EDGE + core.LEVEL * (index_of[net] + 1)
            elif net != vss:
                n_levels[net] = (pad - core.GATE_TO_PAD - max(n_widths) / 2,)
        return Section(islands, p, pad, n_levels, {vdd: height - SUPPLY_EDGE, out: top_level})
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


# copies of each leaf in the macro
COPIES = {"rwl_driver": 16, "wwl_driver": 17, "write_driver": 16, "timing": 1}
SIDE_BY_SIDE = OUT / "periphery.gds"
AREAS = OUT / "periphery_area.csv"


def build(names):
    if core.gdstk is None:
        sys.exit("gdstk is missing: python3 -m pip install -r requirements.txt")
    OUT.mkdir(parents=True, exist_ok=True)
    drawn = []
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
        drawn.append((name, cell, (x1 - x0) * (y1 - y0)))

    # area a bit of each leaf, over its copies in the macro
    with open(AREAS, "w") as handle:
        handle.write("# written by layout/periphery.py from the drawn periphery leaves\n")
        handle.write("leaf,copies,drawn_um2,per_bit_um2\n")
        for name, _, area in drawn:
            per_bit = COPIES[name] * area / core.ROWS ** 2
            handle.write(f"{name},{COPIES[name]},{area:.1f},{per_bit:.2f}\n")
            print(f"{name}: {COPIES[name]} copies, {per_bit:.2f} um2 a bit")

    # every drawn leaf side by side, for the picture
    library = core.gdstk.Library("phomap", unit=1e-6, precision=1e-9)
    top = library.new_cell("periphery")
    x = 0.0
    for _, cell, _ in drawn:
        library.add(cell)
        (x0, y0), (x1, _) = cell.bounding_box()
        top.add(core.gdstk.Reference(cell, (x - x0, -y0)))
        x += x1 - x0 + 2.0
    library.write_gds(SIDE_BY_SIDE)


def picture(path):
    """Render the drawn leaves side by side to a PNG with KLayout."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(SIDE_BY_SIDE))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = 1200
    view.save_image(str(path), width, round(width * box.height() / box.width()))
    print(f"wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help="blocks to draw (default: every one)")
    parser.add_argument("--png", help="render the drawn leaves side by side to this PNG instead of drawing them")
    args = parser.parse_args()
    if args.png:
        picture(args.png)
        sys.exit(0)
    unknown = [name for name in args.blocks if name not in BLOCKS]
    if unknown:
        sys.exit(f"no drawing for {', '.join(unknown)}; drawn blocks: {', '.join(BLOCKS) or 'none'}")
    build(args.blocks or list(BLOCKS))

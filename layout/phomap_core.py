"""Core layout"""

import argparse
import dataclasses
import math
import pathlib
import sys

# The picture is taken under KLayout's own Python, which has no gdstk and only reads the GDS.
try:
    import gdstk
except ImportError:
    gdstk = None

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "phomap_core.gds"
ROWS = 16
LOADS = 15

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Rules in um, with a little margin where two rules meet
CUT = 0.17             # licon and mcon
VIA = 0.15
VIA2 = 0.2
END = 0.285            # end contact region: 0.06 + licon + 0.055 to the gate
INNER = 0.28           # contact region between two gates
POLY_END = 0.13
GATE_TO_PAD = 0.40     # diffusion top to the first gate contact level
GATE_PITCH = 0.56      # gate contact levels, poly bars 0.21 apart
NET_PITCH = 0.40       # source and drain levels
STRAP = 0.26           # metal1 strap, holds mcon and via
PAD = 0.32             # metal1 landing pad
TRUNK = 0.28           # metal2 trunk
TRUNK_PITCH = 0.42
LINE = 0.4             # metal3 bus line
LINE_PITCH = 0.8
BITLINE_RISE = 0.4     # slot top to the bitline line
COLUMN_RISE = 1.0      # bitline line to the columns' bottom tap
WMAX = 1.0             # widest finger, but for the input devices
ROW_GAP = 0.4
WELL_GAP = 0.8         # rows on either side of an nwell edge
WELL_INSET = 0.65      # slot edge to nwell, so neighbouring slots' wells stay 1.3 apart
DEVICE_INSET = 1.0
GROUP_GAP = 0.45
COLUMN_GAP = 2.65      # keeps the RBL and REFBL column trunks 2.9 um apart


def snap(value):
    return round(value * 200) / 200


# Leaf sizes

@dataclasses.dataclass
class Device:
    name: str
    nets: list
    model: str
    w: float
    l: float

    @property
    def pfet(self):
        return "pfet" in self.model


def leaf(block):
    """Return {instance: Device} of the kit devices in spice/BLOCK.spice."""
    devices = {}
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        fields = line.split()
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if not fields or not fields[0].lower().startswith("x") or not models:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        devices[fields[0].lower()] = Device(fields[0].lower(), fields[1:5], models[0], float(values["w"]), float(values["l"]))
    if not devices:
        sys.exit(f"spice/{block}.spice holds no kit devices")
    return devices


def fingers(w, least=1):
    """Return the finger count for a width: fingers of WMAX or less, each on the 5 nm grid."""
    count = max(least, math.ceil(w / WMAX - 1e-9))
    while abs(snap(w / count) * count - w) > 1e-6:
        count += 1
    return count


# Drawing

class Canvas:
    """Rectangles into a gdstk cell, through an optional mirror about x = 0 and a shift."""

    def __init__(self, cell, dx=0.0, dy=0.0, mirror=False):
        self.cell, self.dx, self.dy, self.mirror = cell, dx, dy, mirror

    def x(self, x):
        return self.dx + (-x if self.mirror else x)

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((snap(self.x(x0)), snap(self.x(x1))))
        ya, yb = sorted((snap(self.dy + y0), snap(self.dy + y1)))
        if xb - xa > 1e-6 and yb - ya > 1e-6:
            number, kind = LAYERS[layer]
            self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(self.dy + y)), layer=number, texttype=kind))


def via2(canvas, x, y):
    canvas.square("via2", x, y, VIA2)
    canvas.rect("met2", x - TRUNK / 2, y - VIA2 / 2 - 0.085, x + TRUNK / 2, y + VIA2 / 2 + 0.085)


def cut_column(height):
    """Return licon centres up a contact region of that height, from its bottom."""
    count = max(1, int((height - 0.12 - CUT) / 0.34 + 1e-9) + 1)
    first = height / 2 - (count - 1) * 0.17
    return [first + 0.34 * index for index in range(count)]


# Device groups: one diffusion, contact regions between gate fingers

@dataclasses.dataclass
class Group:
    regions: list          # net of each contact region, left to right
    gates: list            # net of each finger
    w: float               # finger width
    l: float
    pfet: bool
    x0: float = 0.0

    @property
    def width(self):
        return 2 * END + len(self.gates) * self.l + (len(self.gates) - 1) * INNER

    def reversed(self):
        return dataclasses.replace(self, regions=self.regions[::-1], gates=self.gates[::-1])

    def region_x(self):
        """Return the centre of each contact region."""
        return [self.x0 + 0.145] + [right + 0.14 for _, right in self.gate_x()]

    def gate_x(self):
        """Return (left, right) of each finger."""
        spans, x = [], self.x0 + END
        for _ in self.gates:
            spans.append((x, x + self.l))
            x += self.l + INNER
        return spans


def device_group(device, nets, count=None, reverse=False):
    """Return a device as fingers sharing contact regions, drain first."""
    drain, gate, source = (nets.get(net, net) for net in device.nets[:3])
    count = count or fingers(device.w)
    regions = [drain if index % 2 == 0 else source for index in range(count + 1)]
    group = Group(regions, [gate] * count, snap(device.w / count), device.l, device.pfet)
    return group.reversed() if reverse else group


def abba(first, second, nets):
    """Return two matched devices as fingers A B B A around a shared source."""
    if (first.w, first.l, first.nets[2]) != (second.w, second.l, second.nets[2]):
        sys.exit(f"{first.name} and {second.name} must match for the common centroid")
    a, b = (nets.get(net, net) for net in (first.nets[0], second.nets[0]))
    source = nets.get(first.nets[2], first.nets[2])
    ga, gb = (nets.get(net, net) for net in (first.nets[1], second.nets[1]))
    return Group([a, source, b, source, a], [ga, gb, gb, ga], snap(first.w / 2), first.l, first.pfet)


@dataclasses.dataclass
class Row:
    kind: str              # "n", "p", "ptap" or "ntap"
    groups: list = dataclasses.field(default_factory=list)

    @property
    def well(self):
        return self.kind in ("p", "ntap")


def pair(left, right, nets):
    """Return a row of devices mirrored about the slot axis, the first of each list nearest it."""
    row = Row("p" if left[0].pfet else "n")
    x = GROUP_GAP / 2
    for device in right:
        group = device_group(device, nets)
        group.x0 = x
        row.groups.append(group)
        x += group.width + GROUP_GAP
    x = -GROUP_GAP / 2
    for device in left:
        group = device_group(device, nets, reverse=True)
        group.x0 = x - group.width
        row.groups.append(group)
        x -= group.width + GROUP_GAP
    return row


def centred(group):
    group.x0 = -group.width / 2
    return Row("p" if group.pfet else "n", [group])


class Slot:
    """Rows of devices over metal2 trunks at fixed places, one net a trunk (vdd and vss two)."""

    def __init__(self, canvas, trunks, pitch):
        self.canvas, self.trunks, self.pitch = canvas, trunks, pitch
        self.vias = {net: [] for net in trunks}
        self.top = 0.0

    def trunk_x(self, net, near):
        if net not in self.trunks:
            sys.exit(f"no trunk for net {net}")
        return min(self.trunks[net], key=lambda x: abs(x - near))

    def build(self, rows):
        placed, y = [], 0.0
        for index, row in enumerate(rows):
            levels = self.plan(row)
            bottom, top = levels["extent"]
            gap = 0.0 if index == 0 else WELL_GAP if rows[index - 1].well != row.well else ROW_GAP
            base = y + gap - bottom
            placed.append((row, levels, base, base + bottom, gap))
            y = base + top
        self.top = y
        for index, (row, levels, base, low, gap) in enumerate(placed):
            below = low - (gap / 2 if index else ROW_GAP / 2)
            above = placed[index + 1][3] - placed[index + 1][4] / 2 if index + 1 < len(placed) else self.top + ROW_GAP / 2
            self.draw(row, levels, base)
            self.wells(row, below, above)
        self.draw_trunks()

    def plan(self, row):
        """Give every net of the row a strap level: sources and drains downwards, gates upwards."""
        if row.kind in ("ptap", "ntap"):
            return {"regions": {}, "gates": {}, "extent": (-0.33, 0.33)}
        wmin = min(group.w for group in row.groups)
        wmax = max(group.w for group in row.groups)
        points = {}
        for group in row.groups:
            for net, x in zip(group.regions, group.region_x()):
                points.setdefault(("region", net), []).append(x)
        spans = {}
        for group in row.groups:
            for net, (left, right) in zip(group.gates, group.gate_x()):
                points.setdefault(("gate", net), []).append((left + right) / 2)
                spans.setdefault(net, []).append((left, right))

        def strap_span(key, margin):
            xs = points[key] + [self.trunk_x(key[1], sum(points[key]) / len(points[key]))]
            return min(xs) - margin, max(xs) + margin

        def overlaps(a, b, gap):
            return a[0] < b[1] + gap and b[0] < a[1] + gap

        # pack region nets onto levels whose straps do not overlap
        region_levels, taken = {}, []
        for key in [key for key in points if key[0] == "region"]:
            span = strap_span(key, 0.2)
            level = 0
            while any(other_level == level and overlaps(span, other, 0.14) for other_level, other in taken):
                level += 1
            taken.append((level, span))
            region_levels[key[1]] = level

        # narrow gate spans first; a poly bar never crosses a finger that rises past it
        gate_levels, taken = {}, []
        width = lambda net: max(r for _, r in spans[net]) - min(l for l, _ in spans[net])
        for key in sorted((key for key in points if key[0] == "gate"), key=lambda key: width(key[1])):
            span = strap_span(key, max(0.2, max(r - l for l, r in spans[key[1]]) / 2 + 0.06))
            bar = (min(l for l, _ in spans[key[1]]) - 0.06, max(r for _, r in spans[key[1]]) + 0.06)
            fingers_here = points[key]
            level = 0
            while True:
                clash = any(other_level == level and overlaps(span, other, 0.21) for other_level, other, _, _ in taken)
                crossed = any(other_level < level and any(other_bar[0] - 0.3 < x < other_bar[1] + 0.3 for x in fingers_here)
                              for other_level, _, other_bar, _ in taken)
                crossing = any(other_level > level and any(bar[0] - 0.3 < x < bar[1] + 0.3 for x in other_fingers)
                               for other_level, _, _, other_fingers in taken)
                if not (clash or crossed or crossing):
                    break
                level += 1
            taken.append((level, span, bar, fingers_here))
            gate_levels[key[1]] = level

        lowest = wmin / 2 - NET_PITCH * max(region_levels.values(), default=0)
        highest = wmax + GATE_TO_PAD + GATE_PITCH * max(gate_levels.values(), default=0)
        extent = (min(-POLY_END, lowest - STRAP / 2), highest + 0.175)
        return {"regions": region_levels, "gates": gate_levels, "wmin": wmin, "wmax": wmax, "extent": extent}

    def draw(self, row, levels, base):
        canvas = self.canvas
        if row.kind in ("ptap", "ntap"):
            net = "vss" if row.kind == "ptap" else "vdd"
            left, right = -self.pitch / 2 + DEVICE_INSET, self.pitch / 2 - DEVICE_INSET
            tap(canvas, left, right, base)
            xs = self.trunks[net]
            canvas.rect("met1", min(xs + [left]) - 0.2, base - STRAP / 2, max(xs + [right]) + 0.2, base + STRAP / 2)
            self.vias[net] += [(x, base) for x in xs]
            return
        wmin, wmax = levels["wmin"], levels["wmax"]
        region_y = {net: base + wmin / 2 - NET_PITCH * level for net, level in levels["regions"].items()}
        gate_y = {net: base + wmax + GATE_TO_PAD + GATE_PITCH * level for net, level in levels["gates"].items()}
        straps = {}
        for group in row.groups:
            draw_group(canvas, group, base, region_y, gate_y, straps)
        licons = [(left + right) / 2 for group in row.groups for left, right in group.gate_x()]
        if gate_y:
            canvas.rect("npc", min(licons) - 0.185, min(gate_y.values()) - 0.185,
                        max(licons) + 0.185, max(gate_y.values()) + 0.185)
        for (_, net), (xs, y) in straps.items():
            trunk = self.trunk_x(net, sum(xs) / len(xs))
            canvas.rect("met1", min(xs + [trunk]) - 0.16, y - STRAP / 2, max(xs + [trunk]) + 0.16, y + STRAP / 2)
            self.vias[net].append((trunk, y))

    def wells(self, row, low, high):
        if row.well:
            self.canvas.rect("nwell", -self.pitch / 2 + WELL_INSET, low, self.pitch / 2 - WELL_INSET, high)
        implant = "psdm" if row.kind in ("p", "ptap") else "nsdm"
        self.canvas.rect(implant, -self.pitch / 2 + 0.2, low, self.pitch / 2 - 0.2, high)

    def draw_trunks(self):
        for net, points in self.vias.items():
            for x in self.trunks[net]:
                ys = [y for px, y in points if abs(px - x) < 1e-6]
                for y in ys:
                    self.canvas.square("via", x, y, VIA)
                if ys:
                    self.canvas.rect("met2", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)

    def reach(self, net, x, y, land=via2):
        """Extend a trunk up or down to y, and land it there with the given via."""
        ys = [py for px, py in self.vias[net] if abs(px - x) < 1e-6] or [y]
        end = VIA2 / 2 + 0.085
        self.canvas.rect("met2", x - TRUNK / 2, min(ys + [y - end]), x + TRUNK / 2, max(ys + [y + end]))
        if land:
            land(self.canvas, x, y)


def tap(canvas, left, right, y):
    """Draw a tap strip with contacts and a metal1 strap over them; the implant is the caller's."""
    canvas.rect("tap", left, y - 0.205, right, y + 0.205)
    count = int((right - left - 0.24 - CUT) / 0.5) + 1
    start = (left + right) / 2 - (count - 1) * 0.25
    xs = [start + 0.5 * index for index in range(count)]
    for x in xs:
        canvas.square("licon", x, y, CUT)
        canvas.square("mcon", x, y, CUT)
    canvas.rect("li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
    canvas.rect("met1", xs[0] - 0.145, y - STRAP / 2, xs[-1] + 0.145, y + STRAP / 2)


def draw_group(canvas, group, base, region_y, gate_y, straps):
    """Draw one diffusion with its fingers, contacts and the li up or down to each net's level."""
    top = base + group.w
    canvas.rect("diff", group.x0, base, group.x0 + group.width, top)
    cuts = [base + y for y in cut_column(group.w)]
    for net, x in zip(group.regions, group.region_x()):
        for y in cuts:
            canvas.square("licon", x, y, CUT)
        level = region_y[net]
        canvas.rect("li", x - CUT / 2, min(cuts[0] - 0.165, level - 0.1), x + CUT / 2, max(cuts[-1] + 0.165, level + 0.1))
        canvas.square("mcon", x, level, CUT)
        straps.setdefault(("region", net), ([], level))[0].append(x)
    bars = {}
    for net, (left, right) in zip(group.gates, group.gate_x()):
        level = gate_y[net]
        centre = (left + right) / 2
        canvas.rect("poly", left, base - POLY_END, right, level)
        canvas.square("licon", centre, level, CUT)
        canvas.square("mcon", centre, level, CUT)
        bars.setdefault(net, []).append((min(left, centre - 0.135), max(right, centre + 0.135), centre))
        straps.setdefault(("gate", net), ([], level))[0].append(centre)
    for net, pieces in bars.items():
        level = gate_y[net]
        canvas.rect("poly", min(p[0] for p in pieces), level - 0.165, max(p[1] for p in pieces), level + 0.165)
        canvas.rect("li", min(p[2] for p in pieces) - 0.085, level - 0.175, max(p[2] for p in pieces) + 0.085, level + 0.175)


# Gain cells

@dataclasses.dataclass
class CellPlan:
    """Places in one gain cell, x outwards from the bitline side, y up from the read diffusion."""

    write: Device
    store: Device
    read: Device

    def __post_init__(self):
        wr, lr, ws, ls = self.read.w, self.read.l, self.store.w, self.store.l
        ww, lw = self.write.w, self.write.l
        self.read_gate = (END, END + lr)
        self.store_gate = (END + lr + 0.42, END + lr + 0.42 + ls)
        gs0, gs1 = self.store_gate
        self.width = gs1 + END
        self.jog = gs0 - 0.25 if ws > wr else self.read_gate[1] + 0.25
        # write diffusion clears the storage gate's contact by licon.14 and its poly by poly.2
        self.write_y = ws + 0.405 + 0.19
        self.write_gate = (gs0 + 0.27 + 0.21, gs0 + 0.27 + 0.21 + lw)
        self.write_left = self.write_gate[0] - END
        self.rbl_x = 0.145
        self.vss_x = gs1 + 0.14
        self.wbl_x = self.write_gate[1] + 0.14
        self.wwl_x = sum(self.write_gate) / 2
        self.rwl_x = sum(self.read_gate) / 2
        self.sn_x = gs0 + 0.135
        self.sn_write_x = self.write_gate[0] - 0.14
        self.rwl_y = -0.32
        self.wwl_y = self.write_y + ww + 0.32
        # RWWL pad and the dummy's SN strap: between the ground pad and the WBL pad
        self.rwwl_y = snap((max(wr, ws) / 2 + self.write_y + ww / 2) / 2)
        self.pitch = math.ceil((self.wwl_y + 0.13 + 0.14 - (self.rwl_y - 0.13)) * 100) / 100
        self.bottom_tap = -0.485 - 0.3 - 0.205
        self.top_tap = self.write_y + ww + 0.485 + 0.3 + 0.205


def draw_cell(canvas, plan, replica, dummy):
    """Draw one gain cell; a dummy ties every terminal to VSS through metal1."""
    wr, ws, ww = plan.read.w, plan.store.w, plan.write.w
    gr0, gr1 = plan.read_gate
    gs0, gs1 = plan.store_gate
    gw0, gw1 = plan.write_gate
    yb = plan.write_y

    # read stack: read switch, then the low-Vt storage gate
    canvas.rect("diff", 0, 0, plan.jog, wr)
    canvas.rect("diff", plan.jog, 0, plan.width, ws)
    canvas.rect("poly", gr0, -POLY_END, gr1, wr + POLY_END)
    canvas.rect("poly", gs0, -POLY_END, gs1, ws + POLY_END)
    canvas.rect("lvtn", gs0 - 0.18, -0.18, gs1 + 0.18, ws + 0.18)

    # write nfet
    canvas.rect("diff", plan.write_left, yb, gw1 + END, yb + ww)
    canvas.rect("poly", gw0, yb - POLY_END, gw1, yb + ww + POLY_END)

    # diffusion contacts
    for x, height, y0 in ((plan.rbl_x, wr, 0), (plan.vss_x, ws, 0), (plan.sn_write_x, ww, yb), (plan.wbl_x, ww, yb)):
        ys = [y0 + y for y in cut_column(height)]
        for y in ys:
            canvas.square("licon", x, y, CUT)
        if x != plan.sn_write_x:
            canvas.rect("li", x - CUT / 2, ys[0] - 0.165, x + CUT / 2, ys[-1] + 0.165)
            canvas.square("mcon", x, y0 + height / 2, CUT)
            canvas.square("met1", x, y0 + height / 2, PAD)
    sn_top = yb + cut_column(ww)[-1] + 0.085

    # gate contacts: RWL below, SN above the storage gate, WWL above the write nfet
    for x, y, width in ((plan.rwl_x, plan.rwl_y, max(0.27, gr1 - gr0)), (plan.sn_x, ws + 0.32, 0.27),
                        (plan.wwl_x, plan.wwl_y, max(0.27, gw1 - gw0))):
        canvas.square("licon", x, y, CUT)
        canvas.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        canvas.rect("poly", x - width / 2, y - 0.165, x + width / 2, y + 0.165)
    canvas.rect("poly", plan.sn_x - 0.135, ws, plan.sn_x + 0.135, ws + 0.32)
    canvas.rect("poly", gr0, plan.rwl_y, gr1, 0)
    canvas.rect("poly", gw0, yb + ww, gw1, plan.wwl_y)
    canvas.rect("li", plan.sn_x - 0.085, ws + 0.155, plan.sn_write_x + 0.085, sn_top + 0.08)
    canvas.rect("li", plan.rwl_x - 0.085, plan.rwl_y - 0.175, plan.rwl_x + 0.085, plan.rwl_y + 0.175)
    canvas.square("mcon", plan.rwl_x, plan.rwl_y, CUT)
    if replica:
        # the replica's write gate goes down to RWWL, under the WWL track that passes over it
        canvas.rect("li", plan.wwl_x - 0.085, plan.rwwl_y - 0.175, plan.wwl_x + 0.085, plan.wwl_y + 0.175)
        canvas.square("mcon", plan.wwl_x, plan.rwwl_y, CUT)
        canvas.square("met1", plan.wwl_x, plan.rwwl_y, PAD)
    else:
        canvas.rect("li", plan.wwl_x - 0.085, plan.wwl_y - 0.175, plan.wwl_x + 0.085, plan.wwl_y + 0.175)
        canvas.square("mcon", plan.wwl_x, plan.wwl_y, CUT)

    # bitline and ground vias
    canvas.square("via", plan.vss_x, ws / 2, VIA)
    if not dummy:
        canvas.square("via", plan.rbl_x, wr / 2, VIA)
        canvas.rect("met2", plan.rbl_x - 0.13, wr / 2 - 0.16, plan.rbl_x + 0.13, wr / 2 + 0.16)
        canvas.square("via", plan.wbl_x, yb + ww / 2, VIA)
        if replica:
            canvas.square("via", plan.wwl_x, plan.rwwl_y, VIA)
        return

    # dummy: bitline contacts, SN and both row wires onto a metal1 spine at the ground contact
    spine = (gs1, gs1 + 0.28)
    low = min(wr, ws) / 2 - PAD / 2
    high = max(wr, ws) / 2 + PAD / 2
    canvas.rect("met1", plan.rbl_x - PAD / 2, low, spine[1], high)
    canvas.rect("met1", spine[0], plan.rwl_y - 0.13, spine[1], plan.wwl_y + 0.13)
    canvas.rect("met1", plan.wbl_x - PAD / 2, yb + ww / 2 - PAD / 2, spine[1], yb + ww / 2 + PAD / 2)
    middle = plan.read_gate[1] + 0.14
    canvas.square("licon", middle, min(wr, ws) / 2, CUT)
    canvas.rect("li", middle - CUT / 2, min(wr, ws) / 2 - 0.165, middle + CUT / 2, min(wr, ws) / 2 + 0.165)
    canvas.square("mcon", middle, min(wr, ws) / 2, CUT)
    sn_mcon = plan.sn_x + 0.105
    canvas.square("mcon", sn_mcon, plan.rwwl_y, CUT)
    canvas.rect("met1", sn_mcon - 0.145, plan.rwwl_y - PAD / 2, spine[1], plan.rwwl_y + PAD / 2)


def draw_column(top, plan, axis, base, side, replica, wires):
    """Draw one column of cells with a dummy row and a tap strip at each end; return its metal2 x."""
    canvas = Canvas(top, axis + side * COLUMN_GAP / 2, 0, mirror=side < 0)
    count = ROWS + 2
    for row in range(count):
        draw_cell(Canvas(top, canvas.dx, base + row * plan.pitch, canvas.mirror), plan, replica, row in (0, count - 1))
    last = base + (count - 1) * plan.pitch
    low_tap, high_tap = base + plan.bottom_tap, last + plan.top_tap
    edge = plan.width + 0.3
    for y in (low_tap, high_tap):
        tap(canvas, 0, edge + 0.41, y)
        canvas.rect("li", 0.1, y - 0.085, edge + 0.29, y + 0.085)
        canvas.rect("met1", plan.vss_x - PAD / 2, y - STRAP / 2, plan.vss_x + PAD / 2, y + STRAP / 2)
        canvas.square("via", plan.vss_x, y, VIA)
    canvas.rect("met1", wires["vss_drop"] - 0.16, low_tap - STRAP / 2, max(wires["vss_drop"] + 0.16, 0.3), low_tap + STRAP / 2)

    # tap strip down the outer edge, in li only, under the row wires: every cell within 6 um of a tap
    canvas.rect("tap", edge, low_tap, edge + 0.41, high_tap)
    canvas.rect("li", edge + 0.12, low_tap, edge + 0.29, high_tap)
    y = low_tap + 0.5
    while y < high_tap - 0.45:
        canvas.square("licon", edge + 0.205, y, CUT)
        y += 0.5
    canvas.rect("psdm", -0.2, low_tap - 0.33, edge + 0.535, low_tap + 0.355)
    canvas.rect("nsdm", -0.2, low_tap + 0.355, plan.width + 0.2, high_tap - 0.355)
    canvas.rect("psdm", plan.width + 0.2, low_tap + 0.355, edge + 0.535, high_tap - 0.355)
    canvas.rect("psdm", -0.2, high_tap - 0.355, edge + 0.535, high_tap + 0.33)

    # vertical wires
    for x in [plan.wbl_x] + ([plan.wwl_x] if replica else []):
        canvas.rect("met2", x - TRUNK / 2, low_tap, x + TRUNK / 2, high_tap)
    # the read bitline at least width, widened only at each cell's via
    canvas.rect("met2", plan.rbl_x - 0.07, wires["bitline_bottom"], plan.rbl_x + 0.07, high_tap)
    via2(canvas, plan.rbl_x, wires["bitline_bottom"])
    canvas.rect("met2", plan.vss_x - TRUNK / 2, low_tap - 0.2, plan.vss_x + TRUNK / 2, high_tap + 0.2)
    return {name: canvas.x(getattr(plan, name)) for name in ("rbl_x", "wbl_x", "wwl_x", "vss_x")}, (low_tap, high_tap)


# Sense amplifier and loads

def sense_trunks():
    """Return the sense amplifier's trunk places, mirrored pairs outwards from its axis.

    The bitline trunks sit between supply trunks, away from ISO, whose edge would otherwise
    kick both bitlines up by a tenth of a volt.
    """
    left = ["vdd", "rbl", "vss", "gp", "dp", "outp", "sp", "spb", "q", "pre_b", "iso"]
    right = ["vdd", "refbl", "vss", "gn", "dn", "outn", "sn", "snb", "qb", "tail", "sae"]
    trunks = {}
    for index, (a, b) in enumerate(zip(left, right)):
        trunks.setdefault(a, []).append(-(index + 0.5) * TRUNK_PITCH)
        trunks.setdefault(b, []).append((index + 0.5) * TRUNK_PITCH)
    return trunks


# The input trunk keeps two free tracks on either side.
LOAD_TRUNKS = {"in": [-0.63], "gate": [0.21], "drain": [0.63], "source": [1.05], "iso": [1.47],
               "vdd": [-1.47, 1.89], "vss": [-1.89, 2.31]}


def sense_rows(sense, precharge):
    nets = {"inp": "rbl", "inn": "refbl"}
    d = sense
    pull = precharge["xpull"]
    rows = [Row("ptap")]
    for left, right in (("xkeepqn", "xkeepbn"), ("xqdn", "xqbdn"), ("xinvpn", "xinvnn"), ("xbufpn", "xbufnn"),
                        ("xlatnp", "xlatnn")):
        rows.append(pair([d[left]], [d[right]], nets))
    rows.append(centred(device_group(d["xtail"], nets)))
    rows.append(centred(abba(d["xinp"], d["xinn"], nets)))
    rows.append(Row("ptap"))
    rows.append(pair([d["xboostp"]], [d["xboostn"]], nets))
    for left, right in (("xkeepqp", "xkeepbp"), ("xqup", "xqbup"), ("xinvpp", "xinvnp"), ("xbufpp", "xbufnp"),
                        ("xlatpp", "xlatpn")):
        rows.append(pair([d[left]], [d[right]], nets))
    rows.append(pair([d["xresp"], d["xresdp"]], [d["xresn"], d["xresdn"]], nets))
    rows.append(Row("ntap"))
    rows.append(pair([d["xisop"]], [d["xison"]], nets))

    # bitline precharge, one for each bitline
    rbl_pull = device_group(pull, {"bl": "rbl"}, reverse=True)
    refbl_pull = device_group(pull, {"bl": "refbl"})
    rbl_pull.x0 = -GROUP_GAP / 2 - rbl_pull.width
    refbl_pull.x0 = GROUP_GAP / 2
    rows.append(Row("p", [rbl_pull, refbl_pull]))
    return rows


def load_rows(load):
    d = load
    return [Row("ptap"), centred(device_group(d["xtail"], {})), centred(device_group(d["xinput"], {}, count=2)),
            centred(device_group(d["xboost"], {})), centred(device_group(d["xreset"], {})), Row("ntap"),
            centred(device_group(d["xiso"], {}))]


def widest(rows):
    return max((group.x0 + group.width for row in rows for group in row.groups), default=0)


# Core

def build():
    if gdstk is None:
        sys.exit("gdstk is missing: python3 -m pip install -r requirements.txt")
    sense, load, precharge = leaf("sense_amp"), leaf("sa_load"), leaf("precharge")
    data, ref = leaf("gc3t"), leaf("gc3t_ref")
    data_plan = CellPlan(data["xwrite"], data["xstore"], data["xread"])
    ref_plan = CellPlan(ref["xwrite"], ref["xstore"], ref["xread"])
    if abs(data_plan.pitch - ref_plan.pitch) > 1e-6:
        sys.exit("the data and replica cells must share a row pitch")

    library = gdstk.Library("phomap", unit=1e-6, precision=1e-9)
    top = library.new_cell("phomap_core")

    # slot pitch: the wider of the trunks and the rows
    sense_list, load_list = sense_rows(sense, precharge), load_rows(load)
    trunks = sense_trunks()
    span = 2 * max(abs(x) for xs in trunks.values() for x in xs) + TRUNK + 0.14
    pitch = math.ceil(max(span, 2 * max(widest(sense_list), widest(load_list)) + 2 * DEVICE_INSET) * 10) / 10

    # sense amplifier in the middle slot, loads on REFBL to the right, the dummy on RBL mirrored to the left
    sense_slot = Slot(Canvas(top, 0, 0), trunks, pitch)
    sense_slot.build(sense_list)
    load_cell = library.new_cell("sa_load_slot")
    load_slot = Slot(Canvas(load_cell), LOAD_TRUNKS, pitch)
    load_slot.build(load_list)
    # Only the bitlines run above the slots, so no other trunk passes under them; every other
    # bus line runs below the loads, and the columns take VSS down a sense amplifier trunk.
    line_y = {"bitline": snap(sense_slot.top + BITLINE_RISE)}
    lift = snap(sense_slot.top - load_slot.top)
    y = lift - 1.0
    for name in ("vdd", "iso", "gate", "drain", "source", "vss"):
        line_y[name] = snap(y)
        y -= LINE_PITCH
    line_y["rbl"] = line_y["refbl"] = line_y["bitline"]
    run = LOADS + 0.5
    board = Canvas(top)
    for name in ("vss", "vdd", "iso"):
        board.rect("met3", -run * pitch, line_y[name] - LINE / 2, run * pitch, line_y[name] + LINE / 2)

    # RBL runs left and REFBL right on one line, each from its sense trunk to its last load's trunk.
    inner = trunks["refbl"][0] - LINE / 2
    outer = LOADS * pitch + LOAD_TRUNKS["in"][0] + LINE / 2
    board.rect("met3", -outer, line_y["bitline"] - LINE / 2, -inner, line_y["bitline"] + LINE / 2)
    board.rect("met3", inner, line_y["bitline"] - LINE / 2, outer, line_y["bitline"] + LINE / 2)

    # the dummy's gate, drain and source run through all its slots; each load's stay in its own
    for name in ("gate", "drain", "source"):
        board.rect("met3", -run * pitch, line_y[name] - LINE / 2, -0.5 * pitch - 0.3, line_y[name] + LINE / 2)
        for slot in range(1, LOADS + 1):
            centre = slot * pitch
            board.rect("met3", centre - pitch / 2 + 0.3, line_y[name] - LINE / 2, centre + pitch / 2 - 0.3, line_y[name] + LINE / 2)

    # loads raised so that their input rows stand level with the sense amplifier's, under the bitlines
    for net, xs in LOAD_TRUNKS.items():
        for x in xs:
            load_slot.reach(net, x, line_y[{"in": "bitline"}.get(net, net)] - lift)
    for slot in range(1, LOADS + 1):
        top.add(gdstk.Reference(load_cell, (slot * pitch, lift)))
        top.add(gdstk.Reference(load_cell, (-slot * pitch, lift), rotation=math.pi, x_reflection=True))

    # sense amplifier trunks onto the bus
    for net in ("iso", "vdd", "vss", "rbl", "refbl"):
        for x in trunks[net]:
            sense_slot.reach(net, x, line_y[net])

    # columns just above the bitlines, mirrored about the sense amplifier's axis
    low_tap = line_y["bitline"] + COLUMN_RISE
    base = low_tap - data_plan.bottom_tap
    inner_vss = min(abs(x) for x in trunks["vss"])
    for x in (-inner_vss, inner_vss):
        sense_slot.reach("vss", x, low_tap, land=None)
        board.square("via", x, low_tap, VIA)
    wires = {"bitline_bottom": line_y["bitline"], "vss_drop": inner_vss - COLUMN_GAP / 2}
    data_x, (low_tap, high_tap) = draw_column(top, data_plan, 0, base, -1, False, wires)
    ref_x, _ = draw_column(top, ref_plan, 0, base, 1, True, wires)

    # rows across both columns
    left = -COLUMN_GAP / 2 - data_plan.width - 0.2
    right = COLUMN_GAP / 2 + ref_plan.width + 0.2
    for row in range(ROWS + 2):
        y = base + row * data_plan.pitch
        for offset in (data_plan.rwl_y, data_plan.wwl_y):
            board.rect("met1", left, y + offset - 0.13, right, y + offset + 0.13)
        if 0 < row <= ROWS:
            board.label("met1", f"rwl{row - 1}", left + 0.1, y + data_plan.rwl_y)
            board.label("met1", f"wwl{row - 1}", left + 0.1, y + data_plan.wwl_y)

    # port labels
    middle = (low_tap + high_tap) / 2
    board.label("met2", "wbl", data_x["wbl_x"], middle)
    board.label("met2", "rwbl", ref_x["wbl_x"], middle)
    board.label("met2", "rwwl", ref_x["wwl_x"], middle)
    for net in ("pre_b", "sae", "q", "qb"):
        x = trunks[net][0]
        ys = [y for _, y in sense_slot.vias[net]]
        board.label("met2", net, x, (min(ys) + max(ys)) / 2)
    for net, x in (("vss", 0), ("vdd", 0), ("iso", 0), ("rbl", -pitch), ("refbl", pitch)):
        board.label("met3", net, x, line_y[net])

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    box = top.bounding_box()
    width, height = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    print(f"gain cell {data_plan.width + 0.27:.2f} x {data_plan.pitch:.2f} um, replica cell "
          f"{ref_plan.width + 0.27:.2f} x {ref_plan.pitch:.2f} um, slot pitch {pitch:.2f} um, "
          f"sense amplifier {sense_slot.top:.2f} um high, load {load_slot.top:.2f} um high")


def picture(path):
    """Render the GDS to a PNG with KLayout."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(str(path), 1600, round(1600 * box.height() / box.width()))
    print(f"wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", help="render the drawn GDS to this PNG instead of drawing it")
    args = parser.parse_args()
    if args.png:
        picture(args.png)
    else:
        build()

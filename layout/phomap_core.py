"""Core layout"""

import argparse
import csv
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
DUMMY_GDS = GDS.with_name("sa_dummy.gds")
AREAS = GDS.with_name("phomap_core_area.csv")
ROWS = 16
LOADS = 15

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rules in um, with a little margin where two rules meet
CUT = 0.17             # licon and mcon
VIA = 0.15
VIA2 = 0.2
END = 0.285            # end contact region: 0.06 + licon + 0.055 to the gate
INNER = 0.28           # contact region between two gates
POLY_END = 0.13
GATE_TO_PAD = 0.30     # ndiff edge to its gate contacts: licon 0.19 clear of it
PGATE_TO_PAD = 0.35    # pdiff edge to its gate contacts: licon 0.235 clear of it
GATE_PITCH = 0.56      # gate contact levels, poly bars 0.21 apart
STRAP = 0.26           # metal1 strap, holds mcon and via
PAD = 0.32             # metal1 landing pad
TRUNK = 0.28           # metal2 trunk
LINE = 0.4             # metal3 bus line
LINE_PITCH = 0.8
BITLINE_RISE = 0.4     # amplifier top to the bitline line
COLUMN_RISE = 1.0      # bitline line to the columns' bottom tap
WMAX = 1.0             # widest finger, but for the input devices
GROUP_GAP = 0.45
TAP_CLEAR = 0.5        # tap strip centre to the nearest diffusion
JOG = 0.34             # contact region where two finger widths meet: 0.25 of diffusion past each gate
PAD_GAP = 0.48         # centres of two poly pads side by side
LEVEL = 0.4            # metal1 strap pitch
RISER = 0.28           # metal2 riser
RISER_PITCH = 0.43
# The two trims below centre the extracted amplifier's trip point within 1.6 mV at every corner.
DN_RUN = 0.5           # dn's strap past the input pair's far end
EDGE_MATCH = 0.2       # input pair's middle drain region past both end regions' width, for their outer edges
COLUMN_GAP = 2.65      # keeps the RBL and REFBL column trunks 2.9 um apart

# Trims of the dense RBL dummy against fifteen live inputs. The metal1 plates lie under the gate
# node's metal2 plate, so each plate's height sets the gate node's wire to that net.
DUMMY_VDD_PLATE = 0.28     # VDD plate down from the strip's top
DUMMY_SOURCE_PLATE = 0.26  # common source plate under the VDD plate
DUMMY_VSS_PLATE = 6.45     # VSS plate's top edge, up from the strip's foot
DUMMY_ISO_END = 3.55       # chain's gate-node end region, widened into a block: pdiff to n-well, so to VDD
DUMMY_SOURCE_END = 0.0     # strip's source end region, lengthened: common source to VSS
DUMMY_ISO_REACH = 4.7      # ISO plate in metal1 past the chain, over the block: ISO to the gate node
DUMMY_ISO_PLATE = 4.7      # gate node's metal2 plate over the ISO plate, from the chain's end
FLOOR_TRIM = 0.25          # RBL's floor lines short of the row's end: RBL's wire against REFBL's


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
    m: int = 1

    @property
    def pfet(self):
        return "pfet" in self.model


def leaf(block, subckt=None):
    """Return {instance: Device} of the kit devices in spice/BLOCK.spice, or in its one subcircuit."""
    devices, inside = {}, subckt is None
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        fields = line.split()
        if subckt and fields and fields[0].lower() in (".subckt", ".ends"):
            inside = fields[0].lower() == ".subckt" and fields[1].lower() == subckt
            continue
        if not inside:
            continue
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if not fields or not fields[0].lower().startswith("x") or not models:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        m = int(values["m"]) if values.get("m", "").isdigit() else 1
        devices[fields[0].lower()] = Device(fields[0].lower(), fields[1:5], models[0], float(values["w"]), float(values["l"]), m)
    if not devices:
        sys.exit(f"spice/{block}.spice holds no kit devices" + (f" in {subckt}" if subckt else ""))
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

    def y(self, y):
        return self.dy + y

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((snap(self.x(x0)), snap(self.x(x1))))
        ya, yb = sorted((snap(self.dy + y0), snap(self.dy + y1)))
        if xb - xa > 1e-6 and yb - ya > 1e-6:
            number, kind = LAYERS[layer]
            self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def shifted(self, dx, dy=0.0, mirror=False):
        """Return a canvas whose origin is at (dx, dy) of this one, optionally mirrored about it."""
        return Canvas(self.cell, self.x(dx), self.dy + dy, self.mirror != mirror)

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
    kind: str              # "n" or "p"
    groups: list = dataclasses.field(default_factory=list)


def pair(left, right, nets):
    """Return a row of devices mirrored about the axis, the first of each list nearest it.

    A group given in place of a device is placed as it is.
    """
    row = Row("p" if (left + right)[0].pfet else "n")
    x = GROUP_GAP / 2
    for device in right:
        group = device if isinstance(device, Group) else device_group(device, nets)
        group.x0 = x
        row.groups.append(group)
        x += group.width + GROUP_GAP
    x = -GROUP_GAP / 2
    for device in left:
        group = device if isinstance(device, Group) else device_group(device, nets, reverse=True)
        group.x0 = x - group.width
        row.groups.append(group)
        x -= group.width + GROUP_GAP
    return row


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
    # the implants meet 0.125 um short of the strip (psd.5a) and 0.175 um past the cells' n-diffusion
    canvas.rect("psdm", -0.2, low_tap - 0.33, edge + 0.535, low_tap + 0.355)
    canvas.rect("nsdm", -0.2, low_tap + 0.355, edge - 0.125, high_tap - 0.355)
    canvas.rect("psdm", edge - 0.125, low_tap + 0.355, edge + 0.535, high_tap - 0.355)
    canvas.rect("psdm", -0.2, high_tap - 0.355, edge + 0.535, high_tap + 0.33)

    # vertical wires
    for x in [plan.wbl_x] + ([plan.wwl_x] if replica else []):
        canvas.rect("met2", x - TRUNK / 2, low_tap, x + TRUNK / 2, high_tap)
    # the read bitline at least width, widened only at each cell's via
    canvas.rect("met2", plan.rbl_x - 0.07, wires["bitline_bottom"], plan.rbl_x + 0.07, high_tap)
    via2(canvas, plan.rbl_x, wires["bitline_bottom"])
    canvas.rect("met2", plan.vss_x - TRUNK / 2, low_tap - 0.2, plan.vss_x + TRUNK / 2, high_tap + 0.2)
    return {name: canvas.x(getattr(plan, name)) for name in ("rbl_x", "wbl_x", "wwl_x", "vss_x")}, (low_tap, high_tap)


# Precharges

def precharge_row(sense, precharge):
    """Return the isolation pfets and the bitline precharges as one row, mirrored about the axis."""
    nets = {"inp": "rbl", "inn": "refbl"}
    d = sense
    pull = precharge["xpull"]
    rows = []

    # isolation pair and the bitline precharge, one for each bitline
    rbl_pull = device_group(pull, {"bl": "rbl"}, reverse=True)
    refbl_pull = device_group(pull, {"bl": "refbl"})
    rows.append(pair([d["xisop"], rbl_pull], [d["xison"], refbl_pull], nets))
    return rows



# Sense-input loads

GAP = 0.27             # diffusion to diffusion
FINGER_MAX = 4.0       # widest finger of a load's input and tail
LOAD_DROPS = {"vss": 0.3, "iso": 0.8, "vdd": 1.3}
LOAD_START = 1.9       # inner end of the block to its first load
RISER_X = 0.3          # the bitline run's climb to the bitline line
RUN_WIDTH = 0.4
RUN_PITCH = 1.0


@dataclasses.dataclass
class Island:
    """One diffusion: regions and fingers (gate net, length) left to right."""

    regions: list
    fingers: list
    w: float
    x0: float = 0.0
    y0: float = 0.0

    @property
    def width(self):
        return 2 * END + sum(l for _, l in self.fingers) + (len(self.fingers) - 1) * INNER

    @property
    def cuts(self):
        return [self.y0 + y for y in cut_column(self.w)]

    def gate_x(self):
        spans, x = [], self.x0 + END
        for _, l in self.fingers:
            spans.append((x, x + l))
            x += l + INNER
        return spans

    def region_x(self):
        return [self.x0 + 0.145] + [right + 0.14 for _, right in self.gate_x()]


def chain(fingers, start, w):
    """Return islands for fingers (gate, l, a, b) walked left to right from region start."""
    islands, here = [Island([start], [], w)], start
    for gate, l, a, b in fingers:
        if here not in (a, b):
            islands.append(Island([a], [], w))
            here = a
        here = b if here == a else a
        islands[-1].regions.append(here)
        islands[-1].fingers.append((gate, l))
    return [island for island in islands if island.fingers]


def strip_finger(tail, inputs):
    """Return the finger width shared by a load's tail and input, and their finger counts.

    The tail takes one finger, or one at each end of the strip, so that no VSS contact falls
    between the input's sources, which are joined in li.
    """
    for tails in (1, 2):
        w = snap(tail.w / tails)
        count = round(inputs.w / w)
        if 0.42 <= w <= FINGER_MAX and abs(w * tails - tail.w) < 1e-6 and count and abs(w * count - inputs.w) < 1e-6 \
                and (tails == 1 or count % 2 == 0):
            return w, tails, count
    sys.exit(f"no common finger for the load's tail ({tail.w} um) and input ({inputs.w} um)")


def region_li(canvas, x, cuts, y, mcon=True):
    """Draw a contact column's li from its cuts to level y, with an mcon there."""
    canvas.rect("li", x - 0.085, min(cuts[0], y) - 0.165, x + 0.085, max(cuts[-1], y) + 0.165)
    if mcon:
        canvas.square("mcon", x, y, CUT)


def gate_pad(canvas, span, x, y, mcon=True):
    """Draw a poly pad at (x, y) joined to a finger, with its licon and li."""
    canvas.rect("poly", min(span[0], x - 0.135), y - 0.165, max(span[1], x + 0.135), y + 0.165)
    canvas.square("licon", x, y, CUT)
    canvas.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if mcon:
        canvas.square("mcon", x, y, CUT)


def via1(canvas, x, y):
    canvas.square("via", x, y, VIA)
    canvas.rect("met1", x - 0.17, y - 0.13, x + 0.17, y + 0.13)
    canvas.rect("met2", x - TRUNK / 2, y - 0.16, x + TRUNK / 2, y + 0.16)


class LoadUnit:
    """Places in one sense input, x from its strip's outer end, y up from the strip.

    The input and tail share one strip of equal fingers, the boost stands beside it and its poly
    runs on up as the reset pfet's gate, and the isolation pfet sits over the strip.
    """

    def __init__(self, load):
        iso, boost, inputs, reset, tail = (load[name] for name in ("xiso", "xboost", "xinput", "xreset", "xtail"))
        self.bitline, self.iso_net, self.gate, self.vdd = iso.nets
        self.drain, _, self.source, self.vss = inputs.nets
        expected = {"xboost": [self.gate, self.vss, self.gate, self.vss], "xinput": [self.drain, self.gate, self.source, self.vss],
                    "xreset": [self.drain, self.vss, self.vdd, self.vdd], "xtail": [self.source, self.vss, self.vss, self.vss]}
        if any(load[name].nets != nets for name, nets in expected.items()):
            sys.exit("spice/sa_load.spice no longer wires its devices as drawn")

        # strip: the tail at one end or both, the input fingers between
        self.w, tails, count = strip_finger(tail, inputs)
        tail_finger = (self.vss, tail.l, self.source, self.vss)
        input_finger = (self.gate, inputs.l, self.drain, self.source)
        order = [tail_finger] * ((tails + 1) // 2) + [input_finger] * count + [tail_finger] * (tails // 2)
        self.strip = chain(order, self.vss, self.w)
        x = 0.0
        for island in self.strip:
            island.x0 = x
            x += island.width + GAP
        self.boost = Island([self.gate, self.gate], [(self.vss, boost.l)], boost.w, x)
        self.boost_x = x + END + boost.l / 2
        self.reset = Island([self.drain, self.vdd], [(self.vss, reset.l)], reset.w, self.boost_x - END - reset.l / 2)
        self.iso = Island([self.bitline, self.gate], [(self.iso_net, iso.l)], iso.w)
        self.iso.x0 = self.reset.x0 - GAP - self.iso.width
        self.width = max(self.boost.x0 + self.boost.width, self.reset.x0 + self.reset.width)
        riser = self.iso.region_x()[1]
        strip_regions = [(net, x) for island in self.strip for net, x in zip(island.regions, island.region_x())]
        sources = [x for net, x in strip_regions if net == self.source]
        self.source_x = sources[len(sources) // 2]
        if self.iso.x0 < 0 or any(net == self.drain and abs(x - riser) < 0.35 for net, x in strip_regions) \
                or any(net == self.vss and min(sources) < x < max(sources) for net, x in strip_regions):
            sys.exit("the load's strip leaves no room for its risers")

        # levels
        self.tap_y = -0.95
        self.pad_y = -0.42
        self.source_y = -0.32
        self.gate_y = max(self.w, boost.w) + 0.52
        self.drain_y = self.gate_y + 0.52
        self.pfet_y = self.drain_y + 0.35
        self.iso_y = self.pfet_y + max(iso.w, reset.w) + 0.52
        self.shield_y = self.iso_y + 0.5
        self.bitline_y = self.shield_y + 0.5
        self.ntap_y = self.bitline_y + 0.45
        self.well_y = self.pfet_y - 0.5
        self.iso.y0 = self.reset.y0 = self.pfet_y

    def draw(self, canvas):
        for island in self.strip + [self.boost, self.iso, self.reset]:
            canvas.rect("diff", island.x0, island.y0, island.x0 + island.width, island.y0 + island.w)
            for x in island.region_x():
                for y in island.cuts:
                    canvas.square("licon", x, y, CUT)

        # strip: sources down to their strap, drains up, input gates up and tail gates down to VSS
        gate_pads = []
        for island in self.strip:
            xs, spans = island.region_x(), island.gate_x()
            for net, x in zip(island.regions, xs):
                if net == self.vss:
                    region_li(canvas, x, island.cuts, self.tap_y, mcon=False)
                elif net == self.source:
                    region_li(canvas, x, island.cuts, self.source_y, mcon=False)
                else:
                    region_li(canvas, x, island.cuts, self.drain_y)
            pads = []
            for index, ((gate, _), span) in enumerate(zip(island.fingers, spans)):
                sides = island.regions[index:index + 2]
                if gate == self.vss:
                    canvas.rect("poly", span[0], self.pad_y, span[1], island.w + POLY_END)
                    gate_pad(canvas, span, xs[index + sides.index(self.vss)], self.pad_y, mcon=False)
                else:
                    canvas.rect("poly", span[0], -POLY_END, span[1], self.gate_y)
                    pads.append(xs[index + sides.index(self.source)])
                    gate_pad(canvas, span, pads[-1], self.gate_y)
            inputs = [span for (gate, _), span in zip(island.fingers, spans) if gate == self.gate]
            if inputs:
                canvas.rect("poly", min(inputs[0][0], min(pads) - 0.135), self.gate_y - 0.165,
                            max(inputs[-1][1], max(pads) + 0.135), self.gate_y + 0.165)
            gate_pads += pads
        sources = [x for island in self.strip for net, x in zip(island.regions, island.region_x()) if net == self.source]
        canvas.rect("li", min(sources) - 0.085, self.source_y - 0.085, max(sources) + 0.085, self.source_y + 0.085)
        canvas.square("mcon", self.source_x, self.source_y, CUT)
        via1(canvas, self.source_x, self.source_y)

        # boost and reset on one poly line, tied to VSS below
        boost_span, reset_span = self.boost.gate_x()[0], self.reset.gate_x()[0]
        canvas.rect("poly", boost_span[0], self.pad_y, boost_span[1], self.pfet_y)
        canvas.rect("poly", reset_span[0], self.pfet_y - POLY_END, reset_span[1], self.pfet_y + self.reset.w + POLY_END)
        gate_pad(canvas, boost_span, self.boost_x, self.pad_y, mcon=False)
        canvas.rect("li", self.boost_x - 0.085, self.tap_y, self.boost_x + 0.085, self.pad_y)
        for x in self.boost.region_x():
            region_li(canvas, x, self.boost.cuts, self.gate_y)
        drain, vdd = self.reset.region_x()
        region_li(canvas, drain, self.reset.cuts, self.drain_y)
        region_li(canvas, vdd, self.reset.cuts, self.ntap_y, mcon=False)

        # isolation pfet: bitline up, gate node down, gate up to the ISO line
        bitline, riser = self.iso.region_x()
        region_li(canvas, bitline, self.iso.cuts, self.bitline_y)
        region_li(canvas, riser, self.iso.cuts, self.gate_y)
        span = self.iso.gate_x()[0]
        canvas.rect("poly", span[0], self.pfet_y - POLY_END, span[1], self.iso_y)
        gate_pad(canvas, span, riser, self.iso_y)

        # straps of the gate and drain nodes, each with a via for the joining line
        ends = {self.gate_y: gate_pads + self.boost.region_x() + [riser], self.drain_y: [drain] + [
            x for island in self.strip for net, x in zip(island.regions, island.region_x()) if net == self.drain]}
        for y, xs in ends.items():
            canvas.rect("met1", min(xs) - 0.145, y - STRAP / 2, max(xs) + 0.145, y + STRAP / 2)
        canvas.square("via", riser, self.gate_y, VIA)
        canvas.square("via", drain, self.drain_y, VIA)
        for x, y in ((riser, self.gate_y), (drain, self.drain_y)):
            canvas.rect("met1", x - 0.17, y - STRAP / 2, x + 0.17, y + STRAP / 2)


def load_origins(unit):
    """Return each load's x along the row; every second load is mirrored onto its neighbour's end contact.

    The strip's end contact stands 0.145 um in from the diffusion's end, so the two strips overlap
    by twice that and both draw their cuts on one 0.17 um square.
    """
    shared = 2 * unit.strip[0].region_x()[0]
    x, origins = LOAD_START, []
    for index in range(LOADS):
        origins.append(x)
        x += unit.width + GAP if index % 2 == 0 else unit.width - shared
    return origins


def draw_loads(canvas, unit, bus_y, top_y, length, dummy=None):
    """Draw the sense inputs in a row, their rails and the bitline's run over them; return the places.

    The run climbs to the bitline line at top_y and is length long in all; bus_y gives each supply
    line's y. Given a dense dummy, that stands over the row's inner end and the row holds only the
    loads' taps and rails, a floor that gives the run the surroundings of REFBL's.
    """
    first = len(canvas.cell.polygons)
    origins = load_origins(unit)
    end = max(origin + unit.width for origin in origins)
    stack_x = end + 0.5
    rails = {"vss": unit.tap_y, "vdd": unit.ntap_y, "iso": unit.iso_y}
    tops = dict(rails)
    if dummy:
        # the dense dummy stands over the row's inner end, clear of the run, its tap above the row's n-well
        x = LOAD_START + 0.7
        shift = unit.ntap_y + 0.4 + DUMMY_RISE - dummy.tap_y
        dummy.draw(canvas.shifted(x, shift))
        block = extent(canvas.cell, first)
        level = {net: y + shift for net, y in dummy.levels().items()}

        # the drops climb on to its straps, and the bitline climbs from the row's line beside them
        climb = LOAD_START + 0.17
        reach = dict(LOAD_DROPS, **{"in": climb})
        for net, y in level.items():
            tops[net] = y
            canvas.rect("met1", reach[net] - 0.17, y - STRAP / 2, x + 0.2, y + STRAP / 2)
            via1(canvas, reach[net], y)
        canvas.rect("met2", climb - TRUNK / 2, unit.bitline_y, climb + TRUNK / 2, level["in"])
        via1(canvas, climb, unit.bitline_y)

        # the loads' node lines under the run, held at VSS
        spine = LOAD_START + 0.4
        for y in (unit.source_y, unit.gate_y, unit.drain_y):
            canvas.rect("met2", spine - TRUNK / 2, y - TRUNK / 2, end - FLOOR_TRIM, y + TRUNK / 2)
        canvas.rect("met2", spine - TRUNK / 2, unit.tap_y, spine + TRUNK / 2, unit.drain_y)
        via1(canvas, spine, unit.tap_y)
    else:
        for index, origin in enumerate(origins):
            if index % 2 == 0:
                unit.draw(canvas.shifted(origin))
            else:
                unit.draw(canvas.shifted(origin + unit.width, mirror=True))
        # REFBL's loads keep their gate, drain and source nodes on pieces of one line each
        for y in (unit.source_y, unit.gate_y, unit.drain_y):
            for origin in origins:
                canvas.rect("met2", origin + 0.25, y - TRUNK / 2, origin + unit.width - 0.25, y + TRUNK / 2)
        # the first load's gate pad contact lies 0.06 um past LOAD_START, and npc must clear it by 0.1 um
        for y in (unit.pad_y, unit.gate_y, unit.iso_y):
            canvas.rect("npc", LOAD_START - 0.05, y - 0.185, end, y + 0.185)

    # taps, rails and lines along the row
    # the taps' li runs the row's whole length, so the end loads' drops land on it whatever the cut count
    for y in (unit.tap_y, unit.ntap_y):
        tap(canvas, LOAD_START, end, y)
        canvas.rect("li", LOAD_START + 0.06, y - 0.085, end - 0.06, y + 0.085)
    for net, y in rails.items():
        canvas.rect("met1", LOAD_DROPS[net] - 0.17, y - STRAP / 2, end, y + STRAP / 2)
        via1(canvas, LOAD_DROPS[net], y)
    canvas.rect("met1", LOAD_START, unit.bitline_y - STRAP / 2, stack_x + 0.17, unit.bitline_y + STRAP / 2)

    # A VDD line between the ISO rail and the bitline's strap keeps the ISO edge off the bitline
    # along the row; ISO then reaches the bitline only at the isolation pfets' own gates.
    canvas.rect("met1", LOAD_DROPS["vdd"] - 0.17, unit.shield_y - STRAP / 2, end, unit.shield_y + STRAP / 2)
    via1(canvas, LOAD_DROPS["vdd"], unit.shield_y)

    # implants and well
    left, right = LOAD_START - 0.2, end + 0.2
    canvas.rect("psdm", left, unit.tap_y - 0.33, right, unit.tap_y + 0.33)
    canvas.rect("nsdm", left, unit.tap_y + 0.33, right, unit.well_y)
    canvas.rect("psdm", left, unit.well_y, right, unit.ntap_y - 0.33)
    canvas.rect("nsdm", left, unit.ntap_y - 0.33, right, unit.ntap_y + 0.33)
    canvas.rect("nwell", left - 0.2, unit.well_y, right + 0.2, unit.ntap_y + 0.4)

    if not dummy:
        block = extent(canvas.cell, first)

    # supplies down to their lines
    for net in rails:
        canvas.rect("met2", LOAD_DROPS[net] - TRUNK / 2, bus_y[net], LOAD_DROPS[net] + TRUNK / 2, tops[net])
        via2(canvas, LOAD_DROPS[net], bus_y[net])

    # bitline: a stack from the loads' line up to metal4
    via1(canvas, stack_x, unit.bitline_y)
    via2(canvas, stack_x, unit.bitline_y)
    canvas.rect("met3", stack_x - 0.25, unit.bitline_y - 0.25, stack_x + 0.25, unit.bitline_y + 0.25)
    canvas.square("via3", stack_x, unit.bitline_y, VIA2)

    # the run: down from the bitline line, then folded over the loads
    half = RUN_WIDTH / 2
    canvas.square("via3", RISER_X, top_y, VIA2)
    canvas.rect("met3", RISER_X - 0.25, top_y - half, RISER_X + 0.25, top_y + half)
    remaining = length - (top_y - unit.bitline_y)
    canvas.rect("met4", RISER_X - half, unit.bitline_y - half, RISER_X + half, top_y + half)
    line, y, lines = stack_x - RISER_X, unit.bitline_y, 0
    needed = max(1, math.ceil(remaining / (line + RUN_PITCH) - 1e-9))
    step = min(RUN_PITCH, (unit.bitline_y - unit.tap_y) / max(1, needed - 1))
    if step < RUN_WIDTH + 0.3:
        sys.exit("the bitline's run does not fit over the loads")
    while remaining > 1e-6:
        piece = min(line, remaining)
        start, stop = (RISER_X, RISER_X + piece) if lines % 2 == 0 else (stack_x - piece, stack_x)
        canvas.rect("met4", start - half, y - half, stop + half, y + half)
        remaining -= piece
        if remaining > 1e-6:
            turn = stop if lines % 2 == 0 else start
            drop = min(step, remaining)
            canvas.rect("met4", turn - half, y - drop - half, turn + half, y + half)
            remaining -= drop
            y -= drop
        lines += 1
    return {"end": end, "lines": lines, "block": block}


# Dense RBL dummy

DUMMY_FINGER = 8.0     # input finger width
DUMMY_BOOSTS = 2       # boost fingers
PLATE_GAP = 0.28       # metal1 plates wider than 3 um keep this apart
DUMMY_RISE = 0.55      # the row's n-well to the dense dummy's tap


class DenseDummy:
    """Places in the dense dummy, x from the strip's inner end, y up from the strip.

    The input fingers stand in one tall strip with the gate boost beside it, and the isolation
    chain runs over the strip, its gate-node end region widened into a block. VDD, the common
    source and VSS cross the strip in metal1 under a metal2 plate of the gate node, and VDD
    covers that plate in metal3.
    """

    def __init__(self, dummy):
        iso, boost, inputs = (dummy[name] for name in ("xiso", "xboost", "xinput"))
        self.bitline, self.iso_net, self.gate, self.vdd = iso.nets
        _, _, self.source, self.vss = inputs.nets
        expected = {"xboost": [self.gate, self.vss, self.gate, self.vss], "xinput": [self.vdd, self.gate, self.source, self.vss]}
        if any(dummy[name].nets != nets for name, nets in expected.items()):
            sys.exit("spice/sa_load.spice no longer wires sa_dummy as drawn")
        count = round(inputs.w * inputs.m / DUMMY_FINGER)
        if abs(count * DUMMY_FINGER - inputs.w * inputs.m) > 1e-6:
            sys.exit(f"sa_dummy's input width is no multiple of {DUMMY_FINGER} um fingers")
        self.w = DUMMY_FINGER

        # strip: drains and sources in turn, a source region at the outer end
        regions = [self.source if (count - index) % 2 == 0 else self.vdd for index in range(count + 1)]
        self.strip = Island(regions, [(self.gate, inputs.l)] * count, self.w)
        self.strip_end = self.strip.width + DUMMY_SOURCE_END

        # boost beside the strip, raised so that its gate contact keeps 0.235 from the p+ tap
        boost_w = snap(boost.w * boost.m / DUMMY_BOOSTS)
        self.boost = Island([self.gate] * (DUMMY_BOOSTS + 1), [(self.vss, boost.l)] * DUMMY_BOOSTS, boost_w,
                            self.strip_end + GAP, GATE_TO_PAD + 0.05)
        self.boost_end = self.boost.x0 + self.boost.width

        # levels: the tap, the strip's gate bar, then the isolation chain and its gate bar
        self.tap_y = -TAP_CLEAR
        self.boost_pad_y = self.boost.y0 - GATE_TO_PAD
        self.gate_y = self.w + GATE_TO_PAD
        self.pfet_y = self.gate_y + 0.165 + 0.21 + POLY_END
        self.in_y = self.pfet_y + iso.w / 2
        self.iso_y = self.pfet_y + iso.w + PGATE_TO_PAD
        self.top = self.iso_y + 0.185
        self.well_y = self.w + 0.37
        self.vdd_top = self.w - 0.12
        self.vdd_low = self.vdd_top - DUMMY_VDD_PLATE
        self.vdd_y = self.vdd_top - STRAP / 2
        self.source_top = self.vdd_low - PLATE_GAP
        self.source_low = self.source_top - DUMMY_SOURCE_PLATE
        if DUMMY_VSS_PLATE > self.source_low - PLATE_GAP or min(DUMMY_VDD_PLATE, DUMMY_SOURCE_PLATE) < STRAP:
            sys.exit("the dense dummy's metal1 plates overlap or are narrower than a strap")

        # isolation chain over the strip's inner end, its gate-node region outermost
        count = iso.m
        regions = [self.gate if (count - index) % 2 == 0 else self.bitline for index in range(count + 1)]
        self.chain = Island(regions, [(self.iso_net, iso.l)] * count, iso.w, 0.0, self.pfet_y)
        self.chain_end = self.chain.width + DUMMY_ISO_END
        # the block stands clear of the last gate contact on the strip's gate bar
        self.block = (self.chain.width + 0.25, self.well_y + 0.18, self.chain_end, self.top - 0.18)
        if self.chain_end > self.boost.x0 - GAP:
            sys.exit("the isolation chain's end region runs into the n-well tap")
        self.right = self.boost_end + 0.2

    def draw(self, canvas):
        strip, boost, chain = self.strip, self.boost, self.chain
        for island, extra in ((strip, DUMMY_SOURCE_END), (boost, 0.0), (chain, DUMMY_ISO_END)):
            canvas.rect("diff", island.x0, island.y0, island.x0 + island.width + extra, island.y0 + island.w)
            for x in island.region_x():
                for y in island.cuts:
                    canvas.square("licon", x, y, CUT)
        left, low, right, high = self.block
        if right - left >= 0.15:
            canvas.rect("diff", left, low, right, high)

        # strip: every region's column, drains onto the VDD plate and sources onto theirs
        plates = {self.vdd: (self.vdd_low, self.vdd_top), self.source: (self.source_low, self.source_top)}
        for net, x in zip(strip.regions, strip.region_x()):
            canvas.rect("li", x - 0.085, strip.cuts[0] - 0.165, x + 0.085, strip.cuts[-1] + 0.165)
            canvas.square("mcon", x, sum(plates[net]) / 2, CUT)
        canvas.rect("met1", 0.0, self.source_low, self.strip_end, self.source_top)
        canvas.rect("met1", 0.0, self.vdd_low, self.boost_end, self.vdd_top)

        # input gates up to one poly bar, which runs on over the boost's regions
        spans = strip.gate_x()
        for left, right in spans:
            canvas.rect("poly", left, -POLY_END, right, self.gate_y)
        chain_pads = [x for net, x in zip(chain.regions, chain.region_x()) if net == self.gate]
        last = boost.region_x()[-1]
        canvas.rect("poly", spans[0][0], self.gate_y - 0.165, last + 0.135, self.gate_y + 0.165)
        for x in chain_pads:
            gate_pad(canvas, (x, x), x, self.gate_y)
        for x in boost.region_x():
            gate_pad(canvas, (x, x), x, self.gate_y, mcon=False)
        canvas.rect("met1", chain_pads[0] - 0.17, self.gate_y - STRAP / 2, chain_pads[-1] + 0.17, self.gate_y + STRAP / 2)
        canvas.rect("npc", spans[0][0], self.gate_y - 0.185, last + 0.185, self.gate_y + 0.185)

        # boost: regions up to the gate bar, gates down to the tap
        for x in boost.region_x():
            region_li(canvas, x, boost.cuts, self.gate_y, mcon=False)
        boost_spans = boost.gate_x()
        for left, right in boost_spans:
            canvas.rect("poly", left, self.boost_pad_y, right, boost.y0 + boost.w + POLY_END)
        middle = (boost_spans[0][0] + boost_spans[-1][1]) / 2
        canvas.rect("poly", boost_spans[0][0], self.boost_pad_y - 0.165, boost_spans[-1][1], self.boost_pad_y + 0.165)
        gate_pad(canvas, (middle, middle), middle, self.boost_pad_y, mcon=False)
        canvas.rect("li", middle - 0.085, self.tap_y, middle + 0.085, self.boost_pad_y)
        canvas.rect("npc", middle - 0.185, self.boost_pad_y - 0.185, middle + 0.185, self.boost_pad_y + 0.185)

        # isolation chain: bitline regions onto their strap, gate-node regions down to the gate bar
        xs = chain.region_x()
        bitlines = [x for net, x in zip(chain.regions, xs) if net == self.bitline]
        for net, x in zip(chain.regions, xs):
            if net == self.bitline:
                region_li(canvas, x, chain.cuts, self.in_y)
            else:
                region_li(canvas, x, chain.cuts, self.gate_y, mcon=False)
        canvas.rect("met1", bitlines[0] - 0.145, self.in_y - STRAP / 2, bitlines[-1] + 0.145, self.in_y + STRAP / 2)
        iso_spans = chain.gate_x()
        for left, right in iso_spans:
            canvas.rect("poly", left, self.pfet_y - POLY_END, right, self.iso_y)
        # ISO runs along the chain in poly alone, so RBL's strap has no ISO metal beside it. Its
        # contacts are at the ends: the port at the inner one, and at the outer one a strap on over the block.
        ends = (bitlines[0], xs[-1])
        canvas.rect("poly", ends[0] - 0.135, self.iso_y - 0.165, ends[1] + 0.135, self.iso_y + 0.165)
        for x in ends:
            gate_pad(canvas, (x, x), x, self.iso_y)
        canvas.rect("met1", ends[0] - 0.17, self.iso_y - STRAP / 2, ends[0] + 0.17, self.iso_y + STRAP / 2)
        reach = ends[1] + 0.145 + DUMMY_ISO_REACH
        canvas.rect("met1", ends[1] - 0.145, self.iso_y - STRAP / 2, reach, self.iso_y + STRAP / 2)
        canvas.rect("met1", chain.width + 0.1, self.iso_y + STRAP / 2 - 0.8, reach, self.iso_y + STRAP / 2)
        canvas.rect("npc", ends[0] - 0.185, self.iso_y - 0.185, ends[1] + 0.185, self.iso_y + 0.185)

        # n-well tap over the boost, down to the VDD plate in metal1
        tap(canvas, boost.x0, self.boost_end, self.in_y)
        drop = (boost.x0 + self.boost_end) / 2
        canvas.rect("met1", drop - STRAP / 2, self.vdd_low, drop + STRAP / 2, self.in_y)

        # VSS: tap under the strip and the boost, its plate over their foot
        tap(canvas, 0.0, self.boost_end, self.tap_y)
        canvas.rect("met1", 0.0, self.tap_y - STRAP / 2, self.boost_end, max(DUMMY_VSS_PLATE, self.tap_y + STRAP / 2))

        # gate node's plate over the strip and the boost
        for x in chain_pads:
            canvas.square("via", x, self.gate_y, VIA)
        canvas.rect("met2", 0.0, 0.0, self.boost_end, self.gate_y + 0.16)
        canvas.rect("met2", chain.width - 0.3, self.gate_y, chain.width + DUMMY_ISO_PLATE, self.top)

        # VDD over the gate node's plates in metal3, down at the n-well tap
        canvas.rect("met3", 0.0, -0.1, self.boost_end, self.gate_y + 0.16)
        canvas.rect("met3", drop - 0.3, self.gate_y, drop + 0.3, self.in_y + 0.2)
        via1(canvas, drop, self.in_y)
        via2(canvas, drop, self.in_y)

        # implants and well
        edge = (self.chain_end + boost.x0) / 2
        canvas.rect("psdm", -0.2, self.tap_y - 0.33, self.right, self.tap_y + 0.33)
        canvas.rect("nsdm", -0.2, self.tap_y + 0.33, self.right, self.well_y)
        canvas.rect("psdm", -0.2, self.well_y, edge, self.top)
        canvas.rect("nsdm", edge, self.well_y, self.right, self.top)
        canvas.rect("nwell", -0.2, self.well_y, self.right, self.top)

    def ports(self):
        """Return a place on each port's metal1: {net: (x, y)}."""
        middle = self.strip.width / 2
        return {self.bitline: (0.145, self.in_y), self.iso_net: (0.145, self.iso_y), self.vdd: (middle, self.vdd_y),
                self.vss: (middle, self.tap_y)}

    def levels(self):
        return {net: y for net, (_, y) in self.ports().items()}


# Sense amplifier


@dataclasses.dataclass
class Chain:
    """One diffusion of abutted fingers: contact regions and fingers (gate, l, w), left to right."""

    regions: list
    fingers: list
    x0: float = 0.0
    jogs: tuple = ()       # contact regions drawn as wide as a jog, to line up with another chain's
    wide: tuple = ()       # (region, width) of contact regions drawn wider still

    def steps(self):
        steps = [INNER if abs(a[2] - b[2]) < 1e-6 and index + 1 not in self.jogs else JOG
                 for index, (a, b) in enumerate(zip(self.fingers, self.fingers[1:]))]
        for region, width in self.wide:
            steps[region - 1] = width
        return steps

    def gate_x(self):
        spans, x = [], self.x0 + END
        for (_, l, _), step in zip(self.fingers, self.steps() + [0.0]):
            spans.append((x, x + l))
            x += l + step
        return spans

    def region_x(self):
        spans = self.gate_x()
        return [self.x0 + 0.145] + [(a[1] + b[0]) / 2 for a, b in zip(spans, spans[1:])] + [spans[-1][1] + 0.14]

    def region_w(self):
        """Return each contact column's height, that of the narrower finger beside it."""
        w = [finger[2] for finger in self.fingers]
        return [w[0]] + [min(a, b) for a, b in zip(w, w[1:])] + [w[-1]]

    @property
    def width(self):
        return self.gate_x()[-1][1] + END - self.x0

    @property
    def end(self):
        return self.x0 + self.width

    def x_of(self, net, index=0):
        """Return the centre of the net's region, counted from the left."""
        return [x for name, x in zip(self.regions, self.region_x()) if name == net][index]

    def finger_x(self, net, index=0):
        return [(a + b) / 2 for (gate, _, _), (a, b) in zip(self.fingers, self.gate_x()) if gate == net][index]


def aligned(first, second):
    """Give two chains of the same finger lengths the same region widths, so their gates line up."""
    jogs = tuple(index + 1 for index, (a, b) in enumerate(zip(first.steps(), second.steps())) if JOG in (a, b))
    return dataclasses.replace(first, jogs=jogs), dataclasses.replace(second, jogs=jogs)


def part(device, nets=None, first="drain", count=None):
    """Return a device as a chain of equal fingers, beginning at its drain or its source."""
    nets = nets or {}
    drain, gate, source = (nets.get(net, net) for net in device.nets[:3])
    count = count or fingers(device.w)
    ends = (drain, source) if first == "drain" else (source, drain)
    return Chain([ends[index % 2] for index in range(count + 1)], [(gate, device.l, snap(device.w / count))] * count)


def from_group(group):
    return Chain(list(group.regions), [(gate, group.l, group.w) for gate in group.gates])


def place(x, parts, gap=GAP):
    """Return the parts left to right from x, abutted where the nets at their ends meet."""
    chains = []
    for item in parts:
        if chains and chains[-1].regions[-1] == item.regions[0]:
            last = chains[-1]
            chains[-1] = Chain(last.regions + item.regions[1:], last.fingers + item.fingers, last.x0)
            continue
        if chains:
            x = chains[-1].end + gap
        chains.append(Chain(list(item.regions), list(item.fingers), x))
    return chains


def joined(x, parts):
    """Return the parts as one chain from x; they must meet end to end."""
    chains = place(x, parts)
    if len(chains) > 1:
        sys.exit(f"the sense amplifier's devices {[chain.regions for chain in chains]} no longer share their contacts")
    return chains[0]


class Wiring:
    """Contacts by net and level, joined by metal1 straps, metal2 risers and metal3 tracks at the end."""

    def __init__(self, cell):
        self.cell = cell
        self.board = Canvas(cell)
        self.points = {}
        self.extra = {}
        self.risers = []
        self.tracks = []
        self.npc = []

    def contact(self, canvas, net, x, y):
        self.points.setdefault((net, snap(canvas.y(y))), []).append(snap(canvas.x(x)))

    def reach(self, canvas, net, x, y):
        """Carry a net's strap on to x without a contact there."""
        self.extra.setdefault((net, snap(canvas.y(y))), []).append(snap(canvas.x(x)))

    def riser(self, canvas, net, x, low, high, via_levels=()):
        """Run a net up in metal2 from low to high, with a via onto its strap at each end and at via_levels."""
        levels = [snap(canvas.y(level)) for level in (low, high, *via_levels)]
        self.risers.append((net, snap(canvas.x(x)), levels))

    def track(self, canvas, net, y, x0, x1):
        self.tracks.append((net, snap(canvas.y(y)), snap(canvas.x(x0)), snap(canvas.x(x1))))

    def finish(self):
        board = self.board
        vias = {}
        for net, x, levels in self.risers:
            for level in levels:
                if (net, level) in self.points:
                    vias.setdefault((net, level), []).append(x)
            board.rect("met2", x - RISER / 2, min(levels) - 0.16, x + RISER / 2, max(levels) + 0.16)
        for net, y, x0, x1 in self.tracks:
            board.rect("met3", min(x0, x1) - 0.2, y - 0.2, max(x0, x1) + 0.2, y + 0.2)
            for x in (x0, x1):
                via2(board, x, y)
        # A strap stops where another net's contact stands between two of its own.
        for (net, y), xs in self.points.items():
            ends = sorted(xs + vias.get((net, y), []) + self.extra.get((net, y), []))
            blocks = [x for (other, level), others in self.points.items() if other != net and abs(level - y) < 1e-6 for x in others]
            pieces = [[ends[0]]]
            for x in ends[1:]:
                if any(pieces[-1][-1] < block < x for block in blocks):
                    pieces.append([])
                pieces[-1].append(x)
            for piece in pieces:
                board.rect("met1", piece[0] - 0.17, y - STRAP / 2, piece[-1] + 0.17, y + STRAP / 2)
            for x in vias.get((net, y), []):
                board.square("via", x, y, VIA)

        # Gate contacts closer than the npc spacing share one npc rectangle.
        boxes = [list(box) for box in self.npc]
        merged = True
        while merged:
            merged = False
            for a in range(len(boxes)):
                for b in range(a + 1, len(boxes)):
                    (ax0, ay0), (ax1, ay1) = boxes[a]
                    (bx0, by0), (bx1, by1) = boxes[b]
                    if bx0 < ax1 + 0.3 and ax0 < bx1 + 0.3 and by0 < ay1 + 0.3 and ay0 < by1 + 0.3:
                        boxes[a] = [(min(ax0, bx0), min(ay0, by0)), (max(ax1, bx1), max(ay1, by1))]
                        del boxes[b]
                        merged = True
                        break
                if merged:
                    break
        for (x0, y0), (x1, y1) in boxes:
            board.rect("npc", x0, y0, x1, y1)


def draw_chain(canvas, wiring, chain, edge, away, pads, levels):
    """Draw a chain whose diffusion runs from edge towards away (+1 up, -1 down), gates on the other side.

    pads gives each gate net's contact level and levels each region net's; a level given as a
    one-tuple is reached in li alone, as a tap strip's.
    """
    spans, widths = chain.gate_x(), [finger[2] for finger in chain.fingers]
    count = len(spans)
    for index, ((left, right), w) in enumerate(zip(spans, widths)):
        low = chain.x0 if index == 0 else spans[index - 1][1] if w <= widths[index - 1] + 1e-6 else left - 0.25
        high = right + END if index == count - 1 else spans[index + 1][0] if w <= widths[index + 1] + 1e-6 else right + 0.25
        canvas.rect("diff", low, edge, high, edge + away * w)

    # contact columns to their levels
    for net, x, h in zip(chain.regions, chain.region_x(), chain.region_w()):
        cuts = sorted(edge + away * y for y in cut_column(h))
        for y in cuts:
            canvas.square("licon", x, y, CUT)
        level = levels[net]
        if isinstance(level, tuple):
            low, high = min(cuts[0] - 0.165, level[0]), max(cuts[-1] + 0.165, level[0])
            canvas.rect("li", x - 0.085, low, x + 0.085, high)
        else:
            region_li(canvas, x, cuts, level)
            wiring.contact(canvas, net, x, level)

    # gate contacts, spread where two nets' pads stand side by side
    gates = [finger[0] for finger in chain.fingers]
    pad_y = {net: level[0] if isinstance(level, tuple) else level for net, level in pads.items()}
    xs = [(a + b) / 2 for a, b in spans]
    for index in range(count - 1):
        a, b = gates[index], gates[index + 1]
        if a != b and abs(pad_y[a] - pad_y[b]) < 1e-6 and xs[index + 1] - xs[index] < PAD_GAP:
            shift = (PAD_GAP - xs[index + 1] + xs[index]) / 2
            xs[index] -= shift
            xs[index + 1] += shift
    for index, ((left, right), w, gate, x) in enumerate(zip(spans, widths, gates, xs)):
        y, reach = pads[gate] if isinstance(pads[gate], tuple) else (pads[gate], pads[gate])
        canvas.rect("poly", left, edge + away * (w + POLY_END), right, y)
        gate_pad(canvas, (left, right), x, y, mcon=False)
        canvas.rect("li", x - 0.085, min(y, reach) - 0.165, x + 0.085, max(y, reach) + 0.165)
        canvas.square("mcon", x, reach, CUT)
        wiring.contact(canvas, gate, x, reach)
        wiring.npc.append(((canvas.x(x) - 0.185, canvas.y(y) - 0.185), (canvas.x(x) + 0.185, canvas.y(y) + 0.185)))
        if index + 1 < count and gates[index + 1] == gate:
            canvas.rect("poly", x, y - 0.165, xs[index + 1], y + 0.165)
            canvas.rect("li", x, y - 0.085, xs[index + 1], y + 0.085)


def side_tap(canvas, wiring, net, x, low, high, level):
    """Draw an upright tap strip from low to high, its implant around it, and contact it at level."""
    canvas.rect("tap", x - 0.205, low, x + 0.205, high)
    canvas.rect("nsdm", x - 0.33, low - 0.2, x + 0.33, high + 0.125)
    count = int((high - low - 0.24 - CUT) / 0.34) + 1
    start = (low + high) / 2 - (count - 1) * 0.17
    for index in range(count):
        canvas.square("licon", x, start + 0.34 * index, CUT)
    region_li(canvas, x, [start, start + 0.34 * (count - 1)], level, mcon=False)
    canvas.square("mcon", x, level, CUT)
    wiring.contact(canvas, net, x, level)


def stack(canvas, x, y):
    """Draw a via stack from metal1 up to metal4."""
    canvas.square("via", x, y, VIA)
    canvas.rect("met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
    canvas.square("via2", x, y, VIA2)
    canvas.rect("met3", x - 0.32, y - 0.2, x + 0.32, y + 0.2)
    canvas.square("via3", x, y, VIA2)
    canvas.rect("met4", x - 0.32, y - 0.2, x + 0.32, y + 0.2)


class SenseAmp:
    """The sense amplifier with both precharges: its right half drawn and mirrored, the input pair centred.

    From the bottom: the output pfets (gates up) and nfets (gates down), a ptap, the input pair
    between the tail halves under the gate boosts and the latch nfets, and the isolation pair with
    the precharges, the latch pfets and the resets. The pfets' wells are tapped at the output
    stage's outer ends and on the axis of the top row. VDD, VSS and ISO reach their lines in
    metal4; Q and QB cross the axis in metal3.
    """

    HALF = 4.85            # axis to the outer edge of wells and implants
    SUPPLY_X = {"vdd": 4.35, "vss": 1.3, "iso": 0.0}

    def __init__(self, sense, precharge):
        self.d = sense
        self.nets = {"inp": "rbl", "inn": "refbl"}
        row = precharge_row(sense, precharge)[0]
        self.top_groups = {side: sorted((group for group in row.groups if group.x0 * side > 0), key=lambda g: abs(g.x0))
                           for side in (1, -1)}

        # levels, from the bottom
        out_w = max(self.d[name].w / (2 if name in ("xqup", "xqbup") else 1) for name in ("xqup", "xqbdn", "xinvnn", "xinvnp", "xbufnp"))
        tail_w = self.d["xtail"].w / 2
        boost_w = self.d["xboostn"].w
        latch_w = self.d["xlatnn"].w / 2
        top_w = max(precharge["xpull"].w, self.d["xlatpn"].w, self.d["xison"].w)
        # Straps run over the diffusions where they can, so a band is as tall as its devices and contacts.
        # The pfets' VDD strap stays li-clear of their gate contacts above it.
        y = {"qb_cross": 0.44, "p_net": 0.84, "p_vdd": 1.24}
        y["p_edge"] = y["p_vdd"] + 0.15
        y["p_low"] = y["p_edge"] - out_w
        y["p_pad"] = y["p_edge"] + PGATE_TO_PAD
        y["n_pad"] = y["p_pad"] + GATE_PITCH
        y["n_edge"] = y["n_pad"] + GATE_TO_PAD
        y["n_net"] = y["n_edge"] + out_w / 2
        y["ptap"] = y["n_edge"] + out_w + TAP_CLEAR
        y["dn"], y["dp"], y["front"] = y["ptap"] + 0.43, y["ptap"] + 0.83, y["ptap"] + 1.63
        y["pair_low"] = y["ptap"] + TAP_CLEAR
        y["pair_top"] = y["pair_low"] + self.d["xinp"].w / 2
        y["latch_edge"] = y["pair_low"] + latch_w
        y["latch_pad"] = y["latch_edge"] + GATE_TO_PAD
        y["tail_edge"] = y["pair_low"] + tail_w
        y["boost_edge"] = y["pair_top"] - boost_w
        y["sae_pad"] = (y["tail_edge"] + y["boost_edge"]) / 2

        # SAE crosses the axis between the latch outputs' crossings, a little nearer OUTN's, where the
        # two couple equally to it on the extraction; its contacts stay li-clear of the tail's.
        y["sae_cross"] = y["tail_edge"] + 0.35
        y["outp_cross"], y["outn_cross"] = y["sae_cross"] + 0.46, y["sae_cross"] - 0.43
        y["gp"] = y["pair_top"] + GATE_TO_PAD
        y["gn"] = y["gp"] + LEVEL
        # The top row's contact columns reach down to 0.4 over the gn strap, li-clear of the boosts' columns.
        y["top_edge"] = y["gn"] + 0.4 + top_w
        y["top_low"] = y["top_edge"] - top_w
        y["top_net"] = y["top_low"] + 0.3
        y["top_vdd"] = y["top_net"] + LEVEL
        y["top_pad"] = y["top_edge"] + PGATE_TO_PAD
        y["top_strap"] = y["top_pad"] + LEVEL
        y["well"] = y["top_low"] - 0.18
        self.y = {key: snap(value) for key, value in y.items()}
        if y["sae_pad"] - y["tail_edge"] < 0.45 or y["outn_cross"] < y["latch_pad"] or y["outp_cross"] + 0.13 > y["boost_edge"]:
            sys.exit("the tail, the latch nfets and the gate boosts no longer fit beside the input pair")

    def roles(self, side):
        """Return one half's devices by role; the right half holds the inn side and pulls QB down."""
        if side > 0:
            names = dict(boost="xboostn", latn="xlatnn", latp="xlatpn", reset="xresn", resetd="xresdn", bufn="xbufnn",
                         bufp="xbufnp", invn="xinvnn", invp="xinvnp", up="xqup", down="xqbdn", keepn="xkeepbn", keepp="xkeepbp")
        else:
            names = dict(boost="xboostp", latn="xlatnp", latp="xlatpp", reset="xresp", resetd="xresdp", bufn="xbufpn",
                         bufp="xbufpp", invn="xinvpn", invp="xinvpp", up="xqbup", down="xqdn", keepn="xkeepqn", keepp="xkeepqp")
        return {role: self.d[name] for role, name in names.items()}

    def draw(self, cell):
        wiring = Wiring(cell)
        board = wiring.board
        y = self.y
        start = len(cell.polygons)

        # input pair on the axis
        # dn's middle region is as wide as dp's two end regions together and a little more, so dn
        # carries as much junction as dp, whose end regions also have their outer edges.
        pair_chain = from_group(abba(self.d["xinp"], self.d["xinn"], self.nets))
        pair_chain.wide = ((len(pair_chain.regions) // 2, 2 * END + EDGE_MATCH),)
        pair_chain.x0 = -pair_chain.width / 2
        dp, tail, dn = pair_chain.regions[:3]
        gp, gn = pair_chain.fingers[0][0], pair_chain.fingers[1][0]
        draw_chain(board, wiring, pair_chain, y["pair_top"], -1, {gp: y["gp"], gn: (y["gp"], y["gn"])},
                   {dp: y["dp"], tail: y["front"], dn: y["dn"]})
        self.pair_chain = pair_chain

        self.risers = {}
        for side in (1, -1):
            self.draw_half(Canvas(cell, 0, 0, mirror=side < 0), wiring, side)

        # dp has contact columns at both ends of the pair and dn one in the middle, so dn's strap
        # runs on past the pair's far end to carry as much wire.
        wiring.reach(board, dn, pair_chain.x0 - DN_RUN, y["dn"])

        # Q and QB cross the axis in metal3, each from one half's driver to the other half's keeper
        for side, level in ((1, y["p_net"] + 0.2), (-1, y["p_net"] + 0.9)):
            canvas = Canvas(cell, 0, 0, mirror=side < 0)
            far = self.roles(side)["up"].nets[0]
            wiring.track(canvas, far, level, self.risers[side]["far"], -self.risers[-side]["own"])

        # taps, wells and implants
        vdd, vss = self.roles(1)["bufp"].nets[2], self.roles(1)["bufn"].nets[2]
        edge = self.HALF - 0.35
        tap(board, -edge, edge, y["ptap"])
        for x in (-edge + 0.1, edge - 0.1):
            wiring.contact(board, vss, x, y["ptap"])
        well_low = snap((y["p_pad"] + y["n_pad"]) / 2)
        well_top = y["well"]
        half = self.HALF
        board.rect("nwell", -half, y["p_low"] - 0.2, half, well_low)
        board.rect("nwell", -half, well_top, half, y["top_edge"] + 0.2)
        x = self.SUPPLY_X[vdd] - 0.33
        board.rect("psdm", -x, y["p_low"] - 0.2, x, well_low)
        bands = [("nsdm", well_low, y["ptap"] - 0.33), ("psdm", y["ptap"] - 0.33, y["ptap"] + 0.33),
                 ("nsdm", y["ptap"] + 0.33, well_top)]
        for layer, low, high in bands:
            board.rect(layer, -half, low, half, high)
        for side in (1, -1):
            board.rect("psdm", side * 0.33, well_top, side * half, y["top_edge"] + 0.2)

        # The output pfets' well is tapped at its outer ends, where VDD goes down to its line, and the
        # top row's well on the axis between the isolation pfets.
        x = self.SUPPLY_X[vdd]
        for side in (1, -1):
            side_tap(Canvas(cell, 0, 0, mirror=side < 0), wiring, vdd, x, y["p_low"], y["p_edge"], y["p_vdd"])
        side_tap(board, wiring, vdd, 0.0, y["top_low"], y["top_edge"], y["top_vdd"])

        # supply and ISO stacks onto metal4, at the taps and the ISO strap
        iso = self.top_groups[1][0].gates[0]
        self.stacks = {vdd: [y["p_vdd"], y["top_vdd"]], vss: [y["ptap"]], iso: [y["top_pad"]]}
        for net, ys in self.stacks.items():
            for x in {self.SUPPLY_X[net], -self.SUPPLY_X[net]}:
                for level in ys:
                    wiring.contact(board, net, x, level)
                    stack(board, x, level)
        wiring.finish()
        self.box = extent(cell, start)
        self.top = y["top_strap"] + 0.2
        return wiring

    def labels(self):
        """Return the port labels that stand on the amplifier's own metal: {net: (layer, x, y)}."""
        y, risers = self.y, self.risers
        sae, pre_b = self.d["xtail"].nets[1], self.top_groups[1][1].gates[0]
        middle = (y["p_net"] + y["n_pad"]) / 2
        return {pre_b: ("met1", 0.0, y["top_strap"]), sae: ("met2", risers[1]["sae"], (y["sae_cross"] + y["top_strap"]) / 2),
                self.roles(1)["up"].nets[0]: ("met2", risers[1]["far"], middle),
                self.roles(-1)["up"].nets[0]: ("met2", -risers[-1]["far"], middle)}

    def draw_half(self, canvas, wiring, side):
        y, r = self.y, self.roles(side)
        g, sae = r["boost"].nets[:2]
        out, other_out, d = r["latn"].nets[:3]
        vss, vdd = r["bufn"].nets[2], r["bufp"].nets[2]
        s, sb = r["invn"].nets[1], r["invn"].nets[0]
        own, far = r["down"].nets[0], r["up"].nets[0]
        pair_chain = self.pair_chain
        tail = pair_chain.regions[1]
        risers = self.risers[side] = {}

        # output stage: the keeper and the drivers by the axis, the buffer and inverter outside
        p_inner = joined(0.135, [part(r["keepp"], count=1), part(r["up"], first="source", count=2)])
        n_inner = joined(0.135, [part(r["keepn"], count=1), part(r["down"], first="source", count=1)])
        p_outer = joined(p_inner.end + GAP, [part(r["invp"], count=1), part(r["bufp"], first="source", count=1)])
        n_outer = joined(p_outer.x0, [part(r["invn"], count=1), part(r["bufn"], first="source", count=1)])
        p_levels = {s: y["p_net"], sb: y["p_net"], far: y["p_net"], own: y["qb_cross"], vdd: y["p_vdd"]}
        n_levels = {s: y["n_net"], sb: y["n_net"], own: y["n_net"], vss: (y["ptap"],)}
        pads = {out: y["p_pad"], sb: y["p_pad"], s: y["n_pad"], far: y["n_pad"]}
        p_inner, n_inner = aligned(p_inner, n_inner)
        p_outer, n_outer = aligned(p_outer, n_outer)
        for chain in (p_inner, p_outer):
            draw_chain(canvas, wiring, chain, y["p_edge"], -1, pads, p_levels)
        for chain in (n_inner, n_outer):
            draw_chain(canvas, wiring, chain, y["n_edge"], 1, pads, n_levels)
        risers["far"] = n_inner.finger_x(far)
        risers["own"] = snap(risers["far"] + RISER_PITCH)
        wiring.riser(canvas, far, risers["far"], y["p_net"], y["n_pad"])
        wiring.riser(canvas, own, risers["own"], y["qb_cross"], y["n_net"])
        wiring.riser(canvas, sb, p_outer.x_of(sb), y["p_net"], y["n_net"], [y["p_pad"]])
        wiring.riser(canvas, s, p_outer.x_of(s), y["p_net"], y["n_net"], [y["n_pad"]])

        # tail half under the gate boost, one poly between them, then the latch nfets
        column = pair_chain.end + GAP
        tail_w = snap(self.d["xtail"].w / 2)
        tail_chain = Chain([tail, vss], [(sae, self.d["xtail"].l, tail_w)], column)
        boost = joined(column, [part(r["boost"], count=1)])
        sae_x = tail_chain.finger_x(sae)
        sae_pads = {sae: (y["sae_pad"], y["sae_cross"])}
        draw_chain(canvas, wiring, tail_chain, y["tail_edge"], -1, sae_pads, {tail: y["front"], vss: (y["ptap"],)})
        draw_chain(canvas, wiring, boost, y["boost_edge"], 1, sae_pads, {g: y[g]})
        latch = joined(boost.end + GAP, [part(r["latn"], first="source", count=2)])
        latch_pad = (y["latch_pad"], y[other_out + "_cross"])
        draw_chain(canvas, wiring, latch, y["latch_edge"], -1, {other_out: latch_pad}, {d: y[d], out: y["front"]})

        # isolation pfet and precharge, then the latch pfet and the resets
        iso_group, pull_group = self.top_groups[side]
        iso_part = from_group(iso_group.reversed() if side > 0 else iso_group)
        pull_part = from_group(pull_group if side > 0 else pull_group.reversed())
        # the gate node's contact midway between the pair's gn and gp contacts, li-clear of both
        outer_gate, inner_gate = pair_chain.fingers[0][0], pair_chain.fingers[1][0]
        gate_x = (pair_chain.finger_x(inner_gate, 1) + pair_chain.finger_x(outer_gate, 1)) / 2
        top_inner = place(gate_x - 0.145, [iso_part, pull_part, part(r["resetd"], first="source", count=1)])
        top_outer = joined(top_inner[-1].end + GAP, [part(r["latp"], count=1), part(r["reset"], first="source", count=1)])
        bitline = iso_part.regions[-1]
        iso, pre_b = iso_part.fingers[0][0], pull_part.fingers[0][0]
        levels = {g: y[g], vdd: y["top_vdd"], d: y["top_net"], out: y["top_net"]}
        levels.update({net: y["top_net"] for net in self.nets.values()})
        pads = {iso: y["top_pad"], pre_b: (y["top_pad"], y["top_strap"]), sae: (y["top_pad"], y["top_strap"]), other_out: y["top_pad"]}
        for chain in top_inner + [top_outer]:
            draw_chain(canvas, wiring, chain, y["top_edge"], -1, pads, levels)

        # The bitline climbs over the gate node's contact, clear of the column's own bitline via.
        self.bitline_x = top_inner[0].region_x()[0]
        wiring.riser(canvas, bitline, self.bitline_x, y["top_net"], y["top_net"])

        # risers between the bands: dp or dn in the gap beside the input pair, the rest between contact columns
        risers["d"] = snap((pair_chain.end + column) / 2)
        risers["sae"] = snap(sae_x + 0.315)
        risers["cross"] = snap(top_outer.finger_x(other_out) + 0.165)
        risers["out"] = snap(max(p_outer.end + 0.3, risers["cross"] + RISER_PITCH))
        wiring.riser(canvas, out, risers["out"], y["p_pad"], y["top_net"], [y["front"], y["outn_cross"], y["outp_cross"]])
        wiring.riser(canvas, d, risers["d"], y[d], y["top_net"])
        wiring.riser(canvas, sae, risers["sae"], y["sae_cross"], y["top_strap"])
        wiring.riser(canvas, other_out, risers["cross"], y[other_out + "_cross"], y["top_pad"])


def extent(cell, start, stop=None):
    """Return the width and height of the polygons added to a cell from index start to stop."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons[start:stop]]
    return (max(box[1][0] for box in boxes) - min(box[0][0] for box in boxes),
            max(box[1][1] for box in boxes) - min(box[0][1] for box in boxes))


# Core

def build():
    if gdstk is None:
        sys.exit("gdstk is missing: python3 -m pip install -r requirements.txt")
    sense, precharge = leaf("sense_amp"), leaf("precharge")
    load, dummy = leaf("sa_load", "sa_load"), leaf("sa_load", "sa_dummy")
    data, ref = leaf("gc3t"), leaf("gc3t_ref")
    data_plan = CellPlan(data["xwrite"], data["xstore"], data["xread"])
    ref_plan = CellPlan(ref["xwrite"], ref["xstore"], ref["xread"])
    if abs(data_plan.pitch - ref_plan.pitch) > 1e-6:
        sys.exit("the data and replica cells must share a row pitch")

    library = gdstk.Library("phomap", unit=1e-6, precision=1e-9)
    top = library.new_cell("phomap_core")

    # sense amplifier in the middle, the bitline line above it and the supply lines below
    amp = SenseAmp(sense, precharge)
    amp.draw(top)
    sense_box = amp.box
    pitch = math.ceil(sense_box[0] * 100) / 100
    line_y = {"bitline": snap(amp.top + BITLINE_RISE)}
    for index, name in enumerate(("vdd", "iso", "vss")):
        line_y[name] = snap(-1.0 - index * LINE_PITCH)
    line_y["rbl"] = line_y["refbl"] = line_y["bitline"]

    # In the macro the amplifiers stand three deep on the pitch of three columns, so REFBL crosses
    # six amplifier pitches in each tier and climbs through all three.
    amplifier_pitch = 3 * (data_plan.width + 0.27)
    run = 3 * 6 * amplifier_pitch + 3 * amp.top
    if pitch > amplifier_pitch:
        sys.exit(f"the sense amplifier ({pitch:.2f} um) is wider than three columns")

    # loads on REFBL to the right, the dense dummy on RBL mirrored to the left, both under their runs
    unit = LoadUnit(load)
    dense = DenseDummy(dummy)
    origin = snap(pitch / 2 + 0.2)
    blocks = {}
    for side, net, element in ((1, "refbl", None), (-1, "rbl", dense)):
        canvas = Canvas(top, side * origin, -unit.tap_y, mirror=side < 0)
        local = {name: line_y[name] + unit.tap_y for name in ("vdd", "iso", "vss")}
        blocks[net] = draw_loads(canvas, unit, local, line_y["bitline"] + unit.tap_y, run, element)
    outer = origin + blocks["refbl"]["end"] + 0.7
    board = Canvas(top)
    for name in ("vss", "vdd", "iso"):
        board.rect("met3", -outer, line_y[name] - LINE / 2, outer, line_y[name] + LINE / 2)

    # RBL runs left and REFBL right on one line, each from its riser out of the amplifier to its run
    inner = amp.bitline_x - LINE / 2
    reach = origin + RISER_X + 0.25
    board.rect("met3", -reach, line_y["bitline"] - LINE / 2, -inner, line_y["bitline"] + LINE / 2)
    board.rect("met3", inner, line_y["bitline"] - LINE / 2, reach, line_y["bitline"] + LINE / 2)
    for x in (-amp.bitline_x, amp.bitline_x):
        board.rect("met2", x - TRUNK / 2, amp.y["top_net"] - 0.16, x + TRUNK / 2, line_y["bitline"])
        via2(board, x, line_y["bitline"])

    # supplies and ISO down to their lines in metal4
    for net, levels in amp.stacks.items():
        for x in {amp.SUPPLY_X[net], -amp.SUPPLY_X[net]}:
            board.rect("met4", x - 0.2, line_y[net] - 0.2, x + 0.2, max(levels) + 0.2)
            board.square("via3", x, line_y[net], VIA2)

    # columns just above the bitlines, mirrored about the sense amplifier's axis
    low_tap = line_y["bitline"] + COLUMN_RISE
    base = low_tap - data_plan.bottom_tap
    # VSS climbs on in metal4 to the columns' bottom taps
    inner_vss = COLUMN_GAP / 2 - 0.275
    for side in (1, -1):
        x, x_stack = side * amp.SUPPLY_X["vss"], side * inner_vss
        board.rect("met4", x - 0.2, amp.y["ptap"], x + 0.2, low_tap + 0.2)
        board.rect("met4", min(x, x_stack) - 0.32, low_tap - 0.2, max(x, x_stack) + 0.32, low_tap + 0.2)
        stack(board, x_stack, low_tap)
    wires = {"bitline_bottom": line_y["bitline"], "vss_drop": inner_vss - COLUMN_GAP / 2}
    data_x, (low_tap, high_tap) = draw_column(top, data_plan, 0, base, -1, False, wires)
    first = len(top.polygons)
    ref_x, _ = draw_column(top, ref_plan, 0, base, 1, True, wires)
    replica_box = extent(top, first)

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
    for net, (layer, x, y) in amp.labels().items():
        board.label(layer, net, x, y)
    for net, x in (("vss", 0), ("vdd", 0), ("iso", 0), ("rbl", -origin), ("refbl", origin)):
        board.label("met3", net, x, line_y[net])

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    box = top.bounding_box()
    width, height = box[1][0] - box[0][0], box[1][1] - box[0][1]
    print(f"wrote {GDS.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    print(f"gain cell {data_plan.width + 0.27:.2f} x {data_plan.pitch:.2f} um, sense amplifier "
          f"{sense_box[0]:.2f} x {sense_box[1]:.2f} um, REFBL loads {blocks['refbl']['block'][0]:.2f} x "
          f"{blocks['refbl']['block'][1]:.2f} um, dense dummy {blocks['rbl']['block'][0]:.2f} x "
          f"{blocks['rbl']['block'][1]:.2f} um, bitline runs {run:.1f} um in {blocks['rbl']['lines']} lines")

    # the dense dummy alone, for its own DRC and LVS
    alone = gdstk.Library("phomap", unit=1e-6, precision=1e-9)
    cell = alone.new_cell("sa_dummy")
    board = Canvas(cell)
    dense.draw(board)
    for net, (x, y) in dense.ports().items():
        board.label("met1", net, x, y)
    alone.write_gds(DUMMY_GDS)
    print(f"wrote {DUMMY_GDS.relative_to(ROOT)}")

    # area a bit against the budget
    area = lambda box: box[0] * box[1]
    parts = [("data cell", (data_plan.width + 0.27) * data_plan.pitch, 9.3),
             ("sense amplifier with both precharges, a sixteenth", area(sense_box) / ROWS, 5.0),
             ("dummy on RBL, a sixteenth", area(blocks["rbl"]["block"]) / ROWS, 2.0),
             ("replica column and REFBL loads, a 256th", (area(replica_box) + area(blocks["refbl"]["block"])) / ROWS ** 2, 1.0),
             ("dummy rows, a sixteenth (drivers: periphery_area.csv; timing not drawn)",
              2 * (data_plan.width + 0.27) * data_plan.pitch / ROWS, 3.0)]
    parts.append(("bit without the periphery", sum(drawn for _, drawn, _ in parts), sum(budget for _, _, budget in parts)))
    parts.append(("core outline, a sixteenth", width * height / ROWS, None))
    print(f"{'part':72} {'drawn um2':>10} {'budget um2':>11}")
    for name, drawn, budget in parts:
        print(f"{name:72} {drawn:10.2f} {budget if budget else '':>11}")

    # area table for the datasheet
    with open(AREAS, "w", newline="") as handle:
        handle.write("# written by layout/phomap_core.py from the drawn core\n")
        writer = csv.writer(handle)
        writer.writerow(["part", "drawn_um2", "budget_um2"])
        writer.writerows([name, f"{drawn:.2f}", "" if budget is None else f"{budget:.1f}"] for name, drawn, budget in parts)
    print(f"wrote {AREAS.relative_to(ROOT)}")


def picture(path):
    """Render the GDS to a PNG with KLayout."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.max_hier()

    # show the bitline runs in red over the loads
    layer = view.begin_layers()
    while not layer.at_end():
        if layer.current().source.startswith("%d/%d" % LAYERS["met4"]):
            properties = layer.current().dup()
            properties.fill_color = properties.frame_color = 0xffff3030
            properties.dither_pattern = 1
            view.set_layer_properties(layer, properties)
        layer.next()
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

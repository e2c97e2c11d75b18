# Whitap initial interpolator layout, run by `make layout` through klayout -zz with the kit's PCells
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/interp/interp.gds")

# layers
ACTIV = (1, 0)
POLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# pitches and widths
TRACK = 0.6
WIRE = 0.24
BUS = 0.3
DROP = 0.8
RING = 0.36


def source_width(name):
    """Width of a source resistor as the schematic gives it today."""
    text = open(os.path.join(ROOT, "circuits/interp.spice")).read()
    return float(re.search(rf"^{name}\s.*\sw=([0-9.]+)u", text, re.M).group(1))


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, level, x, y, horizontal_below=True):
    """One cut between metal level and level + 1, each metal padded along its own wire."""
    rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, along_x in ((level, horizontal_below), (level + 1, not horizontal_below)):
        if along_x:
            rect(cell, METAL[metal], x - 0.2, y - WIRE / 2, x + 0.2, y + WIRE / 2)
        else:
            rect(cell, METAL[metal], x - WIRE / 2, y - 0.2, x + WIRE / 2, y + 0.2)


def hwire(cell, level, x1, x2, y, width=WIRE):
    rect(cell, METAL[level], x1, y - width / 2, x2, y + width / 2)


def vwire(cell, level, x, y1, y2, width=WIRE):
    rect(cell, METAL[level], x - width / 2, y1, x + width / 2, y2)


def contact_column(cell, x, y1, y2, vertical=True):
    """Tap contacts along a ring side, covered in Metal1."""
    count = int((abs(y2 - y1) - 0.3) / 0.36) + 1
    start = (y1 + y2) / 2 - (count - 1) * 0.18
    for k in range(count):
        y = start + k * 0.36
        box = (x - 0.08, y - 0.08, x + 0.08, y + 0.08) if vertical else (y - 0.08, x - 0.08, y + 0.08, x + 0.08)
        rect(cell, CONT, *box)
    box = (x - 0.13, y1 + 0.02, x + 0.13, y2 - 0.02) if vertical else (y1 + 0.02, x - 0.13, y2 - 0.02, x + 0.13)
    rect(cell, METAL[1], *box)


def tie(cell, x, y):
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def ring(cell, x1, y1, x2, y2, ptype, full=False):
    """Tap ring with contacts on its two sides, and on all four when no device wire leaves over it."""
    for box in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        rect(cell, ACTIV, *box)
        if ptype:
            rect(cell, PSD, box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
    contact_column(cell, x1 + RING / 2, y1, y2)
    contact_column(cell, x2 - RING / 2, y1, y2)
    if full:
        for y in (y1 + RING / 2, y2 - RING / 2):
            contact_column(cell, y, x1 + 0.6, x2 - 0.6, vertical=False)
            rect(cell, METAL[1], x1 + 0.05, y - 0.13, x2 - 0.05, y + 0.13)


class Row:
    """Devices of one cell in a single row, NMOS then PMOS in their own tap rings, with M2 tracks
    above for drains and sources and below for gates. A net on both sides rises on M3 near its devices.
    PMOS devices named in left get a ring before the NMOS, and a net in low gets a second port, out_low
    for out, on its lower track."""

    def __init__(self, cell, devices, rail_y=None, dx=0.0, dy=0.0, ports=(), order=(), spread=(), low=(), left=()):
        self.cell = cell
        self.dx, self.dy = dx, dy
        self.upper, self.lower = [], []
        for device in devices:
            for net in (device[5], device[7]):
                if net not in self.upper and net not in ("vdd", "vss"):
                    self.upper.append(net)
            if device[6] not in self.lower:
                self.lower.append(device[6])
        rank = {net: k for k, net in enumerate(order)}
        self.upper.sort(key=lambda net: rank.get(net, len(rank)))
        self.lower.sort(key=lambda net: rank.get(net, len(rank)))
        self.risers = [net for net in self.lower if net in self.upper or net in ("vdd", "vss")]
        self.ports = list(ports) + [f"{net}_low" for net in low]

        # placement
        x = dx + 0.6
        self.ring_x = []
        self.placed = []
        top = max(device[2] / device[4] for device in devices)
        groups = [("pmos", [device for device in devices if device[0] in left]),
                  ("nmos", [device for device in devices if device[1] == "nmos"]),
                  ("pmos", [device for device in devices if device[1] == "pmos" and device[0] not in left])]
        for kind, group in groups:
            if not group:
                continue
            if self.ring_x and self.ring_x[-1][0] == "pmos" and kind == "nmos":
                x += 1.2  # same well spacing as after an NMOS ring
            margin = 0.9 if kind == "nmos" else 1.3
            start = x
            x += RING + margin
            for device in group:
                self.placed.append((device, self.place(device, x)))
                x = self.placed[-1][1]["right"] + 0.8
            x += margin - 0.8 + RING
            self.ring_x.append((kind, start, x))
            x += 1.6 if kind == "nmos" else 0.4
        self.right = x + 0.6
        self.width = self.right - dx

        # vertical plan
        self.ring_bottom = dy - 1.5
        self.ring_top = dy + top + 0.9 + RING
        self.upper_y = self.stack(self.upper, self.ring_top + 0.7, TRACK, spread)
        self.lower_y = self.stack(self.lower, self.ring_bottom - 0.5, -TRACK, spread)
        highest = max(self.upper_y.values(), default=self.ring_top)
        self.vss_y = rail_y if rail_y is not None else highest + 0.8
        assert self.vss_y >= highest + 0.8, "rail over a track"
        self.vdd_y = self.vss_y + 1.0
        self.top = self.vdd_y + 0.5
        self.bottom = min(self.lower_y.values()) - 0.5
        self.draw()

    @staticmethod
    def stack(nets, start, pitch, spread):
        """Track positions, a whole extra pitch on each side of a net in spread."""
        places, y = {}, start
        for k, net in enumerate(nets):
            if k and (net in spread or nets[k - 1] in spread):
                y += pitch
            places[net] = round(y, 3)
            y += pitch
        return places

    def place(self, device, x):
        name, kind, w, l, fingers = device[:5]
        variant = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, self.dy)))
        columns = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                          for s in variant.shapes(layout.layer(*METAL[1])).each() if not s.is_text()})
        gates = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3), round(s.dbox.bottom, 3))
                        for s in variant.shapes(layout.layer(*POLY)).each() if not s.is_text()})
        return {"x": x, "columns": columns, "gates": gates, "right": x + variant.dbbox_per_layer(layout.layer(*ACTIV)).right}

    def draw(self):
        cell, dy = self.cell, self.dy
        left, right = self.dx, self.right
        hwire(cell, 2, left, right, self.vss_y, 0.6)
        hwire(cell, 2, left, right, self.vdd_y, 0.6)
        reach = {}

        for (device, spot) in self.placed:
            name, kind, w, l, fingers, drain, gate, source = device
            x = spot["x"]
            for k, (c1, c2, ctop) in enumerate(spot["columns"]):
                net = source if k % 2 == 0 else drain
                center = x + (c1 + c2) / 2
                target = self.rail(net)
                rect(cell, METAL[1], center - 0.08, dy + ctop - 0.1, center + 0.08, target)
                via(cell, 1, center, target, horizontal_below=False)
                reach.setdefault(target, []).append(center)

            # gate strap below the active, one contact at the middle
            g1, g2 = x + spot["gates"][0][0], x + spot["gates"][-1][1]
            middle = (g1 + g2) / 2
            for (p1, p2, pbottom) in spot["gates"]:
                rect(cell, POLY, x + p1, dy - 0.45, x + p2, dy + pbottom + 0.01)
            rect(cell, POLY, min(g1, middle - 0.15), dy - 0.75, max(g2, middle + 0.15), dy - 0.45)
            rect(cell, CONT, middle - 0.08, dy - 0.68, middle + 0.08, dy - 0.52)
            rect(cell, METAL[1], middle - 0.13, dy - 0.73, middle + 0.13, dy - 0.47)
            target = self.lower_y[gate]
            rect(cell, METAL[1], middle - 0.08, target, middle + 0.08, dy - 0.5)
            via(cell, 1, middle, target, horizontal_below=False)
            reach.setdefault(target, []).append(middle)

        # risers and port drops on M3, each near its own net and clear of the others
        taken = []

        def clear_of_others(x):
            x = round(x, 2)
            while any(abs(x - other) < DROP for other in taken):
                x += DROP
            taken.append(x)
            return x

        for net in self.risers:
            low, high = self.lower_y[net], self.rail(net)
            xs = sorted(reach.get(low, []) + reach.get(high, []))
            x = clear_of_others(xs[len(xs) // 2])
            vwire(cell, 3, x, low, high)
            via(cell, 2, x, low)
            via(cell, 2, x, high)
            reach[low].append(x)
            reach.setdefault(high, []).append(x)
        self.drop_x = {}
        for net in self.ports:
            xs = sorted(reach[self.track(net)])
            self.drop_x[net] = clear_of_others(xs[len(xs) // 2])
            reach[self.track(net)].append(self.drop_x[net])

        for y in list(self.upper_y.values()) + list(self.lower_y.values()):
            hwire(cell, 2, min(reach[y]) - 0.3, max(reach[y]) + 0.3, y)

        for kind, x1, x2 in self.ring_x:
            y1, y2 = self.ring_bottom, self.ring_top
            ring(cell, x1, y1, x2, y2, kind == "nmos")

            # The ring's top and bottom carry no continuous Metal1, so a tie goes into every
            # gap between devices to keep the tap diffusion within 6 um of a contact (LU.d).
            edges = sorted((spot["x"], spot["right"]) for device, spot in self.placed if x1 < spot["x"] < x2)
            for (left_device, right_device) in zip(edges, edges[1:]):
                middle = (left_device[1] + right_device[0]) / 2
                tie(cell, middle, y1 + RING / 2)
                tie(cell, middle, y2 - RING / 2)
            rail = self.vss_y if kind == "nmos" else self.vdd_y
            for x in (x1 + RING / 2, x2 - RING / 2):
                rect(cell, METAL[1], x - 0.13, y2 - 0.2, x + 0.13, rail)
                via(cell, 1, x, rail, horizontal_below=False)
            if kind == "pmos":
                rect(cell, NWELL, x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)

    def drops(self, nets):
        """Places in x where the level above comes down onto each port track."""
        return {net: self.drop_x[net] for net in nets}

    def rail(self, net):
        return self.vss_y if net == "vss" else self.vdd_y if net == "vdd" else self.upper_y[net]

    def track(self, net):
        if net.endswith("_low"):
            return self.lower_y[net[:-4]]
        return self.upper_y.get(net, self.lower_y.get(net))


def devices(table):
    rows = []
    for line in table.strip().splitlines():
        name, kind, w, l, fingers, drain, gate, source = line.split()
        rows.append((name, kind, float(w), float(l), int(fingers), drain, gate, source))
    return rows


# subcells
# The switches sit at the NMOS/PMOS boundary with the out caps beside them and the mid caps and
# balance loads outside those, so mid, out and in stay short. The PMOS band selects get a ring
# of their own at the NMOS end, which brings in and out 18 to 20 um from the PMOS end.
DCELL = devices("""
XBN1 nmos 8 0.13 2 x1 band1 vss
XYN1 nmos 1 0.13 1 y1 x1 vss
XBN0 nmos 4 0.13 1 x0 band0 vss
XYN0 nmos 1 0.13 1 y0 x0 vss
XMN1 nmos 16 0.26 4 n1 vcn vss
XMN3 nmos 16 0.26 4 n2 vcn vss
XBL2 nmos 2.5 0.13 5 vss mid vss
XCB1 nmos 1.6 1 1 x1 mid x1
XCA1 nmos 0.64 1 1 x0 mid x0
XCB3 nmos 1.6 1 1 x1 out x1
XCA3 nmos 0.64 1 1 x0 out x0
XMN4 nmos 2.5 0.13 1 out mid n2
XMN2 nmos 2.5 0.13 1 mid in n1
XMP2 pmos 4 0.13 1 mid in p1
XMP4 pmos 4 0.13 1 out mid p2
XCA4 pmos 0.64 1 1 y0 out y0
XCB4 pmos 1.6 1 1 y1 out y1
XCA2 pmos 0.64 1 1 y0 mid y0
XCB2 pmos 1.6 1 1 y1 mid y1
XBL1 pmos 5 0.13 5 vdd mid vdd
XMP1 pmos 16 0.26 4 p1 vcp vdd
XMP3 pmos 16 0.26 4 p2 vcp vdd
XYP0 pmos 4 0.13 1 y0 x0 vdd
XBP0 pmos 1 0.13 1 x0 band0 vdd
XYP1 pmos 8 0.13 2 y1 x1 vdd
XBP1 pmos 1 0.13 1 x1 band1 vdd
""")

# The enable devices meet at the NMOS/PMOS boundary, which keeps the output on nm short.
TRIMBANK = devices("""
XN0 nmos 0.15 0.13 1 code0b code0 vss
XN1 nmos 0.15 0.13 1 code1b code1 vss
XNC0 nmos 0.15 0.13 1 nd0 code0b vss
XNC1 nmos 0.15 0.13 1 nd1 code1b vss
XND0 nmos 0.15 0.5 1 nd0 in vss
XND1 nmos 0.15 0.5 1 nd1 in vss
XND2 nmos 0.15 0.5 1 nd1 in vss
XNE0 nmos 0.15 0.13 1 out code0 nd0
XNE1 nmos 0.3 0.13 1 out code1 nd1
XPE0 pmos 0.3 0.13 1 out code0b pu0
XPE1 pmos 0.6 0.13 1 out code1b pu1
XPU0 pmos 0.3 0.5 1 pu0 in vdd
XPU1 pmos 0.3 0.5 1 pu1 in vdd
XPU2 pmos 0.3 0.5 1 pu1 in vdd
XPC0 pmos 0.15 0.13 1 pu0 code0 vdd
XPC1 pmos 0.15 0.13 1 pu1 code1 vdd
XP0 pmos 0.3 0.13 1 code0b code0 vdd
XP1 pmos 0.3 0.13 1 code1b code1 vdd
""")

UNIT = devices("""
XMN nmos 1 0.13 1 out in vss
XMP pmos 2 0.13 1 out in vdd
""")

OUT = devices("""
XMN nmos 2 0.13 1 out in vss
XMP pmos 4 0.13 1 out in vdd
""")

CELLLOAD = devices("""
XMN nmos 2 0.13 1 vss in vss
XMP pmos 3 0.13 1 vdd in vdd
""")

ROWLOAD = devices("""
XMN nmos 2.5 0.13 1 vss in vss
XMP pmos 4 0.13 1 vdd in vdd
""")

SENSE = devices("""
XMN1 nmos 4 0.3 1 mid in vss
XMN2 nmos 1 0.3 1 out mid vss
XMP1 pmos 1 0.3 1 mid in vdd
XMP2 pmos 8 0.15 2 out mid vdd
""")

# top-level device groups
INPUT = devices("""
XNI1 nmos 1 0.13 1 clkb clk vss
XNI2 nmos 1 0.13 1 a clkb vss
XPI1 pmos 2 0.13 1 clkb clk vdd
XPI2 pmos 2 0.13 1 a clkb vdd
""")

LOADS_RA = devices("""
XKDL nmos 0.15 5 1 ndl vdd vss
XCNA nmos 4 0.5 1 vss na vss
XCRA nmos 4 0.5 1 vss ra vss
""")

LOADS_NM = devices("""
XCNM nmos 4 0.5 1 vss nm vss
""")

LOADS_RB = devices("""
XCRB nmos 4 0.5 1 vss rb vss
XCNB nmos 4 0.5 1 vss nb vss
XKDE nmos 0.15 5 1 nde vdd vss
""")


def trial(table, ports=()):
    """A device group built once and thrown away, for its sizes and tracks."""
    scratch = layout.create_cell("scratch")
    row = Row(scratch, table, ports=ports)
    layout.delete_cell(scratch.cell_index())
    return row


def measure(table, ports=()):
    """Width and lowest rail of a device group."""
    row = trial(table, ports)
    return row.width, row.vss_y


class Block:
    """Top cell: rows of instances and device groups, M4 buses per row, M5 trunks between rows."""

    def __init__(self):
        self.cell = layout.create_cell("interp")
        self.taps = {}
        self.rows = []
        self.rails = []
        self.short_rails = []

    def tap(self, net, row, x, y, level=2):
        self.taps.setdefault(net, []).append((row, x, y, level))

    def put(self, cell, row, x, y, pins, mirror=False, row_index=None, flip=False):
        if flip:
            trans = pya.DTrans(pya.DTrans.R180, x + row.right, y) if mirror else pya.DTrans(pya.DTrans.M0, x, y)
        else:
            trans = pya.DTrans(pya.DTrans.M90, x + row.right, y) if mirror else pya.DTrans(x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        for port, local_x in row.drops(list(pins)).items():
            point = trans * pya.DPoint(local_x, row.track(port))
            self.tap(pins[port], row_index, point.x, point.y)
        return trans

    def group(self, table, row_index, x, y, rail_y, pins):
        row = Row(self.cell, table, rail_y=rail_y, dx=x, dy=y, ports=pins)
        for net, local_x in row.drops(pins).items():
            self.tap(net, row_index, local_x, row.track(net))
        return row


# subcells
def subcell(name, table, ports, rail_y=None, order=(), spread=(), low=(), left=()):
    cell = layout.create_cell(name)
    return cell, Row(cell, table, rail_y=rail_y, ports=ports, order=order, spread=spread, low=low, left=left)


# mid and out take tracks near the devices, and they and in keep a free pitch on each side,
# because the coupling between mid and out counts twice across the inverting stage. in runs
# between mid and out, and out also has a port on its lower track, next to in.
dcell_cell, dcell = subcell("dcell", DCELL, ["in", "out", "vcn", "vcp", "band0", "band1"],
                            order=["mid", "in", "out", "vcn", "n1", "x0", "p1", "band0", "y0", "x1", "vcp",
                                   "y1", "band1", "n2", "p2"], spread=["mid", "out", "in"], low=["out"],
                            left=["XYP1", "XBP1", "XYP0", "XBP0"])

load_cell, load = subcell("interp_cellload", CELLLOAD, ["in"])
trim_cell, trim = subcell("trimbank", TRIMBANK, ["in", "out", "code0", "code1"],
                          order=["out", "code0b", "code1b", "pu0", "nd0", "pu1", "nd1", "in"], spread=["out", "in"])
out_cell, output = subcell("interp_out", OUT, ["in", "out"])
sense_cell, sense = subcell("interp_sense", SENSE, ["in", "out"], order=["in", "mid", "out"])
rowload_cell, rowload = subcell("interp_rowload", ROWLOAD, ["in"], rail_y=sense.vss_y)

block = Block()
top = block.cell
GAP = 1.0
DCELL_PINS = ("vcn", "vcp", "band0", "band1")


def dcell_pins(net_in, net_out, out="out"):
    return dict({"in": net_in, out: net_out}, **{pin: pin for pin in DCELL_PINS})


# row widths
input_width, _ = measure(INPUT, ["clk", "a"])
PINS_RA = ["ndl", "na", "ra"]
PINS_NM = ["nm"]
PINS_RB = ["rb", "nb", "nde"]
loads_ra_width, loads_rail = measure(LOADS_RA, PINS_RA)
loads_nm_width, _ = measure(LOADS_NM, PINS_NM)
loads_rb_width, _ = measure(LOADS_RB, PINS_RB)
unit_cell, unit = subcell("interp_unit", UNIT, ["in", "out"], rail_y=loads_rail)
# xd0 and xd1 are mirrored about the middle, xd0's output above xda's input and xd1's above xdr's.
# xl1 sits as far right of xd1's output as xd1's input is of xd0's, and 20 um further, because
# the cell load's own input wiring is about 0.8 fF less than a dcell's.
input_row = trial(INPUT, ["clk", "a"])
LOAD_EXTRA = 20.0
REFERENCE_RUN = 2 * dcell.right - dcell.drop_x["in"] - dcell.drop_x["out_low"] + GAP
load_x = GAP / 2 + dcell.right - dcell.drop_x["out_low"] + REFERENCE_RUN + LOAD_EXTRA - load.drop_x["in"]
input_x = -GAP / 2 - dcell.right + dcell.drop_x["in"] - 1.0 - input_width
widths = [
    2 * dcell.width + GAP,
    2 * dcell.width + GAP,
    4 * trim.width + 3 * GAP,
    loads_ra_width + loads_rb_width + loads_nm_width + 6 * unit.width + 8 * GAP,
    2 * (3 * (sense.width + GAP) + rowload.width + GAP),
]
CENTER = round(max(widths) / 2, 1)
LEFT = -6.5
# xl1 can reach past the widest row, and the right-hand trunks then move out past it.
EDGE = max(2 * CENTER, round(CENTER + load_x + load.right + GAP, 1))
RIGHT = EDGE + 6.5

# reference pair over the ramps
# The input buffer and xl1 sit in the gap below the pair, the buffer under xd0's input and xl1
# flipped so that its input faces xd1. Their rails reach only the nearer trunks.
y = -dcell.top
block.put(dcell_cell, dcell, CENTER - GAP / 2 - dcell.width, y, dcell_pins("a", "c0", "out_low"), row_index=0)
block.put(dcell_cell, dcell, CENTER + GAP / 2, y, dcell_pins("c0", "c1", "out_low"), mirror=True, row_index=0)
gap_top = y + dcell.bottom - GAP
input_y = gap_top - input_row.top
block.group(INPUT, 0, CENTER + input_x, input_y, None, ["clk", "a"])
load_y = gap_top + load.bottom
block.put(load_cell, load, CENTER + load_x, load_y, {"in": "c1"}, row_index=0, flip=True)
block.short_rails += [("vss", input_y + input_row.vss_y, CENTER + input_x + input_width, "left"),
                      ("vdd", input_y + input_row.vdd_y, CENTER + input_x + input_width, "left"),
                      ("vss", load_y - load.vss_y, CENTER + load_x, "right"),
                      ("vdd", load_y - load.vdd_y, CENTER + load_x, "right")]
block.rows.append((min(input_y + input_row.bottom, load_y - load.top), y + dcell.top))
block.rails.append((y + dcell.vss_y, y + dcell.vdd_y))

# ramp cells
y = block.rows[-1][0] - GAP + dcell.bottom
ramp_early = block.put(dcell_cell, dcell, CENTER - GAP / 2 - dcell.width, y, dcell_pins("c0", "ra"),
                       row_index=1, flip=True)
ramp_late = block.put(dcell_cell, dcell, CENTER + GAP / 2, y, dcell_pins("c1", "rb"), mirror=True,
                      row_index=1, flip=True)
block.rows.append((y - dcell.top, y - dcell.bottom))
block.rails.append((y - dcell.vss_y, y - dcell.vdd_y))

# trim banks, dummies outside
y = block.rows[-1][0] - GAP - trim.top
half = GAP / 2
early = block.put(trim_cell, trim, CENTER - half - trim.width, y,
                  {"in": "ra", "out": "nm", "code0": "trim_e0", "code1": "trim_e1"}, row_index=2)
block.put(trim_cell, trim, CENTER - half - 2 * trim.width - GAP, y,
          {"in": "ra", "out": "ndl", "code0": "trim_l0", "code1": "trim_l1"}, row_index=2)
late = block.put(trim_cell, trim, CENTER + half, y,
                 {"in": "rb", "out": "nm", "code0": "trim_l0", "code1": "trim_l1"}, mirror=True, row_index=2)
block.put(trim_cell, trim, CENTER + half + trim.width + GAP, y,
          {"in": "rb", "out": "nde", "code0": "trim_e0", "code1": "trim_e1"}, mirror=True, row_index=2)
block.rows.append((y + trim.bottom, y + trim.top))

# nm runs through the trim row to both banks. na and nb each get an open M4 branch into that row
# out to the same bank output, so the three driver outputs carry about the same wiring and the
# midpoint is not late against the ends.
for net, trans in (("na", early), ("nb", late)):
    point = trans * pya.DPoint(trim.drop_x["out"], trim.track("out"))
    block.tap(net, 2, point.x, point.y, level=None)
block.rails.append((y + trim.vss_y, y + trim.vdd_y))

# end and midpoint drivers with their loads
y = block.rows[-1][0] - GAP - unit.top
rail = y + unit.vss_y
x = CENTER - loads_nm_width / 2
for k, (net_in, net_out) in enumerate((("ra", "nm"), ("ra", "na"), ("ra", "na"))):
    block.put(unit_cell, unit, x - (k + 1) * (unit.width + GAP), y, {"in": net_in, "out": net_out}, row_index=3)
for k, (net_in, net_out) in enumerate((("rb", "nm"), ("rb", "nb"), ("rb", "nb"))):
    block.put(unit_cell, unit, CENTER + loads_nm_width / 2 + GAP + k * (unit.width + GAP), y,
              {"in": net_in, "out": net_out}, mirror=True, row_index=3)
loads = [block.group(LOADS_NM, 3, x, y, rail, PINS_NM),
         block.group(LOADS_RA, 3, x - 3 * (unit.width + GAP) - GAP - loads_ra_width, y, rail, PINS_RA),
         block.group(LOADS_RB, 3, CENTER + loads_nm_width / 2 + 3 * (unit.width + GAP) + GAP, y, rail, PINS_RB)]

block.rows.append((min([y + unit.bottom] + [group.bottom for group in loads]), y + unit.top))
block.rails.append((rail, rail + 1.0))

# string and source resistors, one array with a dummy at each end
LENGTH = 20.0
SOURCE = source_width("XS0")
assert source_width("XS2") == SOURCE, "XS0 and XS2 are drawn as one matched pair"
assert source_width("XSB") == SOURCE, "XSB is drawn with XS0 and XS2"
RESISTORS = [("dummy", 0.5, "vss", "vss"), ("XR1", 0.5, "na", "n1"), ("XR2", 0.5, "nm", "n1"),
             ("XS0", SOURCE, "na", "s0"), ("XS2", SOURCE, "nm", "s2"), ("XSB", SOURCE, "nb", "sb"),
             ("XR3", 0.5, "nm", "n3"), ("XR4", 0.5, "nb", "n3"), ("dummy", 0.5, "vss", "vss")]
PITCH = 2.2
span = PITCH * (len(RESISTORS) - 1) + RESISTORS[-1][1]
ring_left = CENTER - span / 2 - 1.4 - RING
ring_right = CENTER + span / 2 + 1.4 + RING
y_top = block.rows[-1][0] - GAP - 2.5
y = y_top - 1.2 - RING - 0.8 - LENGTH
ring_bottom = y - 0.8 - 1.2 - RING
ring(top, ring_left, ring_bottom, ring_right, y_top, True, full=True)
vss_rail = y_top + 1.0
for x in (ring_left + RING / 2, ring_right - RING / 2):
    rect(top, METAL[1], x - 0.13, y_top - 0.2, x + 0.13, vss_rail)
    via(top, 1, x, vss_rail, horizontal_below=False)
for k, (name, width, upper, lower) in enumerate(RESISTORS):
    x = CENTER - span / 2 + k * PITCH
    variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{LENGTH:g}u", "b": "0"})
    top.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
    middle = x + width / 2
    for net, contact in ((upper, y + LENGTH + 0.28), (lower, y - 0.28)):
        if net == "vss":
            edge = ring_left + RING / 2 if k == 0 else ring_right - RING / 2
            rect(top, METAL[1], edge, contact - 0.15, middle, contact + 0.15)
            continue
        via(top, 1, middle, contact)
        rect(top, METAL[2], middle - 0.2, contact - 0.2, middle + 0.2, contact + 0.2)
        via(top, 2, middle, contact, horizontal_below=False)
        block.tap(net, 4, middle, contact, level=3)
block.rows.append((ring_bottom, vss_rail + 0.5))
block.rails.append((vss_rail, None))

# row drivers, iclk0 to iclk3 mirrored about the middle, and the sense row's driver on the right
# Each driver sits over its sense inverter, so the row clock's own wire down to the bottom edge
# passes the inverter's input track, and every row clock carries the same wiring.
y = block.rows[-1][0] - GAP - output.top
PITCH_SENSE = sense.width + GAP
sense_x = {net: CENTER + (k - 2) * PITCH_SENSE - GAP / 2 + (GAP if k >= 2 else 0)
           for k, net in enumerate(("iclk1", "iclk0", "iclk2", "iclk3", "iclkb"))}
for net_in, net_out in (("s0", "iclk0"), ("n1", "iclk1"), ("s2", "iclk2"), ("n3", "iclk3"), ("sb", "iclkb")):
    mirror = net_out not in ("iclk0", "iclk1")
    wire_x = sense_x[net_out] + sense.drop_x["in"]
    x = wire_x - output.right + output.drop_x["out"] if mirror else wire_x - output.drop_x["out"]
    block.put(out_cell, output, x, y, {"in": net_in, "out": net_out}, mirror=mirror, row_index=5)
block.rows.append((y + output.bottom, y + output.top))
block.rails.append((y + output.vss_y, y + output.vdd_y))

# sense inverters, dummies on rows 1 and 3, and the sense row's load beside its inverter
y = block.rows[-1][0] - GAP - sense.top
sense_pins = {"iclk0": "sense_a", "iclk2": "sense_m", "iclkb": "sense_b"}
for net, x in sense_x.items():
    pins = {"out": sense_pins[net]} if net in sense_pins else {}
    block.put(sense_cell, sense, x, y, pins, row_index=6)
rowload_x = sense_x["iclkb"] + PITCH_SENSE
block.put(rowload_cell, rowload, rowload_x, y, {}, row_index=6)
in_track = y + sense.track("in")
assert rowload.track("in") == sense.track("in"), "the row load's input track must meet the inverter's"
hwire(top, 2, sense_x["iclkb"] + sense.drop_x["in"], rowload_x + rowload.drop_x["in"], in_track)
block.rows.append((y + sense.bottom, y + sense.top))
block.rails.append((y + sense.vss_y, y + sense.vdd_y))

# sense_a and sense_m leave on the left edge and sense_b on the right. The bus of sense_b runs
# on inwards past its tap by SENSE_STUB, set from the extracted netlist, because the buses of
# sense_a and sense_m lie side by side and load each other. sense_a still carries about 2 fF more
# than sense_m, from the row clock wires that its bus crosses.
SENSE_STUB = 40.0
(_, middle_x, middle_y, _), = block.taps["sense_m"]
run = middle_x - LEFT
block.tap("sense_b", 6, round(RIGHT - run - SENSE_STUB, 2), middle_y, level=None)

# load balance plates
# Metal3 plates over Metal2 tied to vss, in free space at the row ends. Their areas were set
# from the extracted netlist so that na, nm and nb carried the same wiring capacitance within
# about 0.5 fF, because a few fF on nm alone moved the midpoint by over 10 ps at ss. With the
# sense inverters on the row clocks and XSB on nb, na, nm and nb are again within 0.3 fF.
# Check them again whenever the routing changes.
BALANCE = {"na": (4, 72.0), "nb": (4, 66.0)}
PLATE_WIDTH = 5.0
plates = []
for net, (row, area) in BALANCE.items():
    height = round(area / PLATE_WIDTH, 2)
    rail = block.rails[row][0]
    if row == 4:
        x = ring_left - 2.0 - PLATE_WIDTH / 2 if net == "na" else ring_right + 2.0 + PLATE_WIDTH / 2
    else:
        x = CENTER + GAP / 2 + dcell.width + 1.5 + PLATE_WIDTH / 2
    x = round(x, 2)
    plates.append((net, row, x, rail - 0.8 - height, rail - 0.8))
    block.tap(net, row, x, rail - 0.8 - height / 2, level=None)

# The ramps need less than a plate, so the bus of one runs on past its ramp cell output,
# outwards. ra is left about 2.6 fF above rb, because the na to nb span otherwise came out
# longer than one cell delay at tt and ff.
RAMP_STUB = ("ra", 64.0)
for net, trans in (("ra", ramp_early), ("rb", ramp_late)):
    if net == RAMP_STUB[0]:
        point = trans * pya.DPoint(dcell.drop_x["out"] - RAMP_STUB[1], dcell.track("out"))
        block.tap(net, 1, round(point.x, 2), point.y, level=None)

# supplies: M2 rails per row, M3 trunks outside both edges
BOTTOM = block.rows[-1][0] - 1.0
TOP = block.rows[0][1]
trunks = {"vss": (-2.5, EDGE + 2.5), "vdd": (-4.5, EDGE + 4.5)}
for net, (x_left, x_right) in trunks.items():
    for x in (x_left, x_right):
        vwire(top, 3, x, BOTTOM, TOP, 1.5)
    rect(top, (30, 2), x_left - 0.75, BOTTOM, x_left + 0.75, BOTTOM + 1.5)
    top.shapes(layout.layer(30, 25)).insert(pya.DText(net, pya.DTrans(x_left, BOTTOM + 0.75)))
for net, rail_y, end, side in block.short_rails:
    outer = trunks["vdd"][0] - 0.75 if side == "left" else trunks["vdd"][1] + 0.75
    hwire(top, 2, outer, end, rail_y, 0.6)
    x = trunks[net][0 if side == "left" else 1]
    for offset in (-0.5, 0.0, 0.5):
        via(top, 2, x + offset, rail_y)
for vss_y, vdd_y in block.rails:
    for net, rail_y in (("vss", vss_y), ("vdd", vdd_y)):
        if rail_y is None:
            continue
        hwire(top, 2, trunks["vdd"][0] - 0.75, trunks["vdd"][1] + 0.75, rail_y, 0.6)
        for x in trunks[net]:
            for offset in (-0.5, 0.0, 0.5):
                via(top, 2, x + offset, rail_y)

# row clocks straight down to the bottom edge past their sense inputs, all five the same length
for net in ("iclk0", "iclk1", "iclk2", "iclk3", "iclkb"):
    (row, x, y, level), = block.taps.pop(net)
    via(top, 2, x, y)
    via(top, 2, x, in_track)
    vwire(top, 3, x, BOTTOM, y)
    if net != "iclkb":
        rect(top, (30, 2), x - WIRE / 2, BOTTOM, x + WIRE / 2, BOTTOM + 0.5)
        top.shapes(layout.layer(30, 25)).insert(pya.DText(net, pya.DTrans(x, BOTTOM + 0.25)))

# M4 buses, one slot per net and row, nearest its taps
WIDE = {"vcn": 1.0, "vcp": 1.0}
FAST = {"a", "c0", "c1", "ra", "rb", "nm"}
PAIR = {"c0", "c1"}
PORTS_LEFT = ["clk", "vcn", "vcp", "band0", "band1", "trim_e0", "trim_e1", "sense_a", "sense_m"]
PORTS_RIGHT = ["trim_l0", "trim_l1", "sense_b"]
used = {}
bus_y = {}
# c0 and c1 go first, so that their slots are alike
for net in sorted(block.taps, key=lambda net: (net not in PAIR, net)):
    for row in sorted({tap[0] for tap in block.taps[net]}):
        low, high = block.rows[row]
        width = WIDE.get(net, BUS)
        mean = sum(tap[2] for tap in block.taps[net] if tap[0] == row) / sum(1 for tap in block.taps[net] if tap[0] == row)
        slots = [round(high - 0.8 - k * 0.1, 3) for k in range(int(round((high - low - 1.2) / 0.1, 6)))]
        taken = used.setdefault(row, [])
        space = 2.4 if net in PAIR else 1.2 if net in FAST else 0.5

        # rounded, so that a row picks the same slots wherever it sits
        free = [slot for slot in slots if all(abs(slot - other) >= (width + w2) / 2 + max(space, gap) - 1e-6
                                              for other, w2, gap in taken)]
        best = min(free, key=lambda slot: (round(abs(slot - mean), 6), -slot))
        taken.append((best, width, space))
        bus_y[net, row] = best

# M5 trunks between rows
# c0 and c1 drop between the reference output and the ramp input below it, so the ramp row
# carries almost no bus
trunk_at = {}
for net in sorted(PAIR):
    source = [tap[1] for tap in block.taps[net] if tap[0] == 0]
    ramp = [tap[1] for tap in block.taps[net] if tap[0] == 1]
    nearest = min(source, key=lambda x: abs(x - ramp[0]))
    trunk_at[net] = round((nearest + ramp[0]) / 2, 2)
trunk_x = {}
spans = []
for net in sorted(block.taps):
    rows = sorted({tap[0] for tap in block.taps[net]})
    if len(rows) < 2:
        continue
    width = 2.0 if net in WIDE else 0.4
    y1, y2 = bus_y[net, rows[-1]], bus_y[net, rows[0]]
    x = trunk_at.get(net, round(sum(tap[1] for tap in block.taps[net]) / len(block.taps[net]), 1))
    while any(abs(x - other) < (width + w2) / 2 + 0.6 and y1 < o2 + 1 and o1 - 1 < y2 for other, w2, o1, o2 in spans):
        x += 0.8
    spans.append((x, width, y1, y2))
    trunk_x[net] = x
    vwire(top, 5, x, y1 - 0.3, y2 + 0.3, width)
    for row in rows:
        via(top, 4, x, bus_y[net, row])

for net, taps in block.taps.items():
    width = WIDE.get(net, BUS)
    for row in sorted({tap[0] for tap in taps}):
        y = bus_y[net, row]
        xs = [tap[1] for tap in taps if tap[0] == row] + ([trunk_x[net]] if net in trunk_x else [])
        if net in PORTS_LEFT and row == min(tap[0] for tap in taps):
            xs.append(LEFT)
            rect(top, (50, 2), LEFT, y - width / 2, LEFT + 0.5, y + width / 2)
            top.shapes(layout.layer(50, 25)).insert(pya.DText(net, pya.DTrans(LEFT + 0.25, y)))
        if net in PORTS_RIGHT and row == min(tap[0] for tap in taps):
            xs.append(RIGHT)
            rect(top, (50, 2), RIGHT - 0.5, y - width / 2, RIGHT, y + width / 2)
            top.shapes(layout.layer(50, 25)).insert(pya.DText(net, pya.DTrans(RIGHT - 0.25, y)))
        hwire(top, 4, min(xs) - 0.3, max(xs) + 0.3, y, width)
        for tap_row, x, tap_y, level in taps:
            if tap_row != row or level is None:
                continue
            if level == 2:
                via(top, 2, x, tap_y)
            low = min(tap_y, y) - 0.2
            vwire(top, 3, x, low, max(tap_y + 0.2, y + 0.2, low + 0.7))
            via(top, 3, x, y, horizontal_below=False)

for net, row, x, y1, y2 in plates:
    rect(top, METAL[2], x - PLATE_WIDTH / 2 - 0.3, y1 - 0.3, x + PLATE_WIDTH / 2 + 0.3, block.rails[row][0])
    rect(top, METAL[3], x - PLATE_WIDTH / 2, y1, x + PLATE_WIDTH / 2, y2)
    y = bus_y[net, row]
    vwire(top, 3, x, min(y - 0.2, y1), max(y + 0.2, y2))
    via(top, 3, x, y, horizontal_below=False)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"interp {box.width():.1f} x {box.height():.1f} um")

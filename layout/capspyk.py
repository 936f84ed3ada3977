import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/capspyk.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
LABEL = 25


class Device:
    """A placed MOS PCell. A turned device has a vertical channel, with its contacts below and above it."""

    def __init__(self, sheet, kind, w, l, x, y, turned=False, fingers=1):
        self.sheet, self.l, self.turned = sheet, l, turned
        master = sheet.pcell(kind, w=f"{round(w * fingers, 3)}u", l=f"{l}u", ng=str(fingers))
        activ = sheet.extent(master, "activ")

        # placed by the lower left corner of the active area
        if turned:
            trans = db.DTrans(1, False, x + activ.top, y - activ.left)
        else:
            trans = db.DTrans(x - activ.left, y - activ.bottom)
        sheet.cell.insert(db.DCellInstArray(master.cell_index(), trans))
        self.activ = trans * activ
        self.poly = trans * sheet.extent(master, "poly")
        gates = {(round(box.left, 3), round(box.bottom, 3)): box for box in (trans * box for box in sheet.boxes(master, "poly"))}
        self.gates = [gates[key] for key in sorted(gates, key=lambda key: (key[1], key[0]))]
        centres = [trans * box.center() for box in sheet.boxes(master, "cont")]
        middle = self.activ.center()
        if turned:
            ends = sorted({round(point.y, 3) for point in centres})
            self.ends = [db.DPoint(middle.x, end) for end in ends]
        else:
            ends = sorted({round(point.x, 3) for point in centres})
            self.ends = [db.DPoint(end, middle.y) for end in ends]

    @property
    def left(self):
        return self.ends[0]

    @property
    def right(self):
        return self.ends[-1]

    @property
    def gate_x(self):
        return self.poly.center().x

    @property
    def gate_y(self):
        return self.poly.center().y

    def gate(self, side="up", reach=0.32, shift=0.0):
        """Draws a contacted poly pad beyond the end of the channel and returns its centre. Shift moves the pad
        along a long gate."""
        neck = min(self.l, 0.3) / 2
        if side in ("up", "down"):
            x = self.gate_x + shift
            y = self.activ.top + reach if side == "up" else self.activ.bottom - reach
            edge = self.poly.top if side == "up" else self.poly.bottom
            self.sheet.box("poly", x - neck, edge, x + neck, y)
        else:
            y = self.gate_y + shift
            x = self.activ.right + reach if side == "right" else self.activ.left - reach
            edge = self.poly.right if side == "right" else self.poly.left
            self.sheet.box("poly", edge, y - neck, x, y + neck)
        self.sheet.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.sheet.contact(x, y)
        return db.DPoint(x, y)


class Strip:
    """Devices end to end on one active area, each sharing its first contact with the last of the one before.

    The contact line is the cross coordinate of the lowest contact (highest with anchor "high"), so that
    devices of different widths share whole contacts. Step -1 runs the strip left or down."""

    def __init__(self, sheet, kind, start, line, turned=False, step=1, anchor="low"):
        self.sheet, self.kind, self.turned, self.step, self.anchor = sheet, kind, turned, step, anchor
        self.start, self.line, self.devices = start, line, []

    def add(self, size, space=None):
        w, l = size
        master = self.sheet.pcell(self.kind, w=f"{w}u", l=f"{l}u", ng="1")
        activ = self.sheet.extent(master, "activ")
        contacts = [box.center().y - activ.bottom for box in self.sheet.boxes(master, "cont")]
        contact = max(contacts) if self.anchor == "high" else min(contacts)
        if self.devices:
            self.start = self.end - 0.3 * self.step if space is None else self.end + space * self.step
        low = self.start if self.step > 0 else self.start - activ.width()
        if self.turned:
            device = Device(self.sheet, self.kind, w, l, self.line - activ.height() + contact, low, turned=True)
        else:
            device = Device(self.sheet, self.kind, w, l, low, self.line - contact)
        self.devices.append(device)
        return device

    @property
    def end(self):
        box = self.devices[-1].activ
        if self.turned:
            return box.top if self.step > 0 else box.bottom
        return box.right if self.step > 0 else box.left


class Sheet:
    def __init__(self, layout, cell):
        self.layout, self.cell, self.masters = layout, cell, {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.masters:
            self.masters[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.masters[key]

    def boxes(self, master, name):
        return [shape.dbbox() for shape in master.shapes(self.layer(name)).each()]

    def extent(self, master, name):
        return master.dbbox_per_layer(self.layer(name))

    def length(self, kind, size):
        master = self.pcell(kind, w=f"{size[0]}u", l=f"{size[1]}u", ng="1")
        return self.extent(master, "activ").width()

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, width, *points):
        half = width / 2
        points = [(point.x, point.y) if isinstance(point, db.DPoint) else point for point in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
                raise ValueError(f"{name} wire from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) is not straight")
            self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via(self, x, y, lower="metal1", upper="metal2", pads=None):
        """Draws a via stack. Inner pads are large enough for the minimum metal area, and pads names the metals that get one."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.box(f"via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(first, last + 1):
            if pads is not None and METALS[level] not in pads:
                continue
            half = 0.155 if level in (first, last) else 0.195
            self.box(METALS[level], x - half, y - half, x + half, y + half)

    def lift(self, pad):
        """A via over a contacted poly pad, raised so that its metal1 reaches no lower than the pad's."""
        point = db.DPoint(pad.x, pad.y + 0.05)
        self.box("metal1", pad.x - 0.14, pad.y - 0.13, pad.x + 0.14, point.y + 0.155)
        self.via(point.x, point.y, pads=("metal2",))
        return point

    def patch(self, point, turned=True):
        """Metal1 of minimum area on a contact that no wire reaches."""
        if turned:
            self.box("metal1", point.x - 0.13, point.y - 0.18, point.x + 0.13, point.y + 0.18)
        else:
            self.box("metal1", point.x - 0.18, point.y - 0.13, point.x + 0.18, point.y + 0.13)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, LABEL)).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, kind, w, l, x, y, turned=False, fingers=1):
        return Device(self, kind, w, l, x, y, turned, fingers)

    def hang(self, kind, size, x, middle):
        """A turned device whose contacts stand on x and whose gate is centred on middle."""
        return Strip(self, kind, middle - self.length(kind, size) / 2, x, turned=True).add(size)

    def tie(self, kind, x, y, w=1.0, l=1.0):
        master = self.pcell(kind, w=f"{w}u", l=f"{l}u")
        self.cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(x, y)))


# dac array: two rows of bit units, whose columns share one drain (mem), between two rows of reference
# units. Every group is symmetric about the centre. A digit is a unit of that bit and a dot an empty place.
DAC_BITS = ["32310323", "323.1323"]  # upper row, lower row, west to east
DAC_REFERENCE = 5  # units in each reference row
DAC_UNIT = (0.3, 0.95)
UNIT_PITCH = 0.51
TRACK_PITCH = 0.48


def draw_dac(sheet, x0, y0):
    """Returns the points where mem, iref and vddn leave the array, and the source collectors."""
    w, l = DAC_UNIT
    length = 0.34 + l + 0.34
    pair = 2 * length - 0.3
    count = len(DAC_BITS[0])
    # The columns around the empty place stand 30 nm further apart, so that the gates beside it keep
    # 0.07 um from the active area of the single unit. The spread is symmetric about the centre.
    empty = DAC_BITS[1].index(".")
    spread = [0.03 * sum(1 for gap in (empty - 1, empty, empty + 1) if gap < index) for index in range(count)]
    xs = [x0] + [x0 + 1.4 + UNIT_PITCH * index + spread[index] for index in range(count)]
    # the east column stands one poly space clear of the bit rows, so that mem leaves the array short
    xs.append(xs[-1] + 0.84)
    west, east = xs[0] - 0.5, xs[-1] + 0.8
    y_low = y0 + length + 0.3
    y_bits = y_low + length + 0.3
    y_high = y_bits + pair + 0.3
    y_top = y_high + length + 0.3
    top = y_top + length
    centre = (xs[1] + xs[count] + 0.3) / 2
    reference_x = [centre - 0.15 + UNIT_PITCH * (index - (DAC_REFERENCE - 1) / 2) for index in range(DAC_REFERENCE)]

    # dummy ring, every terminal on vddn
    for y in (y0, y_top):
        for x in xs:
            sheet.device("pmos", w, l, x, y, turned=True)
        sheet.box("poly", west + 0.13, y + 0.34, east - 0.13, y + 0.34 + l)
        sheet.box("cont", xs[0] - 0.30, y + 0.34 + l / 2 - 0.08, xs[0] - 0.14, y + 0.34 + l / 2 + 0.08)
        sheet.box("metal1", west, y + 0.07, east, y + length - 0.07)
    for x in (xs[0], xs[-1]):
        dummies = [sheet.device("pmos", w, l, x, y, turned=True) for y in (y_low, y_high)]
        dummies.append(sheet.device("pmos", w, l, x, y_bits, turned=True, fingers=2))
        pad = (x - 0.37, x) if x == xs[0] else (x + 0.3, x + 0.67)
        for device in dummies:
            for gate in device.gates:
                sheet.box("poly", pad[0], gate.bottom, pad[1], gate.top)
                middle = gate.center().y
                left = pad[0] + 0.07 if x == xs[0] else pad[1] - 0.23
                sheet.box("cont", left, middle - 0.08, left + 0.16, middle + 0.08)
    sheet.box("metal1", west, y0 + 0.07, xs[0] + 0.3, top - 0.07)
    sheet.box("metal1", xs[-1], y0 + 0.07, east, top - 0.07)

    # reference rows
    iref_x = xs[1] - 0.5
    iref_ends = []
    for y, source_end in ((y_low, 1), (y_high, 0)):
        units = [sheet.device("pmos", w, l, x, y, turned=True) for x in reference_x]
        source_y, drain_y = units[0].ends[source_end].y, units[0].ends[1 - source_end].y
        sheet.box("metal1", xs[0] + 0.3, source_y - 0.08, units[-1].right.x + 0.15, source_y + 0.08)
        sheet.box("metal1", iref_x, drain_y - 0.08, units[-1].right.x + 0.15, drain_y + 0.08)
        sheet.via(iref_x, drain_y, pads=("metal1",))
        gate = units[0].gates[0]
        sheet.box("poly", gate.left - 0.19, gate.bottom, units[-1].gates[0].right, gate.top)
        middle = gate.center().y
        sheet.contact(gate.left - 0.04, middle)
        sheet.wire("metal1", 0.26, (gate.left - 0.04, middle), (iref_x, middle))
        sheet.via(iref_x, middle, pads=("metal1",))
        iref_ends += [drain_y, middle]

    # bit rows
    mem_y = y_bits + length - 0.15
    sheet.box("psd", xs[1] - 0.18, y_bits - 0.3, xs[-1], y_bits + pair + 0.3)
    sources = {}
    for column, (upper, lower) in enumerate(zip(*DAC_BITS), start=1):
        x = xs[column]
        if lower == ".":
            device = sheet.device("pmos", w, l, x, y_bits + length - 0.3, turned=True)
            sources[device.ends[1]] = upper
        else:
            device = sheet.device("pmos", w, l, x, y_bits, turned=True, fingers=2)
            sources[device.ends[0]] = lower
            sources[device.ends[2]] = upper
    for row, (low, high) in enumerate(((y_bits + 0.34, y_bits + 0.34 + l), (y_bits + length + 0.04, y_bits + length + 0.04 + l))):
        # over the empty place the strip thins to a link, clear of the unit above it
        sheet.box("poly", xs[1] - 0.37, low, xs[1], high)
        for column in range(1, count + 1):
            if DAC_BITS[1 - row][column - 1] == ".":
                sheet.box("poly", xs[column - 1] + 0.48, low, xs[column + 1] - 0.18, low + 0.13)
            else:
                sheet.box("poly", xs[column] - 0.18, low, xs[column] + 0.48, high)
        middle = (low + high) / 2
        sheet.contact(xs[1] - 0.22, middle)
        sheet.wire("metal1", 0.26, (xs[1] - 0.22, middle), (iref_x, middle))
        sheet.via(iref_x, middle, pads=("metal1",))
        iref_ends.append(middle)
    exit_x = xs[count] + 0.15
    sheet.box("metal1", xs[1] + 0.07, mem_y - 0.08, exit_x, mem_y + 0.08)
    sheet.via(exit_x, mem_y, pads=("metal1",))

    # sources to metal3 tracks over the reference rows
    collectors = {bit: xs[0] - 1.9 - TRACK_PITCH * bit for bit in range(4)}
    tracks = {}
    for below in (True, False):
        points = {point: code for point, code in sources.items() if (point.y < mem_y) == below}
        centre_y = (y_low if below else y_high) + length / 2
        bits = sorted({int(code) for code in points.values()}, reverse=True)
        heights = {bit: centre_y + TRACK_PITCH * (index - (len(bits) - 1) / 2) for index, bit in enumerate(bits)}
        for point, code in points.items():
            y = heights[int(code)]
            sheet.box("metal1", point.x - 0.15, point.y - 0.15, point.x + 0.15, point.y + 0.15)
            sheet.via(point.x, point.y, pads=())
            reach = 0.145 if y > point.y else -0.145
            sheet.wire("metal2", 0.2, (point.x, point.y - reach), (point.x, y + reach))
            sheet.via(point.x, y, "metal2", "metal3", pads=())
            tracks.setdefault((int(code), y), []).append(point.x)
    for (bit, y), places in tracks.items():
        sheet.wire("metal3", 0.2, (collectors[bit], y), (max(places) + 0.05, y))
        sheet.via(collectors[bit], y, "metal2", "metal3", pads=("metal3",))
    sheet.wire("metal2", 0.2, (iref_x, min(iref_ends) - 0.05), (iref_x, top + 0.5))

    # vddn tie and well
    tie_y = mem_y - 0.5
    sheet.tie("ntap1", west - 1.0, tie_y)
    sheet.box("metal1", west - 0.92, tie_y + 0.03, west, tie_y + 0.97)
    sheet.box("nwell", west - 1.25, y0 - 0.31, east + 0.35, top + 0.31)

    return {
        "mem": db.DPoint(exit_x, mem_y),
        "well": east + 0.35,
        "ring": east,
        "iref": db.DPoint(iref_x, top + 0.4),
        "floor": y0 - 0.31,
        "ring_y": y0 + length / 2,
        "vddn": db.DPoint(west + 0.15, y0 + 0.3),
        "collectors": {bit: (collectors[bit], [y for (b, y) in tracks if b == bit]) for bit in range(4)},
    }


# bit rows under the dac, bit 0 at the top, west to east: the two switches of the dac (xsw) and the nMOS
# pair of the code 0 cut-off (xme). One metal1 line carries w to every gate of a row and on to its xmq.
BITS = {"xswb": (0.15, 0.13), "xswa": (0.15, 0.13), "xmeb": (0.15, 0.13), "xmea": (0.15, 0.13)}
BIT_PITCH = 1.1


def draw_bits(sheet, west, top, collectors, ring_y, rails):
    """Rows start at west below top. Returns the port points, the bus places and the ends of the w lines."""
    rows, weights, lines = [], {}, []
    port_x = min(x for x, _ in collectors.values()) - 0.4
    for bit in range(4):
        y = top - 0.3 - BIT_PITCH * bit
        x, row = west, {}
        for name, (w, l) in BITS.items():
            row[name] = sheet.device("nmos", w, l, x, y)
            x = row[name].activ.right + 0.3
        pads = [device.gate() for device in row.values()]
        sheet.wire("metal1", 0.26, (port_x - 0.2, pads[0].y), pads[-1])
        weights[f"w{bit}"] = db.DPoint(port_x, pads[0].y)
        lines.append(pads[-1])
        for first, second in (("xswb", "xswa"), ("xmeb", "xmea")):
            a, b = row[first].right, row[second].left
            sheet.box("metal1", a.x - 0.08, a.y - 0.155, b.x + 0.08, b.y + 0.155)
        for point in (row["xswa"].right, row["xmeb"].left, row["xmea"].right):
            sheet.via(point.x, point.y)
        source = row["xswb"].left
        collector, heights = collectors[bit]
        sheet.wire("metal1", 0.21, source, (collector, source.y))
        sheet.via(collector, source.y, pads=("metal1",))
        heights = heights + [source.y]
        sheet.wire("metal2", 0.2, (collector, min(heights) - 0.05), (collector, max(heights) + 0.05))
        rows.append(row)

    # vddn, foot and vss
    point = rows[0]["xswa"].right
    sheet.via(point.x, point.y)
    sheet.via(point.x, ring_y, pads=("metal2",))
    sheet.wire("metal2", 0.2, (point.x, rows[-1]["xswa"].right.y), (point.x, ring_y))
    buses = [(rows[0]["xmea"].right.x, rows[0]["xmea"].right.y, rails["foot"]),
             (rows[0]["xmeb"].left.x, rows[0]["xmeb"].left.y, rails["vss"])]
    for x, y, rail in buses:
        sheet.wire("metal2", 0.2, (x, y), (x, rail))
        sheet.via(x, rail)
    return {"foot": rows[0]["xmea"].right.x, "vss": rows[0]["xmeb"].left.x, "lines": lines, **weights}


# neuron core sizes, width and length in um as in the schematic
CORE = {
    "xmn1": (0.15, 1.0), "xmp1": (0.15, 0.13), "xmni": (0.15, 0.13),
    "xmna": (0.15, 0.5), "xmpa": (0.3, 0.25), "xmnf": (0.15, 1.0),
    "xmpb": (0.3, 0.25), "xmnb": (0.15, 0.13),
    "xmn2": (0.15, 1.0), "xmp2": (0.6, 0.25),
    "xmn4": (0.15, 1.0), "xmp4": (0.3, 0.25),
    "xmn6": (0.15, 0.13), "xmp6": (0.3, 0.25),
    "xmnz": (0.15, 1.0),
    "xmn3": (0.3, 1.0), "xmk": (0.15, 0.5),
    "xms1": (0.15, 0.13), "xms2": (0.15, 0.13), "xms3": (0.15, 0.13),
    "xmd": (0.3, 0.13),
    "xmq0": (0.15, 0.13), "xmq1": (0.15, 0.13), "xmq2": (0.15, 0.13), "xmq3": (0.15, 0.13),
    "xmql": (1.0, 0.13), "xmnk": (0.15, 0.13),
}
CF = (1.15, 1.15)


def draw_core(sheet, dac):
    """Places the core east of the dac's dummy column, the mem gate line at the height of the dac's output.
    Returns the points where nets leave the block."""
    ring, ym = dac["ring"], dac["mem"].y
    size = CORE

    # inverter 1 and the reset column
    mp1 = sheet.hang("pmos", size["xmp1"], ring + 0.36, ym)
    bump = mp1.activ.right + 0.31
    pick = db.DPoint(bump, ym)
    column_a = bump + 0.46
    mk = Strip(sheet, "nmos", ym + 0.135, column_a, turned=True).add(size["xmk"])
    below = Strip(sheet, "nmos", ym - 0.135, column_a, turned=True, step=-1)
    chain = {name: below.add(size[name]) for name in ("xmn3", "xmd", "xms1", "xms2", "xms3")}
    mn7 = below.add(SHIFTER["xmn7"])
    mn3 = chain["xmn3"]

    # Column b stands 2 um east of column a, so that the reset1 link fits between the gate pads of both.
    column_b = column_a + 2.0
    first = Strip(sheet, "nmos", ym + sheet.length("nmos", size["xmn1"]) / 2, column_b, turned=True, step=-1)
    mn1, mnf, mni = (first.add(size[name]) for name in ("xmn1", "xmnf", "xmni"))
    sheet.box("psd", ring - 0.3, mp1.activ.bottom - 0.225, mp1.activ.left, mp1.activ.top + 0.225)

    # boost pmos, its well 1.8 um from the dac well
    well_west = max(column_b + 0.46, bump + 1.8)
    mpb = sheet.hang("pmos", size["xmpb"], well_west + 0.46, ym)
    well_bottom, well_top = mpb.activ.bottom - 0.31, mpb.activ.top + 0.31

    # mem line and crossing
    sheet.box("poly", mp1.poly.left, ym - 0.065, mn1.poly.right, ym + 0.065)
    sheet.box("poly", pick.x - 0.15, ym - 0.15, pick.x + 0.15, ym + 0.15)
    sheet.contact(pick.x, ym)
    sheet.box("metal1", pick.x - 0.13, ym - 0.155, pick.x + 0.13, ym + 0.155)
    sheet.via(pick.x, ym, pads=())
    sheet.wire("metal2", 0.2, (dac["mem"].x - 0.05, ym), (pick.x + 0.05, ym))
    sheet.box("metal1", pick.x, ym - 0.08, column_a, ym + 0.08)
    sheet.box("metal1", column_a - 0.15, mn3.ends[-1].y, column_a + 0.15, mk.ends[0].y)

    # foot well row over the nmos row
    p_line = well_bottom + 0.31 + max(0.3, size["xmp2"][0]) / 2
    n_line = well_bottom - 0.46
    bar_y = well_bottom + 0.04
    row = Strip(sheet, "nmos", mpb.left.x - 0.15, n_line)
    mnb = row.add(size["xmnb"])
    n = {name: row.add(size[name], space=0.21 if name == "xmna" else None) for name in ("xmna", "xmn2", "xmnz", "xmnk")}
    shifter_input = row.add(SHIFTER["xmn1"])
    n["xmn4"] = row.add(size["xmn4"], space=0.21)
    n["xmn6"] = row.add(size["xmn6"], space=0.3)
    p = {"xmpa": Strip(sheet, "pmos", n["xmna"].gate_x - 0.34 - size["xmpa"][1] / 2, p_line).add(size["xmpa"])}

    # xmp2 stands over the out contact of xmn2. Its pSD is joined to that of xmpa, because the gap
    # between the two would fall just short of the pSD space.
    p["xmp2"] = Strip(sheet, "pmos", n["xmn2"].right.x + 0.15 - sheet.length("pmos", size["xmp2"]), p_line).add(size["xmp2"])
    sheet.box("psd", p["xmpa"].activ.right, p_line - 0.45, p["xmp2"].activ.left, p_line + 0.45)

    p["xmp4"] = Strip(sheet, "pmos", n["xmn4"].gate_x - 0.34 - size["xmp4"][1] / 2, p_line).add(size["xmp4"])
    p["xmp6"] = Strip(sheet, "pmos", n["xmn6"].gate_x - 0.34 - size["xmp6"][1] / 2, p_line).add(size["xmp6"])
    well_east = max(p["xmp6"].activ.right, n["xmn6"].activ.right) + 0.31
    sheet.box("nwell", well_west, well_bottom, well_east, well_top)

    # foot well tie
    tie = db.DPoint(well_east - 0.74, well_top + 0.6)
    sheet.tie("ntap1", tie.x - 0.5, tie.y - 0.5)
    sheet.box("nwell", tie.x - 0.74, well_bottom, well_east, tie.y + 0.74)

    def bar(devices, pad_x=None):
        """Joins the gates of devices on the well edge and contacts the bar at pad_x, if given."""
        for device in devices:
            end = device.poly.bottom if device.poly.bottom > bar_y else device.poly.top
            half = min(device.l, 0.3) / 2 if abs(end - bar_y) > 0.245 else device.l / 2
            sheet.box("poly", device.gate_x - half, bar_y, device.gate_x + half, end)
        left = min(device.gate_x - min(device.l, 0.3) / 2 for device in devices)
        right = max(device.gate_x + min(device.l, 0.3) / 2 for device in devices)
        if pad_x is None:
            sheet.box("poly", left, bar_y - 0.065, right, bar_y + 0.065)
            return None
        sheet.box("poly", min(left, pad_x - 0.15), bar_y - 0.065, max(right, pad_x + 0.15), bar_y + 0.065)
        sheet.box("poly", pad_x - 0.15, bar_y - 0.15, pad_x + 0.15, bar_y + 0.15)
        sheet.contact(pad_x, bar_y)
        return db.DPoint(pad_x, bar_y)

    outb_pad = bar([p["xmpa"], n["xmna"], p["xmp2"], n["xmn2"]], n["xmna"].gate_x)
    out_pad = bar([n["xmnk"], shifter_input, n["xmn4"], p["xmp4"]], n["xmnk"].gate_x)
    bar([p["xmp6"], n["xmn6"]])

    # gate pads beside the columns
    outb_y = mn1.ends[0].y
    hold_pad = mk.gate("right", 0.33)
    out_gate = mn3.gate("right", 0.33, shift=outb_y - 0.52 - mn3.gate_y)
    o1_pad = mnf.gate("left", 0.3)
    levelb_pads = [chain["xmd"].gate("left", 0.32), mni.gate("left", 0.3)]
    level_pads = [chain[name].gate("left", reach) for name, reach in (("xms1", 0.32), ("xms2", 0.32), ("xms3", 0.47))]
    level_pad = mnb.gate("down", 0.32)
    foot_pad = n["xmnz"].gate("down", 0.32)
    # the via sits on the levelb pad itself, which keeps its metal1 clear of both contacts of xmn6
    levelb_east = n["xmn6"].gate("down", 0.31)
    sheet.box("metal1", levelb_east.x - 0.15, levelb_east.y - 0.155, levelb_east.x + 0.15, levelb_east.y + 0.155)
    sheet.via(levelb_east.x, levelb_east.y, pads=("metal2",))

    # reset1 link between the columns
    link_x = column_a + 1.015
    top = db.DPoint(link_x, mk.ends[-1].y)
    bottom = db.DPoint(link_x, mn3.ends[0].y)
    for point in (top, bottom):
        sheet.wire("metal1", 0.16, (column_a, point.y), point)
        sheet.via(point.x, point.y, pads=("metal1",))
    sheet.wire("metal2", 0.2, (link_x, top.y + 0.05), (link_x, bottom.y - 0.05))

    # boost gate
    boost_pad = mpb.gate("right", 0.37)
    sheet.via(link_x, ym, "metal2", "metal3")
    sheet.via(boost_pad.x, boost_pad.y, "metal1", "metal3")
    sheet.wire("metal3", 0.2, (link_x, ym), boost_pad)

    # latch link
    latch_x = column_b + 0.47
    for point in (mn1.ends[-1], mnf.ends[0]):
        sheet.wire("metal1", 0.16, point, (latch_x, point.y))
        sheet.via(latch_x, point.y)
    sheet.wire("metal2", 0.2, (latch_x, mn1.ends[-1].y), (latch_x, mnf.ends[0].y))

    # reset stack, level and levelb gates
    sheet.box("metal1", column_a - 0.15, chain["xmd"].ends[0].y, column_a + 0.15, chain["xmd"].ends[-1].y)
    for device in (chain["xms1"], chain["xms2"]):
        sheet.patch(device.ends[0])
    ground = chain["xms3"].ends[0]
    step = level_pads[-1].y + 0.3
    sheet.box("metal1", level_pads[0].x - 0.155, step - 0.13, level_pads[0].x + 0.155, level_pads[0].y + 0.13)
    sheet.wire("metal1", 0.26, (level_pads[0].x, step), (level_pads[-1].x, step), level_pads[-1])
    first = db.DPoint(ring + 0.45, levelb_pads[0].y)
    sheet.wire("metal1", 0.26, levelb_pads[0], first)
    sheet.via(first.x, first.y, "metal1", "metal3")
    side = levelb_pads[1]
    levelb_y = ground.y - 0.55
    drop = db.DPoint(side.x - 0.73, ground.y + 0.5)
    sheet.wire("metal1", 0.16, side, (side.x, drop.y), drop)
    sheet.via(drop.x, drop.y, "metal1", "metal3")
    sheet.wire("metal3", 0.2, first, (first.x, levelb_y), (side.x, levelb_y))
    sheet.wire("metal3", 0.2, drop, (drop.x, levelb_y))
    level_west = db.DPoint(level_pads[0].x, level_pads[0].y - 0.38)
    sheet.via(level_west.x, level_west.y)

    # level shifter xmn7
    drain7 = mn7.ends[0]
    bend = level_pads[-1].x
    sheet.wire("metal1", 0.16, drain7, (bend, drain7.y), (bend, level_pads[-1].y), level_pads[-1])
    pad7 = mn7.gate("right", 0.33)
    sheet.wire("metal1", 0.16, pad7, (pad7.x, ground.y), (mn7.activ.right, ground.y))

    # outb
    drain = mp1.ends[0]
    sheet.wire("metal1", 0.16, drain, (drain.x, outb_y), mn1.ends[0])
    outb_line = min(outb_y, mpb.activ.bottom - 0.3)
    sheet.wire("metal1", 0.16, mn1.ends[0], (mn1.ends[0].x, outb_line), (outb_pad.x, outb_line), outb_pad)
    sheet.wire("metal1", 0.16, mnb.right, (mnb.right.x, outb_line))

    # boost
    boost = mpb.ends[0]
    for point in (boost, mnb.left):
        sheet.via(point.x, point.y, pads=("metal1",))
    sheet.wire("metal2", 0.2, (boost.x, boost.y + 0.05), (boost.x, mnb.left.y - 0.05))

    # o1
    o1_top, o1_bottom = p["xmpa"].left, n["xmna"].left
    for point in (o1_top, o1_bottom):
        sheet.via(point.x, point.y)
    sheet.wire("metal2", 0.2, o1_top, (o1_top.x, o1_bottom.y), o1_bottom)
    sheet.via(o1_pad.x, o1_pad.y, "metal1", "metal3")
    sheet.via(o1_bottom.x, o1_pad.y, "metal2", "metal3")
    sheet.wire("metal3", 0.2, o1_pad, (o1_bottom.x, o1_pad.y))
    sheet.wire("metal2", 0.2, o1_bottom, (o1_bottom.x, o1_pad.y))

    # out
    out_node = n["xmn2"].right
    sheet.wire("metal1", 0.16, p["xmp2"].right, (p["xmp2"].right.x, bar_y))
    sheet.wire("metal1", 0.26, (p["xmp2"].right.x, bar_y), out_pad)
    sheet.box("metal1", out_node.x - 0.155, out_gate.y - 0.155, out_node.x + 0.155, bar_y)
    sheet.via(out_gate.x, out_gate.y, "metal1", "metal4")
    riser = p["xmp2"].right.x
    sheet.via(riser, bar_y, "metal1", "metal4")
    sheet.box("metal1", riser - 0.155, bar_y - 0.155, out_node.x + 0.155, bar_y + 0.155)
    sheet.wire("metal4", 0.2, out_gate, (riser, out_gate.y), (riser, bar_y))

    # outn and hold
    sheet.wire("metal1", 0.16, p["xmp4"].right, (n["xmn4"].right.x, p["xmp4"].right.y), n["xmn4"].right)
    hold = p["xmp6"].left
    sheet.via(hold_pad.x, hold_pad.y, "metal1", "metal3")
    sheet.via(hold.x, hold.y)

    # the drains of hold join on metal1, which leaves metal2 under xmn6 to the levelb pad
    sheet.wire("metal1", 0.16, hold, (hold.x, n["xmn6"].left.y), n["xmn6"].left)
    sheet.via(hold.x, hold_pad.y, "metal2", "metal3")
    sheet.wire("metal2", 0.2, hold, (hold.x, hold_pad.y))
    sheet.wire("metal3", 0.2, hold_pad, (hold.x, hold_pad.y))

    # vddn
    rail_y = well_top - 0.25
    sheet.box("metal1", mpb.right.x - 0.08, rail_y - 0.15, p["xmp6"].right.x + 0.08, rail_y + 0.15)
    for point in (mpb.right, p["xmpa"].right, p["xmp2"].left, p["xmp4"].left, p["xmp6"].right):
        sheet.wire("metal1", 0.16, point, (point.x, rail_y))
    head = top.y + 0.5
    rise = mpb.activ.right + 0.25
    sheet.wire("metal1", 0.3, (rise, rail_y), (rise, head), (ring - 0.2, head))
    sheet.wire("metal1", 0.16, mp1.ends[-1], (ring - 0.1, mp1.ends[-1].y))

    # vss rail, foot to the clamp gate
    vss_y = n_line - 0.95
    sheet.box("metal1", n["xmna"].right.x - 0.08, vss_y - 0.15, n["xmn6"].right.x + 0.08, vss_y + 0.15)
    for point in (n["xmna"].right, n["xmnz"].right):
        sheet.wire("metal1", 0.16, point, (point.x, vss_y))
    source = n["xmn6"].right
    sheet.wire("metal1", 0.16, source, (source.x + 0.16, source.y), (source.x + 0.16, vss_y))
    foot_node = n["xmnk"].right
    sheet.via(foot_node.x, foot_node.y)
    sheet.via(n["xmn4"].left.x, n["xmn4"].left.y, pads=("metal1",))
    lift = sheet.lift(foot_pad)
    sheet.wire("metal2", 0.31, foot_node, (foot_node.x, lift.y), lift)

    return {
        "shifter_west": max(dac["well"] + 1.8, column_a + 0.61), "level": level_pad, "level_west": level_west,
        "levelb_west": db.DPoint(side.x, levelb_y), "levelb_east": levelb_east, "ground": ground, "outn": n["xmn4"].right,
        "foot_tie": tie, "foot_node": foot_node, "foot_b": mni.ends[0], "vss_y": vss_y, "pick": pick,
        "rail_east": n["xmn6"].right.x, "outb": db.DPoint(column_b, outb_y), "out": out_gate, "mirror": shifter_input.right,
        "foot_n4": n["xmn4"].left,
    }


# level shifter sizes, width and length in um as in the schematic
SHIFTER = {
    "xmn1": (0.3, 1.0), "xmn2": (0.3, 1.0), "xmn7": (0.6, 1.0),
    "xmp1": (0.3, 0.25), "xmp2": (0.15, 0.25), "xmp3": (0.15, 0.25), "xmp6": (1.5, 0.13),
    "xmp4": (0.15, 0.13), "xmn4a": (0.15, 0.13), "xmn4b": (0.15, 0.13),
    "xmp5": (0.15, 0.5), "xmn5": (0.3, 0.13),
}


def draw_ls(sheet, core):
    """Draws the level shifter under the core's vss rail. Returns the points where nets leave the block."""
    size = SHIFTER
    vss_y = core["vss_y"]
    n_line = vss_y - 0.63
    bar_y = n_line - 0.15 - 0.385
    well_top = n_line - 0.61
    p_line = well_top - 0.31 - 0.15
    vddl_y = p_line - 0.15 - 0.53 - 0.13 - 0.19 - 0.15
    q_line = vddl_y - 0.15 - 0.18 - 0.3
    span = sum(sheet.length("pmos", size[name]) - 0.3 for name in ("xmp2", "xmp1", "xmp3")) + 0.3
    x0 = core["shifter_west"] + 0.31 + span - 0.3

    # nmos row
    row = Strip(sheet, "nmos", x0, n_line)
    mn2, mn4b, mn4a = (row.add(size[name]) for name in ("xmn2", "xmn4b", "xmn4a"))
    mn5 = row.add(size["xmn5"], space=0.5)

    # pmos row, the wilson mirror ending on the level contact
    wilson = Strip(sheet, "pmos", mn2.left.x + 0.15 - span, p_line, anchor="high")
    mp2, mp1, mp3 = (wilson.add(size[name]) for name in ("xmp2", "xmp1", "xmp3"))
    mp4 = Strip(sheet, "pmos", mn4a.right.x + 0.15 - sheet.length("pmos", size["xmp4"]), p_line, anchor="high").add(size["xmp4"])
    mp5 = Strip(sheet, "pmos", mn5.left.x - 0.15, p_line, anchor="high").add(size["xmp5"])

    # code 0 cut-off and xmp6 under the vddl rail
    cut = Strip(sheet, "pmos", mp2.activ.left, q_line, anchor="high")
    chain = [cut.add(CORE[f"xmq{bit}"]) for bit in range(4)]
    mql = Strip(sheet, "pmos", cut.end + 0.21, q_line, anchor="high").add(CORE["xmql"])
    mp6 = Strip(sheet, "pmos", mql.activ.right + 0.21, q_line, anchor="high").add(size["xmp6"])
    east = max(mp6.activ.right, mn5.activ.right, mp5.activ.right)
    tie = db.DPoint(east + 1.05, q_line - 0.35)
    sheet.tie("ntap1", tie.x - 0.5, tie.y - 0.5)
    well = (mp2.activ.left - 0.31, min(mp6.activ.bottom, tie.y - 0.74) - 0.31, tie.x + 0.74, well_top)
    sheet.box("nwell", *well)

    def bar(devices, pad_x, y=bar_y):
        """Joins the gates of devices across the gap between the rows and contacts the bar at pad_x."""
        for device in devices:
            half = min(device.l, 0.3) / 2
            end = device.poly.bottom if device.poly.bottom > y else device.poly.top
            sheet.box("poly", device.gate_x - half, y, device.gate_x + half, end)
        left = min([device.gate_x - min(device.l, 0.3) / 2 for device in devices] + [pad_x - 0.15])
        right = max([device.gate_x + min(device.l, 0.3) / 2 for device in devices] + [pad_x + 0.15])
        sheet.box("poly", left, y - 0.065, right, y + 0.065)
        sheet.box("poly", pad_x - 0.15, y - 0.15, pad_x + 0.15, y + 0.15)
        sheet.contact(pad_x, y)
        return db.DPoint(pad_x, y)

    # level
    level = mn2.left
    sheet.wire("metal1", 0.16, level, mp3.right)
    level_pad = bar([mn4b, mn4a, mp4], mn4b.gate_x)
    level_pad = sheet.lift(level_pad)

    # levelb
    levelb = mn4a.right
    sheet.wire("metal1", 0.16, levelb, mp4.right)
    pad = bar([mn5, mp5], levelb.x + 0.38)
    sheet.box("metal1", levelb.x - 0.08, bar_y - 0.13, pad.x, bar_y + 0.13)
    sheet.wire("metal1", 0.16, mn5.left, mp5.left)

    # outn, diode and mirror gates
    outn_pad = mn2.gate("up", vss_y - 0.19 - mn2.activ.top)
    drop = p_line + 0.15 - 0.3
    diode_pad, mirror_pad = (device.gate("down", drop - device.activ.bottom + 0.53 if device.activ.bottom > drop else 0.53, shift)
                             for device, shift in ((mp1, 0.1), (mp3, 0.0)))
    neck = min(mp2.l, 0.3) / 2
    sheet.box("poly", mp2.gate_x - neck, diode_pad.y - 0.065, mp2.gate_x + neck, mp2.poly.bottom)
    sheet.box("poly", mp2.gate_x - neck, diode_pad.y - 0.065, diode_pad.x, diode_pad.y + 0.065)
    diode = mp1.right
    lift = sheet.lift(diode_pad)
    sheet.via(diode.x, diode.y)
    sheet.wire("metal2", 0.2, diode, (lift.x, diode.y), (lift.x, lift.y - 0.05))
    mirror_pad = sheet.lift(mirror_pad)
    sheet.box("psd", mp2.activ.left - 0.18, p_line - 0.45, mp5.activ.right + 0.18, p_line + 0.45)

    # vss and vddl
    sheet.box("metal1", mn2.right.x - 0.08, vss_y - 0.15, mn5.right.x + 0.08, vss_y + 0.15)
    for point in (mn2.right, mn5.right):
        sheet.wire("metal1", 0.16, point, (point.x, vss_y))
    sheet.box("metal1", chain[0].left.x - 0.08, vddl_y - 0.15, tie.x, vddl_y + 0.15)
    for point in (mp2.right, mp4.left, mp5.right, chain[0].left):
        sheet.wire("metal1", 0.16, point, (point.x, vddl_y))
    sheet.wire("metal1", 0.3, (tie.x, vddl_y), tie)
    sheet.wire("metal1", 0.16, mp6.right, (mp6.right.x, vddl_y))
    for device in (mql, mp6):
        device.gate("up", vddl_y - device.activ.top)
    sheet.patch(chain[0].right, turned=False)
    for device in chain[1:]:
        sheet.patch(device.right, turned=False)
    sheet.patch(mn4b.right, turned=False)
    sheet.box("metal1", chain[-1].right.x, q_line - 0.08, mql.left.x, q_line + 0.08)

    # mirror line under the block
    mirror_y = mp6.activ.bottom - 0.35
    low = db.DPoint(mp6.left.x, mp6.activ.bottom + 0.15)
    for point in (low, mp2.left):
        sheet.via(point.x, point.y)
    sheet.wire("metal2", 0.2, mp2.left, (mp2.left.x, mirror_y), (low.x, mirror_y))
    sheet.wire("metal2", 0.31, (low.x, mirror_y), low)
    sheet.wire("metal2", 0.2, mirror_pad, (mirror_pad.x, mirror_y))

    weights = [device.gate("down", 0.32) for device in chain]
    return {
        "level": level, "level_pad": level_pad, "levelb": levelb, "levelb_pad": pad, "outn": outn_pad,
        "mirror": db.DPoint(low.x, mirror_y), "spike": mp5.left, "foot": mql.right, "weights": weights,
        "vddl": db.DPoint(tie.x, vddl_y), "east": well[2], "levelb_y": p_line + 0.3,
    }


def draw_feedback(sheet, mem, out):
    """Places Cf east of the mem landing, its top plate strapped on topmetal1 to mem and its bottom plate over out."""
    width, length = CF
    cap = sheet.pcell("cmim", w=f"{width}u", l=f"{length}u")
    west = mem.x + 1.12
    south = max(out.y + 0.1 - 0.6, mem.y - length / 2 - 0.14)
    sheet.cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(west, south)))
    sheet.via(mem.x, mem.y, "metal2", "metal5", pads=("metal3", "metal4"))
    sheet.box("metal5", mem.x - 0.31, mem.y - 0.31, mem.x + 0.31, mem.y + 0.31)
    sheet.box("topvia1", mem.x - 0.21, mem.y - 0.21, mem.x + 0.21, mem.y + 0.21)
    sheet.box("topmetal1", mem.x - 0.63, mem.y - 0.82, west + width + 0.055, mem.y + 0.82)
    sheet.via(out.x, out.y, "metal4", "metal5")


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("capspyk")
    sheet = Sheet(layout, cell)
    dac = draw_dac(sheet, 0, 0)
    core = draw_core(sheet, dac)
    ls = draw_ls(sheet, core)
    rails = {"vss": dac["floor"] - 4.45, "foot": dac["floor"] - 5.1}
    bits = draw_bits(sheet, max(x for x, _ in dac["collectors"].values()) + 0.5, dac["floor"] - 0.31,
                     dac["collectors"], dac["ring_y"], rails)

    # w lines to the cut-off gates
    # w0 leaves its row above the cut-off gates, so it steps down beside the bit rows.
    jog = bits["foot"] + 0.5
    for line, pad in zip(bits["lines"], ls["weights"]):
        if line.y < pad.y - 0.3:
            sheet.wire("metal1", 0.26, line, (pad.x, line.y), pad)
        else:
            sheet.wire("metal1", 0.26, line, (jog, line.y), (jog, pad.y), pad)

    # vss
    ground = core["ground"]
    sheet.via(ground.x, ground.y, "metal1", "metal4")
    rise = db.DPoint(core["rail_east"] + 0.3, core["vss_y"])
    sheet.via(bits["vss"], rails["vss"], "metal2", "metal4")
    sheet.via(rise.x, rise.y, "metal1", "metal4")
    sheet.wire("metal4", 0.2, (bits["vss"], rails["vss"]), (rise.x, rails["vss"]), rise)
    sheet.wire("metal4", 0.2, (ground.x, rails["vss"]), ground)

    # substrate ties
    for tap, anchor in ((db.DPoint(bits["vss"] + 0.85, rails["vss"] - 0.1), db.DPoint(bits["vss"], rails["vss"])),
                        (db.DPoint(core["rail_east"], core["vss_y"] - 0.75), db.DPoint(core["rail_east"], core["vss_y"]))):
        sheet.tie("ptap1", tap.x - 0.39, tap.y - 0.39, 0.78, 0.78)
        sheet.wire("metal1", 0.3, anchor, (tap.x, anchor.y), tap)

    # foot
    foot_y = rails["foot"]
    drop = db.DPoint(core["foot_b"].x, ground.y + 0.525)
    sheet.wire("metal1", 0.16, core["foot_b"], drop)
    east_x = ls["east"] + 0.4
    tie = core["foot_tie"]
    for point in (drop, ls["foot"], tie):
        sheet.via(point.x, point.y, "metal1", "metal5")
    sheet.via(bits["foot"], foot_y, "metal2", "metal5")
    sheet.wire("metal5", 0.3, (bits["foot"], foot_y), (ls["foot"].x, foot_y), ls["foot"], (ls["foot"].x, drop.y), drop)
    sheet.wire("metal5", 0.3, (ls["foot"].x, drop.y), (east_x, drop.y), (east_x, tie.y), tie)
    node = core["foot_node"]
    sheet.wire("metal2", 0.2, node, (node.x, tie.y), tie)
    sheet.wire("metal2", 0.2, (core["foot_n4"].x, core["foot_n4"].y - 0.145), (core["foot_n4"].x, tie.y))

    # level
    west, target = core["level_west"], ls["level"]
    sheet.via(target.x, west.y, pads=("metal1",))
    sheet.wire("metal2", 0.2, west, (ls["level_pad"].x, west.y))
    sheet.wire("metal2", 0.31, (ls["level_pad"].x, west.y), ls["level_pad"])
    pad = core["level"]
    low = db.DPoint(pad.x, pad.y - 0.085)
    sheet.via(low.x, low.y)
    sheet.wire("metal2", 0.2, (pad.x, west.y), low)

    # levelb
    start, end = core["levelb_west"], ls["levelb"]
    turn = db.DPoint(end.x, ls["levelb_y"])
    sheet.via(turn.x, turn.y, "metal1", "metal3")
    sheet.wire("metal3", 0.2, start, (turn.x, start.y), turn)

    # The line east to the hold inverter runs at the height of the shifter's levelb pad, clear of
    # the spike via.
    hold, line = core["levelb_east"], ls["levelb_pad"].y
    sheet.wire("metal2", 0.2, turn, (turn.x, line), (hold.x, line), hold)

    # outn and mirror
    start, end = core["outn"], ls["outn"]
    bend = core["vss_y"]
    for point in (start, end):
        sheet.via(point.x, point.y)
    sheet.wire("metal2", 0.2, start, (start.x, bend), (end.x, bend), end)

    mirror, line = core["mirror"], ls["mirror"]
    sheet.via(mirror.x, mirror.y, "metal1", "metal3")
    sheet.via(line.x, line.y, "metal2", "metal3", pads=("metal3",))
    sheet.box("metal2", line.x - 0.155, line.y - 0.155, line.x + 0.155, line.y + 0.155)
    sheet.wire("metal3", 0.2, mirror, (mirror.x, line.y), line)

    # spike
    spike = ls["spike"]
    edge = ls["east"] + 0.9
    sheet.via(spike.x, spike.y, "metal1", "metal4")
    exit_y = spike.y - 0.7
    sheet.wire("metal4", 0.2, spike, (spike.x, exit_y), (edge, exit_y))

    draw_feedback(sheet, core["pick"], core["out"])

    # ports and probed nets
    labels = {"iref": ("metal2", dac["iref"]), "spike": ("metal4", db.DPoint(edge - 0.1, exit_y)),
              "vddn": ("metal1", dac["vddn"]), "vddl": ("metal1", ls["vddl"]), "vss": ("metal1", rise),
              "mem": ("metal2", db.DPoint(dac["mem"].x + 0.4, dac["mem"].y)), "out": ("metal4", core["out"]),
              "outb": ("metal1", core["outb"]), "outn": ("metal2", start), "level": ("metal2", west),
              "levelb": ("metal3", core["levelb_west"]), "foot": ("metal5", db.DPoint(east_x, drop.y))}
    labels.update({f"w{bit}": ("metal1", bits[f"w{bit}"]) for bit in range(4)})
    for name, (metal, point) in labels.items():
        sheet.label(metal, name, point.x, point.y)
    return layout, cell


if __name__ == "__main__":
    layout, cell = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")

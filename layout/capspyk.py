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
        self.sheet, self.l = sheet, l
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

    def gate(self, side="up", reach=0.32):
        """Draws a contacted poly pad beyond the end of the channel and returns its centre."""
        x = self.gate_x
        y = self.activ.top + reach if side == "up" else self.activ.bottom - reach
        half = max(self.l, 0.30) / 2
        edge = self.poly.top if side == "up" else self.poly.bottom
        self.sheet.box("poly", x - self.l / 2, edge, x + self.l / 2, y)
        self.sheet.box("poly", x - half, y - 0.15, x + half, y + 0.15)
        self.sheet.contact(x, y)
        return db.DPoint(x, y)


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

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, width, *points):
        half = width / 2
        points = [(point.x, point.y) if isinstance(point, db.DPoint) else point for point in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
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

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, LABEL)).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, kind, w, l, x, y, turned=False, fingers=1):
        return Device(self, kind, w, l, x, y, turned, fingers)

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
    xs.append(xs[-1] + 1.3)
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
    sheet.box("psd", xs[1] - 0.18, y_bits - 0.3, xs[count] + 0.48, y_bits + pair + 0.3)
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
    exit_x = xs[count] + 0.75
    sheet.box("metal1", xs[1] + 0.07, mem_y - 0.08, exit_x, mem_y + 0.08)
    sheet.via(exit_x, mem_y, pads=("metal1",))
    sheet.wire("metal2", 0.2, (exit_x - 0.05, mem_y), (east + 0.34, mem_y))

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
        "mem": db.DPoint(east + 0.34, mem_y),
        "well": east + 0.35,
        "ring": east - 0.2,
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


# core reset row, west to east; xmk and xmn3 share the mem drain
CORE_ROW = {"xmk": (0.15, 0.13), "xmn3": (0.3, 1.0), "xms1": (0.15, 0.13), "xmh": (0.15, 0.5),
            "xmnb": (0.15, 0.13), "xms2": (0.15, 0.13), "xms3": (0.15, 0.13)}
# east of the mem line, one gate down each: inverter 2, the outn inverter
CORE_COLUMNS = [
    {"xmn2": (0.15, 1.0), "xmp2": (0.6, 0.25)},
    {"xmn4": (0.15, 1.0), "xmp4": (0.3, 0.25)},
]
COLUMN_PITCH = 2.2
CLAMP = (0.15, 1.0)
CF = (1.15, 1.15)
ROW_DROP = 2.0


def draw_core(sheet, mem, well):
    """Runs the mem line east from mem, outside the dac well edge at well, with the reset row below it."""
    y3 = mem.y

    # mem line: one poly strip through xmp1 in a bump of the dac well, xmn1 in the gap between the
    # wells and xmpb in the foot well
    def hang(kind, w, l, x):
        offset = (0.37 if w < 0.3 else 0.34) + l / 2
        return sheet.device(kind, w, l, x, y3 - offset, turned=True)

    mp1 = hang("pmos", 0.15, 0.13, mem.x + 0.32)
    bump = mp1.activ.right + 0.31
    mn1 = hang("nmos", 0.15, 1.0, bump + 0.31)
    mpb = hang("pmos", 0.3, 0.25, bump + 1.8 + 0.31)
    mem_x = mn1.activ.right + 0.3
    sheet.box("nwell", well - 0.1, mp1.activ.bottom - 0.31, bump, mp1.activ.top + 0.31)
    sheet.box("poly", mem.x - 0.15, y3 - 0.065, mpb.poly.left + 0.01, y3 + 0.065)
    sheet.box("poly", mem.x - 0.15, y3 - 0.15, mem.x + 0.15, y3 + 0.15)
    sheet.box("poly", mn1.poly.right - 0.01, y3 - 0.15, mem_x + 0.15, y3 + 0.15)
    sheet.contact(mem.x, y3)
    sheet.contact(mem_x, y3)

    # reset row, hung below the line so that the shared drain stands under the mem contact
    row_unit = sheet.extent(sheet.pcell("nmos", w="0.15u", l="0.13u", ng="1"), "activ").width()
    row, x, y0 = {}, mem_x - row_unit - 0.15, y3 - ROW_DROP
    for name, (w, l) in CORE_ROW.items():
        row[name] = sheet.device("nmos", w, l, x, y0)
        x = row[name].activ.right + 0.3
    for first, second in (("xmk", "xmn3"), ("xmn3", "xms1"), ("xms1", "xmh"), ("xms2", "xms3")):
        a, b = row[first].right, row[second].left
        sheet.box("metal1", a.x - 0.08, a.y - 0.155, b.x + 0.08, b.y + 0.155)
    sheet.wire("metal1", 0.16, (mem_x, row["xmk"].right.y), (mem_x, y3))
    level = [row[name].gate("down", reach=0.6) for name in ("xmk", "xms1", "xmnb", "xms2", "xms3")]
    level_end = db.DPoint(row["xms3"].activ.right + 0.5, level[0].y)
    sheet.wire("metal1", 0.26, level[0], level_end)
    # the out contact keeps to the far end of the long gate, away from the mem drain
    pad = row["xmn3"].gate("up")
    out_gate = db.DPoint(pad.x + 0.35, pad.y)
    sheet.wire("metal1", 0.26, pad, out_gate)
    outb_gate = row["xmh"].gate("up")

    # reset2 and hold under the row
    junction = db.DPoint((row["xms1"].activ.right + row["xmh"].activ.left) / 2, row["xms1"].right.y)
    reset2 = row["xms2"].left
    for point in (junction, reset2):
        sheet.via(point.x, point.y)
    sheet.wire("metal2", 0.2, junction, (junction.x, y0 - 1.2), (reset2.x, y0 - 1.2), reset2)
    hold_west, hold_east = row["xmk"].left, row["xmh"].right
    for point in (hold_west, hold_east):
        sheet.via(point.x, point.y, "metal1", "metal3", pads=("metal1", "metal3"))
        # narrow metal2 landing, clear of outb above it
        sheet.box("metal2", point.x - 0.105, point.y - 0.55, point.x + 0.105, point.y + 0.145)
    sheet.wire("metal3", 0.2, hold_west, (hold_west.x, y0 - 0.75), (hold_east.x, y0 - 0.75), hold_east)

    # columns: foot well row, gate pads, nMOS row
    y2 = y3 + 1.7
    pads_y, vddn_y, foot_y, vss_y, top_y = y3 + 1.15, y3 - 0.35, y3 + 2.35, y3 + 3.45, y3 + 4.0
    columns = []
    for index, devices in enumerate(CORE_COLUMNS):
        gate_x = mem_x + 0.6 + COLUMN_PITCH * (index + 1)
        placed = {}
        for name, (w, l) in devices.items():
            kind = "nmos" if name.startswith("xmn") else "pmos"
            offset = (0.37 if w < 0.3 else 0.34) + l / 2
            placed[name] = sheet.device(kind, w, l, gate_x - offset, y2 if kind == "nmos" else y3)
        ordered = sorted(placed.values(), key=lambda device: device.activ.bottom)
        narrow = min(device.l for device in ordered) / 2
        sheet.box("poly", gate_x - narrow, ordered[0].poly.top - 0.05, gate_x + narrow, ordered[-1].poly.bottom + 0.05)
        sheet.box("poly", gate_x - 0.15, pads_y - 0.15, gate_x + 0.15, pads_y + 0.15)
        sheet.contact(gate_x, pads_y)
        columns.append((gate_x, placed))
    (gate_b, b), (gate_c, c) = columns
    mn2, mp2, mn4, mp4 = b["xmn2"], b["xmp2"], c["xmn4"], c["xmp4"]

    # code 0 clamp over inverter 2, its gate pad on the foot rail
    mnz = sheet.device("nmos", *CLAMP, mn2.activ.left, foot_y + 0.42)
    mnz.gate("down")
    sheet.via(mnz.right.x, mnz.right.y)
    sheet.via(mn2.right.x, mn2.right.y)
    sheet.wire("metal2", 0.2, mnz.right, mn2.right)
    sheet.wire("metal1", 0.16, mnz.left, (mnz.left.x, vss_y))

    # outb over the line, then down to the reset row on metal2
    outb_y = y3 + 0.75
    outb_x = mpb.activ.right + 0.55
    sheet.wire("metal1", 0.16, mp1.ends[1], (mp1.ends[1].x, outb_y), (outb_x, outb_y))
    sheet.wire("metal1", 0.31, (outb_x, outb_y), (outb_x, pads_y))
    sheet.wire("metal1", 0.26, (outb_x, pads_y), (gate_b, pads_y))
    sheet.via(outb_x, outb_y)
    sheet.via(outb_gate.x, outb_gate.y)
    sheet.via(row["xmnb"].left.x, row["xmnb"].left.y)
    sheet.wire("metal2", 0.2, (outb_x, outb_y), (outb_x, outb_gate.y), (row["xmnb"].left.x, outb_gate.y), row["xmnb"].left)

    # out and outn
    for lower, upper in ((mn2, mp2), (mn4, mp4)):
        sheet.wire("metal1", 0.16, lower.right, (lower.right.x, upper.right.y), upper.right)
    sheet.wire("metal1", 0.26, (mn2.right.x, pads_y), (gate_c, pads_y))
    out_top = db.DPoint(mn2.right.x, pads_y)
    outn = db.DPoint(mn4.right.x, pads_y)
    sheet.via(outn.x, outn.y, "metal1", "metal4")

    # boost, down across the line and along under it
    boost, target = mpb.ends[1], row["xmnb"].right
    boost_y = y3 - 0.85
    sheet.via(boost.x, boost.y, "metal1", "metal3")
    sheet.via(target.x, target.y, "metal1", "metal3")
    sheet.wire("metal3", 0.2, boost, (boost.x, boost_y), (target.x, boost_y), target)

    # vddn: xmp1 to the dac ring, the foot well rail down from the top on metal3
    low = mp1.ends[0]
    sheet.wire("metal1", 0.26, low, (low.x, y3 - 0.6), (well - 0.45, y3 - 0.6))
    sheet.box("metal1", mpb.ends[0].x - 0.15, vddn_y - 0.15, mp4.left.x + 0.2, vddn_y + 0.15)
    for device in (mp2, mp4):
        sheet.wire("metal1", 0.16, device.left, (device.left.x, vddn_y))
    drop_x = mn2.right.x + 0.55
    for y in (vddn_y, top_y):
        sheet.via(drop_x, y, "metal1", "metal3")
    sheet.wire("metal3", 0.2, (drop_x, vddn_y), (drop_x, top_y))

    # foot
    tie_x = mp4.activ.right + 0.8
    sheet.tie("ntap1", tie_x, y3)
    east = tie_x + 2.2
    foot_x = mn1.left.x - 0.4
    sheet.wire("metal1", 0.16, mn1.ends[0], (foot_x, mn1.ends[0].y))
    sheet.via(foot_x, mn1.ends[0].y)
    sheet.via(foot_x, foot_y)
    sheet.wire("metal2", 0.2, (foot_x, mn1.ends[0].y), (foot_x, foot_y))
    sheet.box("metal1", foot_x - 0.155, foot_y - 0.15, east, foot_y + 0.15)
    sheet.wire("metal1", 0.3, (tie_x + 0.5, y3 + 0.5), (tie_x + 0.5, foot_y))
    sheet.wire("metal1", 0.16, mn4.left, (mn4.left.x, foot_y))
    sheet.box("nwell", mpb.activ.left - 0.31, y3 - 0.31, tie_x + 1.24, y3 + 0.91)

    # vss
    sheet.via(mn2.left.x, mn2.left.y)
    sheet.via(mn2.left.x, vss_y)
    sheet.wire("metal2", 0.2, mn2.left, (mn2.left.x, vss_y))
    sheet.box("metal1", mn2.left.x - 0.155, vss_y - 0.15, east, vss_y + 0.15)
    row_vss = row["xms3"].right
    sheet.via(row_vss.x, row_vss.y, "metal1", "metal3")

    # Cf over the start of the line
    width, length = CF
    cf_x, cf_y = mem.x - width / 2, y3 + 1.4
    cap = sheet.pcell("cmim", w=f"{width}u", l=f"{length}u")
    sheet.cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(cf_x, cf_y)))
    sheet.box("topmetal1", mem.x - 0.82, y3 - 0.63, mem.x + 0.82, cf_y + length + 0.055)
    sheet.box("topvia1", mem.x - 0.21, y3 - 0.21, mem.x + 0.21, y3 + 0.21)
    sheet.box("metal5", mem.x - 0.31, y3 - 0.31, mem.x + 0.31, y3 + 0.31)
    sheet.via(mem.x, y3, "metal1", "metal5", pads=("metal1", "metal2", "metal3", "metal4"))

    # out from the bottom plate
    sheet.via(out_top.x, out_top.y, "metal1", "metal5")
    sheet.via(out_gate.x, out_gate.y, "metal1", "metal5")
    link_y = cf_y - 0.4
    sheet.box("metal5", cf_x + width + 0.6, link_y - 0.2, out_top.x, link_y + 0.2)
    sheet.wire("metal5", 0.31, (out_top.x, link_y), (out_top.x, out_gate.y), out_gate)

    return {
        "mem": mem,
        "out": out_gate,
        "outb": db.DPoint(outb_x, outb_y),
        "outn": outn,
        "level": level_end,
        "foot": db.DPoint(east - 0.3, foot_y),
        "vss": db.DPoint(east - 0.9, vss_y),
        "row_vss": row_vss,
        "bottom": y0 - 1.4,
        "vddn": db.DPoint(drop_x, top_y),
        "east": east,
    }


# level shifter rows, west to east; xmn4a stands over xmn4b
LS_PMOS = {"xmp6": (1.5, 0.13), "xmp2": (0.15, 0.25), "xmp1": (0.3, 0.25), "xmp3": (0.15, 0.25), "xmp4": (0.15, 0.13), "xmp5": (0.15, 0.5)}
LS_NMOS = {"xmn1": (0.3, 1.0), "xmn2": (0.3, 1.0), "xmn4": (0.15, 0.13), "xmn5": (0.3, 0.13)}
LS_GAP = 0.45


def draw_ls(sheet, x0, y0):
    """Places the pMOS row at y0 and the nMOS row above it. Returns the points where the nets meet the block."""
    p, x = {}, x0
    for name, (w, l) in LS_PMOS.items():
        p[name] = sheet.device("pmos", w, l, x, y0)
        x = p[name].activ.right + LS_GAP
    east = p["xmp5"].activ.right
    contact_y = y0 + 0.15
    vddl_y = max(device.activ.top for device in p.values()) + 0.45
    sheet.box("metal1", x0, vddl_y - 0.15, east + 0.3, vddl_y + 0.15)

    def jumper(first, second):
        sheet.box("metal1", first.right.x - 0.08, contact_y - 0.155, second.left.x + 0.08, contact_y + 0.155)
        return db.DPoint((first.activ.right + second.activ.left) / 2, contact_y)

    mirror = jumper(p["xmp6"], p["xmp2"])
    supply = jumper(p["xmp2"], p["xmp1"])
    diode = jumper(p["xmp1"], p["xmp3"])
    spare = jumper(p["xmp4"], p["xmp5"])
    level = db.DPoint(p["xmp3"].right.x, contact_y)
    levelb = db.DPoint(p["xmp4"].left.x, contact_y)
    spike = db.DPoint(p["xmp5"].right.x, contact_y)

    # vddl
    mp6 = p["xmp6"]
    sheet.wire("metal1", 0.16, (mp6.left.x, mp6.activ.bottom + 0.1), (mp6.left.x, vddl_y))
    pad = mp6.gate("down")
    sheet.box("metal1", mp6.left.x - 0.08, pad.y - 0.13, pad.x, pad.y + 0.13)
    sheet.wire("metal1", 0.16, (mp6.left.x, pad.y), (mp6.left.x, mp6.activ.bottom + 0.1))
    sheet.wire("metal1", 0.16, supply, (supply.x, vddl_y))
    sheet.via(spare.x, spare.y)
    sheet.via(spare.x, vddl_y, pads=("metal2",))
    sheet.wire("metal2", 0.2, spare, (spare.x, vddl_y))

    # diode
    first, second = p["xmp2"].gate("down"), p["xmp1"].gate("down")
    sheet.wire("metal1", 0.26, first, second, (diode.x, second.y))
    sheet.wire("metal1", 0.16, (diode.x, second.y), diode)

    # mirror gate of xmp3
    gate = p["xmp3"].gate("down", reach=0.45)
    sheet.via(gate.x, gate.y)
    sheet.via(mirror.x, mirror.y)
    sheet.wire("metal2", 0.2, gate, (mirror.x, gate.y), mirror)

    # level and levelb gates
    gate = p["xmp4"].gate("up")
    sheet.wire("metal1", 0.16, level, (level.x, gate.y))
    sheet.wire("metal1", 0.26, (level.x, gate.y), gate)
    gate = p["xmp5"].gate("up", reach=0.85)
    sheet.via(levelb.x, gate.y, pads=("metal1",))
    sheet.wire("metal1", 0.26, gate, (levelb.x, gate.y))
    for point in (level, levelb, spike):
        sheet.via(point.x, point.y)

    # pSD covers the whole row, because the gaps between the devices would be too narrow
    sheet.box("psd", x0 - 0.18, y0 - 0.3, east + 0.18, mp6.activ.top + 0.3)
    tie_x = east + 0.5
    sheet.tie("ntap1", tie_x, y0)
    sheet.wire("metal1", 0.3, (tie_x + 0.5, y0 + 0.5), (tie_x + 0.5, vddl_y), (east, vddl_y))
    sheet.box("nwell", x0 - 0.31, y0 - 0.31, tie_x + 1.24, mp6.activ.top + 0.31)

    # nMOS row, shifted east so that every drain jogs west on its way down
    vss_y = vddl_y + 2.5
    base = vss_y + 0.5
    x = x0 + 1.8
    n = {}
    for name, (w, l) in LS_NMOS.items():
        n[name] = sheet.device("nmos", w, l, x, base)
        x = n[name].activ.right + LS_GAP
    mn1, mn2, mn4b, mn5 = n.values()
    mn4a = sheet.device("nmos", *LS_NMOS["xmn4"], mn4b.activ.left, base + 0.51)
    sheet.box("poly", mn4b.poly.left, mn4b.poly.top - 0.05, mn4b.poly.right, mn4a.poly.bottom + 0.05)
    sheet.wire("metal1", 0.16, mn4b.left, mn4a.left)
    gates = {name: device.gate("up") for name, device in (("out", mn1), ("outn", mn2), ("levelb", mn5))}
    gates["level"] = mn4a.gate("up")
    sheet.box("metal1", x0 - 0.5, vss_y - 0.15, mn5.activ.right + 0.4, vss_y + 0.15)
    sheet.tie("ptap1", x0 - 0.9, vss_y - 0.39, 0.78, 0.78)
    for point in (mn2.left, mn4b.right, mn5.left):
        sheet.wire("metal1", 0.16, point, (point.x, vss_y))
    sheet.wire("metal1", 0.16, mn2.right, (mn2.right.x, gates["level"].y), gates["level"])
    sheet.wire("metal1", 0.16, mn4a.right, (gates["levelb"].x, mn4a.right.y), gates["levelb"])
    foot = db.DPoint(mn1.left.x, base - 0.5)
    sheet.via(mn1.left.x, mn1.left.y, "metal1", "metal3")
    sheet.wire("metal3", 0.2, mn1.left, foot)
    level_tap = db.DPoint(mn2.right.x, base + 0.9)
    sheet.via(level_tap.x, level_tap.y)

    # drains down, the westmost jogging highest so that no two cross
    tops = [mn1.right, mn2.right, mn4a.right, mn5.right]
    for index, (top, bottom) in enumerate(zip(tops, [mirror, level, levelb, spike])):
        y = vss_y - 0.45 * (index + 1)
        sheet.via(top.x, top.y)
        sheet.wire("metal2", 0.2, top, (top.x, y), (bottom.x, y), bottom)
    spike_y = vss_y - 1.8
    sheet.via(spike.x, spike_y, "metal2", "metal3")

    return {
        "out": gates["out"],
        "outn": gates["outn"],
        "level": level_tap,
        "top": gates["level"].y + 0.2,
        "foot": foot,
        "spike": db.DPoint(spike.x, spike_y),
        "east": tie_x + 1.24,
        "west": x0,
        "row": y0,
        "source": db.DPoint(mp6.left.x, contact_y),
        "substrate": x0 - 0.9,
        "bottom": min(pad.y, y0 - 0.6),
        "vddl": db.DPoint(x0 + 0.2, vddl_y),
        "vss": db.DPoint(mn5.activ.right + 0.4, vss_y),
    }


# series pMOS of the code 0 cut-off, west of xmp6 in the level shifter row and its vddl well
CUTOFF = (0.15, 0.13)


def draw_cutoff(sheet, ls, lines, foot_y):
    """Places xmq0 to xmq3 westward from xmp6 and gates them from the w lines that end at lines."""
    w, l = CUTOFF
    y0, contact_y = ls["row"], ls["source"].y
    unit = sheet.extent(sheet.pcell("pmos", w=f"{w}u", l=f"{l}u", ng="1"), "activ").width()
    # xmq0 stands back from xmp6, so that the w0 line ends clear of the substrate tie
    right = ls["substrate"] - 0.5 + unit / 2
    chain = []
    for bit in range(4):
        chain.append(sheet.device("pmos", w, l, right - unit, y0))
        right -= unit + LS_GAP
    links = [(chain[0].right, ls["source"])] + [(chain[bit + 1].right, chain[bit].left) for bit in range(3)]
    for west, east in links:
        sheet.box("metal1", west.x - 0.08, contact_y - 0.155, east.x + 0.08, contact_y + 0.155)

    for device, line in zip(chain, lines):
        pad = device.gate("up", reach=0.45)
        sheet.wire("metal1", 0.26, line, (pad.x, line.y))
        sheet.via(pad.x, line.y)
        sheet.via(pad.x, pad.y)
        sheet.wire("metal2", 0.31, (pad.x, line.y), pad)

    foot = chain[-1].left
    sheet.via(foot.x, foot.y)
    sheet.via(foot.x, foot_y)
    sheet.wire("metal2", 0.2, foot, (foot.x, foot_y))
    west = chain[-1].activ.left
    sheet.box("psd", west - 0.18, y0 - 0.3, ls["west"], y0 + 0.6)
    sheet.box("nwell", west - 0.31, y0 - 0.31, ls["west"], y0 + 0.61)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("capspyk")
    sheet = Sheet(layout, cell)

    # the foot and vddl wells keep 1.8 um of substrate from the vddn wells
    dac = draw_dac(sheet, 0, 0)
    well = dac["well"]
    core = draw_core(sheet, dac["mem"], well)
    ls = draw_ls(sheet, well + 2.15, core["bottom"] - 6.8)
    rails = {"vss": ls["bottom"] - 0.5, "foot": ls["bottom"] - 1.0}
    bits = draw_bits(sheet, max(x for x, _ in dac["collectors"].values()) + 0.5, dac["floor"] - 0.31,
                     dac["collectors"], dac["ring_y"], rails)
    draw_cutoff(sheet, ls, bits["lines"], rails["foot"])

    sheet.wire("metal1", 0.3, core["vddn"], (dac["ring"], core["vddn"].y))

    # out, outn and level
    for name, metal in (("out", "metal2"), ("outn", "metal4")):
        start, end = core[name], ls[name]
        bend = end.y + 0.8
        sheet.via(end.x, end.y, "metal1", metal)
        sheet.wire(metal, 0.2, start, (start.x, bend), (end.x, bend), end)
    start, end = ls["level"], core["level"]
    sheet.via(end.x, end.y)
    bend = start.y + 0.6
    sheet.wire("metal2", 0.2, start, (start.x, bend), (end.x, bend), end)

    # foot and vss rails
    east = max(core["east"], ls["east"]) + 0.5
    foot_x, vss_x = east, east + 0.6
    sheet.wire("metal1", 0.3, core["foot"], (foot_x, core["foot"].y))
    sheet.wire("metal1", 0.3, core["vss"], (vss_x, core["vss"].y))
    sheet.wire("metal1", 0.3, ls["vss"], (vss_x, ls["vss"].y))
    for x, top, rail in ((foot_x, core["foot"].y, rails["foot"]), (vss_x, core["vss"].y, rails["vss"])):
        sheet.via(x, top)
        sheet.via(x, rail)
        sheet.wire("metal2", 0.2, (x, top), (x, rail))
    sheet.via(vss_x, ls["vss"].y)
    sheet.wire("metal1", 0.3, (bits["foot"], rails["foot"]), (foot_x, rails["foot"]))
    sheet.wire("metal1", 0.3, (bits["vss"], rails["vss"]), (vss_x, rails["vss"]))
    sheet.via(foot_x, ls["foot"].y, "metal2", "metal3")
    sheet.wire("metal3", 0.2, ls["foot"], (foot_x, ls["foot"].y))
    low = core["row_vss"]
    middle = (core["bottom"] + ls["top"]) / 2
    sheet.wire("metal3", 0.2, low, (low.x, middle), (vss_x, middle))
    sheet.via(vss_x, middle, "metal2", "metal3")

    # spike to the east edge
    spike = ls["spike"]
    sheet.wire("metal3", 0.2, spike, (vss_x + 0.8, spike.y))

    ports = {"iref": ("metal2", dac["iref"]), "spike": ("metal3", db.DPoint(vss_x + 0.6, spike.y)),
             "vddn": ("metal1", dac["vddn"]), "vddl": ("metal1", ls["vddl"]), "vss": ("metal1", core["vss"]),
             "mem": ("metal2", core["mem"]), "out": ("metal5", core["out"]), "outb": ("metal2", core["outb"])}
    ports.update({f"w{bit}": ("metal1", bits[f"w{bit}"]) for bit in range(4)})
    for name, (metal, point) in ports.items():
        sheet.label(metal, name, point.x, point.y)

    # origin at the lower left corner
    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    return layout, cell


if __name__ == "__main__":
    layout, cell = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")

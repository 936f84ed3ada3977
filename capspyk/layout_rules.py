import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# layer and datatype, from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0
LATCHUP_RESOLUTION = 0.005
DISC_VERTICES = 256


@dataclass(frozen=True)
class WideSpacing:
    name: str
    metal: str
    layer: tuple
    width: float
    run: float
    space: float
    exempt: tuple | None = None


def metal_rules():
    rules = [WideSpacing("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
             WideSpacing("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6)]
    for level, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
        rules.append(WideSpacing(f"M{level}.e", f"Metal{level}", layer, 0.39, 1.0, 0.24))
        rules.append(WideSpacing(f"M{level}.f", f"Metal{level}", layer, 10.0, 10.0, 0.6))
    # TopMetal2 inside IND is left out, because the layout rules exempt inductors from TM2.bR
    # (SG13G2 Layout Rules, section 5.25, note 1)
    rules.append(WideSpacing("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, exempt=IND))
    return tuple(rules)


WIDE_SPACING = metal_rules()


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    x: float
    y: float
    value: float
    text: str


@dataclass
class Result:
    rule: str
    state: str
    note: str
    violations: list = field(default_factory=list)


class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.name = cell.name

    def dbu(self, value):
        return round(value / self.layout.dbu)

    def um(self, value):
        return value * self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return Cell(layout, cell)

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
    return Cell(layout, tops[0])


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


def disc(radius):
    # vertices are truncated towards the centre, so the polygon never reaches past the radius
    # and a point only just beyond it is still flagged
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(part, ties, distance):
    window = db.Region(part.bbox().enlarged(distance, distance))
    near = ties & window
    return db.Region(part) - near.minkowski_sum(disc(distance))


def farthest(cell, part, ties, reach):
    """Point of part farthest from its nearest tie, and that distance, found by bisection."""
    if ties.is_empty():
        center = part.bbox().center()
        return center, math.inf

    low, high = reach, 2 * reach
    remains = beyond(part, ties, low)
    while True:
        uncovered = beyond(part, ties, high)
        if uncovered.is_empty():
            break
        low, high, remains = high, 2 * high, uncovered

    resolution = max(1, cell.dbu(LATCHUP_RESOLUTION))
    while high - low > resolution:
        middle = (low + high) // 2
        uncovered = beyond(part, ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, remains = middle, uncovered
    return remains.bbox().center(), high


def latchup(cell):
    rule = "LU.b"
    activ = cell.region(ACTIV)
    if activ.is_empty():
        return Result(rule, "empty", f"no Activ ({layer_name(ACTIV)}) in cell {cell.name}")

    # PWell and N+Activ as derived in SG13G2 Layout Rules, section 4.2
    psd = cell.region(PSD)
    outside = cell.region(NWELL) + cell.region(PWELL_BLOCK)
    pwell_drawn = cell.region(PWELL)
    nplus = activ - (psd + cell.region(NSD_BLOCK))
    nplus = (nplus - outside) + (nplus & pwell_drawn)
    if nplus.is_empty():
        return Result(rule, "empty", f"no N+ Activ outside an NWell in cell {cell.name}")
    if psd.is_empty():
        return Result(rule, "cannot",
                      f"pSD ({layer_name(PSD)}) is absent from cell {cell.name}, so no substrate tie can be found")

    pplus = activ & psd
    ties = (pplus - outside) + (pplus & pwell_drawn)
    reach = cell.dbu(LATCHUP_REACH)
    far = nplus - ties.minkowski_sum(disc(reach))

    violations = []
    for part in far.each_merged():
        point, distance = farthest(cell, part, ties, reach)
        x, y = cell.um(point.x), cell.um(point.y)
        if math.isinf(distance):
            violations.append(Violation(x, y, distance, f"({x:.3f}, {y:.3f}) um: no substrate tie in the cell"))
        else:
            value = cell.um(distance)
            violations.append(Violation(x, y, value,
                                        f"({x:.3f}, {y:.3f}) um: {value:.2f} um from the nearest substrate tie"))
    note = f"N+ Activ outside a well within {LATCHUP_REACH:g} um of a substrate tie"
    return Result(rule, "checked", note, violations)


def wide_spacing(cell, rule):
    metal = cell.region(rule.layer)
    if metal.is_empty():
        return Result(rule.name, "empty", f"no {rule.metal} ({layer_name(rule.layer)}) in cell {cell.name}")
    if rule.exempt is not None:
        metal -= cell.region(rule.exempt)

    note = (f"space at least {rule.space:g} um beside {rule.metal} wider than {rule.width:g} um "
            f"over a run above {rule.run:g} um")
    half = cell.dbu(rule.width) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, "checked", f"{note}, no such line in cell {cell.name}")

    # the wide parts are checked among themselves and against the rest of the metal apart, because
    # a separation check between a layer and a part of itself misses two wide lines side by side
    rest = metal - wide
    space = cell.dbu(rule.space)
    options = dict(whole_edges=False, metrics=db.Region.Euclidian, min_projection=cell.dbu(rule.run) + 1)
    pairs = wide.space_check(space, **options) + wide.separation_check(rest, space, **options)

    violations = []
    for pair in pairs.each():
        center = pair.bbox().center()
        x, y = cell.um(center.x), cell.um(center.y)
        value = cell.um(pair.distance())
        run = cell.um(min(pair.first.length(), pair.second.length()))
        violations.append(Violation(x, y, value, f"({x:.3f}, {y:.3f}) um: space {value:.3f} um over {run:.2f} um"))
    violations.sort(key=lambda violation: (violation.x, violation.y))
    return Result(rule.name, "checked", note, violations)


def check(path, cell_name=None):
    cell = load(path, cell_name)
    return [latchup(cell)] + [wide_spacing(cell, rule) for rule in WIDE_SPACING]


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def report(results):
    lines = []
    for result in results:
        if result.state == "checked":
            lines.append(f"{result.rule}: {plural(len(result.violations), 'violation')} ({result.note})")
            lines.extend(f"  {violation.text}" for violation in result.violations)
        elif result.state == "empty":
            lines.append(f"{result.rule}: nothing to check, {result.note}")
        else:
            lines.append(f"{result.rule}: cannot run, {result.note}")

    failed = [result.rule for result in results if result.state == "cannot"]
    checked = [result for result in results if result.state == "checked"]
    if failed:
        lines.append(f"layout rules: cannot run {', '.join(failed)}")
        return lines, 2
    if not checked:
        lines.append("layout rules: nothing to check, no rule found a layer to measure")
        return lines, 2

    total = sum(len(result.violations) for result in checked)
    empty = len(results) - len(checked)
    last = f"layout rules: {plural(total, 'violation')}"
    if empty:
        last += f" ({plural(empty, 'rule')} with nothing to check)"
    lines.append(last)
    return lines, 1 if total else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.layout_rules",
                                     description="LU.b and wide-metal spacing of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    options = parser.parse_args(arguments)

    try:
        results = check(options.gds, options.cell)
    except LayoutError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        print("layout rules: cannot run")
        return 2

    lines, code = report(results)
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())

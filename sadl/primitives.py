"""Matching primitives: matched mirror, interdigitated and common-centroid pairs, guard ring and
unit-cell array. Each draws into a given cell and returns a Placed record. Coordinates are in um.

Matched devices are drawn as one multi-finger nmos per row. A unit is two fingers around one
drain stripe, so neighbouring units share their source stripes and the common source is one
net. Active gates are contacted at the top and reach their Metal2 tracks above the row; dummy
units have gate and drain tied to the source bus below the row.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from sadl import devices, patterns, route
from sadl.patterns import DUMMY

TRACK_W = 0.2      # Metal2 and Metal3 tracks, one via wide
TRACK_PITCH = 0.6
BUS_H = 0.4        # Metal1 source bus
ROW_GAP = 0.4
STRAP_GAP = 0.6


class PrimitiveError(ValueError):
    pass


@dataclass
class Position:
    member: str
    row: int
    column: int
    box: db.DBox


@dataclass
class Placed:
    """What a primitive drew: the pattern, one position per unit, and each terminal's metal box."""

    cell: db.Cell
    pattern: list
    positions: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    ring: db.DBox = None
    contacts: int = 0

    def centroid(self, member):
        boxes = [p.box for p in self.positions if p.member == member]
        if not boxes:
            raise KeyError(member)
        return (sum(b.center().x for b in boxes) / len(boxes), sum(b.center().y for b in boxes) / len(boxes))

    @property
    def bbox(self):
        return self.cell.dbbox()


def _length(name, value, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PrimitiveError(f"{name} must be a length in um, not {value!r}")
    if value <= low:
        raise PrimitiveError(f"{name} = {value} um must be more than {low} um")
    return float(value)


def _count(name, value, low=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise PrimitiveError(f"{name} must be a whole number of {low} or more, not {value!r}")
    return value


def _snap(tech, value):
    return round(value / tech.grid) * tech.grid


class _Drawing:
    """Rectangles and vias on one cell, each snapped to the drawing grid."""

    def __init__(self, cell, tech):
        self.cell, self.tech = cell, tech
        self.v1 = tech.rule("V1_a")
        self.v2 = tech.rule("Vn_a")
        self.m1_pad = max(self.v1 + 2 * tech.rule("V1_c1"), math.sqrt(tech.rule("M1_d")))
        self.m1_pad = math.ceil(self.m1_pad / tech.grid - 1e-6) * tech.grid
        self.m2_pad = math.ceil(math.sqrt(tech.rule("Mn_d")) / tech.grid - 1e-6) * tech.grid

    def rect(self, layer, left, bottom, right, top):
        s = lambda v: _snap(self.tech, v)  # noqa: E731
        return route.rect(self.cell, self.tech, layer, s(left), s(bottom), s(right), s(top))

    def hbar(self, layer, x1, x2, y, width=TRACK_W, end=None):
        end = TRACK_W / 2 + self.tech.rule("Mn_c1") if end is None else end
        left, right = min(x1, x2) - end, max(x1, x2) + end
        return self.rect(layer, left, y - width / 2, right, y + width / 2)

    def vbar(self, layer, x, y1, y2, width=TRACK_W, end=None):
        end = TRACK_W / 2 + self.tech.rule("Mn_c1") if end is None else end
        bottom, top = min(y1, y2) - end, max(y1, y2) + end
        return self.rect(layer, x - width / 2, bottom, x + width / 2, top)

    def via1(self, x, y):
        """Via1 with its Metal1 pad; the Metal2 is the track it lands on."""
        half = self.v1 / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        pad = self.m1_pad / 2
        return self.rect("Metal1", x - pad, y - pad, x + pad, y + pad)

    def via2(self, x, y):
        half = self.v2 / 2
        return self.rect("Via2", x - half, y - half, x + half, y + half)

    def via3(self, x, y):
        half = self.v2 / 2
        return self.rect("Via3", x - half, y - half, x + half, y + half)


def _check_finger(tech, w, l):
    w = _length("finger width", w)
    l = _length("finger length", l)
    for name, value in (("w", w), ("l", l)):
        low, high = tech.device_limits("nmos")[name]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise PrimitiveError(f"finger {name} = {value} um is outside the kit's {low} to {high} um")
        if abs(value / tech.size_grid - round(value / tech.size_grid)) > 1e-6:
            raise PrimitiveError(f"finger {name} = {value} um is off the {tech.size_grid * 1000:.0f} nm grid")
    return w, l


def _check_stub_room(draw, w, l):
    """Stub routing needs a Metal1 via pad beside each gate pad over the finger. The finger's
    spacing is read from a two-finger PCell that is placed at the origin and removed again."""
    tech = draw.tech
    probe = devices.place(draw.cell, tech, "nmos", 0.0, 0.0, w=round(2 * w, 3), l=l, ng=2)
    stripe, gate = probe.box("S"), probe.box("G")
    probe.instance.delete()
    clearance = gate.center().x - stripe.center().x - draw.m1_pad
    if clearance < tech.rule("M1_b") - 1e-9:
        raise PrimitiveError(f"fingers of L = {l} um leave {clearance:.3f} um between the drain and gate "
                             f"via pads, under the {tech.rule('M1_b')} um Metal1 space; use a longer L")


def _finger_row(draw, row, w, l, x, y, gates, drains, source, tracks):
    """One multi-finger nmos with a unit per pattern entry. Returns the device, its unit boxes,
    its Metal2 tracks by net and its Metal1 source bus."""
    tech = draw.tech
    fingers = 2 * len(row)
    _check_stub_room(draw, w, l)
    device = devices.place(draw.cell, tech, "nmos", x, y, w=round(w * fingers, 3), l=l, ng=fingers)
    stripes_s, stripes_d, gate_boxes = device.terminals["S"], device.terminals["D"], device.terminals["G"]
    activ = device.box("B")

    pad_side = draw.m1_pad
    bus_top = activ.bottom - tech.rule("M1_b") - pad_side
    bus = draw.rect("Metal1", stripes_s[0].left, bus_top - BUS_H, stripes_s[-1].right, bus_top)

    # source stripes down to the bus
    for stripe in stripes_s:
        draw.rect("Metal1", stripe.left, bus_top, stripe.right, stripe.bottom)

    pads_top = activ.top + tech.rule("M1_b") + pad_side
    first_track = pads_top + tech.rule("Mn_b") + TRACK_W / 2 + 0.1
    track_y = {net: first_track + index * TRACK_PITCH for index, net in enumerate(tracks)}
    landings = {net: [] for net in tracks}

    units = []
    for index, member in enumerate(row):
        drain = stripes_d[index]
        pair = (gate_boxes[2 * index], gate_boxes[2 * index + 1])
        units.append(db.DBox(stripes_s[index].left, activ.bottom, stripes_s[index + 1].right, activ.top))
        if member == DUMMY:
            draw.rect("Metal1", drain.left, bus_top, drain.right, drain.bottom)
            for gate in pair:
                pad = route.gate_contact(draw.cell, tech, gate, side="bottom")
                if pad.bottom > bus_top + 1e-9:
                    draw.rect("Metal1", pad.left, bus_top, pad.right, pad.bottom)
            continue

        # drain stripe up to its track
        net = drains[member]
        top = track_y[net]
        draw.rect("Metal1", drain.left, drain.top, drain.right, top)
        draw.via1(drain.center().x, top)
        landings[net].append(drain.center().x)

        # gate pads up to their track
        net = gates[member]
        for gate in pair:
            pad = route.gate_contact(draw.cell, tech, gate, side="top")
            centre = pad.center().x
            half = pad.width() / 2
            draw.rect("Metal1", centre - half, pad.top, centre + half, track_y[net])
            draw.via1(centre, track_y[net])
            landings[net].append(centre)

    bars = {}
    for net, xs in landings.items():
        if xs:
            bars[net] = draw.hbar("Metal2", min(xs), max(xs), track_y[net])
    return device, units, bars, bus


def _row_tracks(row, gates, drains):
    nets = []
    for member in row:
        if member != DUMMY and gates[member] not in nets:
            nets.append(gates[member])
    for member in row:
        if member != DUMMY and drains[member] not in nets:
            nets.append(drains[member])
    return nets


def _finger_rows(cell, tech, grid, w, l, gates, drains, source, x=0.0, y=0.0, label=True):
    """Rows of finger units from a grid (row 0 at the bottom), joined by Metal3 straps at the
    right when there is more than one row."""
    w, l = _check_finger(tech, w, l)
    grid = patterns.as_grid(grid)
    members = {name for row in grid for name in row if name != DUMMY}
    for name in members:
        if name not in gates or name not in drains:
            raise PrimitiveError(f"member {name} has no gate or drain net")
    draw = _Drawing(cell, tech)
    nets = []
    for row in grid:
        for net in _row_tracks(row, gates, drains):
            if net not in nets:
                nets.append(net)

    placed = Placed(cell, grid)
    rows = []
    base = y
    for row_index, row in enumerate(grid):
        tracks = nets if len(grid) > 1 else _row_tracks(row, gates, drains)
        device, units, bars, bus = _finger_row(draw, row, w, l, x, base, gates, drains, source, tracks)
        for column, (member, box) in enumerate(zip(row, units)):
            placed.positions.append(Position(member, row_index, column, box))
        rows.append((bars, bus))
        # next row: its bus hangs below its device by the same depth
        top = max([bar.top for bar in bars.values()] + [device.bbox.top])
        base = _snap(tech, top + ROW_GAP + (device.box("B").bottom - bus.bottom))

    if len(grid) == 1:
        bars, bus = rows[0]
        placed.terminals = {net: ("Metal2", bar) for net, bar in bars.items()}
        placed.terminals[source] = ("Metal1", bus)
    else:
        placed.terminals = _straps(draw, rows, nets, source)
    if label:
        _label(cell, tech, placed.terminals)
    return placed


def _straps(draw, rows, nets, source):
    """Metal3 straps right of the rows, one per net, on every track and bus of that net."""
    tech = draw.tech
    right = max(max(bar.right for bar in bars.values()) for bars, _ in rows)
    right = max(right, max(bus.right for _, bus in rows))
    order = list(nets) + [source]
    strap_x = {net: right + STRAP_GAP + index * TRACK_PITCH for index, net in enumerate(order)}
    ys = {net: [] for net in order}
    for bars, bus in rows:
        for net, bar in bars.items():
            y = bar.center().y
            draw.hbar("Metal2", bar.right, strap_x[net], y)
            draw.via2(strap_x[net], y)
            ys[net].append(y)
        y = bus.center().y
        draw.hbar("Metal1", bus.right, strap_x[source], y, width=BUS_H, end=draw.m1_pad / 2)
        draw.via1(strap_x[source], y)
        side = draw.m2_pad / 2
        draw.rect("Metal2", strap_x[source] - side, y - side, strap_x[source] + side, y + side)
        draw.via2(strap_x[source], y)
        ys[source].append(y)
    terminals = {}
    for net in order:
        terminals[net] = ("Metal3", draw.vbar("Metal3", strap_x[net], min(ys[net]), max(ys[net])))
    return terminals


def _label(cell, tech, terminals):
    for net, (metal, box) in terminals.items():
        route.pin(cell, tech, metal, box, net)


def matched_mirror(cell, tech, ratio=(1, 4), w=2.0, l=1.0, pattern="centroid", dummies=1,
                   x=0.0, y=0.0, label=True):
    """An nmos mirror of one reference and one or more outputs at integer ratios, in units of two
    fingers of w x l. Terminals: REF (gate and reference drain), OUT or OUT1, OUT2..., and VSS."""
    if not isinstance(ratio, (list, tuple)) or len(ratio) < 2:
        raise PrimitiveError(f"ratio needs the reference and at least one output, not {ratio!r}")
    counts = {}
    outputs = ["OUT"] if len(ratio) == 2 else [f"OUT{index}" for index in range(1, len(ratio))]
    for name, value in zip(["REF"] + outputs, ratio):
        counts[name] = _count(f"ratio entry for {name}", value)
    try:
        if pattern == "centroid":
            row = patterns.common_centroid_row(counts, dummies)
        elif pattern == "interdigitated":
            row = patterns.interdigitated(counts, dummies)
        else:
            raise PrimitiveError(f"pattern must be 'centroid' or 'interdigitated', not {pattern!r}")
    except patterns.PatternError as error:
        raise PrimitiveError(f"mirror {':'.join(map(str, ratio))}: {error}") from None
    gates = {name: "REF" for name in counts}
    drains = {name: name for name in counts}
    return _finger_rows(cell, tech, row, w, l, gates, drains, "VSS", x, y, label)


def _pair_nets():
    return {"A": "GA", "B": "GB"}, {"A": "DA", "B": "DB"}


def interdigitated_pair(cell, tech, units=2, w=2.0, l=1.0, dummies=1, x=0.0, y=0.0, label=True):
    """Two matched nmos, A and B, of the given units each, as ABAB in one row with end dummies.
    Terminals: GA, GB, DA, DB and the common source S."""
    units = _count("units", units)
    row = patterns.interdigitated({"A": units, "B": units}, _count("dummies", dummies, 0))
    gates, drains = _pair_nets()
    return _finger_rows(cell, tech, row, w, l, gates, drains, "S", x, y, label)


def common_centroid_pair(cell, tech, rows=2, columns=2, w=2.0, l=1.0, dummies=1, x=0.0, y=0.0, label=True):
    """Two matched nmos, A and B, on a point-symmetric grid (2 x 2 is the cross-coupled quad),
    with end dummies on every row. Terminals as interdigitated_pair."""
    rows, columns = _count("rows", rows), _count("columns", columns)
    if rows * columns % 2:
        raise PrimitiveError(f"a {rows} x {columns} grid has an odd number of positions, "
                             f"so A and B cannot have equal counts")
    try:
        grid = patterns.common_centroid_grid({"A": rows * columns // 2, "B": rows * columns // 2}, rows, columns)
        grid = [patterns.with_end_dummies(row, _count("dummies", dummies, 0)) for row in grid]
    except patterns.PatternError as error:
        raise PrimitiveError(str(error)) from None
    gates, drains = _pair_nets()
    return _finger_rows(cell, tech, grid, w, l, gates, drains, "S", x, y, label)


def guard_ring(cell, tech, box, clearance=0.6, width=0.3, kind="ptap", net="VSS", label=True):
    """A closed tap ring around box, with contacts at the least pitch along every side and Metal1
    over its whole length. ptap sits in the substrate; ntap gets an NWell ring of its own."""
    if kind not in ("ptap", "ntap"):
        raise PrimitiveError(f"guard ring kind must be 'ptap' or 'ntap', not {kind!r}")
    if not isinstance(box, db.DBox) or box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PrimitiveError(f"guard ring needs a non-empty box, not {box!r}")
    clearance = _length("clearance", clearance)
    cut, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
    enclosure = max(tech.rule("Cnt_c"), tech.rule("M1_c1"))
    width = _length("ring width", width)
    if width < cut + 2 * enclosure - 1e-9:
        raise PrimitiveError(f"ring width {width} um is under {cut + 2 * enclosure:.2f} um, a contact "
                             f"with its enclosure")
    draw = _Drawing(cell, tech)

    inner = db.DBox(_snap(tech, box.left - clearance), _snap(tech, box.bottom - clearance),
                    _snap(tech, box.right + clearance), _snap(tech, box.top + clearance))
    outer = _grown(inner, width)
    for layer in ("Activ", "Metal1"):
        _frame(draw, layer, outer, inner)

    # implant or well over the ring, past it on both edges
    if kind == "ptap":
        layer, grow = "pSD", tech.rule("pSD_c1")
    else:
        layer, grow = "NWell", tech.rule("NW_e")
    _frame(draw, layer, _grown(outer, grow), _grown(inner, -grow))

    # contacts along the centre line of each side
    pitch = cut + space
    middle = width / 2
    lines = [
        ((outer.left + middle, outer.top - middle), (outer.right - middle, outer.top - middle)),
        ((outer.left + middle, outer.bottom + middle), (outer.right - middle, outer.bottom + middle)),
        ((outer.left + middle, outer.bottom + middle), (outer.left + middle, outer.top - middle)),
        ((outer.right - middle, outer.bottom + middle), (outer.right - middle, outer.top - middle)),
    ]
    contacts = 0
    for index, ((x1, y1), (x2, y2)) in enumerate(lines):
        length = math.hypot(x2 - x1, y2 - y1)
        count = int(math.floor(length / pitch + 1e-9)) + 1
        # The vertical sides leave out their end contacts, which the horizontal sides hold.
        steps = range(count) if index < 2 else range(1, count - 1)
        span = (count - 1) * pitch
        for step in steps:
            t = (length - span) / 2 + step * pitch
            cx = x1 + (x2 - x1) * t / length
            cy = y1 + (y2 - y1) * t / length
            cx = _snap(tech, cx - cut / 2) + cut / 2
            cy = _snap(tech, cy - cut / 2) + cut / 2
            draw.rect("Cont", cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2)
            contacts += 1

    placed = Placed(cell, [])
    placed.ring = outer
    placed.terminals = {net: ("Metal1", db.DBox(outer.left, inner.top, outer.right, outer.top))}
    placed.contacts = contacts
    if label:
        _label(cell, tech, placed.terminals)
    return placed


def _grown(box, amount):
    return db.DBox(box.left - amount, box.bottom - amount, box.right + amount, box.top + amount)


def _frame(draw, layer, outer, inner):
    """Four bars between two boxes: top and bottom at full length, the sides between them."""
    draw.rect(layer, outer.left, inner.top, outer.right, outer.top)
    draw.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    draw.rect(layer, outer.left, inner.bottom, inner.left, inner.top)
    draw.rect(layer, inner.right, inner.bottom, outer.right, inner.top)


def unit_pins(unit, tech, metal="Metal1"):
    """{name: box} of a unit cell's labelled pins on one metal, in the unit's frame."""
    layout = unit.layout()
    pin_layer = layout.find_layer(*tech.layer(f"{metal}.pin"))
    text_layer = layout.find_layer(*tech.layer(f"{metal}.text"))
    if pin_layer is None or text_layer is None:
        raise PrimitiveError(f"unit cell {unit.name} has no {metal} pins")
    boxes = [shape.dbox for shape in unit.shapes(pin_layer).each() if shape.is_box()]
    pins = {}
    for shape in unit.shapes(text_layer).each():
        if not shape.is_text():
            continue
        point = db.DPoint(shape.dtext.x, shape.dtext.y)
        inside = [box for box in boxes if box.contains(point)]
        if len(inside) != 1:
            raise PrimitiveError(f"label {shape.dtext.string} of {unit.name} is on {len(inside)} pin shapes")
        pins[shape.dtext.string] = inside[0]
    return pins


def _landings(pins, tech):
    """A via point for each pin, at a height of its own so that each pin gets its own Metal2
    track or stub. Short pins land at their centre; tall ones in the widest free gap."""
    clear = TRACK_W + tech.rule("Mn_b")
    points = {name: (box.center().x, box.center().y) for name, box in pins.items() if box.height() < 1.0}
    for name, box in sorted(pins.items()):
        if name in points:
            continue
        low, high = box.bottom + 0.2, box.top - 0.2
        taken = sorted(y for _, y in points.values())
        candidates = [low, high] + [(a + b) / 2 for a, b in zip(taken, taken[1:])]
        candidates = [y for y in candidates if low <= y <= high]
        best = max(candidates, key=lambda y: min([abs(y - t) for t in taken] or [1e9]))
        points[name] = (box.center().x, _snap(tech, best))
    heights = sorted((y, name) for name, (_, y) in points.items())
    for (y1, first), (y2, second) in zip(heights, heights[1:]):
        if y2 - y1 < clear - 1e-9:
            raise PrimitiveError(f"pins {first} and {second} of the unit land {y2 - y1:.3f} um apart, "
                                 f"under the {clear:.2f} um that two Metal2 tracks need")
    return points


def _check_rows(grid):
    """Dummies may only sit at the ends of a row: between two members a dummy's ties would
    cross the row's shared tracks."""
    for index, row in enumerate(grid):
        members = [column for column, name in enumerate(row) if name != DUMMY]
        if members and any(row[column] == DUMMY for column in range(members[0], members[-1] + 1)):
            raise PrimitiveError(f"row {index} has a dummy between members; dummies go at the row ends")


def unit_array(cell, tech, unit, grid, shared=("VBIAS", "VCAS"), supply="VSS", output="D",
               outputs=None, spacing=0.3, supply_width=TRACK_W, strap_width=None, bus_width=4.0,
               x=0.0, y=0.0, label=True):
    """Instances of a unit cell on a grid (row 0 at the bottom), one per position.

    Members' units have their output pin routed to a net of the member's name (or outputs[member])
    and their shared pins to shared Metal2 tracks. Dummy units have every pin tied to the supply,
    so their drains reach no output and their gates are off. Metal3 lanes run up every column
    and join the rows' tracks and stubs, and each output and shared net leaves on a Metal2
    collector above the array.

    The supply track of each row is supply_width wide. With strap_width, a Metal4 strap of that
    width lies over each supply lane, joined to every row, and the straps meet a Metal4 bus
    below the array, which is then the supply's terminal; otherwise the supply leaves on a
    collector above the array like the other nets.
    """
    grid = patterns.as_grid(grid)
    if not isinstance(unit, db.Cell):
        raise PrimitiveError(f"unit must be a cell of the layout, not {unit!r}")
    pins = unit_pins(unit, tech)
    for name in list(shared) + [supply, output]:
        if name not in pins:
            raise PrimitiveError(f"unit cell {unit.name} has no pin {name}")
    outputs = dict(outputs or {})
    members = [name for name in patterns.counts_of(grid) if name != DUMMY]
    if not members:
        raise PrimitiveError("the grid holds no member, only dummies")
    _check_rows(grid)
    net_of = {member: outputs.get(member, member) for member in members}
    clash = set(net_of.values()) & (set(shared) | {supply})
    if clash:
        raise PrimitiveError(f"output nets {sorted(clash)} clash with the unit's shared or supply pins")
    spacing = _length("spacing", spacing)
    supply_width = _length("supply width", supply_width, TRACK_W - 1e-9)
    if strap_width is not None:
        strap_width = _length("strap width", strap_width, TRACK_W - 1e-9)
        bus_width = _length("bus width", bus_width, TRACK_W - 1e-9)
    draw = _Drawing(cell, tech)
    land = _landings({name: pins[name] for name in list(shared) + [supply, output]}, tech)
    for name, (_, height) in land.items():
        gap = abs(height - land[supply][1]) - (supply_width + TRACK_W) / 2
        if name != supply and gap < tech.rule("Mn_b") - 1e-9:
            raise PrimitiveError(f"a supply track {supply_width} um wide comes {gap:.3f} um from the "
                                 f"track of {name}, under the Metal2 space")

    frame = unit.dbbox()
    pitch_x = math.ceil((frame.width() + spacing) / tech.size_grid - 1e-6) * tech.size_grid
    pitch_y = math.ceil((frame.height() + spacing) / tech.size_grid - 1e-6) * tech.size_grid
    rows, columns = len(grid), len(grid[0])
    placed = Placed(cell, grid)

    def origin(row, column):
        return (_snap(tech, x + column * pitch_x - frame.left), _snap(tech, y + row * pitch_y - frame.bottom))

    # units
    for row in range(rows):
        for column in range(columns):
            ox, oy = origin(row, column)
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ox, oy)))
            placed.positions.append(Position(grid[row][column], row, column, frame.moved(ox, oy)))

    # lanes: supply and shared nets in every column that holds a member, then the members there
    lane_pitch = TRACK_W + tech.rule("Mn_b") + 0.04
    lanes = {}
    for column in range(columns):
        here = [grid[row][column] for row in range(rows) if grid[row][column] != DUMMY]
        if not here:
            continue
        nets = [supply] + list(shared) + [net_of[m] for m in dict.fromkeys(here)]
        left = origin(0, column)[0] + frame.left + 0.3
        for index, net in enumerate(nets):
            lane_x = _snap(tech, left + index * lane_pitch)
            if lane_x > origin(0, column)[0] + frame.right - 0.3:
                raise PrimitiveError(f"column {column} needs {len(nets)} Metal3 lanes, more than the "
                                     f"unit's width holds at {lane_pitch:.2f} um")
            lanes[(column, net)] = lane_x
    lane_points = {key: [] for key in lanes}

    for row in range(rows):
        active = [column for column in range(columns) if grid[row][column] != DUMMY]
        base_y = origin(row, 0)[1]

        # supply track over the whole row
        ys = {name: base_y + land[name][1] for name in land}
        xs = [origin(row, column)[0] + land[supply][0] for column in range(columns)]
        for column in range(columns):
            draw.via1(xs[column], ys[supply])
        reach = [origin(row, column)[0] + point[0] for column in range(columns) for point in land.values()]
        supply_lanes = [lanes[(c, supply)] for c in range(columns) if (c, supply) in lanes]
        draw.hbar("Metal2", min(reach + supply_lanes), max(reach + supply_lanes), ys[supply], width=supply_width)
        for column in range(columns):
            if (column, supply) in lanes:
                lane_points[(column, supply)].append(ys[supply])

        # shared tracks over the members of the row
        if active:
            for name in shared:
                points = [origin(row, column)[0] + land[name][0] for column in active]
                for point in points:
                    draw.via1(point, ys[name])
                row_lanes = [lanes[(c, name)] for c in active]
                draw.hbar("Metal2", min(points + row_lanes), max(points + row_lanes), ys[name])
                for column in active:
                    lane_points[(column, name)].append(ys[name])

        for column in range(columns):
            member = grid[row][column]
            ox = origin(row, column)[0]
            out_x, out_y = ox + land[output][0], ys[output]
            draw.via1(out_x, out_y)
            if member != DUMMY:
                lane_x = lanes[(column, net_of[member])]
                draw.hbar("Metal2", out_x, lane_x, out_y)
                lane_points[(column, net_of[member])].append(out_y)
                continue

            # dummy: every pin to the supply track through a Metal2 bar
            bar_x = ox + land[shared[0]][0] if shared else out_x
            tied = [output] + list(shared)
            for name in tied:
                px, py = ox + land[name][0], ys[name]
                if name != output:
                    draw.via1(px, py)
                draw.hbar("Metal2", px, bar_x, py)
            draw.vbar("Metal2", bar_x, ys[supply], max(ys[name] for name in tied))

    terminals = {}
    top = max(box.top for box in (p.box for p in placed.positions)) + 0.6
    order = list(shared) + list(dict.fromkeys(net_of.values()))
    if strap_width is None:
        order = [supply] + order
    else:
        terminals[supply] = ("Metal4", _supply_straps(draw, lanes, lane_points, supply, strap_width, bus_width,
                                                      min(box.bottom for box in (p.box for p in placed.positions))))

    # collectors above the array
    for index, net in enumerate(order):
        track_y = _snap(tech, top + index * TRACK_PITCH)
        net_lanes = [lane_x for (column, lane_net), lane_x in lanes.items() if lane_net == net]
        for (column, lane_net), lane_x in lanes.items():
            if lane_net != net:
                continue
            bottom = min(lane_points[(column, lane_net)])
            draw.vbar("Metal3", lane_x, bottom, track_y)
            for point in lane_points[(column, lane_net)]:
                draw.via2(lane_x, point)
            draw.via2(lane_x, track_y)
        # a collector over one lane is lengthened to the Metal2 area
        least = tech.rule("Mn_d") / TRACK_W / 2
        middle = (min(net_lanes) + max(net_lanes)) / 2
        left, right = min(min(net_lanes), middle - least), max(max(net_lanes), middle + least)
        terminals[net] = ("Metal2", draw.hbar("Metal2", left, right, track_y))
    placed.terminals = terminals
    if label:
        _label(cell, tech, terminals)
    return placed


def _supply_straps(draw, lanes, lane_points, supply, width, bus_width, bottom):
    """Supply lanes with a Metal4 strap over each, joined at every row by a Via3, down to a
    Metal4 bus below the array. Returns the bus."""
    tech = draw.tech
    bus_y = _snap(tech, bottom - 0.6 - bus_width / 2)
    xs = []
    for (column, net), lane_x in lanes.items():
        if net != supply:
            continue
        points = lane_points[(column, net)]
        draw.vbar("Metal3", lane_x, min(points), max(points))
        for point in points:
            draw.via2(lane_x, point)
            draw.via3(lane_x, point)
        draw.vbar("Metal4", lane_x, bus_y, max(points), width=width, end=width / 2)
        xs.append(lane_x)
    return draw.hbar("Metal4", min(xs), max(xs), bus_y, width=bus_width, end=width / 2)


# rppd array
RPPD_GAP = 0.4          # poly to poly, so that the outlines of neighbours abut
RPPD_BUS_GAP = 0.6      # between the bus tracks at one end
RPPD_HEAD_PAD = 1.3     # Metal1 at each head, from the poly's end outwards: three rows of Via1


def _via_space(tech):
    """Via space inside an array, the larger of the kit's Via1 and Via2 to Via4 rules."""
    return max(tech.rule("V1_b1"), tech.rule("Vn_b1"))


def _via_row(draw, via, cut, left, right, y):
    """Vias along one line, centred between left and right at the array space."""
    inset = draw.tech.rule("Mn_c1")
    pitch = cut + _via_space(draw.tech)
    count = int((right - left - 2 * inset - cut) / pitch + 1e-6) + 1
    if count < 1:
        raise PrimitiveError(f"no room for {via} between {left:.3f} and {right:.3f} um")
    start = (left + right) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centre = _snap(draw.tech, start + index * pitch)
        draw.rect(via, centre - cut / 2, y - cut / 2, centre + cut / 2, y + cut / 2)
    return count


def _via_field(draw, via, cut, box):
    """Vias over a box, in rows at the array pitch."""
    inset = draw.tech.rule("Mn_c1")
    pitch = cut + _via_space(draw.tech)
    rows = int((box.height() - 2 * inset - cut) / pitch + 1e-6) + 1
    if rows < 1:
        raise PrimitiveError(f"{box} is too low for one row of {via}")
    middle = (box.bottom + box.top) / 2
    count = 0
    for index in range(rows):
        y = _snap(draw.tech, middle + (index - (rows - 1) / 2) * pitch)
        count += _via_row(draw, via, cut, box.left, box.right, y)
    return count


def _rppd_checks(tech, members, w, l, join, pattern, dummies, ends, dummy_net, bus_width, bus_metals):
    w = _length("segment width", w)
    l = _length("segment length", l)
    for name, value in (("width", w), ("length", l)):
        low = tech.rule(f"rppd_min{name[0].upper()}")
        if value < low - 1e-9:
            raise PrimitiveError(f"segment {name} {value} um is under the kit's rppd minimum of {low} um")
        if abs(value / tech.size_grid - round(value / tech.size_grid)) > 1e-6:
            raise PrimitiveError(f"segment {name} {value} um is off the {tech.size_grid * 1000:.0f} nm grid")
    if not isinstance(members, dict) or not members:
        raise PrimitiveError(f"members must map each resistor to its segment count, not {members!r}")
    for name, count in members.items():
        if isinstance(count, int) and not isinstance(count, bool) and count < 1:
            raise PrimitiveError(f"resistor {name} is empty: it needs one segment or more, not {count}")
    if join not in ("parallel", "series"):
        raise PrimitiveError(f"join must be 'parallel' or 'series', not {join!r}")
    if pattern not in ("interdigitated", "centroid"):
        raise PrimitiveError(f"pattern must be 'interdigitated' or 'centroid', not {pattern!r}")
    if len(members) < 2:
        raise PrimitiveError(f"a {pattern} row needs two resistors or more, and {list(members)} is one")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise PrimitiveError(f"a {pattern} row needs a dummy segment at each end, so that every segment has "
                             f"a neighbour on both sides; dummies = {dummies!r}")
    ends = dict(ends or {name: (f"{name}1", f"{name}2") for name in members})
    strangers = sorted(set(ends) - set(members))
    if strangers:
        raise PrimitiveError(f"end nets given for {', '.join(map(str, strangers))}, which are not resistors of "
                             f"{list(members)}")
    if not isinstance(dummy_net, str) or not dummy_net:
        raise PrimitiveError(f"the dummies need a net name, not {dummy_net!r}")
    nets = []
    for name in members:
        pair = ends.get(name)
        if not isinstance(pair, (tuple, list)) or len(pair) != 2 or not all(isinstance(n, str) and n for n in pair):
            raise PrimitiveError(f"resistor {name} needs two end nets, not {pair!r}")
        nets += list(pair)
    if dummy_net in nets or len(set(nets)) != len(nets):
        raise PrimitiveError(f"end nets {nets} and dummy net {dummy_net} must all differ")
    if tuple(bus_metals) not in (("Metal3",), ("Metal3", "Metal4")):
        raise PrimitiveError(f"the buses are on Metal3, or on Metal3 and Metal4, not {bus_metals!r}")
    bus_width = _length("bus width", bus_width, tech.rule("Mn_a") - 1e-9)
    return w, l, ends, bus_width


def _rppd_pieces(row, join, ends):
    """Pieces of bus at each end: (end, net or None for a link, member, columns)."""
    columns = {}
    for column, name in enumerate(row):
        columns.setdefault(name, []).append(column)
    pieces = []
    for name, cols in columns.items():
        if name == DUMMY:
            continue
        first, second = ends[name]
        if join == "parallel":
            pieces += [("bottom", first, name, cols), ("top", second, name, cols)]
            continue
        pieces.append(("bottom", first, name, cols[:1]))
        for index in range(len(cols) - 1):
            end = "top" if index % 2 == 0 else "bottom"
            pieces.append((end, None, name, cols[index:index + 2]))
        last = "top" if len(cols) % 2 else "bottom"
        pieces.append((last, second, name, cols[-1:]))
    return pieces


def rppd_array(cell, tech, members, w, l, join="parallel", pattern="interdigitated", dummies=1,
               ends=None, dummy_net="VSS", gap=RPPD_GAP, bus_width=1.0, bus_metals=("Metal3",),
               x=0.0, y=0.0, label=True):
    """Resistors of equal rppd segments (w x l um, no bends) side by side in one row, each
    resistor's segments joined in series or in parallel.

    members maps each resistor to its segment count, and ends maps it to its two end nets
    (default NAME1 and NAME2). The first end is at the bottom; the second is at the top, except
    for an even count in series. Each head reaches its bus through a Metal2 stub; the buses run
    on bus_metals, one track per resistor at each end and the dummies' track outermost at the
    bottom. Both heads of a dummy are tied to dummy_net.
    """
    w, l, ends, bus_width = _rppd_checks(tech, members, w, l, join, pattern, dummies, ends, dummy_net,
                                         bus_width, bus_metals)
    gap = _length("segment gap", gap, tech.rule("Gat_b") - 1e-9)
    for name, value in (("x", x), ("y", y), ("segment gap", gap)):
        if abs(value / tech.grid - round(value / tech.grid)) > 1e-6:
            raise PrimitiveError(f"{name} = {value} um is off the {tech.grid * 1000:.0f} nm drawing grid")
    try:
        if pattern == "centroid":
            row = patterns.common_centroid_row(members, dummies)
        else:
            row = patterns.interdigitated(members, dummies)
    except patterns.PatternError as error:
        raise PrimitiveError(f"rppd array {members}: {error}") from None

    draw = _Drawing(cell, tech)
    placed = Placed(cell, [row])
    pitch = _snap(tech, w + gap)
    size = {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}
    segments = []
    for column, name in enumerate(row):
        segment = devices.place(cell, tech, "rppd", x + column * pitch, y, **size)
        segments.append(segment)
        placed.positions.append(Position(name, 0, column, segment.box("R")))

    # one pSD and EXTBlock over the row, since the gaps between the segments' own are under
    # the layers' space rules
    for layer in ("pSD", "EXTBlock"):
        index = cell.layout().find_layer(*tech.layer(layer))
        outline = db.DBox()
        for segment in segments:
            outline += db.Region(segment.instance.cell.begin_shapes_rec(index)).bbox().to_dtype(
                cell.layout().dbu).transformed(segment.instance.dcplx_trans)
        draw.rect(layer, outline.left, outline.bottom, outline.right, outline.top)

    # heads: Metal1 grown outwards for a field of Via1, which would otherwise be one row of
    # about twenty ohms a cut
    pads = {}
    for column, segment in enumerate(segments):
        head = segment.box("1")
        pads[("bottom", column)] = draw.rect("Metal1", head.left, head.top - RPPD_HEAD_PAD, head.right, head.top)
        head = segment.box("2")
        pads[("top", column)] = draw.rect("Metal1", head.left, head.bottom, head.right, head.bottom + RPPD_HEAD_PAD)

    # tracks: one per resistor at each end, the dummies' outermost at the bottom
    heads_bottom = min(pad.bottom for (end, _), pad in pads.items() if end == "bottom")
    heads_top = max(pad.top for (end, _), pad in pads.items() if end == "top")
    step = bus_width + RPPD_BUS_GAP
    order = list(members)
    track = {}
    for index, name in enumerate(order + [DUMMY]):
        low = heads_bottom - RPPD_BUS_GAP - index * step
        track[("bottom", name)] = (_snap(tech, low - bus_width), _snap(tech, low))
    for index, name in enumerate(order):
        high = heads_top + RPPD_BUS_GAP + index * step
        track[("top", name)] = (_snap(tech, high), _snap(tech, high + bus_width))

    # Via1 up to a Metal2 stub that reaches the resistor's track
    cut1, cut2 = tech.rule("V1_a"), tech.rule("Vn_a")
    stubs = {}
    for column, name in enumerate(row):
        for end in ("bottom", "top"):
            pad = pads[(end, column)]
            _via_field(draw, "Via1", cut1, pad)
            if name == DUMMY:
                continue
            low, high = track[(end, name)]
            bottom, top = (low, pad.top) if end == "bottom" else (pad.bottom, high)
            stubs[(end, column)] = draw.rect("Metal2", pad.left, bottom, pad.right, top)
        if name == DUMMY:
            low, _high = track[("bottom", DUMMY)]
            stubs[("bottom", column)] = draw.rect("Metal2", pads[("bottom", column)].left, low,
                                                  pads[("top", column)].right, pads[("top", column)].top)

    # bus pieces with their vias
    pieces = _rppd_pieces(row, join, ends)
    dummies_at = [column for column, name in enumerate(row) if name == DUMMY]
    pieces.append(("bottom", dummy_net, DUMMY, dummies_at))
    cut3 = tech.rule("Vn_a")
    terminals = {}
    for end, net, name, cols in pieces:
        low, high = track[(end, name)]
        left = min(stubs[(end, c)].left for c in cols)
        right = max(stubs[(end, c)].right for c in cols)
        box = draw.rect(bus_metals[0], left, low, right, high)
        for column in cols:
            stub = stubs[(end, column)]
            _via_field(draw, "Via2", cut2, db.DBox(stub.left, low, stub.right, high))
        if len(bus_metals) > 1:
            box = draw.rect(bus_metals[1], left, low, right, high)
            _via_field(draw, "Via3", cut3, box)
        if net is not None:
            terminals[net] = (bus_metals[-1], box)
    placed.terminals = terminals
    if label:
        _label(cell, tech, terminals)
    return placed


# cap_cmim array
CMIM_LANE_W = 0.4          # Metal4 lanes in the channels between columns
CMIM_LANE_PITCH = 1.0
CMIM_LANE_CLEAR = 1.0      # bottom plate's edge to the centre of the nearest lane
CMIM_TAB_H = 0.62          # Metal5 tab from a bottom plate to its lane
CMIM_METAL5_SPACE = 0.6    # Metal5 of two nets, the kit's space for wide metal
CMIM_COLLECTOR_W = 0.6     # Metal3 collectors above and below the array
CMIM_COLLECTOR_PITCH = 1.2
CMIM_COLLECTOR_GAP = 1.0   # array to the nearest collector's centre


def cmim_nets(members, nets=None):
    """{member: (top net, bottom net)}: those given, and NAMET and NAMEB for the others."""
    given = dict(nets or {})
    return {name: tuple(given.get(name, (f"{name}T", f"{name}B"))) for name in members}


def _cmim_checks(tech, members, w, l, pattern, dummies, nets, dummy_net, rows, columns, x, y):
    rules = tech.cmim
    w = _length("unit width", w)
    l = _length("unit length", l)
    for name, value in (("width", w), ("length", l)):
        if value < rules.min_side - 1e-9:
            raise PrimitiveError(f"unit {name} {value:g} um is under the kit's cmim minimum of {rules.min_side:g} um")
        if value > rules.max_side + 1e-9:
            raise PrimitiveError(f"unit {name} {value:g} um is over the kit's cmim maximum of {rules.max_side:g} um")
        if abs(value / tech.size_grid - round(value / tech.size_grid)) > 1e-6:
            raise PrimitiveError(f"unit {name} {value:g} um is off the {tech.size_grid * 1000:.0f} nm grid")
    if w * l < rules.min_area - 1e-9 or w * l > rules.max_area + 1e-9:
        raise PrimitiveError(f"unit of {w:g} x {l:g} um is {w * l:.4g} um2, outside the kit's MiM area of "
                             f"{rules.min_area:g} to {rules.max_area:g} um2 (MIM.f, MIM.g)")

    if not isinstance(members, dict) or not members:
        raise PrimitiveError(f"members must map each capacitor to its unit count, not {members!r}")
    for name, count in members.items():
        if not isinstance(name, str) or not name or name == DUMMY:
            raise PrimitiveError(f"member name {name!r} is not allowed")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PrimitiveError(f"member {name} needs a whole count of 1 or more units, not {count!r}")
    if pattern != "centroid" and not isinstance(pattern, (list, tuple)):
        raise PrimitiveError(f"pattern must be 'centroid' or a grid of member names, not {pattern!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PrimitiveError(f"the ring of dummy units must be a whole number of units wide, not {dummies!r}")
    for name, value in (("rows", rows), ("columns", columns)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise PrimitiveError(f"{name} must be a whole number of 1 or more, not {value!r}")
    for name, value in (("x", x), ("y", y)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                abs(value / tech.grid - round(value / tech.grid)) > 1e-6:
            raise PrimitiveError(f"{name} = {value} um is off the {tech.grid * 1000:.0f} nm drawing grid")

    # a top net of its own for each member, bottom nets shared freely
    if nets is not None and not isinstance(nets, dict):
        raise PrimitiveError(f"nets must map members to (top net, bottom net), not {nets!r}")
    strangers = sorted(set(nets or {}) - set(members), key=str)
    if strangers:
        raise PrimitiveError(f"nets given for {', '.join(map(str, strangers))}, which are not members of "
                             f"{list(members)}")
    if not isinstance(dummy_net, str) or not dummy_net:
        raise PrimitiveError(f"the dummies need a net name, not {dummy_net!r}")
    for name, pair in (nets or {}).items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2 or not all(isinstance(n, str) and n for n in pair):
            raise PrimitiveError(f"member {name} needs a top and a bottom net, not {pair!r}")
    found = cmim_nets(members, nets)
    tops = [top for top, _ in found.values()]
    others = {bottom for _, bottom in found.values()} | {dummy_net}
    if len(set(tops)) != len(tops) or set(tops) & others:
        raise PrimitiveError(f"top nets {tops} must differ from each other, from the bottom nets and from "
                             f"the dummy net {dummy_net}")
    return w, l, found


def _cmim_grid(members, pattern, rows, columns):
    if not isinstance(pattern, str):
        try:
            grid = [list(row) for row in patterns.as_grid(pattern)]
        except patterns.PatternError as error:
            raise PrimitiveError(f"pattern: {error}") from None
        if patterns.counts_of(grid) != members:
            raise PrimitiveError(f"the pattern holds {patterns.counts_of(grid)}, not the members {members}")
        return grid
    try:
        return patterns.centroid_grid(members, rows, columns)
    except patterns.PatternError as error:
        raise PrimitiveError(f"no common-centroid grid for {members}: {error}") from None


def cmim_pattern(members, pattern="centroid", dummies=1, rows=None, columns=None):
    """The grid that cap_cmim_array draws for these arguments, ring included, row 0 at the bottom."""
    if not isinstance(members, dict) or not members:
        raise PrimitiveError(f"members must map each capacitor to its unit count, not {members!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PrimitiveError(f"the ring of dummy units must be a whole number of units wide, not {dummies!r}")
    try:
        grid = _cmim_grid(members, pattern, rows, columns)
        return patterns.with_dummy_ring(grid, dummies) if dummies else grid
    except patterns.PatternError as error:
        raise PrimitiveError(str(error)) from None


def _cmim_probe(cell, tech, w, l):
    """The PCell's top plate and MiM at the origin, from a unit placed and removed again."""
    probe = devices.place(cell, tech, "cmim", 0.0, 0.0, w=f"{w:g}u", l=f"{l:g}u")
    top, mim = probe.box("PLUS"), probe.box("C")
    probe.instance.delete()
    return top, mim


def cap_cmim_array(cell, tech, members, w, l, pattern="centroid", dummies=1, nets=None, dummy_net="VSS",
                   rows=None, columns=None, x=0.0, y=0.0, label=True):
    """Unit MiM capacitors of w x l um on a grid: the members in a common centroid inside a ring of
    dummy units, each member's top and bottom plates routed to pins of their own nets. dummies = 0
    leaves the ring out, for decoupling, where the units need not match.

    members maps each capacitor to its unit count, nets maps it to (top net, bottom net) (default
    NAMET and NAMEB). Members may share a bottom net, and a bottom net may be the dummy net; top
    nets are each a member's own. Both plates of every dummy are on dummy_net. pattern is
    "centroid" (common_centroid_grid, on rows x columns or the squarest grid that it can place) or
    a grid of member names. (x, y) is the lower-left corner of the MiM of the unit at row 0,
    column 0 of the ring.

    Each top plate leaves its unit to the right on TopMetal1 and drops through TopVia1 and Via4
    to a Metal4 lane of its net in the channel beside the column; each bottom plate reaches a lane
    to its left through a Metal5 tab and Via4. Top nets' lanes end on Metal3 collectors above the
    array, bottom nets' and the dummy net's below it, where the terminals are.
    """
    w, l, net_of = _cmim_checks(tech, members, w, l, pattern, dummies, nets, dummy_net, rows, columns, x, y)
    grid = cmim_pattern(members, pattern, dummies, rows, columns)
    rules = tech.cmim
    draw = _Drawing(cell, tech)
    grid_up = lambda value: math.ceil(value / tech.size_grid - 1e-6) * tech.size_grid  # noqa: E731

    # the PCell's top plate and MiM
    top_plate, mim = _cmim_probe(cell, tech, w, l)
    enclosure = rules.bottom_enclosure
    via_reach = rules.via / 2 + rules.via_top_enclosure
    island = rules.via + 2 * rules.via_bottom_enclosure
    tab_top = top_plate.top - mim.bottom
    top_band = (tab_top - rules.top_width, tab_top)
    landing_top = (top_band[0] + top_band[1]) / 2
    bottom_band = (-enclosure, -enclosure + CMIM_TAB_H)
    landing_bottom = (bottom_band[0] + bottom_band[1]) / 2
    need = max(bottom_band[1] + CMIM_METAL5_SPACE + island / 2 + rules.top_width / 2, rules.top_width)
    if tab_top < need - 1e-9:
        raise PrimitiveError(f"a unit of length {l:g} um has no room for its top plate's TopMetal1 tab above its "
                             f"bottom plate's Metal5 tab: the PCell's top plate ends {tab_top:.2f} um above the "
                             f"MiM's lower edge, and the tabs need {need:.2f} um")

    # channel slots from the left, top nets of the column on the left, the dummy net, bottom nets of the
    # column on the right
    def column_nets(column, end):
        found = []
        for row in grid:
            name = row[column]
            net = dummy_net if name == DUMMY else net_of[name][end]
            if net != dummy_net and net not in found:
                found.append(net)
        return found

    count = len(grid[0])
    top_slots = max(len(column_nets(column, 0)) for column in range(count))
    bottom_slots = max(len(column_nets(column, 1)) for column in range(count))
    pitch = CMIM_LANE_PITCH
    first = w + enclosure + CMIM_LANE_CLEAR          # from a column's MiM to its first top slot
    dummy_slot = first + top_slots * pitch
    last = dummy_slot + bottom_slots * pitch
    column_pitch = grid_up(max(last + CMIM_LANE_CLEAR + enclosure,
                               dummy_slot + via_reach + rules.top_metal_space - (top_plate.left - mim.left),
                               dummy_slot + via_reach + rules.top_space))
    row_gap = max(CMIM_METAL5_SPACE, rules.space - 2 * enclosure,
                  rules.top_metal_space - 2 * enclosure + (top_plate.top - mim.top) - (top_plate.bottom - mim.bottom))
    row_pitch = grid_up(l + 2 * enclosure + row_gap)

    def slot_x(channel, slot):
        """Centre of a slot in the channel left of a column (channel == count is right of the last)."""
        return _snap(tech, x + (channel - 1) * column_pitch + first + slot * pitch)

    placed = Placed(cell, grid)
    lanes = {}      # (channel, net) -> x
    landings = {}   # (channel, net) -> [y]

    def lane(channel, net, group):
        if (channel, net) not in lanes:
            if net == dummy_net:
                slot = top_slots
            elif group == 0:
                slot = column_nets(channel - 1, 0).index(net)
            else:
                slot = top_slots + 1 + column_nets(channel, 1).index(net)
            lanes[(channel, net)] = slot_x(channel, slot)
            landings[(channel, net)] = []
        return lanes[(channel, net)]

    cut4 = tech.rule("Vn_a")
    for row_index, row in enumerate(grid):
        base = _snap(tech, y + row_index * row_pitch)
        for column, name in enumerate(row):
            left = _snap(tech, x + column * column_pitch)
            unit = devices.place(cell, tech, "cmim", left, base, w=f"{w:g}u", l=f"{l:g}u")
            placed.positions.append(Position(name, row_index, column, unit.box("C")))
            top_net, bottom_net = (dummy_net, dummy_net) if name == DUMMY else net_of[name]

            # top plate to the right on TopMetal1, down through TopVia1 and Via4
            lane_x = lane(column + 1, top_net, 0)
            reach = slot_x(column + 1, top_slots) + via_reach
            tab_left = max(left + top_plate.left - mim.left, left + w - rules.top_width)
            draw.rect("TopMetal1", tab_left, base + top_band[0], reach, base + top_band[1])
            ty = base + landing_top
            draw.rect("TopVia1", lane_x - rules.via / 2, ty - rules.via / 2, lane_x + rules.via / 2, ty + rules.via / 2)
            draw.rect("Metal5", lane_x - island / 2, ty - island / 2, lane_x + island / 2, ty + island / 2)
            draw.rect("Via4", lane_x - cut4 / 2, ty - cut4 / 2, lane_x + cut4 / 2, ty + cut4 / 2)
            landings[(column + 1, top_net)].append(ty)

            # bottom plate to the left on a Metal5 tab, down through Via4
            lane_x = lane(column, bottom_net, 1)
            reach = slot_x(column, top_slots) - CMIM_LANE_W / 2
            by = base + landing_bottom
            draw.rect("Metal5", reach, base + bottom_band[0], left - enclosure, base + bottom_band[1])
            draw.rect("Via4", lane_x - cut4 / 2, by - cut4 / 2, lane_x + cut4 / 2, by + cut4 / 2)
            landings[(column, bottom_net)].append(by)

    # lanes up to the top nets' collectors and down to the others'
    array_top = max(p.box.top for p in placed.positions) + enclosure
    array_bottom = min(p.box.bottom for p in placed.positions) - enclosure
    top_nets = [top for top, _ in net_of.values()]
    bottom_nets = list(dict.fromkeys(bottom for _, bottom in net_of.values() if bottom != dummy_net)) + [dummy_net]
    collector_y = {net: _snap(tech, array_top + CMIM_COLLECTOR_GAP + index * CMIM_COLLECTOR_PITCH)
                   for index, net in enumerate(top_nets)}
    collector_y.update({net: _snap(tech, array_bottom - CMIM_COLLECTOR_GAP - index * CMIM_COLLECTOR_PITCH)
                        for index, net in enumerate(bottom_nets)})
    cut3 = tech.rule("Vn_a")
    end = cut3 / 2 + tech.rule("Mn_c1")
    for (channel, net), lane_x in lanes.items():
        points = landings[(channel, net)] + [collector_y[net]]
        draw.vbar("Metal4", lane_x, min(points), max(points), width=CMIM_LANE_W, end=end)
        yc = collector_y[net]
        draw.rect("Via3", lane_x - cut3 / 2, yc - cut3 / 2, lane_x + cut3 / 2, yc + cut3 / 2)

    terminals = {}
    least = tech.rule("Mn_d") / CMIM_COLLECTOR_W
    for net, yc in collector_y.items():
        xs = [lane_x for (channel, lane_net), lane_x in lanes.items() if lane_net == net]
        if not xs:
            continue
        middle = (min(xs) + max(xs)) / 2
        left, right = min(min(xs), middle - least / 2), max(max(xs), middle + least / 2)
        terminals[net] = ("Metal3", draw.hbar("Metal3", left, right, yc, width=CMIM_COLLECTOR_W,
                                              end=CMIM_LANE_W / 2))
    placed.terminals = terminals
    if label:
        _label(cell, tech, terminals)
    return placed

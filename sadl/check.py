"""Geometry checks read from a GDS: the placement of a current-source array against a small
description file, and the size of every contact and the reach of the substrate ties against the
kit's rules."""

import argparse
import fnmatch
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sadl.tech import KIT, KitError, Tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = ("Via1", "Via2", "Via3")
KEYS = {"cell", "tolerance_um", "guard_ring", "shared", "centred", "cells"}


class CheckError(RuntimeError):
    pass


@dataclass
class Description:
    path: Path
    cell: str
    tolerance: float
    guard_ring: bool
    shared: list
    centred: list
    cells: dict

    def centred_cells(self):
        return [name for name in self.cells if any(fnmatch.fnmatchcase(name, p) for p in self.centred)]


@dataclass
class Position:
    row: int
    column: int
    x: float
    y: float
    output: str | None
    devices: int = 1


@dataclass
class GuardRing:
    """The ptap (Activ and pSD) as measured: its closed loops, and for a single loop with a
    single hole what it encloses, its Metal1 cover and its contacts."""

    loops: int
    holes: int = 0
    box: db.DBox = None
    outside: int = 0
    uncovered: float = 0.0
    contacts: int = 0
    longest_stretch: float = 0.0
    limit: float = 0.0


@dataclass
class Placement:
    cell: str
    units: dict
    centre: tuple
    pitch: tuple
    positions: list
    rows: int
    columns: int
    unit_length: float
    guard: GuardRing
    regular: bool = True

    @property
    def dummy_ring(self):
        return [p for p in self.positions
                if p.row in (0, self.rows - 1) or p.column in (0, self.columns - 1)]

    def centroid(self, name):
        points = self.units[name]
        if not points:
            raise KeyError(name)
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    def offset(self, name):
        x, y = self.centroid(name)
        return math.hypot(x - self.centre[0], y - self.centre[1])


@dataclass
class Item:
    name: str
    passed: bool | None
    figure: str

    @property
    def verdict(self):
        return {True: "PASS", False: "FAIL", None: "SKIP"}[self.passed]


# Description

def _names(path, key, value):
    if not isinstance(value, list) or not all(isinstance(v, str) and v for v in value):
        raise CheckError(f"description {path}: {key} must be a list of names")
    return list(value)


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"description {path} not read ({error})") from None

    missing = sorted(KEYS - set(data))
    unknown = sorted(set(data) - KEYS)
    if missing:
        raise CheckError(f"description {path} lacks {', '.join(missing)}")
    if unknown:
        raise CheckError(f"description {path} has unknown keys {', '.join(unknown)}")

    cell, tolerance, guard = data["cell"], data["tolerance_um"], data["guard_ring"]
    if not isinstance(cell, str) or not cell:
        raise CheckError(f"description {path}: cell must be a cell name")
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) \
            or not math.isfinite(tolerance) or tolerance <= 0:
        raise CheckError(f"description {path}: tolerance_um must be a length above 0, not {tolerance!r}")
    if not isinstance(guard, bool):
        raise CheckError(f"description {path}: guard_ring must be true or false, not {guard!r}")
    shared = _names(path, "shared", data["shared"])
    centred = _names(path, "centred", data["centred"])

    cells = data["cells"]
    if not isinstance(cells, dict) or not cells:
        raise CheckError(f"description {path}: [cells] must list each output with its weight")
    for name, weight in cells.items():
        if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise CheckError(f"description {path}: weight of {name} must be a whole number of 1 or "
                             f"more, not {weight!r}")
    both = sorted(set(cells) & set(shared))
    if both:
        raise CheckError(f"description {path}: {', '.join(both)} both shared and a cell")

    description = Description(path, cell, float(tolerance), guard, shared, centred, dict(cells))
    for pattern in centred:
        if not any(fnmatch.fnmatchcase(name, pattern) for name in cells):
            raise CheckError(f"description {path}: centred pattern {pattern!r} matches no cell")
    return description


# Layout

def _load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "no reason given"
        raise CheckError(f"GDS {path} not read ({reason})") from None
    return layout


def _read_layout(path, name):
    layout = _load(path)
    top = layout.cell(name)
    if top is None:
        cells = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise CheckError(f"GDS {path} has no cell {name} (top cells: {cells})")
    return layout, top


def _labels(layout, top, tech):
    """[(text, metal, x, y)] of the cell's own labels, before the units' labels are flattened in."""
    labels = []
    for metal in METALS:
        index = layout.find_layer(*tech.layer(f"{metal}.text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.dtext.x, shape.dtext.y))
    return labels


def _layer(layout, tech, name):
    index = layout.find_layer(*tech.layer(name))
    return layout.layer(*tech.layer(name)) if index is None else index


def _extract(layout, top, tech):
    """LayoutToNetlist on the flattened cell: nmos devices, and the metals for probing."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: extractor.make_layer(_layer(layout, tech, name), name)
             for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell") + METALS + VIAS}

    # nmos: gate and diffusion outside pSD and NWell
    gate = (layer["GatPoly"] & layer["Activ"]) - layer["pSD"] - layer["NWell"]
    diffusion = layer["Activ"] - layer["GatPoly"] - layer["pSD"]
    tap = layer["Activ"] & layer["pSD"]
    for name, region in (("gate", gate), ("diffusion", diffusion), ("tap", tap)):
        extractor.register(region, name)
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": diffusion, "G": gate})

    # connections up the stack
    for region in (diffusion, tap, layer["GatPoly"], layer["Cont"]) + tuple(layer[m] for m in METALS + VIAS):
        extractor.connect(region)
    extractor.connect(gate, layer["GatPoly"])
    for region in (diffusion, tap, layer["GatPoly"]):
        extractor.connect(region, layer["Cont"])
    extractor.connect(layer["Cont"], layer["Metal1"])
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        extractor.connect(layer[lower], layer[via])
        extractor.connect(layer[via], layer[upper])
    extractor.extract_netlist()
    return extractor, layer


def _nets_of_labels(extractor, layer, labels, cell):
    nets = {}
    for text, metal, x, y in labels:
        net = extractor.probe_net(layer[metal], db.DPoint(x, y))
        if net is None:
            raise CheckError(f"label {text} of {cell} at ({x:.3f}, {y:.3f}) lies on no {metal}")
        nets.setdefault(text, set()).add(net.cluster_id)
    return nets


def _outputs_of_nets(description, nets):
    cell = description.cell
    known = set(description.cells) | set(description.shared)
    for name in list(description.cells) + description.shared:
        if name not in nets:
            raise CheckError(f"{cell} has no label {name}")
    strangers = sorted(set(nets) - known)
    if strangers:
        raise CheckError(f"labels {', '.join(strangers)} of {cell} are neither cells nor shared nets "
                         f"of the description")

    output_of = {}
    shared = set().union(*(nets[name] for name in description.shared)) if description.shared else set()
    for name in description.cells:
        if len(nets[name]) > 1:
            raise CheckError(f"label {name} of {cell} lies on {len(nets[name])} separate nets")
        (net,) = nets[name]
        if net in output_of:
            raise CheckError(f"outputs {output_of[net]} and {name} of {cell} are one net")
        if net in shared:
            others = [s for s in description.shared if net in nets[s]]
            raise CheckError(f"output {name} of {cell} is one net with {', '.join(others)}")
        output_of[net] = name
    return output_of


def _lattice(points):
    """Distinct coordinates, the centre of their span and their pitch; regular when every step
    is the same to a nanometre."""
    values = sorted(set(points))
    centre = (values[0] + values[-1]) / 2
    steps = [b - a for a, b in zip(values, values[1:])]
    pitch = sum(steps) / len(steps) if steps else 0.0
    regular = all(abs(step - pitch) < 1e-3 for step in steps)
    return values, centre, pitch, regular


def _loop_stretch(ring, contacts, dbu):
    """Longest stretch of the ring's centre line, in um, that no contact covers."""
    width = 2 * ring.area() / ring.perimeter()
    hull = db.Region(db.Polygon(list(ring.each_point_hull()))).sized(-round(width / 2))
    if hull.count() != 1:
        return None
    points = [(p.x * dbu, p.y * dbu) for p in next(iter(hull.each())).each_point_hull()]
    segments = list(zip(points, points[1:] + points[:1]))
    lengths = [math.dist(a, b) for a, b in segments]
    perimeter = sum(lengths)
    if not contacts:
        return perimeter

    covered = []
    for box in contacts:
        cx, cy = box.center().x, box.center().y
        best = None
        start = 0.0
        for ((x1, y1), (x2, y2)), length in zip(segments, lengths):
            t = ((cx - x1) * (x2 - x1) + (cy - y1) * (y2 - y1)) / (length * length)
            t = min(max(t, 0.0), 1.0)
            distance = math.hypot(x1 + t * (x2 - x1) - cx, y1 + t * (y2 - y1) - cy)
            if best is None or distance < best[0]:
                half = box.width() / 2 if abs(x2 - x1) >= abs(y2 - y1) else box.height() / 2
                best = (distance, start + t * length, half)
            start += length
        _, s, half = best
        covered.append((s - half, s + half))

    covered.sort()
    longest, reach = 0.0, covered[0][1]
    for low, high in covered[1:]:
        longest = max(longest, low - reach)
        reach = max(reach, high)
    longest = max(longest, covered[0][0] + perimeter - reach)
    return max(longest, 0.0)


def stretch_limit(tech):
    """Twice the kit's least contact pitch: the ring's own contact rows keep under it, corners
    included, and a single missing contact still passes."""
    return 2 * (tech.rule("Cnt_a") + tech.rule("Cnt_b"))


def _guard(layout, top, tech):
    dbu = layout.dbu
    region = {name: db.Region(top.begin_shapes_rec(_layer(layout, tech, name))).merged()
              for name in ("Activ", "GatPoly", "pSD", "NWell", "Metal1", "Cont")}
    gate = (region["GatPoly"] & region["Activ"]) - region["pSD"] - region["NWell"]
    tap = (region["Activ"] & region["pSD"]).merged()
    loops = [polygon for polygon in tap.each() if polygon.holes() > 0]
    guard = GuardRing(loops=len(loops), limit=stretch_limit(tech))
    if len(loops) != 1:
        return guard

    ring = loops[0]
    guard.holes = ring.holes()
    guard.box = ring.bbox().to_dtype(dbu)
    if guard.holes != 1:
        return guard
    ring_region = db.Region(ring)
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    guard.outside = gate.not_inside(hole).count()
    guard.uncovered = (ring_region - region["Metal1"]).area() * dbu * dbu
    contacts = [polygon.bbox().to_dtype(dbu) for polygon in region["Cont"].inside(ring_region).each()]
    guard.contacts = len(contacts)
    guard.longest_stretch = _loop_stretch(ring, contacts, dbu)
    return guard


def read_placement(gds_path, description, tech=None):
    """Units of each cell, lattice and rings of the array in a GDS, from its connectivity.

    description is a Description or the path of a description file.
    """
    if not isinstance(description, Description):
        description = read_description(description)
    tech = tech or Tech()
    layout, top = _read_layout(gds_path, description.cell)
    labels = _labels(layout, top, tech)
    top.flatten(True)
    extractor, layer = _extract(layout, top, tech)
    output_of = _outputs_of_nets(description, _nets_of_labels(extractor, layer, labels, description.cell))

    # devices that reach an output
    circuit = extractor.netlist().circuit_by_name(top.name)
    devices = list(circuit.each_device()) if circuit is not None else []
    reached = []
    for device in devices:
        nets = [device.net_for_terminal(name) for name in ("S", "D")]
        names = sorted({output_of.get(net.cluster_id) for net in nets if net is not None} - {None})
        if len(names) > 1:
            raise CheckError(f"the device at ({device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}) reaches "
                             f"both {' and '.join(names)}")
        reached.append(names[0] if names else None)
    if not any(reached):
        raise CheckError(f"no device of {description.cell} reaches a labelled output "
                         f"({', '.join(description.cells)}); is there an array?")
    lengths = sorted({round(device.parameter("L"), 3) for device, name in zip(devices, reached) if name})
    if len(lengths) > 1:
        figures = " and ".join(f"{length:g}" for length in lengths)
        raise CheckError(f"devices of {figures} um reach the outputs of {description.cell}; "
                         f"the unit positions need one gate length")
    unit_length = lengths[0]

    # lattice of the unit devices' gate centres
    units = [(round(device.trans.disp.x, 3), round(device.trans.disp.y, 3), name)
             for device, name in zip(devices, reached) if abs(device.parameter("L") - unit_length) < 5e-4]
    xs, centre_x, pitch_x, regular_x = _lattice([x for x, _, _ in units])
    ys, centre_y, pitch_y, regular_y = _lattice([y for _, y, _ in units])
    at = {}
    for x, y, name in units:
        at.setdefault((x, y), []).append(name)
    positions = []
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            names = at.get((x, y), [])
            output = next((name for name in names if name), None)
            positions.append(Position(row, column, x, y, output, len(names)))

    placement = Placement(
        cell=description.cell,
        units={name: [(p.x, p.y) for p in positions if p.output == name] for name in description.cells},
        centre=(centre_x, centre_y),
        pitch=(pitch_x, pitch_y),
        positions=positions,
        rows=len(ys),
        columns=len(xs),
        unit_length=unit_length,
        guard=_guard(layout, top, tech),
        regular=regular_x and regular_y,
    )
    return placement


# Checks

def _signed(value):
    return f"{round(value, 4) + 0.0:+.4f}"


def _where(position):
    return f"row {position.row} column {position.column}"


def _lattice_item(placement):
    figure = (f"{placement.rows} x {placement.columns} positions of L = {placement.unit_length:g} um "
              f"at a pitch of {placement.pitch[0]:.3f} x {placement.pitch[1]:.3f} um, centre "
              f"({placement.centre[0]:.3f}, {placement.centre[1]:.3f})")
    problems = []
    if placement.rows < 3 or placement.columns < 3:
        problems.append("fewer than 3 rows or columns leave no inside within the dummy ring")
    if not placement.regular:
        problems.append("the rows or columns are not evenly spaced")
    empty = [p for p in placement.positions if p.devices == 0]
    doubled = [p for p in placement.positions if p.devices > 1]
    if empty:
        problems.append(f"{len(empty)} positions hold no device, first {_where(empty[0])}")
    if doubled:
        problems.append(f"{len(doubled)} positions hold more than one device, first {_where(doubled[0])}")
    reaching = sum(1 for p in placement.positions if p.output)
    figure += f", {reaching} reach outputs"
    if problems:
        figure += "; " + "; ".join(problems)
    return Item("lattice", not problems, figure)


def _count_items(placement, description):
    items = []
    for name, weight in description.cells.items():
        count = len(placement.units[name])
        units = "unit" if count == 1 else "units"
        items.append(Item(f"weight {name}", count == weight, f"{count} {units}, weight {weight}"))
    return items


def _centroid_items(placement, description):
    entries = []
    for name in description.centred_cells():
        if not placement.units[name]:
            entries.append((math.inf, name, Item(f"centroid {name}", False, "no unit reaches the output")))
            continue
        x, y = placement.centroid(name)
        dx, dy = x - placement.centre[0], y - placement.centre[1]
        distance = math.hypot(dx, dy)
        passed = distance <= description.tolerance + 1e-9
        figure = (f"{distance:.4f} um from the centre (dx {_signed(dx)}, dy {_signed(dy)}), "
                  f"tolerance {description.tolerance:g} um")
        entries.append((distance, name, Item(f"centroid {name}", passed, figure)))
    if not entries:
        return [Item("centroid", None, "the description names no centred cell")]

    # misses first, the worst at the top
    misses = sorted((entry for entry in entries if not entry[2].passed), key=lambda entry: -entry[0])
    return [entry[2] for entry in misses] + [entry[2] for entry in entries if entry[2].passed]


def _ring_item(placement):
    ring = placement.dummy_ring
    wrong = [p for p in ring if p.devices != 1 or p.output]
    figure = f"{len(ring)} positions"
    if not wrong:
        return Item("dummy ring", True, figure + ", each a unit device that reaches no output")
    described = []
    for p in wrong[:4]:
        state = "no device" if p.devices == 0 else f"{p.devices} devices" if p.devices > 1 else p.output
        described.append(f"{_where(p)} ({state})")
    more = f" and {len(wrong) - 4} more" if len(wrong) > 4 else ""
    return Item("dummy ring", False, f"{figure}, {len(wrong)} wrong: {', '.join(described)}{more}")


def _guard_item(placement, description):
    guard = placement.guard
    if not description.guard_ring:
        return Item("guard ring", None, "not required by the description")
    if guard.loops != 1:
        return Item("guard ring", False, f"the ptap forms {guard.loops} closed loops, not one")
    if guard.holes != 1:
        return Item("guard ring", False, f"the ptap loop has {guard.holes} holes, not one")
    problems = []
    if guard.outside:
        problems.append(f"{guard.outside} device gates lie outside the ring")
    if guard.uncovered > 0:
        problems.append(f"{guard.uncovered:.4f} um2 of the ring has no Metal1")
    if guard.longest_stretch is None:
        problems.append("the ring's centre line was not found, so its contacts were not measured")
    elif guard.longest_stretch > guard.limit + 1e-9:
        problems.append(f"a stretch of {guard.longest_stretch:.3f} um has no contact, over the "
                        f"{guard.limit:.2f} um allowed")
    box = guard.box
    figure = (f"one loop {box.width():.3f} x {box.height():.3f} um, {guard.contacts} contacts, longest "
              f"stretch without one {guard.longest_stretch or 0:.3f} um (limit {guard.limit:.2f} um, "
              f"twice Cnt_a + Cnt_b)")
    if problems:
        figure += "; " + "; ".join(problems)
    return Item("guard ring", not problems, figure)


def check(placement, description):
    """Every item of the description, in the order printed."""
    return ([_lattice_item(placement)] + _count_items(placement, description)
            + _centroid_items(placement, description) + [_ring_item(placement)]
            + [_guard_item(placement, description)])


# Contacts
#
# The kit's DRC deck that signoff runs sorts every non-square Cont into ContBar and holds a
# ContBar to its space and Metal1 enclosure only, so a contact narrowed on one axis passes it.
# This check holds each merged Cont shape to the size rules of the kit's technology file.

CONTACT_DEVICE_LAYERS = ("Activ", "GatPoly")


@dataclass
class ContactRules:
    """Cnt_a, CntB_a and CntB_a1 in database units."""

    square: int
    bar_width: int
    bar_length: int
    dbu: float

    @classmethod
    def of(cls, tech, dbu):
        return cls(*(round(tech.rule(key) / dbu) for key in ("Cnt_a", "CntB_a", "CntB_a1")), dbu)

    def um(self, value):
        return f"{value * self.dbu:.3f}"


@dataclass
class Contact:
    box: db.DBox
    cells: tuple
    problem: str | None


@dataclass
class Contacts:
    cell: str
    contacts: list
    device_shapes: int
    rules: ContactRules

    @property
    def squares(self):
        return sum(1 for c in self.contacts if c.problem is None and abs(c.box.width() - c.box.height()) < 1e-9)

    @property
    def offending(self):
        return [c for c in self.contacts if c.problem]


def contact_problem(polygon, rules):
    """What is wrong with one merged Cont polygon (database units), or None."""
    if not polygon.is_box() or polygon.holes():
        return "not a rectangle"
    box = polygon.bbox()
    short, long = sorted((box.width(), box.height()))
    if short == long:
        if short != rules.square:
            return f"a square of {rules.um(short)} um, Cnt_a is {rules.um(rules.square)} um"
        return None
    problems = []
    if short != rules.bar_width:
        problems.append(f"{rules.um(short)} um wide, CntB_a is {rules.um(rules.bar_width)} um")
    if long < rules.bar_length:
        problems.append(f"{rules.um(long)} um long, under CntB_a1 {rules.um(rules.bar_length)} um")
    return "a bar " + "; ".join(problems) if problems else None


def _one_top(layout, gds_path):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"GDS {gds_path} has {len(tops)} top cells ({names}), not one")
    return tops[0]


def read_contacts(gds_path, tech=None):
    """Every Cont shape of the GDS's one top cell, flattened and merged, each judged."""
    tech = tech or Tech()
    layout = _load(gds_path)
    top = _one_top(layout, gds_path)
    rules = ContactRules.of(tech, layout.dbu)

    index = layout.find_layer(*tech.layer("Cont"))
    merged = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    device_shapes = 0
    for name in CONTACT_DEVICE_LAYERS:
        layer = layout.find_layer(*tech.layer(name))
        if layer is not None:
            device_shapes += db.Region(top.begin_shapes_rec(layer)).count()

    contacts = []
    for polygon in merged.each():
        problem = contact_problem(polygon, rules)
        cells = set()
        if problem:
            shapes = top.begin_shapes_rec_overlapping(index, polygon.bbox())
            while not shapes.at_end():
                cells.add(shapes.cell().name)
                shapes.next()
        contacts.append(Contact(polygon.bbox().to_dtype(layout.dbu), tuple(sorted(cells)), problem))
    return Contacts(top.name, contacts, device_shapes, rules)


def contact_lines(found):
    """Printed lines and the verdict of one GDS."""
    rules = found.rules
    count = len(found.contacts)
    lines = [f"contacts: {found.cell}: {count} checked, {found.squares} squares, "
             f"{count - found.squares - len(found.offending)} bars (Cnt_a {rules.um(rules.square)}, "
             f"CntB_a {rules.um(rules.bar_width)}, CntB_a1 {rules.um(rules.bar_length)} um)"]
    if not found.contacts:
        devices = (f"{found.device_shapes} shapes on {' and '.join(CONTACT_DEVICE_LAYERS)}"
                   if found.device_shapes else f"no shape on {' or '.join(CONTACT_DEVICE_LAYERS)} either")
        lines.append(f"contacts: {found.cell}: FAIL: no Cont shape ({devices}); nothing was checked")
        return lines, False
    for contact in found.offending:
        box = contact.box
        lines.append(f"contacts: {found.cell}: {box.width():.3f} x {box.height():.3f} um at "
                     f"({box.center().x:.3f}, {box.center().y:.3f}) in {', '.join(contact.cells)}: "
                     f"{contact.problem}")
    if found.offending:
        lines.append(f"contacts: {found.cell}: FAIL: {len(found.offending)} of {count} contacts")
        return lines, False
    lines.append(f"contacts: {found.cell}: PASS")
    return lines, True


def _each_gds(argv, name, description, read, report):
    """Runs one check on each GDS named in argv and prints its lines; 1 if any file fails."""
    parser = argparse.ArgumentParser(prog=f"python -m sadl.check {name}", description=description)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    status = 0
    for gds in args.gds:
        try:
            lines, passed = report(read(gds, Tech(args.kit)))
        except (CheckError, KitError) as error:
            lines, passed = [f"{name}: {gds}: FAIL: {error}"], False
        print("\n".join(lines))
        status = status or (0 if passed else 1)
    return status


def contacts_main(argv):
    return _each_gds(argv, "contacts", "Holds every contact of each GDS to the kit's Cnt_a, CntB_a and CntB_a1.",
                     read_contacts, contact_lines)


# LU.b: each part of N+Activ outside NWell within LU_b of a substrate tie (Activ under pSD
# outside NWell). The kit's deck that signoff runs passes an N+Activ shape whole when any part of
# it reaches the sized ties, so a long row is judged here part by part. The reach is a polygon of
# CIRCLE_POINTS corners on a circle of LU_b, exact along the axes and diagonals and short of the
# circle by under 2 nm between them. nSD.block and PWell.block are not read.
CIRCLE_POINTS = 256


@dataclass
class Ties:
    cell: str
    limit: float
    activ_shapes: int
    nactiv_area: float
    ties: int
    far: list


def _circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def read_ties(gds_path, tech=None):
    """The parts of N+Activ outside NWell that lie over LU_b from every substrate tie."""
    tech = tech or Tech()
    layout = _load(gds_path)
    top = _one_top(layout, gds_path)
    limit = tech.rule("LU_b")

    def region(name):
        index = layout.find_layer(*tech.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    nactiv = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    far = nactiv - ties.minkowski_sum(_circle(limit / layout.dbu))
    return Ties(top.name, limit, activ.count(), nactiv.area() * layout.dbu ** 2, ties.count(),
                [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()])


def tie_lines(found):
    """Printed lines and the verdict of one GDS."""
    name = found.cell
    lines = [f"ties: {name}: {found.nactiv_area:.1f} um2 of N+Activ outside NWell, "
             f"{found.ties} substrate tie{'' if found.ties == 1 else 's'}, "
             f"LU_b {found.limit:.3f} um"]
    if not found.activ_shapes:
        lines.append(f"ties: {name}: FAIL: no Activ shape; nothing was checked")
        return lines, False
    for box in found.far:
        lines.append(f"ties: {name}: N+Activ {box.width():.3f} x {box.height():.3f} um at "
                     f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) lies over "
                     f"{found.limit:.3f} um from every substrate tie")
    if found.far:
        count = len(found.far)
        lines.append(f"ties: {name}: FAIL: {count} part{'' if count == 1 else 's'} of N+Activ out of reach")
        return lines, False
    lines.append(f"ties: {name}: PASS")
    return lines, True


def ties_main(argv):
    return _each_gds(argv, "ties", "Holds each part of N+Activ outside NWell in each GDS within the kit's LU_b "
                                   "of a substrate tie.", read_ties, tie_lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["contacts"]:
        return contacts_main(argv[1:])
    if argv[:1] == ["ties"]:
        return ties_main(argv[1:])
    parser = argparse.ArgumentParser(description="Checks the placement of a current-source array in a GDS "
                                                 "('contacts GDS...' checks contact sizes, 'ties GDS...' the "
                                                 "reach of substrate ties, instead).")
    parser.add_argument("gds")
    parser.add_argument("description", help="TOML file naming the cell, its outputs and weights")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    name = Path(args.description).name
    try:
        description = read_description(args.description)
        name = description.cell
        placement = read_placement(args.gds, description, Tech(args.kit))
    except (CheckError, KitError) as error:
        print(f"check: {name}: FAIL: {error}")
        return 1
    items = check(placement, description)
    for item in items:
        print(f"check: {description.cell}: {item.name}: {item.verdict}: {item.figure}")
    failed = [item.name for item in items if item.passed is False]
    if failed:
        print(f"check: {description.cell}: FAIL: {', '.join(failed)}")
        return 1
    passed = sum(1 for item in items if item.passed)
    skipped = f", {len(items) - passed} not required" if len(items) > passed else ""
    print(f"check: {description.cell}: PASS: {passed} items{skipped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

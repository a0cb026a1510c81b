"""Layout generator for the dac8 cells."""

import itertools
import json
import math
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sadl import devices, patterns, primitives, route  # noqa: E402
from sadl.sizing import switch as switch_sizing  # noqa: E402

SIZING = Path(__file__).with_name("sizing.json")
TARGETS = Path(__file__).with_name("targets.toml")


def load_sizes(path=SIZING):
    """Device sizes in um from sizing.json, which the schematics carry too."""
    try:
        cells = json.loads(Path(path).read_text())["cells"]
        return {cell: {name: {"w": float(size["w"]), "l": float(size["l"])} for name, size in devices.items()}
                for cell, devices in cells.items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"sizes not read from {path}: {error!r}") from None


SIZES = load_sizes()


def _tie_left_of(cell, tech, device):
    """ptap1 left of a device's Activ, at the pSD and Activ spacings."""
    tie = devices.footprint(cell.layout(), tech, "ptap1")
    activ = device.box("B")
    clearance = max(tech.rule("pSD_d"), tech.rule("Act_b"))
    x = math.floor((activ.left - clearance - tie.right) / tech.size_grid) * tech.size_grid
    return devices.place(cell, tech, "ptap1", x, activ.bottom)


def unit(layout, tech):
    size = SIZES["dac8_unit"]
    cell = layout.create_cell("dac8_unit")

    source = devices.place(cell, tech, "nmos", 0.0, 0.0, ng=1, **size["M1"])
    cascode = devices.place(cell, tech, "nmos", source.bbox.right + tech.rule("Act_b"), 0.0,
                            ng=1, **size["M2"])
    tie = _tie_left_of(cell, tech, source)

    # VSS: tie to source
    route.join(cell, tech, "Metal1", tie.box("B"), source.box("S"))

    # mid: source drain to cascode source, kept short
    route.join(cell, tech, "Metal1", source.box("D"), cascode.box("S"))

    vbias = route.gate_contact(cell, tech, source.box("G"))
    vcas = route.gate_contact(cell, tech, cascode.box("G"))

    drain = route.fill_area(cell, tech, cascode.box("D"))
    route.pin(cell, tech, "Metal1", drain, "D")
    route.pin(cell, tech, "Metal1", vbias, "VBIAS")
    route.pin(cell, tech, "Metal1", vcas, "VCAS")
    route.pin(cell, tech, "Metal1", tie.box("B"), "VSS")
    return cell


def switch(layout, tech):
    size = SIZES["dac8_switch"]
    if size["M1"] != size["M2"]:
        raise ValueError("the switch pair is drawn as one two-finger device and needs equal halves")
    cell = layout.create_cell("dac8_switch")

    # Two fingers share the middle diffusion, which is the common node S.
    pair = devices.place(cell, tech, "nmos", 0.0, 0.0, ng=2,
                         w=round(2 * size["M1"]["w"], 3), l=size["M1"]["l"])
    tie = _tie_left_of(cell, tech, pair)

    swp = route.gate_contact(cell, tech, pair.box("G", 0))
    swn = route.gate_contact(cell, tech, pair.box("G", 1))

    for box, name in ((pair.box("S", 0), "OUTP"), (pair.box("D", 0), "S"), (pair.box("S", 1), "OUTN")):
        route.pin(cell, tech, "Metal1", route.fill_area(cell, tech, box), name)
    route.pin(cell, tech, "Metal1", swp, "SWP")
    route.pin(cell, tech, "Metal1", swn, "SWN")
    route.pin(cell, tech, "Metal1", tie.box("B"), "VSS")
    return cell


# array: supply tracks, Metal4 straps and bus sized for 2.55 mA (doc/design.md)
SUPPLY_WIDTH = 0.8
STRAP_WIDTH = 2.0
BUS_WIDTH = 6.0
RING_WIDTH = 0.3
RING_VIAS_PITCH = 5.0


def array(layout, tech):
    """The 255 units and the spare of dac8 on 16 x 16 positions, a ring of dummy units and a
    closed ptap guard ring, which joins the supply bus through via stacks on its lower side."""
    unit_cell = unit(layout, tech)
    cell = layout.create_cell("dac8_array")
    grid = patterns.with_dummy_ring(patterns.dac8_array())
    placed = primitives.unit_array(cell, tech, unit_cell, grid, supply_width=SUPPLY_WIDTH,
                                   strap_width=STRAP_WIDTH, bus_width=BUS_WIDTH)
    units = db.DBox()
    for position in placed.positions:
        units += position.box
    ring = primitives.guard_ring(cell, tech, units, width=RING_WIDTH, net="VSS", label=False)
    _metal, bus = placed.terminals["VSS"]
    stack_y = round((ring.ring.bottom + RING_WIDTH / 2) / tech.grid) * tech.grid
    if not bus.bottom < stack_y < bus.top:
        raise ValueError("the supply bus does not lie over the guard ring's lower side")
    x = bus.left + RING_VIAS_PITCH / 2
    while x < bus.right - 1.0:
        route.via_stack(cell, tech, round(x / tech.grid) * tech.grid, stack_y, top="Metal4")
        x += RING_VIAS_PITCH
    return cell


# load: buses on Metal3 and Metal4 for 2.55 mA with a fraction of an ohm end to end
LOAD_BUS_WIDTH = 3.0


def load_segment(path=SIZING):
    """The load's rppd segment from sizing.json: width and length in um, and the count."""
    try:
        segment = json.loads(Path(path).read_text())["load"]["segment"]
        return float(segment["w_um"]), float(segment["l_um"]), int(segment["count"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"load segment not read from {path}: {error!r}") from None


def load(layout, tech):
    """The two load resistors, segments in parallel and mirror-symmetric between OUTP and
    OUTN, and a ptap1 under the dummies' bus as the substrate tie."""
    w, l, count = load_segment()
    cell = layout.create_cell("dac8_load")
    placed = primitives.rppd_array(cell, tech, {"P": count, "N": count}, w, l, join="parallel",
                                   pattern="centroid", ends={"P": ("OUTP", "VLP"), "N": ("OUTN", "VLN")},
                                   dummy_net="VSS", bus_width=LOAD_BUS_WIDTH, bus_metals=("Metal3", "Metal4"))
    _metal, bus = placed.terminals["VSS"]
    tie = devices.footprint(layout, tech, "ptap1")
    x = math.floor((bus.left + 1.0) / tech.size_grid) * tech.size_grid
    y = math.floor((bus.center().y - tie.center().y) / tech.size_grid) * tech.size_grid
    pad = devices.place(cell, tech, "ptap1", x, y).box("B")
    centre = pad.center()

    # onto the left dummy's Metal2, which reaches down to the bus
    route.via1(cell, tech, round(centre.x / tech.grid) * tech.grid, round(centre.y / tech.grid) * tech.grid)
    return cell


# switch cells of 1, 2, 4 and 8 LSB, on one outline
SWITCH_WIDTH = 5.0
STRIP_SPACE = 0.21

# tracks and straps
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.52
TRACK_SPACE = 0.21
WIDE_SPACE = 0.24
WIDE_METAL = 0.39
TRACK_END = 0.15
PAD_CLEARANCE = 0.45
STRAP_SPACE = 0.41
EDGE_SPACE = 0.105
LANDING_PAD = 0.29
STACK_REACH = 0.21
RAIL_WIDTHS = {"OUTP": 1.0, "OUTN": 1.0, "VSS": 0.6, "VDD": 0.6, "CLK": 0.4}
S_TRACK_WIDTH = 0.4
GATE_PAD = 0.3
PIN_TWIN_GAP = 0.5

# Spines: twelve slots at the least Metal4 pitch fill the 5 um, mirrored about the centre.
SPINE_PITCH = 0.41
SPINE_COUNT = 12
SPINE_SLOTS = tuple(round(SWITCH_WIDTH / 2 + (index - (SPINE_COUNT - 1) / 2) * SPINE_PITCH, 3)
                    for index in range(SPINE_COUNT))
SUPPLY_SLOTS = {"VSS": SPINE_SLOTS[0], "VDD": SPINE_SLOTS[-1]}
SPINE_LAYERS = ("Metal4", "Metal5")
SPINE_SEARCH = 20000

# Spines on mirrored slots over the same gaps, so that each side has the same neighbours: the A
# and B side twins, complements, and nets without either on two spines of their own.
MIRRORED = (("a", "ab"), ("dd", "db"), ("pa", "pb"), ("swp", "swn"), ("OUTP", "OUTN"), ("CLK", "clkb"),
            ("D", "dn"), ("S", "S"))

# The latch and data rows of both bands meet in the middle, where Metal4 is short; the drivers'
# nets and D pass over them and try Metal5 first.
UPPER_SPINES = ("swp", "swn", "pa", "pb", "D")

# bottom edge: the S bar under the area kept free for the trim source
S_BAR = (0.3, 0.0, 4.7, 0.4)
FREE_AREA = (0.0, 0.6, SWITCH_WIDTH, 4.6)
FREE_MARGIN = 0.3


@dataclass(frozen=True)
class Strip:
    """Devices drawn left to right as one PCell, each sharing its edge stripe with the next.
    first is the terminal on the left of a lone device; a flipped strip's gates point the other
    way from its row's."""

    names: tuple
    first: str = "drain"
    flipped: bool = False


@dataclass(frozen=True)
class Row:
    """A row of strips, or of copies of a block's units in mirrored slots, or one tie. side is
    where the gates point."""

    side: str
    strips: tuple = ()
    block: str = ""
    capacity: int = 0
    tap: str = ""


# A unit is one copy of an A side device and one of its B side twin, sharing their source stripe,
# so that no drain diffusion is shared and its capacitance scales with the weight.
BLOCKS = {
    "pair": (("M1", "M2"),),
    "driver_n": (("MOAN", "MOBN"),),
    "predriver_n": (("MPAN", "MPBN"), ("MXAN", "MXBN")),
    "driver_p": (("MOAP", "MOBP"),),
    "predriver_p": (("MPAP", "MPBP"), ("MXAP", "MXBP")),
}
FILLED_FROM_TOP = ("pair",)

# Bottom to top: the nmos band, then the well. A lone ptap1 must lie within 20 um of every nmos
# (LU.b), so the nmos rows stay together round it.
SWITCH_ROWS = (
    Row("up", block="pair", capacity=2),
    Row("down", block="pair", capacity=3),
    Row("up", block="pair", capacity=3),
    Row("down", block="driver_n", capacity=3),
    Row("up", block="driver_n", capacity=3),
    Row("up", tap="ptap1"),
    Row("down", block="driver_n", capacity=2),
    Row("down", block="predriver_n", capacity=3),
    Row("up", block="predriver_n", capacity=3),
    Row("down", block="predriver_n", capacity=2),
    Row("down", strips=(Strip(("MTAN",)), Strip(("MKAN", "MKBN")), Strip(("MTBN",), "source"))),
    Row("down", strips=(Strip(("MD2N", "MCKN")), Strip(("MKF",), flipped=True), Strip(("MD0N", "MD1N")))),
    Row("up", strips=(Strip(("MD2P", "MCKP")), Strip(("MKH",), flipped=True), Strip(("MD0P", "MD1P")))),
    Row("up", strips=(Strip(("MTAP",)), Strip(("MKAP", "MKBP")), Strip(("MTBP",), "source"))),
    Row("up", block="driver_p", capacity=3),
    Row("down", block="driver_p", capacity=3),
    Row("up", tap="ntap1"),
    Row("down", block="driver_p", capacity=2),
    Row("up", block="predriver_p", capacity=3),
    Row("down", block="predriver_p", capacity=3),
    Row("up", block="predriver_p", capacity=2),
)
TOP_GAP = len(SWITCH_ROWS)

# Each tie is the kit's 0.78 um square, as the schematics have it: the kit's LVS compares a tie's
# area and perimeter, so the 1 um ntap1 that NBL.a asks for elsewhere fails it. Here the ntap1 sits
# mid-well, where its own nBuLay lies inside the one the kit derives from the well.
TIE_NETS = {"ptap1": "VSS", "ntap1": "VDD"}
TIES = {row.tap: index for index, row in enumerate(SWITCH_ROWS) if row.tap}

# Rails and tracks held at the top of their gap, in this order. The CLK rail lies in the gap under
# the nmos latch, which no clocked gate faces whichever clock it takes.
CLOCK_GAP = next(index for index, row in enumerate(SWITCH_ROWS) if Strip(("MTAN",)) in row.strips)
PINNED = {0: ("S", "OUTP", "OUTN"), TIES["ptap1"]: ("VSS",), TIES["ntap1"]: ("VDD",), CLOCK_GAP: ("CLK",)}


def switch_devices(weight):
    """The switch cell's devices by name, from [switch] of targets.toml and the 1 LSB pair."""
    table = tomllib.loads(TARGETS.read_text()).get("switch")
    pair = SIZES["dac8_switch"]["M1"]
    return {device.name: device for device in switch_sizing.devices(weight, table, pair["w"], pair["l"])}


@dataclass
class _Placed:
    """A PCell of one weight: kind and parameters, stripe and gate nets left to right, its Activ,
    stripes and gates at the origin in um, and its x."""

    kind: str
    params: dict
    stripes: list
    gates: list
    activ: db.DBox
    stripe_boxes: list
    gate_boxes: list
    x: float = 0.0
    side: str = "up"


@dataclass
class _Plan:
    """One weight: PCells by row and slot, straps by gap (from the row above and from the row
    below), each spanning net's gaps and spine, and each gap's track rows from the top."""

    rows: list
    upper: dict = field(default_factory=dict)
    lower: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    spines: dict = field(default_factory=lambda: defaultdict(list))
    tracks: dict = field(default_factory=dict)


def _probe(layout, tech, cache, kind, **params):
    """Activ, stripes and gates of a PCell, read once from a copy placed at the origin."""
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        probe = layout.create_cell("switch_probe")
        device = devices.place(probe, tech, kind, 0.0, 0.0, **params)
        activ = device.instance.cell.dbbox_per_layer(layout.find_layer(*tech.layer("Activ")))
        if kind in ("nmos", "pmos"):
            stripes = sorted(device.terminals["S"] + device.terminals["D"], key=lambda box: box.left)
            gates = device.terminals["G"]
        else:
            stripes, gates = device.terminals["B"], []
        cache[key] = (activ, stripes, gates)
        layout.delete_cell(probe.cell_index())
    return cache[key]


def _strip(names, first, table, layout, tech, cache):
    """The PCell and nets of devices drawn as one strip."""
    present = [table[name] for name in names]
    label = "|".join(names)
    kinds = {(device.kind, device.l, device.w, device.ng) for device in present}
    if len(kinds) != 1:
        raise ValueError(f"strip {label} mixes kinds or sizes: {sorted(kinds)}")
    (kind, length, width, fingers), = kinds
    if fingers != 1:
        raise ValueError(f"strip {label}: devices of {fingers} fingers are not drawn as strips")

    # each device's orientation, so that neighbours meet on one net
    preferred = (True, False) if first == "drain" else (False, True)
    for choice in itertools.product(preferred, repeat=len(present)):
        stripes = []
        for device, drain_first in zip(present, choice):
            own = [device.drain, device.source] if drain_first else [device.source, device.drain]
            if stripes and stripes[-1] != own[0]:
                break
            stripes += own[1:] if stripes else own
        else:
            break
    else:
        raise ValueError(f"strip {label}: neighbouring devices share no stripe net")

    params = {"w": round(width * len(present), 3), "l": length, "ng": len(present)}
    activ, boxes, gates = _probe(layout, tech, cache, kind, **params)
    return _Placed(kind, params, stripes, [device.gate for device in present], activ, boxes, gates)


def _fill(counts, capacities):
    """Units of each family (counts, the first family first) into rows of the given capacities,
    as slots L, C and R. The side slots always hold one family, so that a row is its own mirror;
    a two-unit row holds a pair, or a family's odd unit in the centre."""
    counts = list(counts)
    rows = []
    for capacity in capacities:
        slots = {}
        for family, count in enumerate(counts):
            if capacity == 2:
                if slots or not count:
                    continue
                if count % 2:
                    slots["C"] = family
                    counts[family] -= 1
                else:
                    slots["L"] = slots["R"] = family
                    counts[family] -= 2
                continue
            if count >= 2 and "L" not in slots:
                slots["L"] = slots["R"] = family
                count -= 2
            if count >= 1 and "C" not in slots:
                slots["C"] = family
                count -= 1
            counts[family] = count
        rows.append(slots)
    if any(counts):
        raise ValueError(f"{sum(counts)} units left over after the rows of their block")
    return rows


def _unit_rows(table, layout, tech, cache):
    """Each unit row's strips by slot, for one weight."""
    found = {}
    for block, families in BLOCKS.items():
        rows = [index for index, row in enumerate(SWITCH_ROWS) if row.block == block]
        if block in FILLED_FROM_TOP:
            rows.reverse()
        counts = []
        for names in families:
            copies = {table[name].m for name in names if name in table}
            if len(copies) > 1:
                raise ValueError(f"{'|'.join(names)}: the A and B sides have different copy counts")
            counts.append(copies.pop() if copies else 0)
        for row, slots in zip(rows, _fill(counts, [SWITCH_ROWS[row].capacity for row in rows])):
            found[row] = {slot: _strip(families[family], "drain", table, layout, tech, cache)
                          for slot, family in slots.items()}
    return found


def _slot_left(width):
    """Left edge of each slot of a unit row whose units are at most width wide."""
    centre = SWITCH_WIDTH / 2
    return {"L": centre - 1.5 * width - STRIP_SPACE, "C": centre - width / 2, "R": centre + width / 2 + STRIP_SPACE}


def _switch_plans(layout, tech):
    """Plans of all four weights, so that every weight is drawn on the same floorplan, with what
    they share: each row's height and pad reach about its aligned edge, and each gap's height."""
    cache, plans = {}, {}
    for weight in switch_sizing.WEIGHTS:
        table = switch_devices(weight)
        units = _unit_rows(table, layout, tech, cache)
        rows = []
        for index, row in enumerate(SWITCH_ROWS):
            if row.block:
                rows.append(units[index])
            elif row.tap:
                activ, boxes, _gates = _probe(layout, tech, cache, row.tap)
                rows.append({"C": _Placed(row.tap, {}, [TIE_NETS[row.tap]], [], activ, boxes, [])})
            else:
                for strip in row.strips:
                    if any(table[name].m != 1 for name in strip.names):
                        raise ValueError(f"strip {'|'.join(strip.names)} takes single devices only")
                rows.append({item: _strip(strip.names, strip.first, table, layout, tech, cache)
                             for item, strip in enumerate(row.strips)})
        for index, row in enumerate(SWITCH_ROWS):
            for item, placed in rows[index].items():
                flipped = row.strips and row.strips[item].flipped
                placed.side = {"up": "down", "down": "up"}[row.side] if flipped else row.side
        plans[weight] = _Plan(rows)
    heights = [max(placed.activ.height() for plan in plans.values() for placed in plan.rows[index].values())
               for index in range(TOP_GAP)]

    # each row's lowest and highest pad centre from its aligned Activ edge
    gate_reach = tech.rule("M1_b") + GATE_PAD / 2
    reaches = []
    for index, row in enumerate(SWITCH_ROWS):
        pads = []
        for plan in plans.values():
            for placed in plan.rows[index].values():
                shift = -(placed.activ.bottom if row.side == "up" else placed.activ.top)
                activ = placed.activ.moved(0.0, shift)
                pads += [box.bottom + shift - TRACK_END if placed.side == "up" else box.top + shift + TRACK_END
                         for box in placed.stripe_boxes]
                if placed.gate_boxes:
                    pads.append(activ.top + gate_reach if placed.side == "up" else activ.bottom - gate_reach)
        reaches.append((min(pads), max(pads)))

    # each PCell's x, and the straps it sends into the gaps on either side
    for index, row in enumerate(SWITCH_ROWS):
        widths = {}
        for plan in plans.values():
            for slot, placed in plan.rows[index].items():
                widths[slot] = max(widths.get(slot, 0.0), placed.activ.width())
        if row.strips:
            lefts, left = {}, (SWITCH_WIDTH - sum(widths.values()) - STRIP_SPACE * (len(widths) - 1)) / 2
            for item in range(len(row.strips)):
                lefts[item] = left
                left += widths[item] + STRIP_SPACE
        else:
            width = max(widths.values())
            widths = dict.fromkeys(("L", "C", "R"), width)
            lefts = _slot_left(width)
        for plan in plans.values():
            for slot, placed in plan.rows[index].items():
                placed.x = _grid(tech, lefts[slot] + (widths[slot] - placed.activ.width()) / 2 - placed.activ.left)
                stripe_gap, gate_gap = (index, index + 1) if placed.side == "up" else (index + 1, index)
                for gap, boxes, nets in ((stripe_gap, placed.stripe_boxes, placed.stripes),
                                         (gate_gap, placed.gate_boxes, placed.gates)):
                    side = plan.upper if gap == index else plan.lower
                    side.setdefault(gap, []).extend((net, round(placed.x + box.center().x, 4))
                                                    for net, box in zip(nets, boxes))

    for plan in plans.values():
        _spine_slots(plan)
        plan.tracks = {gap: _track_rows(plan, gap) for gap in range(TOP_GAP + 1)}
    gap_heights = [max(_gap_height(_row_width(gap, plan.tracks[gap]), gap) for plan in plans.values())
                   for gap in range(TOP_GAP + 1)]
    return plans, heights, reaches, gap_heights


def _grid(tech, value):
    return round(value / tech.grid) * tech.grid


def _spine_slots(plan):
    """A slot for each net with tracks in more than one gap, on Metal4 or on Metal5. A Metal5
    spine lands on each of its tracks through a Metal4 pad and leaves the Metal4 slot free in
    between. Mirrored nets take mirrored slots and choose first, then single nets, the longest
    first; each takes the free slot nearest the mean of its straps, and the search goes back where
    a net is left without one."""
    gaps, xs = {}, {}
    for side in (plan.upper, plan.lower):
        for gap, straps in side.items():
            for net, x in straps:
                gaps.setdefault(net, set()).add(gap)
                xs.setdefault(net, []).append(x)
    for gap, nets in PINNED.items():
        for net in nets:
            gaps.setdefault(net, set()).add(gap)
    landings = {net: set(found) for net, found in gaps.items()}
    gaps["S"].add(-1)
    gaps["D"].add(TOP_GAP + 1)
    spans = plan.spans = {net: (min(found), max(found)) for net, found in gaps.items() if len(found) > 1}
    last = len(SPINE_SLOTS) - 1

    # a supply on its own slot, then mirrored pairs, then single nets
    items = [((net,), [(SPINE_LAYERS[0], SPINE_SLOTS.index(x))]) for net, x in SUPPLY_SLOTS.items()]
    pairs = {net: pair for pair in MIRRORED if all(name in spans for name in pair) for net in pair}
    done = set(SUPPLY_SLOTS)
    for net in sorted(spans, key=lambda net: (net not in pairs, spans[net][0] - spans[net][1], net)):
        if net in done:
            continue
        names = pairs.get(net, (net,))
        mean = sum(xs[names[0]]) / len(xs[names[0]])
        slots = sorted(range(1, (last + 1) // 2) if net in pairs else range(last + 1),
                       key=lambda slot: abs(SPINE_SLOTS[slot] - mean))
        layers = SPINE_LAYERS[::-1] if names[0] in UPPER_SPINES else SPINE_LAYERS
        items.append((names, [(layer, slot) for layer in layers for slot in slots]))
        done.update(names)

    def needs(names, layer, slot):
        found = []
        span = (min(spans[net][0] for net in names), max(spans[net][1] for net in names))
        for index, net in enumerate(names):
            column = slot if index == 0 else last - slot
            found.append(((layer, column), span))
            if layer != SPINE_LAYERS[0]:
                found += [((SPINE_LAYERS[0], column), (gap, gap)) for gap in landings[net]]
        return found

    # Every net that lands in a gap takes a Metal4 slot there on either layer, so a choice that
    # leaves a gap more landings to come than free Metal4 slots is given up at once.
    taken = {(layer, slot): [] for layer in SPINE_LAYERS for slot in range(last + 1)}
    chosen, steps, waiting = {}, [0], {}
    for names, _options in items:
        for gap in (gap for net in names for gap in landings[net]):
            waiting[gap] = waiting.get(gap, 0) + 1

    def used(gap):
        return sum(any(low <= gap <= high for low, high in taken[SPINE_LAYERS[0], slot]) for slot in range(last + 1))

    def solve(index):
        if index == len(items):
            return True
        names, options = items[index]
        for gap in (gap for net in names for gap in landings[net]):
            waiting[gap] -= 1
        for layer, slot in options:
            steps[0] += 1
            if steps[0] > SPINE_SEARCH:
                break
            wanted = needs(names, layer, slot)
            if any(not (span[1] < low or high < span[0]) for key, span in wanted for low, high in taken[key]):
                continue
            for key, span in wanted:
                taken[key].append(span)
            if all(used(gap) + count <= last + 1 for gap, count in waiting.items()):
                chosen[names] = (layer, slot)
                if solve(index + 1):
                    return True
                del chosen[names]
            for key, span in wanted:
                taken[key].remove(span)
        for gap in (gap for net in names for gap in landings[net]):
            waiting[gap] += 1
        return False

    if not solve(0):
        raise ValueError(f"no spine slots for all of {', '.join(sorted(spans))} within {SPINE_SEARCH} tries")
    for names, (layer, slot) in chosen.items():
        for index, net in enumerate(names):
            plan.spines[net].append((layer, SPINE_SLOTS[slot if index == 0 else last - slot]))


def _extent(plan, gap, net):
    """Left and right end of a net's track in a gap, at least long enough for its area."""
    if net in RAIL_WIDTHS and net in PINNED.get(gap, ()):
        return 0.0, SWITCH_WIDTH
    xs = [x for straps in (plan.upper.get(gap, []), plan.lower.get(gap, [])) for name, x in straps if name == net]
    xs += [x for _layer, x in plan.spines.get(net, ())]
    left, right = min(xs) - TRACK_END, max(xs) + TRACK_END

    # Half the Metal3 space short of the edge, where the neighbour's track may end too; a spine
    # landing there has a pad round its via for the end enclosure.
    shortfall = 0.72 - (right - left)
    if shortfall > 0:
        left, right = left - shortfall / 2, right + shortfall / 2
    low, high = EDGE_SPACE, SWITCH_WIDTH - EDGE_SPACE
    return max(low, min(left, high - 0.72)), min(high, max(right, low + 0.72))


def _track_rows(plan, gap):
    """Track rows of a gap from the top. A strap that comes down ends above any strap of another
    net that comes up beside it, so its net's track lies higher; mirrored nets share a row where
    their tracks keep apart."""
    upper, lower = plan.upper.get(gap, []), plan.lower.get(gap, [])
    pinned = PINNED.get(gap, ())
    nets = list(pinned)
    for net, _x in sorted(upper + lower, key=lambda strap: strap[1]):
        if net not in nets:
            nets.append(net)
    above = {net: set() for net in nets}
    for net, x in upper:
        for other, other_x in lower:
            if net != other and abs(x - other_x) < STRAP_SPACE:
                above[net].add(other)
    for net in pinned:
        if any(net in below for other, below in above.items() if other not in pinned):
            raise ValueError(f"gap {gap}: the rail {net} cannot stay at the top of its gap")

    # pinned first, then nets strapped from above only, from both sides, from below only
    from_above, from_below = {net for net, _x in upper}, {net for net, _x in lower}

    def key(group):
        net = group[0]
        if net in pinned:
            return (0, pinned.index(net), 0.0)
        category = 1 if net not in from_below else 2 if net in from_above else 3
        return (category, 0, min(x for name, x in upper + lower if name == net))

    def order(groups):
        group_of = {net: group for group in groups for net in group}
        below = {group: {group_of[other] for net in group for other in above[net]} for group in groups}
        if any(group in below[group] for group in groups):
            return None
        remaining, rows = list(groups), []
        while remaining:
            ready = [group for group in remaining if not any(group in below[other] for other in remaining)]
            if not ready:
                return None
            rows.append(min(ready, key=key))
            remaining.remove(rows[-1])
        return rows

    singles = [(net,) for net in nets]
    groups = list(singles)
    for left, right in MIRRORED:
        if left != right and left in nets and right in nets and left not in pinned:
            if _extent(plan, gap, left)[1] + TRACK_SPACE <= _extent(plan, gap, right)[0]:
                groups.remove((left,))
                groups[groups.index((right,))] = (left, right)
    rows = order(groups) or order(singles)
    if rows is None:
        raise ValueError(f"gap {gap}: straps that come down and go up beside each other leave no "
                         f"order of tracks; move a strip")
    return rows


def _track_width(gap, net):
    if net in RAIL_WIDTHS and net in PINNED.get(gap, ()):
        return RAIL_WIDTHS[net]
    return S_TRACK_WIDTH if net == "S" else TRACK_WIDTH


def _row_width(gap, rows):
    return [max(_track_width(gap, net) for net in row) for row in rows]


def _pitch(upper, lower):
    """Track to track, with room for the via pad that a spine's landing adds to a narrow track."""
    space = WIDE_SPACE if max(upper, lower) > WIDE_METAL else TRACK_SPACE
    return max(TRACK_PITCH, max(upper, LANDING_PAD) / 2 + max(lower, LANDING_PAD) / 2 + space)


def _clearance(width):
    return PAD_CLEARANCE + max(0.0, width / 2 - TRACK_WIDTH / 2)


def _edge_clearance(width):
    """From the top track to the cell's edge, past the strap ends and via pads on the track."""
    return max(width / 2, TRACK_END, LANDING_PAD / 2)


def _gap_height(widths, gap):
    """Room between the pad rows that face each other across a gap; the top gap ends at the
    cell's edge."""
    if not widths:
        return 2 * PAD_CLEARANCE
    height = _edge_clearance(widths[0]) if gap == TOP_GAP else _clearance(widths[0])
    return height + sum(_pitch(upper, lower) for upper, lower in zip(widths, widths[1:])) + _clearance(widths[-1])


def _gate_pad(cell, tech, gate, activ, side):
    """Gate contact clear of the whole Activ. Under 0.3 um the PCell widens the Activ round the
    contacts beyond the gate's own overhang, so the finger is first drawn out to the overhang."""
    overhang = tech.rule("Gat_c")
    if side == "top" and activ.top + overhang > gate.top + tech.grid / 2:
        route.rect(cell, tech, "GatPoly", gate.left, gate.top, gate.right, activ.top + overhang)
        gate = db.DBox(gate.left, gate.bottom, gate.right, activ.top + overhang)
    if side == "bottom" and activ.bottom - overhang < gate.bottom - tech.grid / 2:
        route.rect(cell, tech, "GatPoly", gate.left, activ.bottom - overhang, gate.right, gate.bottom)
        gate = db.DBox(gate.left, activ.bottom - overhang, gate.right, gate.top)
    return route.gate_contact(cell, tech, gate, side=side)


def _straps(draw, straps):
    """Metal2 straps from (x, pad y) to their track. Straps of one net that come from both sides
    closer than a strap's spacing meet on a bar with one via, since two vias or two strap ends
    there would break the kit's spacing."""
    for (_gap, _net, track), found in straps.items():
        found.sort()
        group = [found[0]]
        for strap in found[1:] + [None]:
            if strap is not None and strap[0] - group[-1][0] < STRAP_SPACE:
                group.append(strap)
                continue
            for x, pad_y in group:
                draw.vbar("Metal2", x, pad_y, track)
            if len(group) > 1:
                draw.hbar("Metal2", group[0][0], group[-1][0], track, width=2 * TRACK_END, end=TRACK_WIDTH / 2)
            draw.via2(group[0][0], track)
            group = [strap]


def _landing(draw, layer, x, y):
    """Vias from a Metal3 track up to a spine on layer, with a Metal4 pad under a Metal5 spine."""
    draw.rect("Metal3", x - TRACK_WIDTH / 2, y - LANDING_PAD / 2, x + TRACK_WIDTH / 2, y + LANDING_PAD / 2)
    draw.via3(x, y)
    if layer == "Metal5":
        draw.vbar("Metal4", x, y - STACK_REACH, y + STACK_REACH)
        half = draw.v2 / 2
        draw.rect("Via4", x - half, y - half, x + half, y + half)


def _check_ties(boxes):
    """Every nmos within the kit's 20 um of the substrate tie (LU.b), and every pmos as near the
    well tie (LU.a, which the kit measures inside the well; straight here)."""
    reach = 20.0
    ties = {kind: box for kind, box in boxes if kind in TIE_NETS}
    for kind, box in boxes:
        tie = ties.get({"nmos": "ptap1", "pmos": "ntap1"}.get(kind))
        if tie is None:
            continue
        dx = max(tie.left - box.right, box.left - tie.right, 0.0)
        dy = max(tie.bottom - box.top, box.bottom - tie.top, 0.0)
        if math.hypot(dx, dy) > reach:
            raise ValueError(f"a {kind} at {box} lies {math.hypot(dx, dy):.1f} um from its tie")


def _switch_cell(layout, tech, weight):
    """Rows of PCells across the cell, each row's gates reaching the routing gap on one side and
    its stripes the gap on the other. A Metal2 strap runs from every pad to its net's Metal3
    track in that gap, and a Metal4 or Metal5 spine joins the net's tracks across gaps."""
    plans, heights, reaches, gap_heights = _switch_plans(layout, tech)
    plan = plans[weight]
    cell = layout.create_cell(switch_sizing.cell_name(weight))
    draw = primitives._Drawing(cell, tech)

    # from the bottom: the pad lines facing each gap, and each row's aligned Activ edge
    lines, edges = [], []
    lower = FREE_AREA[3] - FREE_MARGIN
    for gap, height in enumerate(gap_heights):
        upper = lower + height
        lines.append((lower, upper))
        if gap == TOP_GAP:
            break
        edges.append(upper - reaches[gap][0])
        lower = edges[-1] + reaches[gap][1]
    top = lines[-1][1]

    # tracks of each gap from the top; rails run the full width
    track_y = {}
    for gap, rows in plan.tracks.items():
        if not rows:
            continue
        widths = _row_width(gap, rows)
        y = lines[gap][1] - (_edge_clearance(widths[0]) if gap == TOP_GAP else _clearance(widths[0]))
        for index, (row, width) in enumerate(zip(rows, widths)):
            if index:
                y -= _pitch(widths[index - 1], width)
            for net in row:
                track_y[gap, net] = _grid(tech, y)
                left, right = _extent(plan, gap, net)
                track = draw.rect("Metal3", left, y - width / 2, right, y + width / 2)
                if left == 0.0 and right == SWITCH_WIDTH:
                    route.pin(cell, tech, "Metal3", track, net)

    # every PCell with its stripe and gate pads
    boxes, straps = [], {}
    for index, (row, edge) in enumerate(zip(SWITCH_ROWS, edges)):
        for placed in plan.rows[index].values():
            stripe_gap, gate_gap = (index, index + 1) if placed.side == "up" else (index + 1, index)
            y = edge - (placed.activ.bottom if row.side == "up" else placed.activ.top)
            device = devices.place(cell, tech, placed.kind, placed.x, y, **placed.params)
            activ = placed.activ.moved(placed.x, y)
            boxes.append((placed.kind, activ))
            if placed.kind in ("nmos", "pmos"):
                stripes = sorted(device.terminals["S"] + device.terminals["D"], key=lambda box: box.left)
                gates = device.terminals["G"]
            else:
                stripes, gates = device.terminals["B"], []
            if len(stripes) != len(placed.stripes) or len(gates) != len(placed.gates):
                raise RuntimeError(f"{placed.kind} {placed.params} drew an unexpected set of stripes")
            for box, net in zip(stripes, placed.stripes):
                pad_y = box.bottom - TRACK_END if placed.side == "up" else box.top + TRACK_END
                draw.via1(box.center().x, pad_y)
                straps.setdefault((stripe_gap, net, track_y[stripe_gap, net]), []).append((box.center().x, pad_y))
            for box, net in zip(gates, placed.gates):
                pad = _gate_pad(cell, tech, box, activ, "top" if placed.side == "up" else "bottom")
                centre, half = pad.center(), draw.v1 / 2
                draw.rect("Via1", centre.x - half, centre.y - half, centre.x + half, centre.y + half)
                straps.setdefault((gate_gap, net, track_y[gate_gap, net]), []).append((centre.x, centre.y))
    _straps(draw, straps)
    _check_ties(boxes)

    # one well round every pmos row
    pmos_rows = [index for index in range(TOP_GAP)
                 if any(placed.kind == "pmos" for other in plans.values() for placed in other.rows[index].values())]
    bottoms = [edges[index] - (0.0 if SWITCH_ROWS[index].side == "up" else heights[index]) for index in pmos_rows]
    enclosure = tech.rule("NW_c")
    draw.rect("NWell", 0.0, min(bottoms) - enclosure, SWITCH_WIDTH,
              max(bottom + heights[index] for bottom, index in zip(bottoms, pmos_rows)) + enclosure)

    # S: a bar on the bottom edge, reached down its spine
    bar = draw.rect("Metal2", *S_BAR)
    route.pin(cell, tech, "Metal2", bar, "S")
    bar_y = (S_BAR[1] + S_BAR[3]) / 2
    for layer, x in plan.spines["S"]:
        draw.via2(x, bar_y)
        draw.vbar("Metal3", x, bar_y, bar_y + 2 * STACK_REACH)
        _landing(draw, layer, x, bar_y)

    # Spines land on every track of their net and run as far as their twin's. D's runs on to the
    # top edge and its twin's to just short of it, so that its neighbours on both sides see it.
    twins = {net: pair for pair in MIRRORED if all(name in plan.spines for name in pair) for net in pair}
    for net, spines in plan.spines.items():
        for layer, x in spines:
            ys = [y for (gap, name), y in track_y.items() if name == net]
            for y in ys:
                _landing(draw, layer, x, y)
            ys += [y for (gap, name), y in track_y.items() if name in twins.get(net, ())]
            if net == "S":
                ys.append(bar_y)
            if net != "D" and "D" in twins.get(net, ()):
                ys.append(top - PIN_TWIN_GAP)
            if net != "D":
                draw.vbar(layer, x, min(ys), max(ys))
                continue
            spine = draw.rect(layer, x - TRACK_WIDTH / 2, min(ys) - TRACK_END, x + TRACK_WIDTH / 2, top)
            if (layer, x) == spines[0]:
                route.pin(cell, tech, layer, spine, "D")
    return cell


def switch_cell(weight):
    def draw(layout, tech):
        return _switch_cell(layout, tech, weight)
    return draw


CELLS = {"dac8_unit": unit, "dac8_switch": switch, "dac8_array": array, "dac8_load": load}
CELLS.update({switch_sizing.cell_name(weight): switch_cell(weight) for weight in switch_sizing.WEIGHTS})


def main(argv=None):
    return devices.generator_main(CELLS, "Writes the GDS of one dac8 cell.", argv)


if __name__ == "__main__":
    sys.exit(main())

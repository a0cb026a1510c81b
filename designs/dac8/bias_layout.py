"""Layout of dac8_bias. The replica's eight units sit in a ring of dummy units, with the sink and
copy units, the level shift and the VCAS diode in a column beside the ring and the PMOS feed
mirror above them, all under the upper left corner of the MiM array. VBIAS, VCAS and IREF leave
on wide Metal3 lines under the array's top rows to the right edge."""

import math

import klayout.db as db

from cell_drawing import LINE_END, TRACK, CellDrawing, LayoutError, Mos
from sadl import devices, patterns, primitives, route
from sadl.sizing import bias as bias_sizing

REPLICA_ROWS, REPLICA_COLUMNS = 2, 4
SPACING = 0.3               # between unit frames, as unit_array draws them
LANE_PITCH = 0.5
# Metal3 lanes of the hand-wired column, left to right
# VCASF carries the feed's current from MPF to the diode MD. VCAS takes the diode's gate to the
# line with no current in it, so the pin reads MD's V_GS and not the feed's IR drop (4.8 mV at
# 160 uA when the two shared one lane).
LANES = ("VSS", "VBIAS", "VCAS", "IREF", "pg", "VCASF")
# widths of the lines from the collectors to the pins, IREF lowest
LINES = {"VBIAS": 2.0, "VCAS": 2.0, "IREF": 1.0}
LINE_GAP = 0.6
RAIL_W = 1.4
STRAP_W = 2.0
# the replica's supply tracks as wide as dac8_array's, so its sources sit as near VSS as the array's
SUPPLY_W = 0.8
# MiM array of the device table's grid, its upper edge this far above the lines
MIM_ROWS, MIM_COLUMNS, MIM_DUMMIES = bias_sizing.MIM_ROWS, bias_sizing.MIM_COLUMNS, bias_sizing.MIM_RING
MIM_CLEAR = 0.2
# the PMOS row: Activ gap between the three PCells, the Activ's bottom above the row's frame
PMOS_GAP = 0.42
PMOS_BASE = 0.95


class Bias(CellDrawing):
    def __init__(self, layout, tech, unit, table):
        super().__init__(layout.create_cell(bias_sizing.CELL), tech)
        self.layout, self.unit, self.table = layout, unit, table
        self.frame = unit.dbbox()
        self.pitch_x = self.up(self.frame.width() + SPACING)
        self.pitch_y = self.up(self.frame.height() + SPACING)
        self.pins = primitives.unit_pins(unit, tech)
        self.land = primitives._landings(self.pins, tech)
        self.points = {}

    def up(self, value):
        step = self.tech.size_grid
        return round(math.ceil(value / step - 1e-6) * step, 6)

    def pad(self, metal, x, y, side=None):
        side = side or (self.draw.m1_pad if metal == "Metal1" else 0.38)
        return self.rect(metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack(self, x, y, low, high):
        """Vias from Metal low to Metal high at (x, y), with a pad on every metal."""
        for metal in range(low, high + 1):
            self.pad(f"Metal{metal}", x, y)
        for number in range(low, high):
            self.via(number, x, y)

    def mos(self, kind, w, l, ng, x, y):
        """A PCell of ng fingers of w um with its Activ's lower-left corner at (x, y)."""
        probe = self.layout.create_cell("bias_probe")
        placed = devices.place(probe, self.tech, kind, 0.0, 0.0, w=round(w * ng, 3), l=l, ng=ng)
        activ = placed.instance.cell.dbbox_per_layer(self.layout.find_layer(*self.tech.layer("Activ")))
        self.layout.delete_cell(probe.cell_index())
        x, y = self.g(x - activ.left), self.g(y - activ.bottom)
        placed = devices.place(self.cell, self.tech, kind, x, y, w=round(w * ng, 3), l=l, ng=ng)
        stripes = sorted(placed.terminals["S"] + placed.terminals["D"], key=lambda b: b.left)
        return Mos(activ.moved(x, y), stripes, placed.terminals["G"])

    def gate_bar(self, gates, side, activ):
        """Poly across the ends of a row of gates, above or below the Activ, with a contact on each
        gate and Metal1 over them. Returns the Metal1 bar."""
        rule = self.tech.rule
        side_len = self.draw.m1_pad
        if side == "top":
            bottom = activ.top + rule("M1_b")
        else:
            bottom = activ.bottom - rule("M1_b") - side_len
        top = bottom + side_len
        left = min(gates[0].left, gates[0].center().x - side_len / 2)
        right = max(gates[-1].right, gates[-1].center().x + side_len / 2)
        self.rect("GatPoly", left, bottom, right, top)
        for gate in gates:
            if side == "top" and gate.top < bottom:
                self.rect("GatPoly", gate.left, gate.top, gate.right, bottom)
            if side == "bottom" and gate.bottom > top:
                self.rect("GatPoly", gate.left, top, gate.right, gate.bottom)
            centre = self.g(gate.center().x)
            cut = rule("Cnt_a")
            self.rect("Cont", centre - cut / 2, (bottom + top - cut) / 2, centre + cut / 2, (bottom + top + cut) / 2)
        return self.rect("Metal1", left, bottom, right, top)

    def metal(self, name):
        """A flat copy of what is drawn so far on one layer."""
        found = db.Region()
        found.insert(self.cell.begin_shapes_rec(self.layout.find_layer(*self.tech.layer(name))))
        return found

    def reach(self, stripe, y):
        """A stripe's Metal1 carried on to height y."""
        return self.rect("Metal1", stripe.left, min(y, stripe.bottom), stripe.right, max(y, stripe.top))

    def stub(self, x, y, net):
        """Via1 at (x, y) and a Metal2 stub to the lane of net, with a Via2 onto the lane."""
        lane = self.lane_x[net]
        self.draw.via1(x, y)
        least = self.tech.rule("Mn_d") / TRACK
        self.hline("Metal2", x, lane, y, end=max(LINE_END, self.up((least - abs(x - lane)) / 2)))
        self.via(2, lane, y)
        self.points.setdefault(net, []).append(y)

    # -----------------------------------------------------------------------------------------
    def tile(self, column, row):
        """A unit tile at a position of the lattice. Returns its origin."""
        ox = self.g(self.gx + column * self.pitch_x - self.frame.left)
        oy = self.g(self.gy + row * self.pitch_y - self.frame.bottom)
        self.cell.insert(db.DCellInstArray(self.unit.cell_index(), db.DTrans(ox, oy)))
        return ox, oy

    def hand_unit(self, row, nets):
        """A unit tile in the hand-wired column, each pin on the lane of its net."""
        ox, oy = self.tile(REPLICA_COLUMNS + 2, row)
        for pin, net in nets.items():
            x, y = self.land[pin]
            self.stub(ox + x, oy + y, net)


def _replica_units(table):
    found = sorted(name[:-1] for name in table if name.startswith("MR") and name.endswith("S"))
    if len(found) != REPLICA_ROWS * REPLICA_COLUMNS:
        raise LayoutError(f"the replica group is drawn as {REPLICA_ROWS} x {REPLICA_COLUMNS} units, and the "
                          f"device table has {len(found)}")
    for name in ("MK1S", "MC1S", "MK2S", "MC2S"):
        if (name in table) != name.startswith(("MK1", "MC1")):
            raise LayoutError("the layout draws one sink unit and one copy unit")
    return found


def draw(layout, tech, unit, table, mims):
    """dac8_bias around the unit tile, from the device table of sadl.sizing.bias by name and its
    MiM units as (name, top net, side, count)."""
    _replica_units(table)
    b = Bias(layout, tech, unit, table)
    b.mims = mims
    cell, rule = b.cell, tech.rule
    b.gx, b.gy = STRAP_W + 0.4, RAIL_W + 0.6

    # replica group inside its dummy ring
    grid = patterns.unit_array({"R": REPLICA_ROWS * REPLICA_COLUMNS}, REPLICA_ROWS, REPLICA_COLUMNS, ring=1)
    group = primitives.unit_array(cell, tech, unit, grid, outputs={"R": "IREF"}, spacing=SPACING,
                                  supply_width=SUPPLY_W, x=b.gx, y=b.gy, label=False)
    collectors = {net: box for net, (_metal, box) in group.terminals.items()}

    # hand-wired column right of the ring: lanes, then from the bottom the diode and level shift,
    # the sink unit, the copy unit and the PMOS row
    column = REPLICA_COLUMNS + 2
    x0 = b.gx + column * b.pitch_x
    b.lane_x = {net: b.g(x0 + 0.3 + index * LANE_PITCH) for index, net in enumerate(LANES)}

    # MD: drains up to the gate bar, sources down to the VSS bar, a ptap1 on its right
    md = b.table["MD"]
    diode = b.mos("nmos", md.w / md.ng, md.l, md.ng, x0 + 0.3, b.gy + 1.2)
    vcas = b.gate_bar(diode.gates, "top", diode.activ)
    for stripe in diode.stripes[1::2]:
        b.reach(stripe, vcas.bottom)
    vss_top = diode.activ.bottom - rule("M1_b")
    vss = b.rect("Metal1", diode.stripes[0].left, vss_top - 0.4, diode.stripes[-1].right, vss_top)
    for stripe in diode.stripes[0::2]:
        b.reach(stripe, vss_top)
    tap = devices.place(cell, tech, "ptap1", b.g(diode.activ.right + 0.5), b.g(vss.bottom - 0.12)).box("B")
    b.rect("Metal1", vss.right, vss.bottom, tap.left + 0.1, vss.top)
    # MD's 16 LSB return straight down to the floor rail on Metal2, not along the VSS lane
    cut = max(rule("V1_a"), rule("Vn_a"))
    pitch = cut + max(rule("V1_b"), rule("Vn_b"))
    drop = b.rect("Metal2", vss.left, 0.0, vss.right, vss.top)
    for index in range(int((vss.width() - 2 * 0.1 - cut) / pitch) + 1):
        x = b.g(vss.left + 0.1 + cut / 2 + index * pitch)
        b.via(1, x, vss.center().y)
        b.via(2, x, RAIL_W / 2)
    b.md_floor = drop.right
    b.stub(b.g(vcas.center().x), vcas.center().y, "VCAS")
    b.stub(b.g(vcas.right - 0.3), vcas.center().y, "VCASF")

    # ML: drain up to its gate, source on VBIAS
    ml = b.table["ML"]
    shift = b.mos("nmos", ml.w, ml.l, 1, x0 + 2.9, b.gy + 2.7)
    iref = b.gate_bar(shift.gates, "top", shift.activ)
    drain = shift.stripes[1]
    b.reach(drain, iref.top)
    b.rect("Metal1", iref.left, iref.bottom, drain.right, iref.top)
    b.stub(b.g(iref.center().x), iref.center().y, "IREF")
    b.stub(shift.stripes[0].center().x, shift.activ.center().y, "VBIAS")

    # sink and copy units
    b.hand_unit(1, {"VSS": "VSS", "D": "VBIAS", "VCAS": "VCAS", "VBIAS": "VBIAS"})
    b.hand_unit(2, {"VSS": "VSS", "D": "pg", "VCAS": "IREF", "VBIAS": "VBIAS"})

    # PMOS row: MPD between the two halves of MPF, gates on one bar below, sources up to the VDD
    # bar, MPF's drains on a Metal2 bar
    mpf, mpd = b.table["MPF"], b.table["MPD"]
    if mpf.ng % 2 or mpd.ng != 1:
        raise LayoutError("the PMOS row needs an even MPF and a one-finger MPD")
    y = b.gy + 3 * b.pitch_y + PMOS_BASE
    left = b.mos("pmos", mpf.w / mpf.ng, mpf.l, mpf.ng // 2, b.lane_x["pg"] + 0.9, y)
    middle = b.mos("pmos", mpd.w, mpd.l, 1, left.activ.right + PMOS_GAP, y)
    right = b.mos("pmos", mpf.w / mpf.ng, mpf.l, mpf.ng // 2, middle.activ.right + PMOS_GAP, y)
    rows = (left, middle, right)
    implant = rule("pSD_c")
    b.rect("pSD", left.activ.left - implant, left.activ.bottom - 0.3, right.activ.right + implant,
           max(mos.activ.top for mos in rows) + 0.3)
    gates = [gate for mos in rows for gate in mos.gates]
    pg = b.gate_bar(gates, "bottom", left.activ)
    b.rect("Metal1", b.lane_x["pg"] - 0.15, pg.bottom, pg.left, pg.top)
    b.stub(b.lane_x["pg"], pg.center().y, "pg")
    b.reach(middle.stripes[1], pg.top)
    # MPD's finger may be taller than MPF's
    tallest = max(mos.activ.top for mos in rows)
    vdd_bottom = tallest + rule("M1_b")
    vdd = b.rect("Metal1", left.stripes[0].left, vdd_bottom, right.stripes[-1].right, vdd_bottom + 0.62)
    for stripe in left.stripes[0::2] + middle.stripes[:1] + right.stripes[0::2]:
        b.reach(stripe, vdd_bottom)
    drains = left.stripes[1::2] + right.stripes[1::2]
    level = left.activ.center().y
    for stripe in drains:
        b.draw.via1(stripe.center().x, level)
    b.hline("Metal2", min(b.lane_x["VCASF"], drains[0].center().x), drains[-1].center().x, level)
    b.via(2, b.lane_x["VCASF"], level)
    b.points["VCASF"].append(level)

    # the well and its ntap1 over MPD
    ntap = devices.footprint(layout, tech, "ntap1")
    tap_x = b.g(middle.activ.center().x - ntap.center().x)
    tap_y = b.g(tallest + 0.55)
    well_tap = devices.place(cell, tech, "ntap1", tap_x, tap_y).box("B")
    if well_tap.bottom > vdd.top:
        b.rect("Metal1", well_tap.left, vdd.top - 0.1, well_tap.right, well_tap.bottom + 0.1)
    nw = rule("NW_c")
    b.rect("NWell", left.activ.left - nw, left.activ.bottom - nw, right.activ.right + nw, tap_y + 0.78 + nw)

    # collectors of the group on to the lanes, and each lane up to its line
    top = max(box.top for box in collectors.values())
    line_y, low = {}, top + LINE_END + LINE_GAP
    for net in ("IREF", "VCAS", "VBIAS"):
        line_y[net] = (b.g(low), b.g(low + LINES[net]))
        low += LINES[net] + LINE_GAP
    for net in ("VBIAS", "VCAS", "IREF"):
        box = collectors[net]
        y = box.center().y
        b.hline("Metal2", box.right, b.lane_x[net], y)
        b.via(2, b.lane_x[net], y)
        b.points[net] += [y, line_y[net][1] - TRACK / 2 - LINE_END]
    floor = (0.0, RAIL_W)
    b.points["VSS"].append(floor[1] - TRACK / 2 - LINE_END)
    for net, points in b.points.items():
        b.vline("Metal3", b.lane_x[net], min(points), max(points))

    # VSS: a strap up the left edge, on every supply track of the group and its collector, and a
    # bar under the group to the lane of the hand-wired column
    strap_x = STRAP_W / 2
    supply = collectors["VSS"]
    tracks = [b.g(b.gy + row * b.pitch_y - b.frame.bottom + b.land["VSS"][1]) for row in range(len(grid))]
    for y, reach in [(y, b.gx + 1.0) for y in tracks] + [(supply.center().y, supply.left + TRACK)]:
        b.hline("Metal2", strap_x, reach, y)
        b.via(2, strap_x, y)
    floor_rail = b.rect("Metal3", 0.0, floor[0], max(b.lane_x["VSS"] + 0.5, b.md_floor), floor[1])

    # MiM decoupling: the array's top plates reach the lines through its Metal4 lanes, which
    # cross them under the upper rows
    mims, vss_rail, vdd_rail, east = _decoupling(b, line_y)
    b.rect("Metal3", 0.0, vss_rail.bottom, STRAP_W, supply.center().y + 0.3)

    # VDD: stacks from the VDD bar to a Metal4 strap up to the rail
    vdd_x = [b.g(rows[1].activ.center().x + dx) for dx in (-0.6, 0.6)]
    strap = db.DBox(vdd_x[0] - 0.5, vdd.center().y - 0.25, vdd_x[1] + 0.5, vdd_rail.top)
    if not (b.metal("Metal4") & db.Region(strap.enlarged(0.6, 0.0).to_itype(layout.dbu))).is_empty():
        raise LayoutError("the VDD strap runs into a Metal4 lane of the MiM array")
    for x in vdd_x:
        b.stack(x, vdd.center().y, 1, 4)
        b.via(3, x, vdd_rail.center().y)
    b.rect("Metal4", strap.left, strap.bottom, strap.right, strap.top)

    # lines to the right edge, pins at their ends
    for net, (low, high) in line_y.items():
        b.rect("Metal3", b.lane_x[net] - TRACK / 2, low, east, high)
        route.pin(cell, tech, "Metal3", db.DBox(east - 1.0, low, east, high), net)
    # VSS's pin on the rail under the transistors, where its current flows; the MiM array's
    # rail carries none
    for net, box in (("VSS", floor_rail), ("VDD", vdd_rail)):
        route.pin(cell, tech, "Metal3", box, net)

    # the outline's lower-left corner at the origin
    frame = cell.dbbox()
    cell.transform(db.DTrans(-frame.left, -frame.bottom))
    return cell


def _decoupling(b, line_y):
    """The cap_cmim array over the upper left of the drawing, the lines joined to its top-plate
    lanes, and the rails below and above it. Returns the array, the VSS and VDD rails and the
    right edge."""
    tech, layout = b.tech, b.layout
    # the ring's dummy units (CX) are the primitive's own
    live = [mim for mim in b.mims if mim[0] != "CX"]
    members = {name: count for name, _net, _side, count in live}
    nets = {name: (net, "VSS") for name, net, _side, _count in live}
    side = {side for _name, _net, side, _count in live}
    if len(side) != 1:
        raise LayoutError(f"the MiM units differ in size: {sorted(side)}")
    side = side.pop()

    # a probe at the origin gives the array's frame and the height of its upper edge
    probe = layout.create_cell("bias_mim_probe")
    placed = primitives.cap_cmim_array(probe, tech, members, side, side, nets=nets, dummy_net="VSS",
                                       dummies=MIM_DUMMIES, rows=MIM_ROWS, columns=MIM_COLUMNS, label=False)
    frame = probe.dbbox()
    array_top = max(p.box.top for p in placed.positions) + tech.cmim.bottom_enclosure
    layout.delete_cell(probe.cell_index())
    top = max(high for _low, high in line_y.values())
    x, y = b.g(-frame.left), b.g(top + MIM_CLEAR - array_top)

    before = b.metal("Via3")
    mims = primitives.cap_cmim_array(b.cell, tech, members, side, side, nets=nets, dummy_net="VSS",
                                     dummies=MIM_DUMMIES, rows=MIM_ROWS, columns=MIM_COLUMNS, x=x, y=y, label=False)
    cuts = b.metal("Via3") - before
    lanes = b.metal("Metal4")
    cut = tech.rule("Vn_a")
    pitch = cut + tech.rule("Vn_b1")
    for net in ("VCAS", "VBIAS"):
        _metal, collector = mims.terminals[net]
        # only lanes over the line, which starts at the net's lane of the hand-wired column; the
        # array's collector joins the others
        start = b.lane_x[net] + TRACK / 2 + cut
        xs = sorted({round(c.bbox().center().x * layout.dbu, 4) for c in cuts.each()
                     if collector.contains(c.bbox().center().to_dtype(layout.dbu))})
        xs = [lane for lane in xs if lane >= start]
        if not xs:
            raise LayoutError(f"no Metal4 lane of {net} in the MiM array over its line")
        low, high = line_y[net]
        count = int((high - low - 2 * 0.1 - cut) / pitch) + 1
        for lane in xs:
            for index in range(count):
                cy = b.g((low + high) / 2 + (index - (count - 1) / 2) * pitch)
                spot = db.DBox(lane - cut / 2 - 0.05, cy - cut / 2 - 0.05, lane + cut / 2 + 0.05, cy + cut / 2 + 0.05)
                if (db.Region(spot.to_itype(layout.dbu)) - lanes).is_empty():
                    b.via(3, lane, cy)
                else:
                    raise LayoutError(f"the {net} line at {low:.2f} to {high:.2f} um misses the lane at x = {lane}")

    east = b.g(b.cell.dbbox().right)
    _metal, floor = mims.terminals["VSS"]
    vss_rail = b.rect("Metal3", 0.0, floor.top - RAIL_W, east, floor.top)
    ceiling = max(box.top for net, (_metal, box) in mims.terminals.items() if net != "VSS")
    vdd_rail = b.rect("Metal3", 0.0, ceiling + LINE_GAP, east, ceiling + LINE_GAP + RAIL_W)
    return mims, vss_rail, vdd_rail, east

"""Layout of the switch cells dac8_switch1 to dac8_switch8, on one 5.0 um outline.

From the bottom: the S bar (Metal2), an area kept free of Activ, poly, Metal1 and Metal2 for the
trim source, under the VSS, OUTN, OUTP and VDD rails (Metal3); eight slices; the latch. A slice is
one LSB of the cell with nets of its own: the pair, its two drivers and their two pre-drivers,
each inverter a PMOS over its NMOS on one poly gate, and a well with its ties. A cell of weight k
draws the lowest k slices whole and the others without the pair, their pre-drivers and drivers
dummies on a and ab, so that a and ab see the same load in every weight."""

import klayout.db as db

from cell_drawing import LINE_END, TRACK, CellDrawing, LayoutError, Mos
from sadl import devices, route
from sadl.sizing import switch as switch_sizing

WIDTH = 5.0
S_BAR = (0.3, 0.0, 4.7, 0.4)
FREE_AREA = (0.0, 0.6, WIDTH, 4.6)
RAILS = {"VSS": (0.6, 1.2), "OUTN": (1.44, 2.44), "OUTP": (2.68, 3.68), "VDD": (3.92, 4.52)}
SLICES = switch_sizing.HEAVIEST
SLICE_BASE = 4.9
SLICE_PITCH = 7.42

# columns of a slice: gate centres of the B pre-driver and driver, mirrored for the A side, and
# the left edge of a driver's drain stripe from its gate centre
PRE_B, DRIVE_B = 0.94, 1.99
DRIVER_DRAIN = 0.175
PAIR_LEFT = 1.84
# swn runs down Metal2 at this x from the driver's drain to the pair's gate, swp mirrored
LINE_B = 1.38
# spines: a, ab, OUTN and OUTP on Metal4, S on Metal5 with the supply spines, so that S lies a
# layer away from the outputs
SPINES = {"ab": 0.785, "OUTN": 1.99, "S": 2.5, "OUTP": 3.01, "a": 4.215}
SPINE_METAL = {"ab": 4, "OUTN": 4, "S": 5, "OUTP": 4, "a": 4}
SUPPLY = {"VSS": 0.26, "VDD": 4.74}
PAIR_STACK_Y = {"OUTN": 0.35, "S": 1.0, "OUTP": 1.65}
# the slice's ntap1: its nBuLay (0.24 round the Activ) 1.0 from the NMOS Activ below and above,
# its Activ 0.18 from the pre-driver's pSD
NTAP = (0.4, 5.2)

# slice heights, from the pair's Activ bottom
PAIR_TOP = 2.0
PAD = 0.3
M1_SPACE = 0.18
SLICE_VSS = (2.70, 3.06)
N_TOP = 3.74
GAP = 0.66
P_BOTTOM = N_TOP + GAP
SLICE_VDD = (6.58, 6.98)
WELL_TOP = 7.0  # under 3.0 um of well, so that the kit derives no nBuLay in it

# latch: two tiers sharing one well and one VDD rail
LATCH_GAP = 1.34
LATCH_GAP_B = 0.66
TIER_A = (0.715, 1.735, 2.35, 4.285)  # MKH/MKF, MTB, keeper origin, MTA
TIER_B = (0.715, 1.33, 4.285)  # MCK, data strip origin, MD2
LATCH_VDD_STACK = 2.9
LATCH_NTAP_X = 2.2
CLOCK_STACK = 2.5
CLKB_LINE = 0.3

M2_PAD = 0.38
TALL_PAD = (0.29, 0.5)


class Switch(CellDrawing):
    def __init__(self, layout, tech, weight, table):
        super().__init__(layout.create_cell(switch_sizing.cell_name(weight)), tech)
        self.layout, self.weight = layout, weight
        self.table = table
        self.cache = {}

    def stack(self, x, y, low, high, tall=False, up=False):
        """Vias from Metal low to Metal high at (x, y), with a pad on every metal between and on
        both ends: Metal1 pads 0.3 square, upper ones of the least area, square, tall, or tall
        and reaching up from the least enclosure under the via."""
        for metal in range(low, high + 1):
            if metal == 1:
                self.box("Metal1", x, y, PAD, PAD)
            elif up:
                bottom = y - self.tech.rule("Vn_a") / 2 - self.tech.rule("Vn_c1")
                self.rect(f"Metal{metal}", x - TALL_PAD[0] / 2, bottom, x + TALL_PAD[0] / 2, bottom + TALL_PAD[1])
            else:
                self.box(f"Metal{metal}", x, y, *(TALL_PAD if tall else (M2_PAD, M2_PAD)))
        for number in range(low, high):
            self.via(number, x, y)

    def mos(self, kind, w, ng, gate_x, top=None, bottom=None):
        """A PCell with its first gate centred on gate_x and its Activ's top or bottom edge on the
        given height."""
        key = (kind, w, ng)
        if key not in self.cache:
            probe = self.layout.create_cell("switch_probe")
            placed = devices.place(probe, self.tech, kind, 0.0, 0.0, w=round(w * ng, 3), l=self.length, ng=ng)
            activ = placed.instance.cell.dbbox_per_layer(self.layout.find_layer(*self.tech.layer("Activ")))
            stripes = sorted(placed.terminals["S"] + placed.terminals["D"], key=lambda b: b.left)
            self.cache[key] = (activ, stripes, placed.terminals["G"])
            self.layout.delete_cell(probe.cell_index())
        activ, stripes, gates = self.cache[key]
        x = self.g(gate_x - gates[0].center().x)
        y = self.g(top - activ.top if top is not None else bottom - activ.bottom)
        devices.place(self.cell, self.tech, kind, x, y, w=round(w * ng, 3), l=self.length, ng=ng)
        return Mos(activ.moved(x, y), [b.moved(x, y) for b in stripes], [b.moved(x, y) for b in gates])

    def tie(self, kind, left, bottom):
        tie = devices.place(self.cell, self.tech, kind, self.g(left), self.g(bottom))
        return tie.box("B")

    def head(self, gate, left, bottom):
        """Poly head with its contact and Metal1 pad, PAD square from (left, bottom), joined to
        the gate by poly."""
        right, top = left + PAD, bottom + PAD
        self.rect("GatPoly", left, bottom, right, top)
        if bottom >= gate.top:
            self.rect("GatPoly", gate.left, gate.top, gate.right, bottom + PAD / 2)
        elif top <= gate.bottom:
            self.rect("GatPoly", gate.left, bottom + PAD / 2, gate.right, gate.bottom)
        cut = self.tech.rule("Cnt_a")
        self.box("Cont", left + PAD / 2, bottom + PAD / 2, cut, cut)
        return self.rect("Metal1", left, bottom, right, top)

    def bar(self, lower, upper):
        """Metal1 over two stripes, one above the other, and the gap between them."""
        return self.rect("Metal1", min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)

    def to_rail(self, stripe, y):
        """A stripe's Metal1 carried on to a rail's far edge at y, below or above it."""
        return self.rect("Metal1", stripe.left, min(y, stripe.bottom), stripe.right, max(y, stripe.top))

    def supply(self, x, y, low=1):
        """A stack from Metal low up to a supply spine on Metal5, whose width the Metal4 pad
        keeps: no Metal5 pad, so the spine stays 0.22 um from the neighbour cell's."""
        self.stack(x, y, low, 4)
        self.via(4, x, y)

    def bridge(self, lower, upper):
        """Poly from an NMOS gate's top to the PMOS gate above it."""
        if abs(lower.center().x - upper.center().x) > 1e-6:
            raise LayoutError("a bridged gate pair is not aligned")
        self.rect("GatPoly", lower.left, lower.top, lower.right, upper.bottom)

    @property
    def length(self):
        return self.table["MCKP"].l


# ---------------------------------------------------------------------------------------------
# one slice

def _slice(sw, base, live):
    """One LSB at height base: pair, drivers and pre-drivers when live, else the pre-drivers and
    drivers alone, as dummies."""
    t = sw.table
    y = lambda value: base + value  # noqa: E731
    pre_a, drive_a = WIDTH - PRE_B, WIDTH - DRIVE_B
    line_a = WIDTH - LINE_B
    gap_pad = y(N_TOP + M1_SPACE)

    # pre-drivers, NMOS under PMOS on one gate; sources outward to the rails, drains through the
    # gap, the gate's head on the source side; a and ab up to their spines
    pre = {}
    for side, x, mirror, net in (("B", PRE_B, False, "ab"), ("A", pre_a, True, "a")):
        n = sw.mos("nmos", t["MPAN_1"].w, 1, x, top=y(N_TOP))
        p = sw.mos("pmos", t["MPAP_1"].w, 1, x, bottom=y(P_BOTTOM))
        sw.bridge(n.gates[0], p.gates[0])
        source, drain = (1, 0) if mirror else (0, 1)
        sw.to_rail(n.stripes[source], y(SLICE_VSS[0]))
        sw.to_rail(p.stripes[source], y(SLICE_VDD[1]))
        bar = sw.bar(n.stripes[drain], p.stripes[drain])
        sw.head(n.gates[0], bar.left - M1_SPACE - PAD if side == "B" else bar.right + M1_SPACE, gap_pad)
        sw.stack(SPINES[net], gap_pad + PAD / 2, 1, SPINE_METAL[net], tall=True)
        # the output's Metal1 on to the driver's gate head, whose left edge this is
        head_left = (DRIVE_B + DRIVER_DRAIN - M1_SPACE - PAD if side == "B"
                     else drive_a - DRIVER_DRAIN + M1_SPACE)
        if side == "B":
            sw.rect("Metal1", bar.left, gap_pad, head_left + PAD, gap_pad + PAD)
        else:
            sw.rect("Metal1", head_left, gap_pad, bar.right, gap_pad + PAD)
        pre[side] = head_left

    # rails of the slice, with their stacks to the supply spines
    sw.rect("Metal1", 0.0, y(SLICE_VSS[0]), WIDTH, y(SLICE_VSS[1]))
    sw.rect("Metal1", 0.0, y(SLICE_VDD[0]), WIDTH, y(SLICE_VDD[1]))
    sw.supply(SUPPLY["VSS"], y(sum(SLICE_VSS) / 2))
    sw.supply(SUPPLY["VDD"], y(sum(SLICE_VDD) / 2))

    # ties: ptap in the pair row, ntap over the B pre-driver's PMOS
    ptap = sw.tie("ptap1", 0.15, y(0.3))
    sw.rect("Metal1", ptap.left, ptap.bottom, ptap.right, y(SLICE_VSS[0]))
    ntap = sw.tie("ntap1", NTAP[0], y(NTAP[1]))
    sw.rect("Metal1", ntap.left, ntap.bottom, ntap.right, y(SLICE_VDD[1]))
    sw.rect("NWell", 0.0, y(P_BOTTOM - sw.tech.rule("NW_c")), WIDTH, y(WELL_TOP))

    # drivers, with their gate heads where the pre-drivers' outputs end
    drive = {}
    for side, x, mirror in (("B", DRIVE_B, False), ("A", drive_a, True)):
        n = sw.mos("nmos", t["MOAN_1"].w, 1, x, top=y(N_TOP))
        p = sw.mos("pmos", t["MOAP_1"].w, 1, x, bottom=y(P_BOTTOM))
        sw.bridge(n.gates[0], p.gates[0])
        source, drain = (1, 0) if mirror else (0, 1)
        inner = p.stripes[drain].right if mirror else p.stripes[drain].left
        if abs(inner - (x - DRIVER_DRAIN if mirror else x + DRIVER_DRAIN)) > 1e-6:
            raise LayoutError("the driver's drain is not where the pre-driver's output ends")
        drive[side] = (n, drain)
        sw.to_rail(n.stripes[source], y(SLICE_VSS[0]))
        sw.to_rail(p.stripes[source], y(SLICE_VDD[1]))
        sw.bar(n.stripes[drain], p.stripes[drain])
        sw.head(n.gates[0], pre[side], gap_pad)
    if not live:
        return

    # the pair, its gate heads on top; swn and swp down Metal2 from the drivers' drains
    pair = sw.mos("nmos", t["M1_1"].w, 2, PAIR_LEFT + 0.405, bottom=y(0.0))
    head_y = y(PAIR_TOP + M1_SPACE)
    for gate, side in zip(pair.gates, ("B", "A")):
        left = gate.center().x - PAD / 2
        sw.head(gate, left, head_y)
        line = LINE_B if side == "B" else line_a
        sw.rect("Metal1", min(left, line - PAD / 2), head_y, max(left + PAD, line + PAD / 2), head_y + PAD)
        sw.via(1, line, head_y + PAD / 2)
        n, drain = drive[side]
        x, level = n.stripes[drain].center().x, n.stripes[drain].center().y
        sw.box("Metal1", x, level, PAD, PAD)
        sw.via(1, x, level)
        sw.hline("Metal2", x, line, level)
        sw.vline("Metal2", line, head_y + PAD / 2, level)
    for stripe, net in zip(pair.stripes, ("OUTN", "S", "OUTP")):
        if abs(stripe.center().x - SPINES[net]) > 1e-6:
            raise LayoutError(f"the pair's {net} stripe is off its spine")
        sw.stack(SPINES[net], y(PAIR_STACK_Y[net]), 1, SPINE_METAL[net])


# ---------------------------------------------------------------------------------------------
# latch

def _latch(sw, base):
    """The latch in two tiers above the slices. Tier A (bottom): the keeper's header and
    footer, the two transmission gates and the cross-coupled pair, on one gap. Tier B (top,
    mirrored onto tier A's well): the clock inverter, the two data inverters from D and the
    third from dn. Returns the top of the latch, the heights of its VSS and VDD stacks for the
    supply spines, and the height where a and ab join their spines."""
    t = sw.table
    rule = sw.tech.rule
    # tier A heights
    vss_a = (base, base + 0.4)
    n_top = vss_a[1] + 1.25  # the TG heads and the clkb line under the NMOS row
    gap_low = n_top + M1_SPACE
    gap_high = gap_low + LATCH_GAP - 2 * M1_SPACE - PAD
    p_bottom = n_top + LATCH_GAP
    mkh_x, mtb_x, keeper_left, mta_x = TIER_A

    # MKH over MKF: sources outward, drains kh and kf
    mkf = sw.mos("nmos", t["MKF"].w, 1, mkh_x, top=n_top)
    mkh = sw.mos("pmos", t["MKH"].w, 1, mkh_x, bottom=p_bottom)
    # transmission gates: stripes through the gap
    mtbn = sw.mos("nmos", t["MTBN"].w, 1, mtb_x, top=n_top)
    mtbp = sw.mos("pmos", t["MTBP"].w, 1, mtb_x, bottom=p_bottom)
    mtan = sw.mos("nmos", t["MTAN"].w, 1, mta_x, top=n_top)
    mtap = sw.mos("pmos", t["MTAP"].w, 1, mta_x, bottom=p_bottom)
    # keeper: ab | gate a | kh, kf | gate ab | a
    kn = sw.mos("nmos", t["MKAN"].w, 2, keeper_left + 0.405, top=n_top)
    kp = sw.mos("pmos", t["MKAP"].w, 2, keeper_left + 0.405, bottom=p_bottom)
    for gate_n, gate_p in zip(kn.gates, kp.gates):
        sw.bridge(gate_n, gate_p)

    p_top = p_bottom + t["MTAP"].w
    # the shared VDD rail holds the latch's ntap1, whose nBuLay lies inside the one that the kit
    # derives from this well (1.0 inside it)
    vdd = (p_top + 0.76, p_top + 1.16)

    # sources of MKH and MKF to the rails
    sw.to_rail(mkf.stripes[0], vss_a[0])
    sw.to_rail(mkh.stripes[0], vdd[1])

    # stripes through the gap: TG terminals and the keeper's outer stripes
    for n, p in ((mtbn, mtbp), (mtan, mtap)):
        for index in (0, 1):
            sw.bar(n.stripes[index], p.stripes[index])
    for index in (0, 2):
        sw.bar(kn.stripes[index], kp.stripes[index])

    # junctions in the gap, low level: ab (MTB to keeper), a (keeper to MTA), stacked to Metal4
    junction_y = gap_low + PAD / 2
    ab_left, ab_right = mtbn.stripes[1].left, kn.stripes[0].right
    a_left, a_right = kn.stripes[2].left, mtan.stripes[0].right
    sw.rect("Metal1", ab_left, gap_low, ab_right, gap_low + PAD)
    sw.rect("Metal1", a_left, gap_low, a_right, gap_low + PAD)
    ab_x = sw.g((ab_left + ab_right) / 2)
    a_x = sw.g((a_left + a_right) / 2)
    sw.stack(ab_x, junction_y, 1, SPINE_METAL["ab"], up=True)
    sw.stack(a_x, junction_y, 1, SPINE_METAL["a"], up=True)
    reach = junction_y - sw.tech.rule("Vn_a") / 2 - sw.tech.rule("Vn_c1") + TALL_PAD[1] / 2
    for net, x in (("ab", ab_x), ("a", a_x)):
        sw.hline(f"Metal{SPINE_METAL[net]}", SPINES[net], x, reach, width=TALL_PAD[1], end=TALL_PAD[0] / 2)

    # keeper gates: a at the NMOS bottom, ab at the PMOS top, each joined to its stripe
    kn_bottom = kn.activ.bottom
    head = sw.head(kn.gates[0], kn.gates[0].center().x - PAD / 2, kn_bottom - M1_SPACE - PAD)
    sw.rect("Metal1", head.left, head.bottom, kn.stripes[2].right, head.top)
    sw.rect("Metal1", kn.stripes[2].left, head.bottom, kn.stripes[2].right, kn.stripes[2].bottom)
    head = sw.head(kp.gates[1], kp.gates[1].center().x - PAD / 2, kp.activ.top + M1_SPACE)
    sw.rect("Metal1", kp.stripes[0].left, head.bottom, head.right, head.top)
    sw.rect("Metal1", kp.stripes[0].left, kp.stripes[0].top, kp.stripes[0].right, head.top)

    # kh and kf along Metal2 to the header and footer drains
    for keeper, power in ((kp, mkh), (kn, mkf)):
        level = keeper.stripes[1].center().y
        for stripe in (keeper.stripes[1], power.stripes[1]):
            sw.box("Metal1", stripe.center().x, level, PAD, PAD)
            sw.via(1, stripe.center().x, level)
        sw.hline("Metal2", power.stripes[1].center().x, keeper.stripes[1].center().x, level)

    # CLK: the TG PMOS heads on a Metal1 bar at the PMOS top, up to the CLK rail; the footer's
    # head at the low level of the gap, down a Metal3 line from the rail
    clock_bottom = p_top + M1_SPACE
    for gate in (mtbp.gates[0], mtap.gates[0]):
        sw.head(gate, gate.center().x - PAD / 2, clock_bottom)
    sw.rect("Metal1", mtbp.gates[0].center().x - PAD / 2, clock_bottom, mtap.gates[0].center().x + PAD / 2,
            clock_bottom + PAD)
    clock_y = clock_bottom + PAD / 2
    sw.stack(CLOCK_STACK, clock_y, 1, 3)
    clock_rail = sw.rect("Metal3", 0.0, clock_y - 0.2, WIDTH, clock_y + 0.2)
    route.pin(sw.cell, sw.tech, "Metal3", clock_rail, "CLK")
    footer_head = sw.head(mkf.gates[0], mkf.gates[0].center().x - PAD / 2, gap_low)
    # clkb: the TG NMOS heads under the NMOS row, joined on Metal2, and up to the header's head
    clkb_y = mtbn.activ.bottom - M1_SPACE - PAD / 2
    for gate in (mtbn.gates[0], mtan.gates[0]):
        sw.head(gate, gate.center().x - PAD / 2, clkb_y - PAD / 2)
        sw.via(1, gate.center().x, clkb_y)
    sw.hline("Metal2", CLKB_LINE, mtan.gates[0].center().x, clkb_y)
    header_head = sw.head(mkh.gates[0], mkh.gates[0].center().x - PAD / 2, gap_high)
    sw.via(1, header_head.center().x, header_head.center().y)
    sw.hline("Metal2", CLKB_LINE, header_head.center().x, header_head.center().y)

    # VSS rail of tier A
    sw.rect("Metal1", 0.0, vss_a[0], WIDTH, vss_a[1])
    sw.supply(SUPPLY["VSS"], sum(vss_a) / 2)
    # shared VDD rail, reached from the VDD spine by a Metal5 jog
    sw.rect("Metal1", 0.0, vdd[0], WIDTH, vdd[1])
    vdd_y = sum(vdd) / 2
    sw.supply(LATCH_VDD_STACK, vdd_y)  # square pads: the CLK rail lies 0.23 under them
    sw.hline("Metal5", LATCH_VDD_STACK, SUPPLY["VDD"], vdd_y, width=0.3)

    # tier B, mirrored: PMOS row on the VDD rail, gap, NMOS row, VSS rail
    pb_bottom = sum(vdd) / 2 + 0.87
    pb_top = pb_bottom + t["MCKP"].w
    nb_bottom = pb_top + LATCH_GAP_B
    mck_x, strip_left, md2_x = TIER_B
    mckp = sw.mos("pmos", t["MCKP"].w, 1, mck_x, top=pb_top)
    mckn = sw.mos("nmos", t["MCKN"].w, 1, mck_x, bottom=nb_bottom)
    dp = sw.mos("pmos", t["MD0P"].w, 2, strip_left + 0.405, top=pb_top)
    dn = sw.mos("nmos", t["MD0N"].w, 2, strip_left + 0.405, bottom=nb_bottom)
    md2p = sw.mos("pmos", t["MD2P"].w, 1, md2_x, top=pb_top)
    md2n = sw.mos("nmos", t["MD2N"].w, 1, md2_x, bottom=nb_bottom)
    nb_top = nb_bottom + t["MCKN"].w
    vss_b = (nb_top + M1_SPACE, nb_top + M1_SPACE + 0.4)
    for n, p in ((mckn, mckp), (md2n, md2p)):
        sw.bridge(p.gates[0], n.gates[0])
    for gate_p, gate_n in zip(dp.gates, dn.gates):
        sw.bridge(gate_p, gate_n)
    gap_b = pb_top + M1_SPACE

    def through(n, p, index):
        sw.bar(p.stripes[index], n.stripes[index])

    def outward(n, p, index):
        sw.to_rail(p.stripes[index], vdd[0])
        sw.to_rail(n.stripes[index], vss_b[1])

    # MCK: clkb | CLK | source
    through(mckn, mckp, 0)
    outward(mckn, mckp, 1)
    mck_head = sw.head(mckp.gates[0], mckp.stripes[0].right + M1_SPACE, gap_b)
    # data strip: db | D | source | D | dn
    through(dn, dp, 0)
    outward(dn, dp, 1)
    through(dn, dp, 2)
    sw.rect("GatPoly", dp.gates[0].left, gap_b, dp.gates[1].right, gap_b + PAD)
    d_head = sw.head(dp.gates[0], (dp.stripes[1].left + dp.stripes[1].right) / 2 - PAD / 2, gap_b)
    # MD2: source | dn | dd
    outward(md2n, md2p, 0)
    through(md2n, md2p, 1)
    md2_head = sw.head(md2p.gates[0], md2p.stripes[1].left - M1_SPACE - PAD, gap_b)
    sw.rect("Metal1", dp.stripes[2].left, gap_b, md2_head.right, gap_b + PAD)

    # clkb down its line at the left edge, from the middle of the clock inverter's PMOS
    x = mckp.stripes[0].center().x
    level = mckp.stripes[0].center().y
    sw.via(1, x, level)
    sw.box("Metal1", x, level, PAD, PAD)
    sw.hline("Metal2", CLKB_LINE, x, level)
    sw.vline("Metal2", CLKB_LINE, clkb_y, level)
    # CLK: one Metal3 line from the footer's head up to the clock inverter's head
    clock_x = sw.g(mck_head.center().x)
    sw.stack(clock_x, footer_head.center().y, 1, 3, up=True)
    sw.stack(clock_x, mck_head.center().y, 1, 3)
    sw.vline("Metal3", clock_x, footer_head.center().y, mck_head.center().y)
    # db and dd down Metal2 to the TG PMOS stripes' tops
    for source, target in ((dp.stripes[0], mtbp.stripes[0]), (md2p.stripes[1], mtap.stripes[1])):
        top_y = target.top - PAD / 2
        sw.box("Metal1", target.center().x, top_y, PAD, PAD)
        sw.via(1, target.center().x, top_y)
        low_y = source.bottom + PAD / 2
        sw.box("Metal1", source.center().x, low_y, PAD, PAD)
        sw.via(1, source.center().x, low_y)
        sw.vline("Metal2", target.center().x, top_y, low_y)
        if abs(source.center().x - target.center().x) > 1e-6:
            sw.hline("Metal2", target.center().x, source.center().x, low_y)
    # D: up Metal2 to the top edge
    d_x = sw.g(d_head.center().x)
    sw.via(1, d_x, d_head.center().y)
    top = vss_b[1] + 0.3
    d_pin = sw.rect("Metal2", d_x - TRACK / 2, d_head.center().y - LINE_END, d_x + TRACK / 2, top)
    route.pin(sw.cell, sw.tech, "Metal2", d_pin, "D")

    # ties: the well's on the VDD rail, tier B's NMOS in the free column of tier B
    sw.tie("ntap1", LATCH_NTAP_X, sum(vdd) / 2 - 0.39)
    tie_x = dp.activ.right + 0.24
    ptap = sw.tie("ptap1", tie_x, nb_bottom)
    sw.rect("Metal1", ptap.left, ptap.bottom, ptap.right, vss_b[1])

    sw.rect("Metal1", 0.0, vss_b[0], WIDTH, vss_b[1])
    sw.supply(SUPPLY["VSS"], sum(vss_b) / 2)
    sw.rect("NWell", 0.0, p_bottom - rule("NW_c"), WIDTH, pb_top + rule("NW_c"))
    return top, sum(vss_b) / 2, vdd_y, junction_y


# ---------------------------------------------------------------------------------------------

def draw(layout, tech, weight, table):
    sw = Switch(layout, tech, weight, table)
    for index in range(SLICES):
        _slice(sw, SLICE_BASE + index * SLICE_PITCH, index < weight)
    latch_base = SLICE_BASE + (SLICES - 1) * SLICE_PITCH + WELL_TOP + sw.tech.rule("NW_d")
    top, vss_y, vdd_y, junction_y = _latch(sw, latch_base)

    # spines: a and ab from the lowest slice to the latch; OUTN and OUTP from the bottom rails
    # through all eight slices in every weight, so that a and ab see the same wire beside them
    # in every weight; S to the highest live slice
    top_slice = SLICE_BASE + (SLICES - 1) * SLICE_PITCH
    top_live = SLICE_BASE + (weight - 1) * SLICE_PITCH
    for net in ("a", "ab"):
        sw.vline(f"Metal{SPINE_METAL[net]}", SPINES[net], SLICE_BASE + N_TOP + M1_SPACE + PAD / 2, junction_y)
    for net in ("OUTN", "OUTP"):
        low, high = RAILS[net]
        sw.via(3, SPINES[net], (low + high) / 2)
        sw.vline("Metal4", SPINES[net], (low + high) / 2, top_slice + PAIR_STACK_Y[net])
    bar_y = (S_BAR[1] + S_BAR[3]) / 2
    sw.stack(SPINES["S"], bar_y, 2, SPINE_METAL["S"])
    sw.vline(f"Metal{SPINE_METAL['S']}", SPINES["S"], bar_y, top_live + PAIR_STACK_Y["S"])

    # supply spines on Metal5, down to their rails
    for net, x in SUPPLY.items():
        low, high = RAILS[net]
        y = (low + high) / 2
        sw.supply(x, y, low=3)
        sw.vline("Metal5", x, y, vss_y if net == "VSS" else vdd_y, width=0.3)

    # rails and the S bar
    for net, (low, high) in RAILS.items():
        rail = sw.rect("Metal3", 0.0, low, WIDTH, high)
        route.pin(sw.cell, tech, "Metal3", rail, net)
    bar = sw.rect("Metal2", *S_BAR)
    route.pin(sw.cell, tech, "Metal2", bar, "S")
    return sw.cell

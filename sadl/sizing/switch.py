"""The switch cells of dac8: latch, driver and pair of a cell of 1, 2, 4 or 8 LSB, as one device
table for the schematics and the layout. The latch's transmission gates open while CLK is low,
with CLK on their PMOS and the in-cell clkb on their NMOS, so the rising latch node and, two
inversions later, the rising switch gate lead, and both halves are never off together."""

from dataclasses import dataclass

from sadl.sizing.thesis import snap_um

WEIGHTS = (1, 2, 4, 8)
HEAVIEST = max(WEIGHTS)
PORTS = [("D", "in"), ("CLK", "in"), ("S", "inout"), ("OUTP", "inout"), ("OUTN", "inout"),
         ("VDD", "inout"), ("VSS", "inout")]
FIXED = ["clock", "data", "gate", "keeper", "keeper_power"]
SCALED = ["predriver", "driver"]
KEYS = [f"{part}_{kind}_um" for part in FIXED + SCALED for kind in ("p", "n")] + ["l_um"]


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ng: int = 1
    m: int = 1


def well(index):
    """Body net of a PMOS: the latch's well, or slice index's (1 to 8)."""
    return "well" if index == 0 else f"well{index}"


def scaled(table, name):
    """Devices of one part of the slices by its 1 LSB name: MOAP is MOAP_1 to MOAP_k."""
    return [device for device in table if device.name.startswith(f"{name}_")
            and device.name[len(name) + 1:].isdigit()]


def net(name):
    """A slice's net by its part: pa_3 is pa, xpb_7 is xpb, a latch net is itself."""
    base, _, index = name.rpartition("_")
    return base if base and index.isdigit() else name


def cell_name(weight):
    if weight not in WEIGHTS:
        raise SwitchError(f"no switch cell of weight {weight}; the weights are {WEIGHTS}")
    return f"dac8_switch{weight}"


def read_table(table):
    """The [switch] table of targets.toml: widths of the fixed parts and the per-LSB widths of
    the scaled ones, in um, and one L for every logic device."""
    if not isinstance(table, dict):
        raise SwitchError("no [switch] table")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise SwitchError(f"[switch] lacks {', '.join(missing)}")
    values = {}
    for key in KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SwitchError(f"[switch] {key} = {value!r} is not a positive size")
        values[key] = float(value)

    return values


def devices(weight, table, pair_w, pair_l):
    """Devices of the switch cell of weight, as D, G, S, B nets and sizes in um. The cell is a
    latch and k slices of one LSB, each a pre-driver, a driver and the 1 LSB pair on nets of its
    own (pa_1, swp_1, ...) and its PMOS on a well of its own, so that a scaled part is k copies of
    its 1 LSB device with their own junctions and wire: fingers that shared a diffusion made the
    1 LSB cell 30 ps slower than the 8 LSB one, and lines that joined the slices' nets made the
    8 LSB cell slower. The slices that a lighter cell lacks keep their pre-drivers and drivers as
    dummies (MX...), on nets of their own (xpa_i, xswp_i, ...), so that a and ab see the load of
    the 8 LSB cell, with the same swing on the pre-drivers' drains."""
    cell_name(weight)
    size = read_table(table)
    length = size["l_um"]

    def width(key, scale=1):
        return snap_um(size[key] * scale, "nearest")

    def mos(name, kind, drain, gate, source, w, l=length, m=1, body=None):
        body = body or (well(0) if kind == "pmos" else "sub")
        return Device(name, kind, drain, gate, source, body, w, l, 1, m)

    found = []
    # in-cell clock inverter
    found += [mos("MCKP", "pmos", "clkb", "CLK", "VDD", width("clock_p_um")),
              mos("MCKN", "nmos", "clkb", "CLK", "VSS", width("clock_n_um"))]

    # data: dn and db from D, dd from dn, so that no gate's charge reaches D's own inverter
    for name, out, into in (("MD0", "dn", "D"), ("MD1", "db", "D"), ("MD2", "dd", "dn")):
        found += [mos(f"{name}P", "pmos", out, into, "VDD", width("data_p_um")),
                  mos(f"{name}N", "nmos", out, into, "VSS", width("data_n_um"))]

    # transmission gates, open while CLK is low: a follows D, ab its complement
    for name, data, node in (("MTA", "dd", "a"), ("MTB", "db", "ab")):
        found += [mos(f"{name}P", "pmos", data, "CLK", node, width("gate_p_um")),
                  mos(f"{name}N", "nmos", data, "clkb", node, width("gate_n_um"))]

    # keeper: cross-coupled pair powered while CLK is high
    found += [mos("MKAP", "pmos", "a", "ab", "kh", width("keeper_p_um")),
              mos("MKAN", "nmos", "a", "ab", "kf", width("keeper_n_um")),
              mos("MKBP", "pmos", "ab", "a", "kh", width("keeper_p_um")),
              mos("MKBN", "nmos", "ab", "a", "kf", width("keeper_n_um")),
              mos("MKH", "pmos", "kh", "clkb", "VDD", width("keeper_power_p_um")),
              mos("MKF", "nmos", "kf", "CLK", "VSS", width("keeper_power_n_um"))]

    # slices: pre-drivers, drivers and the pair, or the dummy pre-drivers and drivers, whose
    # names and nets take an X
    for index in range(1, HEAVIEST + 1):
        live = index <= weight
        x = "" if live else "x"
        for side, node in (("A", "a"), ("B", "ab")):
            pre, out = (f"MP{side}" if live else f"MX{side}"), f"{x}p{side.lower()}_{index}"
            found += [mos(f"{pre}P_{index}", "pmos", out, node, "VDD", width("predriver_p_um"), body=well(index)),
                      mos(f"{pre}N_{index}", "nmos", out, node, "VSS", width("predriver_n_um"))]
        for side, gate, out in (("A", "pa", "swp"), ("B", "pb", "swn")):
            driver, gate, out = f"M{x.upper()}O{side}", f"{x}{gate}_{index}", f"{x}{out}_{index}"
            found += [mos(f"{driver}P_{index}", "pmos", out, gate, "VDD", width("driver_p_um"), body=well(index)),
                      mos(f"{driver}N_{index}", "nmos", out, gate, "VSS", width("driver_n_um"))]
        if live:
            # the 1 LSB pair of sizing.json
            found += [mos(f"M1_{index}", "nmos", "OUTP", f"swp_{index}", "S", pair_w, pair_l),
                      mos(f"M2_{index}", "nmos", "OUTN", f"swn_{index}", "S", pair_w, pair_l)]
    return found


def sizes(table, pair_w, pair_l):
    """{cell: {device: {"w", "l", "m"}}} of every weight, as sizing.json carries them."""
    return {cell_name(weight): {device.name: {"w": device.w, "l": device.l, "m": device.m}
                                for device in devices(weight, table, pair_w, pair_l)}
            for weight in WEIGHTS}

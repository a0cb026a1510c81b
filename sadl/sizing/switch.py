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
    """Devices of one scaled part by its 1 LSB name: MOAP is MOAP1 to MOAPk, MOAN is MOAN."""
    return [device for device in table if device.name == name
            or (device.name.startswith(name) and device.name[len(name):].isdigit())]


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
    """Devices of the switch cell of weight, as D, G, S, B nets and sizes in um. A device that
    scales is m copies of its 1 LSB size, never wider fingers, so that its junctions and their
    capacitance scale with it: fingers that share a diffusion made the 1 LSB cell 30 ps slower
    than the 8 LSB one."""
    cell_name(weight)
    size = read_table(table)
    length = size["l_um"]

    def width(key, scale=1):
        return snap_um(size[key] * scale, "nearest")

    def mos(name, kind, drain, gate, source, w, l=length, m=1):
        return Device(name, kind, drain, gate, source, "well" if kind == "pmos" else "sub", w, l, 1, m)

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

    # Pre-drivers, and dummy gates for the share of an 8 LSB cell's pre-driver that this one
    # lacks. Each LSB is a slice of the layout with a well of its own, so a scaled PMOS is one
    # device a slice, on that slice's well; the NMOS share the substrate and stay m copies.
    def slices(name, kind, drain, gate, key, first, count):
        if kind == "nmos":
            return [mos(name, kind, drain, gate, "VSS", width(key), m=count)]
        source = "VDD"
        return [Device(f"{name}{index}", kind, drain, gate, source, well(index), width(key), length, 1, 1)
                for index in range(first, first + count)]

    for name, out, node in (("MPA", "pa", "a"), ("MPB", "pb", "ab")):
        found += slices(f"{name}P", "pmos", out, node, "predriver_p_um", 1, weight)
        found += slices(f"{name}N", "nmos", out, node, "predriver_n_um", 1, weight)
    if weight < HEAVIEST:
        for name, node in (("MXA", "a"), ("MXB", "ab")):
            found += slices(f"{name}P", "pmos", "VDD", node, "predriver_p_um", weight + 1, HEAVIEST - weight)
            found += [mos(f"{name}N", "nmos", "VSS", node, "VSS", width("predriver_n_um"), m=HEAVIEST - weight)]

    # drivers: swp follows D, swn its complement
    for name, out, node in (("MOA", "swp", "pa"), ("MOB", "swn", "pb")):
        found += slices(f"{name}P", "pmos", out, node, "driver_p_um", 1, weight)
        found += slices(f"{name}N", "nmos", out, node, "driver_n_um", 1, weight)

    # the pair, weight times the 1 LSB pair of sizing.json
    found += [mos("M1", "nmos", "OUTP", "swp", "S", pair_w, pair_l, m=weight),
              mos("M2", "nmos", "OUTN", "swn", "S", pair_w, pair_l, m=weight)]
    return found


def sizes(table, pair_w, pair_l):
    """{cell: {device: {"w", "l", "m"}}} of every weight, as sizing.json carries them."""
    return {cell_name(weight): {device.name: {"w": device.w, "l": device.l, "m": device.m}
                                for device in devices(weight, table, pair_w, pair_l)}
            for weight in WEIGHTS}

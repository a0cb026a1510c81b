"""dac8_bias: VBIAS from a replica of array units that sinks IREF, VCAS from a diode fed from VDD.

The replica's sources take VBIAS, its cascodes VCAS, so their sources sit at the array's V_X.
Its drains are the IREF pin, which a level-shift device joins to VBIAS: the replica's cascodes
then keep their drain a V_GS above VBIAS and stay saturated, which the usual low-voltage cascode
mirror (VBIAS at the replica's drain) does not do at ss_hot. A sink unit, whose drain is VBIAS,
draws the level shift's current. A copy unit, its cascode gate on the IREF net, feeds a PMOS
mirror whose output fingers carry one LSB each from VDD into a diode of as many fingers. The
diode's V_GS is VCAS, sized to sit in the middle of sizing.json's window at ss_hot.
"""

from dataclasses import dataclass

from sadl import patterns
from sadl.sizing.switch import Device

CELL = "dac8_bias"
PORTS = [("IREF", "inout"), ("VBIAS", "out"), ("VCAS", "out"), ("VDD", "inout"), ("VSS", "inout")]
KEYS = ["replica_units", "sink_units", "copy_units", "shift_w_um", "shift_l_um", "diode_w_um", "diode_l_um",
        "diode_fingers", "mim_um", "vcas_mims", "vbias_mims"]
# the MiM units on MIM_ROWS x MIM_COLUMNS positions; decoupling needs no matching, so no ring of
# dummy units around them
MIM_ROWS, MIM_COLUMNS, MIM_RING = 4, 3, 0
# The kit's LVS deck takes the PMOS well as a net of its own, which an ntap1 ties to VDD.
WELL = "well"
COUNTS = ["replica_units", "sink_units", "copy_units", "diode_fingers", "vcas_mims", "vbias_mims"]


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """Source and cascode sizes of dac8_unit, in um."""
    source_w: float
    source_l: float
    cascode_w: float
    cascode_l: float


def read_table(table):
    """The [bias] table of targets.toml: unit counts, device sizes in um, and the side of a square
    MiM unit with the count of units on each decoupled line."""
    if not isinstance(table, dict):
        raise BiasError("no [bias] table")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise BiasError(f"[bias] lacks {', '.join(missing)}")
    values = {}
    for key in KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BiasError(f"[bias] {key} = {value!r} is not positive")
        if key in COUNTS and value != int(value):
            raise BiasError(f"[bias] {key} = {value!r} is not a whole count")
        values[key] = int(value) if key in COUNTS else float(value)
    return values


def iref_a(table, unit_a):
    """IREF that the cell sinks: one unit current for each replica and sink unit."""
    size = read_table(table)
    return (size["replica_units"] + size["sink_units"]) * unit_a


def devices(table, unit, feed_w, feed_l):
    """Devices of dac8_bias as D, G, S, B nets and sizes in um. Every NMOS body is sub, every
    PMOS body the well."""
    size = read_table(table)

    def nmos(name, drain, gate, source, w, l, ng=1):
        return Device(name, "nmos", drain, gate, source, "sub", w, l, ng)

    def pmos(name, drain, gate, w, l, ng=1):
        return Device(name, "pmos", drain, gate, "VDD", WELL, w, l, ng)

    def stack(name, drain, cascode_gate):
        middle = f"x{name[1:].lower()}"
        return [nmos(f"{name}S", middle, "VBIAS", "VSS", unit.source_w, unit.source_l),
                nmos(f"{name}C", drain, cascode_gate, middle, unit.cascode_w, unit.cascode_l)]

    found = []
    for index in range(1, size["replica_units"] + 1):
        found += stack(f"MR{index}", "IREF", "VCAS")
    for index in range(1, size["sink_units"] + 1):
        found += stack(f"MK{index}", "VBIAS", "VCAS")
    for index in range(1, size["copy_units"] + 1):
        found += stack(f"MC{index}", "pg", "IREF")

    # level shift, VCAS mirror and diode
    found.append(nmos("ML", "IREF", "IREF", "VBIAS", size["shift_w_um"], size["shift_l_um"]))
    copies, fingers = size["copy_units"], size["diode_fingers"]
    found.append(pmos("MPD", "pg", "pg", feed_w * copies, feed_l, copies))
    found.append(pmos("MPF", "VCAS", "pg", feed_w * fingers, feed_l, fingers))
    found.append(nmos("MD", "VCAS", "VCAS", "VSS", size["diode_w_um"] * fingers, size["diode_l_um"], fingers))
    return found


def mims(table):
    """MiM decoupling to VSS as (name, top net, side in um, count), the ring's dummy units last as
    CX with both plates on VSS where there is a ring."""
    size = read_table(table)
    found = [("CC", "VCAS", size["mim_um"], size["vcas_mims"]), ("CB", "VBIAS", size["mim_um"], size["vbias_mims"])]
    if MIM_RING:
        grid = patterns.with_dummy_ring(patterns.centroid_grid({name: count for name, _, _, count in found},
                                                               MIM_ROWS, MIM_COLUMNS), MIM_RING)
        found.append(("CX", "VSS", size["mim_um"], sum(row.count(patterns.DUMMY) for row in grid)))
    return found


def sizes(table, unit, feed_w, feed_l):
    """{device: {"w", "l", "ng"}} and {mim: {"w", "l", "m"}} as sizing.json carries them."""
    found = {device.name: {"w": round(device.w, 6), "l": device.l, "ng": device.ng}
             for device in devices(table, unit, feed_w, feed_l)}
    found.update({name: {"w": side, "l": side, "m": count} for name, _, side, count in mims(table) if name != "CX"})
    return found

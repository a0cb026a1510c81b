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
from sadl.sizing import bias as bias_sizing  # noqa: E402
from sadl.sizing import switch as switch_sizing  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_layout  # noqa: E402
import switch_layout  # noqa: E402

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


# switch cells of 1, 2, 4 and 8 LSB, on one outline (switch_layout.py)
FREE_AREA = switch_layout.FREE_AREA


def switch_devices(weight):
    """The switch cell's devices by name, from [switch] of targets.toml and the 1 LSB pair."""
    table = tomllib.loads(TARGETS.read_text()).get("switch")
    pair = SIZES["dac8_switch"]["M1"]
    return {device.name: device for device in switch_sizing.devices(weight, table, pair["w"], pair["l"])}


def switch_cell(weight):
    def draw(layout, tech):
        return switch_layout.draw(layout, tech, weight, switch_devices(weight))
    return draw


def bias_table(path=SIZING):
    """The bias cell's devices by name and its MiM units, from [bias] of targets.toml, the unit
    and the PMOS feed."""
    table = tomllib.loads(TARGETS.read_text()).get("bias")
    try:
        feed = json.loads(Path(path).read_text())["feed"]
        feed_w, feed_l = float(feed["w_um"]), float(feed["l_um"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"PMOS feed not read from {path}: {error!r}") from None
    size = SIZES["dac8_unit"]
    tile = bias_sizing.Unit(size["M1"]["w"], size["M1"]["l"], size["M2"]["w"], size["M2"]["l"])
    found = {device.name: device for device in bias_sizing.devices(table, tile, feed_w, feed_l)}
    return found, bias_sizing.mims(table)


def bias(layout, tech):
    return bias_layout.draw(layout, tech, unit(layout, tech), *bias_table())


CELLS = {"dac8_unit": unit, "dac8_switch": switch, "dac8_array": array, "dac8_load": load, "dac8_bias": bias}
CELLS.update({switch_sizing.cell_name(weight): switch_cell(weight) for weight in switch_sizing.WEIGHTS})


def main(argv=None):
    return devices.generator_main(CELLS, "Writes the GDS of one dac8 cell.", argv)


if __name__ == "__main__":
    sys.exit(main())

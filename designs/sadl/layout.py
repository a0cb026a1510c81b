"""Layout generator for the demo cells of the SADL primitives."""

import importlib.util
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sadl import devices, patterns, primitives, route  # noqa: E402

# finger of every matched demo device, um
FINGER_W = 2.0
FINGER_L = 1.0

# rppd demo: two resistors of four segments in series, um
SEGMENT_W = 1.0
SEGMENT_L = 10.0
SEGMENTS = 4

# cmim demo: 1:2:4 in units of 5 um x 5 um, each member's bottom plate on a net of its own
CMIM_MEMBERS = {"A": 2, "B": 4, "C": 8}
CMIM_SIDE = 5.0


def _tie(cell, tech, placed, net, side):
    """ptap1 left or right of what was placed, joined to the Metal1 box of net at that end."""
    tie = devices.footprint(cell.layout(), tech, "ptap1")
    metal, bus = placed.terminals[net]
    if metal != "Metal1":
        raise ValueError(f"{net} is on {metal}, and the tie joins Metal1")
    clearance = max(tech.rule("pSD_d"), tech.rule("Act_b")) + 0.2
    if side == "left":
        x = math.floor((placed.bbox.left - clearance - tie.right) / tech.size_grid) * tech.size_grid
    else:
        x = math.ceil((placed.bbox.right + clearance - tie.left) / tech.size_grid) * tech.size_grid
    y = math.floor((bus.center().y - tie.height() / 2) / tech.size_grid) * tech.size_grid
    device = devices.place(cell, tech, "ptap1", x, y)
    route.join(cell, tech, "Metal1", device.box("B"), bus)
    return device


def mirror(layout, tech):
    """The row is over 20 um long, so a ptap1 at each end keeps all of it within LU.b's 20 um."""
    cell = layout.create_cell("sadl_mirror")
    placed = primitives.matched_mirror(cell, tech, ratio=(1, 4), w=FINGER_W, l=FINGER_L, pattern="centroid")
    for side in ("left", "right"):
        _tie(cell, tech, placed, "VSS", side)
    return cell, placed


def pair_interdigitated(layout, tech):
    cell = layout.create_cell("sadl_pair_id")
    placed = primitives.interdigitated_pair(cell, tech, units=2, w=FINGER_W, l=FINGER_L)
    tie = _tie_vss(cell, tech, placed)
    placed.terminals["VSS"] = ("Metal1", tie)
    return cell, placed


def _tie_vss(cell, tech, placed):
    """ptap1 left of a pair, labelled VSS, because the pair's source bus is its tail."""
    footprint = devices.footprint(cell.layout(), tech, "ptap1")
    clearance = max(tech.rule("pSD_d"), tech.rule("Act_b")) + 0.4
    x = math.floor((placed.bbox.left - clearance - footprint.right) / tech.size_grid) * tech.size_grid
    y = math.floor(placed.bbox.bottom / tech.size_grid) * tech.size_grid
    tie = devices.place(cell, tech, "ptap1", x, y).box("B")
    route.pin(cell, tech, "Metal1", tie, "VSS")
    return tie


def pair_centroid(layout, tech):
    cell = layout.create_cell("sadl_pair_cc")
    placed = primitives.common_centroid_pair(cell, tech, rows=2, columns=2, w=FINGER_W, l=FINGER_L)
    placed.terminals["VSS"] = ("Metal1", _tie_vss(cell, tech, placed))
    return cell, placed


def guard(layout, tech):
    cell = layout.create_cell("sadl_guard")
    placed = primitives.interdigitated_pair(cell, tech, units=2, w=FINGER_W, l=FINGER_L)
    ring = primitives.guard_ring(cell, tech, cell.dbbox(), net="VSS")
    placed.terminals.update(ring.terminals)
    placed.ring = ring.ring
    return cell, placed


def _dac8_layout():
    """designs/dac8/layout.py, which has this file's name and so is loaded by path."""
    spec = importlib.util.spec_from_file_location("dac8_layout", ROOT / "designs" / "dac8" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def array(layout, tech):
    unit = _dac8_layout().unit(layout, tech)
    cell = layout.create_cell("sadl_array")
    members = {"OA": 4, "OB": 4, "OC": 4, "OD": 4}
    grid = patterns.unit_array(members, 4, 4, ring=1)
    placed = primitives.unit_array(cell, tech, unit, grid)
    return cell, placed


def rppd(layout, tech):
    cell = layout.create_cell("sadl_rppd")
    placed = primitives.rppd_array(cell, tech, {"A": SEGMENTS, "B": SEGMENTS}, SEGMENT_W, SEGMENT_L, join="series",
                                   pattern="interdigitated", dummies=1, dummy_net="VSS")

    _tie_under(cell, tech, placed, "VSS")
    return cell, placed


def _tie_under(cell, tech, placed, net):
    """ptap1 under the middle of a Metal3 bus, stacked up to it."""
    _metal, bus = placed.terminals[net]
    tie = devices.footprint(cell.layout(), tech, "ptap1")
    x = math.floor((bus.center().x - tie.center().x) / tech.size_grid) * tech.size_grid
    y = math.floor((bus.center().y - tie.center().y) / tech.size_grid) * tech.size_grid
    centre = devices.place(cell, tech, "ptap1", x, y).box("B").center()
    route.via_stack(cell, tech, round(centre.x / tech.grid) * tech.grid, round(centre.y / tech.grid) * tech.grid,
                    top="Metal3")


def cmim(layout, tech):
    cell = layout.create_cell("sadl_cmim")
    placed = primitives.cap_cmim_array(cell, tech, CMIM_MEMBERS, CMIM_SIDE, CMIM_SIDE, dummy_net="VSS")
    _tie_under(cell, tech, placed, "VSS")
    return cell, placed


CELLS = {
    "sadl_mirror": mirror,
    "sadl_pair_id": pair_interdigitated,
    "sadl_pair_cc": pair_centroid,
    "sadl_guard": guard,
    "sadl_array": array,
    "sadl_rppd": rppd,
    "sadl_cmim": cmim,
}


def main(argv=None):
    drawers = {name: (lambda layout, tech, draw=draw: draw(layout, tech)[0]) for name, draw in CELLS.items()}
    return devices.generator_main(drawers, "Writes the GDS of one SADL demo cell.", argv)


if __name__ == "__main__":
    sys.exit(main())

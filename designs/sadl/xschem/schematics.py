"""Writes the xschem schematics of the SADL demo cells from the tables below.

Every device terminal gets a net label, so the drawings carry no wires. Run from the
project's root: python3 designs/sadl/xschem/schematics.py
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sadl import patterns  # noqa: E402
from sadl.xschem import array_schematic, cmim_schematic, rppd_schematic, rppd_value, schematic  # noqa: E402

# name: (ports as (net, direction), devices as (name, D, G, S, B, w, l, ng), ptap1 ties as (name, VSS net, body net))
CELLS = {
    "sadl_mirror": (
        [("REF", "in"), ("OUT", "inout"), ("VSS", "inout")],
        [("MREF", "REF", "REF", "VSS", "sub", "4u", "1u", 2),
         ("MOUT", "OUT", "REF", "VSS", "sub", "16u", "1u", 8),
         ("MDUM", "VSS", "VSS", "VSS", "sub", "8u", "1u", 4)],
        [("R1", "VSS", "sub"), ("R2", "VSS", "sub")],
    ),
    "sadl_pair_id": (
        [("GA", "in"), ("GB", "in"), ("DA", "inout"), ("DB", "inout"), ("S", "inout"), ("VSS", "inout")],
        [("MA", "DA", "GA", "S", "sub", "8u", "1u", 4),
         ("MB", "DB", "GB", "S", "sub", "8u", "1u", 4),
         ("MDUM", "S", "S", "S", "sub", "8u", "1u", 4)],
        [("R1", "VSS", "sub")],
    ),
    "sadl_pair_cc": (
        [("GA", "in"), ("GB", "in"), ("DA", "inout"), ("DB", "inout"), ("S", "inout"), ("VSS", "inout")],
        [("MA", "DA", "GA", "S", "sub", "8u", "1u", 4),
         ("MB", "DB", "GB", "S", "sub", "8u", "1u", 4),
         ("MDUM", "S", "S", "S", "sub", "16u", "1u", 8)],
        [("R1", "VSS", "sub")],
    ),
    # The drawn ring is a plain tap, which the kit's deck reads as a wire to the substrate.
    "sadl_guard": (
        [("GA", "in"), ("GB", "in"), ("DA", "inout"), ("DB", "inout"), ("S", "inout"), ("VSS", "inout")],
        [("MA", "DA", "GA", "S", "VSS", "8u", "1u", 4),
         ("MB", "DB", "GB", "S", "VSS", "8u", "1u", 4),
         ("MDUM", "S", "S", "S", "VSS", "8u", "1u", 4)],
        [],
    ),
}

# The demo array: dac8_unit on the grid that designs/sadl/layout.py draws, dummies tied to VSS.
# It is drawn flat, with one body net, because the kit's LVS deck gives each placed dac8_unit
# a substrate pin that the unit's own schematic does not have.
ARRAY_MEMBERS = {"OA": 4, "OB": 4, "OC": 4, "OD": 4}
ARRAY_GRID = patterns.unit_array(ARRAY_MEMBERS, 4, 4, ring=1)
SIZING = HERE.parents[1] / "dac8" / "sizing.json"

# The rppd demo: A and B of four segments in series, one dummy at each end with both heads on VSS
RPPD = "sadl_rppd"
RPPD_MEMBERS = {"A": 4, "B": 4}
RPPD_DUMMIES = 2
RPPD_SEGMENT = ("1e-6", "10e-6")


def rppd_table(members=RPPD_MEMBERS, dummies=RPPD_DUMMIES, segment=RPPD_SEGMENT):
    """Ports, segments as (name, P net, M net, w, l, m) and the ptap1 tie of the rppd demo."""
    ports = [(f"{name}{end}", "inout") for name in members for end in (1, 2)] + [("VSS", "inout")]
    segments = []
    for name, count in members.items():
        nets = [f"{name}1"] + [f"{name}_mid{index}" for index in range(1, count)] + [f"{name}2"]
        for index in range(count):
            segments.append((f"R{name}{index + 1}", nets[index + 1], nets[index], *segment, 1))
    segments += [(f"RDUM{index + 1}", "VSS", "VSS", *segment, 1) for index in range(dummies)]
    return ports, segments, [("R1", "VSS", "sub")]


# The cmim demo: A, B and C of 2, 4 and 8 units of 5 um x 5 um on the grid that
# designs/sadl/layout.py draws, top and bottom plates on the primitive's default nets (NAMET,
# NAMEB), each unit an instance of its own so that each draws its own mismatch, and the ring's
# dummies in one instance with both plates on VSS.
CMIM = "sadl_cmim"
CMIM_MEMBERS = {"A": 2, "B": 4, "C": 8}
CMIM_UNIT = ("5e-6", "5e-6")


def cmim_nets(members=CMIM_MEMBERS):
    return {name: (f"{name}T", f"{name}B") for name in members}


def cmim_table(members=CMIM_MEMBERS, unit=CMIM_UNIT):
    """Ports, capacitors as (name, top net, bottom net, w, l, m) and the ptap1 tie of the cmim demo."""
    nets = cmim_nets(members)
    ports = [(net, "inout") for name in members for net in nets[name]] + [("VSS", "inout")]
    capacitors = [(f"C{name}{index + 1}", *nets[name], *unit, 1)
                  for name, count in members.items() for index in range(count)]
    grid = patterns.with_dummy_ring(patterns.centroid_grid(members))
    dummies = sum(row.count(patterns.DUMMY) for row in grid)
    capacitors.append(("CDUM", "VSS", "VSS", *unit, dummies))
    return ports, capacitors, [("R1", "VSS", "sub")]


def main():
    for cell, (ports, mos, ties) in CELLS.items():
        (HERE / f"{cell}.sch").write_text(schematic(ports, mos, ties))
    (HERE / "sadl_array.sch").write_text(array_schematic(ARRAY_GRID, ARRAY_MEMBERS, SIZING))
    (HERE / f"{RPPD}.sch").write_text(rppd_schematic(*rppd_table()))
    (HERE / f"{CMIM}.sch").write_text(cmim_schematic(*cmim_table()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes the xschem schematics of the SADL demo cells from the tables below.

Every device terminal gets a net label, so the drawings carry no wires. Run from the
project's root: python3 designs/sadl/xschem/schematics.py
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sadl import patterns  # noqa: E402

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PTAP = "sg13g2_pr/ptap1.sym"

# name: (ports as (net, direction), devices as (name, D, G, S, B, w, l, ng), ptap1 ties as (name, VSS net, body net))
CELLS = {
    "sadl_mirror": (
        [("REF", "in"), ("OUT", "inout"), ("VSS", "inout")],
        [("MREF", "REF", "REF", "VSS", "sub", "4u", "1u", 2),
         ("MOUT", "OUT", "REF", "VSS", "sub", "16u", "1u", 8),
         ("MDUM", "VSS", "VSS", "VSS", "sub", "8u", "1u", 4)],
        [("R1", "VSS", "sub")],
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

PIN = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


def _label(x, y, net, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def schematic(ports, mos, ties):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0
    for index, (net, direction) in enumerate(ports):
        lines.append(f"C {{{PIN[direction]}}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    for index, (name, drain, gate, source, body, w, l, ng) in enumerate(mos):
        x, y = 300 + index % 12 * 200, index // 12 * 200
        lines.append(f"C {{{NMOS}}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
                     f"model=sg13_lv_nmos\nspiceprefix=X\n}}")
        for dx, dy, net in ((20, -30, drain), (-20, 0, gate), (20, 30, source), (20, 0, body)):
            labels += 1
            lines.append(_label(x + dx, y + dy, net, labels))
    below = (len(mos) + 11) // 12 * 200
    for index, (name, vss, body) in enumerate(ties):
        x, y = 300 + index % 12 * 200, below + index // 12 * 200
        lines.append(f"C {{{PTAP}}} {x} {y} 0 0 {{name={name}\nmodel=ptap1\nspiceprefix=X\n"
                     f"w=0.78e-6\nl=0.78e-6\n}}")
        for dy, net in ((-30, vss), (30, body)):
            labels += 1
            lines.append(_label(x, y + dy, net, labels))
    return "\n".join(lines) + "\n"


# The demo array: dac8_unit on the grid that designs/sadl/layout.py draws, dummies tied to VSS.
# It is drawn flat, with one body net, because the kit's LVS deck gives each placed dac8_unit
# a substrate pin that the unit's own schematic does not have.
ARRAY_MEMBERS = {"OA": 4, "OB": 4, "OC": 4, "OD": 4}
ARRAY_GRID = patterns.unit_array(ARRAY_MEMBERS, 4, 4, ring=1)
SIZING = HERE.parents[1] / "dac8" / "sizing.json"


def _unit_devices(sizing_path):
    sizes = json.loads(Path(sizing_path).read_text())["cells"]["dac8_unit"]
    return {name: (f"{sizes[name]['w']:g}u", f"{sizes[name]['l']:g}u") for name in ("M1", "M2")}


def array_schematic(grid, members, sizing_path=SIZING):
    size = _unit_devices(sizing_path)
    ports = [(name, "inout") for name in members] + [("VBIAS", "in"), ("VCAS", "in"), ("VSS", "inout")]
    mos, ties = [], []
    for row_index, row in enumerate(grid):
        for column, member in enumerate(row):
            tag = f"{row_index}_{column}"
            mid = f"mid_{tag}"
            if member == patterns.DUMMY:
                drain, vbias, vcas = "VSS", "VSS", "VSS"
            else:
                drain, vbias, vcas = member, "VBIAS", "VCAS"
            mos.append((f"M2_{tag}", drain, vcas, mid, "sub", *size["M2"], 1))
            mos.append((f"M1_{tag}", mid, vbias, "VSS", "sub", *size["M1"], 1))
            ties.append((f"R_{tag}", "VSS", "sub"))
    return schematic(ports, mos, ties)


def main():
    for cell, (ports, mos, ties) in CELLS.items():
        (HERE / f"{cell}.sch").write_text(schematic(ports, mos, ties))
    (HERE / "sadl_array.sch").write_text(array_schematic(ARRAY_GRID, ARRAY_MEMBERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())

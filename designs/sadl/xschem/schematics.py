"""Writes the xschem schematics of the SADL demo cells from the tables below.

Every device terminal gets a net label, so the drawings carry no wires. Run from the
project's root: python3 designs/sadl/xschem/schematics.py
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sadl import patterns  # noqa: E402
from sadl.xschem import PIN, PTAP, array_schematic, schematic  # noqa: E402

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
RPPD_SYMBOL = "sg13g2_pr/rppd.sym"


def rppd_table(members=RPPD_MEMBERS, dummies=RPPD_DUMMIES, segment=RPPD_SEGMENT):
    """Ports, segments as (name, P net, M net, w, l) and the ptap1 tie of the rppd demo."""
    ports = [(f"{name}{end}", "inout") for name in members for end in (1, 2)] + [("VSS", "inout")]
    segments = []
    for name, count in members.items():
        nets = [f"{name}1"] + [f"{name}_mid{index}" for index in range(1, count)] + [f"{name}2"]
        for index in range(count):
            segments.append((f"R{name}{index + 1}", nets[index + 1], nets[index], *segment))
    segments += [(f"RDUM{index + 1}", "VSS", "VSS", *segment) for index in range(dummies)]
    return ports, segments, [("R1", "VSS", "sub")]


def rppd_value(w, l):
    """The rppd symbol's value in ohm for b = 0. Each instance carries it because xschem's LVS
    mode copies the symbol's expr_eng() text into the netlist unevaluated."""
    w, l = float(w), float(l)
    return 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)


def _label(x, y, net, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def rppd_schematic(ports, segments, ties, body="sub"):
    """Schematic text of rppd segments (name, P net, M net, w, l) and ptap1 ties (name, VSS net,
    body net), with a net label on every terminal."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (net, direction) in enumerate(ports):
        lines.append(f"C {{{PIN[direction]}}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    labels = 0
    for index, (name, plus, minus, w, l) in enumerate(segments):
        x, y = 300 + index % 12 * 120, index // 12 * 200
        lines.append(f"C {{{RPPD_SYMBOL}}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody={body}\n"
                     f"spiceprefix=X\nb=0\nm=1\nvalue={rppd_value(w, l):.1f}\n}}")
        for dy, net in ((-30, plus), (30, minus)):
            labels += 1
            lines.append(_label(x, y + dy, net, labels))
    below = (len(segments) + 11) // 12 * 200
    for index, (name, vss, tie_body) in enumerate(ties):
        x = 300 + index * 120
        lines.append(f"C {{{PTAP}}} {x} {below} 0 0 {{name={name}\nmodel=ptap1\nspiceprefix=X\n"
                     f"w=0.78e-6\nl=0.78e-6\n}}")
        for dy, net in ((-30, vss), (30, tie_body)):
            labels += 1
            lines.append(_label(x, below + dy, net, labels))
    return "\n".join(lines) + "\n"


def main():
    for cell, (ports, mos, ties) in CELLS.items():
        (HERE / f"{cell}.sch").write_text(schematic(ports, mos, ties))
    (HERE / "sadl_array.sch").write_text(array_schematic(ARRAY_GRID, ARRAY_MEMBERS, SIZING))
    (HERE / f"{RPPD}.sch").write_text(rppd_schematic(*rppd_table()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

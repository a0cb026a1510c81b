"""Runs the source array bench at one corner: every cell output held at the full-scale S level
of designs/dac8/sizing.json, the unit bias of that corner, and the 34 cell currents read at one
operating point. Prints the array's INL and DNL from the cell sums, its full-scale current, the
spread of the unary cells, one unary cell's error for the Monte Carlo sigma and, on an extracted
netlist, the rise of the unit sources above VSS and the wiring of the output nets."""

import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl import array_bench  # noqa: E402
from sadl.netlist import NetlistError, logical_lines  # noqa: E402
from sadl.sizing import inl  # noqa: E402
from sadl.spice import SpiceError, bench_parser, bench_setup, print_figures  # noqa: E402

CELL = "dac8_array"
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
UNARY = [f"U{index}" for index in range(inl.UNARY_CELLS)]
BINARY = ["B2", "B1", "B0"]
HELD = UNARY + BINARY + ["SPARE"]
FIGURES = ["inl_lsb", "dnl_lsb", "full_scale_ma", "unary_spread_pct", "u15_error_pct", "vss_rise_mv",
           "wire_r_max_ohm", "wire_c_max_ff"]


def linearity(currents):
    """INL and DNL in LSB, the full scale in mA and the unary spread in percent from cell
    currents in uA."""
    unary = np.array([[currents[name] for name in UNARY]])
    binary = np.array([[currents[name] for name in BINARY]])
    result = inl.linearity(inl.units_from_cells(unary, binary))
    mean = unary.mean()
    return {
        "inl_lsb": float(result.inl_max[0]),
        "dnl_lsb": float(result.dnl_max[0]),
        "full_scale_ma": (unary.sum() + binary.sum()) / 1000,
        "unary_spread_pct": float((unary.max() - unary.min()) / mean * 100),
        "u15_error_pct": (currents["U15"] / mean - 1) * 100,
    }


def wiring(netlist, nets):
    """Largest resistance from a net's port to any other node of the net, and largest total
    capacitance of a net, over the given nets of an extracted netlist (0 on a schematic)."""
    resistors, capacitors = [], []
    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr":
            resistors.append((words[1], words[2], float(words[3])))
        elif len(words) >= 4 and words[0][0] in "Cc":
            capacitors.append((words[1], words[2], words[3]))
    largest_r, largest_c = 0.0, 0.0
    for net in nets:
        inside = lambda node: node == net or node.startswith(f"{net}__")  # noqa: E731
        nodes = sorted({node for a, b, _ in resistors for node in (a, b) if inside(node)} | {net})
        index = {node: position for position, node in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        for a, b, value in resistors:
            if inside(a) and inside(b):
                if value <= 0:
                    raise SpiceError(f"resistor of {value} ohm on {net}")
                i, j = index[a], index[b]
                conductance[i, i] += 1 / value
                conductance[j, j] += 1 / value
                conductance[i, j] -= 1 / value
                conductance[j, i] -= 1 / value
        if len(nodes) > 1:
            # port grounded: the rest of the matrix inverted gives each node's resistance to it
            others = [index[node] for node in nodes if node != net]
            reduced = conductance[np.ix_(others, others)]
            largest_r = max(largest_r, float(np.max(np.diag(np.linalg.inv(reduced)))))
        total = sum(_farads(value) for a, b, value in capacitors if inside(a) or inside(b))
        largest_c = max(largest_c, total * 1e15)
    return largest_r, largest_c


def _farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnu]?)[fF]?", text)
    if not match:
        raise SpiceError(f"capacitor value not read: {text!r}")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]


def main(argv=None):
    parser = bench_parser("dac8_array bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        setup = bench_setup(LIMITS, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        currents, rise = array_bench.read_held(setup, sizing, CELL, HELD)
        result = linearity(currents)
        result["vss_rise_mv"] = rise
        result["wire_r_max_ohm"], result["wire_c_max_ff"] = wiring(setup.netlists[0], HELD)
    except (OSError, KeyError, ValueError, NetlistError, SpiceError, np.linalg.LinAlgError) as error:
        print(f"array.py: {error!r}", file=sys.stderr)
        return 1
    return print_figures(result, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

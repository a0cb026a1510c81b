"""Runs the source array bench at one corner: every cell output held at the full-scale S level
of designs/dac8/sizing.json, the unit bias of that corner, and the 34 cell currents read at one
operating point. Prints the array's INL and DNL from the cell sums, its full-scale current, the
spread of the unary cells, one unary cell's error for the Monte Carlo sigma and, on an extracted
netlist, the rise of the unit sources above VSS and the lane of every output net, each weight's
worst lane and the largest over all."""

import json
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# One BLAS thread, set before numpy loads. Threaded inversion of the lanes ran several times
# slower with other jobs on the machine, and signoff runs benches side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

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
WEIGHTS = {"w8": UNARY, "w4": ["B2"], "w2": ["B1"], "w1": ["B0"]}
FIGURES = ["inl_lsb", "dnl_lsb", "full_scale_ma", "unary_spread_pct", "u15_error_pct", "vss_rise_mv",
           "wire_r_max_ohm", "wire_c_max_ff"]
FIGURES += [f"lane_{kind}_{weight}_{unit}" for weight in WEIGHTS for kind, unit in (("r", "ohm"), ("c", "ff"))]
FIGURES += [f"lane_{kind}_{cell.lower()}_{unit}" for cell in HELD for kind, unit in (("r", "ohm"), ("c", "ff"))]
SCALES = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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


def parasitics(netlist):
    """Resistors as (a, b, ohms) and capacitors as (a, b, farads) of a netlist."""
    if not Path(netlist).is_file():
        raise SpiceError(f"no netlist {netlist}")
    resistors, capacitors = [], []
    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        kind = words[0][0].upper()
        if kind not in "RC":
            continue
        if len(words) < 4:
            raise SpiceError(f"{kind} line with too few fields: {line!r}")
        if kind == "R":
            ohms = _value(words[3], "ohm", "resistor")
            if ohms <= 0:
                raise SpiceError(f"resistor of {words[3]} ohm: {line!r}")
            resistors.append((words[1], words[2], ohms))
        else:
            farads = _value(words[3], "f", "capacitor")
            if farads < 0:
                raise SpiceError(f"capacitor of {words[3]} F: {line!r}")
            capacitors.append((words[1], words[2], farads))
    return resistors, capacitors


def lane(resistors, capacitors, net):
    """Resistance in ohm from the port of net to its farthest node, and the total capacitance
    in fF on the net and its NET__* pieces."""
    inside = lambda node: node == net or node.startswith(f"{net}__")  # noqa: E731
    wires = [(a, b, ohms) for a, b, ohms in resistors if inside(a) and inside(b)]
    farads = sum(value for a, b, value in capacitors if inside(a) or inside(b))
    nodes = [net] + sorted({node for a, b, _ in wires for node in (a, b)} - {net})
    if len(nodes) == 1:
        return 0.0, farads * 1e15
    _check_joined(wires, net, nodes)

    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # port grounded: the rest of the matrix inverted gives each node's resistance to it
    reduced = conductance[1:, 1:]
    return float(np.max(np.diag(np.linalg.inv(reduced)))), farads * 1e15


def lanes(netlist, nets):
    """{net: (ohm, fF)} of lane() for every net, all 0 on a schematic netlist."""
    resistors, capacitors = parasitics(netlist)

    # grouped by net first, as the extracted array holds some 35,000 resistors
    owner = lambda node: node.partition("__")[0]  # noqa: E731
    net_resistors, net_capacitors = defaultdict(list), defaultdict(list)
    for a, b, ohms in resistors:
        if owner(a) == owner(b):
            net_resistors[owner(a)].append((a, b, ohms))
    for a, b, farads in capacitors:
        for net in {owner(a), owner(b)}:
            net_capacitors[net].append((a, b, farads))
    return {net: lane(net_resistors[net], net_capacitors[net], net) for net in nets}


def worst(found, nets):
    """Largest resistance and largest capacitance over nets, each picked on its own."""
    if not nets:
        raise ValueError("no nets to pick the worst lane from")
    return max(found[net][0] for net in nets), max(found[net][1] for net in nets)


def lane_figures(found):
    """Figures of the largest lane, of each weight's worst lane and of every cell's lane."""
    figures = {}
    figures["wire_r_max_ohm"], figures["wire_c_max_ff"] = worst(found, HELD)
    for weight, cells in WEIGHTS.items():
        figures[f"lane_r_{weight}_ohm"], figures[f"lane_c_{weight}_ff"] = worst(found, cells)
    for cell in HELD:
        figures[f"lane_r_{cell.lower()}_ohm"], figures[f"lane_c_{cell.lower()}_ff"] = found[cell]
    return figures


def _check_joined(wires, net, nodes):
    # A piece off the port leaves the matrix singular, which inv() may not report.
    neighbours = {node: set() for node in nodes}
    for a, b, _ in wires:
        neighbours[a].add(b)
        neighbours[b].add(a)
    reached, frontier = {net}, [net]
    while frontier:
        for node in neighbours[frontier.pop()] - reached:
            reached.add(node)
            frontier.append(node)
    apart = [node for node in nodes if node not in reached]
    if apart:
        raise SpiceError(f"{net}: {', '.join(apart[:3])} not joined to the port by resistors")


def _value(text, unit, kind):
    match = re.fullmatch(rf"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?(?:{unit})?",
                         text, re.IGNORECASE)
    if not match:
        raise SpiceError(f"{kind} value not read: {text!r}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def main(argv=None):
    parser = bench_parser("dac8_array bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        setup = bench_setup(LIMITS, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        wiring = lane_figures(lanes(setup.netlists[0], HELD))
        currents, rise = array_bench.read_held(setup, sizing, CELL, HELD)
        result = linearity(currents) | wiring
        result["vss_rise_mv"] = rise
    except (OSError, KeyError, ValueError, NetlistError, SpiceError, np.linalg.LinAlgError) as error:
        print(f"array.py: {error!r}", file=sys.stderr)
        return 1
    return print_figures(result, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

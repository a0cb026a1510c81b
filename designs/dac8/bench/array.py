"""Runs the source array bench at one corner: every cell output held at the full-scale S level
of designs/dac8/sizing.json, the unit bias of that corner, and the 34 cell currents read at one
operating point. Prints the array's INL and DNL from the cell sums, its full-scale current, the
spread of the unary cells, one unary cell's error for the Monte Carlo sigma and, on an extracted
netlist, the rise of the unit sources above VSS, the lane of every output net and the drop along
it to the cascode drains, each weight's worst lane and drop, and the largest over all. The
largest drop is held to a hand solve of its lane."""

import json
import os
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
from sadl.spice import SpiceError, bench_parser, bench_setup, print_and_compare  # noqa: E402
from sadl.wiring import number  # noqa: E402

CELL = "dac8_array"
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
UNARY = [f"U{index}" for index in range(inl.UNARY_CELLS)]
BINARY = ["B2", "B1", "B0"]
HELD = UNARY + BINARY + ["SPARE"]
WEIGHTS = {"w8": UNARY, "w4": ["B2"], "w2": ["B1"], "w1": ["B0"]}
UNITS = dict.fromkeys(UNARY, inl.UNARY_WEIGHT) | dict(zip(BINARY, inl.BINARY_WEIGHTS)) | {"SPARE": 1}
LANE_FIGURES = ["wire_r_max_ohm", "wire_c_max_ff"]
LANE_FIGURES += [f"lane_{kind}_{weight}_{unit}" for weight in WEIGHTS for kind, unit in (("r", "ohm"), ("c", "ff"))]
LANE_FIGURES += [f"lane_{kind}_{cell.lower()}_{unit}" for cell in HELD for kind, unit in (("r", "ohm"), ("c", "ff"))]
DROP_FIGURES = ["lane_drop_max_mv"] + [f"lane_drop_{weight}_mv" for weight in WEIGHTS]
DROP_FIGURES += [f"lane_drop_{cell.lower()}_mv" for cell in HELD] + ["lane_drop_hand_mv"]
FIGURES = ["inl_lsb", "dnl_lsb", "full_scale_ma", "unary_spread_pct", "u15_error_pct", "vss_rise_mv"]
FIGURES += LANE_FIGURES + DROP_FIGURES
AGREEMENT = 0.1
NOISE_MV = 0.1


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
            ohms = number(words[3], "ohm", "resistor value")
            if ohms <= 0:
                raise SpiceError(f"resistor of {words[3]} ohm: {line!r}")
            resistors.append((words[1], words[2], ohms))
        else:
            farads = number(words[3], "f", "capacitor value")
            if farads < 0:
                raise SpiceError(f"capacitor of {words[3]} F: {line!r}")
            capacitors.append((words[1], words[2], farads))
    return resistors, capacitors


def lane(resistors, capacitors, net):
    """Resistance in ohm from the port of net to its farthest node, and the total capacitance
    in fF on the net and its NET__* pieces."""
    farads = sum(value for a, b, value in capacitors if _inside(a, net) or _inside(b, net))
    nodes, conductance = _conductance(resistors, net)
    if len(nodes) == 1:
        return 0.0, farads * 1e15

    # port grounded: the rest of the matrix inverted gives each node's resistance to it
    reduced = conductance[1:, 1:]
    return float(np.max(np.diag(np.linalg.inv(reduced)))), farads * 1e15


def by_net(resistors, capacitors):
    """Resistors with both ends on one net and capacitors touching a net, grouped by net."""
    owner = lambda node: node.partition("__")[0]  # noqa: E731
    net_resistors, net_capacitors = defaultdict(list), defaultdict(list)
    for a, b, ohms in resistors:
        if owner(a) == owner(b):
            net_resistors[owner(a)].append((a, b, ohms))
    for a, b, farads in capacitors:
        for net in {owner(a), owner(b)}:
            net_capacitors[net].append((a, b, farads))
    return net_resistors, net_capacitors


def lanes(netlist, nets):
    """{net: (ohm, fF)} of lane() for every net, all 0 on a schematic netlist."""
    # grouped by net first, as the extracted array holds some 35,000 resistors
    net_resistors, net_capacitors = by_net(*parasitics(netlist))
    return {net: lane(net_resistors[net], net_capacitors[net], net) for net in nets}


def hand_drop_mv(resistors, net, drains, unit_a):
    """Largest drop in mV from the port of net to its drains, with unit_a drawn out of each
    drain (a node listed twice draws twice) and the port grounded, on the resistors of lane()."""
    if not drains:
        raise SpiceError(f"{net}: no drains to solve the drop for")
    nodes, conductance = _conductance(resistors, net)
    index = {node: position for position, node in enumerate(nodes)}
    apart = sorted({node for node in drains if node not in index})
    if apart:
        raise SpiceError(f"{net}: drain {', '.join(apart[:3])} not on the lane's resistors")

    drawn = np.zeros(len(nodes))
    for node in drains:
        drawn[index[node]] += unit_a
    drops = np.zeros(len(nodes))
    if len(nodes) > 1:
        drops[1:] = np.linalg.solve(conductance[1:, 1:], drawn[1:])
    return 1000 * float(max(drops[index[node]] for node in drains))


def drops_mv(voltages, drains, level_v):
    """{cell: largest drop in mV from the held level to the cell's drains} from node voltages."""
    missing = sorted({node for nodes in drains.values() for node in nodes} - set(voltages))
    if missing:
        raise SpiceError(f"no voltage read for drain {', '.join(missing[:3])}")
    empty = [cell for cell, nodes in drains.items() if not nodes]
    if empty:
        raise SpiceError(f"no drains for {', '.join(empty)}")
    return {cell: 1000 * max(level_v - voltages[node] for node in nodes) for cell, nodes in drains.items()}


def worst_cell(drops, cells):
    """The cell of the largest drop among cells, and that drop."""
    if not cells:
        raise ValueError("no cells to pick the worst drop from")
    cell = max(cells, key=lambda name: drops[name])
    return cell, drops[cell]


def drop_figures(drops):
    """Figures of the largest drop, of each weight's worst drop and of every cell's drop."""
    figures = {"lane_drop_max_mv": worst_cell(drops, HELD)[1]}
    for weight, cells in WEIGHTS.items():
        figures[f"lane_drop_{weight}_mv"] = worst_cell(drops, cells)[1]
    for cell in HELD:
        figures[f"lane_drop_{cell.lower()}_mv"] = drops[cell]
    return figures


def check_agreement(measured_mv, hand_mv):
    """Fails when the measured and hand drops differ by more than AGREEMENT of the larger,
    unless both are within NOISE_MV of zero."""
    larger = max(abs(measured_mv), abs(hand_mv))
    if larger > NOISE_MV and abs(measured_mv - hand_mv) > AGREEMENT * larger:
        raise SpiceError(f"lane_drop_max_mv {measured_mv:.4g} against lane_drop_hand_mv {hand_mv:.4g}: "
                         f"more than {AGREEMENT:.0%} apart, so the drop was read on the wrong nodes")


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


def _inside(node, net):
    return node == net or node.startswith(f"{net}__")


def _conductance(resistors, net):
    # Port first. Only resistors with both ends on net or its pieces count.
    wires = [(a, b, ohms) for a, b, ohms in resistors if _inside(a, net) and _inside(b, net)]
    nodes = [net] + sorted({node for a, b, _ in wires for node in (a, b)} - {net})
    _check_joined(wires, net, nodes)

    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    return nodes, conductance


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


def main(argv=None):
    parser = bench_parser("dac8_array bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        setup = bench_setup(LIMITS, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        netlist = setup.netlists[0]
        resistors, capacitors = by_net(*parasitics(netlist))
        wiring = lane_figures({net: lane(resistors[net], capacitors[net], net) for net in HELD})
        drains = array_bench.cascode_drains(netlist, CELL, sizing["cells"]["dac8_unit"]["M2"]["l"], UNITS)

        nodes = sorted({node for cell in HELD for node in drains[cell]})
        point = array_bench.read_operating_point(setup, sizing, CELL, HELD, nodes)
        drops = drops_mv(point.voltages, drains, point.level_v)
        result = linearity(point.currents) | wiring | drop_figures(drops)
        result["vss_rise_mv"] = point.rise_mv

        cell, _ = worst_cell(drops, HELD)
        unit_a = sizing["stack"][setup.corner.name]["unit_current_a"]
        result["lane_drop_hand_mv"] = hand_drop_mv(resistors[cell], cell, drains[cell], unit_a)
    except (OSError, KeyError, ValueError, NetlistError, SpiceError, np.linalg.LinAlgError) as error:
        print(f"array.py: {error!r}", file=sys.stderr)
        return 1

    return print_and_compare("array.py", result, FIGURES,
                             lambda: check_agreement(result["lane_drop_max_mv"], result["lane_drop_hand_mv"]))


if __name__ == "__main__":
    sys.exit(main())

"""The array benches' common part: every cell output of a unit array held at one level, the
unit bias of a corner, and the output currents, the rise of the unit sources above VSS and the
voltages of chosen nodes read at one operating point."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from sadl.netlist import logical_lines
from sadl.spice import SpiceError, read_figures, run_in_folder
from sadl.wiring import number

BIAS = ["VBIAS", "VCAS", "VSS"]
SOURCE_DEVICE = "sg13_lv_nmos"
VOLTAGE = re.compile(r"^v\(([^()\s]+)\)\s*=\s*(\S+)$")


@dataclass(frozen=True)
class OperatingPoint:
    currents: dict
    rise_mv: float
    level_v: float
    voltages: dict


def ports(netlist, cell, held):
    """Port order of .subckt cell; every held output and bias net must be there."""
    heads = [line.split() for line in logical_lines(Path(netlist).read_text(errors="replace"))
             if line.lower().startswith(".subckt")]
    found = next((words[2:] for words in heads if len(words) > 1 and words[1] == cell), None)
    if found is None:
        raise SpiceError(f"{netlist} defines no .subckt {cell}")
    missing = [name for name in list(held) + BIAS if name not in found]
    if missing:
        raise SpiceError(f".subckt {cell} lacks ports {', '.join(missing)}")
    return found


def devices(netlist, cell, l_um):
    """Terminal lists (drain, gate, source, body) of the unit devices of length l_um in
    .subckt cell; a device line without its nodes or one l= fails."""
    if not Path(netlist).is_file():
        raise SpiceError(f"no netlist {netlist}")
    found, inside = [], False
    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or SOURCE_DEVICE not in words:
            continue
        if len(words) < 5:
            raise SpiceError(f"device line with too few nodes: {line!r}")
        lengths = [word[2:] for word in words if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise SpiceError(f"device line without one l=: {line!r}")
        if math.isclose(_length_um(lengths[0], line), l_um, rel_tol=1e-6):
            found.append(words[1:5])
    return found


def source_nodes(netlist, cell, source_l_um):
    """Source nodes of the unit sources (the devices of the source's L) in an extracted netlist;
    none in a schematic netlist, whose sources sit on VSS itself."""
    found = devices(netlist, cell, source_l_um)

    # Without this the rise reads 0 on a netlist of other sizes than sizing.json
    if not found:
        raise SpiceError(f"no {SOURCE_DEVICE} of l={source_l_um:g}u for the unit sources in {netlist}")
    return sorted({terminals[2] for terminals in found} - {"VSS"})


def cascode_drains(netlist, cell, cascode_l_um, units):
    """Drain nodes of the cascodes (the devices of the cascode's L in .subckt cell) that sit on
    each net of units or on its NET__* pieces, one entry a device. A net with other than its
    number of units of them fails."""
    drains = {net: [] for net in units}
    for drain, *_ in devices(netlist, cell, cascode_l_um):
        owner = drain.partition("__")[0]
        if owner in drains:
            drains[owner].append(drain)

    wrong = [f"{net} has {len(nodes)}, not {units[net]}" for net, nodes in drains.items() if len(nodes) != units[net]]
    if wrong:
        raise SpiceError(f"cascode drains of .subckt {cell} in {netlist}: {'; '.join(wrong[:4])}")
    return drains


def probe(node, order):
    """ngspice name of a node of the array: a port is the bench's own node."""
    return node.lower() if node in order else f"xarray.{node.lower()}"


def deck(cell, order, held, vbias, vcas, level, sources, probes=(), bias=None):
    """Outputs held at level through 0 V-referenced sources, printed as NAME_ua, the largest
    source node voltage as vss_rise_mv and the voltage of every probe as v(probe). VBIAS and
    VCAS come from sources at vbias and vcas, or from the lines of bias, which drive the nodes
    vbias and vcas."""
    lines = [f"* {cell}: every cell output held at the full-scale S level", ".include bench.inc", "",
             f"Xarray {' '.join(name.lower() for name in order)} {cell}"]
    lines += list(bias) if bias is not None else [f"Vbias vbias 0 {vbias:.6g}", f"Vcas vcas 0 {vcas:.6g}"]
    lines.append("Vvss vss 0 0")
    lines += [f"V{name.lower()} {name.lower()} 0 {level:.6g}" for name in held]
    # KLU solves the extracted array's 35,000 resistors in 2 s, against 30 s with the default
    lines += ["", ".control", "set num_threads=1", "option klu", "op"]
    lines += [f"let {name.lower()}_ua = -i(V{name.lower()}) * 1e6" for name in held]
    lines += [f"print {' '.join(name.lower() + '_ua' for name in held[index:index + 8])}"
              for index in range(0, len(held), 8)]
    probes = list(probes)
    lines += [f"print {' '.join(f'v({name})' for name in probes[index:index + 8])}"
              for index in range(0, len(probes), 8)]
    lines.append("let rise = 0")
    lines += [f"let rise = max(rise, v(xarray.{node}))" for node in sources]
    lines += ["let vss_rise_mv = rise * 1000", "print vss_rise_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_held(setup, sizing, cell, held):
    """Output currents in uA by port name and vss_rise_mv, at the setup's corner with the bias
    and S level of sizing.json."""
    point = read_operating_point(setup, sizing, cell, held)
    return point.currents, point.rise_mv


def read_operating_point(setup, sizing, cell, held, nodes=(), bias=None, include=None):
    """Output currents in uA, vss_rise_mv, the held level in V as the deck applies it and the
    voltage in V of each node of the array in nodes, at the setup's corner with the bias and S
    level of sizing.json. With bias (deck lines that drive vbias and vcas) and include (the
    bench.inc that they need), a bias circuit takes the place of the sources."""
    netlist = setup.netlists[0]
    levels, stack = sizing["bias"][setup.corner.name], sizing["stack"][setup.corner.name]
    sources = source_nodes(netlist, cell, sizing["cells"]["dac8_unit"]["M1"]["l"])
    order = ports(netlist, cell, held)
    probes = {node: probe(node, order) for node in nodes}

    # The level is rounded as the deck writes it, so that a drain on the port reads no drop
    level = float(f"{stack['s_v']:.6g}")
    text = deck(cell, order, held, levels["vbias_v"], levels["vcas_v"], level, sources, probes.values(), bias)
    output = run_in_folder(setup, text, "array", include or f"{setup.header}\n.include {netlist}\n")

    names = [f"{name.lower()}_ua" for name in held] + ["vss_rise_mv"]
    found = read_figures(output, names)
    printed = read_voltages(output, probes.values())
    return OperatingPoint(currents={name: found[f"{name.lower()}_ua"] for name in held},
                          rise_mv=found["vss_rise_mv"], level_v=level,
                          voltages={node: printed[name] for node, name in probes.items()})


def read_voltages(text, probes):
    """'v(probe) = value' lines of ngspice output -> {probe: volts} for every probe asked for;
    a probe missing or not a number fails."""
    return read_figures(text, list(probes), VOLTAGE)


def hand_sigma_pct(sizing, units):
    """Pelgrom sigma in percent of a cell of units units: the unit's source and cascode shares at
    the matching corner (sizing.json) over the root of the units. An array has no switch, so
    the switch's share is left out."""
    if units < 1:
        raise ValueError(f"a cell needs at least one unit, not {units}")
    shares = sizing["matching"]["shares"]
    return 100 * math.hypot(shares["source"], shares["cascode"]) / math.sqrt(units)


def _length_um(text, line):
    try:
        metres = number(text, "m", "device length")
    except SpiceError:
        metres = 0.0
    if not metres > 0:
        raise SpiceError(f"device length not read: {line!r}")
    return metres * 1e6

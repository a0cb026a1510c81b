"""The array benches' common part: every cell output of a unit array held at one level, the
unit bias of a corner, and the output currents and the rise of the unit sources above VSS read
at one operating point."""

import math
from pathlib import Path

from sadl.netlist import logical_lines
from sadl.spice import SpiceError, run_bench

BIAS = ["VBIAS", "VCAS", "VSS"]
SOURCE_DEVICE = "sg13_lv_nmos"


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


def source_nodes(netlist, source_l_um):
    """Source nodes of the unit sources (the devices of the source's L) in an extracted netlist;
    none in a schematic netlist, whose sources sit on VSS itself."""
    length = f"l={source_l_um:g}u"
    nodes = set()
    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        if words and words[0].upper().startswith("X") and length in line and SOURCE_DEVICE in line:
            nodes.add(words[3])
    return sorted(node for node in nodes if node != "VSS")


def deck(cell, order, held, vbias, vcas, level, sources):
    """Outputs held at level through 0 V-referenced sources, printed as NAME_ua, and the
    largest source node voltage as vss_rise_mv."""
    lines = [f"* {cell}: every cell output held at the full-scale S level", ".include bench.inc", "",
             f"Xarray {' '.join(name.lower() for name in order)} {cell}",
             f"Vbias vbias 0 {vbias:.6g}", f"Vcas vcas 0 {vcas:.6g}", "Vvss vss 0 0"]
    lines += [f"V{name.lower()} {name.lower()} 0 {level:.6g}" for name in held]
    # KLU solves the extracted array's 35,000 resistors in 2 s, against 30 s with the default
    lines += ["", ".control", "set num_threads=1", "option klu", "op"]
    lines += [f"let {name.lower()}_ua = -i(V{name.lower()}) * 1e6" for name in held]
    lines += [f"print {' '.join(name.lower() + '_ua' for name in held[index:index + 8])}"
              for index in range(0, len(held), 8)]
    lines.append("let rise = 0")
    lines += [f"let rise = max(rise, v(xarray.{node}))" for node in sources]
    lines += ["let vss_rise_mv = rise * 1000", "print vss_rise_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_held(setup, sizing, cell, held):
    """Output currents in uA by port name and vss_rise_mv, at the setup's corner with the bias
    and S level of sizing.json."""
    netlist = setup.netlists[0]
    bias, stack = sizing["bias"][setup.corner.name], sizing["stack"][setup.corner.name]
    sources = source_nodes(netlist, sizing["cells"]["dac8_unit"]["M1"]["l"])
    text = deck(cell, ports(netlist, cell, held), held, bias["vbias_v"], bias["vcas_v"], stack["s_v"], sources)
    include = f"{setup.header}\n.include {netlist}\n"
    names = [f"{name.lower()}_ua" for name in held] + ["vss_rise_mv"]
    found = run_bench(setup, text, "array", include, names)
    currents = {name: found[f"{name.lower()}_ua"] for name in held}
    return currents, found["vss_rise_mv"]


def hand_sigma_pct(sizing, units):
    """Pelgrom sigma in percent of a cell of units units: the unit's source and cascode shares at
    the matching corner (sizing.json) over the root of the units. An array has no switch, so
    the switch's share is left out."""
    if units < 1:
        raise ValueError(f"a cell needs at least one unit, not {units}")
    shares = sizing["matching"]["shares"]
    return 100 * math.hypot(shares["source"], shares["cascode"]) / math.sqrt(units)

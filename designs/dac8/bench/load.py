"""Load bench of dac8_load at one corner."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.netlist import NetlistError, subckt_lines  # noqa: E402
from sadl.sizing.load import LoadError, Shape, read_kit, rppd_sheet  # noqa: E402
from sadl.spice import SpiceError, bench_parser, bench_setup, cell_include, print_and_compare, run_bench  # noqa: E402
from sadl.tech import KitError, Tech, kit_root  # noqa: E402
from sadl.wiring import NOMINAL_C, number  # noqa: E402

CELL = "dac8_load"
PORTS = "OUTP OUTN VLP VLN VSS"
MODEL = "rppd"
MODEL_LIBRARY = "resistors_mod.lib"
# each resistor's top end and output
RESISTORS = {"p": ("VLP", "OUTP"), "n": ("VLN", "OUTN")}
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
NETLIST = ROOT / "build" / "netlist" / f"{CELL}.spice"
FIGURES = ["rp_ohm", "rn_ohm", "rp_error_pct", "rn_error_pct", "pn_pct", "rp_hand_ohm", "rn_hand_ohm",
           "density_ma_per_um"]
LEVELS = ["v_vlp", "v_outp", "v_vln", "v_outn"]
AGREEMENT = 0.05

CIRCUIT = """* dac8_load: both tops at VDD, the full-scale current sunk from each output
.include bench.inc

Xload outp outn vlp vln 0 dac8_load
Vlp vlp 0 {vdd}
Vln vln 0 {vdd}
Ip outp 0 {full_scale}
In outn 0 {full_scale}
"""
CONTROL = ["op", "let v_vlp = v(vlp)", "let v_outp = v(outp)", "let v_vln = v(vln)", "let v_outn = v(outn)",
           "print " + " ".join(LEVELS)]


@dataclass(frozen=True)
class Plan:
    shape: Shape
    full_scale_a: float
    budget_current_a: float
    r_l_ohm: float


@dataclass(frozen=True)
class Segment:
    name: str
    ends: tuple
    w_um: float
    l_um: float
    m: float


def deck(control=CONTROL):
    return CIRCUIT + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"


def load_plan(sizing, corner):
    """Segment shape, full-scale and budget currents, and the corner's R_L from sizing.json."""
    entry = sizing["load"]
    corners = entry["corners"]
    if corner not in corners:
        raise SpiceError(f"sizing.json has no load for corner {corner}")
    segment = entry["segment"]
    plan = Plan(Shape(float(segment["w_um"]), float(segment["l_um"]), int(segment["count"])),
                float(entry["full_scale_a"]), float(entry["budget_current_a"]), float(corners[corner]["r_l_ohm"]))
    values = [plan.shape.w_um, plan.shape.l_um, plan.shape.count, plan.full_scale_a, plan.budget_current_a,
              plan.r_l_ohm]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SpiceError(f"sizing.json: load figures not all positive at {corner}: {plan}")
    return plan


def bench_include(plan, header, netlist):
    """bench.inc: models or the sign-off header, the full-scale current and the cell."""
    lines = cell_include(header, netlist, CELL, PORTS)
    lines.insert(1, f".param full_scale={plan.full_scale_a:.6g}")
    return "\n".join(lines) + "\n"


def kit_sizes(tech=None):
    """Smallest and largest rppd width and length of the kit, in um."""
    tech = tech or Tech()

    def size(key):
        name = f"{MODEL}_{key}"
        if name not in tech.params:
            raise SpiceError(f"the kit's technology file has no {name}")
        return number(str(tech.params[name]), kind=name) * 1e6

    return {"w": (size("minW"), size("maxW")), "l": (size("minL"), size("maxL"))}


def read_segments(netlist, cell=CELL):
    """rppd segments of .subckt cell, and its wiring resistors as (a, b)."""
    path = Path(netlist)
    try:
        lines = subckt_lines(path, cell)
    except NetlistError as error:
        raise SpiceError(str(error)) from None
    sizes = kit_sizes()
    segments, wires = [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword[0] == "r":
            if len(words) < 4:
                raise SpiceError(f"{path.name}: resistor line not read: {line!r}")
            wires.append((words[1], words[2]))
            continue
        if keyword[0] != "x":
            continue
        params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        plain = re.sub(r"\w+\s*=\s*\S+", "", line).split()
        if plain[-1].lower() != MODEL:
            continue
        if len(plain) != 5:
            raise SpiceError(f"{path.name}: {MODEL} line without exactly three nodes: {line!r}")
        try:
            w_um = number(params["w"], kind=f"{MODEL} w") * 1e6
            l_um = number(params["l"], kind=f"{MODEL} l") * 1e6
            m = number(params.get("m", "1"), kind=f"{MODEL} m")
        except KeyError as error:
            raise SpiceError(f"{path.name}: {MODEL} line without {error.args[0]}=: {line!r}") from None
        except SpiceError as error:
            raise SpiceError(f"{path.name}: {error}: {line!r}") from None
        # a width written in um without its unit reads as metres here
        outside = [f"{key} {value:g} um" for key, value in (("w", w_um), ("l", l_um))
                   if not sizes[key][0] <= value <= sizes[key][1]]
        if outside or m < 1:
            raise SpiceError(f"{path.name}: {MODEL} with {', '.join(outside) or f'm {m:g}'} outside the kit's "
                             f"sizes: {line!r}")
        segments.append(Segment(plain[0], (plain[1], plain[2]), w_um, l_um, m))
    if not segments:
        raise SpiceError(f"{path.name}: no {MODEL} devices in .subckt {cell}")
    return segments, wires


def _groups(wires):
    # Extracted pieces of a net are joined by wiring resistors only, since the kit's resistors
    # are subcircuit calls.
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in wires:
        parent[find(a)] = find(b)
    return find


def resistor_segments(segments, wires, resistors=RESISTORS):
    """The segments between each resistor's ends, through the wiring."""
    find = _groups(wires)
    found = {}
    for name, (top, output) in resistors.items():
        if find(top) == find(output):
            raise SpiceError(f"{top} and {output} are joined by wiring, so resistor {name} is shorted")
        ends = {find(top), find(output)}
        between = [segment for segment in segments if {find(node) for node in segment.ends} == ends]
        if not between:
            raise SpiceError(f"no {MODEL} segment between {top} and {output}")
        found[name] = between
    return found


def resistor_widths(segments, wires, resistors=RESISTORS):
    """Sum of w * m in um of the segments between each resistor's ends, through the wiring."""
    return {name: sum(segment.w_um * segment.m for segment in between)
            for name, between in resistor_segments(segments, wires, resistors).items()}


def density_ma_per_um(current_a, widths):
    """Current density in mA/um of the narrower resistor."""
    if not widths:
        raise ValueError("no resistor widths to pick the narrower from")
    narrowest = min(widths.values())
    if not narrowest > 0:
        raise ValueError(f"resistor widths {widths} not all positive")
    return current_a / narrowest * 1e3


def resistor_figures(levels, current_a, r_l_ohm):
    """R_P and R_N in ohm, each against R_L, and P against N, from the levels in V."""
    if not (current_a > 0 and r_l_ohm > 0):
        raise ValueError(f"no resistance from {current_a} A against {r_l_ohm} ohm")
    rp = (levels["v_vlp"] - levels["v_outp"]) / current_a
    rn = (levels["v_vln"] - levels["v_outn"]) / current_a
    if not (rp > 0 and rn > 0):
        raise SpiceError(f"a load resistor reads no resistance: R_P {rp:.4g}, R_N {rn:.4g} ohm")
    return {
        "rp_ohm": rp,
        "rn_ohm": rn,
        "rp_error_pct": (rp - r_l_ohm) / r_l_ohm * 100,
        "rn_error_pct": (rn - r_l_ohm) / r_l_ohm * 100,
        "pn_pct": (rp - rn) / ((rp + rn) / 2) * 100,
    }


def width_offset_um(library=None):
    """What the kit's rppd model adds to the drawn width, in um: weff of the subcircuit and xw
    of its r3_cmc card."""
    path = Path(library) if library else kit_root() / "libs.tech" / "ngspice" / "models" / MODEL_LIBRARY
    if not path.is_file():
        raise SpiceError(f"no resistor model library {path}")
    body = re.search(rf"^\.subckt\s+{MODEL}\b(.*?)^\.ends\s+{MODEL}\b", path.read_text(errors="replace"),
                     re.M | re.S | re.I)
    if not body:
        raise SpiceError(f"{path.name} has no .subckt {MODEL}")
    weff = re.search(r"^\+\s*weff\s*=\s*w\s*\+\s*(\S+)\s*$", body.group(1), re.M | re.I)
    xw = re.search(r"^\+\s*xw\s*=\s*(\S+)\s*$", body.group(1), re.M | re.I)
    if not weff or not xw:
        raise SpiceError(f"{path.name}: the {MODEL} model has no {'weff = w +' if not weff else 'xw'}")

    # r3_cmc takes xw in um (an ngspice run over widths of 0.5, 1 and 5 um reads w + 12 nm)
    return number(weff.group(1), kind=f"{MODEL} weff") * 1e6 + number(xw.group(1), kind=f"{MODEL} xw")


def hand_ohm(shape, sheet_ohm, offset_um, kit, temp_c):
    """One resistor from the kit: sheet times squares with tc1 and tc2, two heads of rzspec / w
    with their own tc1, over the segments in parallel. Wiring is left out."""
    rise = temp_c - NOMINAL_C
    body = sheet_ohm * shape.l_um / (shape.w_um + offset_um) * (1 + kit.tc1 * rise + kit.tc2 * rise ** 2)
    heads = 2 * kit.head_ohm_um / shape.w_um * (1 + kit.tc1_head * rise)
    return (body + heads) / shape.count


def resistor_hand_ohm(between, sheet_ohm, offset_um, kit, temp_c):
    """A resistor of the netlist's segments in parallel, each by hand_ohm."""
    conductance = sum(segment.m / hand_ohm(Shape(segment.w_um, segment.l_um, 1), sheet_ohm, offset_um, kit, temp_c)
                      for segment in between)
    if not conductance > 0:
        raise SpiceError(f"no conductance from the segments {between}")
    return 1 / conductance


def run_temperature(corner):
    if "SIGNOFF_CORNER" in os.environ and "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return corner.temp


def complete(figures, names=FIGURES):
    """Fails unless every figure is there and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"figures missing: {', '.join(missing)}")
    wrong = [name for name in names if not math.isfinite(figures[name])]
    if wrong:
        raise SpiceError(f"figures not finite: {', '.join(wrong)}")


def check_agreement(figures):
    """Fails when R_P or R_N is more than AGREEMENT away from its hand figure."""
    for name in ("rp", "rn"):
        simulated, hand = figures[f"{name}_ohm"], figures[f"{name}_hand_ohm"]
        if abs(simulated - hand) > AGREEMENT * hand:
            raise SpiceError(f"{name}_ohm {simulated:.5g} ohm and {name}_hand_ohm {hand:.5g} ohm from the kit's "
                             f"model are more than {AGREEMENT:.0%} apart, so the bench, the kit's model or the "
                             f"wiring is not what the hand figure takes")


def main(argv=None):
    parser = bench_parser("dac8_load bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--netlist", default=str(NETLIST), help="cell netlist, when not run by signoff")
    args = parser.parse_args(argv)

    try:
        sizing = json.loads(Path(args.sizing).read_text())
        setup = bench_setup(LIMITS, [Path(args.netlist).resolve()], args.corner, args.folder)
        plan = load_plan(sizing, setup.corner.name)
        netlist = setup.netlists[0]
        between = resistor_segments(*read_segments(netlist))
        levels = run_bench(setup, deck(), "load", bench_include(plan, setup.header, netlist), LEVELS)

        result = resistor_figures(levels, plan.full_scale_a, plan.r_l_ohm)
        widths = {name: sum(segment.w_um * segment.m for segment in found) for name, found in between.items()}
        result["density_ma_per_um"] = density_ma_per_um(plan.budget_current_a, widths)
        hand = (rppd_sheet(setup.corner.res), width_offset_um(), read_kit(), run_temperature(setup.corner))
        result["rp_hand_ohm"] = resistor_hand_ohm(between["p"], *hand)
        result["rn_hand_ohm"] = resistor_hand_ohm(between["n"], *hand)
        complete(result)
    except (OSError, KeyError, TypeError, ValueError, KitError, LoadError, NetlistError, SpiceError) as error:
        print(f"load.py: {error!r}", file=sys.stderr)
        return 1

    return print_and_compare("load.py", result, FIGURES, lambda: check_agreement(result))


if __name__ == "__main__":
    sys.exit(main())

"""Runs the dac8_bias bench at one corner: the bias sinks IREF of sizing.json and feeds one unit
with its switch at the full-scale level, a second unit whose VCAS can move alone, and a cell of
eight units that switches in a transient. The rest of the array hangs on VBIAS and VCAS as its
gate capacitance, its wiring and the VCAS line's resistance from the extracted dac8_array, with
the metal at the corner's temperature. With --array the bias feeds the extracted dac8_array
instead, every output held at the full-scale S level, for the full-scale current."""

import importlib.util
import json
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl import array_bench, bias_bench  # noqa: E402
from sadl.netlist import NetlistError  # noqa: E402
from sadl.switch_bench import first_subckt  # noqa: E402
from sadl.spice import (SpiceError, bench_parser, bench_setup, print_and_compare, read_figures,  # noqa: E402
                        run_in_folder)
from sadl.tech import Tech  # noqa: E402



def _array_script():
    # the array bench's lane readers; a plain import would find the standard library's array
    spec = importlib.util.spec_from_file_location("array_bench_script", Path(__file__).with_name("array.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ARRAY = _array_script()
BINARY, HELD, UNARY = ARRAY.BINARY, ARRAY.HELD, ARRAY.UNARY
by_net, lane, parasitics = ARRAY.by_net, ARRAY.lane, ARRAY.parasitics
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
CELL = "dac8_bias"
HIGH_VDD = 1.32
CELL_UNITS = 8
# the other sources on the lines in the top
REST = 254
NMOS = "sg13_lv_nmos"
SETTLE = 1e-3
RAMP_S = 1e-6
RECORD_S = 6e-6
SWITCH_AT_S = 2e-9
EDGE_S = 50e-12
SIMULATION = ["crest_vcas_f", "crest_vbias_f", "replica_margin_mv", "iu_low_ua", "iu_high_ua", "i_top_ua", "vbias_v", "vcas_v", "s_v", "k_s", "transfer_s",
              "c_gd_f", "c_cascode_f", "c_source_f", "gm_diode_s", "z_vcas_ohm", "z_vbias_ohm",
              "c_vcas_f", "c_vbias_f", "line_a_vs", "line_b_vs", "swing_v"]
FIGURES = ["unit_low_ua", "unit_high_ua", "compression_pct", "vbias_v", "vcas_v", "vcas_margin_mv", "replica_margin_mv",
           "z_vcas_ohm", "z_vcas_hand_ohm", "z_vbias_ohm", "c_mim_vcas_pf", "c_mim_vcas_hand_pf",
           "r_line_ohm", "c_line_pf", "k_s", "c_gd_ff", "q_out_aq", "q_out_sim_aq", "h3_dbc", "h3_sim_dbc", "h3_bare_dbc", "startup_us"]
ARRAY_FIGURES = ["full_scale_ma", "full_scale_error_pct", "vbias_v", "vcas_v", "vss_rise_mv"]
# second calculations: 1/gm and area times density are close, the square law at L = 0.13 um
# and the two-node line model less so
Z_TOLERANCE = 0.15
MIM_TOLERANCE = 0.1
VBIAS_TOLERANCE = 0.1
VCAS_TOLERANCE = 0.2
Q_TOLERANCE = 0.4


def mim_hand_f(side_um, count, tech=None):
    """count square MiM units at the kit's typical area and perimeter densities, in F."""
    rules = (tech or Tech()).cmim
    return count * (side_um**2 * rules.area_density + 4 * side_um * rules.perimeter_density) * 1e-15


def cell_lines(vdd):
    lines = [f"X{index}c sc vbias vcasf 0 dac8_unit" for index in range(CELL_UNITS)]
    lines += [f"X{index}s sc swa swb outpc outnc 0 dac8_switch" for index in range(CELL_UNITS)]
    start, end = f"{SWITCH_AT_S:g}", f"{SWITCH_AT_S + EDGE_S:g}"
    lines += [f"Vswa swa 0 dc 0 pwl(0 0 {start} 0 {end} {vdd:g})",
              f"Vswb swb 0 dc {vdd:g} pwl(0 {vdd:g} {start} {vdd:g} {end} 0)",
              "Voutpc outpc 0 {vol}", "Voutnc outnc 0 {vdd}"]
    return lines


def netlist(unit, diode, vdd, startup=False):
    """The bench's circuit; bench.inc holds the header, cells and parameters. For the start-up
    run VDD, the switch gate and IREF ramp up together."""
    ramp = f"pwl(0 0 {RAMP_S:g} {vdd:g})"
    return [
        "* dac8_bias feeding a unit and a cell of eight units",
        ".include bench.inc",
        "",
        f"Vdd vdd 0 {ramp}" if startup else "Vdd vdd 0 {vdd}",
        f"Iref vdd iref pwl(0 0 {RAMP_S:g} {{iref}})" if startup else "Iref vdd iref {iref}",
        "Xbias iref vbias vcas vdd 0 dac8_bias",
        "",
        "* rest of the array on the lines",
        "Cvcas vcas 0 {crest_vcas}",
        "Cvbias vbias 0 {crest_vbias}",
        "Rline vcas vcasf {rline}",
        "",
        "* unit at the full-scale level",
        "Xunit s vbias vcasf 0 dac8_unit",
        "Xsw s swh 0 outp outn 0 dac8_switch",
        f"Vswh swh 0 {ramp}" if startup else "Vswh swh 0 {vdd}",
        "Vop outp 0 {vol}",
        "Von outn 0 {vdd}",
        "",
        "* second unit, its VCAS moved alone",
        "Vg2 vcas2 vcasf 0",
        "Xunit2 s2 vbias vcas2 0 dac8_unit",
        "Xsw2 s2 swh 0 outp2 outn2 0 dac8_switch",
        "Vop2 outp2 0 {vol}",
        "Von2 outn2 0 {vdd}",
        "",
        "* cell of eight units, steered to OUTN until the transient switches it",
        *cell_lines(vdd),
        "",
        "* shadow devices at the bias's and the unit's voltages",
        "Bdiode dd 0 V = v(vcas)",
        f"XSD dd dd 0 0 {NMOS} w={diode['w']}u l={diode['l']}u ng={diode['ng']} m=1",
        "Bcd cd 0 V = v(s)",
        "Bcg cg 0 V = v(vcasf)",
        "Bcs cs 0 V = v(xunit.mid)",
        f"XSC cd cg cs 0 {NMOS} w={unit['M2']['w']}u l={unit['M2']['l']}u ng=1 m=1",
        "Brd rd 0 V = v(iref)",
        f"XSR rd cg cs 0 {NMOS} w={unit['M2']['w']}u l={unit['M2']['l']}u ng=1 m=1",
        "Bsd sd 0 V = v(xunit.mid)",
        f"XSS sd vbias 0 0 {NMOS} w={unit['M1']['w']}u l={unit['M1']['l']}u ng=1 m=1",
        "Izc 0 vcas dc 0 ac 0",
        "Izb 0 vbias dc 0 ac 0",
        ""]


def deck(unit, diode, vdd, wiring):
    """Operating points, line impedances, the switching transients and the supply-high point."""
    window = (SWITCH_AT_S, SWITCH_AT_S + 5e-9)
    return "\n".join(netlist(unit, diode, vdd) + [
        ".control",
        "set num_threads=1",
        "option reltol=1e-6 vntol=1e-10 abstol=1e-15",
        "let vdd_level = @vdd[dc]",
        "let vol_level = @vop[dc]",
        "set vdds = \"$&vdd_level\"",
        "set vols = \"$&vol_level\"",
        "",
        "* full-scale level",
        "op",
        "let iu_low_ua = -i(Vop) * 1e6",
        "let vbias_v = v(vbias)",
        "let vcas_v = v(vcas)",
        "let s_v = v(s)",
        f"let c_cascode_f = @n.xsc.n{NMOS}[cgg]",
        f"let c_source_f = @n.xss.n{NMOS}[cgg]",
        f"let c_gd_f = @n.xsc.n{NMOS}[cgd] + @n.xsc.n{NMOS}[cgdol]",
        f"let gm_diode_s = @n.xsd.n{NMOS}[gm] + @n.xsd.n{NMOS}[gds]",
        f"let replica_margin_mv = @n.xsr.n{NMOS}[vsat] * 1000",
        "let i2 = -i(Vop2)",
        "set s_vs = \"$&s_v\"",
        "set i2s = \"$&i2\"",
        "print iu_low_ua vbias_v vcas_v s_v c_gd_f c_cascode_f c_source_f gm_diode_s replica_margin_mv",
        "",
        "* the rest of the array's gates and wiring on the lines",
        f"let crest_vcas_f = {REST} * c_cascode_f + {wiring['c_vcas_f']:.6g}",
        f"let crest_vbias_f = {REST} * c_source_f + {wiring['c_vbias_f']:.6g}",
        "set crest_cs = \"$&crest_vcas_f\"",
        "set crest_bs = \"$&crest_vbias_f\"",
        "alter Cvcas = $crest_cs",
        "alter Cvbias = $crest_bs",
        "print crest_vcas_f crest_vbias_f",
        "",
        "* output at VDD",
        "alter Vop dc = $vdds",
        "op",
        "let i_top_ua = -i(Vop) * 1e6",
        "print i_top_ua",
        "alter Vop dc = $vols",
        "",
        "* S against the output",
        "let vol_up = vol_level + 10m",
        "set vol_ups = \"$&vol_up\"",
        "alter Vop dc = $vol_ups",
        "op",
        "let k_s = (v(s) - $s_vs) / 10m",
        "print k_s",
        "alter Vop dc = $vols",
        "",
        "* output current against the cascode gate",
        "alter Vg2 dc = 1m",
        "op",
        "let transfer_s = (-i(Vop2) - $i2s) / 1m",
        "print transfer_s",
        "alter Vg2 dc = 0",
        "",
        "* impedance of the lines: resistance at 1 kHz, capacitance at 100 MHz",
        "alter Izc ac = 1",
        "ac dec 1 1e3 1e8",
        "let z_vcas_ohm = mag(v(vcas)[0])",
        "let c_vcas_f = imag(1 / v(vcas)[5]) / (2 * pi * 1e8)",
        "print z_vcas_ohm c_vcas_f",
        "alter Izc ac = 0",
        "alter Izb ac = 1",
        "ac dec 1 1e3 1e8",
        "let z_vbias_ohm = mag(v(vbias)[0])",
        "let c_vbias_f = imag(1 / v(vbias)[5]) / (2 * pi * 1e8)",
        "alter Izb ac = 0",
        "print z_vbias_ohm c_vbias_f",
        "",
        "* one cell switching from OUTN at VDD to OUTP, then with both outputs at V_OL",
        "let swing_v = vdd_level - vol_level",
        "print swing_v",
        f"tran 5p {window[1] + 1e-9:g} 0 10p",
        f"meas tran base_a find v(vcas) at={window[0]:g}",
        "let excess_a = v(vcas) - base_a",
        f"meas tran line_a_vs integ excess_a from={window[0]:g} to={window[1]:g}",
        "print line_a_vs",
        "alter Voutnc dc = $vols",
        f"tran 5p {window[1] + 1e-9:g} 0 10p",
        f"meas tran base_b find v(vcas) at={window[0]:g}",
        "let excess_b = v(vcas) - base_b",
        f"meas tran line_b_vs integ excess_b from={window[0]:g} to={window[1]:g}",
        "print line_b_vs",
        "",
        "* supply high",
        f"alter Vdd dc = {HIGH_VDD:g}",
        f"alter Vswh dc = {HIGH_VDD:g}",
        "op",
        "let iu_high_ua = -i(Vop) * 1e6",
        "print iu_high_ua",
        ".endc",
        ".end",
        ""])


def startup_deck(unit, diode, vdd):
    """VDD and IREF ramped from 0; the unit's current written to startup.txt."""
    return "\n".join(netlist(unit, diode, vdd, startup=True) + [
        ".control",
        "set num_threads=1",
        f"tran 2n {RECORD_S:g} 0 5n",
        "let iu = -i(Vop)",
        "wrdata startup.txt iu",
        ".endc",
        ".end",
        ""])


def include(setup, sizing, wiring, extra=None):
    """bench.inc: header, cells and the corner's parameters."""
    name = setup.corner.name
    lines = [setup.header,
             f".param iref={sizing['reference']['iref_a']:.6g} vol={sizing['stack'][name]['v_ol_v']:.6g}",
             f".param rline={max(wiring['r_line_ohm'], 1e-3):.6g}"]
    lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in (extra or {"crest_vcas": 1e-15,
                                                                                       "crest_vbias": 1e-15}).items()))
    lines += [f".include {path}" for path in setup.netlists]

    # a start for the operating point near the bias's levels, as some mismatch draws stray
    levels = sizing["bias"][name]
    lines.append(f".nodeset v(iref)={levels['vbias_v'] + 0.45:.4g} v(vbias)={levels['vbias_v']:.4g} "
                 f"v(vcas)={levels['vcas_v']:.4g}")
    return "\n".join(lines) + "\n"


def line_wiring(netlists, folder):
    """Resistance from the VCAS port of dac8_array to its farthest node, and the wiring capacitance
    of VCAS and VBIAS, from the (extracted) netlist that holds it; zero on a schematic netlist.
    Only the array's own lines count, as the other cells have nets of the same names."""
    _, lines = first_subckt(netlists, "dac8_array")
    path = Path(folder) / "dac8_array_lines.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    resistors, capacitors = by_net(*parasitics(path))
    r_vcas, c_vcas = lane(resistors["VCAS"], capacitors["VCAS"], "VCAS")
    _, c_vbias = lane(resistors["VBIAS"], capacitors["VBIAS"], "VBIAS")
    return {"r_line_ohm": r_vcas, "c_vcas_f": c_vcas * 1e-15, "c_vbias_f": c_vbias * 1e-15}


def read_startup(folder):
    """Time and unit current of the start-up run's startup.txt."""
    path = Path(folder) / "startup.txt"
    if not path.is_file():
        raise SpiceError(f"no {path}")
    time, current = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            time.append(float(words[0]))
            current.append(float(words[1]))
        except (IndexError, ValueError):
            raise SpiceError(f"{path}: unread line {line!r}") from None
    return time, current


def hand_threshold(fit, length_um):
    """V_T0 of the fit's threshold table at tt for the fitted length nearest length_um."""
    lengths = fit["threshold"]["corners"]["tt"]["lengths"]
    nearest = min(lengths.values(), key=lambda entry: abs(math.log(entry["l_um"] / length_um)))
    return nearest["v_t0_v"]


def hand_levels(fit, sizing):
    """VBIAS and VCAS at tt by the square law with the fitted k0 and V_T0: a unit source at one
    LSB, and one VCAS diode finger at one LSB."""
    k0, unit_a = fit["k0_a_per_v2"], sizing["cell"]["unit_a"]
    source = sizing["cells"]["dac8_unit"]["M1"]
    diode = sizing["cells"][CELL]["MD"]
    finger_w = diode["w"] / diode["ng"]
    vbias = hand_threshold(fit, source["l"]) + math.sqrt(2 * unit_a * source["l"] / (k0 * source["w"]))
    vcas = hand_threshold(fit, diode["l"]) + math.sqrt(2 * unit_a * diode["l"] / (k0 * finger_w))
    return {"vbias_hand_v": vbias, "vcas_hand_v": vcas}


def figures(found, sizing, wiring, setup, settle_s):
    """Row figures and second calculations from what the decks printed."""
    name = setup.corner.name
    period = 1 / sizing["cell"]["sample_rate_hz"]
    cc = sizing["cells"][CELL]["CC"]
    result = {
        "unit_low_ua": found["iu_low_ua"],
        "unit_high_ua": found["iu_high_ua"],
        "compression_pct": (found["i_top_ua"] - found["iu_low_ua"]) / found["i_top_ua"] * 100,
        "vbias_v": found["vbias_v"],
        "vcas_v": found["vcas_v"],
        "vcas_margin_mv": bias_bench.window_distance_mv(found["vcas_v"], sizing["bias"][name]["vcas_window_v"]),
        "replica_margin_mv": found["replica_margin_mv"],
        "z_vcas_ohm": found["z_vcas_ohm"],
        "z_vcas_hand_ohm": 1 / found["gm_diode_s"],
        "z_vbias_ohm": found["z_vbias_ohm"],
        "c_mim_vcas_pf": (found["c_vcas_f"] - found["crest_vcas_f"]) * 1e12,
        "c_mim_vcas_hand_pf": mim_hand_f(cc["w"], cc["m"]) * 1e12,
        "r_line_ohm": wiring["r_line_ohm"],
        "c_line_pf": found["c_vcas_f"] * 1e12,
        "k_s": found["k_s"],
        "c_gd_ff": found["c_gd_f"] * 1e15,
        "startup_us": settle_s * 1e6,
    }

    # equation 3.3 by the two-node line, and the same charge read off the transients
    c_gate = CELL_UNITS * found["c_cascode_f"]
    integral = bias_bench.line_integral(found["z_vcas_ohm"], found["c_vcas_f"], max(wiring["r_line_ohm"], 1e-3),
                                        c_gate, period)
    q_hand = bias_bench.q_out(found["transfer_s"], found["c_gd_f"], found["k_s"], integral)
    bare = bias_bench.line_integral(found["z_vcas_ohm"], found["crest_vcas_f"], max(wiring["r_line_ohm"], 1e-3),
                                    c_gate, period)
    q_bare = bias_bench.q_out(found["transfer_s"], found["c_gd_f"], found["k_s"], bare)
    measured = abs(found["line_a_vs"] - found["line_b_vs"]) / (found["swing_v"] * CELL_UNITS)
    q_sim = abs(found["transfer_s"]) * measured
    r_load = sizing["load"]["corners"][name]["r_l_ohm"]
    sources, f_in = sizing["cell"]["units"], sizing["cell"]["sample_rate_hz"] / 10
    result.update({"q_out_aq": q_hand * 1e18, "q_out_sim_aq": q_sim * 1e18,
                   "h3_dbc": bias_bench.h3_dbc(r_load, sources, q_hand, f_in),
                   "h3_sim_dbc": bias_bench.h3_dbc(r_load, sources, q_sim, f_in),
                   "h3_bare_dbc": bias_bench.h3_dbc(r_load, sources, q_bare, f_in)})
    return result


def compare(result, hand):
    bias_bench.check_hand("z_vcas_ohm", result["z_vcas_ohm"], result["z_vcas_hand_ohm"], Z_TOLERANCE)
    bias_bench.check_hand("q_out_sim_aq", result["q_out_sim_aq"], result["q_out_aq"], Q_TOLERANCE)

    # the kit's typical density, so at tt only; the other corners move it by about 10 percent
    if hand:
        bias_bench.check_hand("c_mim_vcas_pf", result["c_mim_vcas_pf"], result["c_mim_vcas_hand_pf"], MIM_TOLERANCE)
        bias_bench.check_hand("vbias_v", result["vbias_v"], hand["vbias_hand_v"], VBIAS_TOLERANCE)
        bias_bench.check_hand("vcas_v", result["vcas_v"], hand["vcas_hand_v"], VCAS_TOLERANCE)


def run_bias(setup, sizing, fit):
    wiring = line_wiring(setup.netlists, setup.folder)
    unit = sizing["cells"]["dac8_unit"]
    diode = sizing["cells"][CELL]["MD"]
    vdd = setup.corner.vdd
    text = deck(unit, diode, vdd, wiring)
    found = read_figures(run_in_folder(setup, text, "bias", include(setup, sizing, wiring)), SIMULATION)

    # start-up with the same capacitance on the lines
    rest = {"crest_vcas": found["crest_vcas_f"], "crest_vbias": found["crest_vbias_f"]}
    run_in_folder(setup, startup_deck(unit, diode, vdd), "startup", include(setup, sizing, wiring, rest))
    time, current = read_startup(setup.folder)
    settle_s = bias_bench.settle_time(time, current, found["iu_low_ua"] * 1e-6, SETTLE, RAMP_S)

    result = figures(found, sizing, wiring, setup, settle_s)
    hand = hand_levels(fit, sizing) if setup.corner.name == "tt" else {}
    return result | hand, hand


# dac8_bias in place of the array bench's VBIAS and VCAS sources
BIAS_LINES = ["Vdd vdd 0 {vdd}", "Iref vdd iref {iref}", "Xbias iref vbias vcas vdd vss dac8_bias"]


def run_array(setup, sizing):
    wiring = {"r_line_ohm": 0.0}
    point = array_bench.read_operating_point(setup, sizing, "dac8_array", HELD, nodes=("VBIAS", "VCAS"),
                                             bias=BIAS_LINES, include=include(setup, sizing, wiring))
    nominal_ma = sizing["cell"]["units"] * sizing["cell"]["unit_a"] * 1e3
    cells = UNARY + BINARY
    return {"full_scale_ma": sum(point.currents[cell] for cell in cells) / 1000,
            "full_scale_error_pct": bias_bench.full_scale_error_pct(point.currents, cells, nominal_ma),
            "vbias_v": point.voltages["VBIAS"], "vcas_v": point.voltages["VCAS"],
            "vss_rise_mv": point.rise_mv}


def main(argv=None):
    parser = bench_parser("dac8_bias bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--fit", default=str(ROOT / "designs" / "dac8" / "fit.json"))
    parser.add_argument("--array", action="store_true", help="the bias feeding dac8_array")
    args = parser.parse_args(argv)
    # the array first: outside signoff the array bench reads the first netlist
    cells = ["dac8_array", CELL] if args.array else [CELL, "dac8_unit", "dac8_switch", "dac8_array"]
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        fit = json.loads(Path(args.fit).read_text())
        setup = bench_setup(LIMITS, [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells],
                            args.corner, args.folder)
        if args.array:
            result = run_array(setup, sizing)
            return print_and_compare("bias.py", result, ARRAY_FIGURES, lambda: None)
        result, hand = run_bias(setup, sizing, fit)
    except (OSError, KeyError, ValueError, NetlistError, SpiceError) as error:
        print(f"bias.py: {error!r}", file=sys.stderr)
        return 1
    return print_and_compare("bias.py", result, FIGURES + list(hand), lambda: compare(result, hand))


if __name__ == "__main__":
    sys.exit(main())

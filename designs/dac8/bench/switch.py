"""The switch cell bench at one corner: the four weights on their units and worst lanes, clocked,
and the 8 LSB cell's impedance at fs/2."""

import importlib.util
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl import switch_bench as measure  # noqa: E402
from sadl.netlist import NetlistError  # noqa: E402
from sadl.sizing import cell as sizing_cell  # noqa: E402
from sadl.sizing import stack, switch, thesis  # noqa: E402
from sadl.spice import SpiceError, bench_parser, bench_setup, print_and_compare, read_figures, run_in_folder  # noqa: E402
from sadl.wiring import write_at_temperature  # noqa: E402

SIZING = ROOT / "designs" / "dac8" / "sizing.json"
TARGETS = ROOT / "designs" / "dac8" / "targets.toml"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
WINDOW = Path(__file__).with_name("window.json")
ARRAY_BENCH = Path(__file__).with_name("array.py")
LANES = {1: ["B0"], 2: ["B1"], 4: ["B2"], 8: [f"U{index}" for index in range(31)]}
COPIES = {"e": "hold", "l": "setup"}
EDGE_S = 50e-12
PERIODS = 6
JUDGED_FROM = 2
SETTLED_SPAN_S = 100e-12
HAND_AGREEMENT = 0.25
SUPPLY_AGREEMENT = 0.4
FIGURES = [f"delay_w{k}_ps" for k in switch.WEIGHTS] + ["delay_max_ps", "spread_ps"]
FIGURES += [f"landing_w{k}_ps" for k in switch.WEIGHTS] + ["landing_ps", "transitions_min", "transitions_max"]
FIGURES += [f"s_dip_w{k}_mv" for k in switch.WEIGHTS] + ["s_dip_max_mv", "gate_high_min_v"]
FIGURES += [f"supply_w{k}_ua" for k in switch.WEIGHTS] + ["supply_max_ua"]
FIGURES += [f"lane_r_w{k}_ohm" for k in switch.WEIGHTS] + [f"lane_c_w{k}_ff" for k in switch.WEIGHTS]
FIGURES += ["zhalf_w8_kohm", "zhalf_w8_hand_kohm", "c_os_w8_ff", "sfdr_half_w8_dbc", "s_dip_w8_hand_mv",
            "supply_w8_hand_ua"]

# gate capacitance per um of width at L = 0.13 um: the kit's toxo (2.24 nm NMOS, 1.97 nm PMOS)
# over the gate, and its lov of 29 nm of overlap on each side
EPSILON_OX = 3.9 * 8.854e-12
GATE_F_PER_UM = {kind: EPSILON_OX / tox * (0.13e-6 + 2 * 29e-9) * 1e-6
                 for kind, tox in (("nmos", 2.2404e-9), ("pmos", 1.9704e-9))}

# nets that rise in each period of a cell whose data toggles every period: one of each
# complementary pair, the inverted clock, and each data net every other period
ACTIVITY = {"clkb": 1.0, "a": 0.5, "ab": 0.5, "pa": 0.5, "pb": 0.5, "swp": 0.5, "swn": 0.5,
            "dn": 0.5, "db": 0.5, "dd": 0.5}


def load_array_bench():
    spec = importlib.util.spec_from_file_location("array_bench_script", ARRAY_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_window(path=WINDOW):
    """Hold after CLK rise and setup before CLK fall at the dac8 pins, in s."""
    try:
        table = json.loads(Path(path).read_text())
        hold, setup = float(table["pins"]["hold_ps"]) * 1e-12, float(table["pins"]["setup_ps"]) * 1e-12
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"data window not read from {path}: {error!r}") from None
    if not (0 < hold and 0 < setup):
        raise SpiceError(f"{path}: hold and setup must be positive")
    return hold, setup


def lanes(netlist):
    """{weight: (ohm, fF)} of each weight's worst lane in the extracted array of netlist."""
    array = load_array_bench()
    nets = [net for cells in LANES.values() for net in cells]
    found = array.lanes(netlist, nets)
    result = {weight: array.worst(found, cells) for weight, cells in LANES.items()}
    for weight, (ohm, farads) in result.items():
        if not ohm > 0 or not farads > 0:
            raise SpiceError(f"no extracted lane for weight {weight}: {ohm} ohm, {farads} fF; "
                             "the bench needs dac8_array extracted with RC")
    return result


def data_source(name, node, edges, first):
    """PWL data that toggles at each edge midpoint, from the level first."""
    points, level = [(0.0, first)], first
    for moment in edges:
        points.append((moment - EDGE_S / 2, level))
        level = 1 - level
        points.append((moment + EDGE_S / 2, level))
    text = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
    return f"V{name} {node} 0 pwl({text})"


def transient_deck(period, hold, setup, lane, gates):
    """The tran deck with two copies of each weight: data changing at CLK rise plus hold
    (copy e) and at CLK fall less setup (copy l)."""
    lines = ["* dac8 switch cells, clocked, data at both ends of the window", ".include bench.inc",
             "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vbias}", "Vcas vcas 0 {vcas}", "Vfs vfs 0 {vfs}",
             f"Vclk clk 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})"]
    probes = ["v(clk)"]
    for weight in switch.WEIGHTS:
        ohm, femto = lane[weight]
        for copy, end in COPIES.items():
            tag = f"{weight}{copy}"
            offset = EDGE_S / 2 + hold if end == "hold" else period / 2 + EDGE_S / 2 - setup
            edges = [n * period + offset for n in range(1, PERIODS)]
            lines += [data_source(f"d{tag}", f"d{tag}", edges, 0),
                      f"Vs{tag} vdd vdd{tag} 0",
                      f"Xs{tag} d{tag} clk s{tag} p{tag} n{tag} vdd{tag} 0 {switch.cell_name(weight)}",
                      f"Vp{tag} vfs p{tag} 0", f"Vn{tag} vfs n{tag} 0",
                      f"Rlane{tag} s{tag} f{tag} {ohm:.6g}",
                      f"Cs{tag} s{tag} 0 {femto / 2:.6g}f", f"Cf{tag} f{tag} 0 {femto / 2:.6g}f"]
            lines += [f"Xu{tag}_{index} f{tag} vbias vcas 0 dac8_unit" for index in range(weight)]
            probes += [f"i(vp{tag})-i(vn{tag})", f"v(s{tag})", *gate_probes(tag, gates[weight]), f"i(vs{tag})",
                       f"i(vp{tag})+i(vn{tag})"]
    # ngspice's default sparse solver: with KLU the run on the extracted 8 LSB cell stopped
    # at 0.28 ns with a time step too small, and went through when one 3 aF capacitance of the
    # extraction was left out
    lines += [".control", "set num_threads=1",
              f"tran 5p {PERIODS * period:g} 0 5p",
              "wrdata waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def gate_probes(tag, gates):
    """The switch gates of one copy, by their nets in the cell's netlist."""
    return [f"v(xs{tag}.{gate})" for gate in gates]


def ac_deck(lane, frequency):
    """The 8 LSB cell on its units and lane, CLK low, steered to OUTP and then to OUTN, with an
    AC source on OUTP held at its level: the cell's admittance is on less off."""
    ohm, femto = lane[8]
    lines = ["* dac8 8 LSB switch cell at fs/2", ".include bench.inc",
             "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vbias}", "Vcas vcas 0 {vcas}",
             "Vclk clk 0 0", "Vd d 0 {vdd}", "Vp vfs p 0 ac 1", "Vn vfs2 n 0", "Vfs vfs 0 {vfs}",
             "Vfs2 vfs2 0 {vfs}", "Xs d clk s p n vdd 0 dac8_switch8",
             f"Rlane s f {ohm:.6g}", f"Cs s 0 {femto / 2:.6g}f", f"Cf f 0 {femto / 2:.6g}f"]
    lines += [f"Xu_{index} f vbias vcas 0 dac8_unit" for index in range(8)]
    lines += [".control", "set num_threads=1",
              f"ac lin 1 {frequency:g} {frequency:g}", "let y_on = -i(vp)",
              "alter Vd dc = 0", f"ac lin 1 {frequency:g} {frequency:g}", "let y_off = -i(vp)",
              "let y_cell = ac1.y_on - ac2.y_off", "let zhalf_w8_kohm = 1 / mag(y_cell) / 1e3",
              "print zhalf_w8_kohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_point(sizing, targets, corner, folder):
    """The unit's operating point at this corner, from the sizing's stack deck."""
    sizes = sizing["cells"]
    candidate = stack.Stack(sizes["dac8_unit"]["M1"]["w"], sizes["dac8_unit"]["M1"]["l"],
                            sizes["dac8_unit"]["M2"]["w"], sizes["dac8_unit"]["M2"]["l"],
                            sizes["dac8_switch"]["M1"]["w"], sizes["dac8_switch"]["M1"]["l"],
                            sizing["feed"]["w_um"], sizing["feed"]["l_um"])
    return stack.evaluate(candidate, corner, folder, sizing_cell._bench(targets))


def hand_zhalf(point, frequency, lane_f, weight=8, c_os=0.0):
    """Equation 2.14 twice on the unit's operating point, with each unit's share of the lane's
    capacitance added at S, over the weight's units, less the admittance of the cell's wiring
    between OUTP and S (c_os, in F): with the half on, what enters S through it goes back to
    OUTP through the half; with it off, it leaves through the other half. In ohm."""
    z_unit = thesis.unit_impedance(frequency, 1 / point["gds_source"], point["c_x"],
                                   point["gm_cascode"], 1 / point["gds_cascode"], point["c_s"] + lane_f / weight,
                                   point["gm_switch"], 1 / point["gds_switch"],
                                   gmb2=point["gmb_cascode"], gmb3=point["gmb_switch"])
    return float(1 / abs(weight / z_unit - 2j * np.pi * frequency * c_os))


def analyse(path, probes, period, vdd, c_s=None):
    """Figures of the tran run from its waveforms; with c_s, the capacitance at the 8 LSB cell's
    S in F, also the hand figure of its dip."""
    time, waves = measure.waveforms(path, probes)
    rising, falling = measure.clock_edges(time, waves["v(clk)"], vdd)
    windows = measure.periods(rising, (JUDGED_FROM - 0.25) * period)
    judged_falls = [edge for edge in falling if edge >= windows[0][0]] if windows else []
    if len(windows) < 3 or len(judged_falls) < 3:
        raise SpiceError(f"{len(windows)} whole periods to judge, too few")
    figures, counts, gate_highs = {}, [], []
    for weight in switch.WEIGHTS:
        moments, dips, highs = {}, [], []
        for copy in COPIES:
            tag = f"{weight}{copy}"
            found = measure.transitions(time, waves[f"i(vp{tag})-i(vn{tag})"], windows)
            counts += [len(each) for each in found]
            moments[copy] = measure.delays([t for each in found for t in each], falling)
            dips.append(measure.dip(time, waves[f"v(s{tag})"], judged_falls, SETTLED_SPAN_S))
            gates = [waves[probe] for probe in probes if probe.startswith(f"v(xs{tag}.")]
            highs.append(measure.gate_high(time, gates, judged_falls, SETTLED_SPAN_S))
        if not moments["e"]:
            raise SpiceError(f"the {weight} LSB cell never switched")
        delay = sum(moments["e"]) / len(moments["e"])
        figures[f"delay_w{weight}_ps"] = delay * 1e12
        figures[f"landing_w{weight}_ps"] = measure.landing(moments["e"] + moments["l"], delay) * 1e12
        figures[f"s_dip_w{weight}_mv"] = max(dips) * 1e3
        gate_highs += highs
        supply = measure.average(time, waves[f"i(vs{weight}e)"], windows[0][0], windows[-1][1])
        figures[f"supply_w{weight}_ua"] = supply * 1e6
    delays = [figures[f"delay_w{k}_ps"] for k in switch.WEIGHTS]
    figures["delay_max_ps"] = max(delays)
    figures["spread_ps"] = measure.spread(delays)
    figures["landing_ps"] = max(figures[f"landing_w{k}_ps"] for k in switch.WEIGHTS)
    figures["transitions_min"], figures["transitions_max"] = min(counts), max(counts)
    figures["gate_high_min_v"] = min(gate_highs)
    figures["s_dip_max_mv"] = max(figures[f"s_dip_w{k}_mv"] for k in switch.WEIGHTS)
    figures["supply_max_ua"] = max(figures[f"supply_w{k}_ua"] for k in switch.WEIGHTS)
    if c_s is not None:
        figures["s_dip_w8_hand_mv"] = hand_dip(time, waves["i(vp8e)+i(vn8e)"], judged_falls,
                                               SETTLED_SPAN_S, c_s) * 1e3
    return figures


def hand_supply(devices, vdd, frequency):
    """C V f of the gates that each period charges from VDD, in A; junctions and wiring are left
    out, and so is the current that flows through both devices of a gate while it switches."""
    farads = sum(ACTIVITY.get(switch.net(device.gate), 0.0) * GATE_F_PER_UM[device.kind] * device.w * device.m
                 for device in devices)
    return farads * vdd * frequency


def hand_dip(time, pair_current, falling, span, farads):
    """Largest charge that the units draw out of S beyond what the pair passes, after each clock
    fall, over the capacitance at S, in V: the pair's current before the fall is the units'."""
    worst = 0.0
    for begin, end in zip(falling, falling[1:]):
        level = measure.settled(time, pair_current, begin, span)
        inside = (time >= begin) & (time < end)
        deficit = level - pair_current[inside]
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (deficit[1:] + deficit[:-1]) * np.diff(time[inside]))])
        worst = max(worst, float(charge.max()))
    return worst / farads


def check_hand(figures):
    """Each figure against its hand figure: within HAND_AGREEMENT for equation 2.14 and within
    SUPPLY_AGREEMENT for the C V f of the gates. The dip's charge figure is printed only, since it
    leaves out the charge that the gates move through their gate-source capacitance."""
    for name, hand, agreement in (("zhalf_w8_kohm", "zhalf_w8_hand_kohm", HAND_AGREEMENT),
                                  ("supply_w8_ua", "supply_w8_hand_ua", SUPPLY_AGREEMENT)):
        measured, expected = figures[name], figures[hand]
        if not abs(measured - expected) <= agreement * max(abs(measured), abs(expected)):
            raise SpiceError(f"{name} {measured:.4g} against {hand} {expected:.4g}: more than "
                             f"{agreement:.0%} apart")


def main(argv=None):
    parser = bench_parser("dac8 switch cell bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--array", help="extracted dac8_array for the lanes, when not run by signoff")
    parser.add_argument("--window", default=str(WINDOW))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"),
                        help="folder of the cells' netlists, when not run by signoff")
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        targets = sizing_cell.load_targets(TARGETS)
        cells = ["dac8_unit"] + [switch.cell_name(k) for k in switch.WEIGHTS]
        setup = bench_setup(LIMITS, [Path(args.netlists) / f"{cell}.spice" for cell in cells],
                            args.corner, args.folder)
        if args.array and "SIGNOFF_CORNER" not in os.environ:
            array_netlist = write_at_temperature(args.array, setup.corner.temp, setup.folder, setup.corner.res)
        else:
            array_netlist = setup.netlists[0]
        lane = lanes(array_netlist)
        hold, setup_time = read_window(args.window)
        corner = setup.corner.name
        period = 1 / sizing["cell"]["sample_rate_hz"]
        bias, load = sizing["bias"][corner], sizing["load"]["corners"][corner]
        include = "\n".join([setup.header,
                             f".param vbias={bias['vbias_v']:.6g} vcas={bias['vcas_v']:.6g} vfs={load['v_fs_v']:.6g}"]
                            + [f".include {path}" for path in setup.netlists]) + "\n"

        point = unit_point(sizing, targets, setup.corner, setup.folder / "hand")
        c_s = lane[8][1] * 1e-15 + 8 * point["c_s"]
        gates = {k: measure.pair_gates(setup.netlists, switch.cell_name(k)) for k in switch.WEIGHTS}
        deck, probes = transient_deck(period, hold, setup_time, lane, gates)
        run_in_folder(setup, deck, "switch", include)
        figures = analyse(setup.folder / "waves.txt", probes, period, setup.corner.vdd, c_s)
        table = targets["switch"]
        pair = sizing["cells"]["dac8_switch"]["M1"]
        figures["supply_w8_hand_ua"] = hand_supply(switch.devices(8, table, pair["w"], pair["l"]), setup.corner.vdd,
                                                   1 / period) * 1e6

        text = run_in_folder(setup, ac_deck(lane, sizing["cell"]["sample_rate_hz"] / 2), "zhalf", include)
        figures |= read_figures(text, ["zhalf_w8_kohm"])
        c_os = measure.coupling(setup.netlists, switch.cell_name(8), "OUTP", "S")
        figures["c_os_w8_ff"] = c_os * 1e15
        figures["zhalf_w8_hand_kohm"] = hand_zhalf(point, sizing["cell"]["sample_rate_hz"] / 2,
                                                   lane[8][1] * 1e-15, c_os=c_os) / 1e3
        r_l = load["r_l_ohm"]
        units = sizing["cell"]["units"]
        figures["sfdr_half_w8_dbc"] = thesis.sfdr_db(figures["zhalf_w8_kohm"] * 1e3 * 8 / units, r_l)
        for weight, (ohm, femto) in lane.items():
            figures[f"lane_r_w{weight}_ohm"], figures[f"lane_c_w{weight}_ff"] = ohm, femto
    except (OSError, KeyError, ValueError, NetlistError, SpiceError, sizing_cell.SizingError) as error:
        print(f"switch.py: {error!r}", file=sys.stderr)
        return 1
    return print_and_compare("switch.py", figures, FIGURES, lambda: check_hand(figures))


if __name__ == "__main__":
    sys.exit(main())

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sadl import switch_bench as measure
from sadl.sizing import switch
from sadl.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("switch_bench_script", ROOT / "designs" / "dac8" / "bench" / "switch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 5e-9
VDD = 1.08
STEP = 1e-12


def clock(time):
    """High in the first half of each period, with 50 ps edges centred on 0 and PERIOD / 2."""
    phase = np.mod(time + PERIOD / 4, PERIOD) - PERIOD / 4
    return VDD * np.clip(0.5 - np.abs(phase - PERIOD / 4) / 50e-12 + PERIOD / 4 / 50e-12, 0.0, 1.0)


def toggling(time, delay, periods=6, late=None):
    """A differential current that toggles after every clock fall, delay later; late moves one
    transition by that much more."""
    moments = [n * PERIOD + PERIOD / 2 + delay for n in range(periods)]
    if late is not None:
        moments[3] += late
    sign = np.ones_like(time)
    for moment in moments:
        edge = np.clip((time - moment + 20e-12) / 40e-12, 0.0, 1.0)
        sign = sign * (1 - 2 * edge)
    return sign * 10e-6, moments


def test_crossings_rising_and_falling_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, -2.0])
    assert measure.crossings(time, values, 1.0) == [(0.5, 1), (2.25, -1)]


def test_transitions_counted_in_each_window():
    time = np.arange(0, 10.0, 0.1)
    current = np.where((time > 2) & (time < 2.5), 1.0, -1.0) + np.where(time > 7, 2.0, 0.0)
    found = measure.transitions(time, current, [(0, 5), (5, 10)])
    assert [len(each) for each in found] == [2, 1]


def test_delay_from_the_latest_fall_and_none_before_the_first():
    assert measure.delays([3.2e-9, 8.1e-9], [2.5e-9, 7.5e-9]) == pytest.approx([0.7e-9, 0.6e-9])
    with pytest.raises(SpiceError, match="before any clock fall"):
        measure.delays([1e-9], [2.5e-9])


@pytest.mark.parametrize("moments", [[300e-12, 279e-12], [279e-12, 300e-12]])
def test_landing_is_the_largest_distance_in_either_order(moments):
    assert measure.landing(moments + [301e-12], 300e-12) == pytest.approx(21e-12)


def test_landing_without_transitions_fails():
    with pytest.raises(SpiceError):
        measure.landing([], 300e-12)


@pytest.mark.parametrize("values", [[300.0, 320.5, 310.0], [320.5, 310.0, 300.0]])
def test_spread_in_either_order(values):
    assert measure.spread(values) == pytest.approx(20.5)


def test_spread_of_nothing_fails():
    with pytest.raises(SpiceError):
        measure.spread([])


def dipping(time, falls, depths, level=0.5, width=200e-12):
    source = np.full_like(time, level)
    for fall, depth in zip(falls, depths):
        source -= depth * np.exp(-((time - fall - width) / (width / 2)) ** 2)
    return source


@pytest.mark.parametrize("depths", [[0.010, 0.0255, 0.0], [0.0255, 0.010, 0.0]])
def test_dip_is_the_worst_period_in_either_order(depths):
    time = np.arange(0, 15e-9, STEP)
    falls = [2.5e-9, 7.5e-9, 12.5e-9]
    assert measure.dip(time, dipping(time, falls, depths), falls, 100e-12) == pytest.approx(0.0255, rel=3e-3)


def test_dip_needs_two_falls():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(SpiceError):
        measure.dip(time, np.zeros_like(time), [2.5e-9], 100e-12)


@pytest.mark.parametrize("levels", [(1.0749, 1.08), (1.08, 1.0749)])
def test_gate_high_is_the_lowest_in_either_order(levels):
    time = np.arange(0, 10e-9, STEP)
    first, second = levels
    swp = np.where(time < 5e-9, first, 0.0)
    swn = np.where(time < 5e-9, 0.0, second)
    assert measure.gate_high(time, [swp, swn], [2.5e-9, 7.5e-9], 100e-12) == pytest.approx(1.0749)


def test_gate_high_refuses_two_gates_at_one_level():
    time = np.arange(0, 5e-9, STEP)
    both = np.full_like(time, 0.9)
    with pytest.raises(SpiceError, match="unsteady"):
        measure.gate_high(time, [both, both], [2.5e-9], 100e-12)


def test_average_of_a_square_wave():
    time = np.arange(0, 10e-9 + STEP / 2, STEP)
    current = np.where(np.mod(time, 5e-9) < 2.5e-9, 30e-6, 10e-6)
    assert measure.average(time, current, 0, 10e-9) == pytest.approx(20e-6, rel=1e-3)


def write_waves(path, columns):
    time = columns[0]
    data = np.column_stack([value for column in columns[1:] for value in (time, column)])
    np.savetxt(path, data)


def test_waveforms_read_back(tmp_path):
    time = np.arange(0, 1e-9, STEP * 10)
    write_waves(tmp_path / "w.txt", [time, time * 2, time * 3])
    read_time, waves = measure.waveforms(tmp_path / "w.txt", ["a", "b"])
    assert np.allclose(read_time, time) and np.allclose(waves["b"], time * 3)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 1 0 nan\n" * 20, "garbled text\n"])
def test_garbled_or_short_waveforms_fail(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(SpiceError):
        measure.waveforms(tmp_path / "w.txt", ["a", "b"])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(SpiceError):
        measure.waveforms(tmp_path / "none.txt", ["a"])


def synthetic_run(path, delays, late=None, dip_v=0.01):
    """A waves file of the bench's probes: every copy toggles after each clock fall at its
    weight's delay, S dips by dip_v, the gates sit at VDD and 0 between transitions."""
    time = np.arange(0, 6 * PERIOD, 2e-12)
    columns, probes = [time, clock(time)], ["v(clk)"]
    falls = [n * PERIOD + PERIOD / 2 for n in range(6)]
    for weight in switch.WEIGHTS:
        for copy in bench.COPIES:
            moved = late if (late and late[0] == weight and copy == "l") else None
            current, moments = toggling(time, delays[weight], late=moved[1] if moved else None)
            sign = np.sign(current)
            tag = f"{weight}{copy}"
            gates = bench.gate_probes(tag, [f"{gate}_{index}" for index in range(1, weight + 1)
                                            for gate in ("swp", "swn")])
            columns += [current, dipping(time, falls, [dip_v] * 6)]
            columns += [np.where(sign > 0, VDD, 0.0) if ".swp_" in probe else np.where(sign > 0, 0.0, VDD)
                        for probe in gates]
            columns += [np.full_like(time, weight * 2e-6), np.full_like(time, weight * 10e-6)]
            probes += [f"i(vp{tag})-i(vn{tag})", f"v(s{tag})", *gates, f"i(vs{tag})", f"i(vp{tag})+i(vn{tag})"]
    write_waves(path, columns)
    return probes


def test_analysis_of_a_run(tmp_path):
    delays = {1: 300e-12, 2: 305e-12, 4: 310e-12, 8: 320.5e-12}
    probes = synthetic_run(tmp_path / "waves.txt", delays)
    figures = bench.analyse(tmp_path / "waves.txt", probes, PERIOD, VDD)
    assert figures["delay_w8_ps"] == pytest.approx(320.5, abs=0.1)
    assert figures["delay_max_ps"] == pytest.approx(320.5, abs=0.1)
    assert figures["spread_ps"] == pytest.approx(20.5, abs=0.1)
    assert figures["landing_ps"] < 0.1
    assert figures["transitions_min"] == figures["transitions_max"] == 1
    assert figures["s_dip_max_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["gate_high_min_v"] == pytest.approx(VDD)
    assert figures["supply_w8_ua"] == pytest.approx(16.0)
    assert figures["supply_max_ua"] == pytest.approx(16.0)


def test_one_transition_just_past_the_landing_limit(tmp_path):
    delays = dict.fromkeys(switch.WEIGHTS, 300e-12)
    probes = synthetic_run(tmp_path / "waves.txt", delays, late=(4, 20.5e-12))
    figures = bench.analyse(tmp_path / "waves.txt", probes, PERIOD, VDD)
    assert figures["landing_ps"] == pytest.approx(20.5, abs=0.1)
    assert figures["landing_w4_ps"] == pytest.approx(20.5, abs=0.1)
    assert figures["landing_w8_ps"] < 0.1


def test_a_probe_missing_from_the_run_fails(tmp_path):
    probes = synthetic_run(tmp_path / "waves.txt", dict.fromkeys(switch.WEIGHTS, 300e-12))
    with pytest.raises(SpiceError):
        bench.analyse(tmp_path / "waves.txt", probes[:-1], PERIOD, VDD)


@pytest.mark.parametrize("depth", [0.01, 0.02])
def test_hand_dip_of_a_known_charge(depth):
    time = np.arange(0, 10e-9, STEP)
    falls = [2.5e-9, 7.5e-9]
    current = np.full_like(time, 80e-6)

    # the pair passes nothing for 20 ps after each fall: 1.6 fC out of S
    current[(time >= 2.6e-9) & (time < 2.62e-9)] = 0.0
    farads = 1.6e-15 / depth
    assert bench.hand_dip(time, current, falls, 100e-12, farads) == pytest.approx(depth, rel=0.02)


def test_hand_supply_counts_the_rising_nets_once_a_period():
    device = switch.Device("M", "nmos", "x", "clkb", "VSS", "sub", 1.0, 0.13, 1, 2)
    expected = bench.GATE_F_PER_UM["nmos"] * 2 * 1.08 * 200e6
    assert bench.hand_supply([device], 1.08, 200e6) == pytest.approx(expected)
    assert bench.GATE_F_PER_UM["nmos"] == pytest.approx(2.87e-15, rel=0.02)


@pytest.mark.parametrize("figures, fails", [
    ({"zhalf_w8_kohm": 100, "zhalf_w8_hand_kohm": 110, "s_dip_w8_mv": 10, "s_dip_w8_hand_mv": 12,
      "supply_w8_ua": 20, "supply_w8_hand_ua": 25}, False),
    ({"zhalf_w8_kohm": 100, "zhalf_w8_hand_kohm": 200, "s_dip_w8_mv": 10, "s_dip_w8_hand_mv": 12,
      "supply_w8_ua": 20, "supply_w8_hand_ua": 25}, True),
    ({"zhalf_w8_kohm": 100, "zhalf_w8_hand_kohm": 110, "s_dip_w8_mv": 10, "s_dip_w8_hand_mv": 12,
      "supply_w8_ua": 20, "supply_w8_hand_ua": 40}, True),
])
def test_hand_figures_within_their_agreement(figures, fails):
    if fails:
        with pytest.raises(SpiceError, match="apart"):
            bench.check_hand(figures)
    else:
        bench.check_hand(figures)


def test_window_missing_or_garbled(tmp_path):
    with pytest.raises(SpiceError):
        bench.read_window(tmp_path / "none.json")
    (tmp_path / "w.json").write_text('{"pins": {"hold_ps": "x"}}')
    with pytest.raises(SpiceError):
        bench.read_window(tmp_path / "w.json")
    (tmp_path / "w.json").write_text('{"pins": {"hold_ps": -1, "setup_ps": 100}}')
    with pytest.raises(SpiceError):
        bench.read_window(tmp_path / "w.json")


def test_data_source_toggles_at_each_edge():
    line = bench.data_source("d8e", "d8e", [1e-9, 2e-9], 0)
    assert line.startswith("Vd8e d8e 0 pwl(0 {vdd*0} ")
    assert "1.025e-09 {vdd*1}" in line and "2.025e-09 {vdd*0}" in line


spec_window = importlib.util.spec_from_file_location("switch_window", ROOT / "designs" / "dac8" / "bench" / "window.py")
window = importlib.util.module_from_spec(spec_window)
spec_window.loader.exec_module(window)


def corner_file(folder, corner, hold, setup, netlists="schematic"):
    import json
    path = folder / f"{corner}.json"
    weights = {str(weight): {"hold_ps": hold, "setup_ps": setup} for weight in switch.WEIGHTS}
    path.write_text(json.dumps({"corner": corner, "netlists": netlists, "weights": weights}))
    return path


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_window_at_the_pins_takes_the_worst_corner(tmp_path, order):
    import json
    times = {"tt": (10, 50), "ss_hot": (0, 80.5), "ff_cold": (20, 40)}
    paths = [corner_file(tmp_path, corner, *times[corner]) for corner in order]
    window.combine(paths, tmp_path / "window.json")
    pins = json.loads((tmp_path / "window.json").read_text())["pins"]
    assert pins["hold_ps"] == 20 + window.SPINE_ALLOWANCE_PS
    assert pins["setup_ps"] == 80.5 + window.SETUP_MARGIN_PS
    assert bench.read_window(tmp_path / "window.json") == pytest.approx(
        ((20 + window.SPINE_ALLOWANCE_PS) * 1e-12, (80.5 + window.SETUP_MARGIN_PS) * 1e-12))


def test_window_without_every_corner_fails(tmp_path):
    paths = [corner_file(tmp_path, corner, 0, 50) for corner in ("tt", "ss_hot")]
    with pytest.raises(SpiceError, match="corners"):
        window.combine(paths, tmp_path / "window.json")


def from_moments(time, moments):
    sign = np.ones_like(time)
    for moment in moments:
        sign = sign * (1 - 2 * np.clip((time - moment + 20e-12) / 40e-12, 0.0, 1.0))
    return sign * 10e-6


@pytest.mark.parametrize("hold_ps, setup_ps", [(30, 60), (0, 150)])
def test_window_sweep_finds_hold_and_setup(tmp_path, hold_ps, setup_ps):
    time = np.arange(0, window.PERIODS * PERIOD, 2e-12)
    columns, probes, copies = [time, clock(time)], ["v(clk)"], []
    for weight in switch.WEIGHTS:
        for kind, offsets in (("h", window.HOLD_OFFSETS_PS), ("s", window.SETUP_OFFSETS_PS)):
            for offset in offsets:
                moments = []
                for n in range(1, window.PERIODS):
                    fall = n * PERIOD + PERIOD / 2
                    if kind == "h" and offset < hold_ps:
                        moments.append(n * PERIOD + (offset + 100) * 1e-12)
                    elif kind == "s" and offset < setup_ps:
                        moments.append(fall + (300 + setup_ps - offset) * 1e-12)
                    else:
                        moments.append(fall + 300e-12)
                columns.append(from_moments(time, moments))
                probes.append(f"i{weight}{kind}{offset}")
                copies.append((weight, kind, offset))
    write_waves(tmp_path / "waves.txt", columns)
    found = window.judge(tmp_path / "waves.txt", probes, copies, PERIOD, VDD)
    assert found == {weight: pytest.approx((hold_ps * 1e-12, setup_ps * 1e-12)) for weight in switch.WEIGHTS}


def test_window_from_mixed_netlists_fails(tmp_path):
    paths = [corner_file(tmp_path, "tt", 0, 50), corner_file(tmp_path, "ss_hot", 0, 80),
             corner_file(tmp_path, "ff_cold", 0, 40, netlists="extracted")]
    with pytest.raises(SpiceError, match="different netlists"):
        window.combine(paths, tmp_path / "window.json")


PAIR_NETLIST = """* two slices
.subckt dac8_switch2 D CLK S OUTP OUTN VDD VSS
X0 OUTP net_7 S VSS sg13_lv_nmos w=2u l=0.13u
X1 S net_9 OUTN VSS sg13_lv_nmos w=2u l=0.13u
X2 OUTP g_b S VSS sg13_lv_nmos w=2u l=0.13u
X3 OUTN g_c S VSS sg13_lv_nmos w=2u l=0.13u
X4 net_7 a VDD VDD sg13_lv_pmos w=2u l=0.13u
X5 OUTP a S VDD sg13_lv_pmos_not_a_pair
.ends
"""


def test_pair_gates_found_by_what_they_drive_in_either_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(PAIR_NETLIST.replace("X5 OUTP a S VDD sg13_lv_pmos_not_a_pair\n", ""))
    assert measure.pair_gates([tmp_path / "missing.spice", path], "dac8_switch2") == ["g_b", "g_c", "net_7", "net_9"]


def test_pair_gates_of_a_cell_in_no_netlist_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(PAIR_NETLIST)
    with pytest.raises(SpiceError, match="no netlist"):
        measure.pair_gates([path], "dac8_switch4")


def test_pair_gates_of_a_cell_without_a_pair_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(line for line in PAIR_NETLIST.splitlines() if " S VSS" not in line and "S VDD" not in line
                              and "OUTN VSS" not in line))
    with pytest.raises(SpiceError, match="no pair device"):
        measure.pair_gates([path], "dac8_switch2")


COUPLED = """.subckt dac8_switch8 D CLK S OUTP OUTN VDD VSS
C0 OUTP S 1.5e-15
C1 S OUTP 2f
C2 OUTN S 4f
C3 OUTP VSS 0.003p
.ends
"""


def test_coupling_sums_both_orders_and_units(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(COUPLED)
    assert measure.coupling([path], "dac8_switch8", "OUTP", "S") == pytest.approx(3.5e-15)
    assert measure.coupling([path], "dac8_switch8", "S", "OUTN") == pytest.approx(4e-15)
    assert measure.coupling([path], "dac8_switch8", "OUTP", "D") == 0.0


def test_coupling_of_a_garbled_capacitor_or_a_missing_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(COUPLED.replace("2f", "2 fF"))
    with pytest.raises(SpiceError, match="not read"):
        measure.coupling([path], "dac8_switch8", "OUTP", "S")
    with pytest.raises(SpiceError, match="no netlist"):
        measure.coupling([path], "dac8_switch4", "OUTP", "S")


POINT = {"gds_source": 1e-6, "c_x": 20e-15, "gm_cascode": 1e-4, "gds_cascode": 1e-6, "c_s": 5e-15,
         "gm_switch": 1e-3, "gds_switch": 2e-5, "gmb_cascode": 2e-5, "gmb_switch": 2e-4}


def test_hand_zhalf_takes_the_output_to_s_wiring_out_of_the_difference():
    from sadl.sizing import thesis
    frequency, lane_f = 100e6, 90e-15
    z_unit = thesis.unit_impedance(frequency, 1e6, 20e-15, 1e-4, 1e6, 5e-15 + lane_f / 8, 1e-3, 5e4,
                                   gmb2=2e-5, gmb3=2e-4)
    plain = bench.hand_zhalf(POINT, frequency, lane_f)
    assert plain == pytest.approx(abs(z_unit) / 8)
    coupled = bench.hand_zhalf(POINT, frequency, lane_f, c_os=3e-15)
    assert coupled == pytest.approx(1 / abs(8 / z_unit - 2j * np.pi * frequency * 3e-15))
    # the cell's admittance is capacitive, so the wiring's share taken out of it raises the impedance
    assert (8 / z_unit).imag > 0 and coupled > plain


def test_pair_gates_and_coupling_read_the_pieces_of_an_rc_extraction(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(""".subckt dac8_switch1 D CLK S OUTP OUTN VDD VSS
X0 OUTP__a_1 swp__a_2 S__b_3 VSS sg13_lv_nmos w=2u l=0.13u
X1 S__b_4 swn OUTN__c_5 VSS sg13_lv_nmos w=2u l=0.13u
R0 S__b_3 S__b_4 1.5
C0 OUTP__a_1 S__b_4 2f
C1 S OUTP 1f
C2 OUTPX S 4f
.ends
""")
    assert measure.pair_gates([path], "dac8_switch1") == ["swn", "swp__a_2"]
    assert measure.coupling([path], "dac8_switch1", "OUTP", "S") == pytest.approx(3e-15)

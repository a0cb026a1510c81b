import importlib.util
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sadl import array_bench, patterns
from sadl.spice import BenchSetup, SpiceError, load_corners, read_figures, run
from sadl.xschem import array_schematic

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
NETLIST = ROOT / "build" / "netlist" / "dac8_array.spice"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("array_bench", ROOT / "designs" / "dac8" / "bench" / "array.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_committed_schematic_is_the_generated_one(tmp_path):
    generator = importlib.util.spec_from_file_location("array_schematic", ROOT / "designs" / "dac8" / "xschem" / "array.py")
    module = importlib.util.module_from_spec(generator)
    generator.loader.exec_module(module)
    text = array_schematic(module.GRID, module.OUTPUTS, module.SIZING, body="VSS")
    assert (ROOT / "designs" / "dac8" / "xschem" / "dac8_array.sch").read_text() == text
    assert module.GRID == patterns.with_dummy_ring(patterns.dac8_array())


def _hand_sigma_pct():
    return array_bench.hand_sigma_pct(SIZING, 8)


def _currents(**changes):
    currents = dict.fromkeys(bench.UNARY, 80.0)
    currents.update(B2=40.0, B1=20.0, B0=10.0, SPARE=10.0)
    currents.update(changes)
    return currents


def test_ideal_cells_are_linear():
    result = bench.linearity(_currents())
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["full_scale_ma"] == pytest.approx(2.55)
    assert result["unary_spread_pct"] == pytest.approx(0)


def test_one_high_cell_by_hand():
    # U0 one LSB high: the full scale has 256 LSB of the 255 ideal, so the step from code 7 to 8
    # is 2 ideal LSB in a scale whose LSB is 256 / 255 of the ideal one
    result = bench.linearity(_currents(U0=90.0))
    lsb = 2560 / 255
    assert result["dnl_lsb"] == pytest.approx(20 / lsb - 1)
    assert result["full_scale_ma"] == pytest.approx(2.56)


@pytest.mark.parametrize("high, low", [("U3", "U20"), ("U20", "U3")])
def test_spread_in_both_orders(high, low):
    result = bench.linearity(_currents(**{high: 81.0, low: 79.0}))
    assert result["unary_spread_pct"] == pytest.approx(2 / 80 * 100)


def test_wiring_of_a_small_net(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text("* two resistors in series and one branch\n"
                       "R1 U0 U0__1 10\nR2 U0__1 U0__2 20\nR3 U0__1 U0__3 5\n"
                       "C1 U0__2 0 2f\nC2 U0 VSS 1.5f\nC3 U1__1 0 9f\n")
    largest_r, largest_c = bench.worst(bench.lanes(netlist, ["U0", "U1"]), ["U0", "U1"])
    assert largest_r == pytest.approx(30)
    assert largest_c == pytest.approx(9)


def test_wiring_refuses_a_garbled_capacitor(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text("C1 U0 0 lots\n")
    with pytest.raises(SpiceError, match="capacitor value not read"):
        bench.lanes(netlist, ["U0"])


def test_ports_missing(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt dac8_array U0 VBIAS VCAS VSS\n.ends\n")
    with pytest.raises(SpiceError, match="lacks ports U1"):
        array_bench.ports(netlist, "dac8_array", bench.HELD)


def test_no_array_in_netlist(tmp_path, capsys):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(SpiceError, match="no .subckt dac8_array"):
        array_bench.ports(netlist, "dac8_array", bench.HELD)


def test_source_nodes_of_an_extracted_netlist(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt dac8_array U0 VBIAS VCAS VSS\n"
                       "X0 mid VBIAS VSS__3 VSS sg13_lv_nmos w=5.45u l=2.18u\n"
                       "X1 mid2 VBIAS VSS VSS sg13_lv_nmos w=5.45u l=2.18u\n"
                       "X2 U0__1 VCAS mid VSS sg13_lv_nmos w=6u\n+ l=0.2u\n.ends\n")
    assert array_bench.source_nodes(netlist, "dac8_array", 2.18) == ["VSS__3"]


def test_source_nodes_by_number_and_inside_the_array_only(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt other A\nX9 mid VBIAS VSS__9 VSS sg13_lv_nmos w=5.45u l=2.18u\n.ends\n"
                       ".subckt dac8_array U0 VBIAS VCAS VSS\n"
                       "X0 mid VBIAS VSS__3 VSS sg13_lv_nmos w=5.45u l=2180n\n.ends\n")
    assert array_bench.source_nodes(netlist, "dac8_array", 2.18) == ["VSS__3"]
    with pytest.raises(SpiceError, match="no netlist"):
        array_bench.source_nodes(tmp_path / "none.spice", "dac8_array", 2.18)


def test_netlist_without_the_source_length_fails(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt dac8_array U0 VBIAS VCAS VSS\n"
                       "X0 mid VBIAS VSS VSS sg13_lv_nmos w=5.45u l=2.13u\n.ends\n")
    with pytest.raises(SpiceError, match="no sg13_lv_nmos of l=2.18u"):
        array_bench.source_nodes(netlist, "dac8_array", 2.18)


def test_hand_sigma_by_hand():
    sizing = {"matching": {"shares": {"source": 0.03, "cascode": 0.04}}}
    assert array_bench.hand_sigma_pct(sizing, 4) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="at least one unit"):
        array_bench.hand_sigma_pct(sizing, 0)


def test_schematic_bench_carries_the_unit_current(tmp_path):
    assert bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    figures = read_figures((tmp_path / "array.out").read_text(), ["u0_ua", "b0_ua", "vss_rise_mv"])
    unit = SIZING["stack"]["tt"]["unit_current_a"] * 1e6
    assert figures["u0_ua"] == pytest.approx(8 * unit, rel=1e-3)
    assert figures["b0_ua"] == pytest.approx(unit, rel=1e-3)
    assert figures["vss_rise_mv"] == 0


def test_schematic_bench_reads_no_lane_drop(tmp_path, capsys):
    assert bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    names = ["lane_drop_max_mv", "lane_drop_hand_mv", "lane_drop_u27_mv", "lane_drop_spare_mv"]
    assert read_figures(capsys.readouterr().out, names) == dict.fromkeys(names, 0)


def test_bench_fails_when_the_hand_drop_disagrees(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "hand_drop_mv", lambda *args: 0.5)
    assert bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert read_figures(output.out, ["lane_drop_max_mv", "lane_drop_hand_mv"]) == {"lane_drop_max_mv": 0,
                                                                                    "lane_drop_hand_mv": 0.5}
    assert "wrong nodes" in output.err


def test_simulated_drop_of_the_case_against_the_hand_solve(tmp_path):
    # The hand solve draws each cell's simulated current per unit, so the case's sizes need not
    # match sizing.json. The unit sizes are set to the case's only for the bench to find its devices.
    case = CASES / "array_lane_drop.spice"
    sizing = SIZING | {"cells": {"dac8_unit": {"M1": {"w": 5.45, "l": 2.18}, "M2": {"w": 6.0, "l": 0.2}}}}
    corner = load_corners(bench.LIMITS)["tt"]
    setup = BenchSetup(corner, corner.model_lines() + f".param vdd={corner.vdd:g}", [case], tmp_path)
    drains = array_bench.cascode_drains(case, "dac8_array", 0.2, {"B1": 2, "B0": 1})
    point = array_bench.read_operating_point(setup, sizing, "dac8_array", ["B1", "B0"], ["B1__2", "B1__3", "B0__1"])
    drops = bench.drops_mv(point.voltages, drains, point.level_v)
    resistors, _ = bench.by_net(*bench.parasitics(case))
    for cell, units in (("B1", 2), ("B0", 1)):
        unit_a = point.currents[cell] / units * 1e-6
        assert drops[cell] == pytest.approx(bench.hand_drop_mv(resistors[cell], cell, drains[cell], unit_a), rel=0.01)
    assert drops["B1"] == pytest.approx(4.0 * point.currents["B1"] / 20, rel=0.01)


def test_unknown_corner_fails(tmp_path, capsys):
    assert bench.main(["--corner", "nocorner", "--folder", str(tmp_path)]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_sigma_row_held_to_the_hand_figure():
    rows = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "array_cell_sigma")
    assert row["max"] == round(1.25 * _hand_sigma_pct(), 2)


def test_monte_carlo_of_the_unary_cells_against_pelgrom(tmp_path):
    # 20 samples of the schematic array at ff_cold, the cells pooled: 620 cell errors
    corner = load_corners(bench.LIMITS)["ff_cold"]
    bias, stack = SIZING["bias"]["ff_cold"], SIZING["stack"]["ff_cold"]
    order = array_bench.ports(NETLIST, "dac8_array", bench.HELD)
    text = array_bench.deck("dac8_array", order, bench.HELD, bias["vbias_v"], bias["vcas_v"], stack["s_v"], [])
    text = text.replace("option klu\nop\n", "option klu\nsetseed 7\nrepeat 20\nreset\nop\n")
    text = text.replace("print vss_rise_mv\n", "print vss_rise_mv\nend\n")
    (tmp_path / "bench.inc").write_text(corner.model_lines(mismatch=True) + f".param vdd={corner.vdd:g}\n"
                                        f".include {NETLIST}\n")
    output = run(text, tmp_path, "monte_carlo")
    names = [f"{name.lower()}_ua" for name in bench.UNARY]
    samples = []
    for block in output.split("vss_rise_mv =")[:-1]:
        values = dict(line.replace(" ", "").split("=") for line in block.splitlines()
                      if "=" in line and line.split("=")[0].strip() in names)
        samples.append([float(values[name]) for name in names])
    cells = np.array(samples)
    assert cells.shape == (20, 31)
    errors = cells / cells.mean(axis=1, keepdims=True) - 1
    sigma = 100 * errors.std(ddof=1) / math.sqrt(1 - 1 / 31)
    print(f"unary cell sigma {sigma:.3f} percent, hand figure {_hand_sigma_pct():.3f} percent")
    assert 0.8 * _hand_sigma_pct() < sigma < 1.25 * _hand_sigma_pct(), f"{sigma:.3f} against {_hand_sigma_pct():.3f}"

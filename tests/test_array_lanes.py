import importlib.util
from pathlib import Path

import pytest

from sadl import array_bench
from sadl.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("dac8_array_bench", ROOT / "designs" / "dac8" / "bench" / "array.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def _write(tmp_path, text):
    netlist = tmp_path / "array.spice"
    netlist.write_text(text)
    return netlist


def test_lanes_by_hand():
    # U0 farthest at U0__2 (10 + 20 ohm), U1 at U1__2 (40 || 40 + 1500 ohm); C4 couples both
    found = bench.lanes(CASES / "array_lanes.spice", ["U0", "U1", "B0"])
    assert found["U0"] == pytest.approx((30, 2 + 1.5 + 3))
    assert found["U1"] == pytest.approx((1520, 10 + 3))
    assert found["B0"] == pytest.approx((0, 4))


@pytest.mark.parametrize("first, second", [("U0", "U1"), ("U1", "U0")])
def test_worse_net_in_both_orders(tmp_path, first, second):
    text = (CASES / "array_lanes.spice").read_text()
    swapped = text.replace("U0", "@").replace("U1", "U0").replace("@", "U1") if first == "U1" else text
    found = bench.lanes(_write(tmp_path, swapped), ["U0", "U1"])
    assert found[second] == pytest.approx((1520, 13))
    assert bench.worst(found, ["U0", "U1"]) == pytest.approx((1520, 13))


@pytest.mark.parametrize("high, low", [("U3", "U20"), ("U20", "U3")])
def test_resistance_and_capacitance_picked_apart(high, low):
    found = {high: (30.0, 9.0), low: (10.0, 12.0)}
    assert bench.worst(found, [high, low]) == (30.0, 12.0)
    assert bench.worst(found, [low, high]) == (30.0, 12.0)


def test_worst_of_no_nets_fails():
    with pytest.raises(ValueError, match="no nets"):
        bench.worst({}, [])


@pytest.mark.parametrize("high", ["U3", "U20"])
def test_weight_figures(high):
    found = dict.fromkeys(bench.HELD, (10.0, 5.0))
    found[high] = (50.0, 40.0)
    found.update(B2=(80.0, 1.0), B1=(2.0, 60.0), B0=(3.0, 4.0), SPARE=(90.0, 70.0))
    figures = bench.lane_figures(found)
    assert (figures["lane_r_w8_ohm"], figures["lane_c_w8_ff"]) == (50.0, 40.0)
    assert (figures["lane_r_w4_ohm"], figures["lane_c_w4_ff"]) == (80.0, 1.0)
    assert (figures["lane_r_w2_ohm"], figures["lane_c_w2_ff"]) == (2.0, 60.0)
    assert (figures["lane_r_w1_ohm"], figures["lane_c_w1_ff"]) == (3.0, 4.0)
    assert (figures["wire_r_max_ohm"], figures["wire_c_max_ff"]) == (90.0, 70.0)
    assert figures[f"lane_r_{high.lower()}_ohm"] == 50.0
    assert sorted(figures) == sorted(bench.LANE_FIGURES)


def test_net_names_that_share_a_prefix(tmp_path):
    netlist = _write(tmp_path, "R1 U1 U1__1 10\nR2 U10 U10__1 99\nC1 U10__1 0 5f\n")
    found = bench.lanes(netlist, ["U1", "U10"])
    assert found["U1"] == pytest.approx((10, 0))
    assert found["U10"] == pytest.approx((99, 5))


def test_schematic_lanes_read_zero(tmp_path):
    netlist = _write(tmp_path, ".subckt dac8_array U0 VBIAS VCAS VSS\n"
                               "XM1 U0 VBIAS VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert bench.lanes(netlist, ["U0"]) == {"U0": (0.0, 0.0)}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist .*none.spice"):
        bench.lanes(tmp_path / "none.spice", ["U0"])


def test_bench_on_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.inc"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
    assert "none.spice" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [("array_lanes_garbled_r", "resistor value not read"),
                                           ("array_lanes_garbled_c", "capacitor value not read"),
                                           ("array_lanes_short_r", "R line with too few fields")])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(SpiceError, match=message):
        bench.lanes(CASES / f"{case}.spice", ["U0"])


def test_short_capacitor_line_fails(tmp_path):
    with pytest.raises(SpiceError, match="C line with too few fields"):
        bench.lanes(_write(tmp_path, "C1 U0 0\n"), ["U0"])


@pytest.mark.parametrize("value", ["0", "-1", "0k"])
def test_non_positive_resistor_fails(tmp_path, value):
    with pytest.raises(SpiceError, match="resistor of"):
        bench.lanes(_write(tmp_path, f"R1 U0 U0__1 {value}\n"), ["U0"])


def test_small_resistor_is_read(tmp_path):
    assert bench.lanes(_write(tmp_path, "R1 U0 U0__1 1m\n"), ["U0"])["U0"] == pytest.approx((1e-3, 0))


def test_negative_capacitor_fails(tmp_path):
    with pytest.raises(SpiceError, match="capacitor of"):
        bench.lanes(_write(tmp_path, "C1 U0 0 -1f\n"), ["U0"])


def test_zero_capacitor_is_read(tmp_path):
    assert bench.lanes(_write(tmp_path, "C1 U0 0 0\n"), ["U0"])["U0"] == (0.0, 0.0)


def test_piece_off_the_port_fails(tmp_path):
    netlist = _write(tmp_path, "R1 U0 U0__1 10\nR2 U0__2 U0__3 10\n")
    with pytest.raises(SpiceError, match="U0__2, U0__3 not joined to the port"):
        bench.lanes(netlist, ["U0"])


# lane drop

DROP_UNITS = {"B1": 2, "B0": 1}
UNIT_A = 10e-6


def _drop_case(tmp_path, old, new):
    text = (CASES / "array_lane_drop.spice").read_text()
    assert old in text
    return _write(tmp_path, text.replace(old, new))


def _drains(netlist):
    return array_bench.cascode_drains(netlist, "dac8_array", 0.2, DROP_UNITS)


def test_cascode_drains_of_the_case():
    assert _drains(CASES / "array_lane_drop.spice") == {"B1": ["B1__2", "B1__3"], "B0": ["B0__1"]}


def test_hand_drop_by_hand():
    resistors, _ = bench.by_net(*bench.parasitics(CASES / "array_lane_drop.spice"))
    drains = _drains(CASES / "array_lane_drop.spice")
    assert bench.hand_drop_mv(resistors["B1"], "B1", drains["B1"], UNIT_A) == pytest.approx(4.0)
    assert bench.hand_drop_mv(resistors["B0"], "B0", drains["B0"], UNIT_A) == pytest.approx(1.5)


def test_hand_drop_of_two_units_on_one_node():
    # 20 uA through R1 and R3 in series: 300 ohm * 20 uA
    resistors, _ = bench.by_net(*bench.parasitics(CASES / "array_lane_drop.spice"))
    assert bench.hand_drop_mv(resistors["B1"], "B1", ["B1__3", "B1__3"], UNIT_A) == pytest.approx(6.0)


def test_hand_drop_on_the_port_is_zero():
    assert bench.hand_drop_mv([], "U0", ["U0"] * 8, UNIT_A) == 0


def test_hand_drop_off_the_lane_fails():
    resistors, _ = bench.by_net(*bench.parasitics(CASES / "array_lane_drop.spice"))
    with pytest.raises(SpiceError, match="B1: drain B1__9 not on the lane's resistors"):
        bench.hand_drop_mv(resistors["B1"], "B1", ["B1__2", "B1__9"], UNIT_A)


def test_hand_drop_without_drains_fails():
    with pytest.raises(SpiceError, match="no drains"):
        bench.hand_drop_mv([], "U0", [], UNIT_A)


def test_missing_cascode_drain_fails(tmp_path):
    netlist = _drop_case(tmp_path, "X6 B1__3 VCAS mid2 VSS sg13_lv_nmos w=6u\n+ l=0.2u\n", "")
    with pytest.raises(SpiceError, match="B1 has 1, not 2"):
        _drains(netlist)


def test_one_cascode_drain_too_many_fails(tmp_path):
    netlist = _drop_case(tmp_path, ".ends", "X9 B0__3 VCAS mid3 VSS sg13_lv_nmos w=6u l=0.2u\n.ends")
    with pytest.raises(SpiceError, match="B0 has 2, not 1"):
        _drains(netlist)


def test_device_of_another_length_is_no_cascode(tmp_path):
    netlist = _drop_case(tmp_path, ".ends", "X9 B0__3 VCAS mid3 VSS sg13_lv_nmos w=6u l=0.25u\n.ends")
    assert _drains(netlist)["B0"] == ["B0__1"]


def test_cascode_outside_the_array_is_not_counted(tmp_path):
    netlist = _drop_case(tmp_path, ".ends", ".ends\n.subckt other B0 VCAS\nX9 B0 VCAS mid VSS sg13_lv_nmos w=6u l=0.2u\n.ends")
    assert _drains(netlist)["B0"] == ["B0__1"]


def test_garbled_cascode_length_fails(tmp_path):
    netlist = _drop_case(tmp_path, "X7 B0__1 VCAS mid3 VSS sg13_lv_nmos w=6u l=0.2u",
                         "X7 B0__1 VCAS mid3 VSS sg13_lv_nmos w=6u l=0.2q")
    with pytest.raises(SpiceError, match="device length not read"):
        _drains(netlist)


def test_cascode_without_a_length_fails(tmp_path):
    netlist = _drop_case(tmp_path, "X7 B0__1 VCAS mid3 VSS sg13_lv_nmos w=6u l=0.2u",
                         "X7 B0__1 VCAS mid3 VSS sg13_lv_nmos w=6u")
    with pytest.raises(SpiceError, match="device line without one l="):
        _drains(netlist)


def test_drains_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(SpiceError, match="no netlist .*none.spice"):
        array_bench.cascode_drains(tmp_path / "none.spice", "dac8_array", 0.2, DROP_UNITS)


def test_drains_of_another_cell_fail():
    with pytest.raises(SpiceError, match="B1 has 0, not 2"):
        array_bench.cascode_drains(CASES / "array_lane_drop.spice", "dac8_unit", 0.2, DROP_UNITS)


def test_garbled_resistor_of_the_drop_case_fails():
    with pytest.raises(SpiceError, match="resistor value not read"):
        bench.by_net(*bench.parasitics(CASES / "array_lane_drop_garbled_r.spice"))


def test_drops_from_node_voltages():
    voltages = {"B1__2": 0.4975, "B1__3": 0.496, "B0__1": 0.4985}
    drops = bench.drops_mv(voltages, {"B1": ["B1__2", "B1__3"], "B0": ["B0__1"]}, 0.5)
    assert drops == pytest.approx({"B1": 4.0, "B0": 1.5})


def test_drop_without_its_voltage_fails():
    with pytest.raises(SpiceError, match="no voltage read for drain B1__3"):
        bench.drops_mv({"B1__2": 0.4975}, {"B1": ["B1__2", "B1__3"]}, 0.5)


def test_cell_without_drains_fails():
    with pytest.raises(SpiceError, match="no drains for B0"):
        bench.drops_mv({}, {"B0": []}, 0.5)


@pytest.mark.parametrize("high, low", [("U3", "U20"), ("U20", "U3")])
def test_worst_cell_in_both_orders(high, low):
    drops = {high: 3.2, low: 2.0}
    assert bench.worst_cell(drops, [high, low]) == (high, 3.2)
    assert bench.worst_cell(drops, [low, high]) == (high, 3.2)


def test_worst_cell_of_no_cells_fails():
    with pytest.raises(ValueError, match="no cells"):
        bench.worst_cell({}, [])


@pytest.mark.parametrize("high", ["U3", "U20"])
def test_drop_figures(high):
    drops = dict.fromkeys(bench.HELD, 1.0)
    drops.update({high: 3.2, "B2": 1.1, "B1": 0.7, "B0": 0.6, "SPARE": 0.65})
    figures = bench.drop_figures(drops)
    assert figures["lane_drop_max_mv"] == 3.2
    assert figures["lane_drop_w8_mv"] == 3.2
    assert (figures["lane_drop_w4_mv"], figures["lane_drop_w2_mv"], figures["lane_drop_w1_mv"]) == (1.1, 0.7, 0.6)
    assert figures[f"lane_drop_{high.lower()}_mv"] == 3.2
    assert sorted(figures) == sorted(name for name in bench.DROP_FIGURES if name != "lane_drop_hand_mv")


@pytest.mark.parametrize("hand", [9.01, 11.11])
@pytest.mark.parametrize("measured_first", [True, False])
def test_drops_just_inside_agree(hand, measured_first):
    # 10 percent of the larger reaches down to 9 and up to 11.11 from 10
    measured, hand = (10.0, hand) if measured_first else (hand, 10.0)
    bench.check_agreement(measured, hand)


@pytest.mark.parametrize("hand", [8.99, 11.12])
@pytest.mark.parametrize("measured_first", [True, False])
def test_drops_just_outside_disagree(hand, measured_first):
    measured, hand = (10.0, hand) if measured_first else (hand, 10.0)
    with pytest.raises(SpiceError, match="more than 10% apart"):
        bench.check_agreement(measured, hand)


@pytest.mark.parametrize("measured, hand", [(0.1, 0.0), (0.0, 0.1), (0.05, 0.09)])
def test_drops_below_the_noise_pass(measured, hand):
    bench.check_agreement(measured, hand)


@pytest.mark.parametrize("measured, hand", [(0.11, 0.0), (0.0, 0.11), (-5.0, 0.05)])
def test_drops_just_above_the_noise_fail(measured, hand):
    with pytest.raises(SpiceError, match="more than 10% apart"):
        bench.check_agreement(measured, hand)


def test_read_voltages():
    text = "b1_ua = 2.0e+01\nv(xarray.b1__3) = 5.047640e-01\nv(b0) = 5.087640e-01\n"
    assert array_bench.read_voltages(text, ["xarray.b1__3", "b0"]) == {"xarray.b1__3": 0.504764, "b0": 0.508764}


@pytest.mark.parametrize("text, message", [("v(b0) = 5.0e-01\n", "missing from the ngspice output: xarray.b1__3"),
                                           ("v(xarray.b1__3) = nan\nv(b0) = 0.5\n", "not a number")])
def test_missing_or_garbled_voltage_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        array_bench.read_voltages(text, ["xarray.b1__3", "b0"])


def test_probes_in_the_deck():
    order = ["B1", "B0", "VBIAS", "VCAS", "VSS"]
    probes = [array_bench.probe(node, order) for node in ["B1__3", "B0"]]
    assert probes == ["xarray.b1__3", "b0"]
    text = array_bench.deck("dac8_array", order, ["B1", "B0"], 0.36, 0.62, 0.5, [], probes)
    assert "print v(xarray.b1__3) v(b0)\n" in text


@pytest.mark.parametrize("text, microns", [("0.2u", 0.2), ("0.2um", 0.2), ("200n", 0.2), ("2e-7", 0.2), (".2U", 0.2),
                                           ("0.2m", 200)])
def test_device_lengths(text, microns):
    assert array_bench._length_um(text, text) == pytest.approx(microns)


@pytest.mark.parametrize("text", ["0.2x", "u", "1e", "-0.2u", ""])
def test_garbled_device_lengths_fail(text):
    with pytest.raises(SpiceError, match="device length not read"):
        array_bench._length_um(text, text)

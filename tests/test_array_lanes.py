import importlib.util
from pathlib import Path

import pytest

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
    assert sorted(figures) == sorted(bench.FIGURES[6:])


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


@pytest.mark.parametrize("text, unit, value", [("1.5k", "ohm", 1500), ("2MEG", "ohm", 2e6), ("10m", "ohm", 0.01),
                                               ("3kohm", "ohm", 3000), ("4e-15", "f", 4e-15), ("2fF", "f", 2e-15),
                                               ("2F", "f", 2e-15), (".5p", "f", 5e-13)])
def test_spice_values(text, unit, value):
    assert bench._value(text, unit, "part") == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.5x", "k", "1.2.3", "nan", "inf", "10kfoo", "1e", ""])
def test_garbled_values_fail(text):
    with pytest.raises(SpiceError, match="part value not read"):
        bench._value(text, "ohm", "part")

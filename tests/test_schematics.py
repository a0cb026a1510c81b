import json
from pathlib import Path

import pytest

from sadl.netlist import NetlistError, read_devices, size_mismatches, spice_um
from sadl.xschem import rppd_value

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("cell", ["dac8_unit", "dac8_switch"])
def test_schematic_sizes_equal_layout(generator, cell):
    devices = read_devices(ROOT / "build" / "netlist" / f"{cell}.spice", cell)
    assert size_mismatches(devices, generator.SIZES[cell]) == []
    assert {device["model"] for device in devices.values()} == {"sg13_lv_nmos"}


def test_wider_device_is_caught():
    devices = read_devices(CASES / "dac8_unit_wide.spice", "dac8_unit")
    assert devices["M1"]["w"] == pytest.approx(1.41)
    drawn = {"M1": {"w": 1.4, "l": 2.0}, "M2": {"w": 0.5, "l": 0.13}}
    assert size_mismatches(devices, drawn) == ["M1 w: netlist 1.41 um, layout 1.4 um"]


def test_missing_and_extra_devices():
    netlist = {"M1": {"w": 1.0, "l": 1.0, "ng": 1, "m": 1}}
    sizes = {"M2": {"w": 1.0, "l": 1.0}}
    assert size_mismatches(netlist, sizes) == ["M1 is in the netlist only", "M2 is not in the netlist"]


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="not read"):
        read_devices(CASES / "dac8_unit_garbled.spice", "dac8_unit")


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        read_devices(tmp_path / "none.spice", "dac8_unit")
    with pytest.raises(NetlistError, match="no .subckt dac8_switch"):
        read_devices(CASES / "dac8_unit_wide.spice", "dac8_switch")


def test_tie_left_out_of_sizes():
    devices = read_devices(CASES / "dac8_unit_tied.spice", "dac8_unit")
    assert sorted(devices) == ["M1", "M2"]
    drawn = {"M1": {"w": 1.4, "l": 2.0}, "M2": {"w": 0.5, "l": 0.13}}
    assert size_mismatches(devices, drawn) == []


@pytest.mark.parametrize("cell", ["dac8_unit", "dac8_switch"])
def test_both_netlists_carry_the_tie(cell):
    simulation = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines()
    lvs = (ROOT / "build" / "netlist-lvs" / f"{cell}.spice").read_text().splitlines()
    assert [line for line in simulation if " ptap1 " in line] == [
        "XR1 VSS sub ptap1 R=262.8 w=0.78e-6 l=0.78e-6"]
    assert [line for line in lvs if " ptap1 " in line] == [
        "RR1 VSS sub ptap1 A=6.084e-13 P=3.12e-06"]
    devices = sorted(line.split()[0] for line in lvs if line.startswith(("M", "R", "X")))
    assert devices == ["MM1", "MM2", "RR1"]


def test_load_schematic_follows_sizing():
    segment = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())["load"]["segment"]
    devices = read_devices(ROOT / "build" / "netlist" / "dac8_load.spice", "dac8_load")
    assert sorted(devices) == ["RDUM", "RN", "RP"]
    for name, count in (("RP", segment["count"]), ("RN", segment["count"]), ("RDUM", 2)):
        assert devices[name]["model"] == "rppd"
        assert devices[name]["w"] == pytest.approx(segment["w_um"])
        assert devices[name]["l"] == pytest.approx(segment["l_um"])
        assert devices[name]["m"] == count


@pytest.mark.parametrize("text, um", [("5e-6", 5.0), ("13.2e-6", 13.2), ("5u", 5.0), ("150n", 0.15)])
def test_spice_lengths(text, um):
    assert spice_um(text) == pytest.approx(um)


def test_spice_length_garbled_fails():
    with pytest.raises(ValueError):
        spice_um("5um")


def test_load_values_follow_the_symbol_formula():
    # the LVS netlist carries value= as written in the schematic
    lines = (ROOT / "build" / "netlist-lvs" / "dac8_load.spice").read_text().splitlines()
    devices = read_devices(ROOT / "build" / "netlist" / "dac8_load.spice", "dac8_load")
    values = {line.split()[0][2:]: float(line.split()[3]) for line in lines if line.startswith("RR") and "rppd" in line}
    assert sorted(values) == ["DUM", "N", "P"]
    for name, value in values.items():
        device = devices[f"R{name}"]
        hand = rppd_value(device["w"] * 1e-6, device["l"] * 1e-6, device["m"])
        assert value == pytest.approx(hand, abs=0.05), name


@pytest.mark.parametrize("m, ohm", [(1, 699.58), (2, 349.79), (6, 116.60)])
def test_rppd_value_by_hand(m, ohm):
    # 70e-6 / 5e-6 + 260 x 13.2 / 5.006
    assert rppd_value(5e-6, 13.2e-6, m) == pytest.approx(ohm, abs=0.01)

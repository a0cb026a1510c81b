from pathlib import Path

import pytest

from sadl.netlist import NetlistError, read_devices, size_mismatches

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("cell", ["dac8_unit", "dac8_switch"])
def test_schematic_sizes_equal_layout(generator, cell):
    devices = read_devices(ROOT / "build" / "netlist" / f"{cell}.spice", cell)
    assert size_mismatches(devices, generator.SIZES[cell]) == []
    assert {device["model"] for device in devices.values()} == {"sg13_lv_nmos"}


def test_wider_device_is_caught(generator):
    devices = read_devices(CASES / "dac8_unit_wide.spice", "dac8_unit")
    assert devices["M1"]["w"] == pytest.approx(1.41)
    assert size_mismatches(devices, generator.SIZES["dac8_unit"]) == [
        "M1 w: netlist 1.41 um, layout 1.4 um"]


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

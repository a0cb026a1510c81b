import json
import tomllib
from pathlib import Path

import pytest

from sadl.netlist import read_devices, size_mismatches
from sadl.sizing import cell, switch
from sadl.xschem import mos_schematic

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
TABLE = tomllib.loads((ROOT / "designs" / "dac8" / "targets.toml").read_text())["switch"]
PAIR = SIZING["cells"]["dac8_switch"]["M1"]


def devices(weight, table=TABLE):
    return {device.name: device for device in switch.devices(weight, table, PAIR["w"], PAIR["l"])}


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_pair_is_weight_times_the_1_lsb_pair(weight):
    found = devices(weight)
    for name in ("M1", "M2"):
        copies = switch.scaled(found.values(), name)
        assert [(device.w, device.l, device.m) for device in copies] == [(PAIR["w"], PAIR["l"], 1)] * weight
    for index in range(1, weight + 1):
        assert (found[f"M1_{index}"].drain, found[f"M1_{index}"].gate, found[f"M1_{index}"].source) == (
            "OUTP", f"swp_{index}", "S")
        assert (found[f"M2_{index}"].drain, found[f"M2_{index}"].gate, found[f"M2_{index}"].source) == (
            "OUTN", f"swn_{index}", "S")


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_each_slice_drives_its_own_pair(weight):
    found = devices(weight)
    for index in range(1, weight + 1):
        assert {found[f"MOA{kind}_{index}"].gate for kind in "PN"} == {f"pa_{index}"}
        assert {found[f"MOA{kind}_{index}"].drain for kind in "PN"} == {f"swp_{index}"}
        assert {found[f"MPB{kind}_{index}"].drain for kind in "PN"} == {f"pb_{index}"}
    for index in range(weight + 1, switch.HEAVIEST + 1):
        assert {found[f"MXA{kind}_{index}"].drain for kind in "PN"} == {f"xpa_{index}"}
        assert {found[f"MXOA{kind}_{index}"].gate for kind in "PN"} == {f"xpa_{index}"}
        assert {found[f"MXOB{kind}_{index}"].drain for kind in "PN"} == {f"xswn_{index}"}
        assert found[f"MXOAP_{index}"].body == switch.well(index)
        assert f"M1_{index}" not in found


def test_slice_nets_name_their_part():
    assert [switch.net(name) for name in ("pa_3", "xpb_7", "a", "swp_", "kf")] == ["pa", "xpb", "a", "swp_", "kf"]


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_latch_nodes_see_eight_pre_drivers_in_every_weight(weight):
    found = devices(weight)
    for node in ("a", "ab"):
        on_node = [device for device in found.values() if device.gate == node and device.kind == "pmos"
                   and device.name.startswith(("MP", "MX"))]
        assert sum(device.m for device in on_node) == switch.HEAVIEST


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_scaled_devices_are_copies_of_the_1_lsb_device(weight):
    one, this = devices(1), devices(weight)
    for name in ("MPAP", "MPAN", "MOAP", "MOAN", "MOBP", "MOBN", "M1", "M2"):
        ones, these = switch.scaled(one.values(), name), switch.scaled(this.values(), name)
        assert {device.w for device in these} == {device.w for device in ones}
        assert sum(device.m for device in these) == weight * sum(device.m for device in ones)
    for name in ("MCKP", "MTAP", "MKH", "MKF", "MD0N"):
        assert this[name] == one[name]


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_each_slice_pmos_on_its_own_well(weight):
    found = devices(weight)
    for name in ("MPAP", "MPBP", "MOAP", "MOBP"):
        assert [device.body for device in switch.scaled(found.values(), name)] == [
            switch.well(index) for index in range(1, weight + 1)]
    for name in ("MXAP", "MXBP"):
        assert [device.body for device in switch.scaled(found.values(), name)] == [
            switch.well(index) for index in range(weight + 1, switch.HEAVIEST + 1)]
    assert found["MCKP"].body == switch.well(0)


def test_clocked_gates_make_the_latch_transparent_while_clk_is_low():
    found = devices(8)
    assert found["MTAP"].gate == found["MTBP"].gate == found["MKF"].gate == "CLK"
    assert found["MTAN"].gate == found["MTBN"].gate == found["MKH"].gate == "clkb"
    assert (found["MCKP"].gate, found["MCKP"].drain) == ("CLK", "clkb")


def test_no_dummy_gates_in_the_8_lsb_cell():
    assert not [name for name in devices(8) if name.startswith("MX")]


@pytest.mark.parametrize("key, value", [("driver_p_um", 0), ("driver_p_um", -1.0), ("l_um", True),
                                        ("clock_n_um", "0.5")])
def test_bad_sizes_refused(key, value):
    with pytest.raises(switch.SwitchError, match=key):
        devices(1, dict(TABLE, **{key: value}))


def test_missing_table_or_key_refused():
    with pytest.raises(switch.SwitchError, match="no \\[switch\\]"):
        switch.devices(1, None, 2.0, 0.13)
    table = dict(TABLE)
    del table["keeper_p_um"]
    with pytest.raises(switch.SwitchError, match="keeper_p_um"):
        devices(1, table)


def test_unknown_weight_refused():
    with pytest.raises(switch.SwitchError, match="weight 3"):
        devices(3)


def test_sizing_json_carries_what_the_table_gives():
    # the part of `make sizing` that writes the switch cells, on the committed pair
    targets = cell.load_targets(ROOT / "designs" / "dac8" / "targets.toml")
    expected = cell.switch_cells(targets, PAIR["w"], PAIR["l"])
    assert {name: SIZING["cells"][name] for name in expected} == json.loads(json.dumps(cell._rounded(expected)))


def test_targets_without_a_switch_table_refused(tmp_path):
    text = (ROOT / "designs" / "dac8" / "targets.toml").read_text()
    start = text.index("[switch]")
    (tmp_path / "targets.toml").write_text(text[:start] + text[text.index("[output]"):])
    with pytest.raises(cell.SizingError, match="switch"):
        cell.load_targets(tmp_path / "targets.toml")


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_schematic_netlist_equals_sizing(weight):
    name = switch.cell_name(weight)
    found = read_devices(ROOT / "build" / "netlist" / f"{name}.spice", name)
    assert size_mismatches(found, SIZING["cells"][name]) == []
    assert {device["model"] for device in found.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


@pytest.mark.parametrize("weight", switch.WEIGHTS)
def test_committed_schematic_is_what_the_writer_gives(weight, tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("switch_schematics", ROOT / "designs" / "dac8" / "xschem" / "switch.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    writer.write(folder=tmp_path)
    name = f"{switch.cell_name(weight)}.sch"
    assert (tmp_path / name).read_text() == (ROOT / "designs" / "dac8" / "xschem" / name).read_text()


def test_netlist_with_other_copies_is_caught():
    found = {"M1": {"w": 2.0, "l": 0.13, "ng": 1, "m": 4}}
    assert size_mismatches(found, {"M1": {"w": 2.0, "l": 0.13, "m": 8}}) == ["M1 m: netlist 4, layout 8"]


def test_pmos_drawn_with_its_drain_below():
    device = switch.Device("MP", "pmos", "out", "in", "VDD", "well", 1.0, 0.13, 1, 3)
    text = mos_schematic([("VDD", "inout")], [device], [("R2", "VDD", "well", "ntap1")])
    assert "sg13g2_pr/sg13_lv_pmos.sym" in text and "m=3" in text and "sg13g2_pr/ntap1.sym" in text
    assert "C {devices/lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=out}" in text
    assert "C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}" in text

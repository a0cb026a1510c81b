import importlib.util
import json
import tomllib
from pathlib import Path

import pytest

from sadl.netlist import read_devices, size_mismatches
from sadl.sizing import bias, cell

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
TABLE = tomllib.loads((ROOT / "designs" / "dac8" / "targets.toml").read_text())["bias"]
UNIT = bias.Unit(6.39, 2.13, 4.0, 0.2)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(table=TABLE):
    return {device.name: device for device in bias.devices(table, UNIT, 4.0, 1.0)}


def test_iref_is_replica_and_sink_units():
    assert bias.iref_a(TABLE, 10e-6) == pytest.approx(90e-6)
    assert SIZING["reference"]["iref_a"] == pytest.approx(90e-6)


def test_replica_sink_and_copy_nets():
    found = devices()
    replica = [found[f"MR{index}C"] for index in range(1, 9)]
    assert {(device.drain, device.gate) for device in replica} == {("IREF", "VCAS")}
    assert (found["MK1C"].drain, found["MK1C"].gate) == ("VBIAS", "VCAS")
    assert (found["MC1C"].drain, found["MC1C"].gate) == ("pg", "IREF")
    assert {found[f"M{kind}S"].gate for kind in ("R1", "K1", "C1")} == {"VBIAS"}
    assert (found["ML"].drain, found["ML"].gate, found["ML"].source) == ("IREF", "IREF", "VBIAS")


def test_feed_carries_one_finger_a_diode_finger():
    found = devices()
    assert found["MPF"].ng == found["MD"].ng == TABLE["diode_fingers"]
    assert found["MPF"].w / found["MPF"].ng == pytest.approx(found["MPD"].w / found["MPD"].ng)
    assert (found["MPF"].drain, found["MPF"].gate, found["MPF"].body) == ("VCAS", "pg", bias.WELL)
    assert (found["MD"].drain, found["MD"].gate, found["MD"].source) == ("VCAS", "VCAS", "VSS")


@pytest.mark.parametrize("key, value", [("replica_units", 0), ("diode_fingers", 2.5), ("shift_w_um", -1.0),
                                        ("mim_um", True), ("vcas_mims", "8")])
def test_bad_table_refused(key, value):
    with pytest.raises(bias.BiasError, match=key):
        bias.read_table(TABLE | {key: value})


def test_missing_table_or_key_refused():
    with pytest.raises(bias.BiasError, match="no \\[bias\\]"):
        bias.read_table(None)
    table = dict(TABLE)
    del table["sink_units"]
    with pytest.raises(bias.BiasError, match="sink_units"):
        bias.read_table(table)


def test_sizing_json_carries_what_the_table_gives():
    targets = cell.load_targets(ROOT / "designs" / "dac8" / "targets.toml")

    class Candidate:
        source_w, source_l = SIZING["cells"]["dac8_unit"]["M1"]["w"], SIZING["cells"]["dac8_unit"]["M1"]["l"]
        cascode_w, cascode_l = SIZING["cells"]["dac8_unit"]["M2"]["w"], SIZING["cells"]["dac8_unit"]["M2"]["l"]
        feed_w, feed_l = SIZING["feed"]["w_um"], SIZING["feed"]["l_um"]

    sizes, iref = cell.bias_cell(targets, Candidate, SIZING["cell"]["unit_a"])
    assert SIZING["cells"][bias.CELL] == json.loads(json.dumps(cell._rounded(sizes)))
    assert SIZING["reference"]["iref_a"] == pytest.approx(iref)


def test_schematic_netlist_equals_sizing():
    found = read_devices(ROOT / "build" / "netlist" / f"{bias.CELL}.spice", bias.CELL)
    # the dummy units and dummy MiM units of the rings are the layout's, not the sizing's
    live = {name: device for name, device in found.items() if not name.startswith(("MX", "CX"))}
    assert size_mismatches(live, SIZING["cells"][bias.CELL]) == []


def test_committed_schematic_is_what_the_writer_gives(tmp_path):
    writer = load("bias_schematic", ROOT / "designs" / "dac8" / "xschem" / "bias.py")
    writer.write(folder=tmp_path)
    name = f"{bias.CELL}.sch"
    assert (tmp_path / name).read_text() == (ROOT / "designs" / "dac8" / "xschem" / name).read_text()


# bench script
BENCH = load("bias_bench_script", ROOT / "designs" / "dac8" / "bench" / "bias.py")


def test_mim_hand_is_area_and_perimeter():
    # 18 um square: 486 fF of area and 2.88 fF of edge
    assert BENCH.mim_hand_f(18.0, 1) == pytest.approx(488.88e-15)
    assert BENCH.mim_hand_f(18.0, 8) == pytest.approx(8 * 488.88e-15)


def test_hand_levels_at_tt():
    fit = json.loads((ROOT / "designs" / "dac8" / "fit.json").read_text())
    hand = BENCH.hand_levels(fit, SIZING)
    # square law with k0 = 439.5 uA/V2: V_GT 0.123 V at 6.39 / 2.13 um, 0.140 V at 0.3 / 0.13 um
    assert hand["vbias_hand_v"] == pytest.approx(0.2290 + 0.1232, abs=2e-3)
    assert hand["vcas_hand_v"] == pytest.approx(0.4502 + 0.1404, abs=2e-3)


def test_startup_record_read(tmp_path):
    (tmp_path / "startup.txt").write_text(" 0.0 0.0\n 1e-6 9.9e-6\n\n 2e-6 1e-5\n")
    assert BENCH.read_startup(tmp_path) == ([0.0, 1e-6, 2e-6], [0.0, 9.9e-6, 1e-5])


@pytest.mark.parametrize("text", [" 0.0 abc\n", " 0.0\n"])
def test_garbled_startup_record_fails(tmp_path, text):
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(BENCH.SpiceError, match="unread"):
        BENCH.read_startup(tmp_path)


def test_missing_startup_record_fails(tmp_path):
    with pytest.raises(BENCH.SpiceError, match="startup.txt"):
        BENCH.read_startup(tmp_path)


def test_array_deck_takes_the_bias_in_place_of_the_sources():
    from sadl import array_bench
    text = array_bench.deck("dac8_array", ["U0", "B0", "SPARE", "VBIAS", "VCAS", "VSS"], ["U0", "B0", "SPARE"],
                            0.35, 0.7, 0.5, ["x1"], ["vbias", "vcas"], BENCH.BIAS_LINES)
    assert "Xarray u0 b0 spare vbias vcas vss dac8_array" in text
    assert "Vspare spare 0 0.5" in text and "Iref vdd iref {iref}" in text
    assert "Xbias iref vbias vcas vdd vss dac8_bias" in text
    assert "Vbias" not in text and "Vcas" not in text
    plain = array_bench.deck("dac8_array", ["U0", "VBIAS", "VCAS", "VSS"], ["U0"], 0.35, 0.7, 0.5, ["x1"])
    assert "Vbias vbias 0 0.35" in plain and "Vcas vcas 0 0.7" in plain and "dac8_bias" not in plain


def test_rows_take_the_unit_rows_limits():
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["bias_compression"]["max"] == SIZING["rows"]["unit_compression_pct"]["max"]
    assert (rows["bias_unit_low"]["min"], rows["bias_unit_low"]["max"]) == (9.8, 10.2)
    assert (rows["bias_unit_high"]["min"], rows["bias_unit_high"]["max"]) == (9.8, 10.2)
    assert rows["bias_full_scale_mc"]["samples"] == 40 and rows["bias_full_scale_mc"]["corners"] == ["ff_cold"]

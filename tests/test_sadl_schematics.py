import importlib.util
import json
from pathlib import Path

import pytest

from sadl import patterns
from sadl.netlist import read_devices

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "designs" / "sadl" / "xschem"

spec = importlib.util.spec_from_file_location("sadl_schematics", FOLDER / "schematics.py")
schematics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematics)


@pytest.mark.parametrize("cell", sorted(schematics.CELLS))
def test_committed_schematic_is_the_generated_one(cell):
    ports, mos, ties = schematics.CELLS[cell]
    assert (FOLDER / f"{cell}.sch").read_text() == schematics.schematic(ports, mos, ties)


def test_committed_array_schematic_is_the_generated_one():
    text = schematics.array_schematic(schematics.ARRAY_GRID, schematics.ARRAY_MEMBERS, schematics.SIZING)
    assert (FOLDER / "sadl_array.sch").read_text() == text


def test_array_schematic_follows_sizing(tmp_path):
    sizing = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
    sizing["cells"]["dac8_unit"]["M1"]["w"] = 7.77
    changed = tmp_path / "sizing.json"
    changed.write_text(json.dumps(sizing))
    text = schematics.array_schematic(schematics.ARRAY_GRID, schematics.ARRAY_MEMBERS, changed)
    assert "w=7.77u" in text
    assert text.count("w=7.77u") == len(patterns.ring_positions(schematics.ARRAY_GRID, 1)) + 16


def test_array_netlist_has_a_unit_per_position():
    devices = read_devices(ROOT / "build" / "netlist" / "sadl_array.spice", "sadl_array")
    grid = schematics.ARRAY_GRID
    assert len(devices) == 2 * len(grid) * len(grid[0])
    ring = tuple(f"_{row}_{column}" for column, row in patterns.ring_positions(grid))
    assert len([name for name in devices if name.endswith(ring)]) == 2 * len(ring)


def test_array_schematic_refuses_a_missing_sizing(tmp_path):
    with pytest.raises(OSError):
        schematics.array_schematic(schematics.ARRAY_GRID, schematics.ARRAY_MEMBERS, tmp_path / "none.json")


def test_committed_rppd_schematic_is_the_generated_one():
    assert (FOLDER / f"{schematics.RPPD}.sch").read_text() == schematics.rppd_schematic(*schematics.rppd_table())


def test_rppd_lvs_netlist_has_a_resistor_per_segment():
    text = (ROOT / "build" / "netlist-lvs" / f"{schematics.RPPD}.spice").read_text()
    segments = [line.split() for line in text.splitlines() if "$[rppd]" in line]
    assert len(segments) == sum(schematics.RPPD_MEMBERS.values()) + schematics.RPPD_DUMMIES
    for words in segments:
        assert words[3] == f"{schematics.rppd_value(*schematics.RPPD_SEGMENT):.1f}"
        assert words[4:6] == ["$SUB=sub", "$[rppd]"]
    assert [words[1:3] for words in segments if words[0].startswith("RRDUM")] == [["VSS", "VSS"]] * 2


def test_rppd_table_chains_each_resistor_in_series():
    ports, segments, ties = schematics.rppd_table({"A": 3, "B": 1}, 2)
    assert ports == [("A1", "inout"), ("A2", "inout"), ("B1", "inout"), ("B2", "inout"), ("VSS", "inout")]
    chain = [(plus, minus) for name, plus, minus, _, _, _ in segments if name.startswith("RA")]
    assert chain == [("A_mid1", "A1"), ("A_mid2", "A_mid1"), ("A2", "A_mid2")]
    assert [(plus, minus) for name, plus, minus, _, _, _ in segments if name.startswith("RB")] == [("B2", "B1")]
    assert ties == [("R1", "VSS", "sub")]

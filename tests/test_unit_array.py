import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from sadl import devices, patterns, primitives
from sadl.patterns import DUMMY
from sadl.tech import Tech

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("dac8_layout", ROOT / "designs" / "dac8" / "layout.py")
dac8_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac8_layout)


@pytest.fixture(scope="module")
def tech():
    return Tech()


@pytest.fixture
def layout(tech):
    return devices.new_layout(tech)


def _array(layout, tech, grid, **options):
    unit = dac8_layout.unit(layout, tech)
    cell = layout.create_cell("array")
    return primitives.unit_array(cell, tech, unit, grid, **options)


def test_positions_and_centroids(layout, tech):
    grid = patterns.unit_array({"OA": 2, "OB": 2}, 2, 2)
    placed = _array(layout, tech, grid)
    assert len(placed.positions) == 16
    assert sorted(p.member for p in placed.positions if p.member != DUMMY) == ["OA", "OA", "OB", "OB"]

    # both members on the centre of the dummy ring's frame
    boxes = [p.box for p in placed.positions]
    centre = ((min(b.left for b in boxes) + max(b.right for b in boxes)) / 2,
              (min(b.bottom for b in boxes) + max(b.top for b in boxes)) / 2)
    for member in ("OA", "OB"):
        assert placed.centroid(member) == pytest.approx(centre, abs=1e-6)


def test_terminals_are_labelled(layout, tech):
    placed = _array(layout, tech, patterns.unit_array({"OA": 2, "OB": 2}, 2, 2))
    assert set(placed.terminals) == {"OA", "OB", "VBIAS", "VCAS", "VSS"}
    text_layer = layout.find_layer(*tech.layer("Metal2.text"))
    labels = {shape.dtext.string: shape.dtext for shape in placed.cell.shapes(text_layer).each()}
    for net, (metal, box) in placed.terminals.items():
        assert metal == "Metal2"
        assert box.contains(db.DPoint(labels[net].x, labels[net].y))


def test_unit_pins_are_read_from_the_unit(layout, tech):
    pins = primitives.unit_pins(dac8_layout.unit(layout, tech), tech)
    assert set(pins) == {"D", "VBIAS", "VCAS", "VSS"}


def test_only_dummies_refused(layout, tech):
    with pytest.raises(primitives.PrimitiveError, match="no member"):
        _array(layout, tech, [[DUMMY, DUMMY], [DUMMY, DUMMY]])


def test_missing_pin_refused(layout, tech):
    with pytest.raises(primitives.PrimitiveError, match="has no pin VGATE"):
        _array(layout, tech, patterns.unit_array({"OA": 2, "OB": 2}, 2, 2), shared=("VGATE",))


def test_output_net_clash_refused(layout, tech):
    with pytest.raises(primitives.PrimitiveError, match="clash"):
        _array(layout, tech, patterns.unit_array({"OA": 2, "OB": 2}, 2, 2), outputs={"OA": "VSS"})


def test_too_many_members_in_a_column_refused(layout, tech):
    # Eight members in every column need eleven lanes, more than the unit's width holds.
    members = {f"O{index}": 2 for index in range(8)}
    grid = [[f"O{index}" for index in range(8)][::step] * 1 for step in (1, -1)]
    grid = [list(column) for column in zip(*grid)]
    assert patterns.counts_of(grid) == members
    with pytest.raises(primitives.PrimitiveError, match="lanes"):
        _array(layout, tech, grid)


def test_unit_must_be_a_cell(layout, tech):
    cell = layout.create_cell("array")
    with pytest.raises(primitives.PrimitiveError, match="unit must be a cell"):
        primitives.unit_array(cell, tech, "dac8_unit", [["OA"]])


def test_pins_too_close_refused(tech):
    pins = {"A": db.DBox(0, 0, 0.3, 0.3), "B": db.DBox(1, 0.2, 1.3, 0.5)}
    with pytest.raises(primitives.PrimitiveError, match="land 0.200 um apart"):
        primitives._landings(pins, tech)

from pathlib import Path

import klayout.db as db
import pytest

from sadl.sizing.switch import PORTS, WEIGHTS, cell_name

GDS = Path(__file__).resolve().parents[1] / "build" / "gds"
RAILS = ("VDD", "VSS", "CLK")


@pytest.fixture(scope="module")
def layouts():
    found = {}
    for weight in WEIGHTS:
        layout = db.Layout()
        layout.read(str(GDS / f"{cell_name(weight)}.gds"))
        assert layout.top_cell().name == cell_name(weight)
        found[weight] = layout
    return found


def _labels(layout, tech, metal):
    index = layout.find_layer(*tech.layer(f"{metal}.text"))
    if index is None:
        return []
    return [shape.text for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def test_one_outline(layouts):
    boxes = {weight: layout.top_cell().dbbox() for weight, layout in layouts.items()}
    assert len(set(map(str, boxes.values()))) == 1, boxes
    assert boxes[WEIGHTS[0]].left == 0.0 and boxes[WEIGHTS[0]].bottom == 0.0


def test_rails_cross_the_cell_at_one_height(layouts, tech):
    heights = {}
    for weight, layout in layouts.items():
        outline = layout.top_cell().dbbox()
        metal = layout.top_cell().shapes(layout.find_layer(*tech.layer("Metal3")))
        for text in _labels(layout, tech, "Metal3"):
            if text.string in RAILS:
                point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
                # the rail is the widest Metal3 under its label; a via pad may lie there too
                rail = max((shape.dbox for shape in metal.each() if shape.dbox.contains(point)),
                           key=lambda box: box.width())
                assert (rail.left, rail.right) == (outline.left, outline.right), (weight, text.string)
                heights.setdefault(text.string, set()).add((rail.bottom, rail.top))
    assert sorted(heights) == sorted(RAILS)
    assert all(len(found) == 1 for found in heights.values()), heights


def test_trim_area_is_free(layouts, tech, generator):
    area = db.DBox(*generator.FREE_AREA)
    assert area.width() >= 3.0 - 1e-9 and area.height() >= 4.0 - 1e-9
    for weight, layout in layouts.items():
        for name in ("Activ", "GatPoly", "Metal1", "Metal2"):
            shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.layer(name))))
            inside = shapes & db.Region(area.to_itype(layout.dbu))
            assert inside.is_empty(), (weight, name, inside.bbox())


def test_each_port_labelled_once(layouts, tech):
    metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    for weight, layout in layouts.items():
        names = [text.string for metal in metals for text in _labels(layout, tech, metal)]
        assert sorted(names) == sorted(port for port, _direction in PORTS), weight


def _pins(layout, tech, metal):
    """Pin shapes of one metal by the label over each."""
    found = {}
    index = layout.find_layer(*tech.layer(f"{metal}.pin"))
    boxes = [shape.dbox for shape in layout.top_cell().shapes(index).each()] if index is not None else []
    for text in _labels(layout, tech, metal):
        point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
        found[text.string] = [box for box in boxes if box.contains(point)]
    return found


def test_s_and_d_reach_their_edges(layouts, tech):
    for weight, layout in layouts.items():
        outline = layout.top_cell().dbbox()
        pins = _pins(layout, tech, "Metal2")
        assert [box.bottom for box in pins["S"]] == [outline.bottom], weight
        assert [box.top for box in pins["D"]] == [outline.top], weight

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sadl import devices, primitives
from sadl.primitives import PrimitiveError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "designs" / "sadl" / "layout.py"
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
CELLS = ["sadl_mirror", "sadl_pair_id", "sadl_pair_cc", "sadl_guard", "sadl_array"]


def _generate(*args):
    return subprocess.run([sys.executable, str(GENERATOR), *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=300)


@pytest.fixture(scope="module")
def built(sadl_generator, tech, tmp_path_factory):
    """Each demo cell drawn in this process: its Placed record and the GDS written from it as
    the generator writes it."""
    folder = tmp_path_factory.mktemp("built")
    result = {}
    for name in CELLS:
        layout = devices.new_layout(tech)
        top, placed = sadl_generator.CELLS[name](layout, tech)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        options.select_cell(top.cell_index())
        path = folder / f"{name}.gds"
        layout.write(str(path), options)
        result[name] = (placed, path)
    return result


@pytest.fixture(scope="module")
def cli_builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cli")
    result = {}
    for name in CELLS:
        paths = (folder / f"{name}.first.gds", folder / f"{name}.second.gds")
        for path in paths:
            run = _generate(name, "-o", str(path))
            assert run.returncode == 0, run.stderr
        result[name] = paths
    return result


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def _region(layout, top, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top, tech, metal):
    index = layout.find_layer(*tech.layer(f"{metal}.text"))
    if index is None:
        return []
    return [(shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y))
            for shape in top.shapes(index).each() if shape.is_text()]


# builds

@pytest.mark.parametrize("cell", CELLS)
def test_builds_are_identical(cli_builds, cell):
    first, second = cli_builds[cell]
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("cell", CELLS)
def test_record_is_of_the_cli_build(built, cli_builds, cell):
    _, path = built[cell]
    assert path.read_bytes() == cli_builds[cell][0].read_bytes()


AFTER_RPPD = """
import importlib.util, sys
sys.path.insert(0, sys.argv[1])
from sadl import devices
from sadl.tech import Tech
spec = importlib.util.spec_from_file_location("sadl_layout", sys.argv[2])
module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(module)
tech = Tech()
module.CELLS["sadl_rppd"](devices.new_layout(tech), tech)
layout = devices.new_layout(tech)
top, _ = module.CELLS["sadl_mirror"](layout, tech)
devices.write_gds(layout, top, sys.argv[3])
"""


def test_build_does_not_depend_on_what_was_drawn_before(cli_builds, tmp_path):
    # in a fresh process an rppd drawn first puts the kit's library layers in another order
    target = tmp_path / "sadl_mirror.gds"
    run = subprocess.run([sys.executable, "-c", AFTER_RPPD, str(ROOT), str(GENERATOR), str(target)],
                         capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stderr
    assert target.read_bytes() == cli_builds["sadl_mirror"][0].read_bytes()


# terminals and units in the written GDS

@pytest.mark.parametrize("cell", CELLS)
def test_terminals_labelled_on_pins(built, tech, cell):
    placed, path = built[cell]
    layout, top = _read(path)
    assert top.name == cell

    metals = {metal for metal, _ in placed.terminals.values()}
    found = {(metal, text) for metal in metals | {"Metal1", "Metal2", "Metal3"}
             for text, _ in _labels(layout, top, tech, metal)}
    assert found == {(metal, net) for net, (metal, _) in placed.terminals.items()}

    for net, (metal, box) in placed.terminals.items():
        points = [point for text, point in _labels(layout, top, tech, metal) if text == net]
        assert len(points) == 1, f"{net} has {len(points)} labels on {metal}"
        point = points[0]
        assert box.contains(point), f"{net} label at {point} is outside its terminal {box}"
        pins = _region(layout, top, tech, f"{metal}.pin")
        assert any(pin.inside(point.to_itype(layout.dbu)) for pin in pins.each()), \
            f"{net} label at {point} is on no {metal}.pin shape"
        drawn = _region(layout, top, tech, metal)
        assert (db.Region(box.to_itype(layout.dbu)) - drawn).is_empty(), f"{net} terminal is not all {metal}"


@pytest.mark.parametrize("cell", CELLS)
def test_units_hold_gates(built, tech, sadl_generator, cell):
    placed, path = built[cell]
    layout, top = _read(path)
    gates = _region(layout, top, tech, "GatPoly") & _region(layout, top, tech, "Activ")
    if cell == "sadl_array":
        # a dac8_unit in every position: its source and its cascode
        sizes = json.loads(SIZING.read_text())["cells"]["dac8_unit"]
        expected = sorted((round(sizes[name]["l"] / layout.dbu), round(sizes[name]["w"] / layout.dbu))
                          for name in ("M1", "M2"))
    else:
        length = round(sadl_generator.FINGER_L / layout.dbu)
        width = round(sadl_generator.FINGER_W / layout.dbu)
        expected = [(length, width)] * 2

    assert len(placed.positions) == sum(len(row) for row in placed.pattern)
    for position in placed.positions:
        assert position.member == placed.pattern[position.row][position.column]
        fingers = (gates & db.Region(position.box.to_itype(layout.dbu))).merged()
        sizes = sorted((finger.bbox().width(), finger.bbox().height()) for finger in fingers.each())
        assert sizes == expected, f"unit {position.member} at {position.box}: gates {sizes}"


@pytest.mark.parametrize("cell, members", [
    ("sadl_mirror", ("REF", "OUT")),
    ("sadl_pair_cc", ("A", "B")),
    ("sadl_array", ("OA", "OB", "OC", "OD")),
])
def test_drawn_centroids_coincide(built, cell, members):
    placed, _ = built[cell]
    first, *others = (placed.centroid(member) for member in members)
    for other in others:
        assert other == pytest.approx(first, abs=1e-6)


# refusals

BOX = db.DBox(0, 0, 4, 2)


@pytest.fixture
def cell(tech):
    layout = devices.new_layout(tech)
    yield layout.create_cell("probe")
    del layout


@pytest.mark.parametrize("draw, message", [
    (lambda c, t: primitives.matched_mirror(c, t, w="2"), "finger width must be a length in um, not '2'"),
    (lambda c, t: primitives.matched_mirror(c, t, w=-1.0), "finger width = -1.0 um must be more than 0.0 um"),
    (lambda c, t: primitives.interdigitated_pair(c, t, w=None), "finger width must be a length in um, not None"),
    (lambda c, t: primitives.interdigitated_pair(c, t, l="long"), "finger length must be a length in um, not 'long'"),
    (lambda c, t: primitives.matched_mirror(c, t, w=2.001), "finger w = 2.001 um is off the 10 nm grid"),
    (lambda c, t: primitives.interdigitated_pair(c, t, l=0.13), "fingers of L = 0.13 um leave"),
    (lambda c, t: primitives.common_centroid_pair(c, t, l=0.5), "use a longer L"),
    (lambda c, t: primitives.matched_mirror(c, t, ratio=(1,)),
     "ratio needs the reference and at least one output, not (1,)"),
    (lambda c, t: primitives.matched_mirror(c, t, ratio=None),
     "ratio needs the reference and at least one output, not None"),
    (lambda c, t: primitives.matched_mirror(c, t, ratio=(1, 0)), "ratio entry for OUT must be a whole number"),
    (lambda c, t: primitives.matched_mirror(c, t, ratio=(1, 3)),
     "mirror 1:3: a common-centroid row needs even counts"),
    (lambda c, t: primitives.matched_mirror(c, t, pattern="spiral"),
     "pattern must be 'centroid' or 'interdigitated', not 'spiral'"),
    (lambda c, t: primitives.interdigitated_pair(c, t, units=0), "units must be a whole number of 1 or more, not 0"),
    (lambda c, t: primitives.common_centroid_pair(c, t, rows=1, columns=3),
     "a 1 x 3 grid has an odd number of positions"),
    (lambda c, t: primitives.common_centroid_pair(c, t, dummies=-1),
     "dummies must be a whole number of 0 or more, not -1"),
    (lambda c, t: primitives.guard_ring(c, t, db.DBox()), "guard ring needs a non-empty box"),
    (lambda c, t: primitives.guard_ring(c, t, db.DBox(0, 0, 0, 2)), "guard ring needs a non-empty box"),
    (lambda c, t: primitives.guard_ring(c, t, None), "guard ring needs a non-empty box, not None"),
    (lambda c, t: primitives.guard_ring(c, t, BOX, width=0.2),
     "ring width 0.2 um is under 0.30 um, a contact with its enclosure"),
    (lambda c, t: primitives.guard_ring(c, t, BOX, width="wide"), "ring width must be a length in um, not 'wide'"),
    (lambda c, t: primitives.guard_ring(c, t, BOX, clearance=-0.5), "clearance = -0.5 um must be more than 0.0 um"),
    (lambda c, t: primitives.guard_ring(c, t, BOX, kind="nwell"),
     "guard ring kind must be 'ptap' or 'ntap', not 'nwell'"),
    (lambda c, t: primitives.cap_cmim_array(c, t, {"A": 1, "B": 2}, 1.12, 5.0),
     "unit width 1.12 um is under the kit's cmim minimum of 1.14 um"),
    (lambda c, t: primitives.cap_cmim_array(c, t, {"A": 3, "B": 3}, 5.0, 5.0), "no common-centroid grid"),
    (lambda c, t: primitives.cap_cmim_array(c, t, {"A": 2, "B": 0}, 5.0, 5.0), "member B needs a whole count"),
    (lambda c, t: primitives.cap_cmim_array(c, t, {"A": 2, "B": 2}, 5.0, 5.0, rows=5, columns=1),
     "a 5 x 1 grid has 5 positions"),
])
def test_refusals(cell, tech, draw, message):
    with pytest.raises(PrimitiveError) as caught:
        draw(cell, tech)
    assert message in str(caught.value)


def test_shortest_l_for_stubs(cell, tech):
    # At L = 0.58 um the drain and gate via pads sit exactly one Metal1 space apart.
    primitives.matched_mirror(cell, tech, l=0.58)
    with pytest.raises(PrimitiveError, match="use a longer L"):
        primitives.matched_mirror(cell, tech, l=0.56, x=30.0)


# generator command line

def test_unknown_cell_writes_nothing(tmp_path):
    run = _generate("sadl_nothing", "-o", str(tmp_path / "out" / "sadl_nothing.gds"))
    assert run.returncode != 0
    assert "invalid choice: 'sadl_nothing'" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_wrong_kit_writes_nothing(tmp_path):
    run = _generate("sadl_guard", "-o", str(tmp_path / "out" / "sadl_guard.gds"), "--kit", "nokit")
    assert run.returncode != 0
    assert "unknown kit 'nokit'" in run.stderr
    assert list(tmp_path.iterdir()) == []


# guard ring

@pytest.fixture(scope="module")
def guard(built, tech):
    """The written sadl_guard, its ring's Activ (the Activ clear of the pair's instances) and
    the ring's outer and inner boxes, in database units."""
    placed, path = built["sadl_guard"]
    layout, top = _read(path)
    pair = db.Region()
    for instance in top.each_inst():
        pair.insert(instance.bbox())
    assert not pair.is_empty()
    ring = _region(layout, top, tech, "Activ").not_interacting(pair)
    polygons = list(ring.each())
    assert len(polygons) == 1, f"the ring's Activ is {len(polygons)} polygons"
    polygon = polygons[0]
    assert polygon.holes() == 1, f"the ring's Activ has {polygon.holes()} holes"
    inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return layout, top, placed, ring, polygon.bbox(), inner, pair


def test_guard_ring_closed_around_pair(guard):
    layout, _, placed, _, outer, inner, pair = guard
    assert outer == placed.ring.to_itype(layout.dbu)
    assert inner.contains(pair.bbox().p1) and inner.contains(pair.bbox().p2)


def test_guard_ring_under_metal1_and_implant(guard, tech):
    layout, top, _, ring, _, _, _ = guard
    for layer in ("Metal1", "pSD"):
        bare = ring - _region(layout, top, tech, layer)
        assert bare.is_empty(), f"{layer} leaves {bare.area() * layout.dbu ** 2:.3f} um2 of the ring bare"


def test_guard_ring_contacts_at_least_pitch(guard, tech):
    layout, top, _, ring, outer, inner, _ = guard
    contacts = _region(layout, top, tech, "Cont").interacting(ring)
    assert (contacts - ring).is_empty()
    pitch = round((tech.rule("Cnt_a") + tech.rule("Cnt_b")) / layout.dbu)
    middle = (outer.top - inner.top) // 2
    centres = [contact.bbox().center() for contact in contacts.each()]

    # rows run corner to corner, columns between the rows
    sides = {
        "top": ([c.x for c in centres if c.y > inner.top], outer.left + middle, outer.right - middle, pitch),
        "bottom": ([c.x for c in centres if c.y < inner.bottom], outer.left + middle, outer.right - middle, pitch),
        "left": ([c.y for c in centres if c.x < inner.left and inner.bottom < c.y < inner.top],
                 outer.bottom + middle, outer.top - middle, 2 * pitch),
        "right": ([c.y for c in centres if c.x > inner.right and inner.bottom < c.y < inner.top],
                  outer.bottom + middle, outer.top - middle, 2 * pitch),
    }
    for side, (along, start, end, room) in sides.items():
        along = sorted(along)
        assert len(along) >= 2, f"{side} side has {len(along)} contacts"
        gaps = {b - a for a, b in zip(along, along[1:])}
        assert gaps == {pitch}, f"{side} side: contacts {sorted(gaps)} nm apart, pitch {pitch} nm"
        # Another contact would fit at an end that is a whole room from the last one.
        assert along[0] - start < room and end - along[-1] < room, \
            f"{side} side: ends of {along[0] - start} and {end - along[-1]} nm left free"


# cap_cmim array

def test_cmim_default_nets():
    assert primitives.cmim_nets({"A": 1, "B": 2}) == {"A": ("AT", "AB"), "B": ("BT", "BB")}
    assert primitives.cmim_nets({"A": 1, "B": 2}, {"B": ("X", "VSS")}) == {"A": ("AT", "AB"), "B": ("X", "VSS")}


def test_cmim_pattern_with_its_ring():
    grid = primitives.cmim_pattern({"A": 1, "B": 2})
    assert grid == [["dummy"] * 5, ["dummy", "B", "A", "B", "dummy"], ["dummy"] * 5]
    assert len(primitives.cmim_pattern({"A": 1, "B": 2}, dummies=2)) == 5


def test_decoupling_two_lines_to_vss(cell, tech):
    nets = {"VBIAS": ("VBIAS", "VSS"), "VCAS": ("VCAS", "VSS")}
    placed = primitives.cap_cmim_array(cell, tech, {"VBIAS": 4, "VCAS": 4}, 6.0, 6.0, nets=nets, dummy_net="VSS")
    assert set(placed.terminals) == {"VBIAS", "VCAS", "VSS"}
    assert {metal for metal, _ in placed.terminals.values()} == {"Metal3"}
    assert placed.centroid("VBIAS") == pytest.approx(placed.centroid("VCAS"), abs=1e-6)

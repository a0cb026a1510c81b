import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sadl import check, devices, patterns, primitives
from sadl.check import CheckError
from sadl.patterns import DUMMY

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
ARRAY = CASES / "check_array.toml"
SHARED = ["VBIAS", "VCAS", "VSS"]


def _run(gds, description, *options):
    command = [sys.executable, "-m", "sadl.check", str(gds), str(description), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def _lines(result):
    return result.stdout.strip().splitlines()


def _item(result, name):
    prefix = f"check: array: {name}: "
    found = [line[len(prefix):] for line in _lines(result) if line.startswith(prefix)]
    assert len(found) == 1, result.stdout
    return found[0]


def _description(path, cells, tolerance=0.05, guard=False, centred=("O*",)):
    lines = ['cell = "array"', f"tolerance_um = {tolerance!r}", f"guard_ring = {json.dumps(guard)}",
             f"shared = {json.dumps(SHARED)}", f"centred = {json.dumps(list(centred))}", "", "[cells]"]
    lines += [f"{name} = {weight}" for name, weight in cells.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def _draw(tech, generator, grid, path, guard=False):
    """An array of dac8_unit written to path; returns the Placed records of array and ring."""
    layout = devices.new_layout(tech)
    cell = layout.create_cell("array")
    placed = primitives.unit_array(cell, tech, generator.unit(layout, tech), grid)
    ring = None
    if guard:
        units = db.DBox()
        for position in placed.positions:
            units += position.box
        ring = primitives.guard_ring(cell, tech, units)
    devices.write_gds(layout, cell, path)
    return placed, ring


def _edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell("array"))
    layout.write(str(target))
    return target


def _pitch_x(placed):
    lefts = sorted({round(p.box.left, 3) for p in placed.positions})
    return lefts[1] - lefts[0]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("check")


@pytest.fixture(scope="module")
def square(tech, generator, folder):
    """OA and OB of 2 units on a common-centroid 2 x 2 inside a dummy ring and a guard ring."""
    path = folder / "square.gds"
    placed, ring = _draw(tech, generator, patterns.unit_array({"OA": 2, "OB": 2}, 2, 2), path, guard=True)
    return path, placed, ring


@pytest.fixture(scope="module")
def alternating(tech, generator, folder):
    """OA B A B in one row, so OA sits half a pitch left of the centre and OB half a pitch right."""
    path = folder / "alternating.gds"
    placed, _ = _draw(tech, generator, patterns.with_dummy_ring([["OA", "OB", "OA", "OB"]]), path)
    return path, placed


# Arrays that pass

def test_square_passes(square):
    path, _, ring = square
    result = _run(path, ARRAY)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = _lines(result)
    assert len(lines) == 8
    assert all(": PASS: " in line for line in lines), result.stdout
    assert lines[-1] == "check: array: PASS: 7 items"
    assert _item(result, "lattice").startswith("PASS: 4 x 4 positions of L = 0.2 um")
    assert f" {ring.contacts} contacts" in _item(result, "guard ring")


def test_placement_follows_the_wiring(square, tech):
    path, placed, ring = square
    placement = check.read_placement(path, ARRAY, tech)
    assert (placement.rows, placement.columns) == (4, 4)
    assert placement.pitch[0] == pytest.approx(_pitch_x(placed), abs=1e-6)
    assert {name: len(points) for name, points in placement.units.items()} == {"OA": 2, "OB": 2}

    # each position reaches the output that the generator routed to it
    read = {(p.row, p.column): p.output for p in placement.positions}
    drawn = {(p.row, p.column): None if p.member == DUMMY else p.member for p in placed.positions}
    assert read == drawn
    assert len(placement.dummy_ring) == 12
    for name in ("OA", "OB"):
        assert placement.offset(name) == pytest.approx(0.0, abs=1e-9)
    assert (placement.guard.loops, placement.guard.holes) == (1, 1)
    assert placement.guard.box == ring.ring
    assert placement.guard.contacts == ring.contacts


def test_demo_array_passes_its_description(tech, folder):
    spec = importlib.util.spec_from_file_location("sadl_layout", ROOT / "designs" / "sadl" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = devices.new_layout(tech)
    cell, _ = module.array(layout, tech)
    path = devices.write_gds(layout, cell, folder / "sadl_array.gds")
    result = _run(path, ROOT / "designs" / "sadl" / "array.toml")
    assert result.returncode == 0, result.stdout + result.stderr
    assert _lines(result)[-1] == "check: sadl_array: PASS: 10 items, 1 not required"


# Centroids

def test_offset_is_measured(alternating, tech, folder):
    path, placed = alternating
    description = _description(folder / "alternating.toml", {"OA": 2, "OB": 2})
    placement = check.read_placement(path, description, tech)
    half = _pitch_x(placed) / 2
    assert placement.offset("OA") == pytest.approx(half, abs=1e-6)
    assert placement.centroid("OA")[0] - placement.centre[0] == pytest.approx(-half, abs=1e-6)
    assert placement.centroid("OB")[0] - placement.centre[0] == pytest.approx(half, abs=1e-6)


@pytest.mark.parametrize("margin, passes", [(0.001, True), (-0.001, False)])
def test_tolerance_edge(alternating, folder, margin, passes):
    path, placed = alternating
    tolerance = round(_pitch_x(placed) / 2 + margin, 4)
    description = _description(folder / f"edge{margin}.toml", {"OA": 2, "OB": 2}, tolerance=tolerance)
    result = _run(path, description)
    assert (result.returncode == 0) == passes, result.stdout
    for name in ("OA", "OB"):
        assert _item(result, f"centroid {name}").startswith("PASS" if passes else "FAIL")
    if not passes:
        assert _lines(result)[-1].startswith("check: array: FAIL: centroid O")


@pytest.fixture(scope="module")
def lopsided(tech, generator, folder):
    """Two rows of OA and OB off the centre in opposite directions, once OA worse, once OB."""
    rows = {"OA": ["OA", "OA", "OB", "OB", "OB"], "OB": ["OA", "OA", "OA", "OB", "OB"]}
    built = {}
    for worse, row in rows.items():
        path = folder / f"worse_{worse}.gds"
        _draw(tech, generator, patterns.with_dummy_ring([row]), path)
        built[worse] = (path, {"OA": row.count("OA"), "OB": row.count("OB")})
    return built


@pytest.mark.parametrize("worse", ["OA", "OB"])
@pytest.mark.parametrize("order", [("OA", "OB"), ("OB", "OA")])
def test_worse_cell_named_first(lopsided, folder, worse, order):
    path, counts = lopsided[worse]
    better = "OB" if worse == "OA" else "OA"
    description = _description(folder / f"lopsided_{worse}_{''.join(order)}.toml",
                               {name: counts[name] for name in order})
    result = _run(path, description)
    assert result.returncode == 1
    centroids = [line for line in _lines(result)[:-1] if ": centroid " in line]
    assert [line.split(": ")[2] for line in centroids] == [f"centroid {worse}", f"centroid {better}"]
    assert _lines(result)[-1] == f"check: array: FAIL: centroid {worse}, centroid {better}"


# Dummy ring

def test_dummy_that_reaches_an_output_fails(tech, generator, folder):
    grid = [[DUMMY] * 4, ["OA", "OA", "OB", DUMMY], [DUMMY, "OB", "OA", DUMMY], [DUMMY] * 4]
    path = folder / "ring_member.gds"
    _draw(tech, generator, grid, path)
    result = _run(path, _description(folder / "ring_member.toml", {"OA": 3, "OB": 2}, tolerance=10.0))
    assert result.returncode == 1
    assert _item(result, "dummy ring") == "FAIL: 12 positions, 1 wrong: row 1 column 0 (OA)"
    assert _lines(result)[-1] == "check: array: FAIL: dummy ring"


# Guard ring

def _ring_edit(square, folder, name, change):
    path, _, ring = square
    return _edit(path, folder / f"{name}.gds", lambda layout, top: change(layout, top, ring.ring))


def _cut(layout, top, layer, box):
    index = layout.find_layer(*layer)
    region = db.Region(top.shapes(index)) - db.Region(box.to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def _drop_contacts(layout, top, tech, inside):
    index = layout.find_layer(*tech.layer("Cont"))
    doomed = [shape for shape in top.shapes(index).each() if inside(shape.dbbox())]
    for shape in doomed:
        top.shapes(index).erase(shape)
    return len(doomed)


def test_ring_with_one_grid_gap_fails(square, folder, tech):
    def change(layout, top, ring):
        y = round(ring.center().y / tech.grid) * tech.grid
        _cut(layout, top, tech.layer("Activ"), db.DBox(ring.left - 0.1, y, ring.left + 0.4, y + tech.grid))

    result = _run(_ring_edit(square, folder, "gap", change), ARRAY)
    assert result.returncode == 1
    assert _item(result, "guard ring") == "FAIL: the ptap forms 0 closed loops, not one"
    assert _lines(result)[-1] == "check: array: FAIL: guard ring"


def test_ring_without_one_side_of_contacts_fails(square, folder, tech):
    removed = []

    def change(layout, top, ring):
        removed.append(_drop_contacts(layout, top, tech, lambda box: box.right < ring.left + 0.3))

    result = _run(_ring_edit(square, folder, "side", change), ARRAY)
    assert removed[0] > 50
    assert result.returncode == 1
    figure = _item(result, "guard ring")
    assert figure.startswith("FAIL: ") and "has no contact, over the 0.68 um allowed" in figure
    stretch = float(figure.split("a stretch of ")[1].split()[0])
    assert stretch > square[2].ring.height() - 1.0


@pytest.mark.parametrize("missing, passes", [(1, True), (2, False)])
def test_ring_contacts_missing_in_a_row(square, folder, tech, missing, passes):
    # One missing contact leaves 0.52 um, two leave 0.86 um, either side of the 0.68 um limit.
    def change(layout, top, ring):
        index = layout.find_layer(*tech.layer("Cont"))
        left = sorted((shape.dbbox().bottom, shape.dbbox()) for shape in top.shapes(index).each()
                      if shape.dbbox().right < ring.left + 0.3)
        middle = [box for _, box in left[len(left) // 2:len(left) // 2 + missing]]
        _drop_contacts(layout, top, tech, lambda box: box in middle)

    result = _run(_ring_edit(square, folder, f"missing{missing}", change), ARRAY)
    assert (result.returncode == 0) == passes, result.stdout
    assert _item(result, "guard ring").startswith("PASS" if passes else "FAIL")


def test_ring_without_metal1_fails(square, folder, tech):
    def change(layout, top, ring):
        y = round(ring.center().y / tech.grid) * tech.grid
        _cut(layout, top, tech.layer("Metal1"), db.DBox(ring.left - 0.1, y, ring.left + 0.4, y + 0.2))

    result = _run(_ring_edit(square, folder, "bare", change), ARRAY)
    assert result.returncode == 1
    assert "um2 of the ring has no Metal1" in _item(result, "guard ring")


def test_ring_required_but_absent_fails(alternating, folder):
    path, placed = alternating
    description = _description(folder / "no_ring.toml", {"OA": 2, "OB": 2}, tolerance=10.0, guard=True)
    result = _run(path, description)
    assert result.returncode == 1
    assert _item(result, "guard ring") == "FAIL: the ptap forms 0 closed loops, not one"


def test_ring_not_required_is_said(alternating, folder):
    path, _ = alternating
    result = _run(path, _description(folder / "said.toml", {"OA": 2, "OB": 2}, tolerance=10.0))
    assert result.returncode == 0
    assert _item(result, "guard ring") == "SKIP: not required by the description"


# Inputs that stop the check

def _fails(result, message):
    assert result.returncode == 1, result.stdout
    lines = _lines(result)
    assert len(lines) == 1, result.stdout
    assert lines[0].startswith("check: ") and ": FAIL: " in lines[0]
    assert message in lines[0], lines[0]


def test_missing_gds_fails(folder):
    _fails(_run(folder / "nothing.gds", ARRAY), "no GDS ")


def test_garbled_gds_fails(folder):
    path = folder / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    _fails(_run(path, ARRAY), f"GDS {path} not read")


def test_gds_without_an_array_fails(tech, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    metal = layout.layer(*tech.layer("Metal2"))
    text = layout.layer(*tech.layer("Metal2.text"))
    for index, name in enumerate(["OA", "OB"] + SHARED):
        top.shapes(metal).insert(db.DBox(0, 2 * index, 4, 2 * index + 1))
        top.shapes(text).insert(db.DText(name, db.DTrans(2, 2 * index + 0.5)))
    path = folder / "no_array.gds"
    layout.write(str(path))
    _fails(_run(path, ARRAY), "no device of array reaches a labelled output (OA, OB)")


def test_wrong_cell_fails(square, folder):
    description = folder / "other_cell.toml"
    description.write_text(ARRAY.read_text().replace('cell = "array"', 'cell = "dac8_array"'))
    _fails(_run(square[0], description), "has no cell dac8_array (top cells: array)")


def test_missing_label_fails(square, folder, tech):
    def change(layout, top):
        index = layout.find_layer(*tech.layer("Metal2.text"))
        for shape in [s for s in top.shapes(index).each() if s.text_string == "OB"]:
            top.shapes(index).erase(shape)

    _fails(_run(_edit(square[0], folder / "unlabelled.gds", change), ARRAY), "array has no label OB")


def test_unknown_label_fails(square, folder):
    description = _description(folder / "no_ob.toml", {"OA": 2})
    _fails(_run(square[0], description), "labels OB of array are neither cells nor shared nets")


def test_shorted_outputs_fail(square, folder, tech):
    def change(layout, top):
        index = layout.find_layer(*tech.layer("Metal2.text"))
        texts = {s.text_string: s for s in top.shapes(index).each()}
        moved = texts["OA"].dtext.moved(texts["OB"].dtext.x - texts["OA"].dtext.x,
                                         texts["OB"].dtext.y - texts["OA"].dtext.y)
        top.shapes(index).erase(texts["OA"])
        top.shapes(index).insert(moved)

    shorted = _edit(square[0], folder / "shorted.gds", change)
    _fails(_run(shorted, ARRAY), "outputs OA and OB of array are one net")


def test_missing_description_fails(square, folder):
    _fails(_run(square[0], folder / "nothing.toml"), "no description ")


def test_garbled_description_fails(square):
    _fails(_run(square[0], CASES / "check_garbled.toml"), "check_garbled.toml not read")


def test_unknown_kit_fails(square):
    _fails(_run(square[0], ARRAY, "--kit", "nokit"), "unknown kit 'nokit'")


@pytest.mark.parametrize("change, message", [
    (("tolerance_um = 0.05", "tolerance_um = 0"), "tolerance_um must be a length above 0"),
    (("tolerance_um = 0.05", 'tolerance_um = "0.05"'), "tolerance_um must be a length above 0"),
    (("guard_ring = true", "guard_ring = 1"), "guard_ring must be true or false"),
    (("OB = 2", "OB = 0"), "weight of OB must be a whole number"),
    (('centred = ["O*"]', 'centred = ["Q*"]'), "centred pattern 'Q*' matches no cell"),
    (('centred = ["O*"]', 'centered = ["O*"]'), "lacks centred"),
    (('"VSS"]', '"VSS", "OA"]'), "OA both shared and a cell"),
])
def test_description_faults(tmp_path, change, message):
    text = ARRAY.read_text()
    assert change[0] in text
    path = tmp_path / "description.toml"
    path.write_text(text.replace(*change))
    with pytest.raises(CheckError, match=message.replace("*", r"\*")):
        check.read_description(path)

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sadl import devices, route

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "designs" / "dac8" / "layout.py"


def _generate(*args):
    return subprocess.run([sys.executable, str(GENERATOR), *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=300)


def test_wrong_kit_writes_nothing(tmp_path):
    target = tmp_path / "out" / "dac8_unit.gds"
    result = _generate("dac8_unit", "-o", str(target), "--kit", "nokit")
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", ["dac8_unit", "dac8_switch", "dac8_array", "dac8_load"])
def test_builds_are_identical(tmp_path, cell):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for target in (first, second):
        result = _generate(cell, "-o", str(target))
        assert result.returncode == 0, result.stderr
    assert first.read_bytes() == second.read_bytes()


def _labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    names = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add((layout.get_info(index).layer, layout.get_info(index).datatype, shape.text.string))
    return top.name, names


@pytest.mark.parametrize("cell, ports", [
    ("dac8_unit", {"D", "VBIAS", "VCAS", "VSS"}),
    ("dac8_switch", {"S", "SWP", "SWN", "OUTP", "OUTN", "VSS"}),
])
def test_ports_labelled_on_metal1_in_top(tmp_path, cell, ports):
    target = tmp_path / f"{cell}.gds"
    assert _generate(cell, "-o", str(target)).returncode == 0
    name, labels = _labels(target)
    assert name == cell
    assert labels == {(8, 25, port) for port in ports}


def test_array_ports_labelled_in_top(tmp_path):
    # the cell outputs and bias on their Metal2 collectors, VSS on the Metal4 bus
    target = tmp_path / "dac8_array.gds"
    assert _generate("dac8_array", "-o", str(target)).returncode == 0
    name, labels = _labels(target)
    outputs = [f"U{index}" for index in range(31)] + ["B2", "B1", "B0", "SPARE", "VBIAS", "VCAS"]
    assert name == "dac8_array"
    assert labels == {(10, 25, port) for port in outputs} | {(50, 25, "VSS")}


def test_load_ports_segments_and_centroids(tmp_path, generator):
    target = tmp_path / "dac8_load.gds"
    assert _generate("dac8_load", "-o", str(target)).returncode == 0
    name, labels = _labels(target)
    assert name == "dac8_load"
    assert labels == {(50, 25, port) for port in ("OUTP", "OUTN", "VLP", "VLN", "VSS")}

    # segments by the x of their bodies, P and N mirrored about the middle
    w, l, count = generator.load_segment()
    layout = db.Layout()
    layout.read(str(target))
    bodies = sorted(polygon.bbox().to_dtype(layout.dbu).center().x for polygon in
                    db.Region(layout.top_cell().begin_shapes_rec(layout.layer(128, 0))).each())
    assert len(bodies) == 2 * count + 2
    sizes = {(round(p.bbox().width() * layout.dbu, 3), round(p.bbox().height() * layout.dbu, 3)) for p in
             db.Region(layout.top_cell().begin_shapes_rec(layout.layer(128, 0))).each()}
    assert sizes == {(w, l)}
    middle = (bodies[0] + bodies[-1]) / 2
    row = generator.primitives.patterns.common_centroid_row({"P": count, "N": count}, 1)
    for member in ("P", "N"):
        xs = [x for x, name in zip(bodies, row) if name == member]
        assert sum(xs) / len(xs) == pytest.approx(middle, abs=1e-6)


def test_load_segment_garbled_sizing_fails(tmp_path, generator):
    path = tmp_path / "sizing.json"
    path.write_text('{"load": {"segment": {"w_um": 5.0, "l_um": "long", "count": 6}}}')
    with pytest.raises(ValueError, match="load segment not read"):
        generator.load_segment(path)
    with pytest.raises(ValueError, match="load segment not read"):
        generator.load_segment(tmp_path / "none.json")


@pytest.fixture
def cell(tech):
    layout = devices.new_layout(tech)
    yield layout.create_cell("probe")
    del layout


def test_via1_pads_meet_area(cell, tech):
    lower, upper = route.via1(cell, tech, 1.0, 1.0)
    assert lower.width() * lower.height() >= tech.rule("M1_d") - 1e-9
    assert upper.width() * upper.height() >= tech.rule("Mn_d") - 1e-9
    cut = tech.rule("V1_a")
    assert (lower.width() - cut) / 2 >= tech.rule("V1_c1") - 1e-9
    assert (upper.width() - cut) / 2 >= tech.rule("Mn_c1") - 1e-9


def test_gate_contact_clears_stripes(cell, tech):
    nmos = devices.place(cell, tech, "nmos", 0, 0, w=0.5, l=0.13, ng=1)
    top = route.gate_contact(cell, tech, nmos.box("G"))
    bottom = route.gate_contact(cell, tech, nmos.box("G"), side="bottom")
    assert top.bottom - nmos.box("D").top >= tech.rule("M1_b") - 1e-9
    assert nmos.box("D").bottom - bottom.top >= tech.rule("M1_b") - 1e-9
    for pad in (top, bottom):
        assert pad.width() * pad.height() >= tech.rule("M1_d") - 1e-9
        assert pad.center().x == pytest.approx(nmos.box("G").center().x)


@pytest.mark.parametrize("height, grown", [(0.56, True), (0.565, False), (0.6, False)])
@pytest.mark.parametrize("grow", ["down", "up"])
def test_fill_area_just_under_and_at_limit(cell, tech, height, grown, grow):
    box = db.DBox(0, 0, 0.16, height)
    result = route.fill_area(cell, tech, box, grow=grow)
    assert result.width() * result.height() >= tech.rule("M1_d") - 1e-9
    assert (result != box) == grown
    assert (result.top == box.top) if grow == "down" else (result.bottom == box.bottom)


def test_fill_area_refuses_sideways(cell, tech):
    with pytest.raises(ValueError, match="down or up"):
        route.fill_area(cell, tech, db.DBox(0, 0, 0.16, 0.2), grow="left")


def test_off_grid_shape_refused(cell, tech):
    with pytest.raises(ValueError, match="drawing grid"):
        route.rect(cell, tech, "Metal1", 0, 0, 0.1234, 1)


def test_join_needs_facing_boxes(cell, tech):
    with pytest.raises(ValueError, match="face"):
        route.join(cell, tech, "Metal1", db.DBox(0, 0, 1, 1), db.DBox(2, 2, 3, 3))

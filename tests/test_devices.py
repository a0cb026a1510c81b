import klayout.db as db
import pytest

from sadl import devices


@pytest.fixture
def cell(tech):
    layout = devices.new_layout(tech)
    yield layout.create_cell("probe")
    del layout


def _drawn(cell, tech, device, layer):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(layer))
    trans = device.instance.dcplx_trans
    region = db.Region(layout.cell(device.instance.cell_index).begin_shapes_rec(index)).merged()
    return sorted((p.bbox().to_dtype(layout.dbu).transformed(trans) for p in region.each()),
                  key=lambda b: b.left)


def test_nmos_terminals_where_drawn(cell, tech):
    nmos = devices.place(cell, tech, "nmos", 3.25, -1.5, w=1.4, l=2.0, ng=1)
    stripes = _drawn(cell, tech, nmos, "Metal1")
    assert nmos.terminals["S"] == [stripes[0]]
    assert nmos.terminals["D"] == [stripes[1]]
    assert nmos.terminals["G"] == _drawn(cell, tech, nmos, "GatPoly")
    assert nmos.terminals["B"] == _drawn(cell, tech, nmos, "Activ")

    # the PCell's own pin shapes mark the same places
    assert _drawn(cell, tech, nmos, "Metal1.pin") == [nmos.box("S"), nmos.box("D")]
    assert _drawn(cell, tech, nmos, "GatPoly.pin") == nmos.terminals["G"]

    # source left of the gate, drain right, both on the gate's height span
    gate = nmos.box("G")
    assert nmos.box("S").right < gate.left < gate.right < nmos.box("D").left
    assert nmos.box("S").left == pytest.approx(3.25 + 0.07)
    assert nmos.box("S").bottom == pytest.approx(-1.5)
    assert nmos.box("S").height() == pytest.approx(1.4)
    assert gate.width() == pytest.approx(2.0)


def test_pmos_body_is_its_well(cell, tech):
    pmos = devices.place(cell, tech, "pmos", -2.0, 0.5, w=1.0, l=0.13, ng=1)
    assert pmos.terminals["B"] == _drawn(cell, tech, pmos, "NWell")
    assert pmos.box("B").contains(pmos.box("S").p1) and pmos.box("B").contains(pmos.box("D").p2)
    assert [pmos.box("S"), pmos.box("D")] == _drawn(cell, tech, pmos, "Metal1")


def test_two_fingers_share_drain(cell, tech):
    pair = devices.place(cell, tech, "nmos", 0, 0, w=1.0, l=0.13, ng=2)
    assert len(pair.terminals["S"]) == 2
    assert len(pair.terminals["D"]) == 1
    first, second = pair.terminals["G"]
    assert first.right < pair.box("D").left < pair.box("D").right < second.left


def test_ptap_terminal(cell, tech):
    tap = devices.place(cell, tech, "ptap1", 1.0, 2.0)
    (box,) = tap.terminals["B"]
    assert box == _drawn(cell, tech, tap, "Metal1")[0]


@pytest.mark.parametrize("params", [
    {"w": 1.405, "l": 2.0},   # off the 10 nm grid
    {"w": "1.405u", "l": 2.0},
    {"w": 1.4, "l": 0.125},
    {"w": 0.14, "l": 1.0},    # under the kit's minimum
    {"w": 1.0, "l": 0.12},
    {"w": 10.01, "l": 1.0},   # over the kit's maximum
    {"w": 1.0, "l": 10.01},
])
def test_refused_sizes(cell, tech, params):
    with pytest.raises(ValueError):
        devices.place(cell, tech, "nmos", 0, 0, ng=1, **params)


@pytest.mark.parametrize("w, l", [(0.15, 0.13), (10.0, 10.0), (1.41, 0.14)])
def test_sizes_at_the_limits(tech, w, l):
    assert devices.size_string(tech, "nmos", "w", w) == f"{w:g}u"
    assert devices.size_string(tech, "nmos", "l", l) == f"{l:g}u"

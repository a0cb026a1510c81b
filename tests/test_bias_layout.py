import importlib.util
import math
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from sadl import check
from sadl.sizing import bias

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "dac8_bias.gds"
LINES = ("IREF", "VBIAS", "VCAS")
RAILS = ("VDD", "VSS")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout():
    assert GDS.is_file(), f"no {GDS}; make build/gds/dac8_bias.gds"
    found = db.Layout()
    found.read(str(GDS))
    assert found.top_cell().name == bias.CELL
    return found


@pytest.fixture(scope="module")
def writer():
    return load("bias_writer", ROOT / "designs" / "dac8" / "xschem" / "bias.py")


@pytest.fixture(scope="module")
def drawing():
    return load("bias_layout", ROOT / "designs" / "dac8" / "bias_layout.py")


def _pins(layout, tech):
    """{label: (metal, pin box)} of the top cell's labels, each on the pin shape under it."""
    top = layout.top_cell()
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        texts = layout.find_layer(*tech.layer(f"{metal}.text"))
        shapes = layout.find_layer(*tech.layer(f"{metal}.pin"))
        if texts is None:
            continue
        boxes = [shape.dbox for shape in top.shapes(shapes).each()] if shapes is not None else []
        for text in top.shapes(texts).each():
            point = db.DPoint(text.dtext.x, text.dtext.y)
            under = [box for box in boxes if box.contains(point)]
            assert len(under) == 1, (text.text_string, metal, len(under))
            assert text.text_string not in found, text.text_string
            found[text.text_string] = (metal, under[0])
    return found


def _metal(layout, tech, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.layer(name)))).merged()


def test_outline_at_origin(layout):
    outline = layout.top_cell().dbbox()
    assert (outline.left, outline.bottom) == (0.0, 0.0)
    assert outline.width() * outline.height() < 15000.0


def test_ports_labelled_on_metal3(layout, tech):
    pins = _pins(layout, tech)
    assert sorted(pins) == sorted(name for name, _ in bias.PORTS)
    assert {metal for metal, _ in pins.values()} == {"Metal3"}


def test_lines_leave_on_the_right_edge(layout, tech):
    outline = layout.top_cell().dbbox()
    pins = _pins(layout, tech)
    metal3 = _metal(layout, tech, "Metal3")
    lines = []
    for net in LINES:
        _, box = pins[net]
        assert box.right == pytest.approx(outline.right), net
        assert outline.bottom < box.bottom < box.top < outline.top, net
        point = box.center().to_itype(layout.dbu)
        under = [index for index, polygon in enumerate(metal3.each()) if polygon.inside(point)]
        assert len(under) == 1, net
        lines += under
    assert len(set(lines)) == len(LINES)
    heights = sorted((pins[net][1].bottom, pins[net][1].top) for net in LINES)
    assert all(low[1] < high[0] for low, high in zip(heights, heights[1:])), heights


def test_bias_lines_are_wide(layout, tech, drawing):
    pins = _pins(layout, tech)
    for net in ("VBIAS", "VCAS"):
        assert pins[net][1].height() >= 2.0 - 1e-9, net
        assert drawing.LINES[net] >= 2.0


def test_vdd_along_the_top_and_vss_under_the_transistors(layout, tech):
    outline = layout.top_cell().dbbox()
    pins = _pins(layout, tech)
    vss, vdd = pins["VSS"][1], pins["VDD"][1]
    assert (vdd.left, vdd.right) == pytest.approx((outline.left, outline.right))
    assert vdd.top == pytest.approx(outline.top)

    # VSS's pin on the rail under the replica and the diode, where the current returns
    assert vss.left == pytest.approx(outline.left)
    assert outline.left < vss.right < outline.right
    units = [item.dbbox() for item in layout.top_cell().each_inst() if item.cell.name.startswith("dac8_unit")]
    assert units and vss.top < min(box.bottom for box in units)


def _replica(layout, tech):
    """Gate centres of the unit cascodes (L of the unit's M2), by the net of their drain: IREF,
    VSS for the dummies, or another."""
    top = layout.top_cell()
    labels = check._labels(layout, top, tech)
    top.flatten(True)
    extractor, layer = check._extract(layout, top, tech)
    nets = check._nets_of_labels(extractor, layer, labels, top.name)
    iref, vss = (next(iter(nets[name])) for name in ("IREF", "VSS"))
    circuit = extractor.netlist().circuit_by_name(top.name)
    found = {"IREF": [], "VSS": [], "other": []}
    for device in circuit.each_device():
        if abs(device.parameter("L") - 0.2) > 1e-4:
            continue
        ends = {device.net_for_terminal(name).cluster_id for name in ("S", "D")}
        gate = device.net_for_terminal("G").cluster_id
        point = (round(device.trans.disp.x, 3), round(device.trans.disp.y, 3))
        if iref in ends:
            found["IREF"].append(point)
        elif gate == vss and vss in ends:
            found["VSS"].append(point)
        else:
            found["other"].append(point)
    return found


@pytest.fixture(scope="module")
def cascodes(tech):
    fresh = db.Layout()
    fresh.read(str(GDS))
    return _replica(fresh, tech)


def test_replica_common_centroid(cascodes, drawing):
    replica, dummies = cascodes["IREF"], cascodes["VSS"]
    assert len(replica) == drawing.REPLICA_ROWS * drawing.REPLICA_COLUMNS
    group = replica + dummies
    assert len(group) == (drawing.REPLICA_ROWS + 2) * (drawing.REPLICA_COLUMNS + 2)
    xs, ys = sorted({x for x, _ in group}), sorted({y for _, y in group})
    assert (len(ys), len(xs)) == (drawing.REPLICA_ROWS + 2, drawing.REPLICA_COLUMNS + 2)
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    centroid = (sum(x for x, _ in replica) / len(replica), sum(y for _, y in replica) / len(replica))
    assert math.hypot(centroid[0] - centre[0], centroid[1] - centre[1]) < 0.05


def test_dummy_units_form_the_ring(cascodes):
    dummies, replica = set(cascodes["VSS"]), set(cascodes["IREF"])
    group = dummies | replica
    xs, ys = sorted({x for x, _ in group}), sorted({y for _, y in group})
    ring = {(x, y) for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
    assert dummies == ring
    assert not replica & ring


def test_sink_and_copy_units_beside_the_group(cascodes):
    # MK1's cascode drains into VBIAS and MC1's into pg, both outside the group's lattice
    others = cascodes["other"]
    assert len(others) == 2
    group = cascodes["IREF"] + cascodes["VSS"]
    assert min(x for x, _ in others) > max(x for x, _ in group)


def _instances(layout):
    """Placed cells of every level, by name without the variant suffix."""
    found = Counter()
    for item in layout.top_cell().begin_instances_rec():
        found[item.inst_cell().name.split("$")[0]] += 1
    return found


def test_schematic_counts_agree_with_layout(layout, writer, drawing, generator):
    placed = _instances(layout)
    devices, mims = generator.bias_table()
    units = sum(1 for name in devices if name.startswith("M") and name.endswith("S"))
    assert placed["dac8_unit"] == units + writer.DUMMY_UNITS
    assert (writer.REPLICA_ROWS, writer.REPLICA_COLUMNS) == (drawing.REPLICA_ROWS, drawing.REPLICA_COLUMNS)

    # ties: each unit tile holds one ptap1
    ties = Counter(model for *_nets, model in writer.ties())
    assert ties["ptap1"] == placed["ptap1"]
    assert ties["ntap1"] == placed["ntap1"]
    assert writer.UNIT_TAPS + 1 == placed["ptap1"]

    # MiM units: members and the ring's dummies (CX) where there is a ring
    assert (bias.MIM_ROWS, bias.MIM_COLUMNS, bias.MIM_RING) == (
        drawing.MIM_ROWS, drawing.MIM_COLUMNS, drawing.MIM_DUMMIES)
    assert placed["cmim"] == sum(count for *_rest, count in mims)


def test_lvs_netlist_counts(layout):
    netlist = ROOT / "build" / "netlist-lvs" / "dac8_bias.spice"
    assert netlist.is_file(), f"no {netlist}; make build/netlist-lvs/dac8_bias.spice"
    lines = [line.split() for line in netlist.read_text().splitlines() if line[:1] in ("M", "R", "C")]
    placed = _instances(layout)
    assert sum(1 for line in lines if "ptap1" in line) == placed["ptap1"]
    assert sum(1 for line in lines if "ntap1" in line) == placed["ntap1"]
    caps = [line for line in lines if "cap_cmim" in line]
    assert sum(int(next(f for f in line if f.startswith("m="))[2:]) for line in caps) == placed["cmim"]
    # well of the PMOS: its own net, on VDD through the ntap1
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    assert {line[4] for line in pmos} == {"well"}
    assert any(line[1:3] == ["VDD", "well"] for line in lines if "ntap1" in line)

import importlib.util
import math
import re
import statistics
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sadl import devices, patterns, primitives
from sadl.primitives import PrimitiveError
from sadl.spice import SpiceError, cell_include, load_corners, read_figures, run
from sadl.tech import parse_si

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELL = "sadl_cmim"


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _module("sadl_cmim_bench", ROOT / "designs" / "sadl" / "bench" / "cmim.py")
pelgrom = _module("sadl_pelgrom", ROOT / "designs" / "sadl" / "pelgrom.py")
generator = _module("sadl_layout", ROOT / "designs" / "sadl" / "layout.py")
schematics = pelgrom.schematics

CORNERS = load_corners(pelgrom.CONFIG)
ROWS = [row for row in tomllib.loads(pelgrom.CONFIG.read_text())["spec"] if row.get("cell") == CELL]
MEMBERS = schematics.CMIM_MEMBERS
NAMES = list(MEMBERS)
UNIT_FF = 38.3  # 5 um x 5 um at 1.5 fF/um2 and 0.04 fF/um, 27 C
SAMPLES = 100


# rules and the PCell

def test_rules_come_from_the_kit(tech):
    rules = tech.cmim
    assert (rules.min_side, rules.max_side) == (1.14, 1000.0)
    assert (rules.min_area, rules.max_area) == (1.3, 5625.0)
    assert (rules.space, rules.bottom_enclosure, rules.via_enclosure, rules.top_space) == (0.6, 0.6, 0.36, 0.6)
    assert (rules.via, rules.via_space, rules.via_bottom_enclosure, rules.via_top_enclosure) == (0.42, 0.42, 0.1, 0.42)
    assert (rules.top_width, rules.top_metal_space) == (1.64, 1.64)
    assert (rules.area_density, rules.perimeter_density) == (1.5, 0.04)


@pytest.mark.parametrize("text, value", [("1.5m", 1.5e-3), ("40p", 4e-11), ("8p", 8e-12), ("1f", 1e-15), (2, 2.0)])
def test_si_numbers(text, value):
    assert parse_si(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "1.5 mF", "m", "1.5k", True, None])
def test_garbled_si_numbers(text):
    with pytest.raises(ValueError):
        parse_si(text)


def test_pcell_plates(tech):
    layout = devices.new_layout(tech)
    cell = layout.create_cell("probe")
    unit = devices.place(cell, tech, "cmim", 10.0, 20.0, w="5u", l="6u")
    mim, bottom, top = unit.box("C"), unit.box("MINUS"), unit.box("PLUS")
    assert mim == db.DBox(10.0, 20.0, 15.0, 26.0)
    enclosure = tech.cmim.bottom_enclosure
    assert bottom == db.DBox(10.0 - enclosure, 20.0 - enclosure, 15.0 + enclosure, 26.0 + enclosure)
    assert top.overlaps(mim) and bottom.contains(top.p1) and bottom.contains(top.p2)


# refusals of the primitive

@pytest.fixture
def cell(tech):
    layout = devices.new_layout(tech)
    yield layout.create_cell("probe")
    del layout


def _refusals(tech):
    least = tech.cmim.min_side
    pair = {"A": 2, "B": 2}
    return {
        "narrow": (dict(members=pair, w=least - 0.02, l=5.0), f"unit width {least - 0.02:g} um is under the kit's "
                                                                 f"cmim minimum of {least:g} um"),
        "short": (dict(members=pair, w=5.0, l=least - 0.02), f"unit length {least - 0.02:g} um is under"),
        "least area": (dict(members=pair, w=least, l=least), "outside the kit's MiM area of 1.3 to 5625 um2"),
        "greatest area": (dict(members=pair, w=75.0, l=75.02), "outside the kit's MiM area of 1.3 to 5625 um2"),
        "off grid": (dict(members=pair, w=5.005, l=5.0), "unit width 5.005 um is off the 10 nm grid"),
        "no room for the tabs": (dict(members=pair, w=5.0, l=1.6), "and the tabs need 1.75 um"),
        "empty": (dict(members={}, w=5.0, l=5.0), "members must map each capacitor"),
        "no mapping": (dict(members=[("A", 1)], w=5.0, l=5.0), "members must map each capacitor"),
        "zero": (dict(members={"A": 0, "B": 2}, w=5.0, l=5.0), "member A needs a whole count of 1 or more units, not 0"),
        "negative": (dict(members={"A": 2, "B": -2}, w=5.0, l=5.0), "member B needs a whole count"),
        "fraction": (dict(members={"A": 1.5, "B": 3}, w=5.0, l=5.0), "member A needs a whole count"),
        "true": (dict(members={"A": True, "B": 2}, w=5.0, l=5.0), "member A needs a whole count"),
        "dummy member": (dict(members={"dummy": 2, "B": 2}, w=5.0, l=5.0), "member name 'dummy' is not allowed"),
        "odd counts": (dict(members={"A": 1, "B": 1}, w=5.0, l=5.0), "no common-centroid grid"),
        "two odd counts on a centre": (dict(members={"A": 1, "B": 3, "C": 5}, w=5.0, l=5.0),
                                       "A, B, C have odd ones"),
        "grid that does not fit": (dict(members=pair, w=5.0, l=5.0, rows=3, columns=2),
                                   "the counts add up to 4 units, and a 3 x 2 grid has 6 positions"),
        "rows that do not fit": (dict(members=pair, w=5.0, l=5.0, rows=3), "4 units do not fill rows of 3"),
        "pattern": (dict(members=pair, w=5.0, l=5.0, pattern="spiral"),
                    "pattern must be 'centroid' or a grid of member names, not 'spiral'"),
        "pattern of other counts": (dict(members=pair, w=5.0, l=5.0, pattern=[["A", "B", "B"]]), "not the members"),
        "negative ring": (dict(members=pair, w=5.0, l=5.0, dummies=-1),
                          "ring of dummy units must be a whole number of units wide, not -1"),
        "fractional ring": (dict(members=pair, w=5.0, l=5.0, dummies=0.5),
                            "ring of dummy units must be a whole number of units wide, not 0.5"),
        "shared top": (dict(members=pair, w=5.0, l=5.0, nets={"A": ("X", "AB"), "B": ("X", "BB")}),
                       "must differ from each other"),
        "top on a bottom": (dict(members=pair, w=5.0, l=5.0, nets={"A": ("BB", "AB")}), "must differ"),
        "top on the dummies": (dict(members=pair, w=5.0, l=5.0, nets={"A": ("VSS", "AB")}), "must differ"),
        "stranger's nets": (dict(members=pair, w=5.0, l=5.0, nets={"C": ("CT", "CB")}),
                            "nets given for C, which are not members"),
        "one net": (dict(members=pair, w=5.0, l=5.0, nets={"A": ("AT",)}), "member A needs a top and a bottom net"),
        "no dummy net": (dict(members=pair, w=5.0, l=5.0, dummy_net=""), "the dummies need a net name"),
        "off the drawing grid": (dict(members=pair, w=5.0, l=5.0, y=0.002), "y = 0.002 um is off the 5 nm"),
    }


REFUSALS = [
    "narrow", "short", "least area", "greatest area", "off grid", "no room for the tabs", "empty", "no mapping",
    "zero", "negative", "fraction", "true", "dummy member", "odd counts", "two odd counts on a centre",
    "grid that does not fit", "rows that do not fit", "pattern", "pattern of other counts", "negative ring", "fractional ring", "shared top",
    "top on a bottom", "top on the dummies", "stranger's nets", "one net", "no dummy net", "off the drawing grid"]


def test_every_refusal_is_listed(tech):
    assert sorted(REFUSALS) == sorted(_refusals(tech))


@pytest.mark.parametrize("case", REFUSALS)
def test_refusals(cell, tech, case):
    arguments, message = _refusals(tech)[case]
    with pytest.raises(PrimitiveError) as caught:
        primitives.cap_cmim_array(cell, tech, **arguments)
    assert message in str(caught.value)
    assert cell.is_empty()


@pytest.mark.parametrize("case", ["short", "odd counts", "grid that does not fit", "shared top"])
def test_refusal_writes_no_file(tech, tmp_path, capsys, case):
    arguments, message = _refusals(tech)[case]

    def draw(layout, tech):
        top = layout.create_cell(CELL)
        primitives.cap_cmim_array(top, tech, **arguments)
        return top

    target = tmp_path / "out" / f"{CELL}.gds"
    assert devices.generator_main({CELL: draw}, "probe", [CELL, "-o", str(target)]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_least_routable_length_is_drawn(tech):
    # The PCell's top plate ends where its last row of Vmim allows, so the least length that
    # the tabs fit is found by drawing, and the length just under it is refused.
    def draws(length):
        layout = devices.new_layout(tech)
        try:
            primitives.cap_cmim_array(layout.create_cell("probe"), tech, {"A": 2, "B": 2}, 5.0, round(length, 2))
        except PrimitiveError as error:
            assert "the tabs need 1.75 um" in str(error)
            return False
        return True

    lengths = [round(1.14 + 0.01 * step, 2) for step in range(130)]
    least = next(length for length in lengths if draws(length))
    assert least == 2.24
    assert not draws(least - 0.01)
    assert all(draws(length) for length in (2.25, 2.5, 3.33, 5.0, 7.77, 9.99))


@pytest.mark.parametrize("counts, shape", [
    ({"A": 1, "B": 2}, (1, 3)),
    ({"A": 2, "B": 4, "C": 8}, (2, 7)),
    ({"A": 4, "B": 4}, (2, 4)),
    ({"A": 1, "B": 8}, (3, 3)),
])
def test_squarest_grid_the_pattern_places(counts, shape):
    grid = patterns.centroid_grid(counts)
    assert (len(grid), len(grid[0])) == shape
    assert patterns.counts_of(grid) == counts
    centres = set(patterns.centroids(grid).values())
    assert centres == {patterns.centre(grid)}


# the demo cell as drawn

@pytest.fixture(scope="module")
def built(tech, tmp_path_factory):
    """The demo drawn in this process, its record, and the GDS that the generator writes, twice."""
    layout = devices.new_layout(tech)
    _, placed = generator.CELLS[CELL](layout, tech)
    folder = tmp_path_factory.mktemp("cmim")
    paths = [folder / f"{CELL}.{index}.gds" for index in (1, 2)]
    for path in paths:
        assert generator.main([CELL, "-o", str(path)]) == 0
    return placed, paths


def _nets_of_units(path, tech):
    """{MiM box: (top net, bottom net)} traced through the written GDS from the Metal3 labels."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name)

    mim, vmim, tm1, tv1, m5, v4, m4, v3, m3 = (layer(name) for name in (
        "MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3"))
    text = l2n.make_text_layer(layout.layer(*tech.layer("Metal3.text")), "text")
    for shapes in (mim, vmim, tm1, tv1, m5, v4, m4, v3, m3):
        l2n.connect(shapes)
    for lower, upper in ((mim, vmim), (vmim, tm1), (tm1, tv1), (tv1, m5), (m5, v4), (v4, m4), (m4, v3), (v3, m3)):
        l2n.connect(lower, upper)
    l2n.connect(m3, text)
    l2n.extract_netlist()

    units = {}
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("MIM")))).merged().each():
        box = polygon.bbox()
        centre = box.center()
        nets = []
        for region in (mim, m5):
            net = l2n.probe_net(region, db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
            nets.append(net.name if net else None)
        units[box.to_dtype(layout.dbu)] = tuple(nets)
    return units


def test_builds_are_identical(built):
    first, second = built[1]
    assert first.read_bytes() == second.read_bytes()


def test_demo_matches_the_schematic_table():
    assert generator.CMIM_MEMBERS == MEMBERS
    assert tuple(float(value) * 1e6 for value in schematics.CMIM_UNIT) == (generator.CMIM_SIDE, generator.CMIM_SIDE)
    assert schematics.cmim_nets() == primitives.cmim_nets(MEMBERS)
    dummies = [capacitor for capacitor in schematics.cmim_table()[1] if capacitor[0] == "CDUM"]
    grid = primitives.cmim_pattern(MEMBERS)
    assert dummies[0][-1] == sum(row.count(patterns.DUMMY) for row in grid) == 22


def test_units_and_their_nets_in_the_gds(built, tech):
    placed, paths = built
    units = _nets_of_units(paths[0], tech)
    assert len(units) == len(placed.positions) == 36
    nets = primitives.cmim_nets(MEMBERS)
    for position in placed.positions:
        assert (position.box.width(), position.box.height()) == pytest.approx((5.0, 5.0))
        expected = ("VSS", "VSS") if position.member == patterns.DUMMY else nets[position.member]
        assert units[position.box] == expected, f"{position.member} at {position.box}"


def test_common_centroid_in_the_gds(built, tech):
    placed, paths = built
    units = _nets_of_units(paths[0], tech)
    by_net = {}
    for box, (top, bottom) in units.items():
        by_net.setdefault((top, bottom), []).append(box.center())
    nets = primitives.cmim_nets(MEMBERS)
    centre = placed.centroid(NAMES[0])
    ring = by_net[("VSS", "VSS")]
    assert len(ring) == 22
    middle = (sum(p.x for p in ring) / len(ring), sum(p.y for p in ring) / len(ring))
    for name, count in MEMBERS.items():
        points = by_net[nets[name]]
        assert len(points) == count
        found = (sum(p.x for p in points) / count, sum(p.y for p in points) / count)
        assert found == pytest.approx(centre, abs=1e-6)
        assert found == pytest.approx(middle, abs=1e-6)


def test_dummy_ring_is_complete(built):
    placed, _ = built
    assert patterns.dummy_ring_complete(placed.pattern)
    assert all(p.member == patterns.DUMMY for p in placed.positions
               if (p.column, p.row) in patterns.ring_positions(placed.pattern))


@pytest.mark.parametrize("grid", [[["A", "B"], ["C", "B"]], [["B", "A"], ["B", "C"]]])
def test_channels_take_the_busiest_column_wherever_it_stands(tech, tmp_path, grid):
    # two members' lanes beside one column and one member's beside the other, in both orders
    layout = devices.new_layout(tech)
    top = layout.create_cell("probe")
    placed = primitives.cap_cmim_array(top, tech, {"A": 1, "B": 2, "C": 1}, 5.0, 5.0, pattern=grid)
    path = devices.write_gds(layout, top, tmp_path / "probe.gds")
    units = _nets_of_units(path, tech)
    nets = primitives.cmim_nets({"A": 1, "B": 2, "C": 1})
    for position in placed.positions:
        expected = ("VSS", "VSS") if position.member == patterns.DUMMY else nets[position.member]
        assert units[position.box] == expected
    lefts = sorted({round(p.box.left, 3) for p in placed.positions})
    assert len({round(b - a, 3) for a, b in zip(lefts, lefts[1:])}) == 1


def test_no_ring_draws_the_members_alone(tech, tmp_path):
    # decoupling: two tops on one bottom net, no dummy units
    layout = devices.new_layout(tech)
    top = layout.create_cell("probe")
    nets = {"B": ("VBIAS", "VSS"), "C": ("VCAS", "VSS")}
    placed = primitives.cap_cmim_array(top, tech, {"B": 2, "C": 4}, 5.0, 5.0, nets=nets, dummies=0)
    assert not any(p.member == patterns.DUMMY for p in placed.positions)
    assert len(placed.positions) == 6
    units = _nets_of_units(devices.write_gds(layout, top, tmp_path / "probe.gds"), tech)
    for position in placed.positions:
        assert units[position.box] == nets[position.member]
    assert set(placed.terminals) == {"VBIAS", "VCAS", "VSS"}


def test_labels_on_pins(built, tech):
    placed, paths = built
    layout = db.Layout()
    layout.read(str(paths[0]))
    top = layout.top_cell()
    assert set(placed.terminals) == {"AT", "AB", "BT", "BB", "CT", "CB", "VSS"}
    index = layout.find_layer(*tech.layer("Metal3.text"))
    labels = {shape.text_string: db.DPoint(shape.dtext.x, shape.dtext.y)
              for shape in top.shapes(index).each() if shape.is_text()}
    assert set(labels) == set(placed.terminals)
    array = placed.positions
    for net, point in labels.items():
        metal, box = placed.terminals[net]
        assert metal == "Metal3" and box.contains(point)
        # top nets above the array, bottom nets and the dummies below it
        if net.endswith("T"):
            assert point.y > max(p.box.top for p in array)
        else:
            assert point.y < min(p.box.bottom for p in array)


# figures of the bench

def _readings(values, loss=0.0):
    """Readings of members at values (fF), each with a real part of loss times its imaginary one."""
    found = {}
    for name, value in values.items():
        imag = value * 1e-15 * 2 * math.pi * bench.FREQUENCY
        found[f"current_{name.lower()}_real"] = loss * imag
        found[f"current_{name.lower()}_imag"] = imag
    return found


def _nominal(scale=1.0):
    return {name: count * UNIT_FF * scale for name, count in MEMBERS.items()}


def test_capacitance_from_the_imaginary_current():
    assert bench.capacitances(_readings(_nominal()), NAMES) == pytest.approx(_nominal())


@pytest.mark.parametrize("member", NAMES)
def test_loss_just_past_the_limit_fails(member):
    readings = _readings(_nominal())
    imag = readings[f"current_{member.lower()}_imag"]
    readings[f"current_{member.lower()}_real"] = 0.99 * bench.LOSS_LIMIT * imag
    bench.capacitances(readings, NAMES)
    readings[f"current_{member.lower()}_real"] = -1.01 * bench.LOSS_LIMIT * imag
    with pytest.raises(SpiceError, match=f"^{member} has a loss"):
        bench.capacitances(readings, NAMES)


@pytest.mark.parametrize("imag", [0.0, -1e-9, math.nan])
def test_no_capacitive_current_fails(imag):
    readings = _readings(_nominal())
    readings["current_b_imag"] = imag
    with pytest.raises(SpiceError, match="^B draws no capacitive current"):
        bench.capacitances(readings, NAMES)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("current_c_imag"), "current_c_imag"),
    (lambda r: r.update(current_a_real="garbled"), "garbled"),
    (lambda r: r.update(current_b_imag=None), "None"),
])
def test_missing_or_garbled_readings_fail(change, message):
    readings = _readings(_nominal())
    change(readings)
    with pytest.raises(SpiceError, match=f"cmim readings not read: .*{message}"):
        bench.capacitances(readings, NAMES)


def test_printout_without_a_reading_fails():
    text = "current_a_real = 0\ncurrent_a_imag = 4.8e-08\ncurrent_b_real = 0\ncurrent_b_imag = 9.6e-08\n"
    with pytest.raises(SpiceError, match="current_c_real, current_c_imag"):
        read_figures(text, bench.readings_of(NAMES))


@pytest.mark.parametrize("scale_b, scale_c", [(1.01, 0.99), (0.99, 1.01)])
def test_ratios_and_errors_in_both_orders(scale_b, scale_c):
    values = _nominal()
    values["B"] *= scale_b
    values["C"] *= scale_c
    found = bench.figures(values, MEMBERS, UNIT_FF)
    assert found["ratio_b"] == pytest.approx(2 * scale_b)
    assert found["ratio_c"] == pytest.approx(4 * scale_c)
    assert found["error_b_pct"] == pytest.approx((scale_b - 1) * 100)
    assert found["error_c_pct"] == pytest.approx((scale_c - 1) * 100)
    assert found["density_least"] == pytest.approx(min(scale_b, scale_c))
    assert found["density_greatest"] == pytest.approx(max(scale_b, scale_c))
    assert found["density_a"] == pytest.approx(1.0)
    assert set(found) == set(bench.figures_of(NAMES))


@pytest.mark.parametrize("scale_a", [1.02, 0.995])
def test_least_and_greatest_with_the_first_member_apart(scale_a):
    values = _nominal()
    values["A"] *= scale_a
    found = bench.figures(values, MEMBERS, UNIT_FF)
    assert found["density_least"] == pytest.approx(min(scale_a, 1.0))
    assert found["density_greatest"] == pytest.approx(max(scale_a, 1.0))
    assert found["ratio_b"] == pytest.approx(2 / scale_a)


@pytest.mark.parametrize("member", NAMES)
@pytest.mark.parametrize("bound", [0, 1])
def test_density_just_past_each_bound_fails(member, bound):
    limit = bench.DENSITY_WINDOW[bound]
    inside, outside = (limit * 1.0001, limit * 0.9999) if bound == 0 else (limit * 0.9999, limit * 1.0001)
    for scale, fails in ((inside, False), (outside, True)):
        values = _nominal()
        values[member] *= scale
        found = bench.figures(values, MEMBERS, UNIT_FF)
        if fails:
            with pytest.raises(SpiceError, match=f"^{member} reads .* outside 0.99 to 1.04"):
                bench.check_density(found, NAMES)
        else:
            bench.check_density(found, NAMES)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_density_window_catches_a_factor_of_two(factor):
    found = bench.figures(_nominal(factor), MEMBERS, UNIT_FF)
    with pytest.raises(SpiceError, match="^A reads"):
        bench.check_density(found, NAMES)


def test_density_window_holds_the_hand_figure_of_the_plates():
    # the Metal5 edge under TopMetal1 (36.377 aF/um) round the MiM and the tab over the ring (42.708 aF/um2)
    extra = (4 * 5.0 * 36.377 + 0.6 * 1.64 * 42.708) * 1e-3
    assert extra == pytest.approx(0.77, abs=0.01)
    for cap in ("typ", "wcs", "bcs"):
        unit = bench.kit_unit_ff(bench.kit_density(cap), 5.0, 5.0, 27)
        assert bench.DENSITY_WINDOW[0] < 1 + extra / unit < bench.DENSITY_WINDOW[1] - 0.015


def test_density_rows_are_the_window():
    rows = {row["name"]: row for row in ROWS}
    assert rows["cmim_density_least"]["figure"] == "cmim.density_least"
    assert rows["cmim_density_least"]["min"] == bench.DENSITY_WINDOW[0] and "max" not in rows["cmim_density_least"]
    assert rows["cmim_density_greatest"]["figure"] == "cmim.density_greatest"
    assert rows["cmim_density_greatest"]["max"] == bench.DENSITY_WINDOW[1]
    assert "min" not in rows["cmim_density_greatest"]


# the kit's figure of a unit

@pytest.mark.parametrize("cap, area", [("typ", 1.5e-15), ("wcs", 1.65e-15), ("bcs", 1.35e-15)])
def test_density_of_each_cap_section(cap, area):
    density = bench.kit_density(cap)
    assert density["area"] == pytest.approx(area)
    assert density["perimeter"] == pytest.approx(40e-18)
    assert (density["tc1"], density["tc2"], density["tnom"]) == (3.6e-6, 2e-9, 27.0)


def test_unit_figure_written_out():
    density = bench.kit_density("typ")
    assert bench.kit_unit_ff(density, 5.0, 5.0, 27) == pytest.approx(UNIT_FF)
    rise = 98
    assert bench.kit_unit_ff(density, 5.0, 5.0, 125) == pytest.approx(UNIT_FF * (1 + 3.6e-6 * rise + 2e-9 * rise ** 2))
    wide = bench.kit_unit_ff(density, 10.0, 5.0, 27)
    assert wide == pytest.approx(1.5 * 50 + 0.04 * 30)


@pytest.mark.parametrize("case, message", [
    ("cmim_kit_garbled_area", "is not a product of numbers"),
    ("cmim_kit_no_area", "sets no cap_carea"),
    ("cmim_kit_no_model", "has no .model cmim_core"),
    ("cmim_kit_other_cj", "not cap_carea"),
])
def test_garbled_kit_files_fail(case, message):
    with pytest.raises(SpiceError, match=message):
        bench.kit_density("typ", CASES / case)


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(SpiceError, match="no model file"):
        bench.kit_density("typ", tmp_path)
    with pytest.raises(SpiceError, match="no section cap_hot"):
        bench.kit_density("hot")


# the bench on the schematic netlist and as signoff runs it

def test_deck_drives_each_member_in_turn():
    deck = bench.deck(NAMES, schematics.cmim_nets())
    assert deck.count("ac lin 1 100000 100000") == 3
    for name in NAMES:
        top, bottom = (net.lower() for net in schematics.cmim_nets()[name])
        assert f"alter v{top} acmag=1" in deck and f"alter v{top} acmag=0" in deck
        assert f"V{bottom} {bottom} 0 dc 0\n" in deck
    assert "Vvss vss 0 dc 0" in deck
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bench_on_the_schematic(corner, tmp_path, capsys):
    assert bench.main(["--corner", corner, "--folder", str(tmp_path)]) == 0
    printed = read_figures(capsys.readouterr().out, bench.figures_of(NAMES))
    assert printed["ratio_b"] == pytest.approx(2, abs=1e-5)
    assert printed["ratio_c"] == pytest.approx(4, abs=1e-5)
    # no parasitic in the schematic: each member is its units at the kit's figure
    for name in NAMES:
        assert printed[f"density_{name.lower()}"] == pytest.approx(1, abs=1e-5)


def test_bench_as_signoff_runs_it(tmp_path, capsys, signoff_environment):
    signoff_environment(ROOT / "build" / "netlist" / f"{CELL}.spice")
    assert bench.main([]) == 0
    assert "ratio_b = 2" in capsys.readouterr().out
    assert (tmp_path / "run" / f"{CELL}_27C.spice").is_file()


@pytest.mark.parametrize("case, member", [("sadl_cmim_missing_unit.spice", "C"), ("sadl_cmim_doubled_unit.spice", "B")])
def test_bench_on_a_wrong_count_of_units_fails(case, member, tmp_path, capsys, signoff_environment):
    signoff_environment(CASES / case)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "ratio_b = " in captured.out
    assert re.search(rf"cmim.py: {member} reads .* outside 0.99 to 1.04", captured.err)


def test_bench_on_a_shorted_member_fails(tmp_path, capsys, signoff_environment):
    signoff_environment(CASES / "sadl_cmim_leaky.spice")
    assert bench.main([]) == 1
    assert "cmim.py: A has a loss" in capsys.readouterr().err


def test_bench_on_a_failing_simulation(tmp_path, capsys, signoff_environment):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} {bench.ports()}\nXC1 AT AB nokit_cmim w=5e-6 l=5e-6\n.ends\n")
    signoff_environment(netlist)
    assert bench.main([]) == 1
    assert "cmim.py: " in capsys.readouterr().err


def test_bench_missing_netlist(tmp_path, capsys, signoff_environment):
    signoff_environment(tmp_path / "none.spice")
    assert bench.main([]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_bench_include_refusals(tmp_path):
    with pytest.raises(SpiceError, match="not the cmim cell"):
        bench.bench_include("sadl_rppd", "", tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {CELL} AB AT BT BB CT CB VSS\n.ends\n")
    with pytest.raises(SpiceError, match="defines no .subckt"):
        bench.bench_include(CELL, "", garbled)


def test_bench_refuses_an_unknown_corner(tmp_path, capsys):
    assert bench.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# hand figure and rows

def test_coefficient_from_the_kit():
    assert pelgrom.cmim_coefficient() == 0.01


@pytest.mark.parametrize("case, message", [
    ("cmim_mismatch_no_draw.lib", "draws no cap_carea_mm"),
    ("cmim_mismatch_not_by_area.lib", "no longer scales its draw"),
    ("cmim_mismatch_garbled.lib", "is not a number"),
    ("cmim_mismatch_no_subckt.lib", "has no .subckt cap_cmim"),
])
def test_garbled_mismatch_library_fails(case, message):
    with pytest.raises(pelgrom.PelgromError, match=message):
        pelgrom.cmim_coefficient(CASES / case)


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="no mismatch library"):
        pelgrom.cmim_coefficient(tmp_path / "none.lib")


def test_hand_figures_written_out():
    # 1 percent um over the square root of 25 um2 is 0.2 percent a unit
    assert pelgrom.cmim_sigma_pct("B") == pytest.approx(0.2 * math.sqrt(1 / 2 + 1 / 4), rel=1e-9)
    assert pelgrom.cmim_sigma_pct("C") == pytest.approx(0.2 * math.sqrt(1 / 2 + 1 / 8), rel=1e-9)
    assert pelgrom.cmim_sigma_pct("B", counts={"A": 8, "B": 8}) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(pelgrom.PelgromError, match="no ratio of A"):
        pelgrom.cmim_sigma_pct("A")
    with pytest.raises(pelgrom.PelgromError, match="no ratio of D"):
        pelgrom.cmim_sigma_pct("D")


@pytest.mark.parametrize("member", NAMES[1:])
def test_sigma_rows_held_to_the_hand_figure(member):
    rows = [row for row in ROWS if row.get("figure") == f"cmim.error_{member.lower()}_pct"]
    assert len(rows) == 1
    row = rows[0]
    assert row["statistic"] == "sigma" and row["samples"] == 30
    assert row["corners"] == [pelgrom.CMIM_CORNER]
    assert (row["min"], row["max"]) == pelgrom.rppd_limits(pelgrom.cmim_sigma_pct(member))


@pytest.mark.parametrize("member", NAMES[1:])
def test_ratio_rows_at_every_corner(member):
    rows = [row for row in ROWS if row.get("figure") == f"cmim.ratio_{member.lower()}"]
    assert len(rows) == 1
    row = rows[0]
    nominal = MEMBERS[member] / MEMBERS[NAMES[0]]
    assert "corners" not in row and "samples" not in row
    assert row["min"] == pytest.approx(nominal * 0.9975) and row["max"] == pytest.approx(nominal * 1.0025)


def _monte_carlo_deck(folder, corner):
    header = corner.model_lines(mismatch=True)
    (folder / "bench.inc").write_text("\n".join(cell_include(header, ROOT / "build" / "netlist" / f"{CELL}.spice",
                                                             CELL, bench.ports())) + "\n")
    deck = bench.deck(NAMES, schematics.cmim_nets())
    own = re.search(r"(?ms)^\.control\n(.*?)^\.endc", deck).group(1).replace("set num_threads=1\n", "")
    return deck.replace(own, f"setseed 5\nrepeat {SAMPLES}\nreset\n{own}end\n")


def test_monte_carlo_against_the_hand_figure(tmp_path):
    text = run(_monte_carlo_deck(tmp_path, CORNERS[pelgrom.CMIM_CORNER]), tmp_path, "monte_carlo")
    currents = {name: [float(value) for value in re.findall(rf"(?m)^current_{name.lower()}_imag\s*=\s*(\S+)", text)]
                for name in NAMES}
    assert all(len(values) == SAMPLES for values in currents.values())
    assert len(set(zip(*currents.values()))) == SAMPLES
    for name in NAMES[1:]:
        nominal = MEMBERS[name] / MEMBERS[NAMES[0]]
        errors = [(b / a / nominal - 1) * 100 for a, b in zip(currents[NAMES[0]], currents[name])]
        predicted = pelgrom.cmim_sigma_pct(name)
        assert 0.7 * predicted < statistics.stdev(errors) < 1.4 * predicted
        assert abs(statistics.fmean(errors)) < 3 * statistics.stdev(errors) / math.sqrt(SAMPLES)

import importlib.util
import math
import re
import statistics
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sadl import devices, primitives
from sadl.primitives import PrimitiveError
from sadl.sizing import load
from sadl.spice import SpiceError, cell_include, load_corners, read_figures, run

ROOT = Path(__file__).resolve().parents[1]
CELL = "sadl_rppd"


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _module("sadl_rppd_bench", ROOT / "designs" / "sadl" / "bench" / "rppd.py")
pelgrom = _module("sadl_pelgrom", ROOT / "designs" / "sadl" / "pelgrom.py")
generator = _module("sadl_layout", ROOT / "designs" / "sadl" / "layout.py")
schematics = pelgrom.schematics

CORNERS = load_corners(pelgrom.CONFIG)
ROWS = [row for row in tomllib.loads(pelgrom.CONFIG.read_text())["spec"] if row.get("cell") == CELL]
NOMINAL = bench.nominal_ohm(schematics)
SAMPLES = 100


def _readings(voltage_a=0.5, voltage_b=0.5, current_a=bench.CURRENT, current_b=bench.CURRENT):
    return {"voltage_a": voltage_a, "voltage_b": voltage_b, "current_a": current_a, "current_b": current_b}


def _at(ratio, member="A"):
    """Readings in which member reads ratio times its nominal and the other its nominal."""
    voltages = {name: NOMINAL[name] * bench.CURRENT for name in NOMINAL}
    voltages[member] *= ratio
    return _readings(voltages["A"], voltages["B"])


# figures of the bench

def test_nominal_is_four_segments_of_the_symbol():
    segment = 70.0e-6 / 1e-6 + 260.0 * 10e-6 / (1e-6 + 6e-9)
    assert NOMINAL == pytest.approx({"A": 4 * segment, "B": 4 * segment})


def test_resistances_from_voltage_over_current():
    values = bench.resistances(_readings(0.6, 0.5), NOMINAL)
    assert values["A"] == pytest.approx(0.6 / bench.CURRENT)
    assert values["B"] == pytest.approx(0.5 / bench.CURRENT)


@pytest.mark.parametrize("member", ["A", "B"])
def test_leak_just_past_the_limit_fails(member):
    within = bench.CURRENT * (1 - 0.99 * bench.LEAK_LIMIT)
    past = bench.CURRENT * (1 - 1.01 * bench.LEAK_LIMIT)
    voltage = NOMINAL[member] * bench.CURRENT
    key = f"current_{member.lower()}"
    bench.resistances(_readings(voltage, voltage, **{key: within}), NOMINAL)
    with pytest.raises(SpiceError, match=f"^{member} returns"):
        bench.resistances(_readings(voltage, voltage, **{key: past}), NOMINAL)


@pytest.mark.parametrize("currents, worse", [
    ((0.997, 0.995), "B"),
    ((0.995, 0.997), "A"),
    ((1.005, 0.997), "A"),
    ((0.997, 1.005), "B"),
])
def test_leak_names_the_worse_resistor(currents, worse):
    readings = _readings(0.53, 0.53, *(share * bench.CURRENT for share in currents))
    with pytest.raises(SpiceError, match=f"^{worse} returns"):
        bench.resistances(readings, NOMINAL)


@pytest.mark.parametrize("member", ["A", "B"])
@pytest.mark.parametrize("bound", [0, 1])
def test_window_just_past_each_bound_fails(member, bound):
    limit = bench.NOMINAL_WINDOW[bound]
    inside, outside = (limit * 1.001, limit * 0.999) if bound == 0 else (limit * 0.999, limit * 1.001)
    values = bench.resistances(_at(inside, member), NOMINAL)
    assert values[member] == pytest.approx(inside * NOMINAL[member])
    with pytest.raises(SpiceError, match=f"^{member} reads .* outside 0.8 to 1.2 times"):
        bench.resistances(_at(outside, member), NOMINAL)


def test_window_takes_the_corners_of_the_kit():
    # the sheet at wcs and bcs, with the body's temperature coefficients at 125 C and -40 C
    kit = load.read_kit()
    for res, rise in (("wcs", 98), ("bcs", -67)):
        scale = load.rppd_sheet(res) / load.rppd_sheet("typ") * load.hand_ratio(kit, 0.0, rise)
        assert bench.NOMINAL_WINDOW[0] + 0.05 < scale < bench.NOMINAL_WINDOW[1] - 0.05


@pytest.mark.parametrize("values, ratio", [
    ({"A": 10100.0, "B": 10000.0}, 1.01),
    ({"A": 10000.0, "B": 10100.0}, 10000.0 / 10100.0),
])
def test_ratio_and_error_in_both_orders(values, ratio):
    found = bench.figures(values)
    assert found["ratio"] == pytest.approx(ratio)
    assert found["error_pct"] == pytest.approx((ratio - 1) * 100)
    assert (found["r_a_ohm"], found["r_b_ohm"]) == (values["A"], values["B"])
    assert found["error_pct"] > 0 if values["A"] > values["B"] else found["error_pct"] < 0


@pytest.mark.parametrize("readings, message", [
    ({"voltage_a": 0.5, "voltage_b": 0.5, "current_a": 5e-5}, "current_b"),
    ({"voltage_a": 0.5, "voltage_b": "garbled", "current_a": 5e-5, "current_b": 5e-5}, "garbled"),
    ({"voltage_a": None, "voltage_b": 0.5, "current_a": 5e-5, "current_b": 5e-5}, "None"),
    ({}, "voltage_a"),
])
def test_missing_or_garbled_readings_fail(readings, message):
    with pytest.raises(SpiceError, match=f"rppd readings not read: .*{message}"):
        bench.resistances(readings, NOMINAL)


def test_no_current_fails():
    with pytest.raises(SpiceError, match="^A returns 0 uA"):
        bench.resistances(_readings(current_a=0.0), NOMINAL)


def test_printout_without_a_reading_fails():
    with pytest.raises(SpiceError, match="current_b"):
        read_figures("voltage_a = 0.5\nvoltage_b = 0.5\ncurrent_a = 5e-05\n", bench.READINGS)


# the bench on the schematic netlist and as signoff runs it

@pytest.mark.parametrize("corner", list(CORNERS))
def test_bench_on_the_schematic(corner, tmp_path, capsys):
    assert bench.main(["--corner", corner, "--folder", str(tmp_path)]) == 0
    printed = read_figures(capsys.readouterr().out, bench.FIGURES)
    assert printed["ratio"] == pytest.approx(1, abs=1e-9)
    assert printed["r_a_ohm"] == pytest.approx(printed["r_b_ohm"], rel=1e-9)
    if corner == "tt":
        # the kit's model against the symbol's formula
        assert printed["r_a_ohm"] == pytest.approx(NOMINAL["A"], rel=0.01)


def test_bench_as_signoff_runs_it(tmp_path, capsys, signoff_environment):
    signoff_environment(ROOT / "build" / "netlist" / f"{CELL}.spice")
    assert bench.main([]) == 0
    assert "ratio = 1" in capsys.readouterr().out
    assert (tmp_path / "run" / f"{CELL}_27C.spice").is_file()


def test_bench_on_a_failing_simulation(tmp_path, capsys, signoff_environment):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} A1 A2 B1 B2 VSS\nXRA1 A2 A1 VSS nokit_rppd w=1e-6 l=10e-6\n.ends\n")
    signoff_environment(netlist)
    assert bench.main([]) == 1
    assert "rppd.py: " in capsys.readouterr().err


def test_bench_on_a_resistor_to_the_wrong_net_fails(tmp_path, capsys, signoff_environment):
    # B's current returns through VSS, so none comes back at B1
    netlist = tmp_path / "open.spice"
    netlist.write_text(f".subckt {CELL} A1 A2 B1 B2 VSS\nXRA A2 A1 VSS rppd w=1e-6 l=40e-6 b=0 m=1\n"
                       "RB B2 VSS 10k\n.ends\n")
    signoff_environment(netlist)
    assert bench.main([]) == 1
    assert "B returns 0 uA" in capsys.readouterr().err


def test_bench_missing_netlist(tmp_path, capsys, signoff_environment):
    signoff_environment(tmp_path / "none.spice")
    assert bench.main([]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_bench_include_refusals(tmp_path):
    with pytest.raises(SpiceError, match="not the rppd cell"):
        bench.bench_include("sadl_mirror", "", tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(f".subckt {CELL} A2 A1 B1 B2 VSS\n.ends\n")
    with pytest.raises(SpiceError, match="defines no .subckt"):
        bench.bench_include(CELL, "", garbled)


def test_bench_refuses_an_unknown_corner(tmp_path, capsys):
    assert bench.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# hand figure and rows

def test_hand_figure_against_the_coefficients_written_out():
    # 1.5 percent um of sheet, 0.01 um of width and of length, on four segments of 1 um x 10 um
    kit = load.read_kit()
    assert (kit.smm_rsh_pct_um, kit.smm_w_um, kit.smm_l_um) == (1.5, 0.01, 0.01)
    segment = math.sqrt(0.015 ** 2 / 10 + (0.01 / math.sqrt(10)) ** 2 + (0.01 / 10) ** 2)
    assert pelgrom.rppd_sigma_pct(kit) == pytest.approx(100 * math.sqrt(2) * segment / 2, rel=1e-9)
    assert pelgrom.rppd_sigma_pct(kit) == pytest.approx(0.409, abs=0.001)


def test_hand_figure_follows_the_schematic_table(monkeypatch):
    monkeypatch.setattr(schematics, "RPPD_MEMBERS", {"A": 8, "B": 8})
    kit = load.read_kit()
    assert pelgrom.rppd_shape() == load.Shape(1.0, 10.0, 8)
    assert pelgrom.rppd_sigma_pct(kit) == pytest.approx(0.409 / math.sqrt(2), abs=0.001)
    monkeypatch.setattr(schematics, "RPPD_MEMBERS", {"A": 4, "B": 2})
    with pytest.raises(pelgrom.PelgromError, match="differ in segments"):
        pelgrom.rppd_shape()


def test_limits_round_to_three_digits():
    assert pelgrom.rppd_limits(0.40927) == (0.205, 0.512)
    assert pelgrom.rppd_limits(1.0) == (0.5, 1.25)


def test_sigma_row_held_to_the_hand_figure():
    rows = [row for row in ROWS if row.get("statistic") == "sigma"]
    assert len(rows) == 1
    row = rows[0]
    assert row["figure"] == "rppd.error_pct"
    assert row["samples"] in (30, 40)
    assert row["corners"] == [pelgrom.RPPD_CORNER]
    assert (row["min"], row["max"]) == pelgrom.rppd_limits(pelgrom.rppd_sigma_pct())


def test_ratio_row_at_every_corner():
    rows = [row for row in ROWS if "samples" not in row]
    assert len(rows) == 1
    row = rows[0]
    assert row["figure"] == "rppd.ratio" and "corners" not in row
    assert row["min"] < 1 < row["max"]
    assert 1 - row["min"] == pytest.approx(row["max"] - 1)


def _monte_carlo_deck(folder, corner):
    header = f".lib cornerRES.lib res_{corner.res}_mismatch\n.temp {corner.temp:g}"
    (folder / "bench.inc").write_text("\n".join(cell_include(header, ROOT / "build" / "netlist" / f"{CELL}.spice",
                                                             CELL, bench.PORTS)) + "\n")
    own = re.search(r"(?ms)^\.control\n(.*?)^\.endc", bench.DECK).group(1)
    own = own.replace("set num_threads=1\n", "")
    return bench.DECK.replace(own, f"setseed 5\nrepeat {SAMPLES}\nreset\n{own}end\n")


def test_monte_carlo_against_the_hand_figure(tmp_path):
    corner = CORNERS[pelgrom.RPPD_CORNER]
    text = run(_monte_carlo_deck(tmp_path, corner), tmp_path, "monte_carlo")
    voltages = {name: [float(value) for value in re.findall(rf"(?m)^voltage_{name}\s*=\s*(\S+)", text)]
                for name in ("a", "b")}
    assert len(voltages["a"]) == len(voltages["b"]) == SAMPLES
    assert len(set(voltages["a"])) == SAMPLES
    errors = [(a / b - 1) * 100 for a, b in zip(voltages["a"], voltages["b"])]
    predicted = pelgrom.rppd_sigma_pct()
    assert 0.7 * predicted < statistics.stdev(errors) < 1.4 * predicted
    assert abs(statistics.fmean(errors)) < 3 * statistics.stdev(errors) / math.sqrt(SAMPLES)


# refusals of the primitive

@pytest.fixture
def cell(tech):
    layout = devices.new_layout(tech)
    yield layout.create_cell("probe")
    del layout


def _refusals(tech):
    least_w, least_l = tech.rule("rppd_minW"), tech.rule("rppd_minL")
    pair = {"A": 4, "B": 4}
    return {
        "narrow": (dict(members=pair, w=least_w - 0.01, l=10.0),
                   f"segment width {least_w - 0.01:g} um is under the kit's rppd minimum"),
        "short": (dict(members=pair, w=1.0, l=least_l - 0.01),
                  f"segment length {least_l - 0.01:g} um is under the kit's rppd minimum"),
        "empty": (dict(members={"A": 0, "B": 4}, w=1.0, l=10.0), "resistor A is empty"),
        "no dummies": (dict(members=pair, w=1.0, l=10.0, dummies=0), "dummies = 0"),
        "one member": (dict(members={"A": 4}, w=1.0, l=10.0), "needs two resistors or more"),
        "join": (dict(members=pair, w=1.0, l=10.0, join="star"), "join must be 'parallel' or 'series', not 'star'"),
        "pattern": (dict(members=pair, w=1.0, l=10.0, pattern="spiral"),
                    "pattern must be 'interdigitated' or 'centroid', not 'spiral'"),
        "same ends": (dict(members=pair, w=1.0, l=10.0, ends={"A": ("N1", "N2"), "B": ("N2", "N3")}),
                      "must all differ"),
        "end on dummies": (dict(members=pair, w=1.0, l=10.0, ends={"A": ("VSS", "A2"), "B": ("B1", "B2")}),
                           "must all differ"),
        "stranger's ends": (dict(members=pair, w=1.0, l=10.0,
                                 ends={"A": ("A1", "A2"), "B": ("B1", "B2"), "C": ("C1", "C2")}),
                            "end nets given for C"),
        "no dummy net": (dict(members=pair, w=1.0, l=10.0, dummy_net=None), "the dummies need a net name"),
        "empty dummy net": (dict(members=pair, w=1.0, l=10.0, dummy_net=""), "the dummies need a net name"),
        "off grid": (dict(members=pair, w=1.0, l=10.0, x=0.001), "x = 0.001 um is off the 5 nm drawing grid"),
        "centroid without dummies": (dict(members=pair, w=1.0, l=10.0, pattern="centroid", dummies=0),
                                     "a centroid row needs a dummy segment at each end"),
    }


REFUSALS = ["narrow", "short", "empty", "no dummies", "one member", "join", "pattern", "same ends", "end on dummies",
            "stranger's ends", "no dummy net", "empty dummy net", "off grid", "centroid without dummies"]


@pytest.mark.parametrize("case", REFUSALS)
def test_refusals(cell, tech, case):
    arguments, message = _refusals(tech)[case]
    with pytest.raises(PrimitiveError) as caught:
        primitives.rppd_array(cell, tech, join=arguments.pop("join", "series"), **arguments)
    assert message in str(caught.value)


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal_writes_no_file(tech, tmp_path, capsys, case):
    arguments, message = _refusals(tech)[case]

    def draw(layout, tech):
        top = layout.create_cell(CELL)
        primitives.rppd_array(top, tech, join=arguments.pop("join", "series"), **arguments)
        return top

    target = tmp_path / "out" / f"{CELL}.gds"
    assert devices.generator_main({CELL: draw}, "probe", [CELL, "-o", str(target)]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_least_segment_is_drawn(cell, tech):
    least_w, least_l = tech.rule("rppd_minW"), tech.rule("rppd_minL")
    placed = primitives.rppd_array(cell, tech, {"A": 2, "B": 2}, least_w, least_l, join="series")
    assert len(placed.positions) == 6


# geometry of the demo cell

@pytest.fixture(scope="module")
def built(tech, tmp_path_factory):
    """The demo cell drawn in this process, its record, and the GDS written by the generator."""
    layout = devices.new_layout(tech)
    top, placed = generator.CELLS[CELL](layout, tech)
    path = tmp_path_factory.mktemp("rppd") / f"{CELL}.gds"
    assert generator.main([CELL, "-o", str(path)]) == 0
    written = db.Layout()
    written.read(str(path))
    return placed, written, written.top_cell()


def _region(layout, top, tech, name):
    index = layout.find_layer(*tech.layer(name))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def test_demo_matches_the_schematic_table():
    assert schematics.RPPD_MEMBERS == {"A": generator.SEGMENTS, "B": generator.SEGMENTS}
    assert tuple(float(value) * 1e6 for value in schematics.RPPD_SEGMENT) == (generator.SEGMENT_W, generator.SEGMENT_L)


def test_one_pcell_per_segment(built, tech):
    placed, layout, top = built
    kinds = [instance.cell.basic_name() for instance in top.each_inst()]
    assert kinds.count("rppd") == 2 * generator.SEGMENTS + schematics.RPPD_DUMMIES
    assert kinds.count("ptap1") == 1
    assert len(kinds) == kinds.count("rppd") + 1
    assert [position.member for position in placed.positions] == placed.pattern[0]
    assert placed.pattern[0] == ["dummy"] + ["A", "B"] * generator.SEGMENTS + ["dummy"]


def test_bodies_drawn_where_the_record_says(built, tech):
    placed, layout, top = built
    bodies = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in _region(layout, top, tech, "PolyRes").each()),
                    key=lambda box: box.left)
    assert len(bodies) == len(placed.positions)
    for body, position in zip(bodies, placed.positions):
        assert body == position.box
        assert (body.width(), body.height()) == pytest.approx((generator.SEGMENT_W, generator.SEGMENT_L))


def test_centroids_of_a_and_b(built):
    # interdigitated, so A sits one pitch left of B on the same line
    placed, _, _ = built
    columns = {name: [p.column for p in placed.positions if p.member == name] for name in ("A", "B")}
    assert columns == {"A": [1, 3, 5, 7], "B": [2, 4, 6, 8]}
    pitch = placed.positions[1].box.left - placed.positions[0].box.left
    (ax, ay), (bx, by) = placed.centroid("A"), placed.centroid("B")
    assert ay == pytest.approx(by)
    assert bx - ax == pytest.approx(pitch)
    dummies = [p.box.center().x for p in placed.positions if p.member == "dummy"]
    assert (ax + bx) / 2 == pytest.approx(sum(dummies) / 2)


def test_labels_on_pins(built, tech):
    placed, layout, top = built
    assert set(placed.terminals) == {"A1", "A2", "B1", "B2", "VSS"}
    index = layout.find_layer(*tech.layer("Metal3.text"))
    labels = [(shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y))
              for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(text for text, _ in labels) == sorted(placed.terminals)
    pins = _region(layout, top, tech, "Metal3.pin")
    metal = _region(layout, top, tech, "Metal3")
    bottom = min(p.box.bottom for p in placed.positions)
    for text, point in labels:
        net_metal, box = placed.terminals[text]
        assert net_metal == "Metal3"
        assert box.contains(point)
        assert any(pin.inside(point.to_itype(layout.dbu)) for pin in pins.each())
        assert (db.Region(box.to_itype(layout.dbu)) - metal).is_empty()
        # four segments in series: both ends at the bottom
        assert point.y < bottom


@pytest.mark.parametrize("join, count, second_on_top", [
    ("series", 3, True),
    ("series", 2, False),
    ("parallel", 2, True),
])
def test_second_end_side(cell, tech, join, count, second_on_top):
    placed = primitives.rppd_array(cell, tech, {"A": count, "B": count}, 1.0, 2.0, join=join)
    bottom = min(p.box.bottom for p in placed.positions)
    top = max(p.box.top for p in placed.positions)
    for name in ("A", "B"):
        assert placed.terminals[f"{name}1"][1].top < bottom
        second = placed.terminals[f"{name}2"][1]
        assert second.bottom > top if second_on_top else second.top < bottom

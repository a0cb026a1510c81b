import importlib.util
import json
import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from sadl.sizing import load
from sadl.sizing.load import Shape
from sadl.spice import SpiceError, load_corners, read_figures, run
from sadl.tech import kit_root

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
CORNERS = load_corners(ROOT / "signoff" / "dac8.limits.toml")
CONFIG = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}
SAMPLES = 200

spec = importlib.util.spec_from_file_location("load_bench", ROOT / "designs" / "dac8" / "bench" / "load.py")
load_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_bench)

PLAN = load_bench.load_plan(SIZING, "tt")
LEVELS = {"v_vlp": 1.08, "v_outp": 0.78, "v_vln": 1.08, "v_outn": 0.783}


@pytest.fixture(scope="module")
def kit():
    return load.read_kit()


def _hand(kit, corner, shape=PLAN.shape, offset_um=None):
    offset_um = load_bench.width_offset_um() if offset_um is None else offset_um
    return load_bench.hand_ohm(shape, load.rppd_sheet(corner.res), offset_um, kit, corner.temp)


# hand figure

def test_hand_formula_written_out(kit):
    # 260 ohm/sq over 13.2 / 5.012 squares, two heads of 35 ohm um / 5 um, six in parallel
    written = (260 * 13.2 / (5.0 + 0.006 + 0.006) + 2 * 35 / 5.0) / 6
    assert _hand(kit, CORNERS["tt"]) == pytest.approx(written, rel=1e-9)
    assert written == pytest.approx(116.4594, abs=1e-4)


def test_width_offset_from_the_kit():
    assert load_bench.width_offset_um() == pytest.approx(0.012)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_hand_figure_against_sizing(kit, corner):
    assert _hand(kit, CORNERS[corner]) == pytest.approx(SIZING["load"]["corners"][corner]["shape_ohm"], rel=1e-4)


@pytest.mark.parametrize("corner, shape", [("ss_hot", Shape(1.0, 3.0, 2)), ("ff_cold", Shape(0.5, 2.0, 1))])
def test_hand_figure_against_the_kit_model(tmp_path, kit, corner, shape):
    # narrow and short, so the heads, their tc and the width offset weigh far more than in the load
    simulated = load.resistances([shape], CORNERS[corner], tmp_path, 1e-4)[0]
    assert _hand(kit, CORNERS[corner], shape) == pytest.approx(simulated, rel=1e-4)
    assert abs(_hand(kit, CORNERS[corner], shape, offset_um=0.006) / simulated - 1) > 1e-3


@pytest.mark.parametrize("old, new, message", [
    ("+weff=w+0.006e-6", "+weffective=w", "weff"),
    ("+xw=0.006", "+xl=0.006", "xw"),
    ("+xw=0.006", "+xw=0.0o6", "xw"),
    (".subckt rppd 1 2 bn", ".subckt rppd_old 1 2 bn", "no .subckt rppd"),
])
def test_width_offset_from_a_garbled_library_fails(tmp_path, old, new, message):
    text = (kit_root() / "libs.tech" / "ngspice" / "models" / load_bench.MODEL_LIBRARY).read_text()
    assert old in text
    library = tmp_path / "resistors_mod.lib"
    library.write_text(text.replace(old, new))
    with pytest.raises(SpiceError, match=message):
        load_bench.width_offset_um(library)


def test_width_offset_without_library_fails(tmp_path):
    with pytest.raises(SpiceError, match="no resistor model library"):
        load_bench.width_offset_um(tmp_path / "resistors_mod.lib")


# agreement of simulation and hand figure

@pytest.mark.parametrize("name", ["rp_ohm", "rn_ohm"])
@pytest.mark.parametrize("factor, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_agreement_limit(name, factor, passes):
    figures = {"rp_ohm": 100.0, "rn_ohm": 100.0, "rp_hand_ohm": 100.0, "rn_hand_ohm": 100.0}
    figures[name] = 100.0 * factor
    if passes:
        load_bench.check_agreement(figures)
    else:
        with pytest.raises(SpiceError, match=f"{name} .* more than 5% apart"):
            load_bench.check_agreement(figures)


# resistances from the levels

def test_resistor_figures_by_hand():
    figures = load_bench.resistor_figures(LEVELS, 2.5e-3, 120.0)
    assert figures["rp_ohm"] == pytest.approx(120.0)
    assert figures["rn_ohm"] == pytest.approx(118.8)
    assert figures["rp_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rn_error_pct"] == pytest.approx(-1.0)
    assert figures["pn_pct"] == pytest.approx(1.2 / 119.4 * 100)


def test_pn_in_both_orders():
    swapped = {"v_vlp": 1.08, "v_outp": LEVELS["v_outn"], "v_vln": 1.08, "v_outn": LEVELS["v_outp"]}
    forward = load_bench.resistor_figures(LEVELS, 2.5e-3, 120.0)["pn_pct"]
    backward = load_bench.resistor_figures(swapped, 2.5e-3, 120.0)["pn_pct"]
    assert forward > 0 and backward == pytest.approx(-forward)


def test_resistor_figures_from_bad_input_fail():
    with pytest.raises(ValueError):
        load_bench.resistor_figures(LEVELS, 0.0, 120.0)
    with pytest.raises(SpiceError, match="no resistance"):
        load_bench.resistor_figures(LEVELS | {"v_outn": 1.09}, 2.5e-3, 120.0)
    with pytest.raises(KeyError):
        load_bench.resistor_figures({"v_vlp": 1.08, "v_outp": 0.78}, 2.5e-3, 120.0)


def test_missing_or_infinite_figure_fails():
    figures = dict.fromkeys(load_bench.FIGURES, 1.0)
    load_bench.complete(figures)
    with pytest.raises(SpiceError, match="missing: pn_pct"):
        load_bench.complete({name: value for name, value in figures.items() if name != "pn_pct"})
    with pytest.raises(SpiceError, match="not finite: density_ma_per_um"):
        load_bench.complete(figures | {"density_ma_per_um": math.nan})


# segments and current density

def test_segments_of_the_case():
    segments, wires = load_bench.read_segments(CASES / "load_pair.spice")
    assert len(segments) == 14
    assert all(segment.w_um == pytest.approx(5.0) and segment.l_um == pytest.approx(13.2) for segment in segments)
    widths = load_bench.resistor_widths(segments, wires)
    assert widths == pytest.approx({"p": 30.0, "n": 30.0})


def test_density_by_hand():
    assert load_bench.density_ma_per_um(2.6265e-3, {"p": 30.0, "n": 30.0}) == pytest.approx(0.08755)


@pytest.mark.parametrize("widths", [{"p": 25.0, "n": 30.0}, {"p": 30.0, "n": 25.0}])
def test_density_of_the_narrower_in_both_orders(widths):
    assert load_bench.density_ma_per_um(2.6265e-3, widths) == pytest.approx(0.10506)


def test_density_without_width_fails():
    with pytest.raises(ValueError):
        load_bench.density_ma_per_um(2.6265e-3, {})
    with pytest.raises(ValueError):
        load_bench.density_ma_per_um(2.6265e-3, {"p": 30.0, "n": 0.0})


def test_widths_of_a_missing_segment():
    widths = load_bench.resistor_widths(*load_bench.read_segments(CASES / "load_five_segments.spice"))
    assert widths == pytest.approx({"p": 25.0, "n": 30.0})


def test_resistor_without_segments_fails():
    segments = [load_bench.Segment("X1", ("VLP", "OUTP"), 5.0, 13.2, 6)]
    with pytest.raises(SpiceError, match="no rppd segment between VLN and OUTN"):
        load_bench.resistor_widths(segments, [])


@pytest.mark.parametrize("case, message", [
    ("load_no_rppd.spice", "no rppd devices"),
    ("load_garbled_w.spice", "rppd w not read"),
    ("load_shorted.spice", "VLP and OUTP are joined by wiring"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(SpiceError, match=message):
        load_bench.resistor_widths(*load_bench.read_segments(CASES / case))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        load_bench.read_segments(tmp_path / "dac8_load.spice")


def test_netlist_without_the_cell_fails():
    with pytest.raises(SpiceError, match="no .subckt dac8_other"):
        load_bench.read_segments(CASES / "load_pair.spice", "dac8_other")


@pytest.mark.parametrize("old, new, message", [
    (" l=1.32e-05 b=0 postsim=1", " b=0 postsim=1", "without l="),
    ("X5 VLP__t3 OUTP__b3 VSS rppd", "X5 VLP__t3 OUTP__b3 rppd", "exactly three nodes"),
    ("X5 VLP__t3 OUTP__b3 VSS rppd w=5e-06", "X5 VLP__t3 OUTP__b3 VSS rppd w=5", "w 5e\\+06 um outside"),
    ("X5 VLP__t3 OUTP__b3 VSS rppd w=5e-06", "X5 VLP__t3 OUTP__b3 VSS rppd w=0.4u", "w 0.4 um outside"),
    ("X1 VLP__t1 OUTP__b1 VSS rppd w=5e-06 l=1.32e-05 b=0", "X1 VLP__t1 OUTP__b1 VSS rppd w=5e-06 l=1.32e-05 b=0 m=0",
     "m 0 outside"),
])
def test_garbled_segment_fails(tmp_path, old, new, message):
    text = (CASES / "load_pair.spice").read_text()
    assert old in text
    netlist = tmp_path / "dac8_load.spice"
    netlist.write_text(text.replace(old, new, 1))
    with pytest.raises(SpiceError, match=message):
        load_bench.read_segments(netlist)


# sizing.json

def test_plan_from_sizing():
    assert PLAN.shape == Shape(5.0, 13.2, 6)
    assert (PLAN.full_scale_a, PLAN.budget_current_a, PLAN.r_l_ohm) == (0.00255, 0.0026265, 117.46)


def test_missing_corner_in_sizing_fails():
    sizing = json.loads(json.dumps(SIZING))
    del sizing["load"]["corners"]["tt"]
    with pytest.raises(SpiceError, match="no load for corner tt"):
        load_bench.load_plan(sizing, "tt")


@pytest.mark.parametrize("value, error", [("x", ValueError), (-117.46, SpiceError)])
def test_garbled_r_l_fails(value, error):
    sizing = json.loads(json.dumps(SIZING))
    sizing["load"]["corners"]["tt"]["r_l_ohm"] = value
    with pytest.raises(error):
        load_bench.load_plan(sizing, "tt")


# the bench on the case netlists

def _bench(tmp_path, netlist, *more):
    return load_bench.main(["--corner", "tt", "--folder", str(tmp_path), "--netlist", str(netlist), *more])


def test_bench_on_the_case_at_tt(tmp_path, capsys):
    assert _bench(tmp_path, CASES / "load_pair.spice") == 0
    figures = read_figures(capsys.readouterr().out, load_bench.FIGURES)
    r_l = SIZING["load"]["corners"]["tt"]["r_l_ohm"]
    assert figures["rp_ohm"] == pytest.approx(116.66, abs=0.005)
    assert figures["rn_ohm"] == pytest.approx(116.71, abs=0.005)
    assert figures["rp_error_pct"] == pytest.approx((116.66 - r_l) / r_l * 100, abs=0.005)
    assert figures["pn_pct"] == pytest.approx(-0.05 / 116.685 * 100, abs=0.005)
    assert figures["rp_hand_ohm"] == pytest.approx(116.4594, abs=1e-3)
    assert figures["rn_hand_ohm"] == pytest.approx(116.4594, abs=1e-3)
    assert figures["density_ma_per_um"] == pytest.approx(0.08755)


def test_hand_figure_follows_the_drawn_segments(tmp_path, capsys):
    # five segments on P: the hand figure follows, so only the rows see the missing one
    assert _bench(tmp_path, CASES / "load_five_segments.spice") == 0
    figures = read_figures(capsys.readouterr().out, load_bench.FIGURES)
    assert figures["rp_hand_ohm"] == pytest.approx(116.4594 * 6 / 5, abs=1e-3)
    assert figures["rn_hand_ohm"] == pytest.approx(116.4594, abs=1e-3)
    assert figures["pn_pct"] > 15


def test_bench_fails_past_the_hand_figure(tmp_path, capsys):
    # 7 ohm more in OUTN's port wire, 6 percent over the hand figure
    case = tmp_path / "long_wire.spice"
    text = (CASES / "load_pair.spice").read_text()
    assert "R16 OUTN__1 OUTN 0.15\n" in text
    case.write_text(text.replace("R16 OUTN__1 OUTN 0.15\n", "R16 OUTN__1 OUTN 7.15\n"))
    assert _bench(tmp_path / "run", case) == 1
    assert "rn_ohm 123.7" in capsys.readouterr().err


def test_bench_fails_when_ngspice_fails(tmp_path, capsys):
    text = (CASES / "load_pair.spice").read_text().replace(".ends", "X99 OUTP VSS VSS nokit_res w=1u l=1u\n.ends")
    netlist = tmp_path / "dac8_load.spice"
    netlist.write_text(text)
    assert _bench(tmp_path / "run", netlist) == 1
    assert "ngspice" in capsys.readouterr().err


def test_bench_without_the_corner_in_sizing_fails(tmp_path, capsys):
    sizing = json.loads(json.dumps(SIZING))
    del sizing["load"]["corners"]["tt"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    assert _bench(tmp_path / "run", CASES / "load_pair.spice", "--sizing", str(path)) == 1
    assert "no load for corner tt" in capsys.readouterr().err


def test_bench_without_netlist_fails(tmp_path, capsys):
    assert _bench(tmp_path / "run", tmp_path / "dac8_load.spice") == 1
    assert "no netlist" in capsys.readouterr().err


# Monte Carlo on the case

def test_monte_carlo_on_the_case_against_the_hand_sigma(tmp_path, kit):
    corner = CORNERS["tt"]
    header = corner.model_lines(mismatch=True) + f".param vdd={corner.vdd:g}"
    (tmp_path / "bench.inc").write_text(load_bench.bench_include(PLAN, header, CASES / "load_pair.spice"))
    control = ["setseed 11", f"repeat {SAMPLES}", "reset", *load_bench.CONTROL, "end"]
    text = run(load_bench.deck(control), tmp_path, "monte_carlo")
    read_figures(text, load_bench.LEVELS)
    levels = {name: [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)]
              for name in load_bench.LEVELS}
    assert all(len(values) == SAMPLES for values in levels.values())
    samples = [load_bench.resistor_figures({name: values[index] for name, values in levels.items()},
                                           PLAN.full_scale_a, PLAN.r_l_ohm)["pn_pct"] for index in range(SAMPLES)]
    assert len(set(samples)) == SAMPLES
    hand = math.sqrt(2) * load.resistor_sigma(PLAN.shape, kit) * 100
    assert 0.5 * hand < statistics.stdev(samples) < 1.25 * hand
    assert max(map(abs, samples)) < 0.5


# rows of signoff/dac8.toml

def test_bench_entry():
    benches = [bench for bench in CONFIG["bench"] if bench["name"] == "load"]
    assert benches == [{"name": "load", "command": "python3 designs/dac8/bench/load.py", "cell": ["dac8_load"]}]


def test_every_load_row_reads_a_listed_figure():
    rows = [row for row in ROWS.values() if row["figure"].startswith("load.")]
    assert {row["name"] for row in rows} == {"load_rp", "load_rn", "load_pn", "load_pn_mc", "load_pn_sigma",
                                            "load_density"}
    for row in rows:
        assert row["figure"].removeprefix("load.") in load_bench.FIGURES
        assert row["cell"] == "dac8_load" and row["unit"] and row["about"]


@pytest.mark.parametrize("name", ["load_rp", "load_rn"])
def test_resistor_rows(name):
    row = ROWS[name]
    assert (row["min"], row["max"]) == (-2, 0)
    assert "corners" not in row and "samples" not in row


def test_pair_rows():
    assert (ROWS["load_pn"]["min"], ROWS["load_pn"]["max"]) == (-0.2, 0.2)
    assert "corners" not in ROWS["load_pn"] and "samples" not in ROWS["load_pn"]
    row = ROWS["load_pn_mc"]
    assert (row["min"], row["max"], row["samples"], row["corners"]) == (-0.5, 0.5, 40, ["tt"])
    assert row.get("statistic", "worst") == "worst"


def test_sigma_row_held_to_the_hand_figure(kit):
    row = ROWS["load_pn_sigma"]
    hand = math.sqrt(2) * load.resistor_sigma(PLAN.shape, kit) * 100
    assert hand == pytest.approx(SIZING["load"]["pair_sigma_pct"], rel=1e-4)
    assert row["min"] == float(f"{0.5 * hand:.3g}")
    assert row["max"] == float(f"{1.25 * hand:.3g}")
    assert (row["samples"], row["statistic"], row["corners"]) == (40, "sigma", ["tt"])


def test_density_row_held_to_the_kit(kit):
    row = ROWS["load_density"]
    assert row["max"] == pytest.approx(kit.current_a_per_um * 1e3)
    assert "min" not in row

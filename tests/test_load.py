import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from sadl.sizing import load
from sadl.sizing.load import LoadError, Shape
from sadl.spice import load_corners

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
CORNERS = load_corners(ROOT / "signoff" / "dac8.limits.toml")
SEGMENT = SIZING["load"]["segment"]
SHAPE = Shape(SEGMENT["w_um"], SEGMENT["l_um"], SEGMENT["count"])
CURRENT = SIZING["load"]["budget_current_a"]
PLAN = {"segment_w_um": [2.0, 5.0], "segments": [2, 6], "wiring_ohm": 1.0, "pair_limit_pct": 0.5,
        "pair_samples": 40, "pair_set_yield": 0.99}
LIMIT = load.plan_sigma_limit(PLAN)


@pytest.fixture(scope="module")
def kit():
    return load.read_kit()


def test_kit_figures(kit):
    assert (kit.min_w_um, kit.min_l_um) == (0.5, 0.5)
    assert kit.current_a_per_um == pytest.approx(1.2e-3)
    assert kit.head_ohm_um == pytest.approx(35.0)
    assert (kit.tc1, kit.tc2, kit.tc1_head) == (170e-6, 0.4e-6, -950e-6)
    assert kit.smm_rsh_pct_um == 1.5


def test_rppd_sheet_from_the_kit():
    assert (load.rppd_sheet("typ"), load.rppd_sheet("wcs"), load.rppd_sheet("bcs")) == (260.0, 286.0, 234.0)
    with pytest.raises(LoadError, match="res_nokit"):
        load.rppd_sheet("nokit")


def test_sized_load_against_a_fresh_run(tmp_path):
    for name, figures in SIZING["load"]["corners"].items():
        value = load.resistances([SHAPE], CORNERS[name], tmp_path, CURRENT)[0]
        assert value == pytest.approx(figures["shape_ohm"], abs=0.01)


def test_head_resistance_against_rzspec(tmp_path, kit):
    # two lengths at 27 C: the intercept is the two heads of rzspec / W per segment
    corner = replace(CORNERS["tt"], temp=27)
    shapes = [replace(SHAPE, l_um=2.0), replace(SHAPE, l_um=12.0)]
    short, long_ = load.resistances(shapes, corner, tmp_path, CURRENT)
    head = short - (long_ - short) / 10 * 2.0
    assert head == pytest.approx(2 * kit.head_ohm_um / SHAPE.w_um / SHAPE.count, rel=1e-3)


def test_r_l_at_125_c_against_tc1_and_tc2(tmp_path, kit):
    # same resistor corner at 27 and 125 C; the body rises 2.05 percent by tc1 and tc2, and the
    # head falls 9.3 percent by its own tc1
    hot = CORNERS["ss_hot"]
    cold = replace(hot, temp=27)
    r_hot = load.resistances([SHAPE], hot, tmp_path / "hot", CURRENT)[0]
    r_cold = load.resistances([SHAPE], cold, tmp_path / "cold", CURRENT)[0]
    head_fraction = 2 * kit.head_ohm_um / SHAPE.w_um / SHAPE.count / r_cold
    assert load.hand_ratio(kit, 0.0, 98) == pytest.approx(1.0205, abs=1e-4)
    assert r_hot / r_cold == pytest.approx(load.hand_ratio(kit, head_fraction, 98), abs=2e-4)
    assert 1.015 < r_hot / r_cold < 1.0205


def test_r_l_against_sheet_times_squares(kit):
    # sheet resistance times squares plus two heads per segment, over the segments; the 12 nm
    # that the model adds to W is left out of the hand figure, 0.1 percent here
    for name, figures in SIZING["load"]["corners"].items():
        corner = CORNERS[name]
        body = load.rppd_sheet(corner.res) * SHAPE.l_um / SHAPE.w_um
        heads = 2 * kit.head_ohm_um / SHAPE.w_um
        rise = corner.temp - 27
        hand = (body * (1 + kit.tc1 * rise + kit.tc2 * rise ** 2) + heads * (1 + kit.tc1_head * rise)) / SHAPE.count
        assert figures["shape_ohm"] == pytest.approx(hand, rel=3e-3), name


def test_resistor_sigma_by_hand(kit):
    # one 1 um x 1 um segment: 1.5 percent of sheet, 10 nm of W and of L
    assert load.resistor_sigma(Shape(1.0, 1.0, 1), kit) == pytest.approx(math.sqrt(0.015 ** 2 + 0.01 ** 2 + 0.01 ** 2))
    assert load.resistor_sigma(Shape(1.0, 1.0, 4), kit) == pytest.approx(math.sqrt(0.015 ** 2 + 2e-4) / 2)


def test_pair_sigma_limit_by_hand():
    # one sample within 2 sigma in 95.45 percent of the sets
    assert load.pair_sigma_limit(0.5, 1, 0.9545) == pytest.approx(0.25, rel=1e-3)
    assert load.pair_sigma_limit(0.5, 40, 0.99) < load.pair_sigma_limit(0.5, 40, 0.95)
    with pytest.raises(ValueError):
        load.pair_sigma_limit(0.5, 40, 1.0)


def _fits(head=14.0, body=10.0):
    return {(width, count): {name: (head / width / count, body / width / count) for name in CORNERS}
            for width in PLAN["segment_w_um"] for count in PLAN["segments"]}


def test_candidate_length_just_under_the_allowed(kit):
    # head 14 / (W n) and body 10 / (W n) per um: W = 5 um, n = 6 allows 131 ohm at
    # (131 - 1 - 0.467) / 0.333 = 388.6 um, snapped down
    allowed = dict.fromkeys(CORNERS, 131.0)
    record, _ = load.candidates(_fits(), allowed, PLAN, kit, CURRENT, LIMIT)
    entry = next(item for item in record if (item["w_um"], item["count"]) == (5.0, 6))
    assert entry["l_um"] == pytest.approx(388.6)
    assert 14 / 30 + 10 / 30 * entry["l_um"] + 1.0 <= 131.0 < 14 / 30 + 10 / 30 * (entry["l_um"] + 0.01) + 1.0


@pytest.mark.parametrize("low", ["tt", "ff_cold"])
def test_candidate_length_set_by_the_least_allowed(kit, low):
    allowed = dict.fromkeys(CORNERS, 200.0)
    allowed[low] = 131.0
    record, _ = load.candidates(_fits(), allowed, PLAN, kit, CURRENT, LIMIT)
    entry = next(item for item in record if (item["w_um"], item["count"]) == (5.0, 6))
    assert entry["l_um"] == pytest.approx(388.6)


@pytest.mark.parametrize("hot", ["ss_hot", "tt"])
def test_candidate_length_set_by_the_largest_wiring(kit, hot):
    # the same allowed R_L everywhere and 1.35 ohm of wiring at one corner: (131 - 1.35 - 0.467) / 0.333
    wiring = dict.fromkeys(CORNERS, 1.0)
    wiring[hot] = 1.35
    record, _ = load.candidates(_fits(), dict.fromkeys(CORNERS, 131.0), PLAN, kit, CURRENT, LIMIT, wiring)
    entry = next(item for item in record if (item["w_um"], item["count"]) == (5.0, 6))
    assert entry["l_um"] == pytest.approx(387.55)


def test_current_density_just_past_the_kit_limit(kit):
    # 2 um x 2 segments carry at most 4.8 mA
    plan = dict(PLAN, segment_w_um=[2.0], segments=[2], pair_limit_pct=100)
    fits = {(2.0, 2): _fits()[(2.0, 2)]}
    allowed = dict.fromkeys(CORNERS, 131.0)
    assert load.candidates(fits, allowed, plan, kit, 4.79e-3, load.plan_sigma_limit(plan))[1]
    record, fitting = load.candidates(fits, allowed, plan, kit, 4.81e-3, load.plan_sigma_limit(plan))
    assert not fitting and "mA/um" in record[0]["failures"][0]


def test_no_room_for_a_segment_refused(kit):
    # 1.2 ohm less the 1 ohm of wiring leaves less than the heads of any shape
    allowed = dict.fromkeys(CORNERS, 1.2)
    record, fitting = load.candidates(_fits(), allowed, PLAN, kit, CURRENT, LIMIT)
    assert not fitting
    assert all(any("length" in failure for failure in item["failures"]) for item in record)
    with pytest.raises(LoadError, match="no segment shape"):
        load.least_area(fitting)


def test_loose_pair_refused(kit):
    # 2 um x 2 segments of 50.6 um: P against N 0.165 percent, over the 0.137 of 40 samples in 99
    # percent of the sets; 5 um x 6 segments of 388.6 um pass
    record, fitting = load.candidates(_fits(), dict.fromkeys(CORNERS, 131.0), PLAN, kit, CURRENT, LIMIT)
    loose = next(item for item in record if (item["w_um"], item["count"]) == (2.0, 2))
    assert loose["pair_sigma_pct"] == pytest.approx(0.165, abs=0.002)
    assert any("P against N" in failure for failure in loose["failures"])
    assert Shape(5.0, 388.6, 6) in fitting


def test_missing_corner_in_the_lines_fails(kit):
    fits = _fits()
    del fits[(5.0, 6)]["ss_hot"]
    with pytest.raises(LoadError, match="ss_hot"):
        load.candidates(fits, dict.fromkeys(CORNERS, 131.0), PLAN, kit, CURRENT, LIMIT)


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_in_either_order(order):
    shapes = [Shape(5.0, 13.0, 6), Shape(4.0, 11.0, 6), Shape(6.0, 10.0, 4), Shape(2.0, 70.0, 2)][::order]
    assert load.least_area(shapes) == Shape(6.0, 10.0, 4)
    tie = [Shape(4.0, 10.0, 6), Shape(6.0, 10.0, 4)][::order]
    assert load.least_area(tie) == Shape(6.0, 10.0, 4)


def test_load_that_cannot_fit_refused(tmp_path, kit):
    allowed = dict.fromkeys(CORNERS, 5.0)
    with pytest.raises(LoadError, match="no segment shape"):
        load.size(allowed, list(CORNERS.values()), PLAN, tmp_path, CURRENT, kit)


def test_mismatch_library_missing_or_garbled(tmp_path):
    with pytest.raises(LoadError, match="no resistor mismatch library"):
        load.read_kit(library=tmp_path / "none.lib")
    text = (load.kit_root() / "libs.tech" / "ngspice" / "models" / load.MISMATCH_LIBRARY).read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("+smm_rsh=1.5", "+smm_rsh=x"))
    with pytest.raises(LoadError, match="smm_rsh"):
        load.read_kit(library=garbled)
    without = tmp_path / "without.lib"
    without.write_text(text.replace(".subckt rppd", ".subckt rppd_renamed"))
    with pytest.raises(LoadError, match="no .subckt rppd"):
        load.read_kit(library=without)


def test_no_shapes_refused(tmp_path):
    with pytest.raises(LoadError):
        load.resistances([], CORNERS["tt"], tmp_path, CURRENT)

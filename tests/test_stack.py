import json
from pathlib import Path

import pytest

from sadl.sizing import stack
from sadl.spice import SpiceError, load_corners

ROOT = Path(__file__).resolve().parents[1]
CORNERS = load_corners(ROOT / "signoff" / "dac8.limits.toml")
CASES = Path(__file__).parent / "cases"


def _point(corner, source=0.1, cascode=0.1, switch=0.1, feed=0.1, v_ol=0.7, below=0.02, above=0.02):
    figures = {"vds_source": 0.3, "vdsat_source": 0.3 - source,
               "vds_cascode": 0.3, "vdsat_cascode": 0.3 - cascode,
               "vds_switch": 0.3, "vdsat_switch": 0.3 - switch,
               "feed_vds": 0.4, "feed_vdsat": 0.4 - feed, "v_ol": v_ol,
               "vcas": 0.65, "vcas_low": 0.65 - below, "vcas_high": 0.65 + above}
    return stack.Point(corner, figures)


def _evaluate(candidate, folder):
    return [stack.evaluate(candidate, CORNERS[name], folder) for name in CORNERS]


def _assess(candidate, folder):
    return stack.assess(candidate, [CORNERS[name] for name in CORNERS], folder)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    case = json.loads((CASES / "stack_hand.json").read_text())
    case.pop("about")
    return _assess(stack.Stack(**case), tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    sizing = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
    unit, switch = sizing["cells"]["dac8_unit"], sizing["cells"]["dac8_switch"]
    candidate = stack.Stack(unit["M1"]["w"], unit["M1"]["l"], unit["M2"]["w"], unit["M2"]["l"],
                            switch["M1"]["w"], switch["M1"]["l"], sizing["feed"]["w_um"], sizing["feed"]["l_um"])
    return sizing, _evaluate(candidate, tmp_path_factory.mktemp("sized"))


def test_hand_sizing_refused_at_ss_hot(hand):
    _, failures = hand
    assert any(failure.startswith("ss_hot: ") for failure in failures), failures


def test_sized_stack_fits_every_corner(sized):
    _, points = sized
    assert stack.check(points) == []
    for point in points:
        assert point.margins()["source"] == pytest.approx(0.06, abs=stack.MARGIN_RESOLUTION_V)


def test_sizing_file_agrees_with_a_fresh_run(sized):
    sizing, points = sized
    for point in points:
        assert point["v_ol"] == pytest.approx(sizing["stack"][point.corner]["v_ol_v"], abs=1e-3)
        bias = sizing["bias"][point.corner]
        assert point["vcas"] == pytest.approx(bias["vcas_v"], abs=1e-3)
        assert [point["vcas_low"], point["vcas_high"]] == pytest.approx(bias["vcas_window_v"], abs=1e-3)
    allowed, corner = stack.allowed_load(points, CORNERS)
    assert corner == "ss_hot"
    for name, ohms in allowed.items():
        assert ohms == pytest.approx(sizing["load"]["corners"][name]["allowed_ohm"], rel=2e-3)


@pytest.mark.parametrize("margin, passes", [(0.0498, False), (0.0500, True), (0.0520, True)])
@pytest.mark.parametrize("device", ["switch", "feed"])
def test_margin_just_past_the_limit(device, margin, passes):
    point = _point("ss_hot", **{device: margin})
    assert (stack.check([point]) == []) == passes


@pytest.mark.parametrize("margin, passes", [(0.0598, False), (0.0600, True), (0.0620, True)])
@pytest.mark.parametrize("device", ["source", "cascode"])
def test_rest_margin_just_past_the_limit(device, margin, passes):
    # 50 mV and the 10 mV VCAS allowance
    point = _point("ss_hot", **{device: margin})
    assert (stack.check([point]) == []) == passes


@pytest.mark.parametrize("room, passes", [(0.0098, False), (0.0100, True), (0.0150, True)])
@pytest.mark.parametrize("side", ["below", "above"])
def test_vcas_window_just_past_the_allowance(side, room, passes):
    found = stack.check([_point("tt", **{side: room})])
    assert (found == []) == passes
    assert all(side in failure for failure in found)


def test_feed_judged_at_its_corner_only():
    assert stack.check([_point("tt", feed=0.0)]) == []
    assert stack.check([_point("ss_hot", feed=0.0)]) != []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_picked_in_either_order(order):
    points = [_point("tt", source=0.08, cascode=0.2), _point("ss_hot", source=0.06, cascode=0.3),
              _point("ff_cold", source=0.07, cascode=0.1)][::order]
    worst = stack.worst_margins(points)
    assert worst["source"] == (pytest.approx(0.06), "ss_hot")
    assert worst["cascode"] == (pytest.approx(0.1), "ff_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_allowed_load_by_hand_and_its_least(order):
    # ss_hot: 1.08 V less 5 mV of bus less V_OL 0.73 V, over 2.55 mA and 3 percent
    points = [_point("tt", v_ol=0.70), _point("ss_hot", v_ol=0.73), _point("ff_cold", v_ol=0.71)][::order]
    allowed, corner = stack.allowed_load(points, CORNERS)
    assert corner == "ss_hot"
    assert allowed["ss_hot"] == pytest.approx(0.345 / (2.55e-3 * 1.03))
    assert allowed["tt"] == pytest.approx(0.375 / (2.55e-3 * 1.03))


@pytest.mark.parametrize("ohms, keeps", [(131.34, True), (131.36, False)])
def test_load_just_past_the_allowed(ohms, keeps):
    # 0.345 V over 2.6265 mA is 131.35 ohm, so with 3 percent more current and 5 mV of bus the
    # switch keeps its margin only up to there
    (allowed, _) = stack.allowed_load([_point("ss_hot", v_ol=0.73)], CORNERS)
    bench = stack.Bench()
    assert allowed["ss_hot"] == pytest.approx(131.35, abs=0.01)
    level = 1.08 - bench.bus_drop_v - ohms * bench.full_scale_a * (1 + bench.full_scale_allowance)
    assert (level >= 0.73) == keeps


def test_allowed_load_without_swing_refused():
    with pytest.raises(ValueError, match="no swing"):
        stack.allowed_load([_point("ss_hot", v_ol=1.08)], CORNERS)
    with pytest.raises(ValueError):
        stack.allowed_load([], CORNERS)


def test_no_points_refused():
    with pytest.raises(ValueError):
        stack.check([])


def test_cascode_too_narrow_has_no_operating_point(tmp_path):
    candidate = stack.Stack(5.0, 2.0, 0.15, 0.13, 1.5)
    with pytest.raises(SpiceError):
        stack.evaluate(candidate, CORNERS["ss_hot"], tmp_path)


def test_cascode_refused_at_the_far_end_of_its_lane(tmp_path):
    # the sizing before the lane line: its cascode keeps 62 mV at S and 56 mV 6 mV under it
    candidate = stack.Stack(5.45, 2.18, 6.0, 0.2, 2.0)
    without = stack.Bench(lane_drop_v=0.0)
    at_s = stack.evaluate(candidate, CORNERS["ss_hot"], tmp_path / "at_s", without)
    at_lane_end = stack.evaluate(candidate, CORNERS["ss_hot"], tmp_path / "lane", stack.Bench())
    assert stack.Bench().lane_drop_v == 0.006
    assert at_s.margins()["cascode"] >= 0.06
    assert not any("cascode" in failure for failure in stack.check([at_s], without))
    assert at_lane_end.margins()["cascode"] == pytest.approx(at_s.margins()["cascode"] - 0.006, abs=1e-3)
    assert any("cascode V_DS - V_DSAT" in failure for failure in stack.check([at_lane_end]))
    # S and V_OL belong to the switch and do not move with the lane
    assert at_lane_end["s_ol"] == pytest.approx(at_s["s_ol"], abs=1e-3)
    assert at_lane_end["v_ol"] == pytest.approx(at_s["v_ol"], abs=1e-3)


def test_lane_drop_in_the_deck():
    deck = stack.deck(stack.Stack(5.45, 2.18, 6.0, 0.2, 2.0), CORNERS["tt"], stack.Bench(lane_drop_v=0.0045))
    assert "Vlane s d 0.0045" in deck
    assert "Xm2 d vc x 0" in deck

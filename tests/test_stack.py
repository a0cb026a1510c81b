import json
from pathlib import Path

import pytest

from sadl.sizing import stack
from sadl.spice import SpiceError, load_corners

ROOT = Path(__file__).resolve().parents[1]
CORNERS = load_corners(ROOT / "signoff" / "dac8.limits.toml")
CASES = Path(__file__).parent / "cases"


def _point(corner, source=0.1, cascode=0.1, switch=0.1, feed=0.1, v_ol=0.7):
    figures = {"vds_source": 0.3, "vdsat_source": 0.3 - source,
               "vds_cascode": 0.3, "vdsat_cascode": 0.3 - cascode,
               "vds_switch": 0.3, "vdsat_switch": 0.3 - switch,
               "feed_vds": 0.4, "feed_vdsat": 0.4 - feed, "v_ol": v_ol}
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


def test_sizing_file_agrees_with_a_fresh_run(sized):
    sizing, points = sized
    for point in points:
        assert point["v_ol"] == pytest.approx(sizing["stack"][point.corner]["v_ol_v"], abs=1e-3)
        assert point["vcas"] == pytest.approx(sizing["bias"][point.corner]["vcas_v"], abs=1e-3)
    assert stack.load_resistance(points, CORNERS)[0] == pytest.approx(sizing["load"]["r_l_ohm"], abs=0.2)


@pytest.mark.parametrize("margin, passes", [(0.0498, False), (0.0500, True), (0.0520, True)])
@pytest.mark.parametrize("device", ["source", "cascode", "switch", "feed"])
def test_margin_just_past_the_limit(device, margin, passes):
    point = _point("ss_hot", **{device: margin})
    assert (stack.check([point]) == []) == passes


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
def test_load_resistance_limited_by_the_worst_corner(order):
    # ss_hot: 0.35 V over 2.55 mA at 286 ohm/sq; tt: 0.36 V at 260 ohm/sq
    points = [_point("tt", v_ol=0.72), _point("ss_hot", v_ol=0.73), _point("ff_cold", v_ol=0.70)][::order]
    ohms, corner = stack.load_resistance(points, CORNERS)
    assert corner == "ss_hot"
    assert ohms == pytest.approx(0.35 / 2.55e-3 * 260 / 286)


def test_rppd_sheet_from_the_kit():
    assert (stack.rppd_sheet("typ"), stack.rppd_sheet("wcs"), stack.rppd_sheet("bcs")) == (260.0, 286.0, 234.0)
    with pytest.raises(SpiceError, match="res_nokit"):
        stack.rppd_sheet("nokit")


def test_no_points_refused():
    with pytest.raises(ValueError):
        stack.check([])


def test_cascode_too_narrow_has_no_operating_point(tmp_path):
    candidate = stack.Stack(5.0, 2.0, 0.15, 0.13, 1.5)
    with pytest.raises(SpiceError):
        stack.evaluate(candidate, CORNERS["ss_hot"], tmp_path)

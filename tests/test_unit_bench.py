import importlib.util
import json
from pathlib import Path

import pytest

from sadl.spice import read_figures

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
CORNERS = ["tt", "ss_hot", "ff_cold"]

spec = importlib.util.spec_from_file_location("unit_bench", ROOT / "designs" / "dac8" / "bench" / "unit.py")
unit_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit_bench)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The stack bench on the schematic netlists, as `make stack` runs it."""
    results = {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(corner)
        assert unit_bench.main(["--corner", corner, "--folder", str(folder)]) == 0
        results[corner] = read_figures((folder / "unit.out").read_text(), unit_bench.FIGURES)
    return results


@pytest.mark.parametrize("corner", CORNERS)
def test_sizing_predictions_against_the_bench(bench, corner):
    predicted, measured = SIZING["stack"][corner], bench[corner]
    assert measured["current_ua"] == pytest.approx(predicted["unit_current_a"] * 1e6, rel=0.02)
    assert measured["rout_mohm"] == pytest.approx(predicted["z_dc_ohm"] / 1e6, rel=0.25)


@pytest.mark.parametrize("corner", CORNERS)
def test_levels_against_sizing(bench, corner):
    # the bench loads one unit with 255 R_L of the corner, so OUTP sits at the nominal full-scale
    # level, above the V_OL where sizing leaves the switch its bare margin
    predicted, measured = SIZING["stack"][corner], bench[corner]
    level = SIZING["load"]["corners"][corner]["v_fs_v"]
    assert measured["v_ol"] == pytest.approx(level, abs=0.003)
    assert measured["v_ol"] >= predicted["v_ol_v"]
    for device in ("source", "cascode", "switch"):
        assert measured[f"margin_{device}_mv"] >= predicted["margins_v"][device] * 1000 - 1.0, device


@pytest.mark.parametrize("corner", CORNERS)
def test_every_device_saturated_at_full_scale(bench, corner):
    for device in ("source", "cascode", "switch"):
        assert bench[corner][f"margin_{device}_mv"] >= 50 - 0.1, device


@pytest.mark.parametrize("corner", CORNERS)
def test_compression_two_ways(bench, corner):
    # the current lost over the full-scale drop is that drop over the output resistance
    figures = bench[corner]
    drop = 1.08 - figures["v_ol"]
    expected = drop / (figures["rout_mohm"] * 1e6) / (figures["top_current_ua"] * 1e-6) * 100
    assert figures["compression_pct"] == pytest.approx(expected, rel=0.3)


def test_missing_sizing_fails(tmp_path):
    assert unit_bench.main(["--corner", "tt", "--folder", str(tmp_path), "--sizing", str(tmp_path / "none.json")]) == 1


def test_corner_without_bias_fails(tmp_path):
    sizing = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
    del sizing["bias"]["ss_hot"]
    broken = tmp_path / "sizing.json"
    broken.write_text(json.dumps(sizing))
    assert unit_bench.main(["--corner", "ss_hot", "--folder", str(tmp_path / "run"), "--sizing", str(broken)]) == 1

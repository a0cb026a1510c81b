import importlib.util
import json
import math
import tomllib
from pathlib import Path

import pytest

from sadl.sizing.mismatch import read_mismatch
from sadl.spice import read_figures

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())

spec = importlib.util.spec_from_file_location("array_bench", ROOT / "designs" / "sadl" / "bench" / "array.py")
array_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_bench)


def test_figures_by_hand():
    result = array_bench.figures({"OA": 40.0, "OB": 40.4, "OC": 39.6, "OD": 40.0}, 10.0)
    assert result["unit_min_ua"] == pytest.approx(9.9)
    assert result["unit_max_ua"] == pytest.approx(10.1)
    assert result["spread_pct"] == pytest.approx(2.0)
    assert result["oa_error_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("low, high", [("OB", "OC"), ("OC", "OB")])
def test_extremes_in_both_orders(low, high):
    currents = {"OA": 40.0, "OB": 40.0, "OC": 40.0, "OD": 40.0}
    currents[low], currents[high] = 39.0, 41.0
    result = array_bench.figures(currents, 10.0)
    assert result["unit_min_ua"] == pytest.approx(9.75)
    assert result["unit_max_ua"] == pytest.approx(10.25)


def test_missing_member_fails():
    with pytest.raises(KeyError):
        array_bench.figures({"OA": 40.0, "OB": 40.0, "OC": 40.0}, 10.0)


def test_bench_on_the_schematic_matches_the_unit(tmp_path):
    # Without wiring every unit of the schematic carries the sized unit's current.
    assert array_bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    figures = read_figures((tmp_path / "array.out").read_text(), [f"{name.lower()}_ua" for name in array_bench.MEMBERS])
    unit = SIZING["stack"]["tt"]["unit_current_a"] * 1e6
    for name, count in array_bench.MEMBERS.items():
        assert figures[f"{name.lower()}_ua"] == pytest.approx(count * unit, rel=1e-3)


def test_unknown_corner_fails(tmp_path, capsys):
    assert array_bench.main(["--corner", "nocorner", "--folder", str(tmp_path)]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_garbled_sizing_fails(tmp_path, capsys):
    garbled = tmp_path / "sizing.json"
    garbled.write_text("{ not json")
    assert array_bench.main(["--corner", "tt", "--folder", str(tmp_path / "run"), "--sizing", str(garbled)]) == 1
    assert "array.py" in capsys.readouterr().err


def _row(name):
    rows = tomllib.loads((ROOT / "signoff" / "sadl.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_hand_sigma_against_pelgrom_written_out():
    # second calculation: the unit's source and cascode from the kit's coefficients and the
    # source's gm/I that sizing read, the cascode's share taken from sizing as it is
    mismatch = read_mismatch("sg13_lv_nmos")
    size, matching = SIZING["cells"]["dac8_unit"]["M1"], SIZING["matching"]
    sigma_vt, sigma_beta = mismatch.sigma(size["w"], size["l"])
    source = math.sqrt(sigma_beta ** 2 + (matching["source_gm_over_i"] * sigma_vt) ** 2)
    second = 100 * math.hypot(source, matching["shares"]["cascode"]) / 2
    assert array_bench.hand_sigma_pct(SIZING) == pytest.approx(second, rel=0.05)


def test_sigma_row_held_to_the_hand_figure():
    row = _row("array_sigma")
    assert row["max"] == float(f"{1.25 * array_bench.hand_sigma_pct(SIZING):.2g}")
    assert row["samples"] == 30 and row["statistic"] == "sigma" and row["corners"] == ["ff_cold"]

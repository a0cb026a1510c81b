import json
from pathlib import Path

import pytest

from sadl.sizing import montecarlo, thesis
from sadl.spice import load_corners

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
CORNER = load_corners(ROOT / "signoff" / "dac8.limits.toml")[SIZING["matching"]["corner"]]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("montecarlo")
    unit = montecarlo.unit_sigma(SIZING, CORNER, folder, samples=300, seed=11)
    source = montecarlo.unit_sigma(SIZING, CORNER, folder, samples=300, seed=11, source_only=True)
    return unit, source


def test_matching_corner_is_ff_cold():
    assert CORNER.name == "ff_cold"


def test_unit_sigma_held_to_the_budget(runs):
    # 300 samples read a sigma to about 4 percent
    (sigma, mean), _ = runs
    assert mean == pytest.approx(10e-6, rel=0.02)
    assert 0.5 * SIZING["matching"]["unit_sigma_target"] < sigma < 1.1 * SIZING["matching"]["unit_sigma_target"]
    assert sigma == pytest.approx(SIZING["matching"]["unit_sigma"], rel=0.15)


def test_source_share_against_pelgrom(runs):
    _, (sigma, _) = runs
    source = SIZING["cells"]["dac8_unit"]["M1"]
    matching = SIZING["matching"]
    pelgrom = thesis.source_sigma(source["w"], source["l"], matching["source_gm_over_i"],
                                  matching["a_vt_v_um"], matching["a_beta_um"])
    assert sigma == pytest.approx(pelgrom, rel=0.15)


def test_too_few_samples_refused(tmp_path):
    with pytest.raises(ValueError, match="too few"):
        montecarlo.unit_sigma(SIZING, CORNER, tmp_path, samples=5)

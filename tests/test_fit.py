import json
from pathlib import Path

import pytest

from sadl.sizing import fit
from sadl.spice import SpiceError, load_corners, read_figures, run

ROOT = Path(__file__).resolve().parents[1]
FIT_JSON = ROOT / "designs" / "dac8" / "fit.json"

CHECK_W_UM = 3.0
CHECK_L_UM = 1.0

BENCH_OUTPUT = "".join(f"{figure}_0 = {value}\n" for figure, value in
                       zip(fit.FIGURES, ("0.25", "0.35", "1e-05", "4e-06", "1e-15", "2e-15")))


@pytest.fixture(scope="module")
def committed():
    assert FIT_JSON.is_file(), f"{FIT_JSON} is missing"
    return json.loads(FIT_JSON.read_text())


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    return fit.characterise(tmp_path_factory.mktemp("fit"))


@pytest.fixture(scope="module")
def check_device(tmp_path_factory):
    """One op of a W = 3 um, L = 1 um device at V_GT = 0.1 V and V_DS = 0.5 V, tt."""
    corner = load_corners(fit.LIMITS)["tt"]
    deck = (f"* check of the first-order fit\n{corner.model_lines()}"
            f"Xcheck d g 0 0 sg13_lv_nmos w={CHECK_W_UM}u l={CHECK_L_UM}u ng=1 m=1\n"
            "Vd d 0 0.5\nVg g 0 0.6\n"
            ".control\nset num_threads=1\nop\n"
            "let vt = @n.xcheck.nsg13_lv_nmos[vth]\nlet gate = vt + 0.1\nalter vg dc = gate\nop\n"
            "let id_check = @n.xcheck.nsg13_lv_nmos[ids]\n"
            "let gds_check = @n.xcheck.nsg13_lv_nmos[gds]\n"
            "let vgt_check = v(g) - @n.xcheck.nsg13_lv_nmos[vth]\n"
            "print id_check gds_check vgt_check\n.endc\n.end\n")
    text = run(deck, tmp_path_factory.mktemp("check"), "check")
    return read_figures(text, ["id_check", "gds_check", "vgt_check"])


def test_check_device_at_the_fit_overdrive(check_device):
    assert check_device["vgt_check"] == pytest.approx(fit.V_GT, abs=1e-6)


def test_drain_current_from_k0(committed, check_device):
    # I_D = k0/2 W_eff/L_eff V_GT^2 with W_eff = W and L_eff = L + B/A (eq. A.1 to A.4)
    k0 = committed["k0_a_per_v2"]
    l_eff = CHECK_L_UM + committed["width_fit"]["l1_um"]
    predicted = 0.5 * k0 * CHECK_W_UM / l_eff * fit.V_GT ** 2
    assert check_device["id_check"] == pytest.approx(predicted, rel=0.15)


def test_output_conductance_from_lambda(committed, check_device):
    channel = committed["lambda_fit"]
    lambda_um_per_v = channel["a_per_v"] * CHECK_L_UM + channel["b_um_per_v"]
    predicted = lambda_um_per_v * check_device["id_check"] / CHECK_L_UM
    assert check_device["gds_check"] == pytest.approx(predicted, rel=0.15)


def test_committed_fit_is_generated(committed):
    assert next(iter(committed)) == "generated"
    assert "sadl.sizing.fit" in committed["generated"]
    assert fit.COMMAND in committed["generated"]
    assert "sg13g2_moslv_mismatch.lib" in committed["generated"]


def compare(ours, theirs, where="fit.json"):
    assert type(ours) is type(theirs), f"{where}: {ours!r} against {theirs!r}"
    if isinstance(ours, dict):
        assert list(ours) == list(theirs), f"{where}: keys differ"
        for key in ours:
            compare(ours[key], theirs[key], f"{where}.{key}")
    elif isinstance(ours, list):
        assert len(ours) == len(theirs), f"{where}: lengths differ"
        for index, (mine, other) in enumerate(zip(ours, theirs)):
            compare(mine, other, f"{where}[{index}]")
    elif isinstance(ours, float):
        assert ours == pytest.approx(theirs, rel=1e-4, abs=1e-12), where
    else:
        assert ours == theirs, where


def test_committed_fit_is_current(committed, rerun):
    compare(json.loads(json.dumps(rerun)), committed)


def test_fit_figures_in_range(rerun):
    assert 100e-6 < rerun["k0_a_per_v2"] < 1000e-6
    assert rerun["width_fit"]["max_residual_rel"] < 0.2
    for row in rerun["sweep"]:
        assert row["i_d_a"] == pytest.approx(fit.I_D, rel=1e-4)
    for row in rerun["c_ds0"]:
        assert 0.1e-15 < row["c_ds0_f_per_um"] < 3e-15
    for corner in rerun["threshold"]["corners"].values():
        for length in corner["lengths"].values():
            assert length["gamma_sqrt_v"] > 0
            assert length["rms_residual_v"] < 2e-3


def test_bench_output_read():
    point, = fit.parse_bench(BENCH_OUTPUT, 1)
    assert point["ids"] == 1e-05 and point["cgdol"] == 2e-15


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("gds_0 = 4e-06\n", ""), "missing"),
    (lambda text: text.replace("gds_0 = 4e-06", "gds_0 = nan"), "not a number"),
    (lambda text: text + "Error: no such vector ids_0\n", "reported"),
    (lambda text: "", "missing"),
])
def test_bench_output_damaged(damage, message):
    with pytest.raises(SpiceError, match=message):
        fit.parse_bench(damage(BENCH_OUTPUT), 1)


def test_bench_needs_every_device():
    text = "".join(f"{figure}_0 = 1\n" for figure in fit.FIGURES)
    with pytest.raises(SpiceError, match="missing"):
        fit.parse_bench(text, 2)

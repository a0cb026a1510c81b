import math
from pathlib import Path

import pytest

from sadl.sizing.mismatch import PARAMETERS, USE, MismatchError, models_folder, read_mismatch
from sadl.tech import KitError

CASES = Path(__file__).resolve().parent / "cases"


def test_kit_nmos_coefficients():
    nmos = read_mismatch("sg13_lv_nmos")
    assert nmos.a_vt == pytest.approx(0.0039, rel=1e-12)
    assert nmos.a_beta == pytest.approx(0.005, rel=1e-12)
    assert nmos.sigma_dw_um == pytest.approx(0.004, rel=1e-12)
    assert nmos.sigma_dl_um == pytest.approx(0.002, rel=1e-12)
    assert nmos.source.name == PARAMETERS


def test_kit_pmos_coefficients():
    pmos = read_mismatch("sg13_lv_pmos")
    assert pmos.a_vt == pytest.approx(0.0022, rel=1e-12)
    assert pmos.a_beta == pytest.approx(0.0033, rel=1e-12)


def test_sigma_scales_with_area():
    nmos = read_mismatch("sg13_lv_nmos")
    sigma_vt, sigma_beta = nmos.sigma(1.0, 1.0)
    assert sigma_vt == pytest.approx(0.0039)
    assert sigma_beta == pytest.approx(math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2))
    assert nmos.sigma(2.0, 2.0)[0] == pytest.approx(sigma_vt / 2)
    assert nmos.sigma(1.0, 1.0, m=4)[0] == pytest.approx(sigma_vt / 2)
    with pytest.raises(ValueError):
        nmos.sigma(0, 1.0)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch library"):
        read_mismatch(parameters=tmp_path / PARAMETERS)


def test_missing_use_file(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch library"):
        read_mismatch(use=tmp_path / USE)


def test_kit_not_installed(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        read_mismatch()


def test_missing_parameter():
    with pytest.raises(MismatchError, match="sg13g2_lv_nmos_dl_mm is not set"):
        read_mismatch(parameters=CASES / "mismatch_missing.lib")


def test_garbled_value():
    with pytest.raises(MismatchError, match="delvto_mm is not a number"):
        read_mismatch(parameters=CASES / "mismatch_garbled.lib")


def test_unknown_device():
    with pytest.raises(MismatchError, match="no mismatch coefficients"):
        read_mismatch("sg13_hv_nmos")


def test_changed_use_form():
    with pytest.raises(MismatchError, match="delvto"):
        read_mismatch(use=CASES / "mismatch_use_changed.lib")


@pytest.mark.parametrize("old, new", [
    ("sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w)"),
    ("agauss(w, sg13g2_lv_nmos_dw_mm,", "agauss(w, sg13g2_lv_nmos_dw_mm/sqrt(m*l*w*1e12),"),
    (".subckt sg13_lv_nmos", ".subckt sg13_lv_nmos_renamed"),
])
def test_kit_use_file_edited(tmp_path, old, new):
    text = (models_folder() / USE).read_text()
    assert old in text
    edited = tmp_path / USE
    edited.write_text(text.replace(old, new, 1))
    with pytest.raises(MismatchError):
        read_mismatch(use=edited)

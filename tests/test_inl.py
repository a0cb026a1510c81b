import math

import numpy as np
import pytest

from sadl.sizing import inl

CODES = np.arange(256)


def one_unit_off(index, value, samples=1):
    units = np.ones((samples, 255))
    units[0, index] = value
    return units


def test_ideal_dac_reads_zero():
    result = inl.linearity(np.ones((3, 255)))
    assert np.allclose(result.inl, 0, atol=1e-12) and np.allclose(result.dnl, 0, atol=1e-12)
    assert np.allclose(inl.transfer(np.ones((1, 255)))[0], 2 * CODES - 255)


def test_first_unary_unit_high():
    # Unit 0 sits in the first unary cell, which joins OUTP at code 8
    result = inl.linearity(one_unit_off(0, 1.1))
    expected = np.where(CODES < 8, -0.1 * CODES, 0.1 * (255 - CODES)) / 255.1
    assert np.allclose(result.inl[0], expected)
    assert result.inl_max[0] == pytest.approx(24.7 / 255.1)
    assert np.argmax(np.abs(result.inl[0])) == 8
    assert result.dnl[0, 7] == pytest.approx(25.4 / 255.1)
    assert result.dnl_max[0] == pytest.approx(25.4 / 255.1)


def test_worst_code_at_either_end():
    # The last unary unit mirrors the first, with its largest |INL| at code 247 and negative
    last = inl.linearity(one_unit_off(247, 1.1))
    assert np.argmax(np.abs(last.inl[0])) == 247
    assert last.inl[0, 247] == pytest.approx(-24.7 / 255.1)
    assert last.inl_max[0] == pytest.approx(24.7 / 255.1)

    # The 1 LSB cell is on at every odd code, worst at codes 1 and 254
    lsb = inl.linearity(one_unit_off(254, 1.1))
    expected = np.where(CODES % 2, 0.1 * (255 - CODES), -0.1 * CODES) / 255.1
    assert np.allclose(lsb.inl[0], expected)
    assert lsb.inl_max[0] == pytest.approx(25.4 / 255.1)


def test_binary_cells_follow_their_bits():
    # Unit 248 is in the 4 LSB cell, on for codes whose bit 2 is set
    result = inl.linearity(one_unit_off(248, 0.9))
    steered = CODES + np.where(CODES & 4, -0.1, 0)
    assert np.allclose(result.inl[0], steered * 255 / 254.9 - CODES)


def largest_with_one_bad_sample(value, first):
    # A first unary unit of 1 + x gives largest |INL| = 247 x / (255 + x)
    extra = value * 255 / (247 - value)
    units = np.ones((40, 255))
    units[0 if first else -1, 0] += extra
    return inl.linearity(units).inl_max


@pytest.mark.parametrize("first", [True, False])
def test_worst_sample_row_at_limit(first):
    inside = inl.judge(largest_with_one_bad_sample(0.49, first))
    past = inl.judge(largest_with_one_bad_sample(0.51, first))
    assert inside.worst == pytest.approx(0.49) and inside.passes
    assert past.worst == pytest.approx(0.51) and not past.worst_passes and past.mean_3sigma_passes


def test_mean_3sigma_row_at_limit():
    base = np.linspace(0.1, 0.3, 40)
    base = base / (base.mean() + 3 * base.std(ddof=1))
    for order in (base, base[::-1]):
        inside = inl.judge(0.499 * order)
        past = inl.judge(0.501 * order)
        assert inside.passes and inside.mean_3sigma == pytest.approx(0.499)
        assert past.worst_passes and not past.mean_3sigma_passes and not past.passes


def test_mid_scale_sigma_follows_eq_2_10():
    units = inl.draw_units(0.016, 4000)
    assert units.std() == pytest.approx(0.016, rel=0.01)
    mid_scale = inl.linearity(units).inl[:, 128]
    assert mid_scale.std() == pytest.approx(0.5 * math.sqrt(255) * 0.016, rel=0.1)


def test_draws_are_common_to_every_sigma():
    low = inl.draw_units(0.01, 5)
    high = inl.draw_units(0.02, 5)
    assert np.allclose(high - 1, 2 * (low - 1))

    scores = [inl.score(sigma, sets=100).passing for sigma in (0.012, 0.016, 0.018, 0.02, 0.024)]
    assert scores == sorted(scores, reverse=True)


def test_scores_of_design_review():
    assert inl.score(0.0).passing == 1.0
    good = inl.score(0.016)
    assert good.passing > 0.85
    assert 0.15 < good.inl_mean < 0.3 and 0.03 < good.inl_spread < 0.1
    assert inl.score(0.0215).passing < 0.2


def test_picker():
    picked = inl.pick_unit_sigma(0.95)
    assert 0.014 < picked.unit_sigma < 0.018
    assert abs(picked.unit_sigma * 1e4 - round(picked.unit_sigma * 1e4)) < 1e-6
    assert picked.passing >= 0.95
    assert inl.score(picked.unit_sigma).passing == picked.passing
    assert inl.score(picked.unit_sigma + 0.0001).passing < 0.95
    assert inl.score(picked.unit_sigma + 0.0005).passing < 0.95

    # A looser yield allows a larger sigma
    assert inl.pick_unit_sigma(0.5, sets=100).unit_sigma > picked.unit_sigma


@pytest.mark.parametrize("units", [
    np.ones(255),
    np.ones((4, 254)),
    np.ones((2, 255, 1)),
    np.ones((0, 255)),
    np.full((2, 255), np.nan),
    -np.ones((2, 255)),
])
def test_garbled_units(units):
    with pytest.raises(ValueError):
        inl.linearity(units)


@pytest.mark.parametrize("arguments", [
    dict(unit_sigma=-0.01),
    dict(unit_sigma=float("nan")),
    dict(unit_sigma=float("inf")),
    dict(unit_sigma=0.016, sets=0),
    dict(unit_sigma=0.016, sets=2.5),
    dict(unit_sigma=0.016, samples=1),
])
def test_garbled_score(arguments):
    with pytest.raises(ValueError):
        inl.score(**arguments)


def test_garbled_picks_and_rows():
    with pytest.raises(ValueError):
        inl.pick_unit_sigma(0)
    with pytest.raises(ValueError):
        inl.pick_unit_sigma(1.5)
    with pytest.raises(ValueError):
        inl.judge([0.2])
    with pytest.raises(ValueError):
        inl.judge([0.2, float("nan")])

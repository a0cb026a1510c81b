import math

import numpy as np
import pytest

from sadl.sizing import thesis
from sadl.sizing.thesis import DeviceShare

# Section 2.2 and 2.3 examples of the thesis
K0 = 225.6e-6
EXAMPLE = dict(c_o1_f=6.54e-15, v_gt2=0.1, c_ds0_f_per_um=184e-18, i_d=10e-6, k0=K0, b_um_per_v=0.11)

# SG13G2-like cascode, whose eq. 2.17 optimum wants an L2 under the kit's minimum
SMALL = dict(c_o1_f=3e-15, v_gt2=0.1, c_ds0_f_per_um=0.6e-15, i_d=10e-6, k0=K0, b_um_per_v=0.11)
KIT = dict(l_min_um=0.13, w_min_um=0.15)


def on_grid(value_um):
    return abs(value_um * 100 - round(value_um * 100)) < 1e-9


def test_sfdr_and_inverse():
    assert thesis.sfdr_db(250, 1) == pytest.approx(120, abs=0.1)
    assert thesis.r_t_for_sfdr(50, 1) == pytest.approx(3.95, abs=0.005)
    assert thesis.sfdr_db(thesis.r_t_for_sfdr(50, 200), 200) == pytest.approx(50)
    with pytest.raises(ValueError):
        thesis.r_t_for_sfdr(10, 50)
    with pytest.raises(ValueError):
        thesis.sfdr_db(1e3, 0)


def test_source_length_example():
    length = thesis.source_length_um(4e-3, K0, 10e-3, 1, thermometer_bits=10, total_bits=13)
    assert length == pytest.approx(3.48, abs=0.01)

    # Eq. 2.11 and its rewrite agree, and eq. 2.9 with 2.10 gives the same INL
    msb = thesis.source_length_um(4e-3, K0, 10e-3, 0.3, thermometer_bits=10)
    assert thesis.inl_mid_scale_msb(4e-3, msb, K0, 10e-3, 10) == pytest.approx(0.3)
    i_d = 10e-3 / 1023
    assert thesis.inl_mid_scale(thesis.sigma_i(4e-3, msb, K0, i_d), i_d, 10) == pytest.approx(0.3)


def test_mid_scale_inl_of_dac8():
    assert thesis.inl_mid_scale(0.016, 1, 8) == pytest.approx(0.5 * math.sqrt(255) * 0.016)
    with pytest.raises(ValueError):
        thesis.inl_mid_scale(-0.01, 1, 8)


def test_cascode_impedance():
    r_o1, r_o2, gm2, c_o1 = 2e6, 200e3, 100e-6, 5e-15
    assert thesis.cascode_impedance(0, r_o1, c_o1, gm2, r_o2) == pytest.approx(r_o2 + r_o1 * 21)
    assert thesis.cascode_impedance(0, r_o1, c_o1, gm2, r_o2, gmb2=20e-6) == pytest.approx(r_o2 + r_o1 * 25)

    # Above the source pole the cascode gain divides C_O1, eq. 2.15
    z = thesis.cascode_impedance(10e9, r_o1, c_o1, gm2, r_o2)
    assert abs(z - r_o2) == pytest.approx(21 / (2 * math.pi * 10e9 * c_o1), rel=1e-3)


def test_unit_impedance_stacks_eq_2_14():
    parts = dict(r_o1=2e6, c_o1_f=5e-15, gm2=100e-6, r_o2=200e3, gmb2=15e-6)
    z_cascode = thesis.cascode_impedance(0, **parts)
    z_unit = thesis.unit_impedance(0, **parts, c_s_f=10e-15, gm3=150e-6, r_o3=100e3, gmb3=20e-6)
    assert z_unit == pytest.approx(100e3 + z_cascode * (1 + 170e-6 * 100e3))

    # A switch with no gain and no C_S leaves the cascode in series with R_O3
    z_plain = thesis.unit_impedance(1e8, **parts, c_s_f=0, gm3=0, r_o3=1e3)
    assert z_plain == pytest.approx(1e3 + thesis.cascode_impedance(1e8, **parts))

    # C_S only lowers the impedance
    frequencies = np.array([1e6, 1e8, 1e9])
    low = thesis.unit_impedance(frequencies, **parts, c_s_f=20e-15, gm3=150e-6, r_o3=100e3)
    high = thesis.unit_impedance(frequencies, **parts, c_s_f=1e-15, gm3=150e-6, r_o3=100e3)
    assert np.all(np.abs(low) < np.abs(high))

    assert thesis.full_scale_resistance(z_unit, 255) == pytest.approx(abs(z_unit) / 255)


def test_cascode_width_example():
    assert thesis.cascode_width_um(**EXAMPLE) == pytest.approx(1.32, abs=0.005)

    cascode = thesis.size_cascode(**EXAMPLE, **KIT)
    assert cascode.w_um == pytest.approx(1.32)
    assert cascode.l_um == pytest.approx(0.15)
    assert cascode.v_gt == pytest.approx(0.1, abs=0.002)
    assert not (cascode.l_at_kit_minimum or cascode.w_at_kit_minimum or cascode.w_at_bound)


def test_cascode_length_held_at_kit_minimum():
    free = thesis.cascode_width_um(**SMALL)
    assert thesis.cascode_length_um(free, 0.1, 10e-6, K0) < 0.13

    cascode = thesis.size_cascode(**SMALL, **KIT)
    assert cascode.l_at_kit_minimum
    assert cascode.l_um == pytest.approx(0.13)
    assert cascode.v_gt > 0.1
    assert cascode.v_gt == pytest.approx(thesis.square_law_v_gt(cascode.w_um, 0.13, 10e-6, K0))

    # Least C_EQ on the grid with L2 held, found by brute force
    widths = np.round(np.arange(15, 300) * 0.01, 2)
    overdrive = thesis.square_law_v_gt(widths, 0.13, 10e-6, K0)
    c_eq = 0.6e-15 * widths + 3e-15 * overdrive * 0.11 / 0.26
    assert cascode.w_um == pytest.approx(widths[np.argmin(c_eq)])
    assert cascode.c_eq_f == pytest.approx(c_eq.min())


def test_cascode_limits():
    kit = thesis.size_cascode(**SMALL, l_min_um=0.13, w_min_um=0.3)
    assert kit.w_um == pytest.approx(0.3) and kit.w_at_kit_minimum and not kit.w_at_bound

    bound = thesis.size_cascode(**SMALL, **KIT, w_bound_um=0.5)
    assert bound.w_um == pytest.approx(0.5) and bound.w_at_bound and not bound.w_at_kit_minimum

    # A bound under the optimum leaves it alone, one over it wins on either side of the optimum
    assert thesis.size_cascode(**EXAMPLE, **KIT, w_bound_um=1.0).w_um == pytest.approx(1.32)
    assert thesis.size_cascode(**EXAMPLE, **KIT, w_bound_um=2.005).w_um == pytest.approx(2.01)
    assert thesis.size_cascode(**SMALL, **KIT, w_bound_um=0.1).w_um == pytest.approx(0.23)


@pytest.mark.parametrize("c_ds0", [0.184e-15, 0.4e-15, 0.9e-15])
@pytest.mark.parametrize("bound", [0.0, 0.37, 1.234])
def test_cascode_on_grid(c_ds0, bound):
    cascode = thesis.size_cascode(3e-15, 0.1, c_ds0, 10e-6, K0, 0.085, 0.1302, **KIT, w_bound_um=bound)
    assert on_grid(cascode.w_um) and on_grid(cascode.l_um)
    assert cascode.w_um >= max(0.15, bound) and cascode.l_um >= 0.13


def test_unit_sigma_budget():
    source = DeviceShare(sigma_vt_v=3.9e-3 / math.sqrt(2.8), vt_sensitivity_per_v=8.3, sigma_beta=0.005 / math.sqrt(2.8),
                      beta_sensitivity=1)
    cascode = DeviceShare(sigma_vt_v=15e-3, vt_sensitivity_per_v=0.47)
    switch = DeviceShare(sigma_vt_v=10e-3, vt_sensitivity_per_v=0.1)
    total = thesis.unit_sigma([source, cascode, switch])
    assert total == pytest.approx(thesis.unit_sigma([switch, cascode, source]))
    assert total == pytest.approx(math.sqrt((3.9e-3 * 8.3) ** 2 / 2.8 + 0.005**2 / 2.8 + 0.00705**2 + 0.001**2))

    share = thesis.source_share(0.02, [cascode, switch])
    assert share == pytest.approx(thesis.source_share(0.02, [switch, cascode]))
    assert share == pytest.approx(math.sqrt(0.02**2 - 0.00705**2 - 0.001**2))
    with pytest.raises(ValueError):
        thesis.source_share(0.005, [cascode])


def test_source_size_meets_sigma_on_grid():
    for sigma in (0.0123, 0.016, 0.0177):
        width, length = thesis.source_size_um(sigma, 8.3, 0.72, 3.9e-3, 0.005)
        assert on_grid(width) and on_grid(length)
        achieved = thesis.source_sigma(width, length, 8.3, 3.9e-3, 0.005)
        assert sigma * 0.97 < achieved <= sigma
        assert width / length == pytest.approx(0.72, rel=0.02)

    with pytest.raises(ValueError):
        thesis.source_size_um(float("nan"), 8.3, 0.72, 3.9e-3, 0.005)


def test_snap():
    assert thesis.snap_um(1.32) == 1.32
    assert thesis.snap_um(1.3201) == 1.33
    assert thesis.snap_um(1.3299, "down") == 1.32
    assert thesis.snap_um(1.325001, "nearest") == 1.33
    with pytest.raises(ValueError):
        thesis.snap_um(1.0, "sideways")

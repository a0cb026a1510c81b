import math

import numpy as np
import pytest

from sadl import bias_bench
from sadl.spice import SpiceError


def test_window_distance_to_the_nearer_edge():
    assert bias_bench.window_distance_mv(0.690, [0.686, 0.712]) == pytest.approx(4.0)
    assert bias_bench.window_distance_mv(0.708, [0.686, 0.712]) == pytest.approx(4.0)
    assert bias_bench.window_distance_mv(0.699, (0.686, 0.712)) == pytest.approx(13.0)


@pytest.mark.parametrize("vcas", [0.6859, 0.7121])
def test_window_just_past_either_edge_is_negative(vcas):
    assert bias_bench.window_distance_mv(vcas, [0.686, 0.712]) == pytest.approx(-0.1)


@pytest.mark.parametrize("window", [None, [0.7], [0.7, "x"], [0.712, 0.686]])
def test_garbled_window_fails(window):
    with pytest.raises(SpiceError):
        bias_bench.window_distance_mv(0.7, window)


def test_settle_time_after_the_last_excursion():
    time = [0, 1, 2, 3, 4, 5]
    assert bias_bench.settle_time(time, [0, 1.01, 1.0, 0.9, 1.0, 1.0], 1.0, 1e-3, 1) == pytest.approx(3)
    assert bias_bench.settle_time(time, [0, 0.9, 1.0, 1.01, 1.0, 1.0], 1.0, 1e-3, 1) == pytest.approx(3)
    assert bias_bench.settle_time(time, [0, 1, 1, 1, 1, 1], 1.0, 1e-3, 1) == 0.0


def test_settle_time_band_edge():
    # 0.0009 inside a 0.001 band, 0.0011 outside
    assert bias_bench.settle_time([0, 1, 2], [1.0011, 1.0009, 1.0], 1.0, 1e-3, 0) == pytest.approx(1)


@pytest.mark.parametrize("time, values, final", [([], [], 1.0), ([0, 1], [1.0], 1.0), ([0, 1], [1, 1], 0.0),
                                                 ([0, 1], [1, 2], 1.0)])
def test_settle_time_refuses_what_it_cannot_read(time, values, final):
    with pytest.raises(SpiceError):
        bias_bench.settle_time(time, values, final, 1e-3, 0)


def test_settle_time_after_the_record_fails():
    with pytest.raises(SpiceError, match="ends before"):
        bias_bench.settle_time([0, 1], [1, 1], 1.0, 1e-3, 2)


def test_line_integral_of_one_pole():
    # a gate on the line through a tiny resistor: one pole of R_S and the summed C
    r_s, c_t, period = 1.5e3, 4e-12, 5e-9
    found = bias_bench.line_integral(r_s, c_t, 1e-3, 1e-18, period)
    assert found == pytest.approx(r_s * (1 - math.exp(-period / (r_s * c_t))), rel=1e-4)


def test_line_integral_falls_with_the_decoupling():
    small = bias_bench.line_integral(1.5e3, 0.5e-12, 40.0, 40e-15, 5e-9)
    large = bias_bench.line_integral(1.5e3, 5e-12, 40.0, 40e-15, 5e-9)
    assert large < small < 1.5e3


@pytest.mark.parametrize("values", [(0, 1e-12, 40, 1e-15, 5e-9), (1e3, -1e-12, 40, 1e-15, 5e-9),
                                    (1e3, 1e-12, float("nan"), 1e-15, 5e-9), (1e3, 1e-12, 40, 1e-15, "5n")])
def test_line_integral_refuses_bad_values(values):
    with pytest.raises(SpiceError):
        bias_bench.line_integral(*values)


def test_h3_of_the_thesis_design_example():
    # section 3.1.1: 10 bits, R_L = 50 ohm, Q_OUT,s = 0.2156 aC/V/code^2, w0 = 2 pi 100 MHz:
    # 50 * 1023^2 * 0.2156e-18 * 6.283e8 / 8 = 8.86e-4, or -61.05 dB
    assert bias_bench.h3_dbc(50, 1023, 0.2156e-18, 100e6) == pytest.approx(-61.05, abs=0.01)


def test_h3_doubles_with_the_charge():
    assert (bias_bench.h3_dbc(131.6, 255, 2e-18, 20e6) - bias_bench.h3_dbc(131.6, 255, 1e-18, 20e6)
            == pytest.approx(20 * math.log10(2)))


@pytest.mark.parametrize("values", [(0, 255, 1e-18, 20e6), (131.6, 255, -1e-18, 20e6), (131.6, None, 1e-18, 20e6)])
def test_h3_refuses_bad_values(values):
    with pytest.raises(SpiceError):
        bias_bench.h3_dbc(*values)


def test_q_out_of_a_known_set():
    assert bias_bench.q_out(3.7e-6, 2.6e-15, -0.094, 1.2e3) == pytest.approx(3.7e-6 * 2.6e-15 * 0.094 * 1.2e3)
    with pytest.raises(SpiceError):
        bias_bench.q_out(3.7e-6, float("inf"), 0.1, 1e3)


@pytest.mark.parametrize("measured, hand", [(1.149, 1.0), (0.851, 1.0), (1.0, 1.149), (1.0, 0.87)])
def test_check_hand_inside_the_tolerance(measured, hand):
    bias_bench.check_hand("z", measured, hand, 0.15)


@pytest.mark.parametrize("measured, hand", [(1.151, 1.0), (0.849, 1.0), (2.0, 1.0), (0.5, 1.0)])
def test_check_hand_just_past_the_tolerance(measured, hand):
    with pytest.raises(SpiceError, match="apart"):
        bias_bench.check_hand("z", measured, hand, 0.15)


@pytest.mark.parametrize("measured, hand", [(float("nan"), 1.0), (1.0, 0.0)])
def test_check_hand_refuses_what_it_cannot_compare(measured, hand):
    with pytest.raises(SpiceError):
        bias_bench.check_hand("z", measured, hand, 0.15)


def test_full_scale_error():
    currents = {"U0": 2000.0, "B0": 550.0, "SPARE": 10.0}
    assert bias_bench.full_scale_error_pct(currents, ["U0", "B0"], 2.55) == pytest.approx(0.0)
    assert bias_bench.full_scale_error_pct({"U0": 2626.6, "B0": 0.0}, ["U0", "B0"], 2.55) == pytest.approx(3.0039, abs=1e-3)
    with pytest.raises(SpiceError, match="B0"):
        bias_bench.full_scale_error_pct({"U0": 1.0}, ["U0", "B0"], 2.55)
    with pytest.raises(SpiceError):
        bias_bench.full_scale_error_pct({}, [], 2.55)

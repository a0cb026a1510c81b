"""Figures of the dac8_bias bench: the VCAS window, start-up settling, and the third harmonic of
cascode gate charge injection by equations 3.3 and 3.6 of the thesis (Design of a High Speed
Digital to Analog Converter, section 3.1)."""

import math

import numpy as np

from sadl.spice import SpiceError


def window_distance_mv(vcas_v, window_v):
    """Distance in mV from VCAS to the nearer edge of its window, negative outside it."""
    try:
        low, high = (float(edge) for edge in window_v)
    except (TypeError, ValueError):
        raise SpiceError(f"VCAS window {window_v!r} is not two voltages") from None
    if not low < high:
        raise SpiceError(f"VCAS window {low:g} to {high:g} V is empty")
    return 1000 * min(vcas_v - low, high - vcas_v)


def settle_time(time, values, final, tolerance, start):
    """Time from start until values stay within tolerance (a fraction) of final. Fails when the
    record ends outside the band or holds nothing after start."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size == 0 or time.size != values.size:
        raise SpiceError("no record to read the settling from")
    if not final:
        raise SpiceError("settling to a final value of 0")
    after = time >= start
    if not after.any():
        raise SpiceError(f"the record ends before {start:g} s")
    outside = np.abs(values - final) > tolerance * abs(final)
    if outside[-1]:
        raise SpiceError(f"still {values[-1]:g} against {final:g} at the end of the record")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    return float(time[late[-1] + 1] - start)


def line_integral(r_source, c_line, r_line, c_gate, period):
    """Integral over one period of the line voltage after one coulomb lands on a cascode gate.

    The gate (c_gate) hangs on the line through r_line, the line holds c_line and the bias holds
    it through r_source: the two-node form of figure C.1 of the thesis. The result is in V s per C.
    """
    for name, value in (("r_source", r_source), ("c_line", c_line), ("r_line", r_line), ("c_gate", c_gate),
                        ("period", period)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpiceError(f"{name} = {value!r} is not a positive number")

    # states: gate and line voltage; d/dt = A x
    g_line, g_source = 1 / r_line, 1 / r_source
    a = np.array([[-g_line / c_gate, g_line / c_gate],
                  [g_line / c_line, -(g_line + g_source) / c_line]])
    start = np.array([1 / c_gate, 0.0])
    values, vectors = np.linalg.eig(a)
    grown = vectors @ np.diag((np.exp(values * period) - 1) / values) @ np.linalg.inv(vectors)
    return float(np.real(grown @ start)[1])


def q_out(transfer, c_gd, k_s, integral):
    """Q_OUT,s of equation 3.3 in C per volt of output, per source: the charge that one source
    puts into the output in one period when another source's cascode drain moves k_s volts per
    volt of output through c_gd. transfer is the output current per volt on the cascode gate."""
    for name, value in (("transfer", transfer), ("c_gd", c_gd), ("k_s", k_s), ("integral", integral)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SpiceError(f"{name} = {value!r} is not a number")
    return abs(transfer * c_gd * k_s * integral)


def h3_dbc(r_load, sources, q_out_s, f_in):
    """Third harmonic in dBc of equation 3.6: -20 log(1 / (R_L NS^2 Q_OUT,s w0 / 8))."""
    for name, value in (("r_load", r_load), ("sources", sources), ("q_out_s", q_out_s), ("f_in", f_in)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpiceError(f"{name} = {value!r} is not a positive number")
    return 20 * math.log10(r_load * sources**2 * q_out_s * 2 * math.pi * f_in / 8)


def check_hand(name, measured, hand, tolerance):
    """Fails when measured is more than tolerance (a fraction) of hand away from it."""
    if not (math.isfinite(measured) and math.isfinite(hand)) or hand == 0:
        raise SpiceError(f"{name}: {measured!r} against a hand figure of {hand!r}")
    if abs(measured - hand) > tolerance * abs(hand):
        raise SpiceError(f"{name} {measured:.4g} against {hand:.4g} by hand: more than {tolerance:.0%} apart")


def full_scale_error_pct(currents_ua, cells, nominal_ma):
    """Sum of the cells' currents against the nominal full scale, in percent."""
    missing = [cell for cell in cells if cell not in currents_ua]
    if missing or not cells:
        raise SpiceError(f"no current for {', '.join(missing) or 'any cell'}")
    return (sum(currents_ua[cell] for cell in cells) / 1000 / nominal_ma - 1) * 100

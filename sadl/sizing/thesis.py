"""Current-source equations of "Design of a High Speed Digital to Analog Converter", chapter 2."""

import math
from dataclasses import dataclass

import numpy as np

GRID_UM = 0.01


def snap_um(value_um, rounding="up", grid_um=GRID_UM):
    """Puts a size on the drawing grid. rounding is "up", "down" or "nearest"."""
    steps = value_um / grid_um

    # Float noise such as 1.32 / 0.01 = 132.00000000000003 must not cost a grid step.
    if rounding == "up":
        steps = math.ceil(steps - 1e-6)
    elif rounding == "down":
        steps = math.floor(steps + 1e-6)
    elif rounding == "nearest":
        steps = round(steps)
    else:
        raise ValueError(f"rounding must be up, down or nearest, not {rounding!r}")
    return round(steps * grid_um, 10)


def _positive(**values):
    for name, value in values.items():
        if not value > 0 or not math.isfinite(value):
            raise ValueError(f"{name} must be positive and finite, not {value}")


def _not_negative(**values):
    for name, value in values.items():
        if not value >= 0 or not math.isfinite(value):
            raise ValueError(f"{name} must be zero or positive and finite, not {value}")


# Output resistance modulation, section 2.1

def sfdr_db(r_t, r_l):
    """SFDR of a full-scale tone limited by output resistance modulation, eq. 2.3."""
    _positive(r_t=r_t, r_l=r_l)
    return 40 * math.log10(2 * (2 * r_t / r_l + 1))


def r_t_for_sfdr(sfdr, r_l):
    """Smallest full-scale output resistance R_T that gives sfdr (dB) into r_l, eq. 2.3 inverted."""
    _positive(r_l=r_l)
    ratio = (10 ** (sfdr / 40) / 2 - 1) / 2
    if not ratio > 0:
        raise ValueError(f"{sfdr} dB is below the range of eq. 2.3 (12.04 dB at R_T = 0)")
    return ratio * r_l


# Current source mismatch, section 2.2

def sigma_i(a_vgs_v_um, l_um, k0, i_d):
    """Sigma of one source's current in A, eq. 2.9. A_Vgs is that of a 1 um by 1 um device."""
    _positive(a_vgs_v_um=a_vgs_v_um, l_um=l_um, k0=k0, i_d=i_d)
    return a_vgs_v_um / l_um * math.sqrt(2 * k0 * i_d)


def inl_mid_scale(sigma, delta_i, thermometer_bits):
    """Sigma of the mid-scale INL of a thermometer section, in units of delta_i, eq. 2.10.

    For dac8 delta_i is one LSB, the current of one unit, so the figure is 0.5 sqrt(255) sigma/I."""
    _not_negative(sigma=sigma)
    _positive(delta_i=delta_i, thermometer_bits=thermometer_bits)
    return 0.5 * math.sqrt(2**thermometer_bits - 1) * sigma / delta_i


def inl_mid_scale_msb(a_vgs_v_um, l_um, k0, i_m, thermometer_bits):
    """Eq. 2.11, mid-scale INL of a thermometer section of full-scale current i_m, in its own LSB."""
    _positive(a_vgs_v_um=a_vgs_v_um, l_um=l_um, k0=k0, i_m=i_m, thermometer_bits=thermometer_bits)
    return 0.5 * a_vgs_v_um / l_um * math.sqrt(2 * k0 / i_m) * (2**thermometer_bits - 1)


def source_length_um(a_vgs_v_um, k0, i_m, inl, thermometer_bits, total_bits=None):
    """Source L for a mid-scale INL, eq. 2.11 rewritten.

    With total_bits, inl is in LSB of the whole converter and eq. 2.12 applies, in which the
    section's own bit count drops out."""
    _positive(a_vgs_v_um=a_vgs_v_um, k0=k0, i_m=i_m, inl=inl, thermometer_bits=thermometer_bits)
    bits = thermometer_bits if total_bits is None else total_bits
    if bits < thermometer_bits:
        raise ValueError(f"total_bits {total_bits} is under the section's {thermometer_bits} bits")
    return 0.5 * a_vgs_v_um * math.sqrt(2 * k0 / i_m) * (2**bits - 1) / inl


# Output impedance, section 2.3

def cascode_impedance(frequency_hz, r_o1, c_o1_f, gm2, r_o2, gmb2=0.0):
    """Impedance at the cascode drain, eq. 2.14, complex and vectorised over frequency_hz.

    gm2 and gmb2 are summed, because the cascode's source moves with the signal."""
    _positive(r_o1=r_o1, r_o2=r_o2)
    _not_negative(c_o1_f=c_o1_f, gm2=gm2, gmb2=gmb2)
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    z_source = r_o1 / (1 + 1j * omega * r_o1 * c_o1_f)
    return r_o2 + z_source * (1 + (gm2 + gmb2) * r_o2)


def unit_impedance(frequency_hz, r_o1, c_o1_f, gm2, r_o2, c_s_f, gm3, r_o3, gmb2=0.0, gmb3=0.0):
    """Impedance into the switch drain of one unit (source M1, cascode M2, switch M3).

    Eq. 2.14 is applied twice, with node S between M2 and M3 loaded by c_s_f. The gmb of M2 and
    M3 adds to their gm because their sources move, while M1's source sits on VSS."""
    _positive(r_o3=r_o3)
    _not_negative(c_s_f=c_s_f, gm3=gm3, gmb3=gmb3)
    omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
    z_cascode = cascode_impedance(frequency_hz, r_o1, c_o1_f, gm2, r_o2, gmb2)
    z_s = z_cascode / (1 + 1j * omega * c_s_f * z_cascode)
    return r_o3 + z_s * (1 + (gm3 + gmb3) * r_o3)


def full_scale_resistance(z_unit, units):
    """R_T of eq. 2.3: the magnitude of one unit's impedance over the units on that output."""
    _positive(units=units)
    return np.abs(z_unit) / units


def cascode_c_eq_f(w2_um, c_o1_f, v_gt2, c_ds0_f_per_um, i_d, k0, b_um_per_v, a_per_v=0.0):
    """C_EQ of eq. 2.17, with L2 following W2 so that the cascode keeps v_gt2."""
    w2_um = np.asarray(w2_um, dtype=float)
    return (c_ds0_f_per_um * w2_um + v_gt2 * a_per_v * c_o1_f / 2
            + b_um_per_v * c_o1_f * i_d / (k0 * v_gt2 * w2_um))


def cascode_width_um(c_o1_f, v_gt2, c_ds0_f_per_um, i_d, k0, b_um_per_v):
    """W2 at the minimum of eq. 2.17, off the grid and with no floor on L2."""
    _positive(c_o1_f=c_o1_f, v_gt2=v_gt2, c_ds0_f_per_um=c_ds0_f_per_um, i_d=i_d, k0=k0,
              b_um_per_v=b_um_per_v)
    return math.sqrt(b_um_per_v * c_o1_f * i_d / (c_ds0_f_per_um * k0 * v_gt2))


def cascode_length_um(w2_um, v_gt2, i_d, k0):
    """L_eff2 of eq. 2.17, the L at which the square law gives v_gt2 at w2_um."""
    return k0 * w2_um * v_gt2**2 / (2 * i_d)


def square_law_v_gt(w_um, l_um, i_d, k0):
    """Overdrive of a device of w_um / l_um carrying i_d, by the square law of eq. 2.4."""
    return np.sqrt(2 * i_d * np.asarray(l_um) / (k0 * np.asarray(w_um)))


def drawn_c_eq_f(w2_um, l2_um, c_o1_f, c_ds0_f_per_um, i_d, k0, b_um_per_v, a_per_v=0.0):
    """C_EQ of eq. 2.17 at a drawn W2 and L2, with V_GT2 from the square law."""
    overdrive = square_law_v_gt(w2_um, l2_um, i_d, k0)
    return c_ds0_f_per_um * w2_um + c_o1_f * overdrive * (a_per_v * l2_um + b_um_per_v) / (2 * l2_um)


@dataclass(frozen=True)
class Cascode:
    w_um: float
    l_um: float
    v_gt: float
    c_eq_f: float
    l_at_kit_minimum: bool
    w_at_kit_minimum: bool
    w_at_bound: bool


def size_cascode(c_o1_f, v_gt2, c_ds0_f_per_um, i_d, k0, b_um_per_v, a_per_v=0.0, *,
                 l_min_um, w_min_um, w_bound_um=0.0):
    """Cascode of least C_EQ with L2 at or above l_min_um and W2 on the grid.

    Where the eq. 2.17 optimum needs an L2 under l_min_um, L2 is held there and V_GT2 follows W2
    by the square law, so it rises above v_gt2. W2 stays at or above both w_min_um and
    w_bound_um (a floor from headroom). A free L2 is rounded to the nearest grid step, and v_gt
    and c_eq_f are those of the sizes as returned."""
    _positive(c_o1_f=c_o1_f, v_gt2=v_gt2, c_ds0_f_per_um=c_ds0_f_per_um, i_d=i_d, k0=k0,
              b_um_per_v=b_um_per_v, l_min_um=l_min_um, w_min_um=w_min_um)
    _not_negative(a_per_v=a_per_v, w_bound_um=w_bound_um)
    l_floor = snap_um(l_min_um)

    def c_eq(widths):
        lengths = np.maximum(l_floor, cascode_length_um(widths, v_gt2, i_d, k0))
        return drawn_c_eq_f(widths, lengths, c_o1_f, c_ds0_f_per_um, i_d, k0, b_um_per_v, a_per_v)

    # Search range
    kit_start = snap_um(w_min_um)
    bound_start = snap_um(w_bound_um) if w_bound_um > 0 else 0.0
    start = max(kit_start, bound_start)
    free = cascode_width_um(c_o1_f, v_gt2, c_ds0_f_per_um, i_d, k0, b_um_per_v)
    held_term = c_o1_f * (a_per_v * l_floor + b_um_per_v) / (2 * l_floor) * math.sqrt(2 * i_d * l_floor / k0)
    held = (held_term / (2 * c_ds0_f_per_um)) ** (2 / 3)

    # A held L2 can reach a lower C_EQ than the free optimum, but only by a V_GT2 above v_gt2,
    # so the held side is searched only where the free optimum does not fit.
    edge = 2 * i_d * l_floor / (k0 * v_gt2**2)
    low = start if max(start, free) < edge else max(start, snap_um(edge))

    # C_EQ is convex on each side of the kink where L2 reaches its floor, so it only rises past
    # the larger of the two stationary points.
    stop = max(low, free, held) * 1.5 + 2 * GRID_UM
    steps = np.arange(round(low / GRID_UM), math.ceil(stop / GRID_UM) + 1)
    widths = steps * GRID_UM
    best = snap_um(widths[int(np.argmin(c_eq(widths)))], "nearest")

    # Sizes as drawn
    wanted = cascode_length_um(best, v_gt2, i_d, k0)
    length = max(l_floor, snap_um(wanted, "nearest"))
    overdrive = float(square_law_v_gt(best, length, i_d, k0))
    c_eq_f = float(drawn_c_eq_f(best, length, c_o1_f, c_ds0_f_per_um, i_d, k0, b_um_per_v, a_per_v))
    return Cascode(best, length, overdrive, c_eq_f, wanted < l_floor,
                   best == start and kit_start >= bound_start, best == start and bound_start >= kit_start)


# Unit mismatch budget

@dataclass(frozen=True)
class DeviceShare:
    """One device's part in a unit's sigma(I)/I. vt_sensitivity_per_v is (1/I) dI/dV_T and
    beta_sensitivity is (beta/I) dI/dbeta, both taken from an operating point."""
    sigma_vt_v: float
    vt_sensitivity_per_v: float
    sigma_beta: float = 0.0
    beta_sensitivity: float = 0.0


def unit_sigma(devices):
    """sigma(I)/I of one unit, every device's threshold and current-factor terms in quadrature."""
    total = 0.0
    for device in devices:
        _not_negative(sigma_vt_v=device.sigma_vt_v, sigma_beta=device.sigma_beta)
        total += (device.sigma_vt_v * device.vt_sensitivity_per_v) ** 2
        total += (device.sigma_beta * device.beta_sensitivity) ** 2
    return math.sqrt(total)


def source_share(budget, others):
    """sigma(I)/I left for the source once the other devices of the unit have taken theirs."""
    _positive(budget=budget)
    spent = unit_sigma(others)
    if spent >= budget:
        raise ValueError(f"the other devices take {spent:.4g} of a {budget:.4g} budget")
    return math.sqrt(budget**2 - spent**2)


def source_sigma(w_um, l_um, gm_over_i, a_vt_v_um, a_beta_um):
    """sigma(I)/I of a source device by Pelgrom. a_beta_um is the relative current-factor sigma
    of a 1 um by 1 um device."""
    _positive(w_um=w_um, l_um=l_um)
    return math.hypot(gm_over_i * a_vt_v_um, a_beta_um) / math.sqrt(w_um * l_um)


def source_size_um(sigma, gm_over_i, aspect, a_vt_v_um, a_beta_um):
    """Source (W, L) in um for a sigma(I)/I at the given gm/I and W/L.

    L is rounded up and W follows from the rounded L, also rounded up, so the area never falls
    short and the sigma is met."""
    _positive(sigma=sigma, gm_over_i=gm_over_i, aspect=aspect)
    _not_negative(a_vt_v_um=a_vt_v_um, a_beta_um=a_beta_um)
    area = ((gm_over_i * a_vt_v_um) ** 2 + a_beta_um**2) / sigma**2
    length = snap_um(math.sqrt(area / aspect))
    width = snap_um(aspect * length)
    return width, length

"""Static linearity of dac8 from its unit currents, and the unit sigma that the Monte Carlo rows allow."""

import functools
import math
from dataclasses import dataclass

import numpy as np

UNITS = 255
CODES = 256
UNARY_CELLS = 31
UNARY_WEIGHT = 8
BINARY_WEIGHTS = (4, 2, 1)

LIMIT_LSB = 0.5
SAMPLES = 40
SETS = 500
SEED = 255
SIGMA_STEP = 1e-4
YIELD = 0.95

_CODES = np.arange(CODES)
_UNARY_UNITS = UNARY_CELLS * UNARY_WEIGHT
_BINARY_BITS = (_CODES[:, None] >> np.arange(len(BINARY_WEIGHTS))[::-1]) & 1


def _check_units(units):
    units = np.asarray(units, dtype=float)
    if units.ndim != 2 or units.shape[1] != UNITS or units.shape[0] < 1:
        raise ValueError(f"unit currents must have shape (samples, {UNITS}), not {units.shape}")
    if not np.all(np.isfinite(units)):
        raise ValueError("unit currents must be finite")
    return units


def _check_sigma(unit_sigma):
    if not math.isfinite(unit_sigma) or unit_sigma < 0:
        raise ValueError(f"unit sigma must be zero or positive and finite, not {unit_sigma}")


def _check_count(name, value, least):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value}")
    return int(value)


def transfer(units):
    """I(OUTP) - I(OUTN) at each of the 256 codes, shape (samples, 256).

    Units 0 to 247 make the 31 unary cells of 8 in order, and units 248 to 254 the binary cells
    of 4, 2 and 1. Code k steers the first k >> 3 unary cells and the binary cells of its three
    LSBs to OUTP, and every other cell to OUTN."""
    units = _check_units(units)

    # Cell currents
    unary = units[:, :_UNARY_UNITS].reshape(-1, UNARY_CELLS, UNARY_WEIGHT).sum(axis=2)
    edges = np.cumsum((_UNARY_UNITS,) + BINARY_WEIGHTS)
    binary = np.stack([units[:, first:last].sum(axis=1) for first, last in zip(edges[:-1], edges[1:])], axis=1)

    # Steering
    thermometer = np.concatenate([np.zeros((len(units), 1)), np.cumsum(unary, axis=1)], axis=1)
    outp = thermometer[:, _CODES // UNARY_WEIGHT] + binary @ _BINARY_BITS.T
    return 2 * outp - units.sum(axis=1, keepdims=True)


def units_from_cells(unary, binary):
    """Unit currents (samples, 255) from cell currents: unary (samples, 31) in switching order
    and binary (samples, 3) of weights 4, 2 and 1, each cell's current spread evenly over its
    units. linearity() of the result is the linearity of the cell sums."""
    unary = np.atleast_2d(np.asarray(unary, dtype=float))
    binary = np.atleast_2d(np.asarray(binary, dtype=float))
    if unary.shape[1:] != (UNARY_CELLS,) or binary.shape != (len(unary), len(BINARY_WEIGHTS)):
        raise ValueError(f"need unary cells of shape (samples, {UNARY_CELLS}) and binary cells of "
                         f"shape (samples, {len(BINARY_WEIGHTS)}), not {unary.shape} and {binary.shape}")
    parts = [np.repeat(unary / UNARY_WEIGHT, UNARY_WEIGHT, axis=1)]
    parts += [np.repeat(binary[:, [index]] / weight, weight, axis=1) for index, weight in enumerate(BINARY_WEIGHTS)]
    return _check_units(np.concatenate(parts, axis=1))


@dataclass(frozen=True)
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray
    inl_max: np.ndarray
    dnl_max: np.ndarray


def linearity(units):
    """INL (samples, 256) and DNL (samples, 255) in LSB with an endpoint fit, and the largest
    |INL| and |DNL| of each sample."""
    output = transfer(units)
    span = output[:, -1:] - output[:, :1]
    if not np.all(span > 0):
        raise ValueError("full-scale output must exceed zero-scale output in every sample")

    lsb = span / (CODES - 1)
    inl = (output - output[:, :1]) / lsb - _CODES
    dnl = np.diff(output, axis=1) / lsb - 1
    return Linearity(inl, dnl, np.abs(inl).max(axis=1), np.abs(dnl).max(axis=1))


@dataclass(frozen=True)
class Rows:
    worst: np.ndarray
    mean_3sigma: np.ndarray
    worst_passes: np.ndarray
    mean_3sigma_passes: np.ndarray

    @property
    def passes(self):
        return self.worst_passes & self.mean_3sigma_passes


def judge(largest_inl, limit=LIMIT_LSB):
    """Both Monte Carlo rows on the largest |INL| of each sample, given as (samples,) for one
    set or (sets, samples): the worst sample, and the mean plus three sample sigmas."""
    values = np.asarray(largest_inl, dtype=float)
    if values.ndim not in (1, 2) or values.shape[-1] < 2 or values.size == 0:
        raise ValueError(f"need at least two samples per set, not shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("largest |INL| values must be finite and not negative")

    worst = values.max(axis=-1)
    mean_3sigma = values.mean(axis=-1) + 3 * values.std(axis=-1, ddof=1)
    return Rows(worst, mean_3sigma, worst <= limit, mean_3sigma <= limit)


@functools.lru_cache(maxsize=4)
def _normals(count, seed):
    normals = np.random.default_rng(seed).standard_normal((count, UNITS))
    normals.flags.writeable = False
    return normals


def draw_units(unit_sigma, samples, seed=SEED):
    """Unit currents 1 + sigma z of shape (samples, 255). Every sigma takes the same z for a
    given seed, so scores of different sigmas differ by sigma alone."""
    _check_sigma(unit_sigma)
    samples = _check_count("samples", samples, 1)
    return 1 + unit_sigma * _normals(samples, seed)


@dataclass(frozen=True)
class Score:
    unit_sigma: float
    passing: float
    worst_passing: float
    mean_3sigma_passing: float
    inl_mean: float
    inl_spread: float
    rows: Rows


def score(unit_sigma, sets=SETS, samples=SAMPLES, seed=SEED, limit=LIMIT_LSB):
    """Fraction of sets of Monte Carlo samples in which both rows pass, for a unit sigma of I/I,
    with the mean and spread of the largest |INL| over every sample drawn."""
    _check_sigma(unit_sigma)
    sets = _check_count("sets", sets, 1)
    samples = _check_count("samples", samples, 2)

    largest = linearity(draw_units(unit_sigma, sets * samples, seed)).inl_max
    rows = judge(largest.reshape(sets, samples), limit)
    return Score(unit_sigma, float(rows.passes.mean()), float(rows.worst_passes.mean()),
                 float(rows.mean_3sigma_passes.mean()), float(largest.mean()), float(largest.std(ddof=1)),
                 rows)


def pick_unit_sigma(target=YIELD, sets=SETS, samples=SAMPLES, seed=SEED, limit=LIMIT_LSB):
    """Score of the largest unit sigma, on a 0.01 percent grid, at which at least a fraction
    target of the sets pass both rows."""
    if not 0 < target <= 1:
        raise ValueError(f"target yield must be in (0, 1], not {target}")

    def passes(step):
        return score(step * SIGMA_STEP, sets, samples, seed, limit).passing >= target

    # Bracket, then bisect. An ideal DAC passes every set, so step 0 is always good.
    good, bad = 0, 100
    while passes(bad):
        good, bad = bad, 2 * bad
        if bad * SIGMA_STEP > 1:
            raise ValueError("no unit sigma under 100 percent fails the target")
    while bad - good > 1:
        middle = (good + bad) // 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return score(round(good * SIGMA_STEP, 6), sets, samples, seed, limit)

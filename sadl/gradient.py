"""Static linearity of a dac8 source-array placement under 1 percent process gradients."""

import argparse
import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np

from sadl import patterns
from sadl.sizing import inl

AMOUNT = 0.01
SPARE = "SPARE"
UNARY = tuple(f"U{index}" for index in range(inl.UNARY_CELLS))
BINARY = tuple(f"B{len(inl.BINARY_WEIGHTS) - 1 - bit}" for bit in range(len(inl.BINARY_WEIGHTS)))
WEIGHTS = {**{name: inl.UNARY_WEIGHT for name in UNARY}, **dict(zip(BINARY, inl.BINARY_WEIGHTS))}
PATTERNS = {"dac8": patterns.dac8_array}


class PlacementError(ValueError):
    pass


# Gradient models

def linear_x(x, y, centre, extent):
    return AMOUNT * (x - centre[0]) / extent[0]


def linear_y(x, y, centre, extent):
    return AMOUNT * (y - centre[1]) / extent[1]


def linear_diagonal(x, y, centre, extent):
    """Along the line from the lower left to the upper right corner position."""
    width, height = extent
    return AMOUNT * ((x - centre[0]) * width + (y - centre[1]) * height) / (width ** 2 + height ** 2)


def quadratic(x, y, centre, extent):
    corner = (extent[0] / 2) ** 2 + (extent[1] / 2) ** 2
    return AMOUNT * ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) / corner


MODELS = {
    "linear x": linear_x,
    "linear y": linear_y,
    "linear diagonal": linear_diagonal,
    "quadratic": quadratic,
}


# Placement checks

def _pair(value, what):
    try:
        x, y = value
    except (TypeError, ValueError):
        raise PlacementError(f"{what} must be a pair (x, y), not {value!r}") from None
    for number in (x, y):
        if isinstance(number, bool) or not isinstance(number, Real) or not math.isfinite(number):
            raise PlacementError(f"{what} must be a pair of finite numbers, not {value!r}")
    return float(x), float(y)


def check_units(units):
    """The placement as {cell: [(x, y), ...]} of floats, dummies left out, or PlacementError.

    SPARE may be missing, as it carries no output.
    """
    if not isinstance(units, dict) or not units:
        raise PlacementError("a placement is a non-empty mapping of cell name to unit positions")
    units = {name: positions for name, positions in units.items() if name != patterns.DUMMY}

    # cell names and unit counts
    expected = {**WEIGHTS, SPARE: 1}
    unknown = sorted(str(name) for name in units if name not in expected)
    if unknown:
        raise PlacementError(f"the placement has cells that dac8 does not: {', '.join(unknown)}")
    missing = [name for name in WEIGHTS if name not in units]
    if missing:
        raise PlacementError(f"the placement lacks cells {', '.join(missing)}")
    checked = {}
    for name, positions in units.items():
        if not isinstance(positions, (list, tuple)) or len(positions) != expected[name]:
            count = len(positions) if isinstance(positions, (list, tuple)) else positions
            raise PlacementError(f"cell {name} needs {expected[name]} units, not {count!r}")
        checked[name] = [_pair(position, f"unit {index} of cell {name}")
                         for index, position in enumerate(positions)]

    # one unit per position
    owners = {}
    for name, positions in checked.items():
        for position in positions:
            if position in owners:
                first, second = sorted((owners[position], name))
                raise PlacementError(f"cells {first} and {second} both have a unit at {position}")
            owners[position] = name
    return checked


@dataclass(frozen=True)
class Placement:
    units: dict
    centre: tuple
    extent: tuple


def placement(units, centre):
    """A checked placement whose extent spans its outermost unit positions.

    The centre must be the middle of those positions, as every gradient model runs from there.
    """
    units = check_units(units)
    centre = _pair(centre, "the array centre")
    xs = [x for positions in units.values() for x, _ in positions]
    ys = [y for positions in units.values() for _, y in positions]
    extent = (max(xs) - min(xs), max(ys) - min(ys))
    middle = ((max(xs) + min(xs)) / 2, (max(ys) + min(ys)) / 2)
    tolerance = 1e-6 * max(extent)
    if any(abs(given - mid) > tolerance for given, mid in zip(centre, middle)):
        raise PlacementError(f"the array centre {centre} is not the middle {middle} of the unit positions")
    return Placement(units, centre, extent)


def from_pattern(grid):
    """A placement from a pattern grid, in positions of the lattice pitch."""
    units = {}
    for row_index, row in enumerate(patterns.as_grid(grid)):
        for column, name in enumerate(row):
            units.setdefault(name, []).append((column, row_index))
    return placement(units, patterns.centre(grid))


def from_gds(gds, description):
    """A placement in um, read by sadl.check.read_placement."""
    for what, path in (("GDS", gds), ("array description", description)):
        if not Path(path).is_file():
            raise PlacementError(f"no {what} at {path}")

    # sadl.check pulls in the layout side, which a pattern study does not need
    try:
        from sadl.check import read_placement
    except ImportError as error:
        raise PlacementError(f"reading a placement from a GDS needs sadl.check.read_placement, "
                             f"which cannot be imported: {error}") from error
    read = read_placement(Path(gds), Path(description))
    for field in ("units", "centre"):
        if not hasattr(read, field):
            raise PlacementError(f"sadl.check.read_placement gave no {field} for {gds}")
    return placement(read.units, read.centre)


# Currents and linearity

def cell_currents(units, centre, extent, model):
    """Each cell's current relative to one unit: the sum over its units of 1 + model(x, y, centre, extent)."""
    units = check_units(units)
    centre = _pair(centre, "the array centre")
    extent = _pair(extent, "the array extent")
    if min(extent) <= 0:
        raise PlacementError(f"the array extent must be positive both ways, not {extent}")
    return {name: sum(1 + model(x, y, centre, extent) for x, y in positions) for name, positions in units.items()}


def unit_currents(currents):
    """The 255 unit currents for inl.linearity: U0 to U30, then B2, B1 and B0, each cell's
    current spread evenly over its units."""
    return np.concatenate([np.full(WEIGHTS[name], currents[name] / WEIGHTS[name]) for name in UNARY + BINARY])


@dataclass(frozen=True)
class Largest:
    inl: float
    dnl: float


def linearity(units, centre, extent, model):
    """Largest |INL| and |DNL| in LSB of the placement under one gradient model."""
    result = inl.linearity(unit_currents(cell_currents(units, centre, extent, model))[None, :])
    return Largest(float(result.inl_max[0]), float(result.dnl_max[0]))


def study(placement, models=MODELS):
    return {name: linearity(placement.units, placement.centre, placement.extent, model)
            for name, model in models.items()}


def table(columns):
    """A markdown table of studies, {column label: study}, one row per model."""
    labels = list(columns)
    models = list(columns[labels[0]])
    header = ["gradient, 1 percent"] + [f"{label} {figure}" for label in labels for figure in ("INL", "DNL")]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for model in models:
        cells = [model] + [f"{getattr(columns[label][model], figure):.5f}"
                           for label in labels for figure in ("inl", "dnl")]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sadl.gradient",
        description="Largest |INL| and |DNL| in LSB of a dac8 source-array placement under 1 percent gradients.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pattern", choices=sorted(PATTERNS))
    source.add_argument("--gds", type=Path)
    parser.add_argument("--description", type=Path, help="array description read with --gds")
    parser.add_argument("--compare-row-by-row", action="store_true")
    args = parser.parse_args(argv)
    if args.gds is not None and args.description is None:
        parser.error("--gds needs --description")
    if args.pattern is not None and args.description is not None:
        parser.error("--description goes with --gds")

    try:
        if args.pattern is not None:
            columns = {args.pattern: study(from_pattern(PATTERNS[args.pattern]()))}
        else:
            columns = {args.gds.stem: study(from_gds(args.gds, args.description))}
        if args.compare_row_by_row:
            columns["row by row"] = study(from_pattern(patterns.row_by_row()))
    except ValueError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print("Largest |INL| and |DNL| in LSB, endpoint fit\n")
    print(table(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())

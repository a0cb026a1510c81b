"""Index patterns for matched devices, as plain data.

A row is a list of member names and a grid is a list of rows, row 0 at the bottom. DUMMY marks a
position that holds a device that takes no part in the circuit.
"""

import itertools
from fractions import Fraction

DUMMY = "dummy"


class PatternError(ValueError):
    pass


def _check_counts(counts):
    if not isinstance(counts, dict) or not counts:
        raise PatternError(f"counts must be a non-empty mapping of member to count, not {counts!r}")
    for name, count in counts.items():
        if not isinstance(name, str) or not name or name == DUMMY:
            raise PatternError(f"member name {name!r} is not allowed")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PatternError(f"member {name} needs a whole count of 1 or more, not {count!r}")
    return dict(counts)


def spread(counts):
    """Members in one sequence, each spread as evenly as its count allows.

    Each slot goes to the member that is furthest behind its share, ties to the member named
    first, so the result is the same on every run.
    """
    counts = _check_counts(counts)
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for slot in range(total):
        due = {name: Fraction(count * (slot + 1), total) - placed[name]
               for name, count in counts.items() if placed[name] < count}
        name = max(due, key=lambda key: (due[key], -list(counts).index(key)))
        placed[name] += 1
        order.append(name)
    return order


def interdigitated(counts, dummies=1):
    """One row such as ABAB, with the given number of dummies at each end."""
    return with_end_dummies(spread(counts), dummies)


def _odd_members(counts):
    return sorted(name for name, count in counts.items() if count % 2)


def common_centroid_row(counts, dummies=1):
    """One row, mirror-symmetric about its middle, such as ABBA.

    Every count must be even, except that one member may have an odd count and then takes the
    middle position (1:4 gives BBABB).
    """
    counts = _check_counts(counts)
    odd = _odd_members(counts)
    if len(odd) > 1:
        raise PatternError(f"a common-centroid row needs even counts, and {', '.join(odd)} "
                           f"have odd ones; only one member can sit on the middle")
    halves = {name: count // 2 for name, count in counts.items() if count // 2}
    half = spread(halves) if halves else []
    middle = odd[:1]
    return with_end_dummies(half + middle + half[::-1], dummies)


def with_end_dummies(row, dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PatternError(f"dummies must be a count of 0 or more, not {dummies!r}")
    return [DUMMY] * dummies + list(row) + [DUMMY] * dummies


def common_centroid_grid(counts, rows, columns):
    """A rows x columns grid, point-symmetric about its centre, so that every member's centroid
    is the centre. The cross-coupled quad is common_centroid_grid({'A': 2, 'B': 2}, 2, 2).

    The counts must fill the grid. Every count must be even, except on a grid with a centre
    position (odd rows and odd columns), which one member with an odd count takes.
    """
    counts = _check_counts(counts)
    for name, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PatternError(f"{name} must be a count of 1 or more, not {value!r}")
    positions = rows * columns
    total = sum(counts.values())
    if total != positions:
        raise PatternError(f"the counts add up to {total} units, and a {rows} x {columns} grid "
                           f"has {positions} positions")
    odd = _odd_members(counts)
    has_centre = rows % 2 == 1 and columns % 2 == 1
    if len(odd) > (1 if has_centre else 0):
        where = "only the one on the centre may be odd" if has_centre else "this grid has no centre position"
        raise PatternError(f"a common-centroid grid needs even counts, and {', '.join(odd)} "
                           f"have odd ones; {where}")

    # The first half of the positions in row order is filled, and each is reflected
    # through the centre.
    grid = [[None] * columns for _ in range(rows)]
    halves = {name: count // 2 for name, count in counts.items() if count // 2}
    order = spread(halves) if halves else []
    for index, name in enumerate(order):
        row, column = divmod(index, columns)
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    if has_centre:
        grid[rows // 2][columns // 2] = odd[0]
    return grid


def centroid_grid(counts, rows=None, columns=None):
    """common_centroid_grid on rows x columns, or, where they are not given, on the squarest grid
    (rows the fewer) that the counts fill and that the pattern can place."""
    counts = _check_counts(counts)
    total = sum(counts.values())
    for name, value in (("rows", rows), ("columns", columns)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise PatternError(f"{name} must be a count of 1 or more, not {value!r}")
    if rows is not None and columns is not None:
        shapes = [(rows, columns)]
    elif rows is not None or columns is not None:
        given = rows if rows is not None else columns
        if total % given:
            raise PatternError(f"{total} units do not fill {'rows' if rows is not None else 'columns'} of {given}")
        shapes = [(given, total // given) if rows is not None else (total // given, given)]
    else:
        shapes = sorted(((r, total // r) for r in range(1, total + 1) if total % r == 0 and r <= total // r),
                        key=lambda shape: shape[1] - shape[0])
    refusals = []
    for shape in shapes:
        try:
            return common_centroid_grid(counts, *shape)
        except PatternError as error:
            refusals.append(f"{shape[0]} x {shape[1]}: {error}")
    raise PatternError("; ".join(refusals))


def with_dummy_ring(grid, width=1):
    """The grid inside a ring of dummies, width positions wide."""
    _check_grid(grid)
    if isinstance(width, bool) or not isinstance(width, int) or width < 1:
        raise PatternError(f"the dummy ring needs a width of 1 or more, not {width!r}")
    columns = len(grid[0]) + 2 * width
    ring = [[DUMMY] * columns for _ in range(width)]
    body = [[DUMMY] * width + list(row) + [DUMMY] * width for row in grid]
    return ring + body + [list(row) for row in ring]


def unit_array(counts, rows, columns, ring=1):
    """A unit-array map: a common-centroid interior of rows x columns inside a dummy ring."""
    return with_dummy_ring(common_centroid_grid(counts, rows, columns), ring)


def _check_grid(grid):
    if not isinstance(grid, (list, tuple)) or not grid:
        raise PatternError("a grid is a non-empty list of rows")
    width = None
    for row in grid:
        if not isinstance(row, (list, tuple)) or not row:
            raise PatternError("every row of a grid is a non-empty list")
        if width is not None and len(row) != width:
            raise PatternError(f"rows of {width} and {len(row)} positions in one grid")
        width = len(row)
        for name in row:
            if not isinstance(name, str) or not name:
                raise PatternError(f"position holds {name!r}, not a member name")
    return grid


def as_grid(pattern):
    """A row or a grid, as a grid."""
    if isinstance(pattern, (list, tuple)) and pattern and all(isinstance(name, str) for name in pattern):
        return [list(pattern)]
    return _check_grid(pattern)


def counts_of(pattern):
    found = {}
    for row in as_grid(pattern):
        for name in row:
            found[name] = found.get(name, 0) + 1
    return found


def centre(pattern):
    grid = as_grid(pattern)
    return ((len(grid[0]) - 1) / 2, (len(grid) - 1) / 2)


def centroids(pattern):
    """Each member's centroid as (column, row) in positions, dummies left out."""
    sums = {}
    for row_index, row in enumerate(as_grid(pattern)):
        for column, name in enumerate(row):
            if name == DUMMY:
                continue
            x, y, n = sums.get(name, (0, 0, 0))
            sums[name] = (x + column, y + row_index, n + 1)
    return {name: (x / n, y / n) for name, (x, y, n) in sums.items()}


def ring_positions(pattern, width=1):
    """(column, row) of every position in the outer ring of the given width."""
    if isinstance(width, bool) or not isinstance(width, int) or width < 1:
        raise PatternError(f"a ring needs a width of 1 or more, not {width!r}")
    grid = as_grid(pattern)
    rows, columns = len(grid), len(grid[0])
    return [(column, row) for row in range(rows) for column in range(columns)
            if min(row, column, rows - 1 - row, columns - 1 - column) < width]


def dummy_ring_complete(pattern, width=1):
    grid = as_grid(pattern)
    return all(grid[row][column] == DUMMY for column, row in ring_positions(grid, width))


def _balanced_sets(rows, size, weight):
    """rows split into sets of size, with the sums of weight(row) as equal as the rows allow.

    A split with equal sums is looked for first; failing that, every split of up to 12 rows is
    tried, and a longer list is dealt out in a snake order. Each search takes the set holding
    the first remaining row first, so it gives the same split on every run.
    """
    rows = sorted(rows)
    groups = len(rows) // size
    target = sum(weight(row) for row in rows) / groups

    def splits(remaining, exact):
        if not remaining:
            yield []
            return
        first, rest = remaining[0], remaining[1:]
        for others in itertools.combinations(rest, size - 1):
            group = (first,) + others
            if exact and abs(sum(weight(row) for row in group) - target) > 1e-9:
                continue
            left = [row for row in rest if row not in others]
            for tail in splits(left, exact):
                yield [group] + tail

    for split in splits(rows, True):
        return split
    if len(rows) <= 12:
        def spread_of(split):
            sums = [sum(weight(row) for row in group) for group in split]
            return max(sums) - min(sums)
        return min(splits(rows, False), key=spread_of)
    ranked = sorted(rows, key=lambda row: (-weight(row), row))
    dealt = [[] for _ in range(groups)]
    for index, row in enumerate(ranked):
        lap, step = divmod(index, groups)
        dealt[step if lap % 2 == 0 else groups - 1 - step].append(row)
    return [tuple(sorted(group)) for group in dealt]


def segmented_array(size=16, unary=31, weight=8, binary=(4, 2, 1)):
    """Cell groups of a segmented current-source array on a size x size grid, row 0 at the
    bottom, before the switching sequence names them.

    Each unary group takes weight // 2 rows in one column and the point reflections of those
    rows in the mirror column, so its centroid is the centre and linear gradients cancel in
    it. The rows of the groups sharing a column are chosen so that their sums of squared
    distance from the centre are as equal as possible. The binary cells and one spare take the
    eight positions nearest the centre in the two middle columns. Unary groups are named G0,
    G1, ... by column pair from the outside in; binary cells are B2, B1 and B0 (weights 4, 2
    and 1, as the bits of B[2:0]), and the spare is SPARE.
    """
    for name, value in (("size", size), ("unary", unary), ("weight", weight)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PatternError(f"{name} must be a whole number of 1 or more, not {value!r}")
    if tuple(binary) != (4, 2, 1) or weight != 8:
        raise PatternError(f"only unary cells of 8 and binary cells of 4, 2 and 1 are laid out, "
                           f"not {weight} and {tuple(binary)}")
    if size % 2 or size < 4:
        raise PatternError(f"the array needs an even size of 4 or more, not {size}")
    if unary * weight + sum(binary) + 1 != size * size:
        raise PatternError(f"{unary} unary cells of {weight}, binary cells of {sum(binary)} units "
                           f"and a spare make {unary * weight + sum(binary) + 1} units, not the "
                           f"{size * size} positions of a {size} x {size} array")
    half = weight // 2
    middle = size // 2
    centre = (size - 1) / 2

    grid = [[None] * size for _ in range(size)]

    def put(name, column, row):
        grid[row][column] = name
        grid[size - 1 - row][size - 1 - column] = name

    # binary cells and the spare, nearest the centre in the two middle columns
    left, right = middle - 1, middle
    grid[middle - 1][left] = grid[middle][left] = grid[middle - 1][right] = grid[middle][right] = "B2"
    grid[middle - 2][left] = grid[middle + 1][right] = "B1"
    grid[middle + 1][left] = "B0"
    grid[middle - 2][right] = "SPARE"

    # unary groups by column pair, from the outside in
    squared = lambda row: (row - centre) ** 2  # noqa: E731
    index = 0
    for column in range(middle):
        free = [row for row in range(size) if grid[row][column] is None]
        if len(free) % half:
            raise PatternError(f"column {column} has {len(free)} free rows, no multiple of {half}")
        for group in _balanced_sets(free, half, squared):
            if index == unary:
                raise PatternError("more room than unary cells")
            for row in group:
                put(f"G{index}", column, row)
            index += 1
    if index != unary:
        raise PatternError(f"room for {index} unary cells, not {unary}")
    return grid


def cell_errors(grid, gradient, names):
    """Each named cell's summed gradient over its positions: gradient(column, row)."""
    errors = {name: 0.0 for name in names}
    for row_index, row in enumerate(as_grid(grid)):
        for column, name in enumerate(row):
            if name in errors:
                errors[name] += gradient(column, row_index)
    return errors


def switching_sequence(errors):
    """Unary cells in the order that keeps the running sum of their errors (less the mean)
    closest to zero: each step takes the cell that brings the sum nearest zero, ties to the
    name first in the mapping."""
    if not errors:
        raise PatternError("no cells to order")
    mean = sum(errors.values()) / len(errors)
    remaining = list(errors)
    order, running = [], 0.0
    while remaining:
        name = min(remaining, key=lambda key: (abs(running + errors[key] - mean), remaining.index(key)))
        running += errors[name] - mean
        order.append(name)
        remaining.remove(name)
    return order


def quadratic_gradient(size, amount=0.01):
    """Relative error rising from 0 at the centre to amount at the corner positions."""
    centre = (size - 1) / 2
    corner = 2 * centre ** 2
    return lambda column, row: amount * ((column - centre) ** 2 + (row - centre) ** 2) / corner


def dac8_array(size=16):
    """The source array of dac8: segmented_array with its unary groups renamed U0 to U30 in the
    switching sequence chosen against a quadratic gradient."""
    grid = segmented_array(size)
    groups = sorted({name for row in grid for name in row if name.startswith("G")}, key=lambda n: int(n[1:]))
    order = switching_sequence(cell_errors(grid, quadratic_gradient(size), groups))
    rename = {group: f"U{index}" for index, group in enumerate(order)}
    return [[rename.get(name, name) for name in row] for row in grid]


def row_by_row(size=16, unary=31, weight=8, binary=(4, 2, 1)):
    """The plain placement to compare against: cells fill the rows in order, U0 first, then the
    binary cells from B2 down and the spare last."""
    names = [f"U{index}" for index in range(unary) for _ in range(weight)]
    names += [f"B{len(binary) - 1 - bit}" for bit, count in enumerate(binary) for _ in range(count)]
    names.append("SPARE")
    if len(names) != size * size:
        raise PatternError(f"{len(names)} units do not fill a {size} x {size} array")
    return [names[row * size:(row + 1) * size] for row in range(size)]

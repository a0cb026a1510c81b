import pytest

from sadl import patterns
from sadl.patterns import PatternError


@pytest.fixture(scope="module")
def grid():
    return patterns.dac8_array()


def test_counts(grid):
    counts = patterns.counts_of(grid)
    assert {name: counts[name] for name in ("B2", "B1", "B0", "SPARE")} == {"B2": 4, "B1": 2, "B0": 1, "SPARE": 1}
    assert sorted(name for name in counts if name.startswith("U")) == sorted(f"U{index}" for index in range(31))
    assert all(counts[f"U{index}"] == 8 for index in range(31))


def test_unary_and_even_binary_centroids_on_the_centre(grid):
    centroids = patterns.centroids(grid)
    for name in [f"U{index}" for index in range(31)] + ["B2", "B1"]:
        assert centroids[name] == pytest.approx((7.5, 7.5)), name


def test_binary_cells_nearest_the_centre(grid):
    # the eight positions of rows 6 to 9 in columns 7 and 8, B2 on the four innermost
    inner = {(column, row): grid[row][column] for column in (7, 8) for row in (6, 7, 8, 9)}
    assert sorted(inner.values()) == sorted(["B2"] * 4 + ["B1"] * 2 + ["B0", "SPARE"])
    assert {inner[(7, 7)], inner[(7, 8)], inner[(8, 7)], inner[(8, 8)]} == {"B2"}


def test_each_unary_cell_in_one_column_pair(grid):
    columns = {}
    for row_index, row in enumerate(grid):
        for column, name in enumerate(row):
            columns.setdefault(name, set()).add(column)
    for index in range(31):
        found = columns[f"U{index}"]
        assert len(found) == 2 and sum(found) == 15, (index, found)


def test_rows_balanced_by_hand():
    # 16 rows into four sets of four with equal sums of squared distance from 7.5: 85 each
    sets = patterns._balanced_sets(range(16), 4, lambda row: (row - 7.5) ** 2)
    assert sorted(row for group in sets for row in group) == list(range(16))
    assert [sum((row - 7.5) ** 2 for row in group) for group in sets] == [85.0] * 4


def test_quadratic_gradient_by_hand():
    gradient = patterns.quadratic_gradient(16)
    assert gradient(7.5, 7.5) == 0
    assert gradient(0, 0) == pytest.approx(0.01)
    assert gradient(15, 7.5) == pytest.approx(0.005)


@pytest.mark.parametrize("errors, first", [
    ({"a": 1.0, "b": -1.0, "c": 0.0}, "c"),
    ({"c": 0.0, "b": -1.0, "a": 1.0}, "c"),
])
def test_sequence_takes_the_nearest_to_zero_first_in_both_orders(errors, first):
    order = patterns.switching_sequence(errors)
    assert order[0] == first
    assert sorted(order) == ["a", "b", "c"]


@pytest.mark.parametrize("errors", [{"x": 2.0, "y": -2.0}, {"y": -2.0, "x": 2.0}])
def test_sequence_tie_goes_to_the_name_listed_first(errors):
    assert patterns.switching_sequence(errors)[0] == next(iter(errors))


def test_sequence_keeps_the_running_sum_small():
    errors = {f"c{index}": value for index, value in enumerate([3, 3, 3, -3, -3, -3])}
    order = patterns.switching_sequence(errors)
    running = [sum(errors[name] for name in order[:count]) for count in range(1, 7)]
    assert max(abs(value) for value in running) == 3


def test_row_by_row_fills_in_order():
    grid = patterns.row_by_row()
    assert grid[0][:8] == ["U0"] * 8 and grid[0][8:] == ["U1"] * 8
    assert grid[15][8:12] == ["B2"] * 4 and grid[15][15] == "SPARE"


@pytest.mark.parametrize("arguments, message", [
    ({"size": 15}, "even size"),
    ({"size": 16, "unary": 30}, "not the 256 positions"),
    ({"weight": 4}, "only unary cells of 8"),
    ({"binary": (4, 2)}, "only unary cells of 8"),
    ({"size": "16"}, "whole number"),
])
def test_refusals(arguments, message):
    with pytest.raises(PatternError, match=message):
        patterns.segmented_array(**arguments)


def test_empty_sequence_refused():
    with pytest.raises(PatternError, match="no cells"):
        patterns.switching_sequence({})

import pytest

from sadl import patterns
from sadl.patterns import DUMMY, PatternError

D = DUMMY


# centroids against hand calculations

def test_abba_row():
    row = patterns.common_centroid_row({"A": 2, "B": 2}, dummies=1)
    assert row == [D, "A", "B", "B", "A", D]

    # A at 1 and 4, B at 2 and 3, the row's middle at 5 / 2
    assert patterns.centroids(row) == {"A": (2.5, 0.0), "B": (2.5, 0.0)}
    assert patterns.centre(row) == (2.5, 0.0)


def test_one_to_four_row():
    row = patterns.common_centroid_row({"A": 1, "B": 4}, dummies=0)
    assert row == ["B", "B", "A", "B", "B"]

    # A at 2; B at (0 + 1 + 3 + 4) / 4 = 2
    assert patterns.centroids(row) == {"A": (2.0, 0.0), "B": (2.0, 0.0)}


def test_odd_member_takes_the_middle():
    row = patterns.common_centroid_row({"A": 3, "B": 2}, dummies=0)
    assert row == ["A", "B", "A", "B", "A"]

    # A at (0 + 2 + 4) / 3 = 2, B at (1 + 3) / 2 = 2
    assert patterns.centroids(row) == {"A": (2.0, 0.0), "B": (2.0, 0.0)}


def test_cross_coupled_quad():
    grid = patterns.common_centroid_grid({"A": 2, "B": 2}, 2, 2)
    assert grid == [["A", "B"], ["B", "A"]]

    # A at (0, 0) and (1, 1), B at (1, 0) and (0, 1)
    assert patterns.centroids(grid) == {"A": (0.5, 0.5), "B": (0.5, 0.5)}
    assert patterns.centre(grid) == (0.5, 0.5)


def test_four_members_on_4x4():
    grid = patterns.common_centroid_grid({"A": 4, "B": 4, "C": 4, "D": 4}, 4, 4)
    assert grid == [
        ["A", "B", "C", "D"],
        ["A", "B", "C", "D"],
        ["D", "C", "B", "A"],
        ["D", "C", "B", "A"],
    ]

    # A at (0, 0), (0, 1), (3, 2), (3, 3): x = 6 / 4, y = 6 / 4; the others likewise
    for member in "ABCD":
        assert patterns.centroids(grid)[member] == (1.5, 1.5)
    assert patterns.centre(grid) == (1.5, 1.5)


def test_odd_grid_centre():
    grid = patterns.common_centroid_grid({"A": 5, "B": 4}, 3, 3)
    assert grid == [["A", "B", "A"], ["B", "A", "B"], ["A", "B", "A"]]

    # A on the corners and the centre, B on the edge middles
    assert patterns.centroids(grid) == {"A": (1.0, 1.0), "B": (1.0, 1.0)}


def test_interdigitated_row():
    row = patterns.interdigitated({"A": 2, "B": 2}, dummies=1)
    assert row == [D, "A", "B", "A", "B", D]

    # ABAB is not common-centroid: A at (1 + 3) / 2, B at (2 + 4) / 2
    assert patterns.centroids(row) == {"A": (2.0, 0.0), "B": (3.0, 0.0)}


# counts

@pytest.mark.parametrize("pattern, expected", [
    (patterns.common_centroid_row({"A": 1, "B": 4}, dummies=2), {D: 4, "A": 1, "B": 4}),
    (patterns.common_centroid_grid({"A": 4, "B": 4, "C": 4, "D": 4}, 4, 4), {"A": 4, "B": 4, "C": 4, "D": 4}),
    (patterns.unit_array({"A": 8, "B": 8}, 4, 4), {D: 20, "A": 8, "B": 8}),
])
def test_counts(pattern, expected):
    assert patterns.counts_of(pattern) == expected


# spread

def test_spread_by_hand():
    # Slot by slot, due = count * slots so far / 6 - placed:
    # 1: A 1/6, B 2/6, C 3/6 -> C
    # 2: A 2/6, B 4/6, C 0 -> B
    # 3: A 3/6, B 0, C 3/6 -> A, named before C
    # 4: B 2/6, C 1 -> C
    # 5: B 4/6, C 3/6 -> B
    # 6: C
    assert patterns.spread({"A": 1, "B": 2, "C": 3}) == ["C", "B", "A", "C", "B", "C"]


def test_spread_is_deterministic():
    counts = {"A": 3, "B": 5, "C": 2}
    first = patterns.spread(counts)
    assert all(patterns.spread(dict(counts)) == first for _ in range(5))
    assert patterns.counts_of(first) == counts


def test_spread_is_even():
    # every member stays within one unit of its share at every slot
    counts = {"A": 3, "B": 5, "C": 2}
    order = patterns.spread(counts)
    total = sum(counts.values())
    for slot in range(1, total + 1):
        for name, count in counts.items():
            assert abs(order[:slot].count(name) - count * slot / total) < 1


# dummy ring

def test_dummy_ring_complete():
    grid = patterns.with_dummy_ring(patterns.common_centroid_grid({"A": 2, "B": 2}, 2, 2))
    assert grid == [
        [D, D, D, D],
        [D, "A", "B", D],
        [D, "B", "A", D],
        [D, D, D, D],
    ]
    assert len(patterns.ring_positions(grid)) == 12
    assert patterns.dummy_ring_complete(grid)
    assert patterns.centroids(grid) == {"A": (1.5, 1.5), "B": (1.5, 1.5)}


@pytest.mark.parametrize("column, row", [(0, 0), (2, 0), (5, 3), (3, 5)])
def test_dummy_ring_incomplete(column, row):
    grid = patterns.unit_array({"A": 8, "B": 8}, 4, 4)
    assert patterns.dummy_ring_complete(grid)
    grid[row][column] = "A"
    assert not patterns.dummy_ring_complete(grid)


def test_wider_ring():
    grid = patterns.with_dummy_ring([["A", "B"]], width=2)
    assert len(grid) == 5 and len(grid[0]) == 6
    assert patterns.dummy_ring_complete(grid, width=2)
    assert not patterns.dummy_ring_complete(grid, width=3)


def test_ring_of_no_width_refused():
    # A ring of width 0 has no positions, so it cannot be found complete.
    grid = [["A", "B"], ["B", "A"]]
    with pytest.raises(PatternError, match="width of 1 or more"):
        patterns.dummy_ring_complete(grid, width=0)


# refusals

@pytest.mark.parametrize("call, message", [
    (lambda: patterns.common_centroid_row({"A": 1, "B": 3}),
     "a common-centroid row needs even counts, and A, B have odd ones; only one member can sit on the middle"),
    (lambda: patterns.common_centroid_grid({"A": 3, "B": 1}, 2, 2),
     "a common-centroid grid needs even counts, and A, B have odd ones; this grid has no centre position"),
    (lambda: patterns.common_centroid_grid({"A": 3, "B": 3, "C": 3}, 3, 3),
     "a common-centroid grid needs even counts, and A, B, C have odd ones; only the one on the centre may be odd"),
    (lambda: patterns.common_centroid_grid({"A": 2, "B": 2}, 3, 3),
     "the counts add up to 4 units, and a 3 x 3 grid has 9 positions"),
    (lambda: patterns.common_centroid_grid({"A": 4, "B": 4}, 2, 2),
     "the counts add up to 8 units, and a 2 x 2 grid has 4 positions"),
    (lambda: patterns.spread({"A": 0, "B": 2}), "member A needs a whole count of 1 or more, not 0"),
    (lambda: patterns.spread({"A": 2, "B": -1}), "member B needs a whole count of 1 or more, not -1"),
    (lambda: patterns.spread({"A": 1.5}), "member A needs a whole count of 1 or more, not 1.5"),
    (lambda: patterns.spread({"A": "2"}), "member A needs a whole count of 1 or more, not '2'"),
    (lambda: patterns.spread({"A": True}), "member A needs a whole count of 1 or more, not True"),
    (lambda: patterns.spread({}), "counts must be a non-empty mapping of member to count, not {}"),
    (lambda: patterns.spread(["A", "B"]), "counts must be a non-empty mapping of member to count, not ['A', 'B']"),
    (lambda: patterns.spread({DUMMY: 2}), "member name 'dummy' is not allowed"),
    (lambda: patterns.with_dummy_ring([["A", "B"], ["A"]]), "rows of 2 and 1 positions in one grid"),
    (lambda: patterns.centroids([["A", "B"], ["A", "B", "A"]]), "rows of 2 and 3 positions in one grid"),
    (lambda: patterns.counts_of([["A"], []]), "every row of a grid is a non-empty list"),
    (lambda: patterns.common_centroid_row({"A": 2, "B": 2}, dummies=-1), "dummies must be a count of 0 or more, not -1"),
    (lambda: patterns.common_centroid_grid({"A": 2}, 0, 2), "rows must be a count of 1 or more, not 0"),
    (lambda: patterns.with_dummy_ring([["A"]], width=0), "the dummy ring needs a width of 1 or more, not 0"),
])
def test_refusals(call, message):
    with pytest.raises(PatternError) as caught:
        call()
    assert str(caught.value) == message

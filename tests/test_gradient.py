import math
import sys
import types

import numpy as np
import pytest

from sadl import gradient, patterns
from sadl.gradient import PlacementError
from sadl.sizing import inl

LINEAR = ["linear x", "linear y", "linear diagonal"]


@pytest.fixture(scope="module")
def chosen():
    return gradient.from_pattern(patterns.dac8_array())


@pytest.fixture(scope="module")
def plain():
    return gradient.from_pattern(patterns.row_by_row())


def currents(placement, model):
    return gradient.cell_currents(placement.units, placement.centre, placement.extent, gradient.MODELS[model])


# the lattice frame

def test_frame_of_the_pattern(chosen):
    assert chosen.centre == (7.5, 7.5)
    assert chosen.extent == (15.0, 15.0)

    # 1 percent edge to edge and corner to corner, 1 percent at the corners for the quadratic
    centre, extent = chosen.centre, chosen.extent
    assert gradient.linear_x(0, 3, centre, extent) == pytest.approx(-0.005)
    assert gradient.linear_x(15, 3, centre, extent) == pytest.approx(0.005)
    assert gradient.linear_y(4, 15, centre, extent) == pytest.approx(0.005)
    assert gradient.linear_diagonal(0, 0, centre, extent) == pytest.approx(-0.005)
    assert gradient.linear_diagonal(15, 15, centre, extent) == pytest.approx(0.005)
    assert gradient.linear_diagonal(0, 15, centre, extent) == pytest.approx(0)
    assert gradient.quadratic(7.5, 7.5, centre, extent) == 0
    for corner in [(0, 0), (15, 0), (0, 15), (15, 15)]:
        assert gradient.quadratic(*corner, centre, extent) == pytest.approx(0.01)


# linear gradients on the chosen placement

@pytest.mark.parametrize("model", LINEAR)
def test_unary_cells_keep_their_sum(chosen, model):
    found = currents(chosen, model)
    for name in gradient.UNARY:
        assert found[name] == pytest.approx(8, abs=1e-12), name


def test_one_cell_by_hand(chosen):
    # U0: rows 0, 3, 5, 6 of column 3 and their reflections, rows 9, 10, 12, 15 of column 12
    positions = [(3, 0), (3, 3), (3, 5), (3, 6), (12, 9), (12, 10), (12, 12), (12, 15)]
    assert chosen.units["U0"] == positions

    # x: 4 (3 - 7.5) + 4 (12 - 7.5) = 0; y: (0 + 3 + 5 + 6 - 30) + (9 + 10 + 12 + 15 - 30) = 0
    by_x = sum(1 + 0.01 * (x - 7.5) / 15 for x, y in positions)
    by_y = sum(1 + 0.01 * (y - 7.5) / 15 for x, y in positions)
    assert by_x == pytest.approx(8, abs=1e-15) and by_y == pytest.approx(8, abs=1e-15)
    assert currents(chosen, "linear x")["U0"] == pytest.approx(by_x, abs=1e-15)
    assert currents(chosen, "linear y")["U0"] == pytest.approx(by_y, abs=1e-15)


# B0 sits alone at column 7, row 9: e = 0.01 (7 - 7.5) / 15, 0.01 (9 - 7.5) / 15, and
# 0.01 (-0.5 * 15 + 1.5 * 15) / (15^2 + 15^2) on the diagonal
@pytest.mark.parametrize("model, error", [
    ("linear x", -1 / 3000),
    ("linear y", 1 / 1000),
    ("linear diagonal", 1 / 3000),
])
def test_linear_inl_is_set_by_the_binary_cells(chosen, model, error):
    found = currents(chosen, model)
    assert found["B2"] == pytest.approx(4, abs=1e-15)
    assert found["B1"] == pytest.approx(2, abs=1e-15)
    assert found["B0"] == pytest.approx(1 + error, abs=1e-15)

    # Only B0 is off, so code k gives k + e (k & 1) of a full scale of 255 + e: INL e (255 - k)
    # at odd codes and -e k at even ones, over 255 + e, largest at codes 1 and 254. The DNL is
    # 254 e up an odd step and -256 e down an even one.
    result = gradient.study(chosen)[model]
    assert result.inl == pytest.approx(254 * abs(error) / (255 + error), rel=1e-9)
    assert result.dnl == pytest.approx(256 * abs(error) / (255 + error), rel=1e-9)


# row by row under a linear y gradient

def test_row_by_row_linear_y_by_hand(plain):
    # Cell k fills half of row k // 2, so its error is that row's; B2, B1 and B0 are in row 15
    row_error = [0.01 * (row - 7.5) / 15 for row in range(16)]
    unary = [8 * (1 + row_error[k // 2]) for k in range(31)]
    binary = [4 * 1.005, 2 * 1.005, 1.005]
    assert [currents(plain, "linear y")[f"U{k}"] for k in range(31)] == pytest.approx(unary, abs=1e-12)

    # Code k turns on the first k >> 3 unary cells and the binary cells of its three LSBs
    full = sum(unary) + sum(binary)
    assert full == pytest.approx(254.995)
    worst, worst_code = 0, None
    for code in range(256):
        output = sum(unary[:code >> 3]) + sum(current for bit, current in zip((4, 2, 1), binary) if code & bit)
        error = output * 255 / full - code
        if abs(error) > abs(worst):
            worst, worst_code = error, code

    # Rows 0 to 7 run low, so the bow is deepest at code 128 with cells 0 to 15 on:
    # 8 * 2 * 0.01 / 15 * (0 + 1 + ... + 7 - 8 * 7.5) = -0.341333 of a unit
    assert worst_code == 128
    assert worst == pytest.approx((128 - 0.512 / 1.5) * 255 / 254.995 - 128, rel=1e-9)
    assert worst == pytest.approx(-86.4 / 254.995, rel=1e-9)
    assert gradient.study(plain)["linear y"].inl == pytest.approx(abs(worst), rel=1e-9)


# quadratic gradient

def test_quadratic_chosen_beats_row_by_row(chosen, plain):
    ours = gradient.study(chosen)["quadratic"]
    theirs = gradient.study(plain)["quadratic"]
    print(f"quadratic, largest |INL|: dac8_array {ours.inl:.5f} LSB, row_by_row {theirs.inl:.5f} LSB")
    print(f"quadratic, largest |DNL|: dac8_array {ours.dnl:.5f} LSB, row_by_row {theirs.dnl:.5f} LSB")
    assert ours.inl < theirs.inl


# pickers in both orders

def bump(placement, steps):
    """A model that moves every unit of the named cells by the given amount."""
    shift = {position: step for name, step in steps.items() for position in placement.units[name]}
    return lambda x, y, centre, extent: shift.get((x, y), 0.0)


@pytest.mark.parametrize("steps", [{"U0": 0.01, "U30": 0.02}, {"U0": 0.02, "U30": 0.01}])
def test_largest_inl_whichever_code(chosen, steps):
    # U0 up x0 = 0.08 and U30 up x30 = 0.16 of a unit, or swapped; full scale 255.24. From code
    # 8 to 247 the INL is (255 x0 - 0.24 k) / 255.24: 18.48 at code 8 and -38.88 at code 247 in
    # the one order, 38.88 at code 8 and -20.4 at code 247 in the other.
    result = gradient.linearity(chosen.units, chosen.centre, chosen.extent, bump(chosen, steps))
    assert result.inl == pytest.approx(38.88 / 255.24, rel=1e-9)

    curve = inl.linearity(gradient.unit_currents(
        gradient.cell_currents(chosen.units, chosen.centre, chosen.extent, bump(chosen, steps)))[None, :]).inl[0]
    worst_code = 247 if steps["U30"] > steps["U0"] else 8
    assert np.argmax(np.abs(curve)) == worst_code


@pytest.mark.parametrize("steps", [{"U0": 0.01, "U30": -0.02}, {"U0": -0.02, "U30": 0.01}])
def test_largest_dnl_whichever_code(chosen, steps):
    # One cell up 0.08 and the other down 0.16, full scale 254.92: the steps into them are
    # 1.08 and 0.84, so DNL 20.48 / 254.92 and -40.72 / 254.92, at code 7 or 247
    result = gradient.linearity(chosen.units, chosen.centre, chosen.extent, bump(chosen, steps))
    assert result.dnl == pytest.approx(40.72 / 254.92, rel=1e-9)


def test_listing_order_does_not_matter(chosen):
    # The extent and the centre check pick the outermost positions, wherever they are listed
    backwards = {name: positions[::-1] for name, positions in reversed(chosen.units.items())}
    reread = gradient.placement(backwards, chosen.centre)
    assert reread.extent == chosen.extent
    assert gradient.study(reread) == gradient.study(chosen)


# the GDS route

def fake_check(monkeypatch, units, centre, pitch):
    module = types.ModuleType("sadl.check")
    module.read_placement = lambda gds, description: types.SimpleNamespace(units=units, centre=centre, pitch=pitch)
    monkeypatch.setitem(sys.modules, "sadl.check", module)


def files(tmp_path):
    gds, description = tmp_path / "dac8_array.gds", tmp_path / "dac8_array.toml"
    gds.write_bytes(b"")
    description.write_text("")
    return gds, description


def test_placement_in_um_reads_as_the_pattern(monkeypatch, tmp_path, chosen):
    pitch, origin = 7.2, (11.3, -4.1)
    units = {name: [(origin[0] + pitch * x, origin[1] + pitch * y) for x, y in positions]
             for name, positions in chosen.units.items()}
    centre = (origin[0] + pitch * 7.5, origin[1] + pitch * 7.5)
    fake_check(monkeypatch, units, centre, pitch)

    read = gradient.from_gds(*files(tmp_path))
    assert read.extent == pytest.approx((15 * pitch, 15 * pitch))
    ours, theirs = gradient.study(read), gradient.study(chosen)
    for model in gradient.MODELS:
        assert ours[model].inl == pytest.approx(theirs[model].inl, rel=1e-6)
        assert ours[model].dnl == pytest.approx(theirs[model].dnl, rel=1e-6)


def test_gds_route_without_sadl_check(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "sadl.check", None)
    gds, description = files(tmp_path)
    with pytest.raises(PlacementError, match="needs sadl.check.read_placement, which cannot be imported"):
        gradient.from_gds(gds, description)
    assert gradient.main(["--gds", str(gds), "--description", str(description)]) == 1
    assert "needs sadl.check.read_placement" in capsys.readouterr().err


def test_gds_route_without_files(tmp_path, capsys):
    gds, description = files(tmp_path)
    with pytest.raises(PlacementError, match="no GDS at .*missing.gds"):
        gradient.from_gds(tmp_path / "missing.gds", description)
    with pytest.raises(PlacementError, match="no array description at .*missing.toml"):
        gradient.from_gds(gds, tmp_path / "missing.toml")
    assert gradient.main(["--gds", str(tmp_path / "missing.gds"), "--description", str(description)]) == 1
    assert "no GDS at" in capsys.readouterr().err


def test_gds_needs_a_description():
    with pytest.raises(SystemExit):
        gradient.main(["--gds", "dac8_array.gds"])


# garbled placements

def garbled(change):
    chosen = gradient.from_pattern(patterns.dac8_array())
    units = {name: list(positions) for name, positions in chosen.units.items()}
    change(units)
    return units


@pytest.mark.parametrize("change, message", [
    (lambda units: units["U3"].pop(), "cell U3 needs 8 units, not 7"),
    (lambda units: units["B2"].append((20.0, 20.0)), "cell B2 needs 4 units, not 5"),
    (lambda units: units.pop("B1"), "the placement lacks cells B1"),
    (lambda units: units.pop("U17"), "the placement lacks cells U17"),
    (lambda units: units.update(U31=units.pop("U30")), "the placement has cells that dac8 does not: U31"),
    (lambda units: units["U5"].__setitem__(2, (math.nan, 3.0)),
     "unit 2 of cell U5 must be a pair of finite numbers, not (nan, 3.0)"),
    (lambda units: units["B0"].__setitem__(0, (7.0, math.inf)),
     "unit 0 of cell B0 must be a pair of finite numbers, not (7.0, inf)"),
    (lambda units: units["U9"].__setitem__(0, (7.0,)), "unit 0 of cell U9 must be a pair (x, y), not (7.0,)"),
    (lambda units: units["SPARE"].__setitem__(0, (7.0, 9.0)), "cells B0 and SPARE both have a unit at (7.0, 9.0)"),
])
def test_garbled_placement(change, message):
    units = garbled(change)
    with pytest.raises(PlacementError) as caught:
        gradient.placement(units, (7.5, 7.5))
    assert str(caught.value) == message
    with pytest.raises(PlacementError) as caught:
        gradient.cell_currents(units, (7.5, 7.5), (15, 15), gradient.quadratic)
    assert str(caught.value) == message


def test_centre_off_the_middle(chosen):
    with pytest.raises(PlacementError, match=r"the array centre \(7.0, 7.5\) is not the middle \(7.5, 7.5\)"):
        gradient.placement(chosen.units, (7.0, 7.5))
    with pytest.raises(PlacementError, match="the array centre must be a pair of finite numbers"):
        gradient.placement(chosen.units, (math.nan, 7.5))


def test_empty_placement():
    with pytest.raises(PlacementError, match="a placement is a non-empty mapping"):
        gradient.placement({}, (0, 0))


# the command

def test_main_prints_both_placements(capsys):
    assert gradient.main(["--pattern", "dac8", "--compare-row-by-row"]) == 0
    lines = capsys.readouterr().out.splitlines()
    table = [line for line in lines if line.startswith("|")]
    assert table[0] == "| gradient, 1 percent | dac8 INL | dac8 DNL | row by row INL | row by row DNL |"
    assert [line.split("|")[1].strip() for line in table[2:]] == list(gradient.MODELS)

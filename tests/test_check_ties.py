"""The substrate tie check of sadl.check: each part of N+Activ outside NWell within the kit's LU_b
of a substrate tie."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sadl import check, devices, primitives
from sadl.check import CheckError

ROOT = Path(__file__).resolve().parents[1]


def _run(*arguments):
    command = [sys.executable, "-m", "sadl.check", "ties", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def _gds(tech, path, nactiv, ties=(), nwell=(), name="top"):
    """A top cell with N+Activ boxes, ptap boxes (Activ under pSD) and NWell boxes, each
    (left, bottom, right, top) in um, drawn in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    activ, psd, well = (layout.layer(*tech.layer(layer)) for layer in ("Activ", "pSD", "NWell"))
    for box in nactiv:
        top.shapes(activ).insert(db.DBox(*box))
    for box in ties:
        top.shapes(activ).insert(db.DBox(*box))
        top.shapes(psd).insert(db.DBox(*box).enlarged(0.1, 0.1))
    for box in nwell:
        top.shapes(well).insert(db.DBox(*box))
    layout.write(str(path))
    return path


TIE = (-1.0, 0.0, 0.0, 1.0)


def test_limit_comes_from_the_kit_file(tech, tmp_path):
    found = check.read_ties(_gds(tech, tmp_path / "a.gds", [(1, 0, 2, 1)], [TIE]), tech)
    assert found.limit == tech.rule("LU_b") == 20.0


@pytest.mark.parametrize("right, passes", [(20.0, True), (20.01, False)])
def test_row_end_at_the_limit(tech, tmp_path, right, passes):
    found = check.read_ties(_gds(tech, tmp_path / "row.gds", [(1, 0, right, 1)], [TIE]), tech)
    assert (not found.far) is passes
    if not passes:
        (box,) = found.far
        assert (box.left, box.right) == pytest.approx((20.0, right), abs=0.002)


@pytest.mark.parametrize("offset, passes", [(14.07, True), (14.5, False)])
def test_diagonal_is_measured_as_a_distance(tech, tmp_path, offset, passes):
    # a box whose far corner is 14.07 um from the tie's corner on both axes is 19.90 um away,
    # 14.5 um is 20.51 um; a square reach would pass both
    corner = (offset - 0.5, 1 + offset - 0.5, offset, 1 + offset)
    found = check.read_ties(_gds(tech, tmp_path / "d.gds", [corner], [TIE]), tech)
    assert (not found.far) is passes


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_tie_judges_each_part(tech, tmp_path, order):
    # a row from 1 to 38 um, ties 1 um beyond either end: all within reach; without the right
    # one its last 18 um are out of reach
    ties = [TIE, (39.0, 0.0, 40.0, 1.0)]
    if order == "far first":
        ties.reverse()
    assert not check.read_ties(_gds(tech, tmp_path / "two.gds", [(1, 0, 38, 1)], ties), tech).far
    one = [tie for tie in ties if tie == TIE]
    (box,) = check.read_ties(_gds(tech, tmp_path / "one.gds", [(1, 0, 38, 1)], one), tech).far
    assert (box.left, box.right) == pytest.approx((20.0, 38.0), abs=0.002)


def test_activ_in_nwell_is_not_judged(tech, tmp_path):
    path = _gds(tech, tmp_path / "w.gds", [(1, 0, 2, 1), (40, 0, 45, 1)], [TIE], nwell=[(39, -1, 46, 2)])
    assert not check.read_ties(path, tech).far


def test_tie_in_nwell_is_not_a_substrate_tie(tech, tmp_path):
    path = _gds(tech, tmp_path / "w.gds", [(1, 0, 2, 1)], [TIE], nwell=[(-2, -1, 0.5, 2)])
    found = check.read_ties(path, tech)
    assert found.ties == 0 and len(found.far) == 1


def test_no_tie_fails(tech, tmp_path):
    result = _run(_gds(tech, tmp_path / "bare.gds", [(0, 0, 1, 1)]))
    assert result.returncode == 1
    assert "0 substrate ties" in result.stdout and "ties: top: FAIL: 1 part of N+Activ out of reach" in result.stdout


def test_no_activ_fails(tech, tmp_path):
    result = _run(_gds(tech, tmp_path / "empty.gds", []))
    assert result.returncode == 1
    assert "ties: top: FAIL: no Activ shape; nothing was checked" in result.stdout


def test_clean_gds_passes_and_prints(tech, tmp_path):
    result = _run(_gds(tech, tmp_path / "a.gds", [(1, 0, 3, 1)], [TIE]))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "ties: top: 2.0 um2 of N+Activ outside NWell, 1 substrate tie, LU_b 20.000 um",
        "ties: top: PASS"]


def test_one_bad_file_fails_the_run_and_every_file_is_printed(tech, tmp_path):
    good = _gds(tech, tmp_path / "good.gds", [(1, 0, 3, 1)], [TIE], name="good")
    bad = _gds(tech, tmp_path / "bad.gds", [(1, 0, 25, 1)], [TIE], name="bad")
    for files in ((bad, good), (good, bad)):
        result = _run(*files)
        assert result.returncode == 1
        assert "ties: good: PASS" in result.stdout
        assert ("ties: bad: N+Activ 5.000 x 1.000 um at (20.000, 0.000; 25.000, 1.000) lies over 20.000 um "
                "from every substrate tie") in result.stdout


def test_missing_gds_fails(tmp_path):
    result = _run(tmp_path / "none.gds")
    assert result.returncode == 1
    assert "FAIL: no GDS" in result.stdout


def test_garbled_gds_fails(tech, tmp_path, garbled_gds):
    for path in garbled_gds(_gds(tech, tmp_path / "real.gds", [(1, 0, 3, 1)], [TIE])):
        with pytest.raises(CheckError, match="not read|top cells"):
            check.read_ties(path, tech)
        assert _run(path).returncode == 1


def test_unknown_kit_fails(tech, tmp_path):
    result = _run(_gds(tech, tmp_path / "a.gds", [(1, 0, 3, 1)], [TIE]), "--kit", "nokit")
    assert result.returncode == 1
    assert "FAIL" in result.stdout


def test_mirror_row_with_its_left_tie_alone_fails(tech, tmp_path, sadl_generator):
    # sadl_mirror's row ends 20.07 um right of its left tie and its top edge is 2.32 um above
    # the tie, so its top right corner is 20.20 um away; the part past LU_b begins where
    # (x + 0.45)^2 + 2.32^2 = 20^2 on the top edge, x = 19.415 um, and ends at 19.62 um
    layout = devices.new_layout(tech)
    cell = layout.create_cell("sadl_mirror")
    placed = primitives.matched_mirror(cell, tech, ratio=(1, 4), w=sadl_generator.FINGER_W,
                                       l=sadl_generator.FINGER_L, pattern="centroid")
    sadl_generator._tie(cell, tech, placed, "VSS", "left")
    path = tmp_path / "sadl_mirror.gds"
    devices.write_gds(layout, cell, path)
    (box,) = check.read_ties(path, tech).far
    assert (box.left, box.right) == pytest.approx((19.415, 19.62), abs=0.002)
    assert _run(path).returncode == 1

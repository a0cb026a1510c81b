"""The contact check of sadl.check: every Cont shape against the kit's Cnt_a, CntB_a and CntB_a1."""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sadl import check, devices
from sadl.check import CheckError
from sadl.tech import KitError, Tech

ROOT = Path(__file__).resolve().parents[1]


def _run(*arguments):
    command = [sys.executable, "-m", "sadl.check", "contacts", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def _gds(tech, path, contacts, device=True, name="top", sub=None):
    """A top cell with contacts [(x, y, width, height)] in um, centred at (x, y), an Activ shape
    under them when device is set, and optionally contacts of a sub-cell placed at (5, 7)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cont = layout.layer(*tech.layer("Cont"))
    for x, y, width, height in contacts:
        top.shapes(cont).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    if device:
        top.shapes(layout.layer(*tech.layer("Activ"))).insert(db.DBox(-1, -1, 4, 4))
    if sub:
        child = layout.create_cell("child")
        for x, y, width, height in sub:
            child.shapes(cont).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 7))))
    layout.write(str(path))
    return path


def _one(tech, tmp_path, width, height):
    found = check.read_contacts(_gds(tech, tmp_path / "one.gds", [(0, 0, width, height)]), tech)
    assert len(found.contacts) == 1
    return found.contacts[0].problem


def test_rules_come_from_the_kit_file(tech):
    rules = check.ContactRules.of(tech, 0.001)
    assert (rules.square, rules.bar_width, rules.bar_length) == tuple(
        round(tech.rule(key) * 1000) for key in ("Cnt_a", "CntB_a", "CntB_a1"))


def test_square_of_cnt_a_passes(tech, tmp_path):
    assert _one(tech, tmp_path, 0.16, 0.16) is None


@pytest.mark.parametrize("width, height", [(0.15, 0.16), (0.16, 0.15)])
def test_contact_015_wide_fails(tech, tmp_path, width, height):
    assert "0.150 um wide, CntB_a is 0.160" in _one(tech, tmp_path, width, height)


@pytest.mark.parametrize("width, height", [(0.17, 0.16), (0.16, 0.17)])
def test_contact_017_wide_fails(tech, tmp_path, width, height):
    assert "0.170 um long, under CntB_a1 0.340" in _one(tech, tmp_path, width, height)


def test_square_017_fails(tech, tmp_path):
    assert _one(tech, tmp_path, 0.17, 0.17) == "a square of 0.170 um, Cnt_a is 0.160 um"


def test_square_015_fails(tech, tmp_path):
    assert _one(tech, tmp_path, 0.15, 0.15) == "a square of 0.150 um, Cnt_a is 0.160 um"


@pytest.mark.parametrize("width, height", [(0.16, 0.34), (0.34, 0.16), (4.86, 0.16)])
def test_bar_of_cntb_a1_or_longer_passes(tech, tmp_path, width, height):
    assert _one(tech, tmp_path, width, height) is None


@pytest.mark.parametrize("width, height", [(0.16, 0.33), (0.33, 0.16)])
def test_bar_under_cntb_a1_fails(tech, tmp_path, width, height):
    assert _one(tech, tmp_path, width, height) == "a bar 0.330 um long, under CntB_a1 0.340 um"


def test_bar_too_wide_fails(tech, tmp_path):
    assert _one(tech, tmp_path, 0.17, 0.5) == "a bar 0.170 um wide, CntB_a is 0.160 um"


def test_overlapping_contacts_are_judged_merged(tech, tmp_path):
    # two squares overlapping in an L are not a rectangle; two in line make a bar too short
    found = check.read_contacts(_gds(tech, tmp_path / "l.gds", [(0, 0, 0.16, 0.16), (0.1, 0.1, 0.16, 0.16),
                                                               (2, 0, 0.16, 0.16), (2.1, 0, 0.16, 0.16)]), tech)
    problems = sorted(c.problem for c in found.contacts)
    assert problems == ["a bar 0.260 um long, under CntB_a1 0.340 um", "not a rectangle"]


def test_every_offender_is_printed_with_its_cell_and_position(tech, tmp_path):
    # the narrow one first in the top, the wide one first in the sub-cell, and the other way round
    for order in ((0.15, 0.17), (0.17, 0.15)):
        path = _gds(tech, tmp_path / "two.gds", [(1, 2, order[0], order[0]), (3, 2, 0.16, 0.16)],
                    sub=[(0, 0, order[1], order[1]), (1, 0, 0.16, 0.16)])
        result = _run(path)
        assert result.returncode == 1, result.stdout
        lines = result.stdout.splitlines()
        assert lines[0].startswith("contacts: top: 4 checked, 2 squares, 0 bars")
        top_size, child_size = (f"{order[0]:.3f} x {order[0]:.3f}", f"{order[1]:.3f} x {order[1]:.3f}")
        assert any(f"{top_size} um at (1.000, 2.000) in top:" in line for line in lines), result.stdout
        assert any(f"{child_size} um at (5.000, 7.000) in child:" in line for line in lines), result.stdout
        assert lines[-1] == "contacts: top: FAIL: 2 of 4 contacts"


def test_clean_gds_passes_and_counts(tech, tmp_path):
    path = _gds(tech, tmp_path / "clean.gds", [(0, 0, 0.16, 0.16), (1, 0, 0.16, 0.34)])
    result = _run(path)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [
        "contacts: top: 2 checked, 1 squares, 1 bars (Cnt_a 0.160, CntB_a 0.160, CntB_a1 0.340 um)",
        "contacts: top: PASS"]


def test_one_bad_file_fails_the_run_and_every_file_is_printed(tech, tmp_path):
    good = _gds(tech, tmp_path / "good.gds", [(0, 0, 0.16, 0.16)], name="good")
    bad = _gds(tech, tmp_path / "bad.gds", [(0, 0, 0.14, 0.16)], name="bad")
    for files in ((bad, good), (good, bad)):
        result = _run(*files)
        assert result.returncode == 1
        assert "contacts: good: PASS" in result.stdout and "contacts: bad: FAIL" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = _run(tmp_path / "none.gds")
    assert result.returncode == 1
    assert "FAIL: no GDS" in result.stdout


def test_garbled_gds_fails(tech, tmp_path, garbled_gds):
    for path in garbled_gds(_gds(tech, tmp_path / "real.gds", [(0, 0, 0.16, 0.16)])):
        with pytest.raises(CheckError, match="not read|top cells"):
            check.read_contacts(path, tech)
        assert _run(path).returncode == 1


def test_cell_with_devices_but_no_contact_fails(tech, tmp_path):
    layout = devices.new_layout(tech)
    cell = layout.create_cell("bare")
    devices.place(cell, tech, "nmos", 0.0, 0.0, w=1.0, l=0.5)
    cell.flatten(True)
    cell.shapes(layout.layer(*tech.layer("Cont"))).clear()
    path = tmp_path / "bare.gds"
    devices.write_gds(layout, cell, path)
    result = _run(path)
    assert result.returncode == 1
    assert "contacts: bare: FAIL: no Cont shape (" in result.stdout
    assert "shapes on Activ and GatPoly" in result.stdout


def test_cell_with_nothing_fails(tech, tmp_path):
    result = _run(_gds(tech, tmp_path / "empty.gds", [], device=False))
    assert result.returncode == 1
    assert "FAIL: no Cont shape (no shape on Activ or GatPoly either)" in result.stdout


def test_two_top_cells_fail(tech, tmp_path):
    layout = db.Layout()
    for name in ("a", "b"):
        layout.create_cell(name).shapes(layout.layer(*tech.layer("Cont"))).insert(db.DBox(0, 0, 0.16, 0.16))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="2 top cells"):
        check.read_contacts(path, tech)


def test_rules_follow_the_kit_file(tech, tmp_path):
    # a kit file whose Cnt_a is 0.17 um fails a 0.16 um square: the rule is read, not typed in
    params = dict(tech.params, Cnt_a=0.17)
    rules_file = tmp_path / "sg13g2_tech.json"
    rules_file.write_text(json.dumps({"techParams": params}))
    other = Tech()
    other.rules_file = rules_file
    assert _one(other, tmp_path, 0.16, 0.16) == "a square of 0.160 um, Cnt_a is 0.170 um"

    del params["CntB_a1"]
    rules_file.write_text(json.dumps({"techParams": params}))
    lacking = Tech()
    lacking.rules_file = rules_file
    with pytest.raises(KitError, match="CntB_a1"):
        check.read_contacts(_gds(tech, tmp_path / "k.gds", [(0, 0, 0.16, 0.16)]), lacking)


def test_unknown_kit_fails(tech, tmp_path):
    result = _run(_gds(tech, tmp_path / "k.gds", [(0, 0, 0.16, 0.16)]), "--kit", "nokit")
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stdout


def test_no_file_named_is_an_error():
    assert _run().returncode == 2


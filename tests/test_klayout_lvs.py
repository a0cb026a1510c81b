import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sadl.klayout_lvs import LvsError, decide, log_verdict, read_report, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GDS = ROOT / "build" / "gds"
LVS_NETLISTS = ROOT / "build" / "netlist-lvs"
UNIT_GDS = GDS / "dac8_unit.gds"
UNIT_NETLIST = LVS_NETLISTS / "dac8_unit.spice"

PREFIX = "Memory Usage (413596K) : "
MATCH_LINE = PREFIX + "INFO : Congratulations! Netlists match."
MISMATCH_LINE = PREFIX + "ERROR : Netlists don't match"


def _check(cell, layout, netlist, run_dir, *options, environment=None):
    command = [sys.executable, "-m", "sadl.klayout_lvs", cell, "--layout", str(layout),
               "--netlist", str(netlist), "--run-dir", str(run_dir), *options]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def _one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    return lines[0]


@pytest.fixture(scope="module")
def unit_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("unit")
    report = run("dac8_unit", UNIT_GDS, UNIT_NETLIST, run_dir)
    return run_dir, report


# Whole runs of the kit's deck

def test_unit_matches(unit_run):
    run_dir, report = unit_run
    assert report.verdict == "match"
    assert report.devices == 3
    assert report.problems == []
    assert {path.name for path in run_dir.glob("dac8_unit*")} == {
        "dac8_unit.lvsdb", "dac8_unit.log", "dac8_unit_extracted.cir"}


def test_switch_matches_through_main(tmp_path):
    result = _check("dac8_switch", GDS / "dac8_switch.gds", LVS_NETLISTS / "dac8_switch.spice",
                    tmp_path)
    assert result.returncode == 0, result.stderr
    assert _one_line(result.stdout) == "klayout_lvs: dac8_switch: PASS: netlists match, 3 devices"


def test_wider_source_fails(tmp_path):
    text = UNIT_NETLIST.read_text()
    source = [line for line in text.splitlines() if line.startswith("MM1 ")]
    assert len(source) == 1
    width = re.search(r" w=([0-9.]+)u ", source[0])
    wider = source[0].replace(width.group(0), f" w={float(width.group(1)) + 0.1:.2f}u ")
    netlist = tmp_path / "dac8_unit.spice"
    netlist.write_text(text.replace(source[0], wider))
    result = _check("dac8_unit", UNIT_GDS, netlist, tmp_path / "run")
    assert result.returncode == 1
    assert _one_line(result.stderr).startswith(
        "klayout_lvs: dac8_unit: FAIL: netlists do not match")
    assert result.stdout == ""


def test_simulation_netlist_fails(tmp_path):
    # xschem's normal mode writes XM1 ... lines, which the deck reads as subcircuit calls
    simulation = ROOT / "build" / "netlist" / "dac8_unit.spice"
    result = _check("dac8_unit", UNIT_GDS, simulation, tmp_path)
    assert result.returncode == 1
    assert "do not match (no dac8_unit in the schematic netlist)" in _one_line(result.stderr)


def test_unlabelled_port_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(UNIT_GDS))
    top = layout.top_cell()
    removed = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "VCAS":
                shape.delete()
                removed += 1
    assert removed == 1
    gds = tmp_path / "dac8_unit.gds"
    layout.write(str(gds))

    with pytest.raises(LvsError, match="Port mismatch"):
        run("dac8_unit", gds, UNIT_NETLIST, tmp_path / "run")

    # the circuit pair itself still reads as a match, only its error entry tells
    report = read_report(tmp_path / "run" / "dac8_unit.lvsdb", "dac8_unit")
    assert report.verdict == "mismatch"
    assert len(report.problems) == 1
    assert report.problems[0].startswith("Port mismatch") and report.problems[0].endswith("'VCAS'")


def test_layout_that_is_no_gds_fails(tmp_path):
    layout = tmp_path / "dac8_unit.gds"
    layout.write_text("a text file in place of the GDS of dac8_unit\n")
    result = _check("dac8_unit", layout, UNIT_NETLIST, tmp_path / "run")
    assert result.returncode == 1
    assert "FAIL: run_lvs.py exited 1" in _one_line(result.stderr)


# Inputs refused before the deck runs

@pytest.mark.parametrize("missing", ["layout", "netlist"])
def test_missing_input_fails(tmp_path, missing):
    absent = tmp_path / ("none.gds" if missing == "layout" else "none.spice")
    layout, netlist = (absent, UNIT_NETLIST) if missing == "layout" else (UNIT_GDS, absent)
    result = _check("dac8_unit", layout, netlist, tmp_path / "run")
    assert result.returncode == 1
    assert _one_line(result.stderr) == f"klayout_lvs: dac8_unit: FAIL: no {missing} {absent}"
    assert not (tmp_path / "run").exists()


def test_unset_python_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
    result = _check("dac8_unit", UNIT_GDS, UNIT_NETLIST, tmp_path, environment=environment)
    assert result.returncode == 1
    assert "PYTHON_EXE is not set" in _one_line(result.stderr)


def test_wrong_kit_fails(tmp_path):
    result = _check("dac8_unit", UNIT_GDS, UNIT_NETLIST, tmp_path, "--kit", "nokit")
    assert result.returncode == 1
    assert "FAIL: unknown kit 'nokit'" in _one_line(result.stderr)
    assert list(tmp_path.iterdir()) == []


def test_deck_cut_off_fails(tmp_path):
    with pytest.raises(LvsError, match="did not finish within 0.2 s"):
        run("dac8_unit", UNIT_GDS, UNIT_NETLIST, tmp_path, timeout=0.2)
    assert not (tmp_path / "dac8_unit.lvsdb").exists()


# Reading the deck's log and report

@pytest.mark.parametrize("text, verdict", [
    (f"start\n{MATCH_LINE}\nLVS Total Run time 1.3 seconds\n", "match"),
    (f"start\n{MISMATCH_LINE}\n", "mismatch"),
    ("start\nStarting SG13G2 LVS Comparison in strict port mode.\n", None),
    ("", None),
    ("INFO : Congratulations! Netlists match. Or not.\n", None),
])
def test_log_verdict(text, verdict):
    assert log_verdict(text) == verdict


def test_log_with_both_lines_fails():
    with pytest.raises(LvsError, match="both"):
        log_verdict(f"{MATCH_LINE}\n{MISMATCH_LINE}\n")


def test_cut_report_fails():
    with pytest.raises(LvsError, match="not read"):
        read_report(CASES / "dac8_unit_cut.lvsdb", "dac8_unit")


def test_report_without_cross_reference_fails(unit_run, tmp_path):
    text = (unit_run[0] / "dac8_unit.lvsdb").read_text()
    assert text.count("\nZ(") == 1
    path = tmp_path / "dac8_unit.lvsdb"
    path.write_text(text[:text.index("\nZ(") + 1])
    with pytest.raises(LvsError, match="no cross-reference section"):
        read_report(path, "dac8_unit")


def test_report_of_another_cell_fails(unit_run):
    with pytest.raises(LvsError, match="compares no circuit named dac8_switch"):
        read_report(unit_run[0] / "dac8_unit.lvsdb", "dac8_switch")


def test_text_in_place_of_report_fails(tmp_path):
    path = tmp_path / "dac8_unit.lvsdb"
    path.write_text(MATCH_LINE + "\n")
    with pytest.raises(LvsError, match="not a KLayout LVS report"):
        read_report(path, "dac8_unit")


def test_missing_report_or_log_fails(unit_run, tmp_path):
    log = tmp_path / "dac8_unit.log"
    log.write_text(MATCH_LINE + "\n")
    with pytest.raises(LvsError, match="no report"):
        decide(log, tmp_path / "dac8_unit.lvsdb", "dac8_unit")
    with pytest.raises(LvsError, match="no log"):
        decide(tmp_path / "none.log", unit_run[0] / "dac8_unit.lvsdb", "dac8_unit")


def test_log_and_report_must_agree(unit_run, tmp_path):
    log = tmp_path / "dac8_unit.log"
    log.write_text(MISMATCH_LINE + "\n")
    with pytest.raises(LvsError, match="the log says so"):
        decide(log, unit_run[0] / "dac8_unit.lvsdb", "dac8_unit")

    # a log without its line leaves the verdict to the report
    log.write_text("Starting SG13G2 LVS Comparison in strict port mode.\n")
    assert decide(log, unit_run[0] / "dac8_unit.lvsdb", "dac8_unit").verdict == "match"

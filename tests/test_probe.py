import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sadl.spice import SpiceError, read_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "designs" / "dac8" / "probe" / "unit_hand.sp"
FIGURES = ["vds_switch", "rds_switch", "gm_over_i_source", "gm_over_i_cascode", "unit_current",
           "rout_unit", "v_mid", "d_compliance", "rout_ac"]


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    base = tmp_path_factory.mktemp("probe")
    (base / "netlist").mkdir()
    for cell in ("dac8_unit", "dac8_switch"):
        shutil.copy(ROOT / "build" / "netlist" / f"{cell}.spice", base / "netlist")
    run = base / "run"
    run.mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    (run / "corner.inc").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    return read_figures(result.stdout + result.stderr, FIGURES)


def test_unit_current_near_one_lsb(tt):
    assert tt["unit_current"] == pytest.approx(10e-6, rel=0.1)


def test_source_overdrive_as_chosen(tt):
    # hand calculation: gm/I = 2 / 0.30 V
    assert tt["gm_over_i_source"] == pytest.approx(2 / 0.30, rel=0.1)


def test_output_resistance_two_ways(tt):
    assert tt["rout_unit"] > 1e6
    assert tt["rout_unit"] == pytest.approx(tt["rout_ac"], rel=0.05)


def test_switch_drop_two_ways(tt):
    assert tt["vds_switch"] == pytest.approx(10e-6 * tt["rds_switch"], rel=0.1)


def test_compliance_above_the_cascode_saturation(tt):
    # hand estimate: node mid plus the cascode's 2I/gm
    estimate = tt["v_mid"] + 2 / tt["gm_over_i_cascode"]
    assert abs(tt["d_compliance"] - estimate) < 0.15
    assert tt["v_mid"] < tt["d_compliance"] < 0.8


def test_figures_read():
    text = "Note: ok\nunit_current        =  9.6e-06\nrout_ac = 6.2e+06\nother = 1\n"
    assert read_figures(text, ["unit_current", "rout_ac"]) == {"unit_current": 9.6e-06, "rout_ac": 6.2e6}


@pytest.mark.parametrize("text, message", [
    ("unit_current = 9.6e-06\n", "missing"),
    ("unit_current = 9.6e-06\nrout_ac = nan(x)\n", "not a number"),
    ("unit_current = 9.6e-06\nrout_ac = nan\n", "not a number"),
    ("unit_current = 9.6e-06\nrout_ac = 1\nError: measure  d_99  when(WHEN) : out of interval\n", "reported"),
    ("", "missing"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        read_figures(text, ["unit_current", "rout_ac"])

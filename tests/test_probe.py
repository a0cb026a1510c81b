import re
import subprocess
from pathlib import Path

import pytest

from sadl.spice import SpiceError, read_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "designs" / "dac8" / "probe" / "unit_hand.sp"
FIGURES = ["vds_switch", "rds_switch", "gm_over_i_source", "gm_over_i_cascode", "unit_current",
           "rout_unit", "v_mid", "d_compliance", "rout_ac"]


@pytest.fixture(scope="module")
def tt():
    result = subprocess.run(["make", "--no-print-directory", "probe", "PROCESS=tt", "TEMP=27"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    return read_figures((ROOT / "build" / "probe-tt-27" / "unit_hand.out").read_text(), FIGURES)


def test_probe_devices_sized_as_the_unit(generator):
    lines = {line.split()[0]: line for line in DECK.read_text().splitlines() if line.startswith("X")}
    for name, device in (("XS", "M1"), ("XC", "M2")):
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u", lines[name]))
        assert {key: float(value) for key, value in sizes.items()} == generator.SIZES["dac8_unit"][device]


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

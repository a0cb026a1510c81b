from pathlib import Path

import pytest

from sadl.spice import SpiceError, load_corners, read_figures

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "dac8.limits.toml"


def test_figures_read():
    text = "Note: ok\nunit_current        =  9.6e-06\nrout_ac = 6.2e+06\nother = 1\n"
    assert read_figures(text, ["unit_current", "rout_ac"]) == {"unit_current": 9.6e-06, "rout_ac": 6.2e6}


def test_figure_named_error_read():
    text = "ratio = 4.01\nerror_pct = 2.5e-01\n"
    assert read_figures(text, ["ratio", "error_pct"]) == {"ratio": 4.01, "error_pct": 0.25}


@pytest.mark.parametrize("text, message", [
    ("unit_current = 9.6e-06\n", "missing"),
    ("unit_current = 9.6e-06\nrout_ac = nan(x)\n", "not a number"),
    ("unit_current = 9.6e-06\nrout_ac = nan\n", "not a number"),
    ("unit_current = 9.6e-06\nrout_ac = 1\nError: measure  d_99  when(WHEN) : out of interval\n", "reported"),
    ("", "missing"),
    ("unit_current = 9.6e-06\nrout_ac = 1\nerror_count = failed\n", "reported"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        read_figures(text, ["unit_current", "rout_ac"])


def test_corners_from_the_limits_file():
    corners = load_corners(LIMITS)
    assert set(corners) == {"tt", "ss_hot", "ff_cold"}
    assert (corners["ss_hot"].process, corners["ss_hot"].temp, corners["ss_hot"].res) == ("ss", 125, "wcs")
    assert ".lib cornerMOSlv.lib mos_ff_mismatch" in corners["ff_cold"].model_lines(mismatch=True)


def test_corners_missing_or_garbled(tmp_path):
    with pytest.raises(SpiceError, match="no limits file"):
        load_corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(SpiceError, match="not read"):
        load_corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="no \\[\\[corner\\]\\]"):
        load_corners(empty)

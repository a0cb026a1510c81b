from pathlib import Path

import pytest

from sadl.spice import (SpiceError, bench_setup, load_corners, one_cell_include, print_and_compare, print_figures,
                        read_figures)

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
    assert ".lib cornerRES.lib res_bcs_mismatch" in corners["ff_cold"].model_lines(mismatch=True)
    assert ".lib cornerRES.lib res_bcs\n" in corners["ff_cold"].model_lines()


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


LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "dac8.limits.toml"


def test_bench_setup_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    setup = bench_setup(LIMITS, ["cell.spice"], "ss_hot", tmp_path)
    assert setup.corner.name == "ss_hot"
    assert ".lib cornerMOSlv.lib mos_ss" in setup.header and ".param vdd=1.08" in setup.header
    assert setup.netlists == [Path("cell.spice")] and setup.folder == tmp_path


def test_bench_setup_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.inc"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "extracted.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    (tmp_path / "extracted.spice").write_text(".subckt cell A\nRw0 A A__1 10\n.ends\n")
    setup = bench_setup(LIMITS, ["cell.spice"])
    assert setup.corner.name == "ff_cold"
    assert setup.header == f".include {tmp_path / 'header.inc'}"
    assert setup.netlists == [tmp_path / "run" / "extracted_-40C.spice"]
    assert setup.folder == tmp_path / "run"


@pytest.mark.parametrize("corner, folder, message", [
    (None, "run", "needed outside signoff"),
    ("tt", None, "needed outside signoff"),
    ("nocorner", "run", "no corner nocorner"),
])
def test_bench_setup_refusals(monkeypatch, corner, folder, message):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SpiceError, match=message):
        bench_setup(LIMITS, [], corner, folder)


def test_bench_setup_under_signoff_without_header(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError, match="SIGNOFF_HEADER"):
        bench_setup(LIMITS, [])


def test_print_figures(capsys):
    assert print_figures({"b": 2.0, "a": 1.23456789}, ["a", "b"]) == 0
    assert capsys.readouterr().out == "a = 1.23457\nb = 2\n"


def test_print_and_compare_prints_first_and_fails_on_disagreement(capsys):
    def disagree():
        raise SpiceError("hand figure 2 against 1")

    assert print_and_compare("x.py", {"a": 1.0}, ["a"], disagree) == 1
    out = capsys.readouterr()
    assert out.out == "a = 1\n" and out.err == "x.py: hand figure 2 against 1\n"
    assert print_and_compare("x.py", {"a": 1.0}, ["a"], lambda: None) == 0
    assert capsys.readouterr().out == "a = 1\n"


def test_print_and_compare_does_not_swallow_other_errors():
    with pytest.raises(KeyError):
        print_and_compare("x.py", {"a": 1.0}, ["a"], lambda: {}["b"])


def test_one_cell_include(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B\n.ends\n")
    include = one_cell_include("cell", "demo", "A B")
    assert include("cell", "* header", netlist) == f"* header\n.include {netlist}\n"
    with pytest.raises(SpiceError, match="other is not the demo cell cell"):
        include("other", "* header", netlist)
    with pytest.raises(SpiceError, match="defines no .subckt cell B A"):
        one_cell_include("cell", "demo", "B A")("cell", "", netlist)
    with pytest.raises(SpiceError, match="no netlist"):
        include("cell", "", tmp_path / "none.spice")

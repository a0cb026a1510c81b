import shutil
from pathlib import Path

import pytest

from sadl.spice import SpiceError, bench_setup, load_corners, read_figures, run
from sadl.tech import kit_root
from sadl.wiring import Metal, at_temperature, number, read_metal, write_at_temperature

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
MODELS = kit_root() / "libs.tech" / "ngspice" / "models"
EXTRACTED = "* cell, extracted\n.subckt cell A B\nX0 A G B B sg13_lv_nmos w=1u l=0.13u\nRw0 A A__1 1\nCw0 A__1 B 2f\n.ends cell\n"


def _ohms(text, name="Rw0"):
    line = next(line for line in text.splitlines() if line.startswith(name))
    return float(line.split()[3])


@pytest.fixture(scope="module")
def metal():
    return read_metal("typ")


def test_kit_coefficients_read(metal):
    # the value that the plan quotes from resistors_mod.lib
    assert metal.tc1 == pytest.approx(3.53e-3)
    assert metal.tc2 == 0
    assert metal.scale == 1.0
    assert read_metal("wcs").scale == 1.0 and read_metal("bcs").scale == 1.0


def test_one_ohm_at_125_c(metal):
    text, count = at_temperature("Rw0 a b 1\n", 125, metal)
    assert count == 1
    assert _ohms(text) == pytest.approx(1 + metal.tc1 * 98, rel=1e-9)


@pytest.mark.parametrize("temp, factor", [(27, 1.0), (-40, 1 - 67 * 3.53e-3), (125, 1 + 98 * 3.53e-3)])
def test_factor_by_hand(temp, factor):
    assert Metal(3.53e-3, 0, 1.0).factor(temp) == pytest.approx(factor)
    assert Metal(3.53e-3, 1e-6, 2.0).factor(temp) == pytest.approx(2 * (factor + 1e-6 * (temp - 27) ** 2))


def test_only_resistors_change(metal):
    text, count = at_temperature(EXTRACTED, -40, metal)
    assert count == 1
    assert _ohms(text) == pytest.approx(1 - 67 * metal.tc1)
    assert "Cw0 A__1 B 2f" in text and "X0 A G B B sg13_lv_nmos w=1u l=0.13u" in text
    assert text.splitlines()[0].startswith("* wiring at -40 C")


def test_suffixes_and_continuations(metal):
    text, count = at_temperature("Rw1 a b 1.5k\nRw2 a\n+ c 2meg\nRw3 b c 3mohm\n", 27, metal)
    assert count == 3
    assert _ohms(text, "Rw1") == pytest.approx(1500)
    assert _ohms(text, "Rw2") == pytest.approx(2e6)
    assert _ohms(text, "Rw3") == pytest.approx(3e-3)


@pytest.mark.parametrize("line", ["Rw1 a b lots", "Rw1 a b", "Rw1 a b 10 tc1=1e-3", "Rw1 a b 0", "Rw1 a b -3",
                                  "Rw1 a b 1e"])
def test_garbled_resistor_fails(metal, line):
    with pytest.raises(SpiceError, match="resistor"):
        at_temperature(f"* cell\n{line}\n", 125, metal)


@pytest.mark.parametrize("text, unit, value", [("1.5k", "ohm", 1500), ("2MEG", "ohm", 2e6), ("10m", "ohm", 0.01),
                                               ("3kohm", "ohm", 3000), ("4e-15", "f", 4e-15), ("2fF", "f", 2e-15),
                                               ("2F", "f", 2e-15), (".5p", "f", 5e-13), ("2.04p", "f", 2.04e-12)])
def test_spice_values(text, unit, value):
    assert number(text, unit, "part value") == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.5x", "k", "1.2.3", "nan", "inf", "10kfoo", "1e", ""])
def test_garbled_values_fail(text):
    with pytest.raises(SpiceError, match="part value not read"):
        number(text, "ohm", "part value")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no model file"):
        read_metal("typ", tmp_path)
    shutil.copy(MODELS / "resistors_mod.lib", tmp_path)
    with pytest.raises(SpiceError, match="no model file .*cornerRES.lib"):
        read_metal("typ", tmp_path)


def _kit_copy(tmp_path, old, new, name="resistors_mod.lib"):
    for file in ("resistors_mod.lib", "cornerRES.lib"):
        shutil.copy(MODELS / file, tmp_path)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("old, new, message", [
    (".subckt Rparasitic", ".subckt Rother", "no .subckt Rparasitic"),
    ("TC1=0.00353", "TCX=0.00353", "has no TC1"),
    ("TC1=0.00353", "TC1=lots", "TC1 not read"),
])
def test_garbled_model_fails(tmp_path, old, new, message):
    with pytest.raises(SpiceError, match=message):
        read_metal("typ", _kit_copy(tmp_path, old, new))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(SpiceError, match="no corner res_nocorner"):
        read_metal("nocorner")
    folder = _kit_copy(tmp_path, ".param res_rpara = 1.0", ".param res_other = 1.0", "cornerRES.lib")
    with pytest.raises(SpiceError, match="no res_rpara"):
        read_metal("typ", folder)


@pytest.mark.parametrize("temp", [-40, 125])
def test_against_the_kits_model_in_ngspice(tmp_path, metal, temp):
    # the kit's Rparasitic of 1 ohm beside our rewritten 1 ohm wire, 1 V across each
    wire, _ = at_temperature("Rw0 b 0 1\n", temp, metal)
    deck = f"""* Rparasitic against the rewritten wire at {temp} C
.lib cornerRES.lib res_typ
.temp {temp}
Va a 0 1
Xkit a 0 Rparasitic R=1
Vb b 0 1
{wire}
.control
set num_threads=1
op
let kit_ohm = 1 / abs(i(Va))
let wire_ohm = 1 / abs(i(Vb))
print kit_ohm wire_ohm
.endc
.end
"""
    figures = read_figures(run(deck, tmp_path, "metal"), ["kit_ohm", "wire_ohm"])
    assert figures["kit_ohm"] == pytest.approx(1 + metal.tc1 * (temp - 27), rel=1e-6)
    assert figures["wire_ohm"] == pytest.approx(figures["kit_ohm"], rel=1e-6)


def test_write_at_temperature(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(EXTRACTED)
    path = write_at_temperature(netlist, 125, tmp_path / "run", "wcs")
    assert path == tmp_path / "run" / "cell_125C.spice"
    assert _ohms(path.read_text()) == pytest.approx(1.34594)
    assert netlist.read_text() == EXTRACTED
    with pytest.raises(SpiceError, match="no netlist"):
        write_at_temperature(tmp_path / "none.spice", 125, tmp_path)


def _signoff_env(monkeypatch, tmp_path, corner, temp=None):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.inc"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bench_setup_brings_wiring_to_the_corner(tmp_path, monkeypatch, metal, corner):
    _signoff_env(monkeypatch, tmp_path, corner)
    setup = bench_setup(LIMITS, [])
    temp = load_corners(LIMITS)[corner].temp
    assert setup.netlists == [tmp_path / "run" / f"extracted_{temp:g}C.spice"]
    assert _ohms(setup.netlists[0].read_text()) == pytest.approx(metal.factor(temp))


def test_bench_setup_follows_signoff_temp(tmp_path, monkeypatch, metal):
    _signoff_env(monkeypatch, tmp_path, "tt", "85")
    assert _ohms(bench_setup(LIMITS, []).netlists[0].read_text()) == pytest.approx(metal.factor(85))
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SpiceError, match="SIGNOFF_TEMP is not a number"):
        bench_setup(LIMITS, [])


def test_bench_setup_with_a_garbled_netlist_fails(tmp_path, monkeypatch):
    _signoff_env(monkeypatch, tmp_path, "tt")
    (tmp_path / "extracted.spice").write_text("Rw0 A B lots\n")
    with pytest.raises(SpiceError, match="resistor value not read"):
        bench_setup(LIMITS, [])

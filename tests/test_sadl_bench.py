import importlib.util
from pathlib import Path

import pytest

from sadl.spice import load_corners, read_figures, run

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sadl_pelgrom", ROOT / "designs" / "sadl" / "pelgrom.py")
pelgrom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pelgrom)
pair = pelgrom.pair

CORNERS = load_corners(pelgrom.CONFIG)
PAIR = "sadl_pair_cc"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_mirror_bench_on_the_schematic(corner, tmp_path):
    deck = pelgrom.bench_deck("sadl_mirror", CORNERS[corner], tmp_path)
    figures = read_figures(run(deck, tmp_path, "mirror"), ["ratio", "error_pct"])
    assert figures["ratio"] == pytest.approx(4, rel=1e-3)
    assert figures["error_pct"] == pytest.approx((figures["ratio"] / 4 - 1) * 100, abs=1e-4)


@pytest.mark.parametrize("cell", pair.CELLS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_pair_bench_on_the_schematic(cell, corner, tmp_path):
    assert pair.main([cell, "--corner", corner, "--folder", str(tmp_path)]) == 0
    figures = read_figures((tmp_path / "pair.out").read_text(), pair.FIGURES)
    assert abs(figures["imbalance_pct"]) < 0.01
    # S leaves a tail 0.3 V and each half over 0.6 V
    assert 0.3 < figures["source_v"] < CORNERS[corner].vdd - 0.6


def test_pair_bench_as_signoff_runs_it(tmp_path, capsys, signoff_environment):
    signoff_environment(ROOT / "build" / "netlist" / f"{PAIR}.spice")
    assert pair.main([PAIR]) == 0
    assert "imbalance_pct = " in capsys.readouterr().out
    assert (tmp_path / "run" / "pair.out").is_file()


def test_pair_bench_without_header_fails(monkeypatch, tmp_path, capsys, signoff_environment):
    signoff_environment(ROOT / "build" / "netlist" / f"{PAIR}.spice")
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert pair.main([PAIR]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_pair_bench_on_another_cell_fails(tmp_path, capsys, signoff_environment):
    signoff_environment(ROOT / "build" / "netlist" / "sadl_pair_id.spice")
    assert pair.main([PAIR]) == 1
    assert f"defines no .subckt {PAIR}" in capsys.readouterr().err


def test_pair_bench_on_a_failing_simulation(tmp_path, capsys, signoff_environment):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {PAIR} GA GB DA DB S VSS\nXMA DA GA S VSS nokit_nmos w=8u l=1u\n.ends\n")
    signoff_environment(netlist)
    assert pair.main([PAIR]) == 1
    assert "pair.py: " in capsys.readouterr().err


def test_pair_bench_missing_netlist(tmp_path, capsys, signoff_environment):
    signoff_environment(tmp_path / "none.spice")
    assert pair.main([PAIR]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["sadl_mirror", "--corner", "tt"], "not a pair cell"),
    ([PAIR, "--corner", "nokit"], "no corner nokit"),
])
def test_pair_bench_refuses_wrong_arguments(tmp_path, capsys, arguments, message):
    assert pair.main(arguments + ["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


mirror = pelgrom.mirror


@pytest.mark.parametrize("corner", list(CORNERS))
def test_mirror_command_bench_on_the_schematic(corner, tmp_path):
    assert mirror.main(["--corner", corner, "--folder", str(tmp_path)]) == 0
    figures = read_figures((tmp_path / "mirror.out").read_text(), mirror.FIGURES)
    assert figures["ratio"] == pytest.approx(4, rel=1e-3)


def test_mirror_bench_as_signoff_runs_it(tmp_path, capsys, signoff_environment):
    signoff_environment(ROOT / "build" / "netlist" / "sadl_mirror.spice")
    assert mirror.main([]) == 0
    assert "ratio = " in capsys.readouterr().out
    assert (tmp_path / "run" / "sadl_mirror_27C.spice").is_file()


def test_mirror_bench_refusals(tmp_path):
    from sadl.spice import SpiceError
    with pytest.raises(SpiceError, match="not the mirror cell"):
        mirror.bench_include("sadl_pair_id", "", tmp_path / "none.spice")
    with pytest.raises(SpiceError, match="no netlist"):
        mirror.bench_include("sadl_mirror", "", tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt sadl_mirror OUT REF VSS\n.ends\n")
    with pytest.raises(SpiceError, match="defines no .subckt"):
        mirror.bench_include("sadl_mirror", "", garbled)

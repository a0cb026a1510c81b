import importlib.util
import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from sadl.sizing.mismatch import read_mismatch
from sadl.spice import SpiceError, load_corners, read_figures, run

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sadl_pelgrom", ROOT / "designs" / "sadl" / "pelgrom.py")
pelgrom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pelgrom)

CORNER = load_corners(pelgrom.CONFIG)[pelgrom.CORNER]
ROWS = tomllib.loads(pelgrom.CONFIG.read_text())["spec"]
SAMPLES = 100


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return pelgrom.hand_figures(tmp_path_factory.mktemp("pelgrom"))


def test_matching_corner_is_ff_cold():
    assert CORNER.name == "ff_cold" and CORNER.process == "ff" and CORNER.temp == -40


def test_hand_formula_against_the_coefficients_written_out():
    # a mirror of 2 and 8 fingers of 2 um x 1 um at gm/I = 20 /V, from A_VT = 3.9 mV um,
    # A_beta = 0.5 percent um, sigma dW = 4 nm and sigma dL = 2 nm
    finger = math.sqrt(0.005 ** 2 / 2 + (0.004 / 2) ** 2 + 0.002 ** 2 + (20 * 0.0039 / math.sqrt(2)) ** 2)
    expected = 100 * finger * math.sqrt(1 / 2 + 1 / 8)
    sizes = {"MREF": (2.0, 1.0, 2), "MOUT": (2.0, 1.0, 8)}
    figure = pelgrom.sigma_pct(read_mismatch("sg13_lv_nmos"), sizes, dict.fromkeys(sizes, 20.0))
    assert figure == pytest.approx(expected, rel=0.01)


def test_fingers_drawn_apart_average_their_draws():
    mismatch = read_mismatch("sg13_lv_nmos")
    apart = pelgrom.member_variance(mismatch, 2.0, 1.0, 4, 20.0)
    sigma_vt, sigma_beta = mismatch.sigma(8.0, 1.0)
    whole = sigma_beta ** 2 + (20.0 * sigma_vt) ** 2
    # the V_TH term is the same either way, and dW and dL average only over separate fingers
    assert apart < whole
    assert apart == pytest.approx(whole, rel=0.05)


def test_gm_over_i_against_a_current_step(tmp_path):
    # REF is diode connected, so a 1 percent step of its current moves V(REF) by ln(1.01) / (gm/I)
    gains = pelgrom.gm_over_i("sadl_mirror", tmp_path / "op")
    control = "\n".join(["op", "let low_v = v(ref)", "print low_v", "alter Iref dc = 10.1u", "op",
                         "let high_v = v(ref)", "print high_v"])
    folder = tmp_path / "step"
    deck = pelgrom.bench_deck("sadl_mirror", CORNER, folder, control)
    figures = read_figures(run(deck, folder, "step"), ["low_v", "high_v"])
    stepped = math.log(1.01) / (figures["high_v"] - figures["low_v"])
    assert gains["MREF"] == pytest.approx(stepped, rel=0.1)
    assert gains["MOUT"] == pytest.approx(gains["MREF"], rel=0.02)


def test_mirror_monte_carlo_against_pelgrom(hand, tmp_path):
    _, own = pelgrom.split((pelgrom.BENCHES / "mirror.sp").read_text())
    control = f"setseed 5\nrepeat {SAMPLES}\nreset\n{own}\nend"
    deck = pelgrom.bench_deck("sadl_mirror", CORNER, tmp_path, control, mismatch=True)
    text = run(deck, tmp_path, "monte_carlo")
    read_figures(text, ["ratio", "error_pct"])
    ratios = [float(value) for value in re.findall(r"(?m)^ratio\s*=\s*(\S+)", text)]
    assert len(ratios) == SAMPLES
    assert len(set(ratios)) == SAMPLES
    sigma_pct = statistics.stdev(ratios) / 4 * 100
    predicted = hand["sadl_mirror"][3]
    assert 0.7 * predicted < sigma_pct < 1.4 * predicted
    assert abs(statistics.fmean(ratios) - 4) < 3 * statistics.stdev(ratios) / math.sqrt(SAMPLES)


@pytest.mark.parametrize("cell", list(pelgrom.CELLS))
def test_sigma_row_held_to_the_hand_figure(hand, cell):
    bench, figure = pelgrom.CELLS[cell][:2]
    rows = [row for row in ROWS if row.get("cell") == cell and row.get("statistic") == "sigma"]
    assert len(rows) == 1
    row = rows[0]
    assert row["figure"] == f"{bench}.{figure}"
    assert row["samples"] == 30
    assert row["corners"] == [pelgrom.CORNER]
    assert "min" not in row
    assert row["max"] == pelgrom.limit(hand[cell][3])


@pytest.mark.parametrize("cell", list(pelgrom.CELLS))
def test_corner_row_at_every_corner(cell):
    bench, figure = pelgrom.CELLS[cell][:2]
    rows = [row for row in ROWS if row.get("cell") == cell and "samples" not in row]
    assert len(rows) == 1
    row = rows[0]
    assert row["figure"].startswith(f"{bench}.") and "corners" not in row
    centre = 4 if cell == "sadl_mirror" else 0
    assert row["min"] < centre < row["max"]


def test_limit_rounds_to_three_digits():
    assert pelgrom.limit(3.5825) == 4.48
    assert pelgrom.limit(4.0827) == 5.1


def test_members_follow_the_device_table(monkeypatch):
    cells = dict(pelgrom.schematics.CELLS)
    ports, devices, ties = cells["sadl_mirror"]
    cells["sadl_mirror"] = (ports, [device for device in devices if device[0] != "MOUT"], ties)
    monkeypatch.setattr(pelgrom.schematics, "CELLS", cells)
    with pytest.raises(pelgrom.PelgromError, match="no device MOUT"):
        pelgrom.members("sadl_mirror")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="no schematic netlist"):
        pelgrom.gm_over_i("sadl_pair_cc", tmp_path / "run", netlists=tmp_path)


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "sadl_mirror.spice").write_text(".subckt sadl_mirror REF OUT VSS\nXMREF REF REF VSS VSS nokit_nmos w=4u l=1u\n.ends\n")
    with pytest.raises(SpiceError):
        pelgrom.gm_over_i("sadl_mirror", tmp_path / "run", netlists=tmp_path)


def test_deck_without_control_fails():
    with pytest.raises(pelgrom.PelgromError, match="no .control"):
        pelgrom.split("* title\nR1 a 0 1k\n.end\n")


def test_main_reports_missing_input(tmp_path, capsys):
    assert pelgrom.main(["--folder", str(tmp_path / "run"), "--netlists", str(tmp_path)]) == 1
    assert "no schematic netlist" in capsys.readouterr().err

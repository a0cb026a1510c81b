import json
import tomllib
from pathlib import Path

import pytest

from sadl.sizing import cell, stack
from sadl.sizing.cell import SizingError

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
TARGETS = ROOT / "designs" / "dac8" / "targets.toml"
FIT = ROOT / "designs" / "dac8" / "fit.json"


def test_generated_and_says_by_what():
    assert "sadl.sizing.cell" in SIZING["generated"] and "make sizing" in SIZING["generated"]


def test_every_size_on_the_grid_and_over_the_kit_minimum():
    for devices in SIZING["cells"].values():
        for size in devices.values():
            for key, least in (("w", cell.KIT_MIN_W_UM), ("l", cell.KIT_MIN_L_UM)):
                assert size[key] >= least
                assert size[key] * 100 == pytest.approx(round(size[key] * 100), abs=1e-6)


def test_cascode_not_under_the_eq_2_17_optimum():
    cascode = SIZING["cascode"]
    assert cascode["w_um"] >= cascode["eq_2_17_w_um"]
    assert cascode["l_um"] >= cell.KIT_MIN_L_UM


def test_unit_sigma_within_the_budget():
    matching = SIZING["matching"]
    assert matching["unit_sigma"] <= matching["unit_sigma_target"] * (1 + 1e-6)
    assert matching["score"]["sets_passing"] >= 0.95


def test_margins_and_feed_in_the_file():
    bench = cell._bench(cell.load_targets(TARGETS))
    for corner, figures in SIZING["stack"].items():
        for device, margin in figures["margins_v"].items():
            if device != "feed" or corner == SIZING["feed"]["corner"]:
                assert margin >= stack.required(device, bench) - stack.MARGIN_RESOLUTION_V, (corner, device)


def test_vcas_window_in_the_file():
    # at least the 10 mV allowance either way of the set VCAS, at every corner
    allowance = SIZING["budget"]["vcas_allowance_v"]
    for corner, bias in SIZING["bias"].items():
        low, high = bias["vcas_window_v"]
        assert low <= bias["vcas_v"] - allowance + stack.MARGIN_RESOLUTION_V, corner
        assert high >= bias["vcas_v"] + allowance - stack.MARGIN_RESOLUTION_V, corner


def test_load_in_the_file_keeps_the_budget():
    load = SIZING["load"]
    current = load["full_scale_a"] * (1 + SIZING["budget"]["full_scale_allowance"])
    # the 1 ohm of wiring at 27 C by TC1 = 3.53e-3 /K at 125 C and -40 C
    wiring = {"tt": 1.0, "ss_hot": 1 + 98 * 3.53e-3, "ff_cold": 1 - 67 * 3.53e-3}
    for corner, figures in load["corners"].items():
        assert figures["wiring_ohm"] == pytest.approx(load["wiring_ohm_27c"] * wiring[corner], rel=1e-5)
        assert figures["r_l_ohm"] == pytest.approx(figures["shape_ohm"] + figures["wiring_ohm"], abs=1e-3)
        assert figures["r_l_ohm"] <= figures["allowed_ohm"]
        # the budget's lowest output stays at or above the level where the switch keeps 50 mV
        # the file keeps six digits, so R_L carries up to 0.0005 ohm, or 1.3 uV at full scale
        assert figures["v_ol_budget_v"] == pytest.approx(1.08 - 0.005 - figures["r_l_ohm"] * current, abs=5e-6)
        assert figures["v_ol_budget_v"] >= SIZING["stack"][corner]["v_ol_v"] - stack.MARGIN_RESOLUTION_V
    assert load["corners"][load["limiting_corner"]]["allowed_ohm"] - load["corners"][load["limiting_corner"]]["r_l_ohm"] < 1.0
    assert load["current_density_ma_per_um"] <= load["kit_current_limit_ma_per_um"]
    assert load["pair_sigma_pct"] <= load["pair_sigma_limit_pct"]


def test_rows_from_the_compression_share():
    # 0.1 LSB of bow is 0.1 * 4 / 255 of the unit current lost at full scale
    rows = SIZING["rows"]
    assert rows["unit_compression_pct"]["max"] == pytest.approx(100 * 0.4 / 255, abs=1e-4)
    r_l = max(figures["r_l_ohm"] for figures in SIZING["load"]["corners"].values())
    swing = r_l * 2.55e-3
    assert rows["unit_rout_mohm"]["min"] == pytest.approx(swing / (0.4 / 255 * 10e-6) / 1e6, rel=1e-3)
    # 50 dBc by equation 2.3 needs R_T of 3.95 R_L
    assert rows["unit_zhalf_kohm"]["min"] == pytest.approx(255 * 3.946 * r_l / 1e3, rel=1e-3)


def test_rows_of_the_signoff_configuration_follow_sizing():
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    limits = {row["name"]: row for row in config["spec"]}
    figures = {"unit_current": "unit_current_ua", "unit_rout": "unit_rout_mohm",
               "unit_compression": "unit_compression_pct", "unit_zhalf": "unit_zhalf_kohm"}
    for name, key in figures.items():
        for bound, value in SIZING["rows"][key].items():
            assert limits[name][bound] == value, (name, bound)


def test_eq_2_14_against_the_ac_run():
    for corner, figures in SIZING["output_impedance"].items():
        simulated = SIZING["stack"][corner]
        assert figures["z_dc_ohm"] == pytest.approx(simulated["z_dc_ohm"], rel=0.1)
        assert figures["z_half_ohm"] == pytest.approx(simulated["z_half_cell_ohm"], rel=0.3)
        assert figures["r_t_half_ohm"] > figures["needed_r_t_ohm"]


def test_targets_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="no targets file"):
        cell.load_targets(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("limits = \n")
    with pytest.raises(SizingError):
        cell.load_targets(garbled)
    short = tmp_path / "short.toml"
    short.write_text("\n".join(line for line in TARGETS.read_text().splitlines() if not line.startswith("margin_v")))
    with pytest.raises(SizingError, match="margin_v"):
        cell.load_targets(short)
    for key in cell.BUDGET:
        short.write_text("\n".join(line for line in TARGETS.read_text().splitlines() if not line.startswith(key)))
        with pytest.raises(SizingError, match=key):
            cell.load_targets(short)


@pytest.mark.parametrize("key", list(cell.BUDGET))
@pytest.mark.parametrize("step, accepted", [(-1e-6, True), (0.0, False)])
def test_budget_just_inside_and_outside_its_range(tmp_path, key, step, accepted):
    _, most = cell.BUDGET[key]
    text = "\n".join(f"{key} = {most + step!r}" if line.startswith(f"{key} =") else line
                     for line in TARGETS.read_text().splitlines())
    changed = tmp_path / "targets.toml"
    changed.write_text(text)
    if accepted:
        assert cell.load_targets(changed)["budget"][key] == most + step
    else:
        with pytest.raises(SizingError, match=key):
            cell.load_targets(changed)


def test_negative_allowance_refused(tmp_path):
    changed = tmp_path / "targets.toml"
    changed.write_text(TARGETS.read_text().replace("bus_drop_v = 0.005", "bus_drop_v = -0.001"))
    with pytest.raises(SizingError, match="bus_drop_v"):
        cell.load_targets(changed)


def test_budget_that_cannot_fit_refused(tmp_path):
    # 200 mV on every device cannot fit 1.08 V, so the one candidate of the search fails
    folder = tmp_path / "designs" / "dac8"
    folder.mkdir(parents=True)
    text = TARGETS.read_text().replace("margin_v = 0.05", "margin_v = 0.2")
    text = text.replace('limits = "signoff/dac8.limits.toml"', f'limits = "{ROOT / "signoff" / "dac8.limits.toml"}"')
    text = text.replace('fit = "designs/dac8/fit.json"', f'fit = "{FIT}"')
    for key, value in (("switch_w_um", "[2.0]"), ("source_aspect", "[2.5]"), ("cascode_l_um", "[0.2]"),
                       ("cascode_w_um", "[6.0]"), ("workers", "1")):
        text = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line for line in text.splitlines())
    (folder / "targets.toml").write_text(text)
    with pytest.raises(SizingError, match="the budget does not fit"):
        cell.size(folder / "targets.toml", tmp_path / "run")


def test_fit_missing_or_garbled(tmp_path):
    with pytest.raises(SizingError, match="no fit file"):
        cell.load_fit(tmp_path / "none.json")
    garbled = tmp_path / "fit.json"
    garbled.write_text(FIT.read_text().replace('"k0_a_per_v2"', '"k0"'))
    with pytest.raises(SizingError, match="not read"):
        cell.load_fit(garbled)
    negative = tmp_path / "negative.json"
    negative.write_text(json.dumps(dict(json.loads(FIT.read_text()), k0_a_per_v2=-1)))
    with pytest.raises(SizingError, match="out of range"):
        cell.load_fit(negative)


@pytest.mark.parametrize("gm_over_i, refused", [(11.9, False), (12.1, True)])
def test_source_gm_over_i_limit_at_tt(gm_over_i, refused):
    targets = cell.load_targets(TARGETS)
    bench = cell._bench(targets)
    figures = {"vds_source": 0.3, "vdsat_source": 0.2, "vds_cascode": 0.3, "vdsat_cascode": 0.2,
               "vds_switch": 0.3, "vdsat_switch": 0.2, "feed_vds": 0.4, "feed_vdsat": 0.2,
               "vcas": 0.65, "vcas_low": 0.62, "vcas_high": 0.68}
    points = [stack.Point("tt", dict(figures, di_source=gm_over_i * 10e-6)),
              stack.Point("ff_cold", dict(figures, di_source=20 * 10e-6))]
    for order in (points, points[::-1]):
        found = cell.failures(order, targets, bench)
        assert bool(found) == refused
        assert all(failure.startswith("tt: ") for failure in found)


@pytest.mark.parametrize("z_half, short", [(1.0e6, False), (0.13e6, True)])
def test_impedance_at_fs2_against_equation_2_3(z_half, short):
    # ss_hot allows R_L = 131 ohm, which needs R_T of 517 ohm, so 255 units need 131.8 kohm each
    targets = cell.load_targets(TARGETS)
    bench = cell._bench(targets)
    corners = list(cell.load_corners(ROOT / "signoff" / "dac8.limits.toml").values())
    level = {"tt": 0.7235, "ss_hot": 1.08 - 0.005 - 131 * 2.55e-3 * 1.03, "ff_cold": 0.7}
    points = [stack.Point(corner.name, {"v_ol": level[corner.name], "z_half_cell": 5e6}) for corner in corners]
    points[1].figures["z_half_cell"] = z_half
    for order in (points, points[::-1]):
        found = cell._impedance_short(order, corners, targets, bench)
        assert bool(found) == short
        assert all(failure.startswith("ss_hot: ") for failure in found)


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_line_of_least_c_eq(order):
    lines = [{"candidate": "0.13 um", "c_eq_f": 5.8e-15}, {"candidate": None, "c_eq_f": None},
             {"candidate": "0.2 um", "c_eq_f": 5.7e-15}, {"candidate": "0.5 um", "c_eq_f": 6.1e-15}][::order]
    assert cell.least_c_eq(lines)["candidate"] == "0.2 um"
    assert cell.least_c_eq([{"candidate": None}]) is None

import json
from pathlib import Path

import pytest

from sadl.spice import load_corners, read_figures, run

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
CORNERS = load_corners(ROOT / "signoff" / "dac8.limits.toml")
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("dac8_unit", "dac8_switch")]


def _margins(corner, vcas, folder):
    """Source and cascode margins of the drawn cells' schematic netlists, output held at V_OL,
    the switch gate at its lowest level and the cascode's drain the budget's lane drop under S,
    read from shadow devices as the unit bench does."""
    unit = SIZING["cells"]["dac8_unit"]
    gate = corner.vdd - SIZING["budget"]["gate_allowance_v"]
    includes = "\n".join(f".include {path}" for path in NETLISTS)
    deck = f"""* dac8 unit and switch at a VCAS window edge, {corner.name}
{corner.model_lines()}
{includes}
Xunit d vbias vcas 0 dac8_unit
Vlane s d {SIZING['budget']['lane_drop_v']}
Xsw s swp swn outp outn 0 dac8_switch
Vbias vbias 0 {SIZING['bias'][corner.name]['vbias_v']}
Vcas vcas 0 {vcas}
Vswp swp 0 {gate}
Vswn swn 0 0
Voutp outp 0 {SIZING['stack'][corner.name]['v_ol_v']}
Voutn outn 0 {corner.vdd}
Bsource_d sd1 0 V = v(xunit.mid)
XS1 sd1 vbias 0 0 sg13_lv_nmos w={unit['M1']['w']}u l={unit['M1']['l']}u ng=1 m=1
Bcascode_d sd2 0 V = v(d)
Bcascode_s ss2 0 V = v(xunit.mid)
XS2 sd2 vcas ss2 0 sg13_lv_nmos w={unit['M2']['w']}u l={unit['M2']['l']}u ng=1 m=1
.control
set num_threads=1
op
let source_mv = @n.xs1.nsg13_lv_nmos[vsat] * 1000
let cascode_mv = @n.xs2.nsg13_lv_nmos[vsat] * 1000
print source_mv cascode_mv
.endc
.end
"""
    text = run(deck, folder, "edge")
    return read_figures(text, ["source_mv", "cascode_mv"])


@pytest.mark.parametrize("corner", list(CORNERS))
def test_window_edges_against_the_cells(tmp_path, corner):
    # at the low edge the source keeps exactly 50 mV, at the high edge the cascode, and at the
    # set VCAS the source keeps its 60 mV rest margin
    bias = SIZING["bias"][corner]
    low, high = bias["vcas_window_v"]
    at_low = _margins(CORNERS[corner], low, tmp_path / "low")
    at_high = _margins(CORNERS[corner], high, tmp_path / "high")
    at_set = _margins(CORNERS[corner], bias["vcas_v"], tmp_path / "set")
    assert at_low["source_mv"] == pytest.approx(50, abs=1.0)
    assert at_low["cascode_mv"] > 50
    assert at_high["cascode_mv"] == pytest.approx(50, abs=1.0)
    assert at_high["source_mv"] > 50
    assert at_set["source_mv"] == pytest.approx(60, abs=1.0)
    assert at_set["cascode_mv"] >= 60 - 1.0

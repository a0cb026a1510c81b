"""Runs the unit cell bench (unit.sp) at one corner with the bias and load that sizing.json gives.

Under `signoff run` the corner, header, netlists and run folder come from the SIGNOFF_*
variables. Otherwise (`make stack`) they come from the arguments and the schematic netlists.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, bench_parser, bench_setup, print_figures, run_bench  # noqa: E402

DECK = Path(__file__).with_name("unit.sp")
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
FIGURES = ["current_ua", "v_ol", "s_level", "x_level", "margin_source_mv", "margin_cascode_mv",
           "margin_switch_mv", "rout_mohm", "zhalf_kohm", "top_current_ua", "compression_pct"]


def bench_include(sizing, corner, header, netlists):
    """bench.inc: models or the sign-off header, the corner's bias and load, sizes and cells.

    The load is 255 times the corner's R_L, so one unit puts OUTP at the nominal full-scale level.
    """
    bias = sizing["bias"].get(corner.name)
    if bias is None:
        raise SpiceError(f"sizing.json has no bias for corner {corner.name}")
    load = sizing["load"]["corners"].get(corner.name)
    if load is None:
        raise SpiceError(f"sizing.json has no load for corner {corner.name}")
    rfull = load["r_l_ohm"] * sizing["cell"]["units"]
    unit, switch = sizing["cells"]["dac8_unit"], sizing["cells"]["dac8_switch"]
    lines = [header,
             f".param vbias={bias['vbias_v']:.6g} vcas={bias['vcas_v']:.6g}",
             f".param rfull={rfull:.6g} fhalf={sizing['cell']['sample_rate_hz'] / 2:.6g}",
             f".param w1={unit['M1']['w']}u l1={unit['M1']['l']}u w2={unit['M2']['w']}u l2={unit['M2']['l']}u",
             f".param w3={switch['M1']['w']}u l3={switch['M1']['l']}u"]
    lines += [f".include {path}" for path in netlists]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = bench_parser("dac8 unit cell bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)

    try:
        sizing = json.loads(Path(args.sizing).read_text())
        cells = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("dac8_unit", "dac8_switch")]
        setup = bench_setup(LIMITS, cells, args.corner, args.folder)
        include = bench_include(sizing, setup.corner, setup.header, setup.netlists)
        figures = run_bench(setup, DECK.read_text(), "unit", include, FIGURES)
    except (OSError, KeyError, ValueError, SpiceError) as error:
        print(f"unit.py: {error!r}", file=sys.stderr)
        return 1
    return print_figures(figures, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

"""Runs the demo array bench (array.sp) at one corner, with the unit's bias and S level from
designs/dac8/sizing.json, and prints the array's figures."""

import json
import math
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, bench_parser, bench_setup, print_figures, run_bench  # noqa: E402

DECK = Path(__file__).with_name("array.sp")
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
CONFIG = ROOT / "signoff" / "sadl.toml"
MEMBERS = {"oa": 4, "ob": 4, "oc": 4, "od": 4}
FIGURES = ["unit_min_ua", "unit_max_ua", "spread_pct", "oa_error_pct"]


def bench_include(sizing, corner, header, netlists):
    bias = sizing["bias"].get(corner.name)
    stack = sizing["stack"].get(corner.name)
    if bias is None or stack is None:
        raise SpiceError(f"sizing.json has no bias or stack for corner {corner.name}")
    lines = [header,
             f".param vbias={bias['vbias_v']:.6g} vcas={bias['vcas_v']:.6g} vs={stack['s_v']:.6g}"]
    lines += [f".include {path}" for path in netlists]
    return "\n".join(lines) + "\n"


def hand_sigma_pct(sizing, units=MEMBERS["oa"]):
    """Pelgrom sigma in percent of one member's current: the unit's source and cascode shares
    at the matching corner (sizing.json), averaged over the member's units. The array has no
    switch, so the switch's share is left out."""
    shares = sizing["matching"]["shares"]
    return 100 * math.hypot(shares["source"], shares["cascode"]) / math.sqrt(units)


def figures(currents, unit_ua):
    """Per-unit extremes, the spread between members and member OA's error, from member
    currents in uA."""
    per_unit = {name: currents[name] / count for name, count in MEMBERS.items()}
    mean = statistics.fmean(per_unit.values())
    return {
        "unit_min_ua": min(per_unit.values()),
        "unit_max_ua": max(per_unit.values()),
        "spread_pct": (max(per_unit.values()) - min(per_unit.values())) / mean * 100,
        "oa_error_pct": (per_unit["oa"] / unit_ua - 1) * 100,
    }


def main(argv=None):
    parser = bench_parser("sadl_array bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / "sadl_array.spice"], args.corner, args.folder)
        include = bench_include(sizing, setup.corner, setup.header, setup.netlists)
        currents = run_bench(setup, DECK.read_text(), "array", include, [f"{name}_ua" for name in MEMBERS])
        result = figures({name: currents[f"{name}_ua"] for name in MEMBERS}, sizing["cell"]["unit_a"] * 1e6)
    except (OSError, KeyError, ValueError, SpiceError) as error:
        print(f"array.py: {error!r}", file=sys.stderr)
        return 1
    return print_figures(result, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

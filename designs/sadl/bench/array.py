"""Runs the demo array bench at one corner: every member's output held at the full-scale S level
of designs/dac8/sizing.json with the unit's bias of that corner. Prints the members' per-unit
extremes, their spread, member OA's error and the rise of the unit sources above VSS."""

import json
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl import array_bench  # noqa: E402
from sadl.netlist import NetlistError  # noqa: E402
from sadl.spice import SpiceError, bench_parser, bench_setup, print_figures  # noqa: E402

CELL = "sadl_array"
SIZING = ROOT / "designs" / "dac8" / "sizing.json"
CONFIG = ROOT / "signoff" / "sadl.toml"
MEMBERS = {"OA": 4, "OB": 4, "OC": 4, "OD": 4}
FIGURES = ["unit_min_ua", "unit_max_ua", "spread_pct", "oa_error_pct", "vss_rise_mv"]


def hand_sigma_pct(sizing):
    return array_bench.hand_sigma_pct(sizing, MEMBERS["OA"])


def figures(currents, unit_ua):
    """Per-unit extremes, the spread between members and member OA's error, from member
    currents in uA."""
    per_unit = {name: currents[name] / count for name, count in MEMBERS.items()}
    mean = statistics.fmean(per_unit.values())
    return {
        "unit_min_ua": min(per_unit.values()),
        "unit_max_ua": max(per_unit.values()),
        "spread_pct": (max(per_unit.values()) - min(per_unit.values())) / mean * 100,
        "oa_error_pct": (per_unit["OA"] / unit_ua - 1) * 100,
    }


def main(argv=None):
    parser = bench_parser("sadl_array bench at one corner.")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        currents, rise = array_bench.read_held(setup, sizing, CELL, list(MEMBERS))
        result = figures(currents, sizing["cell"]["unit_a"] * 1e6)
        result["vss_rise_mv"] = rise
    except (OSError, KeyError, ValueError, NetlistError, SpiceError) as error:
        print(f"array.py: {error!r}", file=sys.stderr)
        return 1
    return print_figures(result, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

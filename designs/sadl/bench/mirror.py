"""Runs the mirror bench (mirror.sp) on sadl_mirror at one corner.

Under `signoff run` the header, netlist and run folder come from the SIGNOFF_* variables.
Otherwise they come from the arguments, on the schematic netlist in build/netlist.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, bench_parser, bench_setup, one_cell_include, print_figures, run_bench  # noqa: E402

DECK = Path(__file__).with_name("mirror.sp")
CONFIG = ROOT / "signoff" / "sadl.toml"
CELL = "sadl_mirror"
PORTS = "REF OUT VSS"
FIGURES = ["ratio", "error_pct"]

# bench.inc: models or the sign-off header, and the mirror's netlist
bench_include = one_cell_include(CELL, "mirror", PORTS)


def main(argv=None):
    parser = bench_parser("Mirror bench on sadl_mirror at one corner.")
    args = parser.parse_args(argv)

    try:
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        figures = run_bench(setup, DECK.read_text(), "mirror", bench_include(CELL, setup.header, setup.netlists[0]),
                            FIGURES)
    except (OSError, SpiceError) as error:
        print(f"mirror.py: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

"""Runs the pair bench (pair.sp) on one pair cell at one corner.

Under `signoff run` the header, netlist and run folder come from the SIGNOFF_* variables.
Otherwise they come from the arguments, on the schematic netlist in build/netlist.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, bench_parser, bench_setup, cell_include, print_figures, run_bench  # noqa: E402

DECK = Path(__file__).with_name("pair.sp")
CONFIG = ROOT / "signoff" / "sadl.toml"
CELLS = ("sadl_pair_id", "sadl_pair_cc", "sadl_guard")
PORTS = "GA GB DA DB S VSS"
FIGURES = ["imbalance_pct", "source_v"]


def bench_include(cell, header, netlist):
    """bench.inc: models or the sign-off header, the cell's netlist, and pair_dut around the cell."""
    if cell not in CELLS:
        raise SpiceError(f"{cell} is not a pair cell; the pair cells are {', '.join(CELLS)}")
    lines = cell_include(header, netlist, cell, PORTS)
    lines += [f".subckt pair_dut {PORTS}", f"Xcell {PORTS} {cell}", ".ends"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = bench_parser("Pair bench on one pair cell at one corner.")
    parser.add_argument("cell", help=f"one of {', '.join(CELLS)}")
    args = parser.parse_args(argv)

    try:
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / f"{args.cell}.spice"], args.corner, args.folder)
        include = bench_include(args.cell, setup.header, setup.netlists[0])
        figures = run_bench(setup, DECK.read_text(), "pair", include, FIGURES)
    except (OSError, SpiceError) as error:
        print(f"pair.py: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

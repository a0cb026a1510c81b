"""Runs the pair bench (pair.sp) on one pair cell at one corner.

Under `signoff run` the header, netlist and run folder come from the SIGNOFF_* variables.
Otherwise they come from the arguments, on the schematic netlist in build/netlist.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, bench_setup, read_figures, run  # noqa: E402

DECK = Path(__file__).with_name("pair.sp")
CONFIG = ROOT / "signoff" / "sadl.toml"
CELLS = ("sadl_pair_id", "sadl_pair_cc", "sadl_guard")
PORTS = "GA GB DA DB S VSS"
FIGURES = ["imbalance_pct", "source_v"]


def bench_include(cell, header, netlist):
    """bench.inc: models or the sign-off header, the cell's netlist, and pair_dut around the cell."""
    if cell not in CELLS:
        raise SpiceError(f"{cell} is not a pair cell; the pair cells are {', '.join(CELLS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no netlist {netlist}")
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s+{PORTS}\s*$", netlist.read_text(errors="replace")):
        raise SpiceError(f"{netlist} defines no .subckt {cell} {PORTS}")
    lines = [header, f".include {netlist}", f".subckt pair_dut {PORTS}", f"Xcell {PORTS} {cell}", ".ends"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pair bench on one pair cell at one corner.")
    parser.add_argument("cell", help=f"one of {', '.join(CELLS)}")
    parser.add_argument("--corner", help="corner name, when not run by signoff")
    parser.add_argument("--folder", help="run folder, when not run by signoff")
    args = parser.parse_args(argv)

    try:
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / f"{args.cell}.spice"], args.corner, args.folder)
        setup.folder.mkdir(parents=True, exist_ok=True)
        (setup.folder / "bench.inc").write_text(bench_include(args.cell, setup.header, setup.netlists[0]))
        figures = read_figures(run(DECK.read_text(), setup.folder, "pair"), FIGURES)
    except (OSError, SpiceError) as error:
        print(f"pair.py: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Runs the rppd bench on sadl_rppd at one corner: the same current through A and B, and their ratio.

Under `signoff run` the header, netlist and run folder come from the SIGNOFF_* variables.
Otherwise they come from the arguments, on the schematic netlist in build/netlist.
"""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, bench_parser, bench_setup, one_cell_include, print_figures, run_bench  # noqa: E402

CONFIG = ROOT / "signoff" / "sadl.toml"
CELL = "sadl_rppd"
PORTS = "A1 A2 B1 B2 VSS"
CURRENT = 50e-6  # amperes into each resistor
READINGS = ["voltage_a", "voltage_b", "current_a", "current_b"]
FIGURES = ["r_a_ohm", "r_b_ohm", "ratio", "error_pct"]

# A current that does not come back whole at the first end has found another path.
LEAK_LIMIT = 1e-3
# The kit's resistor corners move the sheet by 10 percent and 125 C adds about 2 percent, while
# one segment more or less moves a resistor of four by 25 percent.
NOMINAL_WINDOW = (0.8, 1.2)

DECK = f"""* sadl_rppd: {CURRENT * 1e6:g} uA into the second end of A and of B, first ends held at ground
.include bench.inc

Xdut a1 a2 b1 b2 0 {CELL}
Ia 0 a2 {CURRENT:g}
Ib 0 b2 {CURRENT:g}
Va a1 0 0
Vb b1 0 0

.control
set num_threads=1
op
let voltage_a = v(a2)
let voltage_b = v(b2)
let current_a = i(Va)
let current_b = i(Vb)
print voltage_a voltage_b current_a current_b
.endc
.end
"""


def _schematics():
    path = ROOT / "designs" / "sadl" / "xschem" / "schematics.py"
    spec = importlib.util.spec_from_file_location("sadl_schematics", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nominal_ohm(schematics=None):
    """{member: ohm} of each resistor's segments at the symbol's nominal value, from the schematic table."""
    schematics = schematics or _schematics()
    value = schematics.rppd_value(*schematics.RPPD_SEGMENT)
    return {name: count * value for name, count in schematics.RPPD_MEMBERS.items()}


def resistances(readings, nominal, current=CURRENT):
    """{"A": ohm, "B": ohm} from the bench's end voltages and returned currents, each judged
    against the leak limit and the window around its nominal."""
    try:
        found = {name: (float(readings[f"voltage_{name.lower()}"]), float(readings[f"current_{name.lower()}"]))
                 for name in ("A", "B")}
    except (KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"rppd readings not read: {error!r}") from None

    leaks = {name: abs(through / current - 1) for name, (_, through) in found.items()}
    worst = max(leaks, key=leaks.get)
    if leaks[worst] > LEAK_LIMIT:
        raise SpiceError(f"{worst} returns {found[worst][1] * 1e6:.4g} uA of the {current * 1e6:g} uA fed in")

    values = {name: voltage / through for name, (voltage, through) in found.items()}
    low, high = NOMINAL_WINDOW
    for name, value in values.items():
        if not low * nominal[name] <= value <= high * nominal[name]:
            raise SpiceError(f"{name} reads {value:.6g} ohm, outside {low:g} to {high:g} times its nominal "
                             f"{nominal[name]:.6g} ohm")
    return values


def figures(values):
    """R_A, R_B, their ratio and the ratio's error in percent."""
    ratio = values["A"] / values["B"]
    return {"r_a_ohm": values["A"], "r_b_ohm": values["B"], "ratio": ratio, "error_pct": (ratio - 1) * 100}


# bench.inc: models or the sign-off header, and the cell's netlist
bench_include = one_cell_include(CELL, "rppd", PORTS)


def main(argv=None):
    parser = bench_parser("rppd bench on sadl_rppd at one corner.")
    args = parser.parse_args(argv)

    try:
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        readings = run_bench(setup, DECK, "rppd", bench_include(CELL, setup.header, setup.netlists[0]), READINGS)
        result = figures(resistances(readings, nominal_ohm()))
    except (OSError, SpiceError) as error:
        print(f"rppd.py: {error}", file=sys.stderr)
        return 1
    return print_figures(result, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

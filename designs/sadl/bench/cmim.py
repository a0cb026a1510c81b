"""Runs the cmim bench on sadl_cmim at one corner: each member's capacitance from its AC current,
the ratios of the members and each member against the kit's density.

Under `signoff run` the header, netlist and run folder come from the SIGNOFF_* variables.
Otherwise they come from the arguments, on the schematic netlist in build/netlist.
"""

import importlib.util
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import (SpiceError, bench_parser, bench_setup, one_cell_include, print_and_compare,  # noqa: E402
                        run_bench)
from sadl.tech import KitError, kit_root  # noqa: E402

CONFIG = ROOT / "signoff" / "sadl.toml"
CELL = "sadl_cmim"
FREQUENCY = 1e5  # hertz

# The plates' AC current is held to a loss angle: a real part of more than a thousandth of the
# imaginary one is a resistive path between a member's nets.
LOSS_LIMIT = 1e-3

# Each member against its units at the kit's density and perimeter term, at the corner's cap
# section and temperature. The extraction adds, for every unit, the Metal5 edge along the MiM
# under its TopMetal1 (20 um at 36.4 aF/um in the kit's Magic rules) and the tab's overlap of
# the plate's ring (0.98 um2 at 42.7 aF/um2), 0.77 fF or 2.0 percent of a unit of 5 um x 5 um at
# tt and 2.2 percent at bcs. The lanes add no capacitance between a member's own nets, since
# its top and bottom lanes never share a channel. Only the mismatch can take a member below the
# kit's figure, by a sigma of 0.14 percent on A, so the window starts seven of those below 1, and
# it ends 1.8 points above the hand figure at bcs. A missing or doubled unit fails it.
DENSITY_WINDOW = (0.99, 1.04)

_schematics = None


def schematics():
    global _schematics
    if _schematics is None:
        path = ROOT / "designs" / "sadl" / "xschem" / "schematics.py"
        spec = importlib.util.spec_from_file_location("sadl_schematics", path)
        _schematics = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(_schematics)
    return _schematics


def members():
    return dict(schematics().CMIM_MEMBERS)


def ports():
    return " ".join(net for net, _ in schematics().cmim_table()[0])


def readings_of(names):
    return [f"current_{name.lower()}_{part}" for name in names for part in ("real", "imag")]


def figures_of(names):
    reference, *others = names
    found = [f"c_{name.lower()}_ff" for name in names]
    found += [f"ratio_{name.lower()}" for name in others] + [f"error_{name.lower()}_pct" for name in others]
    found += [f"density_{name.lower()}" for name in names] + ["density_least", "density_greatest"]
    return found


def deck(names, nets, frequency=FREQUENCY):
    """Each member's top driven in turn at 1 V, every other port held at ground, and the current
    into its bottom net printed."""
    sources = []
    for name in names:
        top, bottom = (net.lower() for net in nets[name])
        sources += [f"V{top} {top} 0 dc 0 ac 0", f"V{bottom} {bottom} 0 dc 0"]
    held = [net.lower() for net in ports().split() if net.lower() not in
            {net.lower() for pair in nets.values() for net in pair}]
    sources += [f"V{net} {net} 0 dc 0" for net in held]
    runs = []
    for name in names:
        top, bottom = (net.lower() for net in nets[name])
        runs += [f"alter v{top} acmag=1", f"ac lin 1 {frequency:g} {frequency:g}",
                 f"let current_{name.lower()}_real = real(i(v{bottom}))",
                 f"let current_{name.lower()}_imag = imag(i(v{bottom}))",
                 f"print current_{name.lower()}_real current_{name.lower()}_imag",
                 f"alter v{top} acmag=0"]
    body = "\n".join(sources)
    control = "\n".join(runs)
    return (f"* {CELL}: each member's top at 1 V and {frequency:g} Hz in turn, the current into its bottom\n"
            f".include bench.inc\n\nXdut {ports().lower()} {CELL}\n{body}\n\n"
            f".control\nset num_threads=1\nop\n{control}\n.endc\n.end\n")


def capacitances(readings, names, frequency=FREQUENCY):
    """{member: fF} from the imaginary part of the current into each bottom net, each held to the
    loss limit."""
    found = {}
    for name in names:
        try:
            real = float(readings[f"current_{name.lower()}_real"])
            imag = float(readings[f"current_{name.lower()}_imag"])
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"cmim readings not read: {error!r}") from None
        if not (math.isfinite(real) and math.isfinite(imag)) or imag <= 0:
            raise SpiceError(f"{name} draws no capacitive current into its bottom net: {imag!r} A")
        if abs(real) > LOSS_LIMIT * imag:
            raise SpiceError(f"{name} has a loss of {abs(real) / imag:.3g} of its current, over {LOSS_LIMIT:g}")
        found[name] = imag / (2 * math.pi * frequency) * 1e15
    return found


# the kit's figure of a unit

def _models():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def _product(text, where):
    """'0.9*1.5E-15' -> 1.35e-15; anything but numbers multiplied fails."""
    value = 1.0
    for factor in text.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise SpiceError(f"{where}: {text!r} is not a product of numbers") from None
    return value


def kit_density(cap, folder=None):
    """cap_carea (F/um2) of a cap section of cornerCAP.lib and CJSW (F/um), TC1 and TC2 of cmim_core."""
    folder = Path(folder) if folder else _models()
    corners, model = folder / "cornerCAP.lib", folder / "capacitors_mod.lib"
    for path in (corners, model):
        if not path.is_file():
            raise SpiceError(f"no model file {path}")
    section = re.search(rf"(?ims)^\.lib\s+cap_{re.escape(cap)}\s*$(.*?)^\.endl", corners.read_text())
    if not section:
        raise SpiceError(f"{corners.name} has no section cap_{cap}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1))
    if not area:
        raise SpiceError(f"section cap_{cap} of {corners.name} sets no cap_carea")
    line = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)\s*$", model.read_text())
    if not line:
        raise SpiceError(f"{model.name} has no .model cmim_core")
    terms = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.group(1)))
    try:
        if terms["CJ"] != "cap_carea":
            raise SpiceError(f"cmim_core takes CJ = {terms['CJ']}, not cap_carea")
        return {"area": _product(area.group(1), corners.name), "perimeter": float(terms["CJSW"]),
                "tc1": float(terms["TC1"]), "tc2": float(terms["TC2"]), "tnom": float(terms["TNOM"])}
    except (KeyError, ValueError) as error:
        raise SpiceError(f"cmim_core of {model.name} not read: {error!r}") from None


def kit_unit_ff(density, w, l, temp):
    """One unit at the kit's density, with its perimeter term and the model's temperature terms, in fF.
    The kit's model takes w and l in um, so CJ is per um2 and CJSW per um."""
    rise = temp - density["tnom"]
    scale = 1 + density["tc1"] * rise + density["tc2"] * rise ** 2
    return (density["area"] * w * l + density["perimeter"] * 2 * (w + l)) * scale * 1e15


def figures(values, counts, unit_ff):
    """Capacitances, ratios to the first member, their error from the counts' ratio, and each
    member over its units at the kit's figure."""
    reference, *others = counts
    found = {f"c_{name.lower()}_ff": values[name] for name in counts}
    for name in others:
        ratio = values[name] / values[reference]
        found[f"ratio_{name.lower()}"] = ratio
        found[f"error_{name.lower()}_pct"] = (ratio / (counts[name] / counts[reference]) - 1) * 100
    densities = {name: values[name] / (counts[name] * unit_ff) for name in counts}
    found.update({f"density_{name.lower()}": value for name, value in densities.items()})
    found["density_least"] = min(densities.values())
    found["density_greatest"] = max(densities.values())
    return found


def check_density(found, names, window=DENSITY_WINDOW):
    """Every member within the window of the kit's figure; the first one outside fails."""
    low, high = window
    for name in names:
        value = found[f"density_{name.lower()}"]
        if not low <= value <= high:
            raise SpiceError(f"{name} reads {value:.5g} times its units at the kit's density, outside "
                             f"{low:g} to {high:g}")


# bench.inc: models or the sign-off header, and the cell's netlist
def bench_include(cell, header, netlist):
    return one_cell_include(CELL, "cmim", ports())(cell, header, netlist)


def main(argv=None):
    parser = bench_parser("cmim bench on sadl_cmim at one corner.")
    args = parser.parse_args(argv)

    try:
        counts = members()
        names = list(counts)
        table = schematics()
        w, l = (float(value) * 1e6 for value in table.CMIM_UNIT)
        nets = table.cmim_nets(counts)
        setup = bench_setup(CONFIG, [ROOT / "build" / "netlist" / f"{CELL}.spice"], args.corner, args.folder)
        readings = run_bench(setup, deck(names, nets), "cmim", bench_include(CELL, setup.header, setup.netlists[0]),
                             readings_of(names))
        unit = kit_unit_ff(kit_density(setup.corner.cap), w, l, setup.corner.temp)
        result = figures(capacitances(readings, names), counts, unit)
    except (OSError, KitError, SpiceError) as error:
        print(f"cmim.py: {error}", file=sys.stderr)
        return 1
    return print_and_compare("cmim.py", result, figures_of(names), lambda: check_density(result, names))


if __name__ == "__main__":
    sys.exit(main())

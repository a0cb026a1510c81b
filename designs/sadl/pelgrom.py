"""Pelgrom sigma of the mirror's error and of the pairs' imbalance at the matching corner.

Sizes come from the device tables of designs/sadl/xschem/schematics.py, coefficients from the
kit's mismatch library and gm/I from an ngspice operating point of each cell's bench on its
schematic netlist.
"""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from sadl.sizing import load  # noqa: E402
from sadl.sizing.mismatch import MismatchError, read_mismatch  # noqa: E402
from sadl.spice import SpiceError, load_corners, read_figures, run  # noqa: E402
from sadl.tech import KitError, kit_root, parse_um  # noqa: E402

CORNER = "ff_cold"
CONFIG = ROOT / "signoff" / "sadl.toml"
NETLISTS = ROOT / "build" / "netlist"
BENCHES = HERE / "bench"
LIMIT_FACTOR = 1.25


class PelgromError(RuntimeError):
    pass


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


schematics = _module("sadl_schematics", HERE / "xschem" / "schematics.py")
pair = _module("sadl_pair_bench", BENCHES / "pair.py")
mirror = _module("sadl_mirror_bench", BENCHES / "mirror.py")

# cell: signoff bench, its figure, the instance path of the cell in the bench, compared members
CELLS = {
    "sadl_mirror": ("mirror", "error_pct", "xdut", ("MREF", "MOUT")),
    "sadl_pair_id": ("pair_id", "imbalance_pct", "xdut.xcell", ("MA", "MB")),
    "sadl_pair_cc": ("pair_cc", "imbalance_pct", "xdut.xcell", ("MA", "MB")),
    "sadl_guard": ("guard", "imbalance_pct", "xdut.xcell", ("MA", "MB")),
}


def split(deck):
    """A bench deck -> (its circuit without title and .end, the lines of its control section)."""
    match = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", deck)
    if not match:
        raise PelgromError("the bench deck has no .control section")
    circuit = deck[:match.start()].split("\n", 1)[1]
    control = [line for line in match.group(1).strip().splitlines() if line.strip() != "set num_threads=1"]
    return circuit, "\n".join(control)


def bench_deck(cell, corner, folder, control=None, mismatch=False, netlists=NETLISTS):
    """The cell's sign-off bench on its schematic netlist, optionally with another control section.

    The bench's bench.inc is written into folder, where the deck must run.
    """
    if cell not in CELLS:
        raise PelgromError(f"no bench for {cell}; the cells are {', '.join(CELLS)}")
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise PelgromError(f"no schematic netlist {netlist}: run make netlists")
    header = corner.model_lines(mismatch) + f".param vdd={corner.vdd:g}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = mirror if cell == "sadl_mirror" else pair
    circuit, own = split(bench.DECK.read_text())
    try:
        (folder / "bench.inc").write_text(bench.bench_include(cell, header, netlist))
    except SpiceError as error:
        raise PelgromError(str(error)) from None
    return (f"* {cell} at {corner.name}\n{circuit}\n.control\nset num_threads=1\n"
            f"{own if control is None else control}\n.endc\n.end\n")


def members(cell):
    """{name: (finger width in um, L in um, fingers)} of the compared members, from the schematic table."""
    if cell not in CELLS or cell not in schematics.CELLS:
        raise PelgromError(f"no device table for {cell}")
    table = {device[0]: device for device in schematics.CELLS[cell][1]}
    found = {}
    for name in CELLS[cell][3]:
        if name not in table:
            raise PelgromError(f"{cell} has no device {name} in designs/sadl/xschem/schematics.py")
        w, l, fingers = table[name][5:8]
        if not isinstance(fingers, int) or fingers < 1:
            raise PelgromError(f"{cell} {name}: ng = {fingers!r} is not a finger count")
        found[name] = (parse_um(w) / fingers, parse_um(l), fingers)
    return found


def gm_over_i(cell, folder, corner=None, netlists=NETLISTS):
    """{member: gm/I in 1/V} from an operating point of the cell's bench on its schematic netlist."""
    corner = corner or load_corners(CONFIG)[CORNER]
    instance = CELLS[cell][2]
    names = list(members(cell))
    lines = ["op"]
    for name in names:
        device = f"@n.{instance}.x{name.lower()}.nsg13_lv_nmos"
        lines.append(f"let gm_over_i_{name.lower()} = {device}[gm] / {device}[ids]")
    lines.append("print " + " ".join(f"gm_over_i_{name.lower()}" for name in names))
    deck = bench_deck(cell, corner, folder, "\n".join(lines), netlists=netlists)
    figures = read_figures(run(deck, folder, "operating_point"), [f"gm_over_i_{name.lower()}" for name in names])
    found = {name: figures[f"gm_over_i_{name.lower()}"] for name in names}
    for name, value in found.items():
        if not 1 < value < 50:
            raise PelgromError(f"{cell} {name}: gm/I = {value:.4g} /V is not that of a conducting MOS device")
    return found


# Each finger draws its V_TH and its current factor (A_beta with the kit's dW/W and dL/L) on
# its own, so a member of n fingers averages n draws. The mirror's error and a pair's imbalance
# are each one member's relative current less the other's, so the two variances add, the V_TH
# term weighted by the member's gm/I. Dummies carry no current. Wiring resistance and drain
# voltage act alike in every sample, so they move the mean and not the sigma.
def member_variance(mismatch, finger_w_um, l_um, fingers, gm_over_i_v):
    sigma_vt, sigma_beta = mismatch.sigma(finger_w_um, l_um)
    return (sigma_beta ** 2 + (gm_over_i_v * sigma_vt) ** 2) / fingers


def sigma_pct(mismatch, sizes, gains):
    """Sigma in percent of the difference of the relative currents of the members."""
    return 100 * math.sqrt(sum(member_variance(mismatch, *sizes[name], gains[name]) for name in sizes))


def limit(sigma):
    """The sign-off bound of a Monte Carlo sigma, to three significant digits."""
    return float(f"{LIMIT_FACTOR * sigma:.3g}")


def hand_figures(folder, netlists=NETLISTS):
    """{cell: (figure, {member: (finger w, l, fingers)}, {member: gm/I}, sigma in percent)}."""
    mismatch = read_mismatch("sg13_lv_nmos")
    figures = {}
    for cell, (_, figure, _, _) in CELLS.items():
        sizes = members(cell)
        gains = gm_over_i(cell, Path(folder) / cell, netlists=netlists)
        figures[cell] = (figure, sizes, gains, sigma_pct(mismatch, sizes, gains))
    return figures


# The rppd demo's hand figure comes from the kit's resistor mismatch coefficients instead. Its
# row is held at tt, and from below too, so that a bench which lost the mismatch fails.
RPPD_CORNER = "tt"
RPPD_FLOOR_FACTOR = 0.5


def rppd_shape():
    """One resistor of the rppd demo as a load.Shape, from the schematic table."""
    counts = set(schematics.RPPD_MEMBERS.values())
    if len(counts) != 1:
        raise PelgromError(f"the rppd demo's resistors differ in segments: {schematics.RPPD_MEMBERS}")
    w, l = (float(value) * 1e6 for value in schematics.RPPD_SEGMENT)
    return load.Shape(w, l, counts.pop())


def rppd_sigma_pct(kit=None):
    """Sigma in percent of R_A over R_B: the square root of 2 times one resistor's, which
    averages the draws of its segments."""
    kit = kit or load.read_kit()
    return 100 * math.sqrt(2) * load.resistor_sigma(rppd_shape(), kit)


def rppd_limits(sigma):
    """The least and greatest sign-off sigma of the rppd row, to three significant digits."""
    return float(f"{RPPD_FLOOR_FACTOR * sigma:.3g}"), limit(sigma)


# The cmim demo's hand figure comes from the kit's MiM mismatch: each cap_cmim draws a factor of
# agauss(1, s, 1) on its capacitance, divided by the square root of its area in um2, so one unit
# has a sigma of s over sqrt(w l). A member of n units averages n draws, and a ratio of two
# members adds their variances. The kit's global spread of cap_carea (capacitors_stat.lib) moves
# every unit alike and leaves the ratio alone. The extraction's plate parasitic of about 1.8
# percent carries no mismatch, so the sign-off sigma reads that much under this figure.
CMIM_CORNER = "tt"
CMIM_MISMATCH = "capacitors_mod_mismatch.lib"


def cmim_coefficient(path=None):
    """s of the kit's cap_cmim: the relative sigma of a unit of 1 um2."""
    path = Path(path) if path else kit_root() / "libs.tech" / "ngspice" / "models" / CMIM_MISMATCH
    if not path.is_file():
        raise PelgromError(f"no mismatch library {path}")
    text = path.read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+cap_cmim\s.*?^\.ends", text)
    if not body:
        raise PelgromError(f"{path.name} has no .subckt cap_cmim")
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", body.group(0))
    if not draw:
        raise PelgromError(f"cap_cmim of {path.name} draws no cap_carea_mm = agauss(1, s, ...)")
    if "(cap_carea_mm-1)/sqrt(l*w*1e12)" not in body.group(0).replace(" ", ""):
        raise PelgromError(f"cap_cmim of {path.name} no longer scales its draw by the square root of its area")
    try:
        value = float(draw.group(1))
    except ValueError:
        raise PelgromError(f"cap_cmim of {path.name}: {draw.group(1)!r} is not a number") from None
    if not 0 < value < 1:
        raise PelgromError(f"cap_cmim of {path.name}: a sigma of {value} is not a relative one")
    return value


def cmim_unit_um():
    """(w, l) of the demo's unit in um, from the schematic table."""
    return tuple(float(value) * 1e6 for value in schematics.CMIM_UNIT)


def cmim_sigma_pct(member, coefficient=None, counts=None):
    """Sigma in percent of member's capacitance over the first member's."""
    counts = dict(counts or schematics.CMIM_MEMBERS)
    reference = next(iter(counts))
    if member not in counts or member == reference:
        raise PelgromError(f"no ratio of {member} to {reference} among {list(counts)}")
    coefficient = cmim_coefficient() if coefficient is None else coefficient
    w, l = cmim_unit_um()
    unit = coefficient / math.sqrt(w * l)
    return 100 * unit * math.sqrt(1 / counts[reference] + 1 / counts[member])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pelgrom sigma of the SADL demo cells at ff_cold.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "pelgrom"), help="run folder")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the schematic netlists")
    args = parser.parse_args(argv)
    try:
        figures = hand_figures(args.folder, args.netlists)
    except (OSError, KitError, MismatchError, PelgromError, SpiceError) as error:
        print(f"pelgrom.py: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<14}{'figure':<15}{'member':<8}{'fingers':>8}{'W x L (um)':>12}{'gm/I (1/V)':>12}"
          f"{'sigma (%)':>11}{'limit (%)':>11}")
    for cell, (figure, sizes, gains, sigma) in figures.items():
        for index, (name, (w, l, fingers)) in enumerate(sizes.items()):
            tail = f"{sigma:>11.4f}{limit(sigma):>11.3g}" if index == 0 else ""
            print(f"{cell if index == 0 else '':<14}{figure if index == 0 else '':<15}{name:<8}{fingers:>8}"
                  f"{f'{w:g} x {l:g}':>12}{gains[name]:>12.3f}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice runs on the kit's models, and the figures they print."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sadl.tech import kit_root

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_TROUBLE = re.compile(r"error|failed|out of interval|singular|timestep too small", re.I)
_PRINTED = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def model_lines(self, mismatch=False):
        """Library and temperature lines for a deck at this corner."""
        suffix = "_mismatch" if mismatch else ""
        return (f".lib cornerMOSlv.lib mos_{self.process}{suffix}\n"
                f".lib cornerRES.lib res_{self.res}{suffix}\n"
                f".lib cornerCAP.lib cap_{self.cap}{suffix}\n"
                f".temp {self.temp:g}\n")


def load_corners(limits):
    """[[corner]] tables of a limits file -> {name: Corner}."""
    path = Path(limits)
    if not path.is_file():
        raise SpiceError(f"no limits file {path}")
    try:
        tables = tomllib.loads(path.read_text()).get("corner", [])
        corners = {table["name"]: Corner(table["name"], table["process"], float(table["vdd"]),
                                         float(table["temp"]), table.get("res", "typ"), table.get("cap", "typ"))
                   for table in tables}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"{path}: corners not read ({error})") from None
    if not corners:
        raise SpiceError(f"{path} has no [[corner]]")
    return corners


@dataclass(frozen=True)
class BenchSetup:
    corner: Corner
    header: str
    netlists: list
    folder: Path


def bench_parser(description):
    """Arguments of a command bench run outside `signoff run`, which sets neither."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="corner name, when not run by signoff")
    parser.add_argument("--folder", help="run folder, when not run by signoff")
    return parser


def bench_setup(limits, netlists, corner=None, folder=None):
    """Corner, model lines, cell netlists and run folder of a command bench.

    Under `signoff run` they come from the SIGNOFF_* variables and the extracted netlist, whose
    wiring is first brought to the run's temperature in the run folder. Otherwise they come from
    the arguments, with the netlists given (the schematic ones).
    """
    # imported here because sadl.wiring imports this module
    from sadl.wiring import write_at_temperature

    corners = load_corners(limits)
    if "SIGNOFF_CORNER" in os.environ:
        try:
            header = f".include {os.environ['SIGNOFF_HEADER']}"
            corner = corners[os.environ["SIGNOFF_CORNER"]]
            extracted, folder = os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise SpiceError(f"signoff run without {error}") from None
        temp = os.environ.get("SIGNOFF_TEMP", str(corner.temp))
        try:
            temp = float(temp)
        except ValueError:
            raise SpiceError(f"SIGNOFF_TEMP is not a number: {temp!r}") from None
        return BenchSetup(corner, header, [write_at_temperature(extracted, temp, folder, corner.res)], folder)
    if not corner or not folder:
        raise SpiceError("a corner and a run folder are needed outside signoff")
    if corner not in corners:
        raise SpiceError(f"no corner {corner} in {limits}")
    chosen = corners[corner]
    return BenchSetup(chosen, chosen.model_lines() + f".param vdd={chosen.vdd:g}",
                      [Path(path) for path in netlists], Path(folder))


def cell_include(header, netlist, cell, ports):
    """bench.inc lines: the header and a netlist that must define .subckt cell with exactly ports."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no netlist {netlist}")
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s+{ports}\s*$", netlist.read_text(errors="replace")):
        raise SpiceError(f"{netlist} defines no .subckt {cell} {ports}")
    return [header, f".include {netlist}"]


def one_cell_include(name, kind, ports):
    """bench_include(cell, header, netlist) of a bench on the single cell name, which refuses
    any other cell."""
    def bench_include(cell, header, netlist):
        if cell != name:
            raise SpiceError(f"{cell} is not the {kind} cell {name}")
        return "\n".join(cell_include(header, netlist, name, ports)) + "\n"
    return bench_include


def run_in_folder(setup, deck, name, include):
    """Writes bench.inc into the bench's run folder, runs the deck there and returns its output."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / "bench.inc").write_text(include)
    return run(deck, setup.folder, name)


def run_bench(setup, deck, name, include, names):
    """run_in_folder, and the figures that the deck printed."""
    return read_figures(run_in_folder(setup, deck, name, include), names)


def print_figures(figures, names):
    """Prints figures as `signoff` reads them, and gives the exit status of a bench."""
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


def print_and_compare(script, figures, names, compare):
    """print_figures, then the bench's second calculation: a disagreement is printed after the
    figures and fails the bench."""
    status = print_figures(figures, names)
    try:
        compare()
    except SpiceError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return status


def run(deck, folder, name="run", timeout=600):
    """Runs one ngspice batch job on one thread in its own folder and returns what it printed.

    The deck's control section must set num_threads=1 itself; the kit's .spiceinit is copied
    beside the deck, since it loads the PSP model from $PDK_ROOT.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "num_threads=1" not in deck:
        raise SpiceError(f"{name}: the deck does not set num_threads=1")
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice did not finish") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}: {text[-500:]}")
    return text


def read_figures(text, names, pattern=_FIGURE):
    """'name = value' lines of ngspice output -> {name: float} for every name asked for.

    pattern takes the name and the value from a line, for printouts such as 'v(node) = value'.
    Any error line of ngspice, a figure that is not a number or one that is missing fails.
    """
    # A printed number such as error_pct = 0.1 is a figure, not a complaint of ngspice
    trouble = [line for line in text.splitlines() if _TROUBLE.search(line) and not _PRINTED.match(line)]
    if trouble:
        raise SpiceError("ngspice reported: " + "; ".join(trouble[:3]))
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"figure not a number: {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figures missing from the ngspice output: {', '.join(missing)}")
    return found

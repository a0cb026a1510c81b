"""Extracted wiring at a corner's temperature, by the kit's model of metal resistance."""

import re
from dataclasses import dataclass
from pathlib import Path

from sadl.spice import SpiceError
from sadl.tech import kit_root

MODEL = "Rparasitic"
MODEL_LIBRARY = "resistors_mod.lib"
CORNER_LIBRARY = "cornerRES.lib"
# ngspice's TNOM, which the kit's .spiceinit leaves at its default
NOMINAL_C = 27.0
SCALES = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


@dataclass(frozen=True)
class Metal:
    tc1: float
    tc2: float
    scale: float

    def factor(self, temp_c):
        """Resistance at temp_c over the extracted value."""
        rise = temp_c - NOMINAL_C
        return self.scale * (1 + self.tc1 * rise + self.tc2 * rise ** 2)


def number(text, unit="", kind="value"):
    """A SPICE number with its scale suffix ('22.9', '1.5k', '3f', '2.04p'); anything else fails."""
    match = re.fullmatch(rf"({_NUMBER})(meg|[tgkmunpf])?(?:{unit})?", text, re.IGNORECASE) if text else None
    if not match:
        raise SpiceError(f"{kind} not read: {text!r}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def read_metal(res="typ", models=None):
    """TC1 and TC2 of the kit's Rparasitic, and res_rpara of the resistor corner res."""
    folder = Path(models) if models else kit_root() / "libs.tech" / "ngspice" / "models"
    library, corners = folder / MODEL_LIBRARY, folder / CORNER_LIBRARY
    for path in (library, corners):
        if not path.is_file():
            raise SpiceError(f"no model file {path}")

    body = re.search(rf"^\.subckt\s+{MODEL}\b(.*?)^\.ends", library.read_text(errors="replace"), re.M | re.S | re.I)
    if not body:
        raise SpiceError(f"{library.name} has no .subckt {MODEL}")
    coefficients = {}
    for name in ("TC1", "TC2"):
        match = re.search(rf"^\.param\b.*?\b{name}\s*=\s*(\S+)", body.group(1), re.M | re.I)
        if not match:
            raise SpiceError(f"{library.name}: {MODEL} has no {name}")
        coefficients[name] = number(match.group(1), kind=f"{MODEL} {name}")

    section = re.search(rf"^\.LIB\s+res_{re.escape(res)}\s*$(.*?)^\.ENDL", corners.read_text(errors="replace"),
                        re.M | re.S | re.I)
    if not section:
        raise SpiceError(f"{corners.name} has no corner res_{res}")
    scale = re.search(r"^\s*\.param\s+res_rpara\s*=\s*(\S+)", section.group(1), re.M | re.I)
    if not scale:
        raise SpiceError(f"{corners.name}: no res_rpara in res_{res}")
    return Metal(coefficients["TC1"], coefficients["TC2"], number(scale.group(1), kind="res_rpara"))


def at_temperature(text, temp_c, metal):
    """Netlist text with every wiring resistor (an R line) at temp_c.

    The kit's resistors are subcircuit calls, so every R line of an extraction is wiring. A line
    that is not exactly name, two nodes and a positive value fails, since a parameter there
    (a TC1 of its own, m=) would be scaled twice or not at all.
    """
    factor = metal.factor(temp_c)
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines and lines[-1].lstrip()[:1] in ("R", "r"):
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(raw)

    rewritten = [f"* wiring at {temp_c:g} C: {MODEL} TC1 {metal.tc1:g}, TC2 {metal.tc2:g}, "
                 f"res_rpara {metal.scale:g}, factor {factor:.6f}"]
    count = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Rr":
            rewritten.append(line)
            continue
        if len(words) != 4:
            raise SpiceError(f"resistor line not read: {line.strip()!r}")
        ohms = number(words[3], "ohm", "resistor value")
        if ohms <= 0:
            raise SpiceError(f"resistor of {words[3]} ohm: {line.strip()!r}")
        rewritten.append(f"{words[0]} {words[1]} {words[2]} {ohms * factor:.9g}")
        count += 1
    return "\n".join(rewritten) + "\n", count


def write_at_temperature(netlist, temp_c, folder, res="typ", models=None):
    """Writes the netlist with its wiring at temp_c into folder and returns the new path."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"no netlist {netlist}")
    text, _ = at_temperature(netlist.read_text(errors="replace"), temp_c, read_metal(res, models))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{netlist.stem}_{temp_c:g}C.spice"
    path.write_text(text)
    return path

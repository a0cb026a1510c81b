"""Device sizes read back from a SPICE netlist."""

import re
from pathlib import Path

from sadl.tech import parse_um

TIES = ("ptap1", "ntap1")


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_um(text):
    """A SPICE length in um: '5u' or '150n', or a bare number in metres ('5e-6')."""
    try:
        return float(text) * 1e6
    except ValueError:
        return parse_um(text)


def subckt_lines(path, cell):
    """Logical lines inside .subckt cell of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    lines, inside, found = [], False, False
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise NetlistError(f"{path.name} has no .subckt {cell}")
    return lines


def read_devices(path, cell):
    """Subcircuit calls of .subckt cell -> {instance: {"model", "w", "l", "ng", "m"}}, sizes in um.
    The kit's substrate and well ties are left out, as the layout draws them at the PCell's size."""
    path = Path(path)
    devices = {}
    for line in subckt_lines(path, cell):
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{path.name}: line not read: {line!r}")
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        plain = [word for word in re.sub(r"\w+\s*=\s*\S+", "", line).split()]
        if plain and plain[-1] in TIES:
            continue
        try:
            devices[words[0][1:]] = {
                "model": plain[-1],
                "w": spice_um(params["w"]),
                "l": spice_um(params["l"]),
                "ng": int(params.get("ng", 1)),
                "m": int(params.get("m", 1)),
            }
        except (KeyError, ValueError, IndexError) as error:
            raise NetlistError(f"{path.name}: device line not read ({error}): {line!r}") from None
    return devices


def size_mismatches(devices, sizes):
    """Differences between netlist devices and {instance: {"w", "l"}} in um, where an instance
    may also give "m" and "ng" (1 where it does not)."""
    problems = []
    for name in sorted(set(devices) | set(sizes)):
        if name not in devices:
            problems.append(f"{name} is not in the netlist")
        elif name not in sizes:
            problems.append(f"{name} is in the netlist only")
        else:
            for key in ("w", "l"):
                if abs(devices[name][key] - sizes[name][key]) > 1e-6:
                    problems.append(f"{name} {key}: netlist {devices[name][key]} um, layout {sizes[name][key]} um")
            for key in ("ng", "m"):
                if devices[name][key] != sizes[name].get(key, 1):
                    problems.append(f"{name} {key}: netlist {devices[name][key]}, layout {sizes[name].get(key, 1)}")
    return problems

"""xschem schematics: device sizes written by instance name, and schematics written from tables."""

import argparse
import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

from sadl import patterns

_INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} [^{]*\{(?P<body>[^}]*)\}", re.M)


class SchematicError(RuntimeError):
    pass


def _format_um(value):
    if not value > 0:
        raise SchematicError(f"not a size: {value!r}")
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def set_sizes(text, sizes):
    """Sets w= and l= of the named MOS instances; every name must be found exactly once."""
    found = set()

    def rewrite(match):
        body = match.group("body")
        name = re.search(r"(?:^|\s)name=(\S+)", body)
        if not name or name.group(1) not in sizes:
            return match.group(0)
        instance = name.group(1)
        if instance in found:
            raise SchematicError(f"instance {instance} appears twice")
        found.add(instance)
        new = body
        for key in ("w", "l"):
            new, count = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={_format_um(sizes[instance][key])}", new)
            if count != 1:
                raise SchematicError(f"instance {instance} has {count} {key}= entries")
        return match.group(0).replace(body, new)

    text = _INSTANCE.sub(rewrite, text)
    missing = sorted(set(sizes) - found)
    if missing:
        raise SchematicError(f"no instance {', '.join(missing)} in the schematic")
    return text


def apply(sizing, folder):
    """Writes the sizes of sizing.json into CELL.sch for every cell it names."""
    cells = json.loads(Path(sizing).read_text())["cells"]
    written = []
    for cell, sizes in cells.items():
        path = Path(folder) / f"{cell}.sch"
        if not path.is_file():
            raise SchematicError(f"no schematic {path}")
        text = path.read_text()
        new = set_sizes(text, sizes)
        if new != text:
            path.write_text(new)
            written.append(path)
    return written


# Schematics written from tables, with a net label on every device terminal and no wires

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
PTAP = "sg13g2_pr/ptap1.sym"
NTAP = "sg13g2_pr/ntap1.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
PIN = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


def _label(x, y, net, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def _header(ports):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (net, direction) in enumerate(ports):
        lines.append(f"C {{{PIN[direction]}}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    return lines


def _ties(lines, ties, below, labels):
    """ptap1 ties, or ntap1 where a tie has a fourth field "ntap1", in rows of 12 under the
    devices; returns the label count."""
    for index, (name, vss, body, *kind) in enumerate(ties):
        model = kind[0] if kind else "ptap1"
        symbol = {"ptap1": PTAP, "ntap1": NTAP}[model]
        x, y = 300 + index % 12 * 200, below + index // 12 * 200
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nmodel={model}\nspiceprefix=X\n"
                     f"w=0.78e-6\nl=0.78e-6\n}}")
        for dy, net in ((-30, vss), (30, body)):
            labels += 1
            lines.append(_label(x, y + dy, net, labels))
    return labels


def schematic(ports, mos, ties):
    """Schematic text from ports as (net, direction), NMOS devices as (name, D, G, S, B, w, l, ng)
    and ptap1 ties as (name, VSS net, body net)."""
    devices = [SimpleNamespace(name=name, kind="nmos", drain=drain, gate=gate, source=source, body=body,
                               w=w, l=l, ng=ng, m=1)
               for name, drain, gate, source, body, w, l, ng in mos]
    return mos_schematic(ports, devices, ties)


def _size_text(value):
    """A size as the schematic carries it: text as given, a number in um formatted."""
    return value if isinstance(value, str) else _format_um(value)


def mos_schematic(ports, devices, ties):
    """Schematic text from ports as (net, direction), devices with name, kind ("nmos" or
    "pmos"), drain, gate, source, body, w and l (in um, or as text), ng and m, and ties as for
    _ties."""
    lines = _header(ports)
    labels = 0
    for index, device in enumerate(devices):
        symbol = {"nmos": NMOS, "pmos": PMOS}[device.kind]
        x, y = 300 + index % 12 * 200, index // 12 * 200
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={device.name}\nl={_size_text(device.l)}\n"
                     f"w={_size_text(device.w)}\nng={device.ng}\nm={device.m}\nmodel=sg13_lv_{device.kind}\n"
                     f"spiceprefix=X\n}}")

        # the PMOS symbol has its drain at the bottom
        drain_y, source_y = (-30, 30) if device.kind == "nmos" else (30, -30)
        for dx, dy, net in ((20, drain_y, device.drain), (-20, 0, device.gate), (20, source_y, device.source),
                            (20, 0, device.body)):
            labels += 1
            lines.append(_label(x + dx, y + dy, net, labels))
    _ties(lines, ties, (len(devices) + 11) // 12 * 200, labels)
    return "\n".join(lines) + "\n"


def rppd_value(w, l, m=1):
    """The rppd symbol's value in ohm for b = 0, w and l in metres. A schematic carries it on
    each instance, because xschem's LVS mode copies the symbol's expr_eng() text into the
    netlist unevaluated and the kit's KLayout deck cannot read that line."""
    w, l = float(w), float(l)
    return (70.0e-6 / w + 260.0 * l / (w + 6.0e-9)) / m


def _two_terminals(lines, symbol, parts, properties, below=0, labels=0):
    """Instances of a two-terminal symbol, parts as (name, upper net, lower net, *sizes) with
    properties(*sizes) giving the text after name=, and a net label on each terminal, in rows of
    12 from the height below. Returns the label count."""
    for index, (name, upper, lower, *sizes) in enumerate(parts):
        x, y = 300 + index % 12 * 120, below + index // 12 * 200
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{properties(*sizes)}}}")
        for dy, net in ((-30, upper), (30, lower)):
            labels += 1
            lines.append(_label(x, y + dy, net, labels))
    return labels


def rppd_schematic(ports, segments, ties, body="sub"):
    """Schematic text of rppd resistors as (name, P net, M net, w, l, m) and ptap1 ties, with a
    net label on every terminal."""
    lines = _header(ports)
    labels = _two_terminals(lines, RPPD, segments, lambda w, l, m: (
        f"w={w}\nl={l}\nmodel=rppd\nbody={body}\nspiceprefix=X\nb=0\nm={m}\nvalue={rppd_value(w, l, m):.1f}\n"))
    _ties(lines, ties, (len(segments) + 11) // 12 * 200, labels)
    return "\n".join(lines) + "\n"


def cmim_lines(capacitors, below=0, labels=0):
    """Schematic lines of cap_cmim capacitors as (name, top net, bottom net, w, l, m), from the
    height below, labels numbered on from labels."""
    lines = []
    _two_terminals(lines, CMIM, capacitors,
                   lambda w, l, m: f"model=cap_cmim\nw={w}\nl={l}\nm={m}\nspiceprefix=X\n", below, labels)
    return lines


def cmim_schematic(ports, capacitors, ties):
    """Schematic text of cap_cmim capacitors as (name, top net, bottom net, w, l, m) and ptap1
    ties, with a net label on every terminal."""
    lines = _header(ports) + cmim_lines(capacitors)
    _ties(lines, ties, (len(capacitors) + 11) // 12 * 200, 2 * len(capacitors))
    return "\n".join(lines) + "\n"


def _unit_devices(sizing_path):
    sizes = json.loads(Path(sizing_path).read_text())["cells"]["dac8_unit"]
    return {name: (f"{sizes[name]['w']:g}u", f"{sizes[name]['l']:g}u") for name in ("M1", "M2")}


def array_schematic(grid, outputs, sizing_path, body="sub"):
    """A flat schematic of dac8_unit on a grid: each position's source and cascode and its ptap1
    from VSS to body. Dummies have every terminal on VSS."""
    size = _unit_devices(sizing_path)
    ports = [(name, "inout") for name in outputs] + [("VBIAS", "in"), ("VCAS", "in"), ("VSS", "inout")]
    mos, ties = [], []
    for row_index, row in enumerate(grid):
        for column, member in enumerate(row):
            tag = f"{row_index}_{column}"
            mid = f"mid_{tag}"
            if member == patterns.DUMMY:
                drain, vbias, vcas = "VSS", "VSS", "VSS"
            else:
                drain, vbias, vcas = member, "VBIAS", "VCAS"
            mos.append((f"M2_{tag}", drain, vcas, mid, body, *size["M2"], 1))
            mos.append((f"M1_{tag}", mid, vbias, "VSS", body, *size["M1"], 1))
            ties.append((f"R_{tag}", "VSS", body))
    return schematic(ports, mos, ties)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes sizing.json's device sizes into the schematics.")
    parser.add_argument("sizing")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        for path in apply(args.sizing, args.folder):
            print(f"sized {path}")
    except (OSError, KeyError, ValueError, SchematicError) as error:
        print(f"xschem sizes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

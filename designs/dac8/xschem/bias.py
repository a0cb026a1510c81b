"""Writes dac8_bias.sch from the device table of sadl.sizing.bias with [bias] of targets.toml and
the unit and feed sizes of sizing.json. `make sizing` reruns it."""

import json
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sadl.sizing import bias  # noqa: E402
from sadl.sizing.switch import Device  # noqa: E402
from sadl.xschem import cmim_lines, mos_schematic  # noqa: E402

SIZING = HERE.parent / "sizing.json"
TARGETS = HERE.parent / "targets.toml"
# The replica's units sit in a ring of dummy units, as in dac8_array: RING_ROWS x RING_COLUMNS
# positions around the replica's REPLICA_ROWS x REPLICA_COLUMNS.
REPLICA_ROWS, REPLICA_COLUMNS = 2, 4
RING_ROWS, RING_COLUMNS = REPLICA_ROWS + 2, REPLICA_COLUMNS + 2
DUMMY_UNITS = RING_ROWS * RING_COLUMNS - REPLICA_ROWS * REPLICA_COLUMNS
# One ptap1 in every unit tile, one beside the diode and level shift, and one ntap1 for the
# PMOS well, as the layout draws them.
UNIT_TAPS = RING_ROWS * RING_COLUMNS + 2


def ties():
    found = [(f"R{index + 1}", "VSS", "sub", "ptap1") for index in range(UNIT_TAPS + 1)]
    return found + [(f"R{UNIT_TAPS + 2}", "VDD", bias.WELL, "ntap1")]


def dummies(unit):
    """Source and cascode of every dummy unit, each terminal on VSS."""
    found = []
    for index in range(1, DUMMY_UNITS + 1):
        found += [Device(f"MX{index}S", "nmos", f"xx{index}", "VSS", "VSS", "sub", unit.source_w, unit.source_l),
                  Device(f"MX{index}C", "nmos", "VSS", "VSS", f"xx{index}", "sub", unit.cascode_w, unit.cascode_l)]
    return found


def text(sizing, table):
    cells = sizing["cells"]["dac8_unit"]
    unit = bias.Unit(cells["M1"]["w"], cells["M1"]["l"], cells["M2"]["w"], cells["M2"]["l"])
    devices = bias.devices(table, unit, sizing["feed"]["w_um"], sizing["feed"]["l_um"]) + dummies(unit)
    body = mos_schematic(bias.PORTS, devices, ties())
    below = ((len(devices) + 11) // 12 + (len(ties()) + 11) // 12 + 1) * 200
    capacitors = [(name, top, "VSS", f"{side:g}e-6", f"{side:g}e-6", count) for name, top, side, count in bias.mims(table)]
    return body + "\n".join(cmim_lines(capacitors, below, 100000)) + "\n"


def write(folder=HERE, sizing=SIZING, targets=TARGETS):
    table = tomllib.loads(Path(targets).read_text()).get("bias")
    path = Path(folder) / f"{bias.CELL}.sch"
    path.write_text(text(json.loads(Path(sizing).read_text()), table))
    return path


def main():
    try:
        write()
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"bias.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

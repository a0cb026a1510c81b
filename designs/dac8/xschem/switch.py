"""Writes dac8_switch1.sch, dac8_switch2.sch, dac8_switch4.sch and dac8_switch8.sch, the switch
cells, from the device table of sadl.sizing.switch with [switch] of targets.toml and the 1 LSB
pair of sizing.json. `make sizing` reruns it."""

import json
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sadl.sizing import switch  # noqa: E402
from sadl.xschem import mos_schematic  # noqa: E402

SIZING = HERE.parent / "sizing.json"
TARGETS = HERE.parent / "targets.toml"
# One ptap1 and one ntap1 in each of the eight slices and in the latch, as the layout draws
# them: each ntap1 ties its own well to VDD, as the kit's LVS deck extracts the wells.
TIES = ([(f"R{index + 1}", "VSS", "sub", "ptap1") for index in range(switch.HEAVIEST + 1)]
        + [(f"R{switch.HEAVIEST + index + 2}", "VDD", switch.well(index), "ntap1")
           for index in range(switch.HEAVIEST + 1)])


def write(folder=HERE, sizing=SIZING, targets=TARGETS):
    pair = json.loads(Path(sizing).read_text())["cells"]["dac8_switch"]["M1"]
    table = tomllib.loads(Path(targets).read_text()).get("switch")
    written = []
    for weight in switch.WEIGHTS:
        devices = switch.devices(weight, table, pair["w"], pair["l"])
        path = Path(folder) / f"{switch.cell_name(weight)}.sch"
        path.write_text(mos_schematic(switch.PORTS, devices, TIES))
        written.append(path)
    return written


def main():
    try:
        write()
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"switch.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

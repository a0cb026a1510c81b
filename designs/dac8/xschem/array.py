"""Writes dac8_array.sch, the flat schematic of the source array, from the placement of
sadl.patterns and the unit's sizes in sizing.json. `make sizing` reruns it."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sadl import patterns  # noqa: E402
from sadl.xschem import array_schematic  # noqa: E402

SIZING = HERE.parent / "sizing.json"
GRID = patterns.with_dummy_ring(patterns.dac8_array())
OUTPUTS = [f"U{index}" for index in range(31)] + ["B2", "B1", "B0", "SPARE"]


def main():
    # The guard ring is a drawn tap, which joins the substrate to VSS, so every unit's ptap1
    # lies between VSS and VSS and the bodies are on VSS.
    (HERE / "dac8_array.sch").write_text(array_schematic(GRID, OUTPUTS, SIZING, body="VSS"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

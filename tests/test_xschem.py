import shutil
from pathlib import Path

import pytest

from sadl.xschem import SchematicError, apply, set_sizes

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "designs" / "dac8" / "xschem" / "dac8_unit.sch"


def _sizes(text, name):
    block = text[text.index(f"{{name={name}\n"):]
    block = block[:block.index("}")]
    return {line.split("=")[0]: line.split("=")[1] for line in block.splitlines() if line[:2] in ("w=", "l=")}


def test_sizes_written_by_instance_name():
    text = SCHEMATIC.read_text()
    new = set_sizes(text, {"M1": {"w": 4.62, "l": 2.31}, "M2": {"w": 3.0, "l": 0.3}})
    assert _sizes(new, "M1") == {"w": "4.62u", "l": "2.31u"}
    assert _sizes(new, "M2") == {"w": "3u", "l": "0.3u"}
    # the tap keeps its own w= and l=
    assert _sizes(new, "R1") == _sizes(text, "R1")
    assert len(new.splitlines()) == len(text.splitlines())


def test_unknown_instance_refused():
    with pytest.raises(SchematicError, match="no instance M9"):
        set_sizes(SCHEMATIC.read_text(), {"M9": {"w": 1.0, "l": 1.0}})


def test_twice_named_instance_refused():
    text = SCHEMATIC.read_text()
    start = text.index("C {sg13g2_pr/sg13_lv_nmos.sym}")
    block = text[start:text.index("}\n", text.index("{name=", start)) + 2]
    with pytest.raises(SchematicError, match="twice"):
        set_sizes(text + block, {"M2": {"w": 1.0, "l": 1.0}})


def test_bad_size_refused():
    with pytest.raises(SchematicError, match="not a size"):
        set_sizes(SCHEMATIC.read_text(), {"M1": {"w": -1.0, "l": 1.0}})


def test_apply_needs_every_schematic(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"cells": {"dac8_unit": {"M1": {"w": 2.0, "l": 1.0}}, "dac8_none": {}}}')
    shutil.copy(SCHEMATIC, tmp_path / "dac8_unit.sch")
    with pytest.raises(SchematicError, match="no schematic"):
        apply(sizing, tmp_path)

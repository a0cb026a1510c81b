"""Layers and design rules of the kit, read from its own technology files."""

import json
import os
import re
from functools import cached_property
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: SADL draws only on {KIT}")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under {root}")
    return path


def parse_um(text):
    """'0.15u', '150n' or a number already in microns -> microns."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([un])\s*", str(text))
    if not match:
        raise ValueError(f"not a length: {text!r}")
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3}[match.group(2)]


class Tech:
    def __init__(self, kit=KIT):
        self.kit = kit
        self.root = kit_root(kit)
        self.klayout = self.root / "libs.tech" / "klayout"
        self.pycell_path = self.klayout / "python"
        self.rules_file = self.pycell_path / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        self.layer_file = self.klayout / "tech" / "sg13g2.lyp"
        for path in (self.rules_file, self.layer_file):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")

    @cached_property
    def params(self):
        return json.loads(self.rules_file.read_text())["techParams"]

    @cached_property
    def layers(self):
        table = {}
        text = self.layer_file.read_text()
        for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            name = re.search(r"<name>(.*?)</name>", block)
            source = re.search(r"<source>\s*(\d+)/(\d+)", block)
            if name and source:
                table[name.group(1)] = (int(source.group(1)), int(source.group(2)))
        if "Metal1.drawing" not in table:
            raise KitError(f"no Metal1 in {self.layer_file}")
        return table

    def layer(self, name):
        """'Metal1' or 'Metal1.pin' -> (layer, datatype)."""
        key = name if "." in name else name + ".drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"layer {name} is not in {self.layer_file.name}") from None

    def rule(self, key):
        try:
            return parse_um(self.params[key])
        except KeyError:
            raise KitError(f"rule {key} is not in {self.rules_file.name}") from None

    @property
    def grid(self):
        return self.rule("grid")

    @property
    def size_grid(self):
        # PCell fingers off the 10 nm grid come out without contacts, so device sizes
        # keep to twice the drawing grid.
        return 2 * self.grid

    def device_limits(self, kind):
        return {
            "w": (self.rule(f"{kind}_minW"), self.rule(f"{kind}_maxW")),
            "l": (self.rule(f"{kind}_minL"), self.rule(f"{kind}_maxL")),
        }

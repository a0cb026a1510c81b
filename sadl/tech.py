"""Layers and design rules of the kit, read from its own technology files."""

import json
import os
import re
from dataclasses import dataclass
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


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parse_si(text):
    """'1.5m', '40p' or '8p' -> the number in SI units."""
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)\s*", str(text))
    if isinstance(text, bool) or not match:
        raise ValueError(f"not a number with an SI prefix: {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


@dataclass(frozen=True)
class CmimRules:
    """The kit's rules of a MiM unit: lengths in um, areas in um2, densities in fF/um2 and fF/um."""

    min_side: float
    max_side: float
    min_area: float
    max_area: float
    space: float               # MIM.b, between MiM plates
    bottom_enclosure: float    # MIM.c, Metal5 around the MiM
    via_enclosure: float       # MIM.d, MiM around Vmim and TopVia1
    top_space: float           # MIM.e, TopMetal1 to a MiM
    via: float                 # TV1.a, also the Vmim cut of the PCell
    via_space: float           # TV1.b
    via_bottom_enclosure: float  # TV1.c, Metal5 around TopVia1
    via_top_enclosure: float   # TV1.d, TopMetal1 around TopVia1
    top_width: float           # TM1.a
    top_metal_space: float     # TM1.b
    area_density: float
    perimeter_density: float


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

    @cached_property
    def cmim(self):
        """MiM rules from the PCell's parameters and the MIM, TV1 and TM1 rules of the kit."""
        try:
            caspec, cpspec = parse_si(self.params["cmim_caspec"]), parse_si(self.params["cmim_cpspec"])
            sides = [round(parse_si(self.params[key]) * 1e6, 6) for key in ("cmim_minLW", "cmim_maxLW")]
        except (KeyError, ValueError) as error:
            raise KitError(f"cmim parameters not read from {self.rules_file.name}: {error}") from None
        return CmimRules(
            min_side=sides[0], max_side=sides[1],
            min_area=float(self.params["Mim_f"]), max_area=float(self.params["Mim_g"]),
            space=self.rule("Mim_b"), bottom_enclosure=self.rule("Mim_c"), via_enclosure=self.rule("Mim_d"),
            top_space=self.rule("Mim_e"), via=self.rule("TV1_a"), via_space=self.rule("TV1_b"),
            via_bottom_enclosure=self.rule("TV1_c"), via_top_enclosure=self.rule("TV1_d"),
            top_width=self.rule("TM1_a"), top_metal_space=self.rule("TM1_b"),
            # F/m2 and F/m in the kit, fF/um2 and fF/um here
            area_density=round(caspec * 1e3, 12), perimeter_density=round(cpspec * 1e9, 12),
        )

    def device_limits(self, kind):
        return {
            "w": (self.rule(f"{kind}_minW"), self.rule(f"{kind}_maxW")),
            "l": (self.rule(f"{kind}_minL"), self.rule(f"{kind}_maxL")),
        }

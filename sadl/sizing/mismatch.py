"""Pelgrom coefficients of the kit's low-voltage MOS devices, read from its mismatch library."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from sadl.tech import kit_root

PARAMETERS = "sg13g2_moslv_mismatch.lib"
USE = "sg13g2_moslv_mod_mismatch.lib"
DEVICES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}

_PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$", re.I)
_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mismatch:
    device: str
    a_vt: float
    a_beta: float
    sigma_dw_um: float
    sigma_dl_um: float
    source: Path

    def sigma(self, w_um, l_um, m=1):
        """One device's sigma of V_TH (V) and relative sigma of its current factor.

        The kit draws W and L of each instance with absolute sigmas that do not shrink with
        area, so they add to the current factor as dW/W and dL/L.
        """
        if w_um <= 0 or l_um <= 0 or m < 1:
            raise ValueError(f"no device of W = {w_um} um, L = {l_um} um, m = {m}")
        area = m * w_um * l_um
        sigma_vt = self.a_vt / math.sqrt(area)
        sigma_beta = math.sqrt(self.a_beta ** 2 / area + (self.sigma_dw_um / w_um) ** 2
                               + (self.sigma_dl_um / l_um) ** 2)
        return sigma_vt, sigma_beta


def models_folder():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no mismatch library {path}")
    return path.read_text()


def read_parameters(path):
    """.param lines of a mismatch library -> {name: float}; a value that is not a plain number fails."""
    values = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        match = _PARAM.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if not _NUMBER.fullmatch(text):
            raise MismatchError(f"{path}:{number}: {name} is not a number: {text!r}")
        value = float(text)
        if name in values and values[name] != value:
            raise MismatchError(f"{path}:{number}: {name} is set twice")
        values[name] = value
    return values


def _subcircuit(text, device, path):
    match = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise MismatchError(f"{path}: no subcircuit {device}")
    return match.group(1)


def check_use(path, device):
    """Confirms that the device subcircuit applies the coefficients in Pelgrom form.

    delvto and factuo take the coefficient over sqrt(m*l*w*1e12), that is over the root of the
    area in um2; w and l take dw and dl as absolute sigmas in metres.
    """
    prefix = DEVICES[device]
    body = re.sub(r"\s+", "", _subcircuit(_read(path), device, path)).lower()
    expected = {
        "delvto": f"delvto='agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),",
        "factuo": f"factuo='agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),",
        "w": f"+w='agauss(w,{prefix}_dw_mm,",
        "l": f"+l='agauss(l,{prefix}_dl_mm,",
    }
    for name, form in expected.items():
        uses = body.count(f"+{name}='")
        found = body.count(form)
        if found == 0 or found != uses:
            raise MismatchError(f"{path}: {device} uses {name} in {uses} places, "
                                f"{found} of them in the form {form}...)")


def read_mismatch(device="sg13_lv_nmos", parameters=None, use=None):
    if device not in DEVICES:
        raise MismatchError(f"no mismatch coefficients known for {device}")
    parameters = Path(parameters) if parameters else models_folder() / PARAMETERS
    use = Path(use) if use else models_folder() / USE
    check_use(use, device)

    values = read_parameters(parameters)
    prefix = DEVICES[device]
    found = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        name = f"{prefix}_{key}_mm"
        if name not in values:
            raise MismatchError(f"{parameters}: {name} is not set")
        if not values[name] > 0:
            raise MismatchError(f"{parameters}: {name} = {values[name]} is not a sigma")
        found[key] = values[name]

    # delvto_mm / sqrt(W L / um2) is a sigma in V, so the coefficient reads in V um
    return Mismatch(device=device, a_vt=found["delvto"], a_beta=found["factuo"],
                    sigma_dw_um=found["dw"] * 1e6, sigma_dl_um=found["dl"] * 1e6, source=parameters)

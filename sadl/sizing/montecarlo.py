"""Monte Carlo of two units that share their bias, with the kit's mismatch models."""

import math
from pathlib import Path

from sadl.sizing.stack import NMOS, device_line
from sadl.spice import SpiceError, read_figures, run


def deck(sizing, corner, samples, seed, source_only=False):
    """Two units, each with its switch half and its output held at the full-scale level.

    With source_only the cascodes and switches are drawn without mismatch (mm_ok = 0).
    """
    unit, switch = sizing["cells"]["dac8_unit"], sizing["cells"]["dac8_switch"]
    bias = sizing["bias"][corner.name]
    level = sizing["stack"][corner.name]["v_ol_v"]
    others = " mm_ok=0" if source_only else ""
    devices = []
    for index in (1, 2):
        devices += [
            device_line(f"a{index}", f"x{index}", "vbias", "0", "0", NMOS, unit["M1"]["w"], unit["M1"]["l"]),
            device_line(f"b{index}", f"s{index}", "vcas", f"x{index}", "0", NMOS,
                        unit["M2"]["w"], unit["M2"]["l"]) + others,
            device_line(f"c{index}", f"o{index}", "vdd", f"s{index}", "0", NMOS,
                        switch["M1"]["w"], switch["M1"]["l"]) + others,
            f"Vo{index} o{index} 0 {level:.6g}",
        ]
    body = "\n".join(devices)
    return f"""* two dac8 units at {corner.name}, mismatch drawn per sample
{corner.model_lines(mismatch=True)}
{body}
Vbias vbias 0 {bias['vbias_v']:.6g}
Vcas vcas 0 {bias['vcas_v']:.6g}
Vdd vdd 0 {corner.vdd:g}

.control
set num_threads=1
setseed {seed}
let count = {samples}
let ratio = vector(count)
let level = vector(count)
let n = 0
while n < count
  reset
  op
  let ratio[n] = i(Vo1) / i(Vo2) - 1
  let level[n] = -(i(Vo1) + i(Vo2)) / 2
  let n = n + 1
end
let pair_sigma = sqrt(mean(ratio * ratio) - mean(ratio) ^ 2)
let unit_mean = mean(level)
print pair_sigma unit_mean
.endc
.end
"""


def unit_sigma(sizing, corner, folder, samples=300, seed=11, source_only=False):
    """sigma(I)/I of one unit, from the spread of the ratio of two units over the samples."""
    if samples < 20:
        raise ValueError(f"{samples} samples are too few for a sigma")
    name = "source_only" if source_only else "unit"
    text = run(deck(sizing, corner, samples, seed, source_only), Path(folder), name)
    values = read_figures(text, ["pair_sigma", "unit_mean"])
    if not values["unit_mean"] > 0:
        raise SpiceError(f"{name}: Monte Carlo figures out of range: {values}")
    return values["pair_sigma"] / math.sqrt(2), values["unit_mean"]

"""Spread of VCAS and VBIAS from dac8_bias's own mismatch: the schematic bias alone at one corner,
IREF of sizing.json, the kit's mismatch models drawn afresh for every sample from one seed.
Prints the mean and sigma of each and the share of samples inside the corner's VCAS window;
nothing is written. A study of the design notes, not a row."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, load_corners, read_figures, run  # noqa: E402

FIGURES = ["vcas_mean", "vcas_sigma", "vbias_mean", "vbias_sigma", "inside"]


def deck(corner, sizing, netlist, samples, seed):
    low, high = sizing["bias"][corner.name]["vcas_window_v"]
    return f"""* dac8_bias at {corner.name}, mismatch drawn per sample
{corner.model_lines(mismatch=True)}
.include {netlist}
Vdd vdd 0 {corner.vdd:g}
Iref vdd iref {sizing['reference']['iref_a']:g}
Xbias iref vbias vcas vdd 0 dac8_bias
.nodeset v(iref)={sizing['bias'][corner.name]['vbias_v'] + 0.45:.4g} v(vbias)={sizing['bias'][corner.name]['vbias_v']:.4g} v(vcas)={sizing['bias'][corner.name]['vcas_v']:.4g}

.control
set num_threads=1
setseed {seed}
let count = {samples}
let vc = vector(count)
let vb = vector(count)
let n = 0
while n < count
  reset
  op
  let vc[n] = v(vcas)
  let vb[n] = v(vbias)
  let n = n + 1
end
let vcas_mean = mean(vc)
let vcas_sigma = sqrt(mean(vc * vc) - vcas_mean ^ 2)
let vbias_mean = mean(vb)
let vbias_sigma = sqrt(mean(vb * vb) - vbias_mean ^ 2)
let inside = mean((vc ge {low:.6g}) * (vc le {high:.6g}))
print vcas_mean vcas_sigma vbias_mean vbias_sigma inside
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--folder", default=str(ROOT / "build" / "vcas_mc"))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
        corner = load_corners(ROOT / "signoff" / "dac8.limits.toml")[args.corner]
        netlist = ROOT / "build" / "netlist" / "dac8_bias.spice"
        if not netlist.is_file():
            raise SpiceError(f"no netlist {netlist}")
        found = read_figures(run(deck(corner, sizing, netlist, args.samples, args.seed),
                                 Path(args.folder) / args.corner), FIGURES)
    except (OSError, KeyError, SpiceError) as error:
        print(f"vcas_mc.py: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

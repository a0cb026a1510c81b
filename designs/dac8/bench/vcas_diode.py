"""V_GS of a diode-connected sg13_lv_nmos carrying one LSB, over W and L at the three corners,
against sizing.json's VCAS window: the study behind the VCAS diode's finger in [bias] of
targets.toml. Prints a table; nothing is written."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from sadl.spice import SpiceError, load_corners, read_figures, run  # noqa: E402

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTHS_UM = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.7, 1.0)


def deck(corner, points, current_a):
    lines = [f"* VCAS diode study at {corner.name}", corner.model_lines()]
    for index, (w, l) in enumerate(points):
        lines += [f"X{index} d{index} d{index} 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1 m=1",
                  f"I{index} 0 d{index} {current_a:g}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let v{index} = v(d{index})\nprint v{index}" for index in range(len(points))]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    sizing = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
    corners = load_corners(ROOT / "signoff" / "dac8.limits.toml")
    points = [(w, l) for l in LENGTHS_UM for w in WIDTHS_UM]
    names = [f"v{index}" for index in range(len(points))]
    try:
        levels = {name: read_figures(run(deck(corner, points, sizing["cell"]["unit_a"]),
                                         ROOT / "build" / "vcas_diode" / name), names)
                  for name, corner in corners.items()}
    except SpiceError as error:
        print(f"vcas_diode.py: {error}", file=sys.stderr)
        return 1

    print("| W (um) | L (um) | " + " | ".join(f"{name} (V)" for name in corners) + " | inside every window |")
    print("| --- | --- | " + " | ".join("---" for _ in corners) + " | --- |")
    for index, (w, l) in enumerate(points):
        values = {name: levels[name][f"v{index}"] for name in corners}
        inside = all(low <= values[name] <= high
                     for name, (low, high) in ((name, sizing["bias"][name]["vcas_window_v"]) for name in corners))
        print(f"| {w:g} | {l:g} | " + " | ".join(f"{values[name]:.3f}" for name in corners)
              + f" | {'yes' if inside else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

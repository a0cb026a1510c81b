"""Renders the GDS of demo cells to PNG pictures for the design notes."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.lay as lay  # noqa: E402

from sadl.tech import KitError, Tech  # noqa: E402

WIDTH = 1200
HEIGHT = 800


def render(gds, png, layer_file):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renders build/gds/CELL.gds to doc/images/CELL.png.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the GDS files")
    parser.add_argument("--images", default=str(ROOT / "doc" / "images"), help="folder of the pictures")
    args = parser.parse_args(argv)

    # every GDS is checked before any picture is written
    sources = {cell: Path(args.gds) / f"{cell}.gds" for cell in args.cells}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        print(f"pictures.py: no GDS at {', '.join(missing)}; run make gds first", file=sys.stderr)
        return 1
    try:
        layer_file = Tech().layer_file
    except KitError as error:
        print(f"pictures.py: {error}", file=sys.stderr)
        return 1

    images = Path(args.images)
    images.mkdir(parents=True, exist_ok=True)
    for cell, gds in sources.items():
        png = images / f"{cell}.png"
        render(gds, png, layer_file)
        print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

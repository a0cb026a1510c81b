"""Kit PCells placed by name, with their terminals found on the drawn layers."""

import argparse
import contextlib
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sadl.tech import KitError, Tech, parse_um

LIBRARY = "SG13_dev"
BUILD = Path(os.environ.get("SADL_BUILD", Path(__file__).resolve().parents[1] / "build"))


def load_library(tech):
    """Registers SG13_dev once per process, without the KLayout GUI."""
    if LIBRARY in db.Library.library_names():
        return
    for path in (tech.pycell_path, tech.pycell_path / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The kit writes each preprocessed PCell module under the temporary folder by a fixed
    # name, so parallel builds need a folder each. No .pyc may land in the kit.
    BUILD.mkdir(parents=True, exist_ok=True)
    sys.pycache_prefix = str(BUILD / "pycache")
    private = tempfile.mkdtemp(prefix="pcell-", dir=BUILD)
    tempfile.tempdir = private
    try:
        with _quiet_psutil_warning():
            import sg13g2_pycell_lib  # noqa: F401  registers the library
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    if LIBRARY not in db.Library.library_names():
        raise RuntimeError(f"{LIBRARY} did not register from {tech.pycell_path}")


@contextlib.contextmanager
def _quiet_psutil_warning():
    """Drops the kit's 'psutil not found' warnings, which KLayout's logger prints on file
    descriptor 1 once per PCell module, and passes anything else on. psutil stays out of the
    venv because with it the kit's #ifdef blocks follow the names of the parent processes."""
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile(mode="w+b") as capture:
        os.dup2(capture.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            capture.seek(0)
            for line in capture.read().decode(errors="replace").splitlines():
                if "Python package 'psutil' not found" not in line:
                    print(line)


def new_layout(tech):
    load_library(tech)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    # Every layer of the kit is registered first, in number order. Otherwise a PCell's layers
    # take indexes in the order that the kit's library first met them in this process, and the
    # GDS, written layer by layer, depends on what was drawn before.
    for number, datatype in sorted(set(tech.layers.values())):
        layout.layer(db.LayerInfo(number, datatype))
    return layout


def size_string(tech, kind, name, value, fingers=1):
    """Checks a W or L in microns and gives the PCell's string form. W is the total over the
    fingers, and the kit's limits hold for one finger."""
    low, high = tech.device_limits(kind)[name]
    each = value / fingers if name == "w" else value
    for size in (value, each):
        steps = size / tech.size_grid
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{kind} {name}={size} um is off the {tech.size_grid * 1000:.0f} nm grid")
    if not low - 1e-9 <= each <= high + 1e-9:
        raise ValueError(f"{kind} {name}={each} um per finger is outside {low} to {high} um")
    return f"{round(value / tech.size_grid) * tech.size_grid:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass
class Device:
    """A placed PCell. Terminal boxes are in um, in the parent cell's frame."""

    kind: str
    instance: db.Instance
    terminals: dict = field(default_factory=dict)

    def box(self, terminal, index=0):
        return self.terminals[terminal][index]

    @property
    def bbox(self):
        return self.instance.dbbox()


def _boxes(layout, cell, tech, layer, trans):
    index = layout.find_layer(*tech.layer(layer))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((p.bbox().to_dtype(layout.dbu).transformed(trans) for p in region.each()),
                  key=lambda b: (b.left, b.bottom))


def _mos_terminals(layout, pcell, tech, trans):
    activ = _boxes(layout, pcell, tech, "Activ", trans)
    gates = [b for b in _boxes(layout, pcell, tech, "GatPoly", trans)]
    stripes = _boxes(layout, pcell, tech, "Metal1", trans)
    if not activ or not gates or len(stripes) != len(gates) + 1:
        raise RuntimeError(f"unexpected PCell drawing for {pcell.name}: "
                           f"{len(stripes)} Metal1 stripes for {len(gates)} gates")

    # Stripes alternate source and drain from the left, as the PCell draws them. The body
    # is the well where the PCell draws one (pmos), else the Activ over the substrate.
    well = _boxes(layout, pcell, tech, "NWell", trans)
    return {
        "S": stripes[0::2],
        "D": stripes[1::2],
        "G": gates,
        "B": well[:1] or activ[:1],
    }


def _pcell(layout, tech, kind, params):
    strings = {}
    fingers = int(params.get("ng", 1))
    for name, value in params.items():
        if kind in ("nmos", "pmos") and name in ("w", "l"):
            value = parse_um(value) if isinstance(value, str) else value
            strings[name] = size_string(tech, kind, name, value, fingers)
        else:
            strings[name] = str(value)
    pcell = layout.create_cell(kind, LIBRARY, strings)
    if pcell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {kind}")
    return pcell


def footprint(layout, tech, kind, **params):
    """Bounding box in um of a PCell at the origin, before it is placed."""
    return _pcell(layout, tech, kind, params).dbbox()


def place(cell, tech, kind, x=0.0, y=0.0, **params):
    """Places nmos, pmos, ptap1, ntap1, rppd or cmim at (x, y) um. W and L are in um or strings such
    as '1.4u'; ng and the other parameters pass to the PCell as strings.

    A cmim's terminals are PLUS (the top plate's TopMetal1), MINUS (the bottom plate's Metal5)
    and C (the MIM between them), as the kit names its pins."""
    layout = cell.layout()
    pcell = _pcell(layout, tech, kind, params)
    trans = db.DCplxTrans(1.0, 0, False, x, y)
    instance = cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
    device = Device(kind, instance)

    if kind in ("nmos", "pmos"):
        device.terminals = _mos_terminals(layout, pcell, tech, trans)
    elif kind in ("ptap1", "ntap1"):
        device.terminals = {"B": _boxes(layout, pcell, tech, "Metal1", trans)[:1]}
    elif kind == "rppd":
        heads = sorted(_boxes(layout, pcell, tech, "Metal1", trans), key=lambda box: box.bottom)
        body = _boxes(layout, pcell, tech, "PolyRes", trans)
        if len(heads) != 2 or len(body) != 1:
            raise RuntimeError(f"unexpected PCell drawing for {pcell.name}: {len(heads)} Metal1 heads "
                               f"and {len(body)} PolyRes bodies")
        device.terminals = {"1": heads[:1], "2": heads[1:], "R": body}
    elif kind == "cmim":
        plates = {name: _boxes(layout, pcell, tech, layer, trans)
                  for name, layer in (("PLUS", "TopMetal1"), ("MINUS", "Metal5"), ("C", "MIM"))}
        if any(len(boxes) != 1 for boxes in plates.values()):
            raise RuntimeError(f"unexpected PCell drawing for {pcell.name}: "
                               + ", ".join(f"{len(boxes)} {name}" for name, boxes in plates.items()))
        device.terminals = plates
    else:
        raise ValueError(f"no terminal finder for {kind}")
    return device


def write_gds(layout, top, path):
    """Writes top and its subcells, without time stamps so that two builds are equal."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(top.cell_index())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return path


def generator_main(cells, description, argv=None):
    """Command line of a layout generator: CELL -o FILE [--kit KIT]. cells maps each name to a
    function of (layout, tech) that draws the cell and returns it. Nothing is written on an error."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell", choices=sorted(cells))
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        tech = Tech(args.kit)
        layout = new_layout(tech)
        write_gds(layout, cells[args.cell](layout, tech), args.output)
    except (KitError, ValueError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def tech():
    from sadl.tech import Tech
    return Tech()


def _layout_module(design):
    """designs/DESIGN/layout.py as a module."""
    spec = importlib.util.spec_from_file_location(f"{design}_layout", ROOT / "designs" / design / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def generator():
    return _layout_module("dac8")


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    """Sets the SIGNOFF_* variables of a tt run on a netlist, as `signoff run` does for a command
    bench, with a header of the tt models."""
    def setup(netlist):
        from sadl.spice import load_corners
        corner = load_corners(ROOT / "signoff" / "sadl.toml")["tt"]
        header = tmp_path / "header.spice"
        header.write_text(corner.model_lines() + f".param vdd={corner.vdd:g}\n")
        monkeypatch.setenv("SIGNOFF_CORNER", corner.name)
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return setup


@pytest.fixture(scope="session")
def sadl_generator():
    return _layout_module("sadl")


@pytest.fixture
def garbled_gds(tmp_path):
    """Three files that are not a readable GDS: noise after a GDS header, a real GDS cut short
    by 40 bytes, and text."""
    def make(real):
        noise = tmp_path / "noise.gds"
        noise.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        cut = tmp_path / "cut.gds"
        cut.write_bytes(Path(real).read_bytes()[:-40])
        text = tmp_path / "text.gds"
        text.write_text("not a layout\n")
        return noise, cut, text
    return make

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


@pytest.fixture(scope="session")
def generator():
    spec = importlib.util.spec_from_file_location("dac8_layout", ROOT / "designs" / "dac8" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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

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

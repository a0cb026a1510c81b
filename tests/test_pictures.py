import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PICTURES = ROOT / "doc" / "pictures.py"
GENERATOR = ROOT / "designs" / "sadl" / "layout.py"


def _pictures(*args):
    return subprocess.run([sys.executable, str(PICTURES), *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=300)


def test_missing_gds_fails(tmp_path):
    gds, images = tmp_path / "gds", tmp_path / "images"
    gds.mkdir()
    run = _pictures("sadl_mirror", "--gds", str(gds), "--images", str(images))
    assert run.returncode == 1
    assert f"no GDS at {gds / 'sadl_mirror.gds'}" in run.stderr
    assert not images.exists()


def test_picture_size(tmp_path):
    gds = tmp_path / "sadl_mirror.gds"
    made = subprocess.run([sys.executable, str(GENERATOR), "sadl_mirror", "-o", str(gds)],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert made.returncode == 0, made.stderr
    run = _pictures("sadl_mirror", "--gds", str(tmp_path), "--images", str(tmp_path))
    assert run.returncode == 0, run.stderr

    # width and height are the first two words of the PNG header chunk
    png = (tmp_path / "sadl_mirror.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(png[16:20], "big"), int.from_bytes(png[20:24], "big")) == (1200, 800)
    assert len(png) < 200_000

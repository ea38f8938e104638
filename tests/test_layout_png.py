import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from matplotlib import image

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"


def draw(folder):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    gds = folder / "fet4.gds"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASES / "fet4.tcl")],
                            cwd=folder, env=os.environ | {"FET4_GDS": str(gds)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return gds


def render(*arguments):
    return subprocess.run([sys.executable, "-m", "rtwo.layout_png", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_picture_of_the_test_device(tmp_path):
    png = tmp_path / "fet4.png"
    result = render(draw(tmp_path), "fet4", png)
    assert result.returncode == 0, result.stderr

    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    # the cell spans 3.71 um by 4.39 um, so the height takes the long side
    assert struct.unpack(">II", data[16:24]) == (761, 900)
    assert len(data) < 100_000

    pixels = image.imread(png)[:, :, :3]
    colours = numpy.unique((pixels * 255).round().reshape(-1, 3), axis=0)
    assert len(colours) >= 6


def test_missing_file_fails(tmp_path):
    png = tmp_path / "absent.png"
    result = render(tmp_path / "absent.gds", "fet4", png)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not png.exists()


def test_missing_cell_fails(tmp_path):
    png = tmp_path / "absent.png"
    result = render(draw(tmp_path), "absent", png)
    assert result.returncode != 0
    assert "has no cell absent" in result.stderr
    assert not png.exists()

"""Layout picture from small GDS files of known shapes"""

import subprocess
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "plot_layout.py"

# Metal1 10 x 4 um and Metal2 2 x 2 um inside it, optionally a second top cell or only an unplotted layer
MAKER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")
if sys.argv[2] == "unplotted":
    top.shapes(layout.layer(99, 0)).insert(db.DBox(0, 0, 10, 4))
else:
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 4))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(4, 1, 6, 3))
if sys.argv[2] == "two_tops":
    layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[1])
"""


def make_gds(python, folder, kind):
    gds = folder / f"{kind}.gds"
    subprocess.run([python, "-c", MAKER, str(gds), kind], check=True)
    return gds


def plot(python, gds, png):
    return subprocess.run([python, str(SCRIPT), str(gds), str(png)], capture_output=True, text=True)


def test_picture_is_800_px_wide_with_each_layer_in_its_colour(klayout_python, tmp_path):
    png = tmp_path / "block.png"
    result = plot(klayout_python, make_gds(klayout_python, tmp_path, "plain"), png)
    print(result.stderr)
    assert result.returncode == 0
    pixels = matplotlib.image.imread(png)[:, :, :3]
    height, width = pixels.shape[:2]
    print(f"{width} x {height} px")
    assert width == 800
    assert 0.4 * width < height < 0.6 * width

    def share(colour):
        target = np.array([(colour >> shift & 0xFF) / 255 for shift in (16, 8, 0)])
        return np.mean(np.all(np.abs(pixels - target) < 0.02, axis=2))

    metal1, metal2, title = share(0x1F77B4), share(0xFF7F0E), share(0x000000)
    print(f"metal1 {metal1:.3f}, metal2 {metal2:.3f}, title {title:.3f}")
    assert metal1 > 0.01 and metal2 > 0.002 and title > 0.002

    # the title sits above the drawing, so black lies only in the top rows
    black = np.nonzero(np.all(pixels < 0.02, axis=2))[0]
    assert black.max() < 0.2 * height


def test_missing_or_unusable_layouts_fail(klayout_python, tmp_path):
    layouts = [tmp_path / "absent.gds"] + [make_gds(klayout_python, tmp_path, kind) for kind in ("unplotted", "two_tops")]
    for gds in layouts:
        result = plot(klayout_python, gds, tmp_path / "out.png")
        print(result.stderr.strip())
        assert result.returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert plot(klayout_python, garbled, tmp_path / "out.png").returncode != 0

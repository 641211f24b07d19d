"""EXTBlock over resistors in small GDS files"""

import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "gds_extblock.py"

# A resistor cell as Magic writes it (PolyRes under a wider SalBlock, and a SalBlock elsewhere
# with no resistor), placed twice in a top cell, or one with no SalBlock, or no resistor at all
MAKER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
resistor = layout.create_cell("rppd_ABC")
kind = sys.argv[2]
if kind != "plain":
    resistor.shapes(layout.layer(128, 0)).insert(db.DBox(-0.25, -0.8, 0.25, 0.8))
if kind != "bare":
    resistor.shapes(layout.layer(28, 0)).insert(db.DBox(-0.45, -0.8, 0.45, 0.8))
top.shapes(layout.layer(28, 0)).insert(db.DBox(5, 5, 6, 6))
top.shapes(layout.layer(8, 0)).insert(db.DBox(-1, -1, 8, 8))
for x in (0, 3):
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(x, 0)))
layout.write(sys.argv[1])
"""

# Each cell's EXTBlock boxes, one line each
READER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
index = layout.find_layer(111, 0)
for cell in layout.each_cell():
    shapes = [] if index is None else [str(shape.dbbox()) for shape in cell.shapes(index).each()]
    print(cell.name, len(shapes), " ".join(shapes))
"""


def make_gds(python, folder, kind):
    gds = folder / f"{kind}.gds"
    subprocess.run([python, "-c", MAKER, str(gds), kind], check=True)
    return gds


def extblock(python, gds):
    text = subprocess.run([python, "-c", READER, str(gds)], check=True, capture_output=True, text=True).stdout
    return {words[0]: words[1:] for words in (line.split(" ", 2) for line in text.splitlines())}


def run(python, gds):
    return subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True)


def test_extblock_copies_the_resistors_salblock_in_its_own_cell_once(klayout_python, tmp_path):
    gds = make_gds(klayout_python, tmp_path, "resistor")
    result = run(klayout_python, gds)
    print(result.stderr.strip())
    assert result.returncode == 0 and "in 1 resistor cells" in result.stderr
    found = extblock(klayout_python, gds)
    print(found)
    assert found["rppd_ABC"] == ["1", "(-0.45,-0.8;0.45,0.8)"]
    assert found["top"] == ["0", ""]
    again = run(klayout_python, gds)
    assert again.returncode == 0 and "in 0 resistor cells" in again.stderr
    assert extblock(klayout_python, gds)["rppd_ABC"][0] == "1"


def test_layout_without_resistors_is_left_alone(klayout_python, tmp_path):
    gds = make_gds(klayout_python, tmp_path, "plain")
    before = gds.read_bytes()
    result = run(klayout_python, gds)
    assert result.returncode == 0 and "in 0 resistor cells" in result.stderr
    assert gds.read_bytes() == before


def test_resistor_without_salblock_missing_or_garbled_layouts_fail(klayout_python, tmp_path):
    bare = make_gds(klayout_python, tmp_path, "bare")
    result = run(klayout_python, bare)
    print(result.stderr.strip())
    assert result.returncode != 0 and "rppd_ABC" in result.stderr
    assert run(klayout_python, tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert run(klayout_python, garbled).returncode != 0

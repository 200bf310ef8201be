"""tools/check_implants.py on small layouts drawn here with known implant enclosures, and on
the decap drawn as it is and with the planted patch tests/faults/decap_end_psdm.patch.

The layouts are drawn and checked by $PYTHON_EXE, which has the klayout module;
without it these tests fail, as the check itself would.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "tools" / "check_implants.py"

# Each case: boxes in nm as (layer, x1, y1, x2, y2), and the misses the check must print.
CASES = {
    # a p-tap with psdm flush on all four sides: every edge is short
    "flush_tap": ([("tap", 0, 0, 410, 2000), ("psdm", 0, 0, 410, 2000)], 4),
    # the same tap with psdm 0.125 um beyond every edge
    "enclosed_tap": ([("tap", 0, 0, 410, 2000), ("psdm", -125, -125, 535, 2125)], 0),
    # 0.12 um on the right edge only
    "short_right": ([("tap", 0, 0, 410, 2000), ("psdm", -125, -125, 530, 2125)], 1),
    # n-diff butting a p-tap, each implant flush at the butting edge and 0.125 um elsewhere
    "butted": ([("diff", 0, 0, 1000, 2000), ("nsdm", -125, -125, 1000, 2125),
                ("tap", 1000, 0, 1410, 2000), ("psdm", 1000, -125, 1535, 2125)], 0),
    # a row-end tap as the planted decap patch leaves it: butting n-diff on its right, psdm flush on its free left edge
    "free_end": ([("tap", 0, 0, 410, 2000), ("psdm", 0, -125, 410, 2125),
                  ("diff", 410, 0, 1000, 2000), ("nsdm", 410, -125, 1125, 2125)], 1),
    # n-diff with nsdm 0.1 um short at the top
    "short_nsdm": ([("diff", 0, 0, 1000, 2000), ("nsdm", -125, -125, 1125, 2025)], 1),
}

DRAW = """
import sys
import klayout.db as db
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in sys.stdin.read().splitlines():
    name, *numbers = line.split()
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*map(int, numbers)))
layout.write(sys.argv[1])
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set: the check needs a Python with the klayout module"
    return path


def draw(path, boxes):
    text = "\n".join(" ".join(str(word) for word in box) for box in boxes)
    subprocess.run([python_exe(), "-c", DRAW, str(path)], input=text, text=True, check=True)


def run_check(*paths):
    return subprocess.run([python_exe(), str(CHECK), *map(str, paths)], capture_output=True, text=True)


def test_cases(tmp_path):
    for name, (boxes, expected) in CASES.items():
        path = tmp_path / f"{name}.gds"
        draw(path, boxes)
        result = run_check(path)
        misses = [line for line in result.stdout.splitlines() if "encloses active by less" in line]
        assert len(misses) == expected, f"{name}: {result.stdout}"
        assert result.returncode == (1 if expected else 0), f"{name}: {result.stdout}{result.stderr}"
        assert result.stdout.splitlines()[-1] == f"{path}: {expected} implant enclosure misses"


def test_short_edge_is_located(tmp_path):
    path = tmp_path / "short_right.gds"
    draw(path, CASES["short_right"][0])
    line = run_check(path).stdout.splitlines()[0]
    assert "psd.5a/5b" in line and "2.000 um of the edge at (0.410, 1.000) has 0.120 um" in line, line


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    result = run_check(path)
    assert result.returncode == 1
    assert "can't be read" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 1, result.stdout + result.stderr


def draw_decap(tmp_path, patch=None):
    """The decap drawn by a copy of its script, with a planted patch applied to the copy."""
    copy = tmp_path / "copy"
    (copy / "tools").mkdir(parents=True)
    shutil.copy(ROOT / "tools" / "draw_decap.py", copy / "tools")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    gds = tmp_path / "ldo_decap.gds"
    subprocess.run([python_exe(), str(copy / "tools" / "draw_decap.py"), "--netlist", str(ROOT / "circuits" / "ldo.spice"),
                    "--gds", str(gds)], check=True, capture_output=True)
    return gds


def test_decap_as_drawn(tmp_path):
    result = run_check(draw_decap(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr


def test_decap_without_its_row_end_psdm(tmp_path):
    result = run_check(draw_decap(tmp_path, ROOT / "tests" / "faults" / "decap_end_psdm.patch"))
    assert result.returncode == 1
    # four rows, a free tap edge at each end
    assert result.stdout.splitlines()[-1].endswith(": 8 implant enclosure misses"), result.stdout

"""Rule script tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, NSD, PSD, METAL1, METAL2 = (1, 0), (7, 0), (14, 0), (8, 0), (10, 0)


def write(path, boxes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths):
    print(f"running the rule script on {len(paths)} files", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result.returncode, figures


def tie_and_nplus(gap):
    """A ptap and a 0.5 um N+ area gap um to its right."""
    ptap = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)]
    nplus = [(ACTIV, 1 + gap, 0, 1.5 + gap, 0.5), (NSD, 0.8 + gap, -0.2, 1.7 + gap, 0.7)]
    return ptap + nplus


def test_nplus_beyond_reach(tmp_path):
    code, figures = run(write(tmp_path / "far.gds", tie_and_nplus(21.0)))
    assert code == 0
    assert figures["lu_b_violations"] == 1


def test_nplus_within_reach(tmp_path):
    code, figures = run(write(tmp_path / "near.gds", tie_and_nplus(19.0)))
    assert code == 0
    assert figures["lu_b_violations"] == 0


def wide_metal1(gap):
    """A 1 um Metal1 line and a narrow neighbour gap um away over a 2 um run."""
    return [(METAL1, 0, 0, 1, 2), (METAL1, 1 + gap, 0, 1.2 + gap, 2)]


def test_metal1_wide_too_close(tmp_path):
    code, figures = run(write(tmp_path / "m1_close.gds", wide_metal1(0.21)))
    assert code == 0
    assert figures["wide_spacing_violations"] == 1


def test_metal1_wide_clear(tmp_path):
    code, figures = run(write(tmp_path / "m1_clear.gds", wide_metal1(0.23)))
    assert code == 0
    assert figures["wide_spacing_violations"] == 0


def test_metal2_very_wide(tmp_path):
    boxes = [(METAL2, 0, 0, 12, 12), (METAL2, 12.5, 0, 12.8, 12)]
    code, figures = run(write(tmp_path / "m2_wide.gds", boxes))
    assert code == 0
    assert figures["wide_spacing_violations"] == 1


def test_missing_gds_fails(tmp_path):
    present = write(tmp_path / "present.gds", wide_metal1(0.23))
    code, figures = run(present, tmp_path / "missing.gds")
    assert code != 0
    assert not figures

"""tools/wide_space.py on small layouts drawn here: rule Mn.f of the SG13G2 layout rules,
section 5.17 (0.6 um beside a line wider than 10 um over a run of more than 10 um)."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "wide_space.py"
spec = importlib.util.spec_from_file_location("wide_space", TOOL)
wide_space = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_space)

METAL3 = (30, 0)
METAL2 = (10, 0)
# two 30 by 12 um Metal3 plates 0.3 um apart
CLOSE = [(0, 0, 30, 12), (0, 12.3, 30, 24.3)]


def draw(path, boxes, layer=METAL3):
    """Writes one cell with the given boxes (um: x1, y1, x2, y2) on one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    index = layout.layer(*layer)
    for x1, y1, x2, y2 in boxes:
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def spaces(path):
    results, dbu = wide_space.check(path)
    return {name: sorted(round(pair.distance() * dbu, 3) for pair in pairs)
            for name, pairs in results.items() if pairs}


def test_two_wide_plates_too_close_are_one_space(tmp_path):
    gds = draw(tmp_path / "close.gds", CLOSE)
    assert spaces(gds) == {"Metal3": [0.3]}


def test_wide_plates_at_the_rule_pass(tmp_path):
    gds = draw(tmp_path / "apart.gds", [(0, 0, 30, 12), (0, 12.6, 30, 24.6)])
    assert spaces(gds) == {}


def test_lines_no_wider_than_ten_um_pass(tmp_path):
    # 8 um and exactly 10 um high, 0.3 um apart over 30 um
    gds = draw(tmp_path / "narrow.gds", [(0, 0, 30, 8), (0, 8.3, 30, 18.3)])
    assert spaces(gds) == {}


def test_a_short_run_passes(tmp_path):
    # both plates wide, side by side over 8 um only
    gds = draw(tmp_path / "short.gds", [(0, 0, 12, 12), (4, 12.3, 16, 24.3)])
    assert spaces(gds) == {}


def test_a_wide_plate_beside_a_narrow_line_is_a_space(tmp_path):
    gds = draw(tmp_path / "beside.gds", [(0, 0, 30, 12), (0, 12.4, 30, 13.4)], METAL2)
    assert spaces(gds) == {"Metal2": [0.4]}


def test_the_command_fails_on_a_space_and_on_no_layout(tmp_path):
    gds = draw(tmp_path / "close.gds", CLOSE)
    run = subprocess.run([sys.executable, str(TOOL), str(gds)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "Metal3 at (15.000, 12.150) um: 0.300 um apart" in run.stdout
    missing = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.gds")],
                             capture_output=True, text=True)
    assert missing.returncode == 2

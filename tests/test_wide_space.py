import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import wide_space  # noqa: E402

LAYERS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}


def write_gds(path, boxes):
    """boxes: (metal, x1, y1, x2, y2) in um. Every metal gets a lone square far away, so none is empty."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for metal, layer in LAYERS.items():
        top.shapes(layout.layer(*layer)).insert(db.DBox(100 * metal, 100, 100 * metal + 2, 102))
    for metal, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[metal])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def pair(metal, below_width, above_width, gap, run=2.0):
    # two lines one above the other, facing over `run` um
    return [(metal, 0, -below_width, run, 0), (metal, 0, gap, run, gap + above_width)]


@pytest.mark.parametrize("gap, found", [(0.235, 1), (0.245, 0), (0.12, 1)])
def test_two_wide_metal2_lines_against_024(tmp_path, gap, found):
    assert wide_space.check(write_gds(tmp_path / "a.gds", pair(2, 1.85, 1.85, gap)), "top") == found


@pytest.mark.parametrize("below, above", [(1.0, 0.3), (0.3, 1.0)])
def test_one_wide_line_is_enough_in_either_order(tmp_path, below, above):
    assert wide_space.check(write_gds(tmp_path / "a.gds", pair(3, below, above, 0.23)), "top") == 1


def test_two_narrow_lines_are_not_held_to_024(tmp_path):
    assert wide_space.check(write_gds(tmp_path / "a.gds", pair(4, 0.3, 0.3, 0.23)), "top") == 0


@pytest.mark.parametrize("run, found", [(0.9, 0), (1.1, 1)])
def test_a_run_of_1_um_or_less_is_not_held(tmp_path, run, found):
    assert wide_space.check(write_gds(tmp_path / "a.gds", pair(5, 1.0, 1.0, 0.23, run)), "top") == found


@pytest.mark.parametrize("metal, found", [(1, 0), (2, 1)])
def test_metal1_asks_022_and_metal2_024(tmp_path, metal, found):
    assert wide_space.check(write_gds(tmp_path / "a.gds", pair(metal, 1.0, 1.0, 0.23)), "top") == found


@pytest.mark.parametrize("gap, found", [(0.55, 1), (0.65, 0)])
def test_lines_wider_than_10_um_ask_06(tmp_path, gap, found):
    boxes = pair(2, 12.0, 12.0, gap, run=12.0)
    assert wide_space.check(write_gds(tmp_path / "a.gds", boxes), "top") == found


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        wide_space.check(str(tmp_path / "none.gds"), "top")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(Exception):
        wide_space.check(str(path), "top")


def test_a_missing_metal_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*LAYERS[1])).insert(db.DBox(0, 0, 2, 2))
    layout.write(str(tmp_path / "one.gds"))
    with pytest.raises(SystemExit):
        wide_space.check(str(tmp_path / "one.gds"), "top")


def test_a_plate_raised_10_nm_under_the_dummy_metal2_is_found(tmp_path, capsys):
    if not shutil.which("magic"):
        pytest.fail("magic is not installed")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    shutil.copy(ROOT / "Makefile", tmp_path)
    for command in (["patch", "-p1", "-i", str(ROOT / "tests/faults/plate_near_dummy_metal2.patch")],
                    ["make", "layout"]):
        done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert wide_space.check(str(tmp_path / "build/layout/lna_core.gds"), "lna_core") == 2
    assert "M2.e: 2 below 0.24 um at (-5.800, 5.307), (92.800, 5.307)" in capsys.readouterr().out

import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "tap_check.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def box(layout, cell, key, x1, y1, x2, y2):
    cell.shapes(layout.layer(*key)).insert(db.DBox(x1, y1, x2, y2))


def tap(layout, cell, x, y, metal=True):
    """A 1 um p-tap at x, y with its contact, local interconnect and, if metal, metal1 over it."""
    box(layout, cell, (65, 44), x, y, x + 1, y + 1)
    box(layout, cell, (94, 20), x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(layout, cell, (66, 44), x + 0.4, y + 0.4, x + 0.57, y + 0.57)
    box(layout, cell, (67, 20), x + 0.2, y + 0.2, x + 0.8, y + 0.8)
    if metal:
        box(layout, cell, (67, 44), x + 0.4, y + 0.4, x + 0.57, y + 0.57)
        box(layout, cell, (68, 20), x + 0.2, y + 0.2, x + 0.8, y + 0.8)


def write(path, untied):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tap(layout, top, 0, 0)
    box(layout, top, (68, 20), 0.2, 0.2, 6.0, 0.8)
    top.shapes(layout.layer(68, 5)).insert(db.DText("vss", db.DTrans(db.DVector(5.5, 0.5))))
    if untied:
        tap(layout, top, 10, 0, metal=False)
    layout.write(str(path))


def test_tied_tap_passes(tmp_path):
    path = tmp_path / "tied.gds"
    write(path, untied=False)
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "all 1 p-tap regions" in result.stdout


def test_untied_tap_fails_with_its_place(tmp_path):
    path = tmp_path / "untied.gds"
    write(path, untied=True)
    result = run(path)
    assert result.returncode == 1
    assert "untied p-tap at (10.500, 0.500) um" in result.stdout
    assert "1 of 2 p-tap regions" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    result = run(path)
    assert result.returncode == 2
    assert "tap_check:" in result.stderr


def write_isolated(path, tied):
    """A tap tied to vss and a tap in a p-well over deep n-well, tied to the label cold or to nothing."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tap(layout, top, 0, 0)
    box(layout, top, (68, 20), 0.2, 0.2, 6.0, 0.8)
    top.shapes(layout.layer(68, 5)).insert(db.DText("vss", db.DTrans(db.DVector(5.5, 0.5))))
    box(layout, top, (64, 18), 8, -3, 14, 3)
    tap(layout, top, 10, 0)
    if tied:
        box(layout, top, (68, 20), 10.2, 0.2, 13.0, 0.8)
        top.shapes(layout.layer(68, 5)).insert(db.DText("cold", db.DTrans(db.DVector(12.5, 0.5))))
    layout.write(str(path))


def test_isolated_tap_on_its_own_port_passes(tmp_path):
    path = tmp_path / "isolated.gds"
    write_isolated(path, tied=True)
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "all 2 p-tap regions" in result.stdout


def test_isolated_tap_on_no_port_fails(tmp_path):
    path = tmp_path / "floating.gds"
    write_isolated(path, tied=False)
    result = run(path)
    assert result.returncode == 1
    assert "untied p-tap at (10.500, 0.500) um" in result.stdout
    assert "1 of 2 p-tap regions" in result.stdout

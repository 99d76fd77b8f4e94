import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "tests" / "cases" / "model_table.rst"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

FIGURES = {
    "s21_model_db": 10.8,
    "s21_transistor_db": 10.78,
    "s21_error_db": 0.02,
    "gm_ms": 38.6,
    "tau_ps": 8.6,
    "cgs_ff": 256.8,
    "cds_ff": 101.8,
    "ro_ohm": 7556.3,
    "rgate_ohm": 11427,
    "cgate_ff": 15.27,
    "ids_ma": 4.36,
    "replica_ohm": 64.1,
    "trim_code": 4,
}


def make_run(base, skip=None, drop=None):
    run = base / "run"
    for number, corner in enumerate(CORNERS):
        if corner == skip:
            continue
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        figures = dict(FIGURES, gm_ms=30.0 + number, tau_ps=7.0 + number)
        lines = [f"{name} = {value}" for name, value in figures.items() if name != drop]
        (folder / "model.txt").write_text("\n".join(lines) + "\n")
        (folder / "cells.spice").write_text("* The cells of bench model\n* distamp_core, extracted by Magic\n")
    return run


def generate(run, target):
    return subprocess.run(["tclsh", str(ROOT / "tools" / "model_table.tcl"), str(run), str(target)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def page(tmp_path):
    target = tmp_path / "page.rst"
    shutil.copy(SCRATCH, target)
    return target


def test_table_between_markers(tmp_path, page):
    result = generate(make_run(tmp_path), page)
    assert result.returncode == 0, result.stderr
    text = page.read_text()
    before, rest = text.split(".. model-parameters begin", 1)
    table, after = rest.split(".. model-parameters end", 1)
    assert before == SCRATCH.read_text().split(".. model-parameters begin", 1)[0]
    assert "Text after the table." in after
    assert "make model-table" in table
    assert "     - tau (ps)\n" in table
    for number, corner in enumerate(CORNERS):
        assert f"   * - {corner}\n     - {30 + number:.2f}\n     - {7 + number:.2f}\n" in table
    assert table.count("extracted") == len(CORNERS)


def test_second_run_gives_the_same_page(tmp_path, page):
    run = make_run(tmp_path)
    generate(run, page)
    first = page.read_text()
    assert generate(run, page).returncode == 0
    assert page.read_text() == first


def test_missing_corner_fails(tmp_path, page):
    result = generate(make_run(tmp_path, skip="ss_cold"), page)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert page.read_text() == SCRATCH.read_text()


@pytest.mark.parametrize("name", ["cds_ff", "tau_ps"])
def test_missing_figure_fails(tmp_path, page, name):
    result = generate(make_run(tmp_path, drop=name), page)
    assert result.returncode != 0
    assert name in result.stderr


def test_page_without_markers_fails(tmp_path):
    target = tmp_path / "page.rst"
    target.write_text("Datasheet\n=========\n")
    result = generate(make_run(tmp_path), target)
    assert result.returncode != 0
    assert "markers" in result.stderr

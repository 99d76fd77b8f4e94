import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "tests" / "cases" / "loop" / "measure.tcl"

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or shutil.which("tclsh") is None, reason="needs ngspice and tclsh"
)


def run(directory, a0, f1, f2, polarity=1):
    result = subprocess.run(
        ["tclsh", str(MEASURE), str(directory), str(a0), str(f1), str(f2), str(polarity)],
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line is not 'name = number': {line!r}"
        figures[name] = float(value)
    return result, figures


def two_pole(a0, f1, f2):
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = a0 / math.sqrt((1 + (middle / f1) ** 2) * (1 + (middle / f2) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(middle / f1) + math.atan(middle / f2))
    return middle / 1e6, margin


@pytest.mark.parametrize("f2", [50e6, 500e6])
def test_known_margin(tmp_path, f2):
    result, figures = run(tmp_path, 100, 1e6, f2)
    assert result.returncode == 0, result.stderr
    unity_mhz, margin = two_pole(100, 1e6, f2)
    assert figures["loop_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["unity_mhz"] == pytest.approx(unity_mhz, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_no_unity_crossing_voids(tmp_path):
    result, figures = run(tmp_path, 0.5, 1e6, 50e6)
    assert result.returncode != 0
    assert "phase_margin_deg" not in figures


def test_positive_feedback_voids(tmp_path):
    result, figures = run(tmp_path, 100, 1e6, 50e6, polarity=-1)
    assert result.returncode != 0
    assert "not near 0" in result.stderr

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "rg_to_vss.patch"


def planted_copy(target):
    for folder in ("ip", "benches", "meas", "signoff"):
        shutil.copytree(ROOT / folder, target / folder)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=target, check=True, capture_output=True, timeout=60)
    return target


# signoff reads a refused run as no catch, so this stands in for its faults check
def test_gate_termination_on_vss_is_refused(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    project = planted_copy(tmp_path)
    assert "xrg gate_far vss " in (project / "ip" / "distamp_analog.spice").read_text()

    result = subprocess.run(
        ["signoff", "sim", "signoff/distamp.toml", "sparam", "--corner", "tt", "--samples", "0"],
        cwd=project, capture_output=True, text=True, timeout=600,
    )
    output = result.stdout + result.stderr
    assert "s21_1g_db=" not in output, output
    assert "cells are off" in output, output

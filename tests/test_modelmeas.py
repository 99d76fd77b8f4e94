import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf
from skrf.network import y2s

ROOT = Path(__file__).resolve().parents[1]
COMMAND = [sys.executable, str(ROOT / "meas" / "modelmeas.py")]

# a cell with a known small-signal model, and a little feedback that the model leaves out
GM = 40e-3
CGS = 250e-15
CDS = 110e-15
RO = 5000.0
CGD = 3e-15


def write_cell(folder, gm=GM):
    frequency = skrf.Frequency(0.5, 1.5, 11, unit="GHz")
    omega = 2 * math.pi * frequency.f
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * (CGS + CGD)
    y[:, 0, 1] = -1j * omega * CGD
    y[:, 1, 0] = gm - 1j * omega * CGD
    y[:, 1, 1] = 1 / RO + 1j * omega * (CDS + CGD)
    network = skrf.Network(frequency=frequency, s=y2s(y, z0=50), z0=50)
    network.write_touchstone(str(folder / "cell"))
    (folder / "cell_op.txt").write_text("ids 0.0045\nvgb 0.867\nreplica 64.1\n")


def run(kind, folder):
    result = subprocess.run(COMMAND + [kind, str(folder)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_cell_parameters(tmp_path):
    write_cell(tmp_path)
    result, figures = run("cell", tmp_path)
    assert result.returncode == 0, result.stderr
    assert math.isclose(figures["gm_ms"], GM * 1e3, rel_tol=1e-3)
    assert math.isclose(figures["cgs_ff"], (CGS + CGD) * 1e15, rel_tol=1e-3)
    assert math.isclose(figures["cds_ff"], (CDS + CGD) * 1e15, rel_tol=1e-3)
    assert math.isclose(figures["ro_ohm"], RO, rel_tol=1e-3)
    assert math.isclose(figures["ids_ma"], 4.5, rel_tol=1e-6)
    assert math.isclose(figures["replica_ohm"], 64.1, rel_tol=1e-6)


def test_cell_that_is_off_fails(tmp_path):
    write_cell(tmp_path, gm=-1e-6)
    result, figures = run("cell", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "gm_ms" in result.stderr


def test_missing_bias_fails(tmp_path):
    write_cell(tmp_path)
    (tmp_path / "cell_op.txt").write_text("ids 0.0045\nvgb 0.867\n")
    result, figures = run("cell", tmp_path)
    assert result.returncode != 0
    assert "replica" in result.stderr


def test_missing_model_network_fails(tmp_path):
    (tmp_path / "op.txt").write_text("icells 0.0174\nvcas 1.32\n")
    write_cell(tmp_path)
    (tmp_path / "cell.s2p").rename(tmp_path / "transistors.s2p")
    result, figures = run("agreement", tmp_path)
    assert result.returncode != 0
    assert "model.s2p" in result.stderr

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
COMMAND = [sys.executable, str(ROOT / "meas" / "modelmeas.py")]

# the generator shares its module name with the RF cases' one, so it is loaded from its path
_spec = importlib.util.spec_from_file_location("model_cases", CASES / "generate.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

GHZ = 1e9


def run(kind, directory):
    result = subprocess.run(COMMAND + [kind, str(directory)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line is not 'name = number': {line!r}"
        figures[name] = float(value)
    return result, figures


def measure(kind, directory):
    result, figures = run(kind, directory)
    assert result.returncode == 0, result.stderr
    return figures


def assert_fails(kind, directory, *words):
    result, figures = run(kind, directory)
    assert result.returncode != 0
    assert figures == {}
    for word in words:
        assert word in result.stderr


def case(tmp_path, name, replace=None):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    for target, source in (replace or {}).items():
        shutil.copy(CASES / "bad" / source, folder / target)
    return folder


# expected answers in closed form

def largest_departure(swapped, name):
    frequency = cases.cell_sweep()
    departure = cases.compiled_departures(frequency)[name]
    if swapped:
        departure = departure / (1 + departure)
    return 100 * np.abs(departure).max()


def delay_variation(delay):
    frequency = np.linspace(0.5 * GHZ, 2.5 * GHZ, 2001)
    values = delay(frequency)
    return (values.max() - values.min()) * 1e12


def test_cases_are_current():
    for name, text in cases.cases().items():
        assert (CASES / name).read_text() == text, f"{name} is stale, so rerun tests/cases/model/generate.py"


# cell parameters

def test_cell_parameters():
    figures = measure("cell", CASES / "cell")
    cell = cases.CELL
    assert figures["gm_ms"] == pytest.approx(cell["gm"] * 1e3, rel=1e-4)
    assert figures["tau_ps"] == pytest.approx(cell["tau"] * 1e12, rel=1e-3)
    assert figures["cgs_ff"] == pytest.approx((cell["cgs"] + cell["cgd"]) * 1e15, rel=1e-4)
    assert figures["cds_ff"] == pytest.approx(cell["cds"] * 1e15, rel=1e-3)
    assert figures["ro_ohm"] == pytest.approx(cell["ro"], rel=1e-3)
    assert figures["rgate_ohm"] == pytest.approx(cell["rgate"], rel=1e-3)
    assert figures["cgate_ff"] == pytest.approx(cell["cgate"] * 1e15, rel=1e-3)
    assert figures["ids_ma"] == pytest.approx(cell["ids"] * 1e3, rel=1e-6)
    assert figures["replica_ohm"] == pytest.approx(cell["replica"], rel=1e-6)


def test_cell_that_is_off_fails(tmp_path):
    assert_fails("cell", case(tmp_path, "cell", {"cell_op.txt": "cell_op_off.txt"}), "cell_op.txt", "off")


def test_cell_with_leading_y21_fails(tmp_path):
    assert_fails("cell", case(tmp_path, "cell", {"cell.s2p": "cell_leading.s2p"}), "tau_ps")


def test_missing_bias_fails(tmp_path):
    assert_fails("cell", case(tmp_path, "cell", {"cell_op.txt": "cell_op_no_replica.txt"}), "replica")


def test_garbled_cell_fails(tmp_path):
    assert_fails("cell", case(tmp_path, "cell", {"cell.s2p": "garbled.s2p"}), "cell.s2p")


# compiled cell against the transistor cell

@pytest.mark.parametrize("swapped", [False, True])
def test_compiled_errors(swapped):
    figures = measure("compiled", CASES / ("cell_swapped" if swapped else "cell"))
    assert figures["y11_error_percent"] == pytest.approx(largest_departure(swapped, "y11"), rel=1e-4)
    assert figures["y21_error_percent"] == pytest.approx(largest_departure(swapped, "y21"), rel=1e-4)
    assert figures["y22_error_percent"] == pytest.approx(largest_departure(swapped, "y22"), rel=1e-4)


def test_compiled_errors_are_each_worst_at_their_own_frequency():
    assert largest_departure(False, "y11") == pytest.approx(6.0)
    assert largest_departure(True, "y11") == pytest.approx(600 / 106)
    assert largest_departure(False, "y21") == pytest.approx(200 * math.sin(0.04))
    assert largest_departure(False, "y22") == pytest.approx(4.0)
    assert largest_departure(True, "y22") == pytest.approx(400 / 96)


def test_compiled_cell_off_its_bias_fails(tmp_path):
    assert_fails("compiled", case(tmp_path, "cell", {"compiled_op.txt": "compiled_op_off.txt"}),
                 "compiled_op.txt", "bias point")


def test_compiled_transistor_cell_off_fails(tmp_path):
    assert_fails("compiled", case(tmp_path, "cell", {"cell_op.txt": "cell_op_off.txt"}), "off")


def test_missing_compiled_cell_fails(tmp_path):
    folder = case(tmp_path, "cell")
    (folder / "compiled.s2p").unlink()
    assert_fails("compiled", folder, "compiled.s2p", "missing")


def test_garbled_compiled_cell_fails(tmp_path):
    assert_fails("compiled", case(tmp_path, "cell", {"compiled.s2p": "garbled.s2p"}), "compiled.s2p")


# model amplifier against the transistor amplifier

@pytest.mark.parametrize("swapped", [False, True])
def test_agreement(swapped):
    figures = measure("agreement", CASES / ("amplifier_swapped" if swapped else "amplifier"))
    offset = cases.gain_departure_db(np.array([1.0 * GHZ]))[0]
    model, transistors = figures["s21_model_db"], figures["s21_transistor_db"]
    if swapped:
        model, transistors = transistors, model
    assert model - transistors == pytest.approx(offset, abs=2e-4)
    assert figures["s21_error_db"] == pytest.approx(abs(offset), abs=1e-5)
    assert transistors == pytest.approx(20 * math.log10(3.5 / math.sqrt(1 + 0.25 ** 2)), abs=1e-4)

    # the dip of 0.6 dB at 2 GHz against the offset of 0.2 dB, so the worst is 0.4 dB of the other sign
    assert figures["s21_band_error_db"] == pytest.approx(0.4, abs=1e-5)
    assert figures["s11_band_error"] == pytest.approx(0.04, abs=1e-6)

    delays = {"model": delay_variation(cases.model_delay), "transistors": delay_variation(cases.transistor_delay)}
    if swapped:
        delays = {"model": delays["transistors"], "transistors": delays["model"]}
    assert figures["gdv_model_ps"] == pytest.approx(delays["model"], rel=2e-3)
    assert figures["gdv_transistor_ps"] == pytest.approx(delays["transistors"], rel=2e-3)
    assert figures["gdv_error_ps"] == pytest.approx(abs(delays["model"] - delays["transistors"]), rel=1e-2)


def test_agreement_delays_differ_as_intended():
    model, transistors = delay_variation(cases.model_delay), delay_variation(cases.transistor_delay)
    assert transistors == pytest.approx(10.56, abs=0.01)
    assert model - transistors == pytest.approx(1.79, abs=0.01)


def test_amplifier_that_is_off_fails(tmp_path):
    assert_fails("agreement", case(tmp_path, "amplifier", {"op.txt": "op_off.txt"}), "op.txt", "off")


def test_missing_model_network_fails(tmp_path):
    folder = case(tmp_path, "amplifier")
    (folder / "model.s2p").unlink()
    assert_fails("agreement", folder, "model.s2p", "missing")


def test_garbled_model_network_fails(tmp_path):
    assert_fails("agreement", case(tmp_path, "amplifier", {"model.s2p": "garbled.s2p"}), "model.s2p", "not a readable Touchstone file")


def test_narrow_sweep_fails(tmp_path):
    assert_fails("agreement", case(tmp_path, "amplifier", {"transistors.s2p": "narrow.s2p"}),
                 "transistors.s2p", "0.1 to 3 GHz")


def test_other_grid_fails(tmp_path):
    assert_fails("agreement", case(tmp_path, "amplifier", {"model.s2p": "other_grid.s2p"}), "frequency grid")

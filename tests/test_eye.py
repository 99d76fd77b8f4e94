import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMAND = [sys.executable, str(ROOT / "meas" / "eye.py")]

UI = 400e-12
EDGE = 40e-12
PATTERN = 127
START = 2 * PATTERN * UI
AMPLITUDE = 0.1


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


BITS = prbs7(4 * PATTERN)


def waveform(delay=0.9e-9, polarity=1.0, levels=None, shifts=None):
    # plateaus joined by straight edges; shifts move the edge into bit k
    levels = AMPLITUDE * polarity * (2.0 * BITS - 1.0) if levels is None else levels
    shifts = np.zeros(len(BITS)) if shifts is None else shifts
    points_t, points_v = [0.0], [0.0]
    for k, level in enumerate(levels):
        early = k * UI + delay + EDGE / 2 + shifts[k]
        late = (k + 1) * UI + delay - EDGE / 2 + (shifts[k + 1] if k + 1 < len(BITS) else 0.0)
        points_t += [early, late]
        points_v += [level, level]
    end = (len(BITS) + 10) * UI
    points_t.append(end)
    points_v.append(points_v[-1])
    time = np.arange(0.0, end, 2e-12)
    return time, np.interp(time, points_t, points_v)


def edges(rising):
    # every third edge of one sense is late
    shifts = np.zeros(len(BITS))
    seen = 0
    for k in range(1, len(BITS)):
        if BITS[k] != BITS[k - 1] and BITS[k] == (1 if rising else 0):
            seen += 1
            if seen % 3 == 0:
                shifts[k] = 24e-12
    return shifts


def run(tmp_path, time=None, voltage=None, text=None, bits=None, start=START, options=()):
    wave = tmp_path / "eye.txt"
    if text is not None:
        wave.write_text(text)
    elif time is not None:
        np.savetxt(wave, np.column_stack((time, voltage)), header="time v(load)", comments="")
    pattern = tmp_path / "bits.txt"
    pattern.write_text("".join(str(bit) for bit in BITS) if bits is None else bits)
    result = subprocess.run(COMMAND + [str(wave), str(pattern), "--unit-interval", str(UI), "--start", str(start), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_clean_eye(tmp_path):
    result, figures = run(tmp_path, *waveform())
    assert result.returncode == 0, result.stderr
    assert math.isclose(figures["eye_height_mv"], 2 * AMPLITUDE * 1e3, rel_tol=0.01)
    assert figures["jitter_pp_ps"] < 0.5
    assert math.isclose(figures["eye_width_ps"], UI * 1e12, abs_tol=0.5)


def test_inverted_and_late(tmp_path):
    result, figures = run(tmp_path, *waveform(delay=2.1e-9, polarity=-1.0))
    assert result.returncode == 0, result.stderr
    assert math.isclose(figures["eye_height_mv"], 2 * AMPLITUDE * 1e3, rel_tol=0.01)


def test_lowest_one_and_highest_zero_set_the_height(tmp_path):
    levels = AMPLITUDE * (2.0 * BITS - 1.0)
    ones = np.nonzero(BITS == 1)[0]
    zeros = np.nonzero(BITS == 0)[0]
    levels[ones[200]] -= 0.03
    levels[ones[210]] -= 0.01
    levels[zeros[200]] += 0.02
    result, figures = run(tmp_path, *waveform(levels=levels))
    assert result.returncode == 0, result.stderr
    assert math.isclose(figures["eye_height_mv"], (2 * AMPLITUDE - 0.05) * 1e3, rel_tol=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_jitter_on_one_edge(tmp_path, rising):
    result, figures = run(tmp_path, *waveform(shifts=edges(rising)))
    assert result.returncode == 0, result.stderr
    assert math.isclose(figures["jitter_pp_ps"], 24.0, abs_tol=0.5)
    assert math.isclose(figures["eye_width_ps"], UI * 1e12 - 24.0, abs_tol=0.5)
    assert math.isclose(figures["eye_height_mv"], 2 * AMPLITUDE * 1e3, rel_tol=0.01)


def test_opening_against_swing_and_reference(tmp_path):
    levels = AMPLITUDE * (2.0 * BITS - 1.0)
    levels[np.nonzero(BITS == 1)[0][200]] -= 0.05
    result, figures = run(tmp_path, *waveform(levels=levels), options=("--swing-mv", "250",
                                                                       "--reference-height-mv", "120"))
    assert result.returncode == 0, result.stderr
    assert math.isclose(figures["eye_height_mv"], 150.0, rel_tol=0.01)
    assert math.isclose(figures["eye_opening_pct"], 60.0, rel_tol=0.01)
    assert math.isclose(figures["eye_vs_reference_pct"], 125.0, rel_tol=0.01)


def test_opening_left_out_without_its_option(tmp_path):
    result, figures = run(tmp_path, *waveform())
    assert result.returncode == 0, result.stderr
    assert "eye_opening_pct" not in figures
    assert "eye_vs_reference_pct" not in figures


@pytest.mark.parametrize("options, words", [
    (("--swing-mv", "0"), "full swing"),
    (("--reference-height-mv", "-20"), "reference eye is closed"),
])
def test_opening_against_nothing_fails(tmp_path, options, words):
    result, figures = run(tmp_path, *waveform(), options=options)
    assert result.returncode != 0
    assert figures == {}
    assert words in result.stderr


def test_missing_waveform_fails(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "missing" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    time, voltage = waveform()
    lines = [f"{t:.6e} {v:.6e}" for t, v in zip(time, voltage)]
    lines[5000] = "0.0000e+00 #ERR"
    result, figures = run(tmp_path, text="\n".join(lines))
    assert result.returncode != 0
    assert figures == {}


def test_waveform_that_stops_early_fails(tmp_path):
    time, voltage = waveform()
    keep = time < 3 * PATTERN * UI
    result, figures = run(tmp_path, time[keep], voltage[keep])
    assert result.returncode != 0
    assert "covers" in result.stderr


def test_not_finite_fails(tmp_path):
    time, voltage = waveform()
    voltage[12345] = np.nan
    result, figures = run(tmp_path, time, voltage)
    assert result.returncode != 0
    assert "finite" in result.stderr


def test_garbled_pattern_fails(tmp_path):
    result, figures = run(tmp_path, *waveform(), bits="0110x1")
    assert result.returncode != 0
    assert figures == {}

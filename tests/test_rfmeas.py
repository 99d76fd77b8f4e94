import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

import generate
import rfmeas

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMAND = [sys.executable, str(ROOT / "meas" / "rfmeas.py")]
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


def copy_case(target, files):
    for name, source in files.items():
        shutil.copy(CASES / source, target / name)


# expected answers in closed form

# phase per section from Hwang, "A Thin-Film Distributed Amplifier Using Transmission
# Lines and MOS Transistors", chapter II, equation (48)
def ladder_delay(frequency):
    n, k, phi = generate.LADDER["sections"], generate.LADDER["k"], generate.LADDER["phi"]
    cutoff = generate.LADDER["cutoff_hz"]
    x = frequency / cutoff
    cos_theta = np.cos(phi * x) - (k * phi * x / 2) * np.sin(phi * x)
    slope = -phi * np.sin(phi * x) - (k * phi / 2) * (np.sin(phi * x) + phi * x * np.cos(phi * x))
    theta_per_x = -slope / np.sqrt(1 - cos_theta ** 2)
    return n * theta_per_x / (2 * math.pi * cutoff)


def one_pole_delay(frequency, settings):
    pole = settings["pole_hz"]
    return settings["delay_s"] + 1 / (2 * math.pi * pole) / (1 + (frequency / pole) ** 2)


def one_pole_variation(settings):
    return (one_pole_delay(0.5 * GHZ, settings) - one_pole_delay(2.5 * GHZ, settings)) * 1e12


def amplifier_parts(frequency):
    settings = generate.AMPLIFIER
    gain = settings["gain"] / math.sqrt(1 + (frequency / settings["pole_hz"]) ** 2)
    ratio = frequency / settings["s11_corner_hz"]
    s11 = settings["s11_peak"] * ratio / math.sqrt(1 + ratio ** 2)
    s22 = settings["s22_low"] / math.sqrt(1 + (frequency / settings["s22_corner_hz"]) ** 2)
    return gain, s11, s22


def db(value):
    return 20 * math.log10(value)


# group delay against the loaded-line equation

def test_ladder_delay_follows_loaded_line_equation():
    network = rfmeas.read_network(CASES / "ladder.s2p")
    assert np.abs(network.s[:, 0, 0]).max() < 1e-6

    band = (network.f >= 0.5 * GHZ) & (network.f <= 2.5 * GHZ)
    measured = rfmeas.group_delay(network)[band]
    expected = ladder_delay(network.f[band])
    assert expected.mean() == pytest.approx(212.9e-12, abs=0.5e-12)
    assert np.abs(measured - expected).max() < 0.01e-12

    dense = ladder_delay(np.linspace(0.5 * GHZ, 2.5 * GHZ, 2001))
    expected_variation = (dense.max() - dense.min()) * 1e12
    assert expected_variation == pytest.approx(2.19, abs=0.01)
    assert rfmeas.delay_variation(network) * 1e12 == pytest.approx(expected_variation, abs=0.01)


def test_ladder_rejects_wrong_sign_in_equation():
    network = rfmeas.read_network(CASES / "ladder.s2p")
    n, k, phi = generate.LADDER["sections"], generate.LADDER["k"], generate.LADDER["phi"]
    x = network.f / generate.LADDER["cutoff_hz"]
    wrong = n * np.arccos(np.cos(phi * x) + (k * phi * x / 2) * np.sin(phi * x))
    measured = -np.unwrap(np.angle(network.s[:, 1, 0]))
    assert np.abs(measured - wrong).max() > 0.1
    right = n * np.arccos(np.cos(phi * x) - (k * phi * x / 2) * np.sin(phi * x))
    assert np.abs(measured - right).max() < 1e-6


# known answers from the command line

def test_sparam_known_answers():
    figures = measure("sparam", CASES / "sparam")
    settings = generate.AMPLIFIER

    gain_1g, _, _ = amplifier_parts(1 * GHZ)
    assert figures["s21_1g_db"] == pytest.approx(db(gain_1g), abs=0.002)

    bandwidth = settings["pole_hz"] * math.sqrt(10 ** 0.3 * (1 + (0.1 * GHZ / settings["pole_hz"]) ** 2) - 1)
    assert figures["bw3db_ghz"] == pytest.approx(bandwidth / GHZ, rel=2e-3)

    assert figures["gdv_ps"] == pytest.approx(one_pole_variation(settings), abs=0.01)

    # the single pole sets the flatness, from 0.1 GHz down to 3 GHz
    gain_low, _, _ = amplifier_parts(0.1 * GHZ)
    gain_high, _, _ = amplifier_parts(3 * GHZ)
    assert figures["flat_db"] == pytest.approx(db(gain_low) - db(gain_high), abs=0.002)
    assert figures["flat_db"] == pytest.approx(1.9355, abs=0.001)

    # s11 rises to the top of the band and s22 falls from the bottom
    _, s11_top, _ = amplifier_parts(3 * GHZ)
    _, _, s22_bottom = amplifier_parts(0.1 * GHZ)
    assert figures["s11_max_db"] == pytest.approx(db(s11_top), abs=0.002)
    assert figures["s22_max_db"] == pytest.approx(db(s22_bottom), abs=0.002)

    network = skrf.Network(str(CASES / "sparam" / "sparam.s2p"))
    delta = np.abs(network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0])
    assert figures["k_min"] == pytest.approx(network.stability.min(), rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=1e-5)


def test_swapped_ports_keep_stability_and_pick_s21():
    forward = measure("sparam", CASES / "sparam")
    backward = measure("sparam", CASES / "swapped")

    assert forward["k_min"] == pytest.approx(backward["k_min"], rel=1e-6)
    assert forward["delta_max"] == pytest.approx(backward["delta_max"], rel=1e-6)
    assert forward["s11_max_db"] == pytest.approx(backward["s22_max_db"], abs=1e-6)
    assert forward["s22_max_db"] == pytest.approx(backward["s11_max_db"], abs=1e-6)

    gain_1g, _, _ = amplifier_parts(1 * GHZ)
    assert forward["s21_1g_db"] == pytest.approx(db(gain_1g), abs=0.002)
    reverse = generate.AMPLIFIER["reverse"] / math.sqrt(1 + (GHZ / generate.AMPLIFIER["reverse_pole_hz"]) ** 2)
    assert backward["s21_1g_db"] == pytest.approx(db(reverse), abs=0.002)

    pole = generate.AMPLIFIER["reverse_pole_hz"]
    backward_flatness = 10 * math.log10((1 + (3 * GHZ / pole) ** 2) / (1 + (0.1 * GHZ / pole) ** 2))
    assert backward["flat_db"] == pytest.approx(backward_flatness, abs=0.002)
    assert forward["flat_db"] != pytest.approx(backward["flat_db"], abs=1.0)


def test_bandwidth_refers_to_the_peak():
    figures = measure("sparam", CASES / "peaking")
    settings = generate.PEAKING

    def magnitude(frequency):
        u = frequency / settings["resonance_hz"]
        return settings["gain"] / math.sqrt((1 - u ** 2) ** 2 + (u / settings["q"]) ** 2)

    def falls_to(level):
        low, high = 1 * GHZ, 10 * GHZ
        for _ in range(100):
            middle = (low + high) / 2
            if db(magnitude(middle)) > level:
                low = middle
            else:
                high = middle
        return low

    peak = magnitude(settings["resonance_hz"] * math.sqrt(1 - 1 / (2 * settings["q"] ** 2)))
    from_peak = falls_to(db(peak) - 3)
    from_1g = falls_to(db(magnitude(1 * GHZ)) - 3)
    assert from_1g > 1.05 * from_peak
    assert figures["bw3db_ghz"] == pytest.approx(from_peak / GHZ, rel=2e-3)

    # the least gain is at 0.1 GHz and the greatest at the peak, inside the band
    assert figures["flat_db"] == pytest.approx(db(peak) - db(magnitude(0.1 * GHZ)), abs=0.005)


# fixture removal

def test_fixture_round_trip():
    frequency = generate.log_sweep(10e6, 10 * GHZ)
    inner = generate.amplifier(frequency, generate.LINE)
    outer = generate.cascade(generate.fixture_in(frequency), inner, generate.fixture_out(frequency))

    def network(s):
        return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)

    bare = rfmeas.deembed(network(outer), network(generate.fixture_in(frequency)),
                          network(generate.fixture_out(frequency)))
    assert np.abs(bare.s - inner).max() < 1e-9


@pytest.mark.parametrize("band", ["0.2-10ghz", "0.01-2ghz"])
def test_flatness_band_not_covered_fails(band):
    network = rfmeas.read_network(CASES / "sparam" / "sparam.s2p")
    with pytest.raises(rfmeas.MeasurementError, match="flatness"):
        rfmeas.flatness_db(network[band], path="sparam.s2p")


def test_lines_known_answers():
    figures = measure("lines", CASES / "lines")
    line = one_pole_variation(generate.LINE)
    lumped = one_pole_variation(generate.LUMPED)
    assert figures["gdv_line_ps"] == pytest.approx(line, abs=0.01)
    assert figures["gdv_lumped_ps"] == pytest.approx(lumped, abs=0.01)
    assert figures["gdv_saved_ps"] == pytest.approx(lumped - line, abs=0.02)

    # the fixtures alone move the answer, so the removal is what the figures rest on
    raw = rfmeas.delay_variation(rfmeas.read_network(CASES / "lines" / "line.s2p")) * 1e12
    assert abs(raw - line) > 1.0


def test_lines_reversed_fixture_reads_wrong(tmp_path):
    copy_case(tmp_path, {"line.s2p": "lines/line.s2p", "lumped.s2p": "lines/lumped.s2p",
                         "fixture_out.s2p": "lines/fixture_out.s2p", "op.txt": "lines/op.txt"})
    fixture = rfmeas.read_network(CASES / "lines" / "fixture_in.s2p")
    fixture.flip()
    fixture.write_touchstone(str(tmp_path / "fixture_in"))
    figures = measure("lines", tmp_path)
    assert abs(figures["gdv_line_ps"] - one_pole_variation(generate.LINE)) > 0.05


# inputs that must fail

@pytest.mark.parametrize("case, words", [
    ("bad/text.s2p", ["sparam.s2p", "not a readable Touchstone"]),
    ("bad/short_row.s2p", ["sparam.s2p", "not the 9"]),
    ("bad/one_port.s2p", ["sparam.s2p", "not the 9"]),
    ("bad/not_finite.s2p", ["sparam.s2p", "not finite"]),
    ("bad/empty.s2p", ["sparam.s2p", "empty"]),
    ("bad/narrow.s2p", ["sparam.s2p", "10 GHz", "Rollett"]),
])
def test_bad_touchstone_fails(tmp_path, case, words):
    copy_case(tmp_path, {"sparam.s2p": case, "op.txt": "sparam/op.txt"})
    assert_fails("sparam", tmp_path, *words)


@pytest.mark.parametrize("case, words", [
    (None, ["op.txt", "missing"]),
    ("bad/op_off.txt", ["icells", "off"]),
    ("bad/op_negative.txt", ["icells", "negative"]),
    ("bad/op_no_vcas.txt", ["no vcas"]),
    ("bad/op_garbled.txt", ["no number"]),
])
def test_bad_operating_point_fails(tmp_path, case, words):
    copy_case(tmp_path, {"sparam.s2p": "sparam/sparam.s2p"})
    if case:
        shutil.copy(CASES / case, tmp_path / "op.txt")
    assert_fails("sparam", tmp_path, *words)


def test_missing_touchstone_fails(tmp_path):
    copy_case(tmp_path, {"op.txt": "sparam/op.txt"})
    assert_fails("sparam", tmp_path, "sparam.s2p", "missing")


def test_missing_fixture_fails(tmp_path):
    copy_case(tmp_path, {"line.s2p": "lines/line.s2p", "lumped.s2p": "lines/lumped.s2p",
                         "fixture_in.s2p": "lines/fixture_in.s2p", "op.txt": "lines/op.txt"})
    assert_fails("lines", tmp_path, "fixture_out.s2p", "missing")


def test_lines_band_not_covered_fails(tmp_path):
    copy_case(tmp_path, {"line.s2p": "lines/line.s2p", "lumped.s2p": "lines/lumped.s2p",
                         "fixture_in.s2p": "lines/fixture_in.s2p", "fixture_out.s2p": "lines/fixture_out.s2p",
                         "op.txt": "lines/op.txt"})
    network = rfmeas.read_network(tmp_path / "lumped.s2p")
    network["0.01-2ghz"].write_touchstone(str(tmp_path / "lumped"))
    assert_fails("lines", tmp_path, "lumped.s2p", "2.5 GHz")


def test_cases_are_current():
    for name, text in generate.cases().items():
        assert (CASES / name).read_text() == text, f"{name} differs from tests/cases/generate.py; rerun it"

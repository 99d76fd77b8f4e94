#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

try:
    import skrf
except ImportError:
    sys.exit("rfmeas: scikit-rf is not installed (pip install scikit-rf)")

GHZ = 1e9

S21_BAND = 1.0 * GHZ
BANDWIDTH_START = 0.1 * GHZ
DELAY_BAND = (0.5 * GHZ, 2.5 * GHZ)
RETURN_LOSS_BAND = (0.1 * GHZ, 3.0 * GHZ)
FLATNESS_BAND = (0.1 * GHZ, 3.0 * GHZ)
STABILITY_BAND = (0.01 * GHZ, 10.0 * GHZ)

CELLS_ON_CURRENT = 10e-3

# ngspice prints frequencies to seven digits, so a sweep that ends at 10 GHz may read a hair short
EDGE_TOLERANCE = 1e-6


class MeasurementError(Exception):
    pass


def check_columns(path):
    # skrf folds any count of numbers that divides by 9 into a two-port, so a one-port
    # file of the right length would be read as nonsense without this check
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#") or text.startswith("["):
            continue
        if len(text.split()) != 9:
            raise MeasurementError(f"{path} line {number} has {len(text.split())} values, not the 9 of a two-port")


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path} is empty")
    check_columns(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path} is not a readable Touchstone file ({error})") from error

    if network.s.ndim != 3 or network.s.shape[1:] != (2, 2):
        raise MeasurementError(f"{path} holds {network.nports} ports, not 2")
    if len(network.f) < 10:
        raise MeasurementError(f"{path} holds {len(network.f)} frequency points, too few to measure")
    if not np.all(np.isfinite(network.f)) or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path} has frequencies that do not rise strictly")
    return network


def read_values(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path} line {number} is not 'name value': {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number} has no number: {line!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number} is not finite: {line!r}")
        values[words[0]] = value

    for name in names:
        if name not in values:
            raise MeasurementError(f"{path} has no {name}")
    return values


def read_operating_point(directory):
    path = Path(directory) / "op.txt"
    values = read_values(path, ("icells", "vcas"))

    # a deck with two amplifiers writes one icells entry for each
    for name, value in values.items():
        if name.startswith("icells") and value < 0:
            raise MeasurementError(f"{path}: {name} = {value:g} A is negative, but must be the cells' drain current")
        if name.startswith("icells") and value < CELLS_ON_CURRENT:
            raise MeasurementError(
                f"{path}: {name} = {value:g} A is below {CELLS_ON_CURRENT * 1e3:g} mA, so the cells are off "
                f"and the S-parameters are power-down feedthrough"
            )
    return values


def check_band(network, band, path, purpose):
    low, high = band
    first, last = network.f[0], network.f[-1]
    if first > low * (1 + EDGE_TOLERANCE) or last < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"{path} covers {first / GHZ:g} to {last / GHZ:g} GHz, which does not cover "
            f"{low / GHZ:g} to {high / GHZ:g} GHz for {purpose}"
        )


def in_band(frequency, band):
    low, high = band
    return (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))


def band_samples(frequency, values, band):
    # points inside the band, plus the values interpolated at its edges
    low, high = band
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


def magnitude_db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def s21_db_at(network, frequency):
    return float(np.interp(frequency, network.f, magnitude_db(network.s[:, 1, 0])))


def bandwidth_3db(network, path="network"):
    frequency = network.f
    gain = magnitude_db(network.s[:, 1, 0])

    start_gain = np.interp(BANDWIDTH_START, frequency, gain)
    above = frequency > BANDWIDTH_START
    grid = np.concatenate(([BANDWIDTH_START], frequency[above]))
    curve = np.concatenate(([start_gain], gain[above]))

    limit = curve.max() - 3.0
    fallen = np.nonzero(curve <= limit)[0]
    if len(fallen) == 0:
        raise MeasurementError(
            f"{path}: S21 never falls 3 dB below its peak of {curve.max():.2f} dB up to {frequency[-1] / GHZ:g} GHz"
        )
    index = fallen[0]
    if index == 0:
        return float(grid[0])
    f_low, f_high = grid[index - 1], grid[index]
    g_low, g_high = curve[index - 1], curve[index]
    return float(f_low + (g_low - limit) / (g_low - g_high) * (f_high - f_low))


def group_delay(network, path="network"):
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    step = np.abs(np.diff(phase))
    coarse = in_band(network.f[1:], DELAY_BAND) & (step > math.pi / 4)
    if np.any(coarse):
        raise MeasurementError(f"{path}: the sweep is too coarse for group delay (S21 phase steps above 45 degrees)")

    # skrf returns the delay in a complex array with a zero imaginary part
    delay = network.group_delay[:, 1, 0].real
    if not np.all(np.isfinite(delay)):
        raise MeasurementError(f"{path}: the group delay of S21 is not finite")
    return delay


def delay_variation(network, band=DELAY_BAND, path="network"):
    delay = band_samples(network.f, group_delay(network, path), band)
    return float(delay.max() - delay.min())


def flatness_db(network, band=FLATNESS_BAND, path="network"):
    check_band(network, band, path, "the flatness of S21")
    gain = band_samples(network.f, magnitude_db(network.s[:, 1, 0]), band)
    return float(gain.max() - gain.min())


def max_return_db(network, row, column, band=RETURN_LOSS_BAND):
    return float(band_samples(network.f, magnitude_db(network.s[:, row, column]), band).max())


def rollett(network, band=STABILITY_BAND, path="network"):
    keep = in_band(network.f, band)
    s = network.s[keep]
    if np.any(s[:, 0, 1] * s[:, 1, 0] == 0):
        raise MeasurementError(f"{path}: S12 S21 is zero at some frequency, so Rollett K is undefined")

    # skrf reads K as infinite where S12 S21 is zero, hence the check above
    k = network.stability[keep]
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    if not np.all(np.isfinite(k)):
        raise MeasurementError(f"{path}: Rollett K is not finite")
    return float(k.min()), float(np.abs(delta).max())


def deembed(network, fixture_in, fixture_out, path="network"):
    for fixture, name in ((fixture_in, "fixture_in"), (fixture_out, "fixture_out")):
        if len(fixture.f) != len(network.f) or not np.allclose(fixture.f, network.f, rtol=EDGE_TOLERANCE, atol=0):
            raise MeasurementError(f"{name} and {path} do not share one frequency grid")
        if np.any(np.abs(fixture.s[:, 1, 0]) < 1e-6):
            raise MeasurementError(f"{name} transmits nothing at some frequency, so it cannot be removed")
    fixture_in = skrf.Network(frequency=network.frequency, s=fixture_in.s, z0=fixture_in.z0)
    fixture_out = skrf.Network(frequency=network.frequency, s=fixture_out.s, z0=fixture_out.z0)
    return fixture_in.inv ** network ** fixture_out.inv


def measure_sparam(directory):
    directory = Path(directory)
    path = directory / "sparam.s2p"
    network = read_network(path)
    read_operating_point(directory)

    check_band(network, (S21_BAND, S21_BAND), path, "S21 at 1 GHz")
    check_band(network, (BANDWIDTH_START, BANDWIDTH_START), path, "the -3 dB bandwidth")
    check_band(network, DELAY_BAND, path, "group-delay variation")
    check_band(network, RETURN_LOSS_BAND, path, "S11 and S22")
    check_band(network, STABILITY_BAND, path, "Rollett K and delta")

    k_min, delta_max = rollett(network, path=path)
    return {
        "s21_1g_db": s21_db_at(network, S21_BAND),
        "bw3db_ghz": bandwidth_3db(network, path) / GHZ,
        "flat_db": flatness_db(network, path=path),
        "gdv_ps": delay_variation(network, path=path) * 1e12,
        "s11_max_db": max_return_db(network, 0, 0),
        "s22_max_db": max_return_db(network, 1, 1),
        "k_min": k_min,
        "delta_max": delta_max,
    }


def measure_lines(directory):
    directory = Path(directory)
    networks = {}
    for name in ("line", "lumped", "fixture_in", "fixture_out"):
        path = directory / f"{name}.s2p"
        networks[name] = read_network(path)
        check_band(networks[name], DELAY_BAND, path, "group-delay variation")
    read_operating_point(directory)

    delays = {}
    for name in ("line", "lumped"):
        bare = deembed(networks[name], networks["fixture_in"], networks["fixture_out"], f"{name}.s2p")
        delays[name] = delay_variation(bare, path=directory / f"{name}.s2p") * 1e12
    return {
        "gdv_line_ps": delays["line"],
        "gdv_lumped_ps": delays["lumped"],
        "gdv_saved_ps": delays["lumped"] - delays["line"],
    }


COMMANDS = {"sparam": measure_sparam, "lines": measure_lines}


# one measurement of a run folder, printed as "name = number" for signoff
def run_command(program, commands, argv):
    if len(argv) != 2 or argv[0] not in commands:
        print(f"usage: {program}.py {{{'|'.join(commands)}}} DIR", file=sys.stderr)
        return 2
    try:
        figures = commands[argv[0]](argv[1])
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run_command("rfmeas", COMMANDS, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

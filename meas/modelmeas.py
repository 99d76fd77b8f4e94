#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

from rfmeas import (CELLS_ON_CURRENT, DELAY_BAND, EDGE_TOLERANCE, GHZ, RETURN_LOSS_BAND, S21_BAND, MeasurementError,
                    band_samples, check_band, delay_variation, magnitude_db, read_network, read_operating_point,
                    read_values, run_command, s21_db_at)

CELL_BAND = (0.5 * GHZ, 1.5 * GHZ)
AMPLIFIER_BAND = RETURN_LOSS_BAND

# four cells share the amplifier's threshold
CELL_ON_CURRENT = CELLS_ON_CURRENT / 4

# the compiled cell must sit at the transistors' bias point
BIAS_TOLERANCE = 0.01


def y_at(network, frequency):
    y = network.y
    return np.array(
        [
            [np.interp(frequency, network.f, y[:, row, column].real)
             + 1j * np.interp(frequency, network.f, y[:, row, column].imag) for column in range(2)]
            for row in range(2)
        ]
    )


def read_cell_current(path):
    ids = read_values(path, ("ids",))["ids"]
    if ids < CELL_ON_CURRENT:
        raise MeasurementError(
            f"{path}: ids = {ids:g} A is below {CELL_ON_CURRENT * 1e3:g} mA, so the cell is off and its "
            f"Y-parameters are not the amplifier's"
        )
    return ids


def fit_drain(frequency, y22):
    # Y22 = 1/ro + s cds + s cgate / (1 + s rgate cgate), fitted over the band in the linear form
    # Y22 (1 + s t) = 1/ro + a s + b s^2 with t = rgate cgate, a = t/ro + cds + cgate and b = cds t
    s = 2j * math.pi * frequency
    scale = np.array([1e-11, 1e-4, 1e-13, 1e-24])
    terms = np.stack([-s * y22, np.ones_like(s), s, s * s], axis=1) * scale
    rows = np.concatenate([terms.real, terms.imag])
    values = np.concatenate([y22.real, y22.imag])
    t, conductance, a, b = np.linalg.lstsq(rows, values, rcond=None)[0] * scale
    if not t > 0 or not conductance > 0:
        return {"cds": math.nan, "ro": math.nan, "rgate": math.nan, "cgate": math.nan}
    cds = b / t
    cgate = a - conductance * t - cds
    return {"cds": cds, "ro": 1 / conductance, "rgate": t / cgate if cgate > 0 else math.nan, "cgate": cgate}


def measure_cell(directory):
    directory = Path(directory)
    path = directory / "cell.s2p"
    network = read_network(path)
    check_band(network, CELL_BAND, path, "the cell's Y-parameters")
    ids = read_cell_current(directory / "cell_op.txt")
    bias = read_values(directory / "cell_op.txt", ("ids", "vgb", "replica"))

    # Y21 = gm / (1 + j w tau), so 1/Y21 = 1/gm + j w tau/gm
    omega = 2 * math.pi * S21_BAND
    y = y_at(network, S21_BAND)
    inverse = 1 / y[1, 0]
    gm = 1 / inverse.real
    tau = inverse.imag * gm / omega

    keep = (network.f >= CELL_BAND[0] * (1 - EDGE_TOLERANCE)) & (network.f <= CELL_BAND[1] * (1 + EDGE_TOLERANCE))
    drain = fit_drain(network.f[keep], network.y[keep, 1, 1])

    figures = {
        "gm_ms": gm * 1e3,
        "tau_ps": tau * 1e12,
        "cgs_ff": y[0, 0].imag / omega * 1e15,
        "cds_ff": drain["cds"] * 1e15,
        "ro_ohm": drain["ro"],
        "rgate_ohm": drain["rgate"],
        "cgate_ff": drain["cgate"] * 1e15,
        "ids_ma": ids * 1e3,
        "replica_ohm": bias["replica"],
    }
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: {name} = {value:g} is not a positive number, so the cell is not biased "
                                   f"or its Y-parameters do not fit the model")
    return figures


def same_grid(first, second, first_path, second_path):
    if len(first.f) != len(second.f) or not np.allclose(first.f, second.f, rtol=EDGE_TOLERANCE, atol=0):
        raise MeasurementError(f"{first_path} and {second_path} do not share one frequency grid")


def largest_relative_error(frequency, model, reference, band):
    error = band_samples(frequency, model - reference, band)
    return float((np.abs(error) / np.abs(band_samples(frequency, reference, band))).max())


def measure_compiled(directory):
    directory = Path(directory)
    paths = {name: directory / f"{name}.s2p" for name in ("cell", "compiled")}
    networks = {name: read_network(path) for name, path in paths.items()}
    for name, network in networks.items():
        check_band(network, CELL_BAND, paths[name], "the Y-parameters of the two cells")
    same_grid(networks["cell"], networks["compiled"], paths["cell"], paths["compiled"])

    transistor_ids = read_cell_current(directory / "cell_op.txt")
    model_ids = read_values(directory / "compiled_op.txt", ("ids",))["ids"]
    if abs(model_ids - transistor_ids) > BIAS_TOLERANCE * transistor_ids:
        raise MeasurementError(
            f"{directory / 'compiled_op.txt'}: the model cell carries {model_ids * 1e3:g} mA against the transistor "
            f"cell's {transistor_ids * 1e3:g} mA, so it is not at the transistors' bias point"
        )

    frequency = networks["cell"].f
    figures = {}
    for name, row, column in (("y11", 0, 0), ("y21", 1, 0), ("y22", 1, 1)):
        model = networks["compiled"].y[:, row, column]
        reference = networks["cell"].y[:, row, column]
        if np.any(np.abs(reference) == 0):
            raise MeasurementError(f"{paths['cell']}: {name.upper()} is zero at some frequency")
        figures[f"{name}_error_percent"] = 100 * largest_relative_error(frequency, model, reference, CELL_BAND)
    return figures


def measure_agreement(directory):
    directory = Path(directory)
    read_operating_point(directory)
    paths = {name: directory / f"{name}.s2p" for name in ("transistors", "model")}
    networks = {}
    for name, path in paths.items():
        network = read_network(path)
        check_band(network, (S21_BAND, S21_BAND), path, "S21 at 1 GHz")
        check_band(network, AMPLIFIER_BAND, path, "S21 and S11 over the band")
        check_band(network, DELAY_BAND, path, "group-delay variation")
        networks[name] = network
    same_grid(networks["transistors"], networks["model"], paths["transistors"], paths["model"])

    frequency = networks["model"].f
    model, transistors = networks["model"].s, networks["transistors"].s
    gains = {name: s21_db_at(network, S21_BAND) for name, network in networks.items()}
    gain_error = band_samples(frequency, magnitude_db(model[:, 1, 0]) - magnitude_db(transistors[:, 1, 0]),
                              AMPLIFIER_BAND)
    reflection_error = band_samples(frequency, model[:, 0, 0] - transistors[:, 0, 0], AMPLIFIER_BAND)
    delays = {name: delay_variation(network, path=paths[name]) * 1e12 for name, network in networks.items()}
    return {
        "s21_model_db": gains["model"],
        "s21_transistor_db": gains["transistors"],
        "s21_error_db": abs(gains["model"] - gains["transistors"]),
        "s21_band_error_db": float(np.abs(gain_error).max()),
        "s11_band_error": float(np.abs(reflection_error).max()),
        "gdv_model_ps": delays["model"],
        "gdv_transistor_ps": delays["transistors"],
        "gdv_error_ps": abs(delays["model"] - delays["transistors"]),
    }


COMMANDS = {"cell": measure_cell, "compiled": measure_compiled, "agreement": measure_agreement}


def main(argv):
    return run_command("modelmeas", COMMANDS, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

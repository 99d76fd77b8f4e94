#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

from rfmeas import S21_BAND, MeasurementError, check_band, read_network, read_operating_point, read_values, run_command, s21_db_at


def y_at(network, frequency):
    y = network.y
    return np.array(
        [
            [np.interp(frequency, network.f, y[:, row, column].real)
             + 1j * np.interp(frequency, network.f, y[:, row, column].imag) for column in range(2)]
            for row in range(2)
        ]
    )


def measure_cell(directory):
    directory = Path(directory)
    path = directory / "cell.s2p"
    network = read_network(path)
    check_band(network, (S21_BAND, S21_BAND), path, "the cell's Y-parameters at 1 GHz")
    bias = read_values(directory / "cell_op.txt", ("ids", "vgb", "replica"))

    omega = 2 * math.pi * S21_BAND
    y = y_at(network, S21_BAND)
    figures = {
        "gm_ms": y[1, 0].real * 1e3,
        "cgs_ff": y[0, 0].imag / omega * 1e15,
        "cds_ff": y[1, 1].imag / omega * 1e15,
        "ro_ohm": 1 / y[1, 1].real if y[1, 1].real > 0 else -1.0,
        "ids_ma": bias["ids"] * 1e3,
        "replica_ohm": bias["replica"],
    }
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: {name} = {value:g} is not a positive number, so the cell is not biased")
    return figures


def measure_agreement(directory):
    directory = Path(directory)
    read_operating_point(directory)
    gains = {}
    for name in ("transistors", "model"):
        path = directory / f"{name}.s2p"
        network = read_network(path)
        check_band(network, (S21_BAND, S21_BAND), path, "S21 at 1 GHz")
        gains[name] = s21_db_at(network, S21_BAND)
    return {
        "s21_model_db": gains["model"],
        "s21_transistor_db": gains["transistors"],
        "s21_error_db": abs(gains["model"] - gains["transistors"]),
    }


COMMANDS = {"cell": measure_cell, "agreement": measure_agreement}


def main(argv):
    return run_command("modelmeas", COMMANDS, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

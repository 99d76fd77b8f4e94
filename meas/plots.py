#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import rfmeas

GHZ = 1e9


def sparam_plot(directory, target):
    path = Path(directory) / "sparam.s2p"
    network = rfmeas.read_network(path)
    frequency = network.f / GHZ
    delay = rfmeas.group_delay(network, path) * 1e12
    band = (network.f >= rfmeas.DELAY_BAND[0]) & (network.f <= rfmeas.DELAY_BAND[1])

    figure, (gain_axis, delay_axis) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for row, column, label in ((1, 0, "S21"), (0, 0, "S11"), (1, 1, "S22")):
        gain_axis.semilogx(frequency, rfmeas.magnitude_db(network.s[:, row, column]), label=label)
    gain_axis.axhline(7, color="grey", linestyle=":", linewidth=1)
    gain_axis.axhline(-7, color="grey", linestyle=":", linewidth=1)
    gain_axis.set_ylabel("dB")
    gain_axis.set_ylim(-40, 20)
    gain_axis.legend(loc="lower left")
    gain_axis.grid(True, which="both", alpha=0.3)

    delay_axis.semilogx(frequency[band], delay[band], color="C0")
    delay_axis.set_ylabel("S21 group delay (ps)")
    delay_axis.set_xlabel("frequency (GHz)")
    delay_axis.set_xlim(0.01, 10)
    delay_axis.grid(True, which="both", alpha=0.3)

    figure.suptitle(f"distamp_analog, {Path(directory).name}, extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def lines_plot(directory, target):
    directory = Path(directory)
    fixture_in = rfmeas.read_network(directory / "fixture_in.s2p")
    fixture_out = rfmeas.read_network(directory / "fixture_out.s2p")

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name, label in (("line.s2p", "transmission-line sections"), ("lumped.s2p", "lumped constant-k sections")):
        path = directory / name
        network = rfmeas.deembed(rfmeas.read_network(path), fixture_in, fixture_out, path)
        delay = rfmeas.group_delay(network, path) * 1e12
        band = (network.f >= rfmeas.DELAY_BAND[0]) & (network.f <= rfmeas.DELAY_BAND[1])
        axis.plot(network.f[band] / GHZ, delay[band] - np.min(delay[band]), label=label)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("group delay above its least (ps)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    axis.set_title(f"bench removed, {directory.name}, extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv):
    plots = {"sparam": sparam_plot, "lines": lines_plot}
    if len(argv) != 4 or argv[1] not in plots:
        print("usage: plots.py sparam|lines RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        plots[argv[1]](argv[2], argv[3])
    except rfmeas.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import rfmeas

GHZ = 1e9
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def core_netlist(directory):
    # signoff writes the cells that a run simulated into its folder
    path = Path(directory) / "cells.spice"
    if not path.is_file():
        raise rfmeas.MeasurementError(f"{path} is missing, so the core's netlist is unknown")
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("* distamp_core"):
            return "extracted core" if "extracted" in line else "schematic core"
    raise rfmeas.MeasurementError(f"{path} holds no distamp_core")


def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise rfmeas.MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise rfmeas.MeasurementError(f"{path} is not a table of numbers ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != count:
        raise rfmeas.MeasurementError(f"{path} holds {data.shape[1]} columns in {data.shape[0]} rows, not {count}")
    if not np.all(np.isfinite(data)):
        raise rfmeas.MeasurementError(f"{path} holds values that are not finite")
    return data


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

    figure.suptitle(f"distamp_analog, {Path(directory).name}, {core_netlist(directory)}")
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
    axis.set_title(f"bench removed, {directory.name}, {core_netlist(directory)}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def corner_networks(directory):
    networks = []
    netlists = set()
    for corner in CORNERS:
        folder = Path(directory) / corner
        path = folder / "sparam.s2p"
        networks.append((corner, rfmeas.read_network(path), path))
        netlists.add(core_netlist(folder))
    return networks, ", ".join(sorted(netlists))


def corners_plot(directory, target):
    networks, netlist = corner_networks(directory)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 8.0), sharex=True)
    panels = ((1, 0, "S21 (dB)", 7), (0, 0, "S11 (dB)", -7), (1, 1, "S22 (dB)", -7))
    for axis, (row, column, label, limit) in zip(axes, panels):
        for corner, network, _ in networks:
            axis.semilogx(network.f / GHZ, rfmeas.magnitude_db(network.s[:, row, column]), label=corner)
        axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
        axis.axvspan(0.1, 3, color="grey", alpha=0.08)
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylim(0, 14)
    axes[1].set_ylim(-30, 0)
    axes[2].set_ylim(-40, 0)
    axes[0].legend(loc="lower left", ncol=3, fontsize="small")
    axes[2].set_xlabel("frequency (GHz)")
    axes[2].set_xlim(0.01, 10)
    figure.suptitle(f"distamp_analog with the bench networks, {netlist}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def delay_plot(directory, target):
    networks, netlist = corner_networks(directory)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, network, path in networks:
        delay = rfmeas.group_delay(network, path) * 1e12
        band = (network.f >= 0.3 * GHZ) & (network.f <= 4 * GHZ)
        axis.plot(network.f[band] / GHZ, delay[band], label=corner)
    axis.axvspan(rfmeas.DELAY_BAND[0] / GHZ, rfmeas.DELAY_BAND[1] / GHZ, color="grey", alpha=0.08)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 group delay (ps)")
    axis.legend(fontsize="small", ncol=3)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"distamp_analog with the bench networks, {netlist}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def noise_plot(directory, target):
    data = read_columns(Path(directory) / "noise_band.dat", 2)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(data[:, 0] / GHZ, data[:, 1], marker=".")
    axis.axhline(7, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_xlim(0, 3)
    axis.set_ylim(0, 12)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"from .noise, {Path(directory).name}, {core_netlist(directory)}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def wake_plot(directory, target):
    # wrdata repeats the time column before every vector
    data = read_columns(Path(directory) / "wake.dat", 6)
    time = data[:, 0] * 1e9
    window = time >= 0
    figure, (out_axis, logic_axis) = plt.subplots(
        2, 1, figsize=(6.4, 5.0), sharex=True, gridspec_kw={"height_ratios": [2, 1]}
    )
    out_axis.plot(time[window], data[window, 1], linewidth=0.6)
    out_axis.set_ylabel("load (V)")
    out_axis.grid(True, alpha=0.3)
    logic_axis.plot(time[window], data[window, 5], label="pd")
    logic_axis.plot(time[window], data[window, 3], label="ready")
    logic_axis.set_ylabel("V")
    logic_axis.set_xlabel("time (ns)")
    logic_axis.legend(loc="center right")
    logic_axis.grid(True, alpha=0.3)
    out_axis.set_title(f"1 GHz tone at -20 dBm, {Path(directory).name}, {core_netlist(directory)}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(argv):
    plots = {
        "sparam": sparam_plot,
        "lines": lines_plot,
        "corners": corners_plot,
        "delay": delay_plot,
        "noise": noise_plot,
        "wake": wake_plot,
    }
    if len(argv) != 4 or argv[1] not in plots:
        print(f"usage: plots.py {'|'.join(plots)} RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        plots[argv[1]](argv[2], argv[3])
    except rfmeas.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

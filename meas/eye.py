#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

SAMPLES_PER_UI = 64
LONGEST_LATENCY_UI = 8


class EyeError(Exception):
    pass


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            # ngspice's wrdata may open with a line of vector names
            if number == 1:
                continue
            raise EyeError(f"{path} line {number} is not two numbers: {line!r}") from None
        if len(values) != 2:
            raise EyeError(f"{path} line {number} holds {len(values)} values, not time and voltage")
        rows.append(values)
    if len(rows) < 2:
        raise EyeError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path} holds values that are not finite")
    time, voltage = data[:, 0], data[:, 1]
    step = np.diff(time)
    if np.any(step < 0):
        raise EyeError(f"{path} has times that go back")

    # a breakpoint can repeat a time point
    keep = np.concatenate(([True], step > 0))
    return time[keep], voltage[keep]


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path} is missing")
    text = "".join(path.read_text().split())
    if not text or set(text) - {"0", "1"}:
        raise EyeError(f"{path} is not a string of 0 and 1")
    return np.array([int(bit) for bit in text])


def latency(time, voltage, bits, unit_interval, first_bit, count):
    # the lag, in samples, at which the output looks most like the bits, and its sign
    step = unit_interval / SAMPLES_PER_UI
    start = first_bit * unit_interval
    reference = np.repeat(2.0 * bits[first_bit:first_bit + count] - 1.0, SAMPLES_PER_UI)
    longest = LONGEST_LATENCY_UI * SAMPLES_PER_UI
    grid = start + step * (np.arange(len(reference) + longest) + 0.5)
    output = np.interp(grid, time, voltage)
    output = output - output.mean()
    size = 1 << (len(output) + len(reference)).bit_length()
    scores = np.fft.irfft(np.fft.rfft(output, size) * np.conj(np.fft.rfft(reference, size)), size)[:longest]
    lag = int(np.argmax(np.abs(scores)))
    if scores[lag] == 0:
        raise EyeError("the output does not follow the pattern")
    return lag * step, 1.0 if scores[lag] > 0 else -1.0


def crossing_times(time, voltage, threshold):
    above = voltage > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(time, voltage, bits, unit_interval, start, least_bits):
    first_bit = int(round(start / unit_interval))
    if abs(first_bit * unit_interval - start) > 1e-3 * unit_interval:
        raise EyeError(f"the start, {start:g} s, is not a whole number of bits")
    count = len(bits) - first_bit
    if count < least_bits:
        raise EyeError(f"the pattern holds {count} bits after the start, fewer than {least_bits}")
    needed = (len(bits) + LONGEST_LATENCY_UI) * unit_interval
    if time[0] > start or time[-1] < needed * (1 - 1e-9):
        raise EyeError(
            f"the waveform covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {needed:g} s")

    delay, polarity = latency(time, voltage, bits, unit_interval, first_bit, count)
    begin = start + delay
    end = begin + count * unit_interval
    inside = (time >= begin) & (time <= end)
    window = voltage[inside]
    middle = window.mean()
    threshold = 0.5 * (np.median(window[window > middle]) + np.median(window[window <= middle]))

    # crossing phases about their circular mean
    crossings = crossing_times(time[inside], window, threshold)
    if len(crossings) < 2:
        raise EyeError("the output crosses its threshold fewer than twice")
    angle = 2 * math.pi * (crossings - begin) / unit_interval
    centre = math.atan2(np.sin(angle).mean(), np.cos(angle).mean())
    offset = (angle - centre + math.pi) % (2 * math.pi) - math.pi
    jitter = (offset.max() - offset.min()) / (2 * math.pi) * unit_interval

    # every bit at the middle of the eye, sorted by the level that it should have
    crossing_phase = centre / (2 * math.pi) * unit_interval
    sample_phase = (crossing_phase + unit_interval / 2) % unit_interval
    instants = begin + sample_phase + unit_interval * np.arange(count)
    levels = np.interp(instants, time, voltage) * polarity
    expected = bits[first_bit:first_bit + count]
    if expected.min() == expected.max():
        raise EyeError("the pattern never changes")
    height = levels[expected == 1].min() - levels[expected == 0].max()

    return {
        "eye_height_mv": height * 1e3,
        "eye_width_ps": (unit_interval - jitter) * 1e12,
        "jitter_pp_ps": jitter * 1e12,
    }, {"begin": begin, "sample_phase": sample_phase, "threshold": threshold, "count": count}


def opening(figures, swing_mv=None, reference_height_mv=None):
    # the height as a share of a flat amplifier's full swing, and of a reference eye's height
    shares = {}
    if swing_mv is not None:
        if not swing_mv > 0:
            raise EyeError("the full swing must be positive")
        shares["eye_opening_pct"] = 100 * figures["eye_height_mv"] / swing_mv
    if reference_height_mv is not None:
        if not reference_height_mv > 0:
            raise EyeError("the reference eye is closed, so no share of it can be given")
        shares["eye_vs_reference_pct"] = 100 * figures["eye_height_mv"] / reference_height_mv
    return shares


def plot(time, voltage, unit_interval, details, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    step = unit_interval / SAMPLES_PER_UI
    span = 2 * SAMPLES_PER_UI
    first = details["begin"] + details["sample_phase"] - unit_interval
    for index in range(details["count"] - 2):
        grid = first + index * unit_interval + step * np.arange(span + 1)
        axes.plot((grid - grid[0]) * 1e12, np.interp(grid, time, voltage) * 1e3, color="tab:blue",
                  linewidth=0.4, antialiased=False)
    axes.axhline(details["threshold"] * 1e3, color="grey", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("output (mV)")
    axes.set_xlim(0, 2 * unit_interval * 1e12)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="eye height, width and peak-to-peak jitter of an NRZ waveform")
    parser.add_argument("waveform", help="time and voltage, two columns")
    parser.add_argument("bits", help="the pattern as driven from time zero, a string of 0 and 1")
    parser.add_argument("--unit-interval", type=float, required=True, help="seconds")
    parser.add_argument("--start", type=float, required=True, help="first driven bit measured, seconds")
    parser.add_argument("--least-bits", type=int, default=254)
    parser.add_argument("--swing-mv", type=float, help="full swing of a flat amplifier, for eye_opening_pct")
    parser.add_argument("--reference-height-mv", type=float, help="height of a reference eye, for eye_vs_reference_pct")
    parser.add_argument("--plot", help="PNG of the eye")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.unit_interval > 0:
            raise EyeError("the unit interval must be positive")
        time, voltage = read_waveform(arguments.waveform)
        bits = read_bits(arguments.bits)
        figures, details = measure(time, voltage, bits, arguments.unit_interval, arguments.start,
                                   arguments.least_bits)
        figures.update(opening(figures, arguments.swing_mv, arguments.reference_height_mv))
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"eye: {name} is not finite", file=sys.stderr)
            return 1
    if arguments.plot:
        plot(time, voltage, arguments.unit_interval, details, arguments.plot, arguments.title)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

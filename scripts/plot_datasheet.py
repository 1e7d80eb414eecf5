#!/usr/bin/env python3
"""Datasheet plots from bench outputs"""
import argparse
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


CHOPPER_PERIOD = 20e-6


def load(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_datasheet: cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 2:
        sys.exit(f"plot_datasheet: {path} has fewer than {columns} columns or 2 rows")
    return data


def finish(figure, image, source):
    figure.text(0.01, 0.005, f"made by scripts/plot_datasheet.py from {source}", fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    print(f"plot_datasheet: wrote {image}")


def plot_gain(arguments):
    data = load(arguments.inputs[0], 3)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogx(data[:, 0], data[:, 1], label="slow setting (itune 0.2 nA)")
    axes.semilogx(data[:, 0], data[:, 2], label="fast setting (itune 28 nA)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-20, 25)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    axes.set_title(f"Gain, static phase 1, extracted core, {arguments.corner}", fontsize=10)
    finish(figure, arguments.image, "the spectra bench of bench/reviews.toml")


def plot_noise(arguments):
    data = load(arguments.inputs[0], 2)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.axvspan(45e3, 55e3, color="grey", alpha=0.2, label="45 to 55 kHz")
    axes.axhline(25, color="red", linewidth=0.8, label="25 nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f".noise estimate, choppers static, extracted core, {arguments.corner}", fontsize=10)
    finish(figure, arguments.image, "the spectra bench of bench/reviews.toml")


def plot_servo(arguments):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for path, label in zip(arguments.inputs, arguments.labels or arguments.inputs):
        data = load(path, 2)
        edges = np.arange(data[0, 0], data[-1, 0], CHOPPER_PERIOD)
        if len(edges) < 3:
            sys.exit(f"plot_datasheet: {path} is shorter than two chopper periods")
        centres, means, lows, highs = [], [], [], []
        for start, stop in zip(edges[:-1], edges[1:]):
            inside = (data[:, 0] >= start) & (data[:, 0] < stop)
            if inside.sum() < 2:
                continue
            time, value = data[inside, 0], data[inside, 1]
            centres.append((start + stop) / 2 * 1e3)
            means.append(np.trapezoid(value, time) / (time[-1] - time[0]) * 1e3)
            lows.append(value.min() * 1e3)
            highs.append(value.max() * 1e3)
        line, = axes.plot(centres, means, linewidth=1.2, label=f"{label}, mean per chopper period")
        axes.fill_between(centres, lows, highs, color=line.get_color(), alpha=0.2, linewidth=0)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_ylim(-1100, 1100)
    axes.text(0.99, 0.03, "shaded: range within each period", transform=axes.transAxes,
              ha="right", fontsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right")
    axes.set_title(f"Servo settling from sensor DC, fast setting, extracted core, {arguments.corner}",
                   fontsize=10)
    finish(figure, arguments.image, "the servo bench")


def model_figures(path):
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    except OSError as error:
        sys.exit(f"plot_datasheet: cannot read {path}: {error}")
    return found


def plot_model(arguments):
    runs, reference_path = arguments.inputs[0], arguments.inputs[1]
    with open(reference_path, "rb") as handle:
        reference = tomllib.load(handle)
    corners = ["tt", "ss_cold", "ff_hot"]
    pairs = {"large_thd_db": "thd_db", "large_gain_db": "large_gain_db", "top_gain_db": "top_gain_db"}
    model = {}
    for corner in corners:
        found = model_figures(os.path.join(runs, corner, "command.log"))
        missing = [name for name in pairs.values() if name not in found]
        if missing or corner not in reference:
            sys.exit(f"plot_datasheet: no {', '.join(missing) or 'reference'} for {corner}")
        model[corner] = found
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    positions = np.arange(len(corners))
    for axes, keys, unit in ((left, ["large_thd_db"], "THD (dB)"),
                             (right, ["large_gain_db", "top_gain_db"], "gain (dB)")):
        for offset, key in zip((-0.1, 0.1), keys):
            axes.plot(positions + offset, [reference[c][key] for c in corners], "o",
                      label=f"transistors, {key.split('_')[0]}")
            axes.plot(positions + offset, [model[c][pairs[key]] for c in corners], "x",
                      label=f"model, {key.split('_')[0]}")
        axes.set_xticks(positions, corners)
        axes.set_ylabel(unit)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    left.set_title("80 mVppd at 1 kHz on +100 mV", fontsize=9)
    right.set_title("large signal and chopping top run", fontsize=9)
    finish(figure, arguments.image, "make model-compare and model/transistors.toml")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["gain", "noise", "servo", "model"])
    parser.add_argument("image")
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--labels", nargs="*")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    print(f"plot_datasheet: {arguments.kind} from {', '.join(arguments.inputs)}")
    plots = {"gain": plot_gain, "noise": plot_noise, "servo": plot_servo, "model": plot_model}
    plots[arguments.kind](arguments)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot of the whole-circuit outputs"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, image):
    data = np.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 3:
        sys.exit(f"plot_top: {table} has no time, outp, outn columns")
    time_ms, outp, outn = data[:, 0] * 1e3, data[:, 1], data[:, 2]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    upper.plot(time_ms, outp, linewidth=0.6, label="outp")
    upper.plot(time_ms, outn, linewidth=0.6, label="outn")
    upper.set_ylabel("V")
    upper.legend(loc="upper right")
    lower.plot(time_ms, (outp - outn) * 1e3, linewidth=0.6, color="black")
    lower.set_ylabel("outp - outn (mV)")
    lower.set_xlabel("time (ms)")
    upper.set_title("Whole circuit, extracted core, tt: 10 mV peak at 1 kHz, chopping at 50 kHz", fontsize=10)
    figure.text(0.01, 0.005, "made by scripts/plot_top.py from the top bench at tt", fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=90)
    print(f"plot written to {image}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_top.py TABLE IMAGE")
    main(sys.argv[1], sys.argv[2])

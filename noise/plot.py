#!/usr/bin/env python3
"""Phase noise of the locked output by source, from the budget's phase_noise.csv."""

import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BAND = (10e3, 12.5e6)


def main(source, target, title):
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size == 0 or "frequency" not in data.dtype.names:
        print(f"plot: {source} holds no spectra", file=sys.stderr)
        return 1
    frequency = data["frequency"]
    keep = (frequency >= 1e3) & (frequency <= 3e8)
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=110)
    for name in data.dtype.names[1:]:
        # single-sideband phase noise from the one-sided phase density, smoothed over 1/20 decade
        density = data[name][keep] / 2.0
        smooth = np.convolve(density, np.ones(9) / 9, mode="same")
        width = 2.0 if name == "total" else 1.0
        axes.semilogx(frequency[keep], 10 * np.log10(np.maximum(smooth, 1e-30)), label=name, linewidth=width)
    axes.axvspan(*BAND, color="0.92", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot.py phase_noise.csv out.png title", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))

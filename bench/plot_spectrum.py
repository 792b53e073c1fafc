#!/usr/bin/env python3
"""Spectrum plot of a code record"""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.spectrum import FULL_SCALE, analyse, dft_power  # noqa: E402

SIGNAL_BIN = 61
SAMPLE_RATE = 50e6


def main(codes_path, png_path):
    codes = [int(line) for line in open(codes_path) if line.strip()]
    result = analyse(codes, SIGNAL_BIN)
    full_scale = (FULL_SCALE / 2) ** 2 / 2
    bins = range(1, len(codes) // 2 + 1)
    levels = [10 * math.log10(max(dft_power(codes, k), 1e-30) / full_scale) for k in bins]
    frequencies = [k * SAMPLE_RATE / len(codes) / 1e6 for k in bins]

    # draw the spectrum with its SNDR
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequencies, -100, levels, linewidth=1.2)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"{len(codes)}-point record, SNDR {result['sndr_db']:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_spectrum: SNDR {result['sndr_db']:.2f} dB, written to {png_path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

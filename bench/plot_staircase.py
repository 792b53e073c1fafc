#!/usr/bin/env python3
"""Staircase transfer plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.staircase import fit_line  # noqa: E402


def main(codes_path, png_path):
    rows = [line.split() for line in open(codes_path) if line.strip()]
    levels = [float(row[0]) for row in rows]
    channels = [row[1] for row in rows]
    codes = [int(row[2]) for row in rows]
    offset, gain = fit_line(levels[1:-1], codes[1:-1])

    # draw codes of each channel and their error from the best-fit line
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for channel, marker in (("a", "o"), ("b", "s")):
        chosen = [i for i, name in enumerate(channels) if name == channel]
        upper.plot([levels[i] * 1e3 for i in chosen], [codes[i] for i in chosen], marker, ms=4, label=f"channel {channel.upper()}")
        inner = [i for i in chosen if 0 < i < len(levels) - 1]
        lower.plot([levels[i] * 1e3 for i in inner], [codes[i] - offset - gain * levels[i] for i in inner], marker, ms=4)
    upper.set_ylabel("code")
    upper.legend()
    upper.grid(alpha=0.3)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("differential input (mV)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_staircase: written to {png_path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

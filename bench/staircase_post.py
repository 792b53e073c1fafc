#!/usr/bin/env python3
"""Staircase figures from one run"""

import os

from make_staircase import LEVELS, PERIOD, sample_instants
from measure.codes import read_codes
from measure.staircase import clipped, max_error_lsb
from measure.staircase import fit_line
from measure.timing import conversion_times, settling_margins
from measure.run import load, main_guard
from measure.waves import WaveError


def main():
    extra = ["stop_a", "stop_b", "top_ap", "top_an", "top_bp", "top_bn", "clock_a", "clock_b"]
    waves, vdd = load("staircase.txt", extra)

    # match each code to its level by sample instant
    instants = sample_instants()
    found = {}
    for instant, channel, code in read_codes(waves, vdd):
        index = round((instant - instants[0]) / PERIOD)
        if 0 <= index < len(LEVELS) and abs(instant - instants[index]) < 1e-9:
            found[index] = (channel, code)
    missing = [index for index in range(len(LEVELS)) if index not in found]
    if missing:
        raise WaveError(f"no code for levels {missing}")
    channels = {channel for channel, _ in found.values()}
    if channels != {"a", "b"}:
        raise WaveError(f"codes came from channels {sorted(channels)} only")

    inner = range(1, len(LEVELS) - 1)
    error = max_error_lsb([LEVELS[i] for i in inner], [found[i][1] for i in inner])
    print("staircase: codes " + " ".join(str(found[i][1]) for i in range(len(LEVELS))))
    with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"), "w") as table:
        for index, level in enumerate(LEVELS):
            table.write(f"{level:.6f} {found[index][0]} {found[index][1]}\n")
    print(f"end_codes_ok = {int(clipped(found[0][1], found[len(LEVELS) - 1][1]))}")
    print(f"max_error_lsb = {error:.4f}")
    # timing of the conversions of the staircase, start-up left out
    start = instants[0] - PERIOD
    times = conversion_times(waves, vdd, start)
    print(f"conversion_ns = {max(times) * 1e9:.4f}")

    # settling of each DAC step before the next comparison, 0.1 LSB at the input
    lsb = 1 / fit_line([LEVELS[i] for i in inner], [found[i][1] for i in inner])[1]
    margins = []
    for channel in ("a", "b"):
        difference = [p - n for p, n in zip(waves[f"top_{channel}p"], waves[f"top_{channel}n"])]
        margins += settling_margins(waves["time"], difference, waves[f"clock_{channel}"], vdd, lsb, start=start)
    print(f"settling_margin_ns = {min(margins) * 1e9:.4f}")


if __name__ == "__main__":
    main_guard("staircase_post", main)

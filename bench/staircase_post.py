#!/usr/bin/env python3
"""Staircase figures from one run"""

import os

from make_staircase import LEVELS, PERIOD, sample_instants
from measure.codes import read_codes
from measure.run import load, main_guard
from measure.staircase import FAILED_ERROR_LSB, NOMINAL_GAIN, match_levels, transfer
from measure.timing import conversion_starts, conversion_times, settling_points
from measure.waves import WaveError, value_at

# both phases are low until reset is released, and no code leaves then
RESET_RELEASE = 15e-9

EXTRA = ["stop_a", "stop_b", "top_ap", "top_an", "top_bp", "top_bn", "clock_a", "clock_b"]


def main():
    waves, vdd = load("staircase.txt", EXTRA)

    # match each code to its level by sample instant
    instants = sample_instants()
    found = match_levels(read_codes(waves, vdd, RESET_RELEASE), instants, PERIOD)
    channels = {channel for channel, _ in found.values()}
    if channels != {"a", "b"}:
        raise WaveError(f"codes came from channels {sorted(channels)} only")
    codes = [found[index][1] for index in range(len(LEVELS))]
    print("staircase: codes " + " ".join(str(code) for code in codes))
    with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"), "w") as table:
        for index, level in enumerate(LEVELS):
            table.write(f"{level:.6f} {found[index][0]} {found[index][1]}\n")

    # A wrong transfer prints max_error_lsb = 999 with transfer_ok = 0, so
    # that both staircase rows fail on it rather than on a good-looking fit.
    result = transfer(LEVELS, codes)
    print(f"staircase: gain {result['gain']:.1f} codes/V, code {result['offset']:.2f} at zero input")
    for fault in result["faults"]:
        print(f"staircase: transfer fails, {fault}")
    print(f"end_codes_ok = {int(codes[0] == 0 and codes[-1] == 255)}")
    print(f"transfer_ok = {int(not result['faults'])}")
    print(f"max_error_lsb = {FAILED_ERROR_LSB if result['faults'] else result['max_error_lsb']:.4f}")

    # timing of the conversions of the staircase, start-up left out
    start = instants[0] - PERIOD
    times = conversion_times(waves, vdd, start)
    print(f"conversion_ns = {max(times) * 1e9:.4f}")

    # top-plate common mode at each first comparison
    common_modes = []
    for channel in ("a", "b"):
        for edge in conversion_starts(waves["time"], waves[f"clock_{channel}"], vdd, start=start):
            top_p = value_at(waves["time"], waves[f"top_{channel}p"], edge)
            top_n = value_at(waves["time"], waves[f"top_{channel}n"], edge)
            common_modes.append((top_p + top_n) / 2)
    print(f"top_cm_mv_min = {min(common_modes) * 1e3:.2f}")
    print(f"top_cm_mv_max = {max(common_modes) * 1e3:.2f}")

    # settling of each DAC step before the next comparison, 0.1 LSB at the input
    lsb = 1 / (NOMINAL_GAIN if result["faults"] else result["gain"])
    least = None
    for channel in ("a", "b"):
        difference = [p - n for p, n in zip(waves[f"top_{channel}p"], waves[f"top_{channel}n"])]
        for margin, bit, edge in settling_points(waves["time"], difference, waves[f"clock_{channel}"], vdd, lsb,
                                                 start=start):
            if least is None or margin < least[0]:
                least = (margin, bit, edge, channel)
    margin, bit, edge, channel = least
    print(f"staircase: least settling margin at bit {bit} of channel {channel}, comparison at {edge * 1e9:.2f} ns")
    print(f"settling_margin_ns = {margin * 1e9:.4f}")
    print(f"settling_bit = {bit}")


if __name__ == "__main__":
    main_guard("staircase_post", main)

#!/usr/bin/env python3
"""Start-up figure from one run"""

from measure.codes import read_codes
from measure.run import load, main_guard
from measure.waves import WaveError

RESET_RELEASE = 150e-9
SETTLED = 6


def first_good_sample(records, release):
    """Index of the first sample after reset release from which every code
    equals its channel's settled code within one code; the settled code is
    the median of that channel's last codes."""
    after = [(channel, code) for instant, channel, code in records if instant > release]
    settled = {}
    for channel in ("a", "b"):
        last = [code for name, code in after if name == channel][-SETTLED:]
        if len(last) < SETTLED:
            raise WaveError(f"channel {channel} gave only {len(last)} codes after reset")
        settled[channel] = sorted(last)[len(last) // 2]
    good = [abs(code - settled[channel]) <= 1 for channel, code in after]
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    return first, settled


def main():
    waves, vdd = load("startup.txt")
    first, settled = first_good_sample(read_codes(waves, vdd, RESET_RELEASE), RESET_RELEASE)
    print(f"startup: settled codes a {settled['a']} b {settled['b']}")
    print(f"first_good_sample = {first}")


if __name__ == "__main__":
    main_guard("startup_post", main)

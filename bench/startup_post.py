#!/usr/bin/env python3
"""Start-up figure from one run"""

import re
from pathlib import Path

from measure.codes import read_codes
from measure.run import load, main_guard
from measure.staircase import GAIN_TOLERANCE, NOMINAL_GAIN
from measure.waves import WaveError

DECK = Path(__file__).resolve().parent / "startup.sp"
RESET_RELEASE = 150e-9
PERIOD = 20e-9
SETTLED = 6
RIGHT = 2
CHANNEL_AGREEMENT = 3
OFFSET_BOUND = 4


def input_level(deck=DECK):
    """Differential input of the start-up deck, in volts."""
    match = re.search(r"\.param\s+.*\bstartup_level\s*=\s*([-+0-9.eE]+)", Path(deck).read_text())
    if not match:
        raise WaveError(f"{deck} sets no startup_level")
    return float(match.group(1))


def nominal_code(level):
    """Middle of the code that the nominal transfer gives for level."""
    return 127.5 + NOMINAL_GAIN * level


def expected_code(records, release, level):
    """The code that the input gives at this corner, from the last codes of
    both channels, which must agree with each other within 3 codes and with
    the nominal transfer within its gain tolerance and 4 codes of offset.

    A stuck channel fails here rather than becoming its own reference.
    """
    settled = {}
    for channel in ("a", "b"):
        last = [code for instant, name, code in records if instant > release and name == channel][-SETTLED:]
        if len(last) < SETTLED:
            raise WaveError(f"channel {channel} gave only {len(last)} codes after reset, {SETTLED} needed")
        settled[channel] = sorted(last)[len(last) // 2]
    nominal = nominal_code(level)
    bound = GAIN_TOLERANCE * abs(nominal - 127.5) + OFFSET_BOUND
    faults = []
    if abs(settled["a"] - settled["b"]) > CHANNEL_AGREEMENT:
        faults.append(f"settled codes a {settled['a']} and b {settled['b']} differ by more than {CHANNEL_AGREEMENT}")
    for channel in ("a", "b"):
        if abs(settled[channel] - nominal) > bound:
            faults.append(f"channel {channel} settles at {settled[channel]}, "
                          f"more than {bound:.1f} codes from nominal {nominal:.1f}")
    return (settled["a"] + settled["b"]) / 2, settled, faults


def first_good_sample(records, release, expected):
    """Index of the first sample after reset release from which every code
    of both channels lies within 2 codes of expected."""
    after = [code for instant, _, code in records if instant > release]
    good = [abs(code - expected) <= RIGHT for code in after]
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    return first


def first_code_errors(records, release, expected):
    """Each channel's first code after reset release, less expected."""
    errors = {}
    for instant, channel, code in records:
        if instant > release and channel not in errors:
            errors[channel] = code - expected
    if set(errors) != {"a", "b"}:
        raise WaveError(f"codes after reset from channels {sorted(errors)} only")
    return errors


def figures(records, level, release=RESET_RELEASE):
    """Start-up figures. A channel that settles wrong gives the count of
    every sample as first_good_sample, so that the start-up row fails."""
    expected, settled, faults = expected_code(records, release, level)
    after = sum(instant > release for instant, _, _ in records)
    first = after if faults else first_good_sample(records, release, expected)
    errors = first_code_errors(records, release, expected)
    return {
        "expected": expected,
        "settled": settled,
        "faults": faults,
        "first_good_sample": first,
        "first_code_error_a": errors["a"],
        "first_code_error_b": errors["b"],
    }


def main():
    level = input_level()
    waves, vdd = load("startup.txt")
    # the release falls on a clk edge, at which both phases are still low
    result = figures(read_codes(waves, vdd, RESET_RELEASE + PERIOD / 2), level)
    print(f"startup: input {level * 1e3:.0f} mV, nominal code {nominal_code(level):.1f}, "
          f"settled codes a {result['settled']['a']} b {result['settled']['b']}")
    for fault in result["faults"]:
        print(f"startup: {fault}")
    print(f"expected_ok = {int(not result['faults'])}")
    print(f"first_code_error_a = {result['first_code_error_a']:.1f}")
    print(f"first_code_error_b = {result['first_code_error_b']:.1f}")
    print(f"first_good_sample = {result['first_good_sample']}")


if __name__ == "__main__":
    main_guard("startup_post", main)

#!/usr/bin/env python3
"""Test-mode code error from one run"""

from make_testmode import PERIOD, SKIPPED, schedule, sample_instant
from measure.codes import read_codes
from measure.levels import first_comparison_common_modes, mode_common_modes
from measure.run import load, main_guard
from measure.staircase import fit_line
from measure.waves import WaveError

# both phases are low until reset is released, and no code leaves then
RESET_RELEASE = 15e-9

EXTRA = ["top_ap", "top_an", "top_bp", "top_bn", "clock_a", "clock_b"]


def code_errors(records):
    """Each channel's code at zero input from the DC sweep, and the error of
    every test-mode code after the first two of an entry against it."""
    samples, entries = schedule()
    found = {}
    for instant, channel, code in records:
        index = round((instant - sample_instant(0)) / PERIOD)
        if 0 <= index < len(samples) and abs(instant - sample_instant(index)) < 1e-9:
            found[index] = (channel, code)

    # offset code of each channel from the DC sweep
    offset = {}
    sweep = [index for index, (_, test) in enumerate(samples) if not test and abs(samples[index][0]) < 0.1]
    for channel in ("a", "b"):
        points = [(samples[i][0], found[i][1]) for i in sweep if i in found and found[i][0] == channel]
        if len(points) < 4:
            raise WaveError(f"channel {channel} has {len(points)} DC sweep codes")
        offset[channel], _ = fit_line(*zip(*points))

    # every test-mode code after the first two of an entry
    errors = {"a": [], "b": []}
    first = 0
    for _, last in entries:
        while not samples[first][1]:
            first += 1
        for index in range(first + SKIPPED, last + 1):
            if index not in found:
                raise WaveError(f"no code for test-mode sample {index}")
            channel, code = found[index]
            errors[channel].append(code - offset[channel])
        first = last + 1
    for channel in ("a", "b"):
        if len(errors[channel]) != 64:
            raise WaveError(f"channel {channel} has {len(errors[channel])} test-mode codes, 64 expected")
    return offset, errors


def settled_samples(samples):
    """Indices of the conversion samples and of the test-mode samples that
    follow SKIPPED or more samples of their own mode."""
    conversion, testmode = [], []
    for index in range(SKIPPED, len(samples)):
        modes = {test for _, test in samples[index - SKIPPED:index + 1]}
        if modes == {False}:
            conversion.append(index)
        elif modes == {True}:
            testmode.append(index)
    return conversion, testmode


def common_modes(waves, vdd):
    """Mean top-plate common mode at the first comparison in conversion and
    in test mode, both channels together."""
    conversion, testmode = settled_samples(schedule()[0])
    found = {}
    for channel in ("a", "b"):
        own = first_comparison_common_modes(waves["time"], waves[f"top_{channel}p"], waves[f"top_{channel}n"],
                                            waves[f"clock_{channel}"], vdd, sample_instant(0), PERIOD)
        normal, test = mode_common_modes(own, conversion, testmode)
        print(f"testmode: channel {channel} top plates at {normal * 1e3:.1f} mV in conversion, "
              f"{test * 1e3:.1f} mV in test mode", flush=True)
        found.update(own)
    return mode_common_modes(found, conversion, testmode)


def main():
    waves, vdd = load("testmode.txt", EXTRA)

    # common mode at the first comparison in each mode
    conversion_cm, testmode_cm = common_modes(waves, vdd)
    print(f"conversion_cm_v = {conversion_cm:.4f}")
    print(f"testmode_cm_v = {testmode_cm:.4f}")
    print(f"testmode_cm_shift_mv = {(testmode_cm - conversion_cm) * 1e3:.2f}")

    # codes against the DC sweep
    offset, errors = code_errors(read_codes(waves, vdd, RESET_RELEASE))
    for channel in ("a", "b"):
        print(f"testmode: channel {channel} code at zero input {offset[channel]:.3f}")
        print(f"testmode: channel {channel} codes off by {min(errors[channel]):+.2f} to {max(errors[channel]):+.2f}")
    print(f"code_error = {max(abs(e) for e in errors['a'] + errors['b']):.3f}")


if __name__ == "__main__":
    main_guard("testmode_post", main)

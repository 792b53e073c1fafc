#!/usr/bin/env python3
"""Test-mode bench input: a DC sweep, then three test-mode entries"""

import sys

PERIOD = 20e-9
FIRST_SAMPLE = 100e-9
COMMON_MODE = 0.6
FULL_SCALE_LEVEL = 0.45
SWEEP_LEVELS = [-9e-3 + 18e-3 * k / 3 for k in range(4)]
# offsets from a sampling instant: between pulses, at the re-timing edge, inside a front pulse
ENTRY_PHASES = [5e-9, 1.5e-9, 15e-9]
ENTRY_SAMPLES = [45, 45, 44]
SKIPPED = 2


def schedule():
    """(level, test_mode) for each sample in turn, and for each entry the
    instant test mode is asserted and the index of its last sample."""
    samples = [(SWEEP_LEVELS[0], False)] * 1
    for level in SWEEP_LEVELS:
        samples += [(level, False)] * 2
    entries = []
    for entry, (phase, count) in enumerate(zip(ENTRY_PHASES, ENTRY_SAMPLES)):
        level = FULL_SCALE_LEVEL if entry % 2 == 0 else -FULL_SCALE_LEVEL
        samples += [(level, False)] * 2
        entry_instant = sample_instant(len(samples) - 1) + phase
        samples += [(level, True)] * count
        entries.append((entry_instant, len(samples) - 1))
    return samples, entries


def sample_instant(index):
    return FIRST_SAMPLE + index * PERIOD


def pwl_points(values):
    """Hold each sample's value from 1 ns after the previous sample."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = sample_instant(index - 1) + 1.0e-9
        points += [(change, values[index - 1]), (change + 0.2e-9, values[index])]
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def main(path):
    samples, entries = schedule()
    levels = [level for level, _ in samples]

    # test_mode follows each entry instant, and drops with the next full-scale level
    tm_points = [(0.0, 0.0)]
    for entry, last in entries:
        leave = sample_instant(last) + 1.0e-9
        tm_points += [(entry, 0.0), (entry + 0.05e-9, 1.0), (leave, 1.0), (leave + 0.05e-9, 0.0)]
    with open(path, "w") as handle:
        handle.write("* test-mode input, written by bench/make_testmode.py\n")
        handle.write(f"vin_p in_p 0 pwl({pwl_points([COMMON_MODE + v / 2 for v in levels])})\n")
        handle.write(f"vin_n in_n 0 pwl({pwl_points([COMMON_MODE - v / 2 for v in levels])})\n")
        handle.write("vtm tm_src 0 pwl(" + " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in tm_points) + ")\n")
    print(f"make_testmode: {len(samples)} samples, test mode entered at "
          + ", ".join(f"{t * 1e9:.1f} ns" for t, _ in entries) + f" into {path}")


if __name__ == "__main__":
    main(sys.argv[1])

#!/usr/bin/env python3
"""Staircase input for the staircase bench"""

import sys

FIRST_SAMPLE = 100e-9
PERIOD = 20e-9
COMMON_MODE = 0.6
LEVELS = [-0.5] + [-0.39 + 0.78 * k / 31 for k in range(32)] + [0.5]


def sample_instants():
    return [FIRST_SAMPLE + k * PERIOD for k in range(len(LEVELS))]


def pwl(sign):
    # hold each level from 1 ns after one sample until 1 ns after the next
    points = [(0.0, COMMON_MODE + sign * LEVELS[0] / 2)]
    for instant, before, after in zip(sample_instants(), LEVELS, LEVELS[1:]):
        points.append((instant + 1.0e-9, COMMON_MODE + sign * before / 2))
        points.append((instant + 1.2e-9, COMMON_MODE + sign * after / 2))
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def main(path):
    with open(path, "w") as handle:
        handle.write("* staircase input, written by bench/make_staircase.py\n")
        handle.write(f"vin_p in_p 0 pwl({pwl(+1)})\n")
        handle.write(f"vin_n in_n 0 pwl({pwl(-1)})\n")
    print(f"make_staircase: {len(LEVELS)} levels into {path}")


if __name__ == "__main__":
    main(sys.argv[1])

#!/usr/bin/env python3
"""Lossless bench input, slice-like logic edges 1 ps to 2 ns apart"""

import random
import sys
from pathlib import Path

SEED = 24
SAMPLES = 120
INPUTS = ["rst_n", "clk", "phi_a", "phi_b", "outp_a", "outn_a", "outp_b", "outn_b"]

# times in femtoseconds, so the vector file and the PWL carry the same instants
PS = 1000
NS = 1000 * PS

# slice timing
PERIOD = 20 * NS
FIRST_RISE = 10 * NS
RESET_RELEASE = 5 * NS

# a reset pulse from the start that outlasts the interface's own power-on
# pulse, so that Verilator alone sees the same falling edge
POWER_ON = (1 * PS, 12 * PS)
DELAY_D = 1200 * PS
NON_OVERLAP = 400 * PS
BITS = 8
SECOND_RESET_SAMPLE = 61

# edge spacing, and the share of edges drawn close, quick or slow
RAMP = 500
CLOSE = (1 * PS, 30 * PS)
APART = (200 * PS, 2 * NS)
NEAR = 1 * NS
SLOW = (1200 * PS, 2 * NS)
SNAP_SHARE = 0.5
QUICK_SHARE = 0.25
SLOW_SHARE = 0.25


def sampling_instant(sample):
    """Falling clk edge that samples for sample (0 is channel A's)."""
    return FIRST_RISE + PERIOD // 2 + sample * PERIOD


def phases():
    """clk, rst_n and the phi windows, as {input: [(time, value)]}."""
    edges = {name: [] for name in INPUTS}
    for cycle in range(SAMPLES + 2):
        rise = FIRST_RISE + cycle * PERIOD
        edges["clk"] += [(rise, 1), (rise + PERIOD // 2, 0)]
    for sample in range(SAMPLES + 1):
        instant = sampling_instant(sample)
        phi = "phi_a" if sample % 2 == 0 else "phi_b"
        edges[phi] += [(instant - PERIOD // 2 + DELAY_D + NON_OVERLAP, 1), (instant + PERIOD // 2 + DELAY_D, 0)]
    edges["rst_n"] += [(POWER_ON[0], 1), (POWER_ON[1], 0), (RESET_RELEASE, 1)]
    return edges


class Vectors:
    """Edges on every input, kept 1 ps apart across all inputs."""

    def __init__(self, edges):
        self.edges = edges
        self.taken = sorted(time for pairs in edges.values() for time, _ in pairs)

    def free(self, time):
        """time, moved on until no other edge lies within 1 ps."""
        while any(abs(time - other) < CLOSE[0] for other in self.taken):
            time += CLOSE[0]
        return time

    def add(self, name, time, value):
        time = self.free(time)
        self.edges[name].append((time, value))
        self.taken.append(time)
        return time

    def near(self, time):
        """The other edge closest to time, if one lies within 1 ns."""
        others = [other for other in self.taken if abs(other - time) <= NEAR]
        return min(others, key=lambda other: abs(other - time)) if others else None


def snapped(vectors, rng, time):
    """Move an edge to 1 to 30 ps before or after a nearby edge, at times."""
    anchor = vectors.near(time)
    if anchor is None or rng.random() > SNAP_SHARE:
        return time
    return anchor + rng.choice((-1, 1)) * rng.randint(*CLOSE)


def conversion(vectors, rng, sample, end):
    """Decision pulses of one sample's conversion, from its phi falling
    until end (its own phi rising, or a reset); a slow one times out."""
    channel = "a" if sample % 2 == 0 else "b"
    pace = SLOW if rng.random() < SLOW_SHARE else APART
    start = sampling_instant(sample) + PERIOD // 2 + DELAY_D
    time = start + rng.randint(*APART)
    previous = None
    for _ in range(BITS):
        output = rng.choice(("outp", "outn")) + "_" + channel
        if previous is not None:
            quick = output != previous and rng.random() < QUICK_SHARE
            time = previous_fall + rng.randint(*(CLOSE if quick else pace))
        time = max(snapped(vectors, rng, time), start + CLOSE[0])
        if previous is not None:
            time = max(time, previous_fall + CLOSE[0] if output != previous else previous_fall + APART[0])
        if time >= end:
            return
        rise = vectors.add(output, time, 1)
        fall = snapped(vectors, rng, rise + rng.randint(*pace))
        previous_fall = vectors.add(output, max(fall, rise + APART[0]), 0)
        previous = output


def generate(seed=SEED):
    """Every input's edges, sorted, as {input: [(time, value)]}, and the end."""
    rng = random.Random(seed)
    edges = phases()
    vectors = Vectors(edges)

    # reset once more in the middle of a conversion, near a decision
    reset = sampling_instant(SECOND_RESET_SAMPLE) + PERIOD // 2 + 9 * NS
    vectors.add("rst_n", reset, 0)
    vectors.add("rst_n", reset + 3 * NS, 1)

    # conversions, none before the first window or while reset holds
    for sample in range(SAMPLES):
        end = sampling_instant(sample + 2) - PERIOD // 2 + DELAY_D + NON_OVERLAP
        if SECOND_RESET_SAMPLE - 1 <= sample <= SECOND_RESET_SAMPLE + 1:
            end = min(end, reset + rng.randint(*CLOSE))
        if sample == SECOND_RESET_SAMPLE + 1:
            continue
        conversion(vectors, rng, sample, end)

    for name in INPUTS:
        edges[name].sort()
    stop = max(time for pairs in edges.values() for time, _ in pairs) + 2 * NS
    return edges, stop


def check(edges):
    """Each input alternates, and no two edges lie within 1 ps."""
    times = sorted(time for pairs in edges.values() for time, _ in pairs)
    if any(later - earlier < CLOSE[0] for earlier, later in zip(times, times[1:])):
        raise ValueError("two input edges lie within 1 ps")
    for name, pairs in edges.items():
        values = [0] + [value for _, value in pairs]
        if any(value == before for before, value in zip(values, values[1:])):
            raise ValueError(f"{name} repeats a level")


def spacings(edges):
    """How many successive input edges lie 1 to 30 ps apart, and how many 0.2 to 2 ns."""
    times = sorted(time for pairs in edges.values() for time, _ in pairs)
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    return sum(CLOSE[0] <= gap <= CLOSE[1] for gap in gaps), sum(APART[0] <= gap <= APART[1] for gap in gaps)


def pwl(pairs):
    """Rail-to-rail ramps of RAMP fs centred on each edge."""
    levels = ["0", "{vdd}"]
    points = ["0 0"]
    level = 0
    for time, value in pairs:
        points.append(f"{time - RAMP // 2}e-15 {levels[level]}")
        points.append(f"{time + RAMP // 2}e-15 {levels[value]}")
        level = value
    return " ".join(points)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edges, stop = generate()
    check(edges)

    # vectors for the reference, one edge a line
    events = sorted((time, name, value) for name, pairs in edges.items() for time, value in pairs)
    with open(folder / "lossless_vectors.txt", "w") as handle:
        handle.write("# time_fs input value, written by bench/make_lossless.py\n")
        for time, name, value in events:
            handle.write(f"{time} {name} {value}\n")

    # the same edges as sources for the deck
    with open(folder / "lossless_input.inc", "w") as handle:
        handle.write("* lossless bench input, written by bench/make_lossless.py\n")
        handle.write(f".csparam lossless_stop={stop}e-15\n")
        for name in INPUTS:
            handle.write(f"v{name} {name} 0 pwl({pwl(edges[name])})\n")

    close, apart = spacings(edges)
    print(f"make_lossless: {len(events)} edges, {close} pairs 1 to 30 ps apart, {apart} 0.2 to 2 ns apart, to {stop / NS:.0f} ns")


if __name__ == "__main__":
    main(sys.argv[1])

#!/usr/bin/env python3
"""Offset bench: channel offsets, trim search and residuals"""

import os
import sys
from pathlib import Path

from measure.decks import ROOT, environment, print_runs, run_ngspice
from measure.levels import top_common_mode
from measure.search import TRIM_MAX, TRIM_MIN, trim_search
from measure.waves import WaveError, crossings

CHANNELS = ("a", "b")
NODES = ["outp_a", "outn_a", "outp_b", "outn_b"]
VCM = 0.6
VREF_SPAN = 0.47
SPAN_MV = 20.0
STEPS = 11
WIDENING = 2.0

# Top-plate common mode at the first comparison, set for the corner in main()

# Each simulation is one comparison a channel: the top plates sit at their
# levels through 10 kohm from the operating point on, start rises at 1 ns and
# the first rise of outp or outn within 3 ns is the decision.
START = 1e-9
DECISION_WINDOW = 3e-9
STOP = START + DECISION_WINDOW


class BenchError(RuntimeError):
    """A simulation or a search that cannot give a figure."""


# Pure logic

def decision(waves, vdd, channel):
    """True when outp rises first after start, False for outn."""
    rises = {}
    for side in ("outp", "outn"):
        edges = [t for t in crossings(waves["time"], waves[f"{side}_{channel}"], vdd / 2) if START < t <= STOP]
        if edges:
            rises[side] = edges[0]
    if not rises:
        raise BenchError(f"channel {channel} made no decision within {DECISION_WINDOW * 1e9:.1f} ns of start")
    if len(rises) == 2 and rises["outp"] == rises["outn"]:
        raise BenchError(f"channel {channel}: outp and outn rise together")
    return min(rises, key=rises.get) == "outp"


def bisect_together(decide, lows, highs, steps):
    """Bisect every channel's flip point at once, one call a step.

    decide(levels) returns one decision a channel, True above the flip
    point. Returns the final (low, high) of each channel and, for each,
    which ends of the starting bracket were never tried.
    """
    if steps < 1:
        raise ValueError("bisection needs one step or more")
    lows, highs = list(lows), list(highs)
    if any(low >= high for low, high in zip(lows, highs)):
        raise ValueError("each low must lie below its high")
    starts = list(zip(lows, highs))
    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        decisions = decide(middles)
        if len(decisions) != len(middles):
            raise BenchError(f"{len(decisions)} decisions for {len(middles)} channels")
        for index, (middle, decision) in enumerate(zip(middles, decisions)):
            if decision:
                highs[index] = middle
            else:
                lows[index] = middle
    untried = [(low == start[0], high == start[1]) for low, high, start in zip(lows, highs, starts)]
    return list(zip(lows, highs)), untried


def confirm_ends(decide, brackets, untried):
    """Try the starting ends that a bisection never reached.

    A bracket holds when its low end decides False and its high end True.
    The ends inside the span were decided during the bisection, so only an
    end that the search ran into needs a simulation of its own. Returns one
    flag a channel, True where the bracket holds.
    """
    holds = [True] * len(brackets)
    for end, expected in ((0, False), (1, True)):
        wanted = [flags[end] for flags in untried]
        if not any(wanted):
            continue
        levels = [bracket[end] for bracket in brackets]
        decisions = decide(levels)
        for index, decision in enumerate(decisions):
            if wanted[index] and decision != expected:
                holds[index] = False
    return holds


def flip_points(decide, channels, span, steps):
    """Flip point of every channel by bisection over -span to +span.

    A bracket that does not hold is widened once by WIDENING; a second
    failure raises BenchError.
    """
    spans = [span] * channels
    result = [None] * channels
    for attempt in range(2):
        pending = [index for index in range(channels) if result[index] is None]
        if not pending:
            break

        def decide_pending(levels):
            full = [0.0] * channels
            for index, level in zip(pending, levels):
                full[index] = level
            decisions = decide(full)
            if len(decisions) != channels:
                raise BenchError(f"{len(decisions)} decisions for {channels} channels")
            return [decisions[index] for index in pending]

        brackets, untried = bisect_together(
            decide_pending, [-spans[index] for index in pending], [spans[index] for index in pending], steps)
        holds = confirm_ends(decide_pending, [(-spans[index], spans[index]) for index in pending], untried)
        for index, (low, high), held in zip(pending, brackets, holds):
            if held:
                result[index] = (low + high) / 2
            else:
                spans[index] *= WIDENING
        print(f"offset: brackets {'held' if all(holds) else 'widened'} after attempt {attempt + 1}", flush=True)
    missing = [CHANNELS[index] for index in range(channels) if result[index] is None]
    if missing:
        raise BenchError(f"no flip point within +-{max(spans):.0f} mV for channel {', '.join(missing)}")
    return result


def offsets(decide, channels=2, span=SPAN_MV, steps=STEPS):
    """Input-referred offset of each channel: the flip point, sign inverted."""
    return [-point for point in flip_points(decide, channels, span, steps)]


def nearest_neighbour(residuals):
    """The smaller magnitude of the residuals at code + 1 and code - 1."""
    return min(residuals, key=abs)


# Simulation

def trim_sources(channel, code):
    """Two's complement trim pins at logic levels."""
    value = code + 32
    return [f"vtrim_{channel}{bit} trim_{channel}{bit} 0 dc {{vdd*{(value >> bit) & 1}}}" for bit in range(5)]


def channel_lines(channel, level_mv, top_cm):
    """One sar_channel with its DAC at reset and its top plates held at vcm
    plus and minus half the level."""
    level = level_mv / 1000
    trims = " ".join(f"trim_{channel}{bit}" for bit in range(4, -1, -1))
    return [
        f"vtop_{channel}p top_{channel}p_source 0 dc {top_cm + level / 2:.9f}",
        f"vtop_{channel}n top_{channel}n_source 0 dc {top_cm - level / 2:.9f}",
        f"rtop_{channel}p top_{channel}p_source top_{channel}p 10k",
        f"rtop_{channel}n top_{channel}n_source top_{channel}n 10k",
        f"xchannel_{channel} top_{channel}p top_{channel}n " + "0 " * 14
        + f"0 start 0 outp_{channel} outn_{channel} {trims} tm vrefp vrefn vcm vdd 0 sar_channel",
    ]


def deck(env, name, levels_mv, trims, test_mode, top_cm):
    lines = [
        f"taisamp offset {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/sar_channel.spice'}",
        "vdd vdd 0 dc {vdd}",
        f"vrefp vrefp 0 dc {VCM + VREF_SPAN / 2}",
        f"vrefn vrefn 0 dc {VCM - VREF_SPAN / 2}",
        f"vvcm vcm 0 dc {VCM}",
        f"vtm tm 0 dc {'{vdd}' if test_mode else 0}",
        f"vstart start 0 pwl(0 0 {START:.4e} 0 {START + 50e-12:.4e} {{vdd}})",
    ]
    for channel, level, code in zip(CHANNELS, levels_mv, trims):
        lines += trim_sources(channel, code) + channel_lines(channel, level, top_cm)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(NODES),
        f"tran 10p {STOP:.4e}",
        "rusage time",
        f"wrdata {name}.txt " + " ".join(NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Simulator:
    """Runs one ngspice process a comparison of both channels."""

    def __init__(self, env, top_cm):
        self.env = env
        self.top_cm = top_cm
        self.count = 0

    def decide(self, levels_mv, trims, test_mode):
        self.count += 1
        name = f"sim{self.count:02d}"
        text = deck(self.env, name, levels_mv, trims, test_mode, self.top_cm)
        waves = run_ngspice(self.env["folder"], name, text, NODES)
        return [decision(waves, self.env["vdd"], channel) for channel in CHANNELS]


def normal_decisions(simulator, levels_mv, trims):
    """Decision of each channel at its own input level."""
    decisions = simulator.decide(levels_mv, trims, test_mode=False)
    text = " ".join(f"{channel} {level:+.4f} mV {'p' if found else 'n'}"
                    for channel, level, found in zip(CHANNELS, levels_mv, decisions))
    print(f"offset: trims {trims[0]:+d} {trims[1]:+d}, {text}", flush=True)
    return decisions


def testmode_decisions(simulator, trims):
    """Decision of each channel at zero input with the test-mode half step."""
    decisions = simulator.decide((0.0, 0.0), trims, test_mode=True)
    print(f"offset: test mode, trims {trims[0]:+d} {trims[1]:+d} decide {decisions}", flush=True)
    return decisions


def neighbour_codes(trims, shift):
    """Codes shifted by one, or None for a channel at the end of the range."""
    return [code + shift if TRIM_MIN <= code + shift <= TRIM_MAX else None for code in trims]


def main():
    env = environment()
    top_cm = top_common_mode(os.environ.get("SIGNOFF_CORNER"))
    print(f"{Path(__file__).stem}: comparator inputs at {top_cm * 1e3:.0f} mV common mode", flush=True)
    simulator = Simulator(env, top_cm)

    # offsets before trim
    before = offsets(lambda levels: normal_decisions(simulator, levels, (0, 0)))
    print(f"channel_a_mv = {before[0]:.4f}")
    print(f"channel_b_mv = {before[1]:.4f}")

    # test-mode sign search
    trims = trim_search(lambda codes: testmode_decisions(simulator, codes), channels=2)
    print(f"trim_a = {trims[0]}")
    print(f"trim_b = {trims[1]}")

    # residual at the found codes
    residual = offsets(lambda levels: normal_decisions(simulator, levels, trims))
    print(f"residual_a_mv = {residual[0]:.4f}")
    print(f"residual_b_mv = {residual[1]:.4f}")
    print(f"residual_mv = {max(abs(value) for value in residual):.4f}")

    # residuals one code either side; a code off the range keeps the found one
    neighbours = [[], []]
    for shift in (1, -1):
        codes = neighbour_codes(trims, shift)
        applied = [found if code is None else code for code, found in zip(codes, trims)]
        shifted = offsets(lambda levels: normal_decisions(simulator, levels, applied))
        for index, channel in enumerate(CHANNELS):
            if codes[index] is None:
                continue
            neighbours[index].append(shifted[index])
            label = "plus" if shift > 0 else "minus"
            print(f"residual_{channel}_{label}_mv = {shifted[index]:.4f}")
    for index, channel in enumerate(CHANNELS):
        nearest = abs(nearest_neighbour(neighbours[index]))
        print(f"neighbour_{channel}_mv = {nearest:.4f}")
        verdict = "is" if abs(residual[index]) <= nearest else "is NOT"
        print(f"offset: channel {channel}: code {trims[index]:+d} {verdict} the nearest", flush=True)

    print(f"offset: {simulator.count} simulations", flush=True)


if __name__ == "__main__":
    try:
        try:
            main()
        finally:
            print_runs()
    except (BenchError, WaveError, ValueError) as problem:
        print(f"offset: {problem}", file=sys.stderr)
        sys.exit(1)

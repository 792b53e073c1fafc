#!/usr/bin/env python3
"""Offset bench: channel offsets, trim search and residuals"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.search import TRIM_MAX, TRIM_MIN, trim_search
from measure.waves import WaveError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = ("a", "b")
NODES = ["phi_a", "phi_b", "outp_a", "outn_a", "outp_b", "outn_b", "tm"]
VCM = 0.6
RESET_RELEASE = 15e-9
SPAN_MV = 20.0
STEPS = 11
WIDENING = 2.0

# Channel B's window is open at reset release, so B samples first (phi_b
# falls near 21 ns) and A second (phi_a falls near 41 ns). The middle nodes
# carry B's level until LEVEL_SWITCH and A's after it.
LEVEL_SWITCH = 31e-9
SETTLING = 8e-9
NORMAL_STOP = 44e-9

# The re-timed tm rises with phi_a near 22 ns, just after phi_b's first fall,
# so test mode reads A's first conversion and B's second (phi_b falls near
# 61 ns).
TESTMODE_STOP = 64e-9

# A decision is a rise of outp or outn within this time after phi falls.
DECISION_WINDOW = 3e-9


class BenchError(RuntimeError):
    """A simulation or a search that cannot give a figure."""


# Pure logic

def first_decision(waves, vdd, channel, after):
    """The first decision of a channel after its first phi fall past `after`.

    Returns (decision, phi_fall), decision True when outp rises first.
    """
    time = waves["time"]
    threshold = vdd / 2
    falls = [t for t in crossings(time, waves[f"phi_{channel}"], threshold, rising=False) if t > after]
    if not falls:
        raise BenchError(f"phi_{channel} never falls after {after * 1e9:.1f} ns")
    start = falls[0]
    rises = {}
    for side in ("outp", "outn"):
        edges = [t for t in crossings(time, waves[f"{side}_{channel}"], threshold) if start < t <= start + DECISION_WINDOW]
        if edges:
            rises[side] = edges[0]
    if not rises:
        raise BenchError(
            f"channel {channel} made no decision within {DECISION_WINDOW * 1e9:.1f} ns "
            f"of phi_{channel} falling at {start * 1e9:.2f} ns")
    if len(rises) == 2 and rises["outp"] == rises["outn"]:
        raise BenchError(f"channel {channel}: outp and outn rise together at {start * 1e9:.2f} ns")
    return min(rises, key=rises.get) == "outp", start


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

def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as missing:
        raise BenchError(f"signoff environment incomplete: {missing}") from None


def expand(path):
    """Text of a project include, with $ROOT and nested bench includes resolved.

    ngspice does not expand $ROOT, and d_cosim only reports a library it
    cannot load, so every project include is inlined with the path filled in.
    """
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).is_relative_to(ROOT / "bench"):
            lines.append(expand(match.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def input_sources(levels_mv):
    """Middle-node sources: channel B's level first, then channel A's."""
    level_a, level_b = (level / 1000 for level in levels_mv)
    edge = 1e-9

    def side(name, node, sign):
        first, second = VCM + sign * level_b / 2, VCM + sign * level_a / 2
        return (f"{name} {node} 0 pwl(0 {first:.9f} {LEVEL_SWITCH:.4e} {first:.9f} "
                f"{LEVEL_SWITCH + edge:.4e} {second:.9f})")

    return [side("vin_p", "in_p", 1), side("vin_n", "in_n", -1)]


def deck(env, name, levels_mv, trims, test_mode, stop):
    mode = "{vdd}" if test_mode else "0"
    lines = [
        f"taisamp offset {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        expand(ROOT / "bench/common/channels.inc"),
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 0.1e-9:.4e} {{vdd}})",
        f"vtm tm_src 0 dc {mode}",
        *input_sources(levels_mv),
        f".param trim_a={trims[0]} trim_b={trims[1]}",
        "* ramp the supply up from zero, because the operating point at full",
        "* supply can fail to converge with the latches undefined",
        ".param supply_start=0",
        ".control",
        "set num_threads=1",
        "save " + " ".join(NODES),
        f"tran 0.1n {stop:.4e} 0 0.5n",
        f"wrdata {name}.txt " + " ".join(NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Simulator:
    """Runs one ngspice process a simulation and keeps the CPU time."""

    def __init__(self, env):
        self.env = env
        self.count = 0
        self.cpu_seconds = 0.0

    def run(self, levels_mv, trims, test_mode, stop):
        self.count += 1
        name = f"sim{self.count:02d}"
        folder = self.env["folder"]
        (folder / f"{name}.sp").write_text(deck(self.env, name, levels_mv, trims, test_mode, stop))
        (folder / f"{name}.txt").unlink(missing_ok=True)
        before = os.times()
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = os.times()
        self.cpu_seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        log_text = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode:
            raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
        for problem in ("failed to load", "Error", "error:"):
            if problem in log_text:
                raise BenchError(f"ngspice reported '{problem}' on {name}, see {folder / (name + '.log')}")
        return read_wrdata(folder / f"{name}.txt", NODES)


def normal_decisions(simulator, levels_mv, trims):
    """First decision of each channel in normal mode at its own input level."""
    waves = simulator.run(levels_mv, trims, test_mode=False, stop=NORMAL_STOP)
    vdd = simulator.env["vdd"]
    decision_b, fall_b = first_decision(waves, vdd, "b", RESET_RELEASE)
    decision_a, fall_a = first_decision(waves, vdd, "a", RESET_RELEASE)
    if not fall_b < LEVEL_SWITCH < fall_a - SETTLING:
        raise BenchError(
            f"phi_b falls at {fall_b * 1e9:.2f} ns and phi_a at {fall_a * 1e9:.2f} ns, "
            f"which the input schedule (levels swap at {LEVEL_SWITCH * 1e9:.0f} ns) does not fit")
    text = " ".join(f"{channel} {level:+.4f} mV {'p' if decision else 'n'}"
                    for channel, level, decision in zip(CHANNELS, levels_mv, (decision_a, decision_b)))
    print(f"offset: trims {trims[0]:+d} {trims[1]:+d}, {text}", flush=True)
    return [decision_a, decision_b]


def testmode_decisions(simulator, trims):
    """First decision of each channel once the re-timed test mode holds."""
    waves = simulator.run((0.0, 0.0), trims, test_mode=True, stop=TESTMODE_STOP)
    vdd = simulator.env["vdd"]
    entered = crossings(waves["time"], waves["tm"], vdd / 2)
    if not entered:
        raise BenchError("tm never rose in test mode")
    decisions = [first_decision(waves, vdd, channel, entered[0])[0] for channel in CHANNELS]
    print(f"offset: test mode, trims {trims[0]:+d} {trims[1]:+d} decide {decisions}", flush=True)
    return decisions


def neighbour_codes(trims, shift):
    """Codes shifted by one, or None for a channel at the end of the range."""
    return [code + shift if TRIM_MIN <= code + shift <= TRIM_MAX else None for code in trims]


def main():
    env = environment()
    simulator = Simulator(env)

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

    average = simulator.cpu_seconds / simulator.count
    print(f"offset: {simulator.count} simulations, {simulator.cpu_seconds:.0f} CPU s, {average:.1f} s each", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, ValueError) as problem:
        print(f"offset: {problem}", file=sys.stderr)
        sys.exit(1)

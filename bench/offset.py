#!/usr/bin/env python3
"""Offset bench: channel offsets, trim search and residuals"""

import os
import sys
from pathlib import Path

from measure.decks import ROOT, environment, print_runs, run_ngspice
from measure.levels import common_mode_in_test_mode, top_common_mode
from measure.search import TRIM_MAX, TRIM_MIN, trim_search
from measure.waves import WaveError, crossings, value_at

CHANNELS = ("a", "b")
NODES = ["outp_a", "outn_a", "outp_b", "outn_b"]
TOPS = ["top_ap", "top_an", "top_bp", "top_bn"]
VCM = 0.6
VREF_SPAN = 0.505
SPAN_MV = 20.0
STEPS = 11
WIDENING = 2.0

# Each simulation is one comparison a channel: the top plates start at their
# levels, start rises at 1 ns and the first rise of outp or outn within 3 ns
# is the decision.
START = 1e-9
DECISION_WINDOW = 3e-9
STOP = START + DECISION_WINDOW

# The top plates float in the slice once the SAR switch is off, and the trim
# is a charge that start puts on them, so the bench holds them through
# 1 Gohm and starts them at their levels with an initial condition. On about
# 0.65 pF that leaks 5e-6 of the trim before the decision; 10 kohm leaked 5
# to 10 % of it.
HOLD = "1g"

# sampling path run: four SAR switch windows, A and B in conversion, then A
# and B in test mode, with the slice's reset, front-switch lead and
# non-overlap; each share is read 1 ns after its switch opens
WINDOW = 8e-9
RESET = 2e-9
FRONT_LEAD = 1.2e-9
NON_OVERLAP = 0.4e-9
READ_DELAY = 1e-9
EDGE = 50e-12
WINDOWS = [("a", False), ("b", False), ("a", True), ("b", True)]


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
    """One sar_channel with its DAC at reset and its top plates held at the
    common mode plus and minus half the level."""
    level = level_mv / 1000
    trims = " ".join(f"trim_{channel}{bit}" for bit in range(4, -1, -1))
    plus, minus = top_cm + level / 2, top_cm - level / 2
    return [
        f"vtop_{channel}p top_{channel}p_source 0 dc {plus:.9f}",
        f"vtop_{channel}n top_{channel}n_source 0 dc {minus:.9f}",
        f"rtop_{channel}p top_{channel}p_source top_{channel}p {HOLD}",
        f"rtop_{channel}n top_{channel}n_source top_{channel}n {HOLD}",
        f".ic v(top_{channel}p)={plus:.9f} v(top_{channel}n)={minus:.9f}",
        f"xchannel_{channel} top_{channel}p top_{channel}n " + "0 " * 14
        + f"0 start 0 outp_{channel} outn_{channel} {trims} tm vrefp vrefn vcm vdd 0 sar_channel",
    ]


def head_lines(env, title):
    """Title, header, cells and the supplies of an offset deck."""
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/sar_channel.spice'}",
        "vdd vdd 0 dc {vdd}",
        f"vrefp vrefp 0 dc {VCM + VREF_SPAN / 2}",
        f"vrefn vrefn 0 dc {VCM - VREF_SPAN / 2}",
        f"vvcm vcm 0 dc {VCM}",
    ]


def control_lines(name, nodes, stop):
    """Transient to stop, written to name.txt with the saved nodes."""
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(nodes),
        f"tran 10p {stop:.4e}",
        "rusage time",
        f"wrdata {name}.txt " + " ".join(nodes),
        ".endc",
        ".end",
    ]


def deck(env, name, levels_mv, trims, test_mode, top_cm):
    lines = head_lines(env, f"taisamp offset {name}") + [
        f"vtm tm 0 dc {'{vdd}' if test_mode else 0}",
        f"vstart start 0 pwl(0 0 {START:.4e} 0 {START + 50e-12:.4e} {{vdd}})",
    ]
    for channel, level, code in zip(CHANNELS, levels_mv, trims):
        lines += trim_sources(channel, code) + channel_lines(channel, level, top_cm)
    lines += control_lines(name, NODES, STOP)
    return "\n".join(lines) + "\n"


def pulses(windows, rising, falling):
    """PWL points of a logic source high over each (on, off) window."""
    points = []
    for on, off in windows:
        points += [f"{on:.4e} {falling}", f"{on + EDGE:.4e} {rising}"] if on > 0 else [f"0 {rising}"]
        points += [f"{off:.4e} {rising}", f"{off + EDGE:.4e} {falling}"]
    if windows[0][0] > 0:
        points.insert(0, f"0 {falling}")
    return f"pwl({' '.join(points)})"


def window_times():
    """(channel, test mode, switch on, switch off) of each window."""
    times, on = [], 1e-9
    for channel, test_mode in WINDOWS:
        times.append((channel, test_mode, on, on + WINDOW))
        on += WINDOW + NON_OVERLAP
    return times


def switch_deck(env, name):
    """Both channels sampled through sar_switches from equal middle nodes,
    in conversion and in test mode, with the comparators in reset.

    In conversion an ideal switch ties the middle nodes to vcm and opens
    FRONT_LEAD before the SAR switch, so they float as in the slice; in test
    mode it stays open and cm_short holds them. The front sampler is left
    out because it is common to both channels: its mismatch is an offset of
    the slice that no channel's trim can see in test mode.
    """
    times = window_times()
    phases = {channel: [(on, off) for own, _, on, off in times if own == channel] for channel in CHANNELS}
    front = [(0.0, off - FRONT_LEAD) if index == 0 else (on, off - FRONT_LEAD)
             for index, (_, test_mode, on, off) in enumerate(times) if not test_mode]
    resets = {channel: [(0.0, phases[channel][0][0] + RESET)] + [(on, on + RESET) for on, _ in phases[channel][1:]]
              for channel in CHANNELS}
    test_on = min(on for _, test_mode, on, _ in times if test_mode) - NON_OVERLAP / 2
    stop = times[-1][3] + READ_DELAY + 0.5e-9
    lines = head_lines(env, f"taisamp offset {name}, sampling path") + [
        f"vtm tm 0 {pulses([(test_on, stop + 1e-9)], '{vdd}', 0)}",
        f"vfront front 0 {pulses(front, 1, 0)}",
        ".model front_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12",
        "sfront_p mid_p vcm front 0 front_switch",
        "sfront_n mid_n vcm front 0 front_switch",
        "xswitches mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd 0 sar_switches",
        "xshort mid_p mid_n vcm tm vdd 0 cm_short",
    ]
    for channel in CHANNELS:
        lines += [
            f"vphi_{channel} phi_{channel} 0 {pulses(phases[channel], '{vdd}', 0)}",
            f"vrst_{channel} rst_{channel} 0 {pulses(resets[channel], '{vdd}', 0)}",
            f"xchannel_{channel} top_{channel}p top_{channel}n " + "0 " * 14
            + f"rst_{channel} 0 0 outp_{channel} outn_{channel} 0 0 0 0 0 tm vrefp vrefn vcm vdd 0 sar_channel",
        ]
    lines += control_lines(name, TOPS, stop)
    return "\n".join(lines) + "\n"


def switch_shares(waves):
    """Top-plate difference and common mode that each channel's SAR switch
    leaves READ_DELAY after it opens on equal middle nodes, in mV and V,
    keyed by (channel, test mode)."""
    shares = {}
    for channel, test_mode, _, off in window_times():
        when = off + READ_DELAY
        plus = value_at(waves["time"], waves[f"top_{channel}p"], when)
        minus = value_at(waves["time"], waves[f"top_{channel}n"], when)
        shares[channel, test_mode] = ((plus - minus) * 1e3, (plus + minus) / 2)
    return shares


class Simulator:
    """Runs one ngspice process a comparison of both channels.

    The SAR switch's difference for the mode adds to each channel's level,
    so every offset is referred to the middle nodes, and the test-mode
    search trims the switch's share away as the product's search does.
    """

    def __init__(self, env, top_cm, testmode_cm, shares=None):
        self.env = env
        self.common_modes = {False: top_cm, True: testmode_cm}
        self.shares = shares or {(channel, mode): (0.0, None) for channel in CHANNELS for mode in (False, True)}
        self.count = 0

    def decide(self, levels_mv, trims, test_mode):
        self.count += 1
        name = f"sim{self.count:02d}"
        tops = [level + self.shares[channel, test_mode][0] for channel, level in zip(CHANNELS, levels_mv)]
        text = deck(self.env, name, tops, trims, test_mode, self.common_modes[test_mode])
        waves = run_ngspice(self.env["folder"], name, text, NODES)
        return [decision(waves, self.env["vdd"], channel) for channel in CHANNELS]

    def sample_switches(self):
        """Run the sampling path once and keep each channel's switch share."""
        name = "switches"
        waves = run_ngspice(self.env["folder"], name, switch_deck(self.env, name), TOPS)
        self.shares = switch_shares(waves)
        return self.shares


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
    corner = os.environ.get("SIGNOFF_CORNER")
    top_cm, testmode_cm = top_common_mode(corner), common_mode_in_test_mode(corner)
    print(f"{Path(__file__).stem}: comparator inputs at {top_cm * 1e3:.0f} mV common mode, "
          f"{testmode_cm * 1e3:.0f} mV in test mode", flush=True)
    simulator = Simulator(env, top_cm, testmode_cm)

    # SAR switch share of each channel in both modes. Its devices draw their
    # own mismatch in a deck of their own, independent of the channel's, so
    # adding the share to every level adds the two sigmas in quadrature.
    shares = simulator.sample_switches()
    for channel in CHANNELS:
        for test_mode, label in ((False, ""), (True, "testmode_")):
            difference, common = shares[channel, test_mode]
            print(f"offset: channel {channel} switch leaves {difference:+.4f} mV at {common * 1e3:.1f} mV"
                  f"{' in test mode' if test_mode else ''}", flush=True)
            print(f"switch_{label}{channel}_mv = {difference:.4f}")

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

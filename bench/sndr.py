#!/usr/bin/env python3
"""SNDR bench: test-mode trim search, then a coherent record"""

import sys

from measure.codes import LATENCY, READ_DELAY, read_codes, record
from measure.decisions import DECISION_WINDOW, first_decision
from measure.decks import ROOT, RUNS, environment, expand, print_runs
from measure.run import CODE_NODES
from measure.search import TRIM_MAX, TRIM_MIN, trim_search
from measure.tester import Collapsed, Transient
from measure.sinefit import fit_sine
from measure.spectrum import analyse
from measure.staircase import NOMINAL_GAIN
from measure.waves import WaveError, crossings

PERIOD = 20e-9
RECORD = 128
SIGNAL_BIN = 61
AMPLITUDE = 0.4
RESET_RELEASE = 15e-9
FREQUENCY = SIGNAL_BIN / RECORD / PERIOD

# Trim search and record in one transient, as a tester runs them: the first
# trial is decided by 66 ns, each further trial takes one window of each
# channel, and the record starts two samples after test mode is left.
FIRST_TRIAL_END = 66e-9
TRIAL = 2 * PERIOD
TRIALS = 5
LEAVE_TEST_MODE = FIRST_TRIAL_END + (TRIALS - 1) * TRIAL
FIRST_RECORD_SAMPLE = 280e-9
END = FIRST_RECORD_SAMPLE + (RECORD - 1) * PERIOD + LATENCY + READ_DELAY + 5e-9
TRIM_BITS = 5

NODES = CODE_NODES + ["outp_a", "outn_a", "outp_b", "outn_b", "xdut.tm"]


def deck(env):
    """The slice through signoff's header and netlist, in test mode from
    the start, with the record's sine already on the input."""
    lines = [
        "taisamp sndr",
        f".include {env['header']}",
        f".include {env['netlist']}",
        expand(ROOT / "bench/common/slice.inc"),
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 0.1e-9:.3e} {{vdd}})",
        "vtm tm_src 0 dc {vdd}",
        f"vin_p in_p 0 sin(0.6 {AMPLITUDE / 2} {FREQUENCY:.6e})",
        f"vin_n in_n 0 sin(0.6 {-AMPLITUDE / 2} {FREQUENCY:.6e})",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trim_levels(code, vdd):
    """Levels of a trim code's five pins, two's complement, MSB first."""
    if not TRIM_MIN <= code <= TRIM_MAX:
        raise ValueError(f"trim code {code} lies outside {TRIM_MIN} to {TRIM_MAX}")
    word = code % 2 ** TRIM_BITS
    return [vdd * ((word >> bit) & 1) for bit in range(TRIM_BITS - 1, -1, -1)]


def set_trims(run, trims, vdd):
    """Drive both channels' trim pins."""
    for channel, code in zip(("a", "b"), trims):
        for bit, level in zip(range(TRIM_BITS - 1, -1, -1), trim_levels(code, vdd)):
            run.alter(f"vtrim_{channel}{bit}", level)


def decisions_after(waves, vdd, after, pause):
    """Each channel's first decision in its first window after after,
    which must end before the pause."""
    decisions = []
    for channel in ("a", "b"):
        decided, fall = first_decision(waves, vdd, channel, after)
        if fall + DECISION_WINDOW > pause:
            raise WaveError(f"channel {channel}'s trial window at {fall * 1e9:.1f} ns runs past the pause at {pause * 1e9:.1f} ns")
        decisions.append(decided)
    return decisions


def search_and_record(env):
    """Trim search in test mode, then the record, in one transient with
    trap at the configuration's tolerance; a collapsed time step fails."""
    vdd = env["vdd"]
    name = "record"
    print(f"sndr: running {name} ({END * 1e9:.0f} ns)", flush=True)
    run = Transient(env["folder"], name, deck(env), END, NODES)
    pause = [0.0]

    def trial(trims):
        set_trims(run, trims, vdd)
        start = pause[0]
        pause[0] = FIRST_TRIAL_END if not start else start + TRIAL
        run.run_to(pause[0])
        waves = run.waves(NODES, f"{name}_trial.txt")
        if not start:
            entered = [t for t in crossings(waves["time"], waves["tm"], vdd / 2) if t > RESET_RELEASE]
            if not entered:
                raise WaveError("the re-timed test mode never rose")
            start = entered[0] + PERIOD / 2
        decisions = decisions_after(waves, vdd, start, pause[0])
        print(f"sndr: trims a {trims[0]:+d} b {trims[1]:+d} give first decisions {decisions} "
              f"by {pause[0] * 1e9:.0f} ns", flush=True)
        return decisions

    try:
        trims = trim_search(trial, channels=2)
        if pause[0] != LEAVE_TEST_MODE:
            raise WaveError(f"the search ended at {pause[0] * 1e9:.0f} ns, not {LEAVE_TEST_MODE * 1e9:.0f} ns")
        set_trims(run, trims, vdd)
        run.alter("vtm", 0.0)
        run.run_to()
        waves = run.waves(NODES, f"{name}.txt")
    except Exception:
        run.kill()
        raise
    run.close()
    return trims, waves


def record_figures(records):
    """Spectrum of the 128-code record from 120 ns, and each channel's gain
    and offset from a sine fit of its own codes in that record.

    Gains are relative to the ideal transfer, offsets are from mid-scale.
    """
    chosen = record(records, FIRST_RECORD_SAMPLE, RECORD, PERIOD)
    result = analyse([code for _, _, code in chosen], SIGNAL_BIN)
    ideal = AMPLITUDE * NOMINAL_GAIN
    for channel in ("a", "b"):
        instants = [instant for instant, name, _ in chosen if name == channel]
        codes = [code for _, name, code in chosen if name == channel]
        fit = fit_sine(instants, codes, FREQUENCY)
        result[f"gain_{channel}"] = fit["amplitude"] / ideal
        result[f"offset_{channel}_lsb"] = fit["offset"] - 127.5
    result["gain_mismatch_pct"] = 100 * (result["gain_a"] / result["gain_b"] - 1)
    return chosen, result


def main():
    env = environment()

    # count the record's transient, which a collapse fails
    try:
        trims, waves = search_and_record(env)
    except Collapsed:
        RUNS.append(("record", False, True))
        raise
    else:
        RUNS.append(("record", False, False))
    finally:
        print_runs()
    print(f"trim_a = {trims[0]}")
    print(f"trim_b = {trims[1]}")
    chosen, result = record_figures(read_codes(waves, env["vdd"], RESET_RELEASE))
    (env["folder"] / "codes.txt").write_text("\n".join(str(code) for _, _, code in chosen) + "\n")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    print(f"half_rate_dbfs = {result['half_rate_dbfs']:.3f}")
    for order, level in enumerate(result["harmonic_dbfs"], 2):
        print(f"harmonic{order}_dbfs = {level:.3f}")
    print(f"spur_dbfs = {result['spur_dbfs']:.3f}")
    for channel in ("a", "b"):
        print(f"gain_{channel} = {result[f'gain_{channel}']:.4f}")
        print(f"offset_{channel}_lsb = {result[f'offset_{channel}_lsb']:.3f}")
    print(f"gain_mismatch_pct = {result['gain_mismatch_pct']:.3f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, ValueError) as problem:
        print(f"sndr: {problem}", file=sys.stderr)
        sys.exit(1)

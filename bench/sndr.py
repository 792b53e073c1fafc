#!/usr/bin/env python3
"""SNDR bench: test-mode trim search, then a coherent record"""

import os
import sys

from measure.codes import read_codes, record
from measure.decisions import first_decision
from measure.decks import ROOT, environment, expand, gear_runs, run_ngspice
from measure.run import CODE_NODES
from measure.search import trim_search
from measure.sinefit import fit_sine
from measure.spectrum import analyse
from measure.staircase import NOMINAL_GAIN
from measure.waves import WaveError, crossings

PERIOD = 20e-9
RECORD = 128
SIGNAL_BIN = 61
AMPLITUDE = 0.4
FIRST_RECORD_SAMPLE = 120e-9
RESET_RELEASE = 15e-9
FREQUENCY = SIGNAL_BIN / RECORD / PERIOD


DECISION_NODES = ["phi_a", "phi_b", "outp_a", "outn_a", "outp_b", "outn_b", "xdut.tm"]


# Trap integration collapsed on the record at ff_cold, so that record starts
# with gear rather than losing a trap attempt of about 11 CPU-minutes.
GEAR_CORNERS = ("ff_cold",)


def deck(env, name, sources, stop, params, nodes, gear=False):
    """A slice deck through signoff's header and netlist."""
    lines = [
        f"taisamp {name}",
        *([".option method=gear"] if gear else []),
        f".include {env['header']}",
        f".include {env['netlist']}",
        expand(ROOT / "bench/common/slice.inc"),
        *sources,
        *(f".param {key}={value}" for key, value in params.items()),
        ".control",
        "set num_threads=1",
        "save " + " ".join(nodes),
        f"tran 0.1n {stop:.4e} 0 0.5n",
        "rusage time",
        f"wrdata {name}.txt " + " ".join(nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, name, sources, stop, params, nodes=CODE_NODES, gear=False):
    """Run one deck and return its waves."""
    print(f"sndr: running {name} ({stop * 1e9:.0f} ns{', gear' if gear else ''})", flush=True)
    text = deck(env, name, sources, stop, params, nodes, gear)
    return run_ngspice(env["folder"], name, text, [node.split(".")[-1] for node in nodes])


def control_sources(test_mode):
    level = "{vdd}" if test_mode else "0"
    return [
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 0.1e-9:.3e} {{vdd}})",
        f"vtm tm_src 0 dc {level}",
    ]


def first_decisions(env, trims, step):
    """First decision of each channel in test mode, taken in the first
    window that the re-timed test mode covers whole."""
    sources = control_sources(True) + ["vin_p in_p 0 dc 0.6", "vin_n in_n 0 dc 0.6"]
    waves = simulate(env, f"trim{step}", sources, 66e-9, {"trim_a": trims[0], "trim_b": trims[1]}, DECISION_NODES)
    entered = [t for t in crossings(waves["time"], waves["tm"], env["vdd"] / 2) if t > RESET_RELEASE]
    if not entered:
        raise WaveError("the re-timed test mode never rose")
    decisions = [first_decision(waves, env["vdd"], channel, entered[0] + PERIOD / 2)[0] for channel in ("a", "b")]
    print(f"sndr: trims a {trims[0]:+d} b {trims[1]:+d} give first decisions {decisions}", flush=True)
    return decisions


def record_sources():
    """Reset, normal mode and the coherent sine of the record."""
    return control_sources(False) + [
        f"vin_p in_p 0 sin(0.6 {AMPLITUDE / 2} {FREQUENCY:.6e})",
        f"vin_n in_n 0 sin(0.6 {-AMPLITUDE / 2} {FREQUENCY:.6e})",
    ]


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
    steps = iter(range(1, 6))
    trims = trim_search(lambda codes: first_decisions(env, codes, next(steps)), channels=2)
    print(f"trim_a = {trims[0]}")
    print(f"trim_b = {trims[1]}")

    stop = FIRST_RECORD_SAMPLE + RECORD * PERIOD + 50e-9
    gear = os.environ.get("SIGNOFF_CORNER") in GEAR_CORNERS
    waves = simulate(env, "record", record_sources(), stop, {"trim_a": trims[0], "trim_b": trims[1]}, gear=gear)
    chosen, result = record_figures(read_codes(waves, env["vdd"], RESET_RELEASE))
    (env["folder"] / "codes.txt").write_text("\n".join(str(code) for _, _, code in chosen) + "\n")
    print(f"gear_runs = {gear_runs()}")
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

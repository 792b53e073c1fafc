#!/usr/bin/env python3
"""SNDR bench: test-mode trim search, then a coherent record"""

import os
import sys

from measure.codes import read_codes
from measure.decisions import first_decision
from measure.decks import ROOT, environment, expand, run_ngspice
from measure.run import CODE_NODES
from measure.search import trim_search
from measure.spectrum import analyse
from measure.waves import WaveError, crossings

PERIOD = 20e-9
RECORD = 128
SIGNAL_BIN = 61
AMPLITUDE = 0.4
FIRST_RECORD_SAMPLE = 120e-9
RESET_RELEASE = 15e-9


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


def main():
    env = environment()
    steps = iter(range(1, 6))
    trims = trim_search(lambda codes: first_decisions(env, codes, next(steps)), channels=2)
    print(f"trim_a = {trims[0]}")
    print(f"trim_b = {trims[1]}")

    frequency = SIGNAL_BIN / RECORD / PERIOD
    stop = FIRST_RECORD_SAMPLE + RECORD * PERIOD + 50e-9
    sources = control_sources(False) + [
        f"vin_p in_p 0 sin(0.6 {AMPLITUDE / 2} {frequency:.6e})",
        f"vin_n in_n 0 sin(0.6 {-AMPLITUDE / 2} {frequency:.6e})",
    ]
    gear = os.environ.get("SIGNOFF_CORNER") in GEAR_CORNERS
    waves = simulate(env, "record", sources, stop, {"trim_a": trims[0], "trim_b": trims[1]}, gear=gear)
    records = read_codes(waves, env["vdd"], RESET_RELEASE)
    codes = [code for instant, _, code in records if instant > FIRST_RECORD_SAMPLE - PERIOD / 2][:RECORD]
    if len(codes) < RECORD:
        raise WaveError(f"record holds {len(codes)} codes, {RECORD} needed")
    result = analyse(codes, SIGNAL_BIN)
    (env["folder"] / "codes.txt").write_text("\n".join(str(code) for code in codes) + "\n")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    print(f"half_rate_dbfs = {result['half_rate_dbfs']:.3f}")
    for order, level in enumerate(result["harmonic_dbfs"], 2):
        print(f"harmonic{order}_dbfs = {level:.3f}")
    print(f"spur_dbfs = {result['spur_dbfs']:.3f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, ValueError) as problem:
        print(f"sndr: {problem}", file=sys.stderr)
        sys.exit(1)

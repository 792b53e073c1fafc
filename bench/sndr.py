#!/usr/bin/env python3
"""SNDR bench: test-mode trim search, then a coherent record"""

import os
import subprocess
import sys
from pathlib import Path

from measure.codes import read_codes
from measure.run import CODE_NODES
from measure.search import trim_search
from measure.spectrum import analyse
from measure.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 20e-9
RECORD = 128
SIGNAL_BIN = 61
AMPLITUDE = 0.4
FIRST_RECORD_SAMPLE = 120e-9
RESET_RELEASE = 15e-9


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as missing:
        raise WaveError(f"signoff environment incomplete: {missing}") from None


def deck(env, name, sources, stop, params):
    """A slice deck through signoff's header and netlist."""
    slice_include = (ROOT / "bench/common/slice.inc").read_text().replace("$ROOT", str(ROOT))
    lines = [
        f"taisamp {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        slice_include.replace("$ROOT", str(ROOT)),
        *sources,
        *(f".param {key}={value}" for key, value in params.items()),
        ".control",
        "set num_threads=1",
        "save " + " ".join(CODE_NODES),
        f"tran 0.1n {stop:.4e} 0 0.5n",
        f"wrdata {name}.txt " + " ".join(CODE_NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, name, sources, stop, params):
    """Run one deck and return its codes."""
    folder = env["folder"]
    (folder / f"{name}.sp").write_text(deck(env, name, sources, stop, params))
    for stale in (folder / f"{name}.txt",):
        stale.unlink(missing_ok=True)
    print(f"sndr: running {name} ({stop * 1e9:.0f} ns)", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise WaveError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    waves = read_wrdata(folder / f"{name}.txt", CODE_NODES)
    return read_codes(waves, env["vdd"])


def control_sources(test_mode):
    level = "{vdd}" if test_mode else "0"
    return [
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 0.1e-9:.3e} {{vdd}})",
        f"vtm tm_src 0 dc {level}",
    ]


def first_decisions(env, trims, step):
    """First decision of each channel in test mode, read as the MSB of its
    third code after reset, so that the re-timed mode has settled."""
    sources = control_sources(True) + ["vin_p in_p 0 dc 0.6", "vin_n in_n 0 dc 0.6"]
    records = simulate(env, f"trim{step}", sources, 190e-9, {"trim_a": trims[0], "trim_b": trims[1]})
    decisions = []
    for channel in ("a", "b"):
        codes = [code for instant, name, code in records if name == channel and instant > RESET_RELEASE]
        if len(codes) < 3:
            raise WaveError(f"channel {channel} gave {len(codes)} test-mode codes, 3 needed")
        decisions.append(codes[2] >= 128)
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
    records = simulate(env, "record", sources, stop, {"trim_a": trims[0], "trim_b": trims[1]})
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

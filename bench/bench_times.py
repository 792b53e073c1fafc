#!/usr/bin/env python3
"""Simulated time and CPU seconds of each bench in a signoff run folder"""

import re
import sys
from pathlib import Path

TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A SPICE time such as 830n or 2.73e-06."""
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE time: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def bench_figures(folder):
    """(runs, simulated us, CPU s) of one bench's folder of runs."""
    runs, simulated, cpu = 0, 0.0, 0.0
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs += 1
        for deck in run.glob("*.sp"):
            found = TRAN.findall(deck.read_text(errors="replace"))
            simulated += sum(seconds(stop) for stop in found)
        for log in run.glob("*.log"):
            cpu += sum(float(value) for value in CPU.findall(log.read_text(errors="replace")))
    return runs, simulated * 1e6, cpu


def main(spec_folder):
    rows = []
    for folder in sorted(Path(spec_folder).iterdir()):
        if folder.is_dir():
            rows.append((folder.name, *bench_figures(folder)))
    print("| Bench | Runs | Simulated (us) | CPU (s) | CPU-min per us |")
    print("|---|---|---|---|---|")
    for name, runs, simulated, cpu in rows:
        rate = f"{cpu / 60 / simulated:.1f}" if simulated > 0.05 else "-"
        print(f"| {name} | {runs} | {simulated:.2f} | {cpu:.0f} | {rate} |")
    total_us = sum(row[2] for row in rows)
    total_cpu = sum(row[3] for row in rows)
    print(f"| all | {sum(row[1] for row in rows)} | {total_us:.2f} | {total_cpu:.0f} | {total_cpu / 60 / max(total_us, 1e-9):.1f} |")


if __name__ == "__main__":
    main(sys.argv[1])

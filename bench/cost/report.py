#!/usr/bin/env python3
"""Cost of the slice against a reference commit and of its extracted core, from ngspice logs"""

import re
import sys
from pathlib import Path

# ngspice's 'rusage all' lines that the report reads
FIELDS = {
    "cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "points": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
    "collapsed": r"collapsed_runs = ([0-9.eE+-]+)",
}


class CostError(RuntimeError):
    """A run log without the figures that a cost comparison needs."""


def read_cost(log):
    """CPU seconds, time points, rejected points and iterations of one run."""
    path = Path(log)
    if not path.is_file():
        raise CostError(f"{log}: no such log")
    text = path.read_text(errors="replace")
    figures = {}
    for name, pattern in FIELDS.items():
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise CostError(f"{log}: {len(found)} lines for {name}, one expected")
        figures[name] = float(found[0])
    if figures["collapsed"]:
        raise CostError(f"{log}: the time step collapsed, so the run did not reach its end")
    if figures["cpu_s"] <= 0:
        raise CostError(f"{log}: no CPU time")
    return figures


def main(reference_log, candidate_log, extracted_log=None):
    logs = [str(log) for log in (reference_log, candidate_log, extracted_log) if log]
    print(f"cost: reading {', '.join(logs)}", flush=True)
    reference, candidate = read_cost(reference_log), read_cost(candidate_log)
    rows = [("reference", reference), ("this design, schematic", candidate)]
    extracted = None
    if extracted_log:
        extracted = read_cost(extracted_log)
        rows.append(("this design, extracted core", extracted))
    print("| Run | CPU (s) | Time points | Rejected | Iterations |")
    print("|---|---|---|---|---|")
    for name, figures in rows:
        print(f"| {name} | {figures['cpu_s']:.0f} | {figures['points']:.0f} | {figures['rejected']:.0f} | {figures['iterations']:.0f} |")
    print(f"cost_ratio = {candidate['cpu_s'] / reference['cpu_s']:.3f}")
    if extracted:
        print(f"extraction_ratio = {extracted['cpu_s'] / candidate['cpu_s']:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: report.py REFERENCE_LOG SCHEMATIC_LOG [EXTRACTED_LOG]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except CostError as problem:
        print(f"cost: {problem}", file=sys.stderr)
        sys.exit(1)

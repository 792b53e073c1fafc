#!/usr/bin/env python3
"""SNDR of the sign-off setting against the finest tolerance"""

import re
import sys
from pathlib import Path

FIGURES = ("sndr_db", "gain_mismatch_pct", "gear_runs", "collapsed_runs")
TOLERANCE_DB = 0.3


class CompareError(RuntimeError):
    """A run folder without the figures it should hold."""


def read_figures(log):
    """Figures that one sndr run printed as 'name = number'."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CompareError(f"{log}: {line.strip()!r} is not a number") from None
    if "sndr_db" not in figures:
        raise CompareError(f"{log}: no sndr_db")
    return figures


def records(folder):
    """Figures of each record under a signoff run folder, by corner and
    sample, from the command log that the sndr bench writes in each run."""
    found = {}
    for log in sorted(Path(folder).glob("**/spec/sndr/**/command.log")):
        found[str(log.parent.relative_to(folder)).replace("/spec/sndr", "")] = read_figures(log)
    if not found:
        raise CompareError(f"{folder}: no sndr run")
    return found


def compare(candidate, fine):
    """Rows of (record, candidate dB, fine dB, difference) for the records
    that both folders hold; a record of the candidate that the fine run
    lacks fails."""
    missing = sorted(set(candidate) - set(fine))
    if missing:
        raise CompareError(f"no fine run for {', '.join(missing)}")
    return [(name, candidate[name]["sndr_db"], fine[name]["sndr_db"], candidate[name]["sndr_db"] - fine[name]["sndr_db"]) for name in sorted(candidate)]


def main(candidate_folder, fine_folder):
    print(f"compare: {candidate_folder} against {fine_folder}", flush=True)
    rows = compare(records(candidate_folder), records(fine_folder))
    worst = max(abs(difference) for _, _, _, difference in rows)
    for name, candidate, fine, difference in rows:
        print(f"{name}: {candidate:.2f} dB against {fine:.2f} dB ({difference:+.2f} dB)")
    print(f"worst_difference_db = {worst:.3f}")
    print("converged" if worst <= TOLERANCE_DB else f"not converged: more than {TOLERANCE_DB} dB")
    return 0 if worst <= TOLERANCE_DB else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: compare.py CANDIDATE_RUN FINE_RUN")
    try:
        sys.exit(main(*sys.argv[1:]))
    except CompareError as problem:
        sys.exit(f"compare: {problem}")

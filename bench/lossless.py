#!/usr/bin/env python3
"""Lossless bench: the logic interface against Verilator alone"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from measure.edges import compare, read_reference, read_vcd
from measure.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench/lossless.sp"
PROBLEMS = ("Cannot open", "failed to load", "Timestep too small", "aborted", "Error", "ERROR", "Warning", "WARNING")

# The adc_bridge decides at the first accepted time point past vdd/2, which
# the PWL corners place at most half an input ramp (250 fs) after the
# crossing, and d_cosim then adds exactly logic_ns less the bridge delay; the
# output bridge's ramp starts on the event compared here. A correct edge is
# therefore 0 to 250 fs late, while an input that d_cosim dropped and took
# with the next input edge is at least 1 ps late, the vectors' least spacing.
TOLERANCE_FS = 500
SHOWN = 10


def render(text, root):
    """The deck with $ROOT set to root and every $ROOT include inlined,
    because ngspice leaves $ROOT in d_cosim's library path unexpanded."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).is_relative_to(root):
            lines.append(render(Path(match.group(1)).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def figure(log, name):
    """A 'name = number' value that ngspice printed."""
    match = re.search(rf"^(?:\w+\.)?{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise WaveError(f"ngspice printed no {name}")
    return float(match.group(1))


def simulate(folder, root):
    """Run the deck against root's interface; returns the log."""
    deck = folder / "lossless.sp"
    deck.write_text(render(DECK.read_text(), root) + "\n")
    (folder / "lossless.vcd").unlink(missing_ok=True)
    started = time.process_time()
    with open(folder / "lossless.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "lossless.log").read_text(errors="replace")
    if result.returncode:
        raise WaveError(f"ngspice failed (exit {result.returncode}), see {folder / 'lossless.log'}")
    for problem in PROBLEMS:
        if problem in text:
            raise WaveError(f"ngspice reported '{problem}', see {folder / 'lossless.log'}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="folder with the vectors, the reference and the variant roots")
    parser.add_argument("variant", help="subfolder that holds this run's copy of bench/common and build/cosim")
    parser.add_argument("--expect-mismatches", action="store_true", help="pass only when the logic loses edges")
    args = parser.parse_args()
    root = (args.build / args.variant).resolve()
    folder = root

    # simulate
    print(f"lossless {args.variant}: simulating", flush=True)
    try:
        log = simulate(folder, root)
        end, delay = figure(log, "end_time"), figure(log, "logic_delay")
        rejected = figure(log, "Rejected timepoints")
        cpu = figure(log, "Total analysis time \\(seconds\\)")

        # compare after the first input edge and after the logic's delay,
        # before which d_cosim posts only the initial levels
        vectors = [line.split() for line in (args.build / "lossless_vectors.txt").read_text().splitlines() if line and not line.startswith("#")]
        start = max(min(int(fields[0]) for fields in vectors), round(delay * 1e15))
        reference = read_reference(args.build / "reference.txt", round(delay * 1e15))
        last = max([start] + [edge[0] for _, edges in reference.values() for edge in edges])
        if end * 1e15 < last + TOLERANCE_FS:
            raise WaveError(f"the run ended at {end * 1e9:.3f} ns, before the last reference edge at {last * 1e-6:.3f} ns")
        if rejected < 1:
            raise WaveError("no time step was rejected, so the deck did not test the logic interface's recovery")
        actual = read_vcd(folder / "lossless.vcd")
        mismatches = compare(reference, actual, start, TOLERANCE_FS)
    except (WaveError, OSError, ValueError) as error:
        print(f"lossless {args.variant}: {error}")
        return 2

    # report
    edges = sum(len(edges) for _, edges in reference.values())
    print(f"lossless {args.variant}: {edges} reference edges on {len(reference)} nets, {rejected:.0f} rejected time points, {cpu:.1f} s")
    for net, expected, seen in mismatches[:SHOWN]:
        expected = f"{expected[1]} at {expected[0] * 1e-6:.6f} ns" if expected else "none"
        seen = f"{seen[1]} at {seen[0] * 1e-6:.6f} ns" if seen else "none"
        print(f"  {net}: expected {expected}, simulated {seen}")
    print(f"mismatches = {len(mismatches)}")
    if args.expect_mismatches:
        return 0 if mismatches else 1
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())

"""Command-bench decks and ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
PROBLEMS = ("failed to load", "Error", "error:")


def environment():
    """What signoff gives a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as missing:
        raise WaveError(f"signoff environment incomplete: {missing}") from None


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


COLLAPSED = "Timestep too small"

# every deck run here, as (name, True when integrated with gear)
RUNS = []


def gear_runs():
    """How many of the decks run here were integrated with gear."""
    return sum(gear for _, gear in RUNS)


def run_ngspice(folder, name, text, names):
    """Write and run one deck, one thread, and read the wrdata table it
    writes to NAME.txt. A non-zero exit or an error in the log fails.

    A trap integration whose time step collapses is run once more with gear,
    as NAME_gear, because trap stops on some of the slice's edges.
    """
    folder = Path(folder)
    table = folder / f"{name}.txt"
    log_text, result = _run(folder, name, text, table)
    if COLLAPSED in log_text:
        title, _, rest = text.partition("\n")
        name = f"{name}_gear"
        print(f"{name}: the time step collapsed with trap, running again with gear", flush=True)
        log_text, result = _run(folder, name, f"{title}\n.option method=gear\n{rest}", table)
    if result.returncode:
        raise WaveError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    for problem in PROBLEMS:
        if problem in log_text:
            raise WaveError(f"ngspice reported '{problem}' on {name}, see {folder / (name + '.log')}")
    return read_wrdata(table, names)


def _run(folder, name, text, table):
    """Run NAME.sp, whose deck writes table, and return its log and result."""
    (folder / f"{name}.sp").write_text(text)
    RUNS.append((name, bool(re.search(r"method\s*=\s*gear", text, re.IGNORECASE))))
    table.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return (folder / f"{name}.log").read_text(errors="replace"), result

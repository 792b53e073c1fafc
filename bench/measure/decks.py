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

# every deck run here, as (name, integrated with gear, time step collapsed)
RUNS = []


def gear_runs():
    """How many of the decks run here were integrated with gear."""
    return sum(gear for _, gear, _ in RUNS)


def collapsed_runs():
    """How many of the decks run here stopped with a collapsed time step."""
    return sum(collapsed for _, _, collapsed in RUNS)


def print_runs():
    """Print how many decks ran with gear and how many collapsed."""
    print(f"gear_runs = {gear_runs()}")
    print(f"collapsed_runs = {collapsed_runs()}")


def run_ngspice(folder, name, text, names):
    """Write and run one deck, one thread, and read the wrdata table it
    writes to NAME.txt. A non-zero exit, an error in the log or a time step
    that collapsed fails; a collapse is never run again at another setting.
    """
    folder = Path(folder)
    table = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(text)
    table.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    collapsed = COLLAPSED in log_text
    RUNS.append((name, bool(re.search(r"method\s*=\s*gear", text, re.IGNORECASE)), collapsed))
    if collapsed:
        raise WaveError(f"the time step of {name} collapsed, see {folder / (name + '.log')}")
    if result.returncode:
        raise WaveError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    for problem in PROBLEMS:
        if problem in log_text:
            raise WaveError(f"ngspice reported '{problem}' on {name}, see {folder / (name + '.log')}")
    return read_wrdata(table, names)

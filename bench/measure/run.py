"""One bench run's output folder"""

import os
import sys
from pathlib import Path

from .waves import WaveError, read_wrdata

CODE_NODES = ["clk", "phi_a", "phi_b"] + [f"dout{bit}" for bit in range(7, -1, -1)]


def load(filename, extra=()):
    """Waves that a deck wrote with wrdata, in order CODE_NODES then extra."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise WaveError("SIGNOFF_VDD is not set to a number") from None
    return read_wrdata(folder / filename, CODE_NODES + list(extra)), vdd


def main_guard(name, main):
    """Run a post script, turning bad output into a clear failure."""
    try:
        main()
    except (WaveError, ValueError, KeyError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)

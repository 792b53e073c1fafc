"""Operating levels the block benches share with the slice"""

import math

from .timing import conversion_starts
from .waves import WaveError, value_at

# Top-plate common mode at the first comparison, read from the staircase at
# each corner (commit 9658af9), plus the 8 mV that the comparator's trim
# coupling adds
TOP_CM = {"tt": 0.538, "ss_hot": 0.553, "ss_cold": 0.553, "ff_cold": 0.518}

# The same in test mode: TOP_CM plus the shift from conversion to test mode
# that the test-mode bench prints (40.9 mV at tt). The offset rows run at tt
# alone, so no other corner is known yet.
TESTMODE_TOP_CM = {"tt": 0.579}


def top_common_mode(corner):
    """The comparator's input common mode in the slice at a corner."""
    if corner not in TOP_CM:
        raise WaveError(f"no top-plate common mode is known for corner {corner!r}")
    return TOP_CM[corner]


def common_mode_in_test_mode(corner):
    """The comparator's input common mode in test mode at a corner."""
    if corner not in TESTMODE_TOP_CM:
        raise WaveError(f"no test-mode top-plate common mode is known for corner {corner!r}")
    return TESTMODE_TOP_CM[corner]


def first_comparison_common_modes(time, top_p, top_n, clock, vdd, first_instant, period):
    """Top-plate common mode at the first comparison of each conversion,
    keyed by the index of the sample it converts.

    A conversion's first comparator edge falls within half a period after
    its sample instant; an edge outside that or a second edge for one
    sample is no conversion of the schedule.
    """
    if not (len(time) == len(top_p) == len(top_n) == len(clock)) or len(time) < 2:
        raise WaveError("top plates, clock and time differ in length or are empty")
    found = {}
    for edge in conversion_starts(time, clock, vdd, start=first_instant):
        index = math.floor((edge - first_instant) / period)
        if edge - first_instant - index * period >= period / 2:
            raise WaveError(f"comparator edge at {edge * 1e9:.2f} ns lies outside every conversion")
        if index in found:
            raise WaveError(f"two first comparisons for sample {index}")
        found[index] = (value_at(time, top_p, edge) + value_at(time, top_n, edge)) / 2
    return found


def mode_common_modes(common_modes, conversion, testmode):
    """Mean common mode over the conversion samples and over the test-mode
    samples that have one; each mode needs at least one."""
    means = []
    for name, indices in (("conversion", conversion), ("test-mode", testmode)):
        values = [common_modes[index] for index in indices if index in common_modes]
        if not values:
            raise WaveError(f"no {name} sample has a first comparison")
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"a {name} common mode is not a number")
        means.append(sum(values) / len(values))
    return tuple(means)

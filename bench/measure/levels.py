"""Operating levels the block benches share with the slice"""

from .waves import WaveError

# Top-plate common mode at the first comparison, read from the staircase at
# each corner (commit 9658af9), plus the 8 mV that the comparator's trim
# coupling adds
TOP_CM = {"tt": 0.538, "ss_hot": 0.553, "ss_cold": 0.553, "ff_cold": 0.518}


def top_common_mode(corner):
    """The comparator's input common mode in the slice at a corner."""
    if corner not in TOP_CM:
        raise WaveError(f"no top-plate common mode is known for corner {corner!r}")
    return TOP_CM[corner]

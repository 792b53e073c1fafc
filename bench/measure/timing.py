"""Conversion timing"""

from .waves import WaveError, crossings


def conversion_times(waves, vdd):
    """Time from each phi falling to its channel's stop rising, both channels.

    A conversion whose stop never rises before its channel's next phi rises
    has timed out, and counts as that whole window.
    """
    half = vdd / 2
    time = waves["time"]
    found = []
    for channel in ("a", "b"):
        ends = crossings(time, waves[f"stop_{channel}"], half, rising=True)
        rises = crossings(time, waves[f"phi_{channel}"], half, rising=True)
        for start in crossings(time, waves[f"phi_{channel}"], half, rising=False):
            window = [rise for rise in rises if rise > start]
            if not window:
                continue
            finished = [end for end in ends if start < end < window[0]]
            found.append((finished[0] if finished else window[0]) - start)
    if not found:
        raise WaveError("no whole conversion window in the record")
    return found

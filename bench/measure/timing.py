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


def settling_margins(time, difference, clock, vdd, lsb, tolerance=0.1, gap=4e-9):
    """Time from the top-plate difference settling to each later comparison.

    clock is the comparator's own evaluate clock. Its rising edges group into
    conversions wherever two lie more than gap apart; the first edge of each
    conversion follows the sample and has no DAC step before it. For every
    other edge, the difference is settled from the last instant at which it
    lay more than tolerance LSB from its value just before the edge.
    """
    edges = crossings(time, clock, vdd / 2, rising=True)
    margins = []
    for previous, edge in zip(edges, edges[1:]):
        if edge - previous > gap:
            continue
        index = max(i for i in range(len(time)) if time[i] < edge)
        final = difference[index]
        settled = previous
        while index > 0 and time[index] > previous:
            if abs(difference[index] - final) > tolerance * lsb:
                settled = time[index]
                break
            index -= 1
        margins.append(edge - settled)
    if not margins:
        raise WaveError("no comparison followed another within a conversion")
    return margins

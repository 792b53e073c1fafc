"""Conversion timing"""

from .waves import WaveError, crossings


def conversion_times(waves, vdd, start=0.0):
    """Time from each phi falling after start to its channel's stop rising,
    both channels.

    A conversion whose stop never rises before its channel's next phi rises
    has timed out, and counts as that whole window.
    """
    half = vdd / 2
    time = waves["time"]
    found = []
    for channel in ("a", "b"):
        ends = crossings(time, waves[f"stop_{channel}"], half, rising=True)
        rises = crossings(time, waves[f"phi_{channel}"], half, rising=True)
        for fall in crossings(time, waves[f"phi_{channel}"], half, rising=False):
            window = [rise for rise in rises if rise > fall]
            if fall < start or not window:
                continue
            finished = [end for end in ends if fall < end < window[0]]
            found.append((finished[0] if finished else window[0]) - fall)
    if not found:
        raise WaveError("no whole conversion window in the record")
    return found


def settling_margins(time, difference, clock, vdd, lsb, tolerance=0.1, gap=4e-9, start=0.0):
    """Time from the top-plate difference settling to each later comparison.

    clock is the comparator's own evaluate clock. Its rising edges group into
    conversions wherever two lie more than gap apart; the first edge of each
    conversion follows the sample and has no DAC step before it. For every
    other edge, the difference is settled from the last instant at which it
    lay more than tolerance LSB from its value just before the edge.
    """
    edges = [edge for edge in crossings(time, clock, vdd / 2, rising=True) if edge > start]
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

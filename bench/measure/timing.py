"""Conversion timing"""

import bisect
import math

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


def conversion_starts(time, clock, vdd, gap=4e-9, start=0.0):
    """First comparator edge of each conversion after start: a rising edge
    with no other within gap before it."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    firsts = [edge for previous, edge in zip([None] + rises, rises) if edge > start and (previous is None or edge - previous > gap)]
    if not firsts:
        raise WaveError("the comparator clock never starts a conversion")
    return firsts


BITS = 8
KICK_ONSET = 0.05
UNRESOLVED = 20


def settled_level(time, values):
    """Fit values = level + amplitude * exp(-(t - t0) / tau) over one decay.

    Returns (level, amplitude, tau). The time constant is searched on a
    logarithmic grid from 1 ps to 100 ns and then refined; level and
    amplitude follow by least squares for each time constant.
    """
    origin = time[0]

    def solve(tau):
        decay = [math.exp(-(t - origin) / tau) for t in time]
        count = len(time)
        mean_decay = sum(decay) / count
        mean_value = sum(values) / count
        spread = sum((d - mean_decay) ** 2 for d in decay)
        amplitude = sum((d - mean_decay) * (v - mean_value) for d, v in zip(decay, values)) / spread if spread > 0 else 0.0
        level = mean_value - amplitude * mean_decay
        error = sum((level + amplitude * d - v) ** 2 for d, v in zip(decay, values))
        return error, level, amplitude

    grid = [1e-12 * 10 ** (k / 20) for k in range(101)]
    errors = [solve(tau)[0] for tau in grid]
    best = min(range(len(grid)), key=errors.__getitem__)
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, len(grid) - 1)])
    for _ in range(40):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if solve(math.exp(left))[0] <= solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    _, level, amplitude = solve(tau)
    return level, amplitude, tau


def settling_points(time, difference, clock, vdd, lsb, tolerance=0.1, gap=4e-9, start=0.0):
    """Settling of the top-plate difference before each comparison that
    follows a DAC step, as (margin, bit, edge) for each such comparison,
    bit being the one that the comparison decides.

    clock is the comparator's own evaluate clock. Its rising edges group into
    conversions wherever two lie more than gap apart; the first edge of each
    conversion decides bit 7 and follows the sample, with no DAC step before
    it, so margins start at bit 6.

    The comparator kicks the floating top plates by several LSB while it
    evaluates and resets, so no level after the edge serves as the settled
    one. The settled level is instead the asymptote of an exponential fitted
    to the last monotonic stretch before the clock starts to rise. The
    margin runs from the instant the difference enters and stays within
    tolerance LSB of that level to the comparison's edge; a step still
    outside the band when the clock rises enters it, by the fit, after the
    edge, and its margin is negative.
    """
    if lsb <= 0:
        raise ValueError(f"an LSB of {lsb:g} V is no step")
    if not len(time) == len(difference) == len(clock):
        raise WaveError("the settling waves do not share one time axis")
    rises = crossings(time, clock, vdd / 2, rising=True)
    onsets = crossings(time, clock, KICK_ONSET * vdd, rising=True)
    edges = [edge for edge in rises if edge > start]

    # drop a conversion that start cuts, whose bits cannot be counted
    if edges and any(edges[0] - gap <= rise < edges[0] for rise in rises):
        while len(edges) > 1 and edges[1] - edges[0] <= gap:
            edges.pop(0)
        edges.pop(0)
    band = tolerance * lsb
    points = []
    bit = BITS - 1
    for previous, edge in zip(edges, edges[1:]):
        if edge - previous > gap:
            bit = BITS - 1
            continue
        bit -= 1
        if bit < 0:
            raise WaveError(f"more than {BITS} comparisons in the conversion that ends at {edge * 1e9:.2f} ns")

        # last sample before the clock starts to rise
        stop = max([onset for onset in onsets if previous < onset <= edge], default=edge)
        last = bisect.bisect_right(time, stop) - 1
        if time[last] <= previous:
            raise WaveError(f"no sample between the comparisons at {previous * 1e9:.2f} and {edge * 1e9:.2f} ns")

        # back to where the difference last turned or rested, the start of its decay
        first = last
        while first > 0 and time[first - 1] > previous and \
                abs(difference[first - 1] - difference[last]) > abs(difference[first] - difference[last]) + band / 100:
            first -= 1

        # on towards the edge while the decay goes on, slowing, before the kick shows
        direction = difference[last] - difference[first]
        while last + 1 < len(time) and time[last + 1] <= edge and (difference[last + 1] - difference[last]) * direction > 0 and \
                abs(_slope(time, difference, last)) <= abs(_slope(time, difference, last - 1)):
            last += 1

        # fit the tail, whose slope only falls, from where that slope has halved
        slopes = [abs(_slope(time, difference, i)) for i in range(first, last)]
        if slopes:
            steepest = len(slopes) - 1
            while steepest > 0 and slopes[steepest - 1] >= 0.9 * slopes[steepest]:
                steepest -= 1
            halved = next(i for i in range(steepest, len(slopes)) if slopes[i] <= slopes[steepest] / 2 or i == len(slopes) - 1)
            first += halved if last - first - halved >= 4 else steepest

        # settled level from the tail, entry into its band
        if last - first >= 3:
            level, amplitude, tau = settled_level(time[first:last + 1], difference[first:last + 1])
        else:
            level, amplitude, tau = difference[last], 0.0, 1.0
        # A tail far slower than the stretch that shows it has no level that
        # the fit can place, so it counts as unsettled for the whole gap.
        remaining = amplitude * math.exp(-(time[last] - time[first]) / tau)
        if abs(remaining) > band and tau > UNRESOLVED * (time[last] - time[first]):
            entered = edge + gap
        elif abs(remaining) > band:
            entered = time[first] + tau * math.log(abs(amplitude) / band)
        else:
            entered = previous
            for index in range(last, 0, -1):
                if time[index] <= previous:
                    break
                if abs(difference[index] - level) > band:
                    entered = _band_entry(time, difference, index, level, band)
                    break
        points.append((edge - entered, bit, edge))
    if not points:
        raise WaveError("no comparison followed another within a conversion")
    return points


def _slope(time, values, index):
    return (values[index + 1] - values[index]) / (time[index + 1] - time[index])


def _band_entry(time, difference, index, level, band):
    """Instant between sample index, outside the band, and the next, inside."""
    if index + 1 >= len(time):
        return time[index]
    outside = abs(difference[index] - level) - band
    inside = band - abs(difference[index + 1] - level)
    share = outside / (outside + inside) if outside + inside > 0 else 0.0
    return time[index] + share * (time[index + 1] - time[index])


def settling_margins(time, difference, clock, vdd, lsb, tolerance=0.1, gap=4e-9, start=0.0):
    """Settling margin before each comparison that follows a DAC step."""
    return [margin for margin, _, _ in settling_points(time, difference, clock, vdd, lsb, tolerance, gap, start)]

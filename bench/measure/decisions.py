"""First comparator decisions"""

from .waves import WaveError, crossings

DECISION_WINDOW = 3e-9


def first_decision(waves, vdd, channel, after):
    """The first decision of a channel after its first phi fall past after.

    Returns (decision, phi_fall), decision True when outp rises first.
    """
    time = waves["time"]
    threshold = vdd / 2
    falls = [t for t in crossings(time, waves[f"phi_{channel}"], threshold, rising=False) if t > after]
    if not falls:
        raise WaveError(f"phi_{channel} never falls after {after * 1e9:.1f} ns")
    start = falls[0]
    rises = {}
    for side in ("outp", "outn"):
        edges = [t for t in crossings(time, waves[f"{side}_{channel}"], threshold) if start < t <= start + DECISION_WINDOW]
        if edges:
            rises[side] = edges[0]
    if not rises:
        raise WaveError(
            f"channel {channel} made no decision within {DECISION_WINDOW * 1e9:.1f} ns "
            f"of phi_{channel} falling at {start * 1e9:.2f} ns")
    if len(rises) == 2 and rises["outp"] == rises["outn"]:
        raise WaveError(f"channel {channel}: outp and outn rise together at {start * 1e9:.2f} ns")
    return min(rises, key=rises.get) == "outp", start

"""Output codes from the dout pins"""

from .waves import WaveError, crossings, value_at

LATENCY = 30e-9
READ_DELAY = 15e-9
DOUT = [f"dout{bit}" for bit in range(7, -1, -1)]


def read_codes(waves, vdd, start=0.0):
    """Codes leaving the slice, one for each rising clk edge after start.

    dout takes a new code on each rising clk edge; it is read 15 ns later,
    before the next edge. The code belongs to the sample taken 30 ns before
    that edge, by channel A when phi_a is high at the edge, else by channel B.
    Returns a list of (sample instant, channel, code).
    """
    half = vdd / 2
    time = waves["time"]
    records = []
    for edge in crossings(time, waves["clk"], half, rising=True):
        if edge < start or edge + READ_DELAY > time[-1]:
            continue
        phi_a = value_at(time, waves["phi_a"], edge) > half
        phi_b = value_at(time, waves["phi_b"], edge) > half
        if phi_a == phi_b:
            raise WaveError(f"phi_a and phi_b are both {'high' if phi_a else 'low'} at the clk edge {edge:.4g} s")
        code = 0
        for name in DOUT:
            level = value_at(time, waves[name], edge + READ_DELAY)
            if abs(level - half) < 0.25 * vdd:
                raise WaveError(f"{name} at {level:.3f} V is no logic level at {edge + READ_DELAY:.4g} s")
            code = 2 * code + (level > half)
        records.append((edge - LATENCY, "a" if phi_a else "b", code))
    if not records:
        raise WaveError("no rising clk edge with a readable code")
    return records


def record(records, first, count, period, tolerance=1e-9):
    """count consecutive records, the first sampled at first.

    Fails unless every sample instant lies one period after the last, so
    that a record shifted or broken by one sample cannot pass.
    """
    chosen = [entry for entry in records if entry[0] > first - period / 2][:count]
    if len(chosen) < count:
        raise WaveError(f"record holds {len(chosen)} codes, {count} needed")
    for index, (instant, _, _) in enumerate(chosen):
        if abs(instant - first - index * period) > tolerance:
            raise WaveError(f"record sample {index} taken at {instant * 1e9:.2f} ns, "
                            f"not {(first + index * period) * 1e9:.2f} ns")
    return chosen

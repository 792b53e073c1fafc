"""Spectrum of a coherent code record"""

import cmath
import math

FULL_SCALE = 256


def dft_power(samples, index):
    """Power of one DFT bin, folded to one side, as a sine's mean square."""
    count = len(samples)
    total = sum(x * cmath.exp(-2j * math.pi * index * n / count) for n, x in enumerate(samples))
    scale = 1 if index in (0, count // 2) else 2
    return scale * abs(total / count) ** 2


def analyse(codes, signal_bin, harmonics=5):
    """SNDR, signal level, fs/2 tone, harmonics and the largest spur.

    codes is a coherent record (signal_bin whole cycles, odd and
    prime to the record length), so no window is used. Levels in dBFS refer
    to a full-scale sine of 256 codes peak to peak.
    """
    count = len(codes)
    if count < 8 or count % 2:
        raise ValueError("a record needs an even number of codes, 8 or more")
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin} is not inside 1 to {count // 2 - 1}")
    if math.gcd(signal_bin, count) != 1:
        raise ValueError(f"signal bin {signal_bin} is not prime to the record of {count}")
    powers = [dft_power(codes, index) for index in range(count // 2 + 1)]
    signal = powers[signal_bin]
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    rest = sum(powers[1:]) - signal
    full_scale = (FULL_SCALE / 2) ** 2 / 2

    def dbfs(power):
        return 10 * math.log10(max(power, 1e-30) / full_scale)

    harmonic_bins = []
    for order in range(2, harmonics + 2):
        folded = (order * signal_bin) % count
        harmonic_bins.append(min(folded, count - folded))
    spur_bins = [index for index in range(1, count // 2 + 1) if index != signal_bin]
    spur_bin = max(spur_bins, key=lambda index: powers[index])
    return {
        "sndr_db": 10 * math.log10(signal / max(rest, 1e-30)),
        "signal_dbfs": dbfs(signal),
        "half_rate_dbfs": dbfs(powers[count // 2]),
        "harmonic_dbfs": [dbfs(powers[index]) for index in harmonic_bins],
        "spur_dbfs": dbfs(powers[spur_bin]),
        "spur_bin": spur_bin,
    }

"""Staircase linearity"""

from .waves import WaveError

NOMINAL_GAIN = 256 / 0.829
GAIN_TOLERANCE = 0.25
LOW_CODE, HIGH_CODE = 0, 255
FAILED_ERROR_LSB = 999.0


def fit_line(levels, codes):
    """Least-squares line code = offset + gain * level."""
    count = len(levels)
    if count < 2 or count != len(codes):
        raise ValueError("a line needs two or more levels, one code each")
    mean_level = sum(levels) / count
    mean_code = sum(codes) / count
    spread = sum((level - mean_level) ** 2 for level in levels)
    if spread == 0:
        raise ValueError("every level is the same")
    gain = sum((level - mean_level) * (code - mean_code) for level, code in zip(levels, codes)) / spread
    return mean_code - gain * mean_level, gain


def max_error_lsb(levels, codes):
    """Largest distance of any code from the best-fit line, in LSB."""
    offset, gain = fit_line(levels, codes)
    return max(abs(code - offset - gain * level) for level, code in zip(levels, codes))


def clipped(low_code, high_code):
    """True when inputs beyond each end give 0 and 255, never a wrapped code."""
    return low_code == LOW_CODE and high_code == HIGH_CODE


def match_levels(records, instants, period, tolerance=1e-9):
    """Code of each staircase level, as {level index: (channel, code)}.

    A code belongs to the level whose sample instant lies within tolerance
    of its own. Every level must get exactly one code.
    """
    found = {}
    for instant, channel, code in records:
        index = round((instant - instants[0]) / period)
        if 0 <= index < len(instants) and abs(instant - instants[index]) < tolerance:
            if index in found:
                raise WaveError(f"two codes for level {index}")
            found[index] = (channel, code)
    missing = [index for index in range(len(instants)) if index not in found]
    if missing:
        raise WaveError(f"no code for levels {missing}")
    return found


def transfer(levels, codes):
    """Fit, error and faults of a staircase whose first and last levels lie
    beyond full scale on either side.

    The inner levels give the best-fit line and its largest error. The
    transfer is faulty when the gain is not positive, lies more than 25 %
    from nominal, or the outer levels do not give 0 and 255.
    """
    if len(levels) < 4 or len(levels) != len(codes):
        raise ValueError("a staircase needs four or more levels, one code each")
    inner_levels, inner_codes = levels[1:-1], codes[1:-1]
    offset, gain = fit_line(inner_levels, inner_codes)
    faults = []
    if gain <= 0:
        faults.append(f"gain {gain:.1f} codes/V is not positive")
    elif abs(gain / NOMINAL_GAIN - 1) > GAIN_TOLERANCE:
        faults.append(f"gain {gain:.1f} codes/V lies more than {GAIN_TOLERANCE:.0%} from nominal {NOMINAL_GAIN:.1f}")
    if not clipped(codes[0], codes[-1]):
        faults.append(f"end codes {codes[0]} and {codes[-1]}, not {LOW_CODE} and {HIGH_CODE}")
    return {
        "offset": offset,
        "gain": gain,
        "max_error_lsb": max_error_lsb(inner_levels, inner_codes),
        "faults": faults,
    }

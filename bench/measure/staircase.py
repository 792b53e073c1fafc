"""Staircase linearity"""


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
    return low_code == 0 and high_code == 255

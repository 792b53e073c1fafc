import math

import pytest

from measure.staircase import clipped, fit_line, max_error_lsb

LEVELS = [-0.39 + 0.78 * k / 31 for k in range(32)]


def ideal(level, full_scale=0.42):
    return min(255, max(0, math.floor((level + full_scale) / (2 * full_scale / 256))))


def test_ideal_quantizer_stays_within_half_an_lsb_and_a_bit():
    codes = [ideal(level) for level in LEVELS]
    offset, gain = fit_line(LEVELS, codes)
    assert gain == pytest.approx(256 / 0.84, rel=0.01)
    assert max_error_lsb(LEVELS, codes) < 0.6


def test_exact_line_has_no_error_and_a_step_shows():
    codes = [100 + 8 * k for k in range(32)]
    assert max_error_lsb(LEVELS, codes) == pytest.approx(0.0, abs=1e-9)
    codes[10] += 2
    assert max_error_lsb(LEVELS, codes) == pytest.approx(2 * (1 - 1 / 32 - (10 - 15.5) ** 2 / sum((k - 15.5) ** 2 for k in range(32))), rel=1e-9)


@pytest.mark.parametrize("where", [3, 28])
def test_worst_level_found_wherever_it_lies(where):
    codes = [ideal(level) for level in LEVELS]
    codes[where] += 4
    assert max_error_lsb(LEVELS, codes) > 3.0


def test_swapped_sign_gives_negative_gain():
    codes = [ideal(-level) for level in LEVELS]
    assert fit_line(LEVELS, codes)[1] < 0


@pytest.mark.parametrize("low, high, expected", [(0, 255, True), (255, 0, False), (0, 0, False), (1, 255, False)])
def test_ends_clip_never_wrap(low, high, expected):
    assert clipped(low, high) is expected


def test_bad_input_fails():
    with pytest.raises(ValueError):
        fit_line([0.1], [3])
    with pytest.raises(ValueError):
        fit_line([0.1, 0.1], [3, 4])

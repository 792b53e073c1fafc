import math

import pytest

from measure.sinefit import fit_sine

PERIOD = 20e-9
FREQUENCY = 61 / 128 / PERIOD


def sine(times, amplitude, phase, offset, frequency=FREQUENCY):
    return [offset + amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in times]


def test_known_sine_comes_back():
    print("sinefit: amplitude 100, phase 0.7 rad, offset 3")
    times = [120e-9 + k * PERIOD for k in range(128)]
    fit = fit_sine(times, sine(times, 100.0, 0.7, 3.0), FREQUENCY)
    assert fit["amplitude"] == pytest.approx(100.0, rel=1e-9)
    assert fit["phase"] == pytest.approx(0.7, abs=1e-9)
    assert fit["offset"] == pytest.approx(3.0, abs=1e-9)
    assert fit["residual"] < 1e-9


def test_frequency_is_refined():
    times = [k * PERIOD for k in range(128)]
    fit = fit_sine(times, sine(times, 50.0, -1.2, -8.0, FREQUENCY * 1.0005), FREQUENCY)
    assert fit["frequency"] == pytest.approx(FREQUENCY * 1.0005, rel=1e-7)
    assert fit["amplitude"] == pytest.approx(50.0, rel=1e-6)
    assert fit["offset"] == pytest.approx(-8.0, abs=1e-6)


@pytest.mark.parametrize("gains", [(1.01, 1.0), (1.0, 1.01)])
def test_one_percent_between_channels(gains):
    print(f"sinefit: channel gains {gains}")
    times = [120e-9 + k * PERIOD for k in range(128)]
    codes = [127.5 + 123.5 * gains[k % 2] * math.sin(2 * math.pi * FREQUENCY * t) for k, t in enumerate(times)]
    fits = [fit_sine(times[k::2], codes[k::2], FREQUENCY) for k in (0, 1)]
    mismatch = 100 * (fits[0]["amplitude"] / fits[1]["amplitude"] - 1)
    assert mismatch == pytest.approx(100 * (gains[0] / gains[1] - 1), abs=1e-6)
    assert abs(mismatch) == pytest.approx(1.0, abs=0.01)


def test_quantized_sine_within_a_code():
    times = [k * PERIOD for k in range(64)]
    codes = [math.floor(value) for value in sine(times, 120.0, 0.3, 128.0)]
    fit = fit_sine(times, codes, FREQUENCY)
    assert fit["amplitude"] == pytest.approx(120.0, abs=0.1)
    assert fit["offset"] == pytest.approx(127.5, abs=0.1)


def test_too_few_points_fail():
    times = [k * PERIOD for k in range(7)]
    with pytest.raises(ValueError, match="8 points"):
        fit_sine(times, sine(times, 1.0, 0.0, 0.0), FREQUENCY)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="each instant"):
        fit_sine([k * PERIOD for k in range(10)], [0.0] * 9, FREQUENCY)


def test_constant_at_a_null_fails():
    # sampled at twice the frequency, the sine term is zero at every point
    times = [k * PERIOD for k in range(16)]
    with pytest.raises(ValueError, match="singular"):
        fit_sine(times, [1.0] * 16, 1 / (2 * PERIOD))

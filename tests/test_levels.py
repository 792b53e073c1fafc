import pytest

from measure.levels import (TOP_CM, common_mode_in_test_mode, first_comparison_common_modes, mode_common_modes,
                            top_common_mode)
from measure.waves import WaveError


def test_each_locked_corner_has_its_common_mode():
    assert top_common_mode("tt") == pytest.approx(0.538)
    assert top_common_mode("ff_cold") < top_common_mode("tt") < top_common_mode("ss_cold")
    assert set(TOP_CM) == {"tt", "ss_hot", "ss_cold", "ff_cold"}


def test_unknown_or_missing_corner_fails():
    for corner in ("nokit_corner", None, ""):
        with pytest.raises(WaveError, match="no top-plate common mode"):
            top_common_mode(corner)


# top plates and comparator clock of a few conversions

PERIOD = 20e-9
FIRST = 100e-9
VDD = 1.2


def conversions(levels, lead=1.7e-9, stop=None):
    """Top plates stepping to (top_p, top_n) 1 ns before each conversion's
    first comparator edge, which comes lead after its sample instant and is
    followed by seven more edges 1 ns apart."""
    step = 0.05e-9
    stop = stop or FIRST + len(levels) * PERIOD
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    top_p, top_n, clock = [], [], []
    for now in time:
        index = max(0, min(len(levels) - 1, int((now - FIRST + 1e-9 - lead) // PERIOD)))
        top_p.append(levels[index][0])
        top_n.append(levels[index][1])
        since = now - FIRST - index * PERIOD - lead
        clock.append(VDD if now >= FIRST and 0 <= since < 8e-9 and since % 1e-9 < 0.4e-9 else 0.0)
    return time, top_p, top_n, clock


def test_common_mode_at_each_first_comparison():
    print("levels: four conversions at 530, 540, 550 and 560 mV")
    levels = [(0.56, 0.50), (0.55, 0.53), (0.50, 0.60), (0.57, 0.55)]
    found = first_comparison_common_modes(*conversions(levels), VDD, FIRST, PERIOD)
    assert sorted(found) == [0, 1, 2, 3]
    for index, (plus, minus) in enumerate(levels):
        assert found[index] == pytest.approx((plus + minus) / 2, abs=1e-6)


def test_swapped_plates_give_the_same_common_mode():
    levels = [(0.56, 0.50), (0.50, 0.56)]
    found = first_comparison_common_modes(*conversions(levels), VDD, FIRST, PERIOD)
    assert found[0] == pytest.approx(0.53, abs=1e-6) and found[1] == pytest.approx(0.53, abs=1e-6)


def test_a_first_edge_late_in_the_period_fails():
    with pytest.raises(WaveError, match="outside every conversion"):
        first_comparison_common_modes(*conversions([(0.55, 0.53)] * 2, lead=12e-9), VDD, FIRST, PERIOD)


def test_missing_or_short_waves_fail():
    time, top_p, top_n, clock = conversions([(0.55, 0.53)] * 2)
    with pytest.raises(WaveError, match="differ in length"):
        first_comparison_common_modes(time, top_p[:-3], top_n, clock, VDD, FIRST, PERIOD)
    with pytest.raises(WaveError, match="never starts"):
        first_comparison_common_modes(time, top_p, top_n, [0.0] * len(time), VDD, FIRST, PERIOD)
    with pytest.raises(WaveError, match="empty"):
        first_comparison_common_modes([], [], [], [], VDD, FIRST, PERIOD)


def test_mode_means_follow_their_samples():
    print("levels: conversion at 530 mV, test mode at 560 mV")
    found = {0: 0.52, 1: 0.54, 4: 0.555, 5: 0.565, 7: 0.9}
    assert mode_common_modes(found, [0, 1], [4, 5, 6]) == pytest.approx((0.53, 0.56))
    assert mode_common_modes(found, [4, 5, 6], [0, 1]) == pytest.approx((0.56, 0.53))


@pytest.mark.parametrize("conversion, testmode, message", [
    ([], [4], "no conversion sample"),
    ([0], [8, 9], "no test-mode sample"),
])
def test_a_mode_without_samples_fails(conversion, testmode, message):
    with pytest.raises(WaveError, match=message):
        mode_common_modes({0: 0.53, 4: 0.56}, conversion, testmode)


def test_a_common_mode_that_is_no_number_fails():
    with pytest.raises(WaveError, match="not a number"):
        mode_common_modes({0: 0.53, 4: float("nan")}, [0], [4])


def test_test_mode_corner_without_a_figure_fails():
    for corner in ("nokit_corner", None):
        with pytest.raises(WaveError, match="no test-mode top-plate common mode"):
            common_mode_in_test_mode(corner)


def test_test_mode_sits_above_conversion_at_tt():
    assert common_mode_in_test_mode("tt") == pytest.approx(0.579)
    assert common_mode_in_test_mode("tt") - top_common_mode("tt") == pytest.approx(0.041, abs=0.001)

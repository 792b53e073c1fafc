import math

import pytest

from measure.timing import conversion_starts, settled_level, settling_points
from measure.waves import WaveError

VDD = 1.2
LSB = 0.0033
STEP = 0.2
PITCH = 1.2e-9
DAC_DELAY = 0.4e-9


def conversion(taus, first=1e-9, steps=None, kick=0.0):
    """One conversion: comparator edges every 1.2 ns, and 0.4 ns after each
    a DAC step of half the last one that settles with its own time constant.

    kick adds the comparator's kickback, a pulse of that many volts on the
    difference while the clock is high, which must not count as settling.
    """
    steps = steps if steps is not None else [STEP / 2 ** k for k in range(len(taus))]
    edges = [first + PITCH * k for k in range(len(taus) + 1)]
    time = [i * 5e-12 for i in range(int((edges[-1] + 2e-9) / 5e-12))]
    difference, clock = [], []
    for t in time:
        value = 0.0
        for edge, tau, step in zip(edges, taus, steps):
            begin = edge + DAC_DELAY
            if t > begin:
                value += step * (1 - math.exp(-(t - begin) / tau))
        high = any(0 <= t - e < 0.3e-9 for e in edges)
        difference.append(value + (kick if high else 0.0))
        clock.append(VDD if high else 0.0)
    return time, difference, clock


def fast_margin(step, tau):
    # the step comes within 0.1 LSB of its end tau ln(step / 0.1 LSB) after it starts
    return PITCH - DAC_DELAY - tau * math.log(step / (0.1 * LSB))


def test_fitted_level_of_a_decay():
    time = [k * 10e-12 for k in range(40)]
    values = [0.5 - 0.2 * math.exp(-t / 70e-12) for t in time]
    level, amplitude, tau = settled_level(time, values)
    assert level == pytest.approx(0.5, abs=1e-9)
    assert amplitude == pytest.approx(-0.2, rel=1e-6)
    assert tau == pytest.approx(70e-12, rel=1e-6)


def test_fast_step_gives_the_known_margin():
    print("settling: one fast step of 0.2 V, tau 50 ps")
    time, difference, clock = conversion((50e-12,))
    [(margin, bit, edge)] = settling_points(time, difference, clock, VDD, LSB)
    assert margin == pytest.approx(fast_margin(STEP, 50e-12), abs=10e-12)
    assert bit == 6
    assert edge == pytest.approx(1e-9 + PITCH, abs=5e-12)


def test_kickback_after_the_edge_does_not_count():
    print("settling: fast step with 5 mV of kickback while the clock is high")
    time, difference, clock = conversion((50e-12,), kick=5e-3)
    [(margin, _, _)] = settling_points(time, difference, clock, VDD, LSB)
    assert margin == pytest.approx(fast_margin(STEP, 50e-12), abs=10e-12)


def test_slow_step_before_the_edge_gives_a_negative_margin():
    print("settling: one step of 0.2 V, tau 2 ns, still moving at the comparison")
    tau = 2e-9
    time, difference, clock = conversion((tau,), kick=5e-3)
    [(margin, _, _)] = settling_points(time, difference, clock, VDD, LSB)

    # the fit finds the step's true end, entered 2 ns ln(0.2 V / 0.1 LSB) after it starts
    expected = fast_margin(STEP, tau)
    assert expected < -10e-9
    assert margin == pytest.approx(expected, abs=20e-12)


def test_ramp_without_a_level_is_unsettled_for_the_whole_gap():
    time, difference, clock = conversion((50e-9,))
    [(margin, _, _)] = settling_points(time, difference, clock, VDD, LSB)
    assert margin == pytest.approx(-4e-9)


@pytest.mark.parametrize("tau, negative", [(50e-12, False), (80e-12, False), (150e-12, True), (300e-12, True)])
def test_margin_turns_negative_once_the_step_is_too_slow(tau, negative):
    time, difference, clock = conversion((tau,))
    [(margin, _, _)] = settling_points(time, difference, clock, VDD, LSB)
    assert (margin < 0) is negative
    assert margin == pytest.approx(fast_margin(STEP, tau), abs=20e-12)


@pytest.mark.parametrize("taus, worst", [((50e-12, 100e-12, 50e-12), 5), ((100e-12, 50e-12, 50e-12), 6)])
def test_least_margin_and_its_bit_found_in_either_order(taus, worst):
    time, difference, clock = conversion(taus, steps=[STEP / 4] * 3, kick=2e-3)
    points = settling_points(time, difference, clock, VDD, LSB)
    assert [bit for _, bit, _ in points] == [6, 5, 4]
    margin, bit, _ = min(points)
    assert bit == worst
    assert margin == pytest.approx(fast_margin(STEP / 4, 100e-12), abs=10e-12)


def test_falling_step_settles_like_a_rising_one():
    time, difference, clock = conversion((50e-12,), steps=[-STEP])
    [(margin, _, _)] = settling_points(time, difference, clock, VDD, LSB)
    assert margin == pytest.approx(fast_margin(STEP, 50e-12), abs=10e-12)


def test_conversion_cut_by_start_is_left_out():
    time, difference, clock = conversion((50e-12, 50e-12, 50e-12))
    assert len(settling_points(time, difference, clock, VDD, LSB, start=0.5e-9)) == 3
    with pytest.raises(WaveError, match="no comparison"):
        settling_points(time, difference, clock, VDD, LSB, start=1.5e-9)


def test_garbled_input_fails():
    print("settling: garbled inputs must fail")
    time, difference, clock = conversion((50e-12, 50e-12))
    with pytest.raises(WaveError, match="time axis"):
        settling_points(time, difference[:-1], clock, VDD, LSB)
    with pytest.raises(WaveError, match="time axis"):
        settling_points(time, difference, clock[:10], VDD, LSB)
    with pytest.raises(ValueError, match="LSB"):
        settling_points(time, difference, clock, VDD, 0.0)
    with pytest.raises(WaveError, match="no comparison"):
        settling_points(time, difference, [0.0] * len(time), VDD, LSB)


def test_more_than_eight_comparisons_fail():
    time, difference, clock = conversion((50e-12,) * 9, steps=[1e-3] * 9)
    with pytest.raises(WaveError, match="more than 8"):
        settling_points(time, difference, clock, VDD, LSB)


def test_conversion_starts_are_the_first_edges():
    time, _, clock = conversion((50e-12, 50e-12))
    assert conversion_starts(time, clock, VDD) == [pytest.approx(1e-9, abs=5e-12)]
    with pytest.raises(WaveError, match="never starts"):
        conversion_starts(time, clock, VDD, start=1.1e-9)

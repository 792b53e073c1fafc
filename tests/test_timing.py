import pytest

from measure.timing import conversion_times
from measure.waves import WaveError

VDD = 1.2


def pulses(edges, end):
    """Piecewise-linear logic wave from (time, level) steps, 1 ps edges."""
    time, values, level = [0.0], [0.0], 0.0
    for when, new in edges:
        time += [when - 1e-12, when + 1e-12]
        values += [level, VDD * new]
        level = VDD * new
    time.append(end)
    values.append(level)
    return time, values


def waves(stop_a_rise, stop_b_rise):
    grid = [i * 0.1e-9 for i in range(801)]

    def sample(edges):
        time, values = pulses(edges, 80e-9)
        out, j = [], 0
        for t in grid:
            while j + 1 < len(time) and time[j + 1] <= t:
                j += 1
            span = time[j + 1] - time[j] if j + 1 < len(time) else 1
            share = (t - time[j]) / span if j + 1 < len(time) else 0
            nxt = values[j + 1] if j + 1 < len(time) else values[j]
            out.append(values[j] + share * (nxt - values[j]))
        return out

    result = {"time": grid,
              "phi_a": sample([(1e-9, 1), (21e-9, 0), (41e-9, 1), (61e-9, 0)]),
              "phi_b": sample([(21.4e-9, 1), (41e-9, 0), (61.4e-9, 1)])}
    result["stop_a"] = sample([(21e-9 + stop_a_rise, 1), (41e-9, 0)] if stop_a_rise else [])
    result["stop_b"] = sample([(41e-9 + stop_b_rise, 1), (61.4e-9, 0)] if stop_b_rise else [])
    return result


@pytest.mark.parametrize("a, b", [(12e-9, 15e-9), (15e-9, 12e-9)])
def test_each_channel_counted_in_either_order(a, b):
    times = conversion_times(waves(a, b), VDD)
    assert max(times) == pytest.approx(15e-9, abs=0.2e-9)
    assert min(times) == pytest.approx(12e-9, abs=0.2e-9)


def test_timed_out_conversion_counts_its_window():
    times = conversion_times(waves(12e-9, None), VDD)
    assert max(times) == pytest.approx(20.4e-9, abs=0.2e-9)


def test_no_window_fails():
    record = waves(12e-9, 12e-9)
    record["phi_a"] = [0.0] * len(record["time"])
    record["phi_b"] = [0.0] * len(record["time"])
    with pytest.raises(WaveError):
        conversion_times(record, VDD)


def settling_record(taus, step=0.2, lsb=0.0033):
    """One conversion: a DAC step after each decision settling with its own
    time constant, and comparator edges every 1.2 ns."""
    import math
    edges = [1e-9 + 1.2e-9 * k for k in range(len(taus) + 1)]
    time = [i * 5e-12 for i in range(int(12e-9 / 5e-12))]
    difference, clock = [], []
    for t in time:
        value = 0.0
        for k, tau in enumerate(taus):
            start = edges[k] + 0.4e-9
            if t > start:
                value += step / 2 ** k * (1 - math.exp(-(t - start) / tau))
        difference.append(value)
        clock.append(VDD if any(0 <= t - e < 0.3e-9 for e in edges) else 0.0)
    return time, difference, clock, edges, lsb


@pytest.mark.parametrize("taus", [(50e-12, 100e-12), (100e-12, 50e-12)])
def test_slowest_settling_found_in_either_order(taus):
    import math
    from measure.timing import settling_margins
    time, difference, clock, edges, lsb = settling_record(taus)
    margins = settling_margins(time, difference, clock, VDD, lsb)
    assert len(margins) == 2
    # settled when the remaining step falls under 0.1 LSB
    expected = [0.8e-9 - tau * math.log(0.2 / 2 ** k / (0.1 * lsb)) for k, tau in enumerate(taus)]
    assert margins == [pytest.approx(e, abs=20e-12) for e in expected]
    assert min(margins) == pytest.approx(min(expected), abs=20e-12)


def test_unsettled_step_has_no_margin():
    from measure.timing import settling_margins
    time, difference, clock, edges, lsb = settling_record((2e-9,))
    assert settling_margins(time, difference, clock, VDD, lsb)[0] < 20e-12


def test_lone_comparisons_fail():
    from measure.timing import settling_margins
    time = [i * 1e-9 for i in range(40)]
    clock = [VDD if i % 10 == 5 else 0.0 for i in range(40)]
    with pytest.raises(WaveError):
        settling_margins(time, [0.0] * 40, clock, VDD, 0.0033)


def test_conversions_before_start_are_left_out():
    times = conversion_times(waves(12e-9, 15e-9), VDD, start=30e-9)
    assert times == [pytest.approx(15e-9, abs=0.2e-9)]

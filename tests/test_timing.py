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

import pytest

from measure.search import bisect, trim_search


def comparator(offset_mv, step_mv=1.0, half_step=True):
    """First decision in test mode: outp when offset plus trim (plus the half step) is positive."""
    return lambda code: offset_mv + code * step_mv + (0.5 * step_mv if half_step else 0.0) > 0


def search_one(decide):
    return trim_search(lambda codes: [decide(code) for code in codes])[0]


def test_bisection_closes_on_a_known_threshold():
    low, high = bisect(lambda x: x > 0.0123, -0.05, 0.05, 11)
    assert low < 0.0123 <= high
    assert high - low == pytest.approx(0.1 / 2 ** 11)


def test_bisection_rejects_bad_bounds():
    with pytest.raises(ValueError):
        bisect(lambda x: x > 0, 1.0, -1.0, 5)
    with pytest.raises(ValueError):
        bisect(lambda x: x > 0, -1.0, 1.0, 0)


@pytest.mark.parametrize("offset", [-11.3, -3.7, -0.2, 0.2, 3.7, 6.4, 11.3])
def test_search_lands_on_the_nearest_code(offset):
    code = search_one(comparator(offset))
    assert code == round(-offset)
    assert abs(offset + code) <= 0.5


def test_without_the_half_step_a_search_stops_a_step_away():
    # the case that needed the half step: offset 3.7 mV leaves 0.7 mV
    assert search_one(comparator(3.7, half_step=False)) == -3


@pytest.mark.parametrize("offset, expected", [(30.0, -16), (-30.0, 15)])
def test_search_clips_at_the_ends(offset, expected):
    assert search_one(comparator(offset)) == expected


@pytest.mark.parametrize("offsets", [(4.2, -7.6), (-7.6, 4.2)])
def test_channels_search_on_their_own_paths(offsets):
    deciders = [comparator(offset) for offset in offsets]
    codes = trim_search(lambda trials: [decide(code) for decide, code in zip(deciders, trials)], channels=2)
    assert codes == [round(-offset) for offset in offsets]


def test_a_step_twice_too_large_is_seen():
    assert search_one(comparator(6.4, step_mv=2.0)) == -3


def test_wrong_number_of_decisions_fails():
    with pytest.raises(ValueError):
        trim_search(lambda trials: [True], channels=2)

import pytest

from measure.codes import read_codes
from measure.waves import WaveError

VDD = 1.2
PERIOD = 20e-9


def bench_waves(codes, phase_a_first=True, change_delay=0.5e-9):
    """Clock, phases and dout as the slice drives them, 1 ps resolution where it matters."""
    time, clk, phi_a, phi_b = [], [], [], []
    bits = {f"dout{bit}": [] for bit in range(8)}
    previous = 0x80

    def add(when, clock, a_high, code):
        time.append(when)
        clk.append(VDD * clock)
        phi_a.append(VDD * a_high)
        phi_b.append(VDD * (not a_high))
        for bit in range(8):
            bits[f"dout{bit}"].append(VDD * ((code >> bit) & 1))

    for index, code in enumerate(codes):
        rise = 10e-9 + index * PERIOD
        a_high = (index % 2 == 0) == phase_a_first
        add(rise - 1e-12, 0, a_high, previous)
        add(rise + 1e-12, 1, a_high, previous)
        add(rise + change_delay - 1e-12, 1, a_high, previous)
        add(rise + change_delay + 1e-12, 1, a_high, code)
        add(rise + PERIOD / 2 - 1e-12, 1, a_high, code)
        add(rise + PERIOD / 2 + 1e-12, 0, a_high, code)
        previous = code
    add(10e-9 + len(codes) * PERIOD - 2e-12, 0, True, previous)
    return {"time": time, "clk": clk, "phi_a": phi_a, "phi_b": phi_b, **bits}


def test_codes_channels_and_instants():
    codes = [0, 255, 0x5A, 0xA5, 17]
    records = read_codes(bench_waves(codes), VDD)
    assert [code for _, _, code in records] == codes
    assert [channel for _, channel, _ in records] == ["a", "b", "a", "b", "a"]
    assert records[0][0] == pytest.approx(10e-9 - 30e-9, abs=5e-12)
    assert records[1][0] - records[0][0] == pytest.approx(PERIOD, abs=5e-12)


def test_swapped_phases_swap_channels():
    records = read_codes(bench_waves([1, 2, 3, 4], phase_a_first=False), VDD)
    assert [channel for _, channel, _ in records] == ["b", "a", "b", "a"]


def test_code_taken_after_the_rising_edge_not_the_falling_one():
    # dout moves 12 ns after each rising edge, so a reader on the falling
    # edge plus 15 ns would see the next code instead
    codes = [3, 9, 27, 81]
    records = read_codes(bench_waves(codes, change_delay=0.3e-9), VDD)
    assert [code for _, _, code in records] == codes


def test_bit_order_msb_first():
    records = read_codes(bench_waves([0x01, 0x80]), VDD)
    assert [code for _, _, code in records] == [0x01, 0x80]


def test_overlapping_phases_fail():
    waves = bench_waves([1, 2])
    waves["phi_b"] = list(waves["phi_a"])
    with pytest.raises(WaveError, match="both high"):
        read_codes(waves, VDD)


def test_mid_level_bit_fails():
    waves = bench_waves([1, 2, 3])
    waves["dout3"] = [VDD / 2] * len(waves["time"])
    with pytest.raises(WaveError, match="dout3"):
        read_codes(waves, VDD)


def whole_record(count=10, first=0.0):
    return [(first + k * PERIOD, "ab"[k % 2], k) for k in range(count)]


def test_record_takes_consecutive_codes_from_its_first_sample():
    from measure.codes import record
    chosen = record(whole_record(), 3 * PERIOD, 4, PERIOD)
    assert [code for _, _, code in chosen] == [3, 4, 5, 6]


@pytest.mark.parametrize("missing, count, message", [(5, 6, "taken at"), (3, 6, "taken at"), (9, 7, "needed")])
def test_record_with_a_gap_or_too_short_fails(missing, count, message):
    from measure.codes import record
    records = whole_record()
    del records[missing]
    with pytest.raises(WaveError, match=message):
        record(records, 3 * PERIOD, count, PERIOD)

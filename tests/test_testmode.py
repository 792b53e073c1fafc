import re

import pytest

import make_testmode
from make_testmode import FULL_SCALE_LEVEL, PERIOD, SWEEP_LEVELS, sample_instant, schedule
from testmode_post import code_errors, common_modes, settled_samples
from measure.waves import WaveError

GAIN = 309.0
OFFSETS = {"a": 2.0, "b": -3.0}
TRANSIENT = 2


def slice_records(offsets=OFFSETS, first_channel="a", bad=None):
    """Codes as the slice gives them: the sweep on the transfer, and in test
    mode the channel's offset code, except the first two codes after each
    entry, which still carry the full-scale input."""
    samples, entries = schedule()
    entry_firsts = [index for index in range(len(samples)) if samples[index][1] and not samples[index - 1][1]]
    transient = {first + k for first in entry_firsts for k in range(TRANSIENT)}
    records = []
    for index, (level, test) in enumerate(samples):
        channel = "ab"[(index + (first_channel == "b")) % 2]
        if test and index not in transient:
            code = round(128 + offsets[channel])
        else:
            code = min(255, max(0, round(128 + offsets[channel] + GAIN * level)))
        if index == bad:
            code += 3
        records.append((sample_instant(index), channel, code))
    return records


def test_schedule_counts_and_levels():
    print("testmode: schedule of the DC sweep and three entries")
    samples, entries = schedule()
    assert len(samples) == 1 + 2 * len(SWEEP_LEVELS) + 3 * 2 + 45 + 45 + 44
    assert [level for level, _ in samples[:9]] == [SWEEP_LEVELS[0]] * 3 + [v for v in SWEEP_LEVELS[1:] for _ in range(2)]
    assert len(entries) == 3
    tests = [index for index, (_, test) in enumerate(samples) if test]
    assert len(tests) == 134
    assert [samples[last][0] for _, last in entries] == [FULL_SCALE_LEVEL, -FULL_SCALE_LEVEL, FULL_SCALE_LEVEL]
    assert entries[-1][1] == len(samples) - 1


def test_entries_fall_at_their_phases():
    # between front pulses, at the re-timing edge, inside a front pulse
    samples, entries = schedule()
    assert [round(instant * 1e10) / 10 for instant, _ in entries] == [305.0, 1241.5, 2195.0]
    for (instant, last), phase in zip(entries, [5e-9, 1.5e-9, 15e-9]):
        first = next(index for index in range(last, -1, -1) if not samples[index][1]) + 1
        assert instant == pytest.approx(sample_instant(first - 1) + phase, abs=1e-15)
        assert not samples[first - 1][1] and not samples[first - 2][1]
        assert samples[first - 1][0] == samples[first][0]


def test_each_channel_gets_64_codes_after_skipping_two():
    samples, entries = schedule()
    counts = {0: 0, 1: 0}
    first = 0
    for _, last in entries:
        while not samples[first][1]:
            first += 1
        for index in range(first + 2, last + 1):
            counts[index % 2] += 1
        first = last + 1
    assert counts == {0: 64, 1: 64}


def pwl(line):
    numbers = re.search(r"pwl\((.*)\)", line).group(1).split()
    return list(zip(map(float, numbers[0::2]), numbers[1::2]))


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return float(v0) + (float(v1) - float(v0)) * (when - t0) / (t1 - t0)
    return float(points[-1][1])


def test_written_sources_hold_each_level_at_its_sample(tmp_path):
    print("testmode: written input and test-mode sources")
    path = tmp_path / "testmode_input.inc"
    make_testmode.main(path)
    lines = {line.split()[0]: line for line in path.read_text().splitlines() if not line.startswith("*")}
    positive, negative = pwl(lines["vin_p"]), pwl(lines["vin_n"])
    samples, entries = schedule()
    for index, (level, _) in enumerate(samples):
        when = sample_instant(index)
        assert level_at(positive, when) - level_at(negative, when) == pytest.approx(level, abs=1e-6)
        assert level_at(positive, when) + level_at(negative, when) == pytest.approx(1.2, abs=1e-6)

    # test mode high from each entry to just after its last sample
    mode = [(t, 1.0 if v == "{vdd*1}" else 0.0) for t, v in pwl(lines["vtm"])]
    for instant, last in entries:
        assert level_at(mode, instant - 0.1e-9) == 0.0
        assert level_at(mode, instant + 0.1e-9) == 1.0
        assert level_at(mode, sample_instant(last)) == 1.0
        assert level_at(mode, sample_instant(last) + PERIOD / 2) == 0.0


@pytest.mark.parametrize("first_channel", ["a", "b"])
def test_offset_codes_give_no_error(first_channel):
    print("testmode: clean run, offsets +2 and -3 codes")
    offset, errors = code_errors(slice_records(first_channel=first_channel))
    assert offset["a"] == pytest.approx(130, abs=0.3)
    assert offset["b"] == pytest.approx(125, abs=0.3)
    assert len(errors["a"]) == len(errors["b"]) == 64
    assert max(abs(e) for e in errors["a"] + errors["b"]) < 0.3


def test_third_code_after_entry_counts():
    samples, entries = schedule()
    first = next(index for index, (_, test) in enumerate(samples) if test)
    _, errors = code_errors(slice_records(bad=first + 2))
    assert max(abs(e) for e in errors["a"] + errors["b"]) == pytest.approx(3, abs=0.3)


def test_missing_test_mode_code_fails():
    records = slice_records()
    del records[-5]
    with pytest.raises(WaveError, match="no code for test-mode sample"):
        code_errors(records)


def test_missing_sweep_fails():
    records = [record for record in slice_records() if record[0] > sample_instant(9)]
    with pytest.raises(WaveError, match="DC sweep codes"):
        code_errors(records)


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    import testmode_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        testmode_post.main_guard("testmode_post", testmode_post.main)
    assert "no simulator output" in capsys.readouterr().err


def test_settled_samples_are_the_code_error_samples():
    samples, entries = schedule()
    conversion, testmode = settled_samples(samples)
    assert len(testmode) == 128
    assert all(samples[index][1] for index in testmode)
    assert not any(samples[index][1] for index in conversion)
    # the sweep and the first full-scale level; each later conversion pair is
    # the first two after a change of mode
    assert conversion == list(range(2, 11))


def slice_waves(conversion_cm, testmode_cm, stop=None):
    """Top plates of both channels at one common mode a sample, by mode, and
    each channel's comparator clock starting 1.7 ns after its samples."""
    samples, _ = schedule()
    stop = stop or sample_instant(len(samples))
    step = 0.1e-9
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    data = {"time": time}
    for parity, channel in enumerate("ab"):
        plus, minus, clock = [], [], []
        for now in time:
            index = max(0, min(len(samples) - 1, int((now - sample_instant(0) + 0.5e-9) // PERIOD)))
            common = testmode_cm if samples[index][1] else conversion_cm
            plus.append(common + 0.1)
            minus.append(common - 0.1)
            since = now - sample_instant(index) - 1.7e-9
            clock.append(1.2 if index % 2 == parity and now >= sample_instant(0) and 0 <= since < 8e-9
                         and since % 1e-9 < 0.4e-9 else 0.0)
        data[f"top_{channel}p"], data[f"top_{channel}n"], data[f"clock_{channel}"] = plus, minus, clock
    return data


@pytest.mark.parametrize("conversion_cm, testmode_cm", [(0.53, 0.56), (0.56, 0.53)])
def test_common_modes_by_mode(conversion_cm, testmode_cm):
    print(f"testmode: conversion at {conversion_cm} V, test mode at {testmode_cm} V")
    found = common_modes(slice_waves(conversion_cm, testmode_cm), 1.2)
    assert found == pytest.approx((conversion_cm, testmode_cm), abs=1e-6)


def test_common_modes_of_a_run_cut_after_the_first_entry():
    found = common_modes(slice_waves(0.53, 0.56, stop=420e-9), 1.2)
    assert found == pytest.approx((0.53, 0.56), abs=1e-6)


def test_common_modes_without_test_mode_fail():
    with pytest.raises(WaveError, match="no test-mode sample"):
        common_modes(slice_waves(0.53, 0.56, stop=300e-9), 1.2)

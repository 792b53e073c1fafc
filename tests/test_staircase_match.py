import math

import pytest

from make_staircase import LEVELS, PERIOD, sample_instants
from measure.staircase import NOMINAL_GAIN, match_levels, transfer
from measure.waves import WaveError


def ideal(level, gain=NOMINAL_GAIN, offset=0.0):
    return min(255, max(0, math.floor(128 + offset + gain * level)))


def run_records(codes, shift=0, lead=2, trail=2):
    """Records as the code reader gives them: start-up codes at 128 before
    the staircase, then one code a level, channels alternating."""
    instants = sample_instants()
    records = [(instants[0] - (lead - k) * PERIOD, "ab"[k % 2], 128) for k in range(lead)]
    records += [(instant, "ab"[(lead + k) % 2], code) for k, (instant, code) in enumerate(zip(instants, codes))]
    records += [(instants[-1] + (k + 1) * PERIOD, "ab"[k % 2], codes[-1]) for k in range(trail)]
    return [(instant + shift * PERIOD, channel, code) for instant, channel, code in records]


def codes_of(found):
    return [found[index][1] for index in range(len(LEVELS))]


def test_each_level_gets_its_own_code():
    print("staircase: ideal transfer, codes matched to levels")
    codes = [ideal(level) for level in LEVELS]
    found = match_levels(run_records(codes), sample_instants(), PERIOD)
    assert codes_of(found) == codes
    result = transfer(LEVELS, codes_of(found))
    assert result["faults"] == []
    assert result["gain"] == pytest.approx(NOMINAL_GAIN, rel=0.01)
    assert result["max_error_lsb"] < 0.6


@pytest.mark.parametrize("shift", [1, -1])
def test_code_shifted_by_one_level_fails(shift):
    print(f"staircase: codes read {shift:+d} sample off must fail")
    codes = [ideal(level) for level in LEVELS]
    found = match_levels(run_records(codes, shift=shift), sample_instants(), PERIOD)
    result = transfer(LEVELS, codes_of(found))
    assert result["faults"]


def test_missing_level_fails():
    records = run_records([ideal(level) for level in LEVELS])
    del records[2 + 7]
    with pytest.raises(WaveError, match=r"levels \[7\]"):
        match_levels(records, sample_instants(), PERIOD)


def test_code_off_its_instant_is_not_matched():
    records = run_records([ideal(level) for level in LEVELS])
    instant, channel, code = records[2 + 5]
    records[2 + 5] = (instant + 5e-9, channel, code)
    with pytest.raises(WaveError, match=r"levels \[5\]"):
        match_levels(records, sample_instants(), PERIOD)


def test_two_codes_for_one_level_fail():
    records = run_records([ideal(level) for level in LEVELS])
    records.append(records[2 + 3])
    with pytest.raises(WaveError, match="two codes for level 3"):
        match_levels(records, sample_instants(), PERIOD)


def test_mirror_image_transfer_fails():
    print("staircase: codes 255 - c must fail")
    codes = [255 - ideal(level) for level in LEVELS]
    result = transfer(LEVELS, codes)
    assert any("not positive" in fault for fault in result["faults"])
    assert any("end codes" in fault for fault in result["faults"])


@pytest.mark.parametrize("scale, fails", [(0.5, True), (0.7, True), (0.8, False), (1.2, False), (1.3, True)])
def test_gain_far_from_nominal_fails(scale, fails):
    # no clipping here, so that the fit sees the whole gain
    codes = [math.floor(128 + NOMINAL_GAIN * scale * level) for level in LEVELS]
    codes[0], codes[-1] = 0, 255
    result = transfer(LEVELS, codes)
    assert bool(result["faults"]) is fails
    assert result["gain"] == pytest.approx(NOMINAL_GAIN * scale, rel=0.02)


@pytest.mark.parametrize("low, high", [(1, 255), (0, 254), (255, 0)])
def test_end_codes_other_than_0_and_255_fail(low, high):
    codes = [ideal(level) for level in LEVELS]
    codes[0], codes[-1] = low, high
    assert transfer(LEVELS, codes)["faults"]


def test_short_or_uneven_staircase_fails():
    with pytest.raises(ValueError):
        transfer(LEVELS[:3], [0, 128, 255])
    with pytest.raises(ValueError):
        transfer(LEVELS, [0, 255])


def test_garbled_output_fails(tmp_path, monkeypatch, capsys):
    import staircase_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "staircase.txt").write_text(" ".join(["0"] * 38) + "\n" + " ".join(["1e-9"] * 36) + "\n")
    with pytest.raises(SystemExit):
        staircase_post.main_guard("staircase_post", staircase_post.main)
    assert "36 columns, expected 38" in capsys.readouterr().err

import pytest

import startup_post
from startup_post import figures, input_level, nominal_code
from measure.waves import WaveError

LEVEL = 0.2
RELEASE = 150e-9
RIGHT_CODE = 189


def records(codes_a, codes_b, before=2):
    """Interleaved records from the first sample after release, with two
    reset codes of 128 sampled before it."""
    found = [(RELEASE - (before - k) * 20e-9, "ab"[k % 2], 128) for k in range(before)]
    for index in range(len(codes_a) + len(codes_b)):
        channel = "ab"[index % 2]
        code = (codes_a if channel == "a" else codes_b)[index // 2]
        found.append((RELEASE + 10e-9 + index * 20e-9, channel, code))
    return found


def test_deck_input_and_its_nominal_code():
    assert input_level() == pytest.approx(0.2)
    assert nominal_code(0.2) == pytest.approx(127.5 + 0.2 * 256 / 0.829)


def test_clean_start():
    print("startup: every code right from the first sample")
    result = figures(records([189] * 8, [190] * 8), LEVEL)
    assert result["faults"] == []
    assert result["expected"] == pytest.approx(189.5)
    assert result["first_good_sample"] == 0
    assert result["first_code_error_a"] == pytest.approx(-0.5)
    assert result["first_code_error_b"] == pytest.approx(0.5)


def test_late_start_gives_its_sample():
    print("startup: six wrong codes, then right ones")
    codes = [128, 140, 160, 175, 185, 186, 189, 189, 189, 189, 189, 189, 189, 189, 189, 189]
    result = figures(records(codes[0::2], codes[1::2]), LEVEL)
    assert result["first_good_sample"] == 6
    assert result["first_code_error_a"] == pytest.approx(128 - 189)
    assert result["first_code_error_b"] == pytest.approx(140 - 189)


@pytest.mark.parametrize("code, first", [(187, 0), (191, 0), (186, 4), (192, 4)])
def test_right_within_two_codes(code, first):
    codes = [189] * 16
    codes[3] = code
    assert figures(records(codes[0::2], codes[1::2]), LEVEL)["first_good_sample"] == first


@pytest.mark.parametrize("stuck", ["a", "b"])
def test_one_channel_stuck_at_128_fails(stuck):
    print(f"startup: channel {stuck} stuck at 128")
    codes = {"a": [189] * 8, "b": [189] * 8}
    codes[stuck] = [128] * 8
    result = figures(records(codes["a"], codes["b"]), LEVEL)
    assert any("differ" in fault for fault in result["faults"])
    assert result["first_good_sample"] == 16


def test_both_channels_stuck_fail():
    print("startup: both channels stuck at 128")
    result = figures(records([128] * 8, [128] * 8), LEVEL)
    assert len(result["faults"]) == 2
    assert result["first_good_sample"] == 16


def test_too_few_codes_fail():
    with pytest.raises(WaveError, match="only 5 codes"):
        figures(records([189] * 5, [189] * 5), LEVEL)


def test_deck_without_level_fails(tmp_path):
    deck = tmp_path / "startup.sp"
    deck.write_text("taisamp startup\n.param supply_ramp=100n\n.end\n")
    with pytest.raises(WaveError, match="startup_level"):
        input_level(deck)


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        startup_post.main_guard("startup_post", startup_post.main)
    assert "no simulator output" in capsys.readouterr().err

import math
import re

import pytest

import sndr
from sndr import FIRST_RECORD_SAMPLE, PERIOD, RECORD, SIGNAL_BIN, deck, record_figures
from measure.staircase import NOMINAL_GAIN
from measure.waves import WaveError


def source_frequency():
    frequencies = {float(match) for line in deck({"header": "header.spice", "netlist": "netlist.spice"}).splitlines()
                   if line.startswith("vin_") for match in re.findall(r"sin\(\S+ \S+ (\S+)\)", line)}
    assert len(frequencies) == 1
    return frequencies.pop()


def slice_records(gains=(1.0, 1.0), offsets=(0.0, 0.0), count=150, garbage_before=True):
    """Codes of the record's own input through an ideal quantizer, channel a
    first, from 0 ns; the codes before the record are start-up codes of 0."""
    frequency = source_frequency()
    amplitude = 0.4 * NOMINAL_GAIN
    found = []
    for k in range(count):
        t = k * PERIOD
        side = k % 2
        value = 128 + offsets[side] + gains[side] * amplitude * math.sin(2 * math.pi * frequency * t)
        code = min(255, max(0, math.floor(value)))
        found.append((t, "ab"[side], 0 if garbage_before and t < FIRST_RECORD_SAMPLE - 1e-9 else code))
    return found


def test_record_input_is_coherent_near_nyquist():
    frequency = source_frequency()
    assert frequency * RECORD * PERIOD == pytest.approx(SIGNAL_BIN, abs=1e-4)
    assert SIGNAL_BIN % 2 == 1 and math.gcd(SIGNAL_BIN, RECORD) == 1
    assert 0.45 < frequency * PERIOD < 0.5


def test_ideal_slice_gives_ideal_figures():
    print("sndr: ideal 8-bit quantizer on the record's own input")
    chosen, result = record_figures(slice_records())
    assert len(chosen) == RECORD
    assert chosen[0][0] == pytest.approx(FIRST_RECORD_SAMPLE, abs=1e-12)
    assert chosen[-1][0] == pytest.approx(FIRST_RECORD_SAMPLE + 127 * PERIOD, abs=1e-12)

    # 0.8 Vpp of 0.829 Vpp, 8 bits
    assert result["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 + 20 * math.log10(0.8 / 0.829), abs=1.5)
    assert result["gain_a"] == pytest.approx(1.0, abs=0.003)
    assert result["gain_b"] == pytest.approx(1.0, abs=0.003)
    assert abs(result["gain_mismatch_pct"]) < 0.3
    assert result["offset_a_lsb"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("gains, offsets", [((1.01, 1.0), (1.5, -0.5)), ((1.0, 1.01), (-0.5, 1.5))])
def test_channel_gain_and_offset_in_either_order(gains, offsets):
    print(f"sndr: channel gains {gains}, offsets {offsets} codes")
    _, result = record_figures(slice_records(gains, offsets))
    assert result["gain_a"] == pytest.approx(gains[0], abs=0.003)
    assert result["gain_b"] == pytest.approx(gains[1], abs=0.003)
    assert result["gain_mismatch_pct"] == pytest.approx(100 * (gains[0] / gains[1] - 1), abs=0.3)
    assert result["offset_a_lsb"] == pytest.approx(offsets[0], abs=0.1)
    assert result["offset_b_lsb"] == pytest.approx(offsets[1], abs=0.1)


def test_record_shifted_by_one_sample_is_caught():
    found = slice_records()
    with pytest.raises(WaveError, match="taken at"):
        record_figures([entry for entry in found if abs(entry[0] - FIRST_RECORD_SAMPLE) > 1e-12])


def test_short_record_fails():
    with pytest.raises(WaveError, match="128 needed"):
        record_figures(slice_records(count=200)[:200 - 80])


def test_trim_levels_are_twos_complement_msb_first():
    assert sndr.trim_levels(0, 1.2) == [0, 0, 0, 0, 0]
    assert sndr.trim_levels(-1, 1.2) == [1.2] * 5
    assert sndr.trim_levels(-16, 1.0) == [1.0, 0, 0, 0, 0]
    assert sndr.trim_levels(15, 1.0) == [0, 1.0, 1.0, 1.0, 1.0]
    assert sndr.trim_levels(3, 1.0) == [0, 0, 0, 1.0, 1.0]
    for code in (-17, 16):
        with pytest.raises(ValueError, match="outside"):
            sndr.trim_levels(code, 1.0)


def test_record_starts_two_samples_after_test_mode_and_fits_the_run():
    from measure.codes import LATENCY, READ_DELAY
    samples_between = (FIRST_RECORD_SAMPLE - sndr.LEAVE_TEST_MODE) / PERIOD
    assert samples_between >= 2
    assert FIRST_RECORD_SAMPLE / PERIOD == pytest.approx(round(FIRST_RECORD_SAMPLE / PERIOD))
    last_read = FIRST_RECORD_SAMPLE + (RECORD - 1) * PERIOD + LATENCY + READ_DELAY
    assert last_read < sndr.END < last_read + PERIOD
    assert sndr.LEAVE_TEST_MODE == pytest.approx(sndr.FIRST_TRIAL_END + (sndr.TRIALS - 1) * 2 * PERIOD)


def trial_waves(falls, decisions, end=100e-9, vdd=1.2):
    """phi falls of each channel and which output rises 0.3 ns after each."""
    time = [k * 0.05e-9 for k in range(int(end / 0.05e-9) + 1)]
    waves = {"time": time}
    for channel in ("a", "b"):
        fall = falls[channel]
        waves[f"phi_{channel}"] = [vdd if t < fall else 0.0 for t in time]
        for side in ("outp", "outn"):
            rises = (side == "outp") == decisions[channel]
            waves[f"{side}_{channel}"] = [vdd if rises and t >= fall + 0.3e-9 else 0.0 for t in time]
    return waves


def test_trial_decisions_in_both_orders():
    for decisions in ({"a": True, "b": False}, {"a": False, "b": True}):
        waves = trial_waves({"a": 81.3e-9, "b": 61.3e-9}, decisions)
        assert sndr.decisions_after(waves, 1.2, 50e-9, 100e-9) == [decisions["a"], decisions["b"]]


def test_trial_window_past_the_pause_fails():
    waves = trial_waves({"a": 81.3e-9, "b": 98.5e-9}, {"a": True, "b": True})
    with pytest.raises(WaveError, match="past the pause"):
        sndr.decisions_after(waves, 1.2, 50e-9, 100e-9)


def run_main(monkeypatch, search):
    """The bench's main with a stand-in transient; returns the runs it
    counted."""
    from measure import decks
    runs = []
    monkeypatch.setattr(decks, "RUNS", runs)
    monkeypatch.setattr(sndr, "RUNS", runs)
    monkeypatch.setattr(sndr, "environment", lambda: {"vdd": 1.2})
    monkeypatch.setattr(sndr, "search_and_record", search)
    return runs


def test_collapsed_record_fails_and_is_counted(monkeypatch, capsys):
    from measure.tester import Collapsed

    def search(env):
        raise Collapsed("time step collapsed at 400 ns")
    runs = run_main(monkeypatch, search)
    with pytest.raises(Collapsed):
        sndr.main()
    assert runs == [("record", False, True)]
    assert "collapsed_runs = 1" in capsys.readouterr().out


def test_other_failure_counts_no_collapse(monkeypatch, capsys):
    def search(env):
        raise WaveError("stand-in record ends here")
    runs = run_main(monkeypatch, search)
    with pytest.raises(WaveError, match="stand-in"):
        sndr.main()
    assert runs == []
    assert "collapsed_runs = 0" in capsys.readouterr().out


def test_deck_integrates_with_trap_at_the_header_tolerance():
    lines = deck({"header": "header.spice", "netlist": "netlist.spice"}).splitlines()
    assert lines[1:3] == [".include header.spice", ".include netlist.spice"]
    assert not any("method" in line or "reltol" in line for line in lines)

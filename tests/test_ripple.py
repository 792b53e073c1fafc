import math
import re
from pathlib import Path

import pytest

import ripple_post
from ripple_post import FIRST_SAMPLE, PERIOD, RECORD, RIPPLE_BIN, SIGNAL_BIN, figures
from measure.staircase import NOMINAL_GAIN
from measure.waves import WaveError

BENCH = Path(__file__).resolve().parents[1] / "bench"


def test_bins_match_the_deck():
    deck = (BENCH / "ripple.sp").read_text()
    cycles, points = map(int, re.search(r"signal_frequency=\{(\d+)/(\d+)\*50meg\}", deck).groups())
    ripple = float(re.search(r"sin\(0 \{ripple_amplitude\} ([0-9.]+)meg\)", (BENCH / "common/board.inc").read_text()).group(1)) * 1e6
    assert (cycles, points) == (SIGNAL_BIN, RECORD)
    assert ripple * RECORD * PERIOD == pytest.approx(RIPPLE_BIN)


def records(ripple_codes=0.8, count=48):
    """Codes of a 0.4 V sine at bin 13 and a supply tone at bin 2 from 0 ns,
    with a start-up code of 0 at 100 ns, just before the record."""
    signal = SIGNAL_BIN / RECORD / PERIOD
    tone = RIPPLE_BIN / RECORD / PERIOD
    found = []
    for k in range(count):
        t = k * PERIOD
        code = 127.5 + 0.4 * NOMINAL_GAIN * math.sin(2 * math.pi * signal * t) + ripple_codes * math.sin(2 * math.pi * tone * t)
        found.append((t, "ab"[k % 2], 0 if abs(t - 100e-9) < 1e-12 else code))
    return found


def test_ripple_tone_is_the_spur_at_its_level():
    print("ripple: a tone of 0.8 codes at bin 2")
    result = figures(records())
    assert result["spur_bin"] == RIPPLE_BIN
    assert result["spur_dbfs"] == pytest.approx(20 * math.log10(0.8 / 128), abs=0.01)
    assert result["sndr_db"] == pytest.approx(20 * math.log10(0.4 * NOMINAL_GAIN / 0.8), abs=0.01)


def test_record_starts_at_its_first_sample():
    assert FIRST_SAMPLE == pytest.approx(120e-9)
    with pytest.raises(WaveError, match="taken at"):
        figures([entry for entry in records() if abs(entry[0] - 200e-9) > 1e-12])


def test_short_record_fails():
    with pytest.raises(WaveError, match="needed"):
        figures(records(count=36))


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "ripple.txt").write_text("0 1 0\n")
    with pytest.raises(SystemExit):
        ripple_post.main_guard("ripple_post", ripple_post.main)
    assert "columns" in capsys.readouterr().err

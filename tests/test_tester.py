import os

import pytest

from measure.tester import Transient
from measure.waves import WaveError, value_at

RC_DECK = """tester rc
vin in 0 dc 0
r1 in out 1k
c1 out 0 1n
.end
"""


def start(tmp_path, deck=RC_DECK, end=20e-6):
    return Transient(tmp_path, "rc", deck, end, ["v(out)"], step="10n", largest="50n")


def test_source_changed_at_a_pause_moves_the_node_from_then_on(tmp_path):
    run = start(tmp_path)
    run.run_to(5e-6)
    run.alter("vin", 1.0)
    run.run_to()
    waves = run.waves(["v(out)"], "out.txt")
    run.close()
    out = waves["v(out)"]
    assert value_at(waves["time"], out, 4.9e-6) == pytest.approx(0.0, abs=1e-6)
    # one time constant (1 us) after the step: 1 - 1/e
    assert value_at(waves["time"], out, 6e-6) == pytest.approx(0.632, abs=0.01)
    assert value_at(waves["time"], out, 19.9e-6) == pytest.approx(1.0, abs=1e-3)
    assert "Total analysis time" in (tmp_path / "rc.log").read_text()


def test_two_pauses_keep_their_order(tmp_path):
    run = start(tmp_path)
    run.run_to(4e-6)
    run.alter("vin", 1.0)
    run.run_to(10e-6)
    run.alter("vin", -1.0)
    run.run_to()
    waves = run.waves(["v(out)"], "out.txt")
    run.close()
    assert value_at(waves["time"], waves["v(out)"], 9.9e-6) == pytest.approx(1.0, abs=0.01)
    assert value_at(waves["time"], waves["v(out)"], 19.9e-6) == pytest.approx(-1.0, abs=0.01)


def test_pause_past_the_end_is_refused(tmp_path):
    run = start(tmp_path)
    with pytest.raises(ValueError, match="past the end"):
        run.run_to(30e-6)
    run.close()


def test_unknown_source_fails(tmp_path):
    run = start(tmp_path)
    run.run_to(5e-6)
    with pytest.raises(WaveError):
        run.alter("vnothere", 1.0)
        run.run_to()
        run.waves(["v(nothere)"], "out.txt")


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(WaveError):
        run = start(tmp_path, deck="tester rc\nr1 in out\n.end\n")
        run.run_to()
        run.waves(["v(out)"], "out.txt")

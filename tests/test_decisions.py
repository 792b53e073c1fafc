import pytest

from measure.decisions import first_decision
from measure.waves import WaveError

VDD = 1.2


def waves(outp_rise, outn_rise, channel="a", phi_fall=21e-9):
    time = [i * 10e-12 for i in range(3000)]

    def wave(edges):
        values = []
        for t in time:
            passed = [high for when, high in edges if when <= t]
            values.append(VDD * passed[-1] if passed else 0.0)
        return values

    record = {"time": time, f"phi_{channel}": wave([(1e-9, 1), (phi_fall, 0)])}
    record[f"outp_{channel}"] = wave([(phi_fall + outp_rise, 1)] if outp_rise is not None else [])
    record[f"outn_{channel}"] = wave([(phi_fall + outn_rise, 1)] if outn_rise is not None else [])
    return record


@pytest.mark.parametrize("outp_rise, outn_rise, decision", [
    (0.3e-9, 0.8e-9, True),
    (0.8e-9, 0.3e-9, False),
    (0.5e-9, None, True),
    (None, 0.5e-9, False),
])
def test_first_side_to_rise_decides(outp_rise, outn_rise, decision):
    print(f"decisions: outp at {outp_rise}, outn at {outn_rise}")
    found, fall = first_decision(waves(outp_rise, outn_rise), VDD, "a", 0.0)
    assert found is decision
    assert fall == pytest.approx(21e-9, abs=10e-12)


def test_channel_b_reads_its_own_nodes():
    found, _ = first_decision(waves(0.8e-9, 0.3e-9, channel="b"), VDD, "b", 0.0)
    assert found is False


def test_fall_before_after_is_skipped():
    with pytest.raises(WaveError, match="never falls"):
        first_decision(waves(0.3e-9, None), VDD, "a", 22e-9)


def test_no_decision_fails():
    with pytest.raises(WaveError, match="no decision"):
        first_decision(waves(None, None), VDD, "a", 0.0)


def test_decision_after_the_window_fails():
    with pytest.raises(WaveError, match="no decision"):
        first_decision(waves(3.5e-9, None), VDD, "a", 0.0)


def test_both_sides_together_fail():
    with pytest.raises(WaveError, match="together"):
        first_decision(waves(0.5e-9, 0.5e-9), VDD, "a", 0.0)


def test_missing_node_fails():
    record = waves(0.3e-9, 0.8e-9)
    del record["outn_a"]
    with pytest.raises(KeyError):
        first_decision(record, VDD, "a", 0.0)

import importlib.util
import math
from pathlib import Path

import pytest

from measure.waves import WaveError, read_wrdata

BENCH = Path(__file__).resolve().parents[1] / "bench" / "offset.py"
spec = importlib.util.spec_from_file_location("offset_bench", BENCH)
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

RESOLUTION = 2 * offset.SPAN_MV / 2 ** offset.STEPS


class Comparators:
    """Both channels as ideal comparators whose offset adds to the input."""

    def __init__(self, offsets_mv):
        self.offsets = offsets_mv
        self.calls = 0

    def __call__(self, levels):
        self.calls += 1
        return [level + offset_mv > 0 for level, offset_mv in zip(levels, self.offsets)]


@pytest.mark.parametrize("offsets_mv", [(3.7, -1.2), (-1.2, 3.7), (-7.45, -0.3), (0.3, 12.9), (15.2, 2.0)])
def test_offsets_are_found_within_the_resolution(offsets_mv):
    comparators = Comparators(offsets_mv)
    found = offset.offsets(comparators)
    for measured, true in zip(found, offsets_mv):
        assert abs(measured - true) <= RESOLUTION
    assert comparators.calls == offset.STEPS


def test_an_offset_beyond_the_span_widens_once():
    comparators = Comparators((27.5, -4.0))
    found = offset.offsets(comparators)
    assert found[0] == pytest.approx(27.5, abs=2 * RESOLUTION)
    assert found[1] == pytest.approx(-4.0, abs=RESOLUTION)


@pytest.mark.parametrize("offsets_mv", [(45.0, 1.0), (1.0, -45.0)])
def test_an_offset_beyond_the_widened_span_fails(offsets_mv):
    with pytest.raises(offset.BenchError, match="no flip point"):
        offset.offsets(Comparators(offsets_mv))


def test_a_comparator_stuck_high_breaks_the_bracket():
    with pytest.raises(offset.BenchError, match="no flip point within .* channel a"):
        offset.offsets(lambda levels: [True, levels[1] > 1.0])


def test_a_wrong_number_of_decisions_fails():
    with pytest.raises(offset.BenchError, match="decisions for 2 channels"):
        offset.offsets(lambda levels: [True])


def test_nearest_neighbour_takes_the_smaller_magnitude():
    assert offset.nearest_neighbour([0.9, -0.4]) == -0.4
    assert offset.nearest_neighbour([-0.4, 0.9]) == -0.4


def test_neighbour_codes_stop_at_the_range():
    assert offset.neighbour_codes([15, -3], 1) == [None, -2]
    assert offset.neighbour_codes([15, -16], -1) == [14, None]


def waves(rises, stop=4e-9, step=0.005e-9):
    """Sampled comparator outputs rising at given instants."""
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    data = {"time": time}
    for node in ("outp_a", "outn_a", "outp_b", "outn_b"):
        at = rises.get(node)
        data[node] = [0.0 if at is None or instant < at else 1.2 for instant in time]
    return data


@pytest.mark.parametrize("rises, expected", [
    ({"outp_a": 1.4e-9, "outn_a": 1.9e-9, "outn_b": 1.5e-9}, [True, False]),
    ({"outn_a": 1.4e-9, "outp_b": 1.5e-9, "outn_b": 1.6e-9}, [False, True]),
])
def test_decision_takes_the_first_rise_after_start(rises, expected):
    data = waves(rises)
    assert [offset.decision(data, 1.2, channel) for channel in "ab"] == expected


def test_a_missing_decision_fails():
    with pytest.raises(offset.BenchError, match="channel a made no decision"):
        offset.decision(waves({"outp_b": 1.5e-9}), 1.2, "a")


def test_a_rise_before_start_is_not_a_decision():
    with pytest.raises(offset.BenchError, match="no decision"):
        offset.decision(waves({"outp_a": 0.5e-9}), 1.2, "a")


def test_trim_pins_carry_twos_complement():
    pins = offset.trim_sources("a", -3)
    assert [line.split("{vdd*")[1].rstrip("}") for line in pins] == ["1", "0", "1", "1", "1"]
    pins = offset.trim_sources("b", 5)
    assert [line.split("{vdd*")[1].rstrip("}") for line in pins] == ["1", "0", "1", "0", "0"]


def test_missing_simulator_output_fails(tmp_path):
    with pytest.raises(WaveError, match="no simulator output"):
        read_wrdata(tmp_path / "sim01.txt", offset.NODES)


def test_garbled_simulator_output_fails(tmp_path):
    path = tmp_path / "sim01.txt"
    path.write_text("0 1.2 0 0\n1e-9 oops 1e-9 0\n")
    with pytest.raises(WaveError):
        read_wrdata(path, offset.NODES)


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs a shell script."""
    binary = folder / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return binary


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice failed"),
    ("echo 'Instance: acosim Message: d_cosim failed to load simulation binary'\n", "failed to load"),
    ("exit 0\n", "no simulator output"),
    ("echo '0 1.2' > sim01.txt\n", "columns"),
])
def test_a_failed_or_silent_simulation_fails(tmp_path, monkeypatch, script, message):
    binary = fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{binary}:{__import__('os').environ['PATH']}")
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 1.2}
    with pytest.raises((offset.BenchError, WaveError), match=message):
        offset.normal_decisions(offset.Simulator(env, 0.538), (1.0, -1.0), (0, 0))


def test_deck_holds_the_top_plates_at_the_given_common_mode():
    print("offset: top plates at 0.553 V plus and minus half of +2 mV on A and -4 mV on B")
    env = {"header": "header.spice", "netlist": "cells.spice"}
    text = offset.deck(env, "sim01", (2.0, -4.0), (0, 0), False, 0.553)
    assert "vtop_ap top_ap_source 0 dc 0.554000000" in text
    assert "vtop_an top_an_source 0 dc 0.552000000" in text
    assert "vtop_bp top_bp_source 0 dc 0.551000000" in text
    assert "vtop_bn top_bn_source 0 dc 0.555000000" in text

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
        offset.normal_decisions(offset.Simulator(env, 0.538, 0.552), (1.0, -1.0), (0, 0))


def test_deck_holds_the_top_plates_at_the_given_common_mode():
    print("offset: top plates at 0.553 V plus and minus half of +2 mV on A and -4 mV on B")
    env = {"header": "header.spice", "netlist": "cells.spice"}
    text = offset.deck(env, "sim01", (2.0, -4.0), (0, 0), False, 0.553)
    assert "vtop_ap top_ap_source 0 dc 0.554000000" in text
    assert "vtop_an top_an_source 0 dc 0.552000000" in text
    assert "vtop_bp top_bp_source 0 dc 0.551000000" in text
    assert "vtop_bn top_bn_source 0 dc 0.555000000" in text


def test_deck_holds_the_top_plates_through_a_gigaohm_from_their_levels():
    print("offset: top plates held through 1 Gohm, starting at their levels")
    env = {"header": "header.spice", "netlist": "cells.spice"}
    text = offset.deck(env, "sim01", (2.0, -4.0), (0, 0), False, 0.553)
    assert "rtop_ap top_ap_source top_ap 1g" in text
    assert "rtop_bn top_bn_source top_bn 1g" in text
    assert ".ic v(top_ap)=0.554000000 v(top_an)=0.552000000" in text
    assert ".ic v(top_bp)=0.551000000 v(top_bn)=0.555000000" in text
    assert "10k" not in text


def test_pulses_hold_each_window():
    assert offset.pulses([(1e-9, 2e-9)], "{vdd}", 0) == (
        "pwl(0 0 1.0000e-09 0 1.0500e-09 {vdd} 2.0000e-09 {vdd} 2.0500e-09 0)")
    assert offset.pulses([(0.0, 2e-9), (3e-9, 4e-9)], 1, 0) == (
        "pwl(0 1 2.0000e-09 1 2.0500e-09 0 3.0000e-09 0 3.0500e-09 1 4.0000e-09 1 4.0500e-09 0)")


def test_windows_take_turns_without_overlap():
    times = offset.window_times()
    assert [(channel, test_mode) for channel, test_mode, _, _ in times] == offset.WINDOWS
    for (_, _, _, off), (_, _, on, _) in zip(times, times[1:]):
        assert on - off == pytest.approx(offset.NON_OVERLAP)


def test_switch_deck_samples_through_the_sar_switches():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    text = offset.switch_deck(env, "switches")
    assert "xswitches mid_p mid_n top_ap top_an top_bp top_bn phi_a phi_b vdd 0 sar_switches" in text
    assert "xshort mid_p mid_n vcm tm vdd 0 cm_short" in text
    # the front switch is closed at the start, opens before each conversion window ends, stays open in test mode
    front = next(line for line in text.splitlines() if line.startswith("vfront"))
    assert front == ("vfront front 0 pwl(0 1 7.8000e-09 1 7.8500e-09 0 9.4000e-09 0 9.4500e-09 1 "
                     "1.6200e-08 1 1.6250e-08 0)")


def share_waves(differences_mv, common=0.555):
    """Top plates that step to each window's difference when its switch opens."""
    times = offset.window_times()
    step = 0.05e-9
    stop = times[-1][3] + 2e-9
    grid = [index * step for index in range(int(round(stop / step)) + 1)]
    data = {"time": grid}
    for channel in offset.CHANNELS:
        plus, minus = [], []
        for now in grid:
            level = 0.0
            for (own, test_mode, _, off) in times:
                if own == channel and now >= off:
                    level = differences_mv[channel, test_mode] / 1e3
            plus.append(common + level / 2)
            minus.append(common - level / 2)
        data[f"top_{channel}p"], data[f"top_{channel}n"] = plus, minus
    return data


def test_switch_shares_are_read_after_each_window():
    print("offset: switch shares of -0.4, +0.25, +0.1 and -0.05 mV")
    differences = {("a", False): -0.4, ("b", False): 0.25, ("a", True): 0.1, ("b", True): -0.05}
    shares = offset.switch_shares(share_waves(differences))
    for key, expected in differences.items():
        assert shares[key][0] == pytest.approx(expected, abs=1e-6)
        assert shares[key][1] == pytest.approx(0.555, abs=1e-9)


def test_simulator_adds_each_mode_share_to_the_levels(monkeypatch):
    decks = []

    def fake_run(folder, name, text, names):
        decks.append(text)
        return waves({"outp_a": 1.4e-9, "outn_b": 1.5e-9})

    monkeypatch.setattr(offset, "run_ngspice", fake_run)
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": ".", "vdd": 1.2}
    shares = {("a", False): (0.4, 0.55), ("b", False): (-0.2, 0.55), ("a", True): (-0.6, 0.57), ("b", True): (0.0, 0.57)}
    simulator = offset.Simulator(env, 0.538, 0.552, shares)
    assert simulator.decide((2.0, -4.0), (0, 0), False) == [True, False]
    assert "vtop_ap top_ap_source 0 dc 0.539200000" in decks[-1]
    assert "vtop_bp top_bp_source 0 dc 0.535900000" in decks[-1]
    simulator.decide((0.0, 0.0), (0, 0), True)
    assert "vtop_ap top_ap_source 0 dc 0.551700000" in decks[-1]
    assert "vtop_an top_an_source 0 dc 0.552300000" in decks[-1]
    assert "vtop_bp top_bp_source 0 dc 0.552000000" in decks[-1]


def test_missing_switch_output_fails(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "exit 0\n")
    monkeypatch.setenv("PATH", f"{binary}:{__import__('os').environ['PATH']}")
    env = {"header": "header.spice", "netlist": "cells.spice", "folder": tmp_path, "vdd": 1.2}
    with pytest.raises(WaveError, match="no simulator output"):
        offset.Simulator(env, 0.538, 0.552).sample_switches()

import importlib.util
import math
import os
import stat
from pathlib import Path

import pytest

from measure.waves import WaveError, read_wrdata

BENCH = Path(__file__).resolve().parents[1] / "bench" / "noise.py"
spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

# sqrt(2 * 1.380649e-23 * 358 / 0.56e-12), worked by hand
KTC_358K_056PF = 1.328631e-4


def test_ktc_matches_the_hand_value():
    value = noise.ktc_rms(0.56e-12, 358.0)
    print(f"kT/C at 358 K and 0.56 pF: {value * 1e3:.5f} mV")
    assert value == pytest.approx(KTC_358K_056PF, rel=1e-5)


@pytest.mark.parametrize("capacitance, temperature", [(1.12e-12, 358.0), (0.28e-12, 358.0), (0.56e-12, 179.0), (0.56e-12, 716.0)])
def test_a_factor_of_two_in_capacitance_or_temperature_is_caught(capacitance, temperature):
    value = noise.ktc_rms(capacitance, temperature)
    assert value != pytest.approx(KTC_358K_056PF, rel=0.05)


def test_ktc_is_differential():
    single_ended = math.sqrt(noise.BOLTZMANN * 358.0 / 0.56e-12)
    assert noise.ktc_rms(0.56e-12, 358.0) / single_ended == pytest.approx(math.sqrt(2))


def test_temperature_is_taken_in_kelvin():
    assert noise.kelvin(85.0) == pytest.approx(358.15)
    assert noise.ktc_rms(0.56e-12, noise.kelvin(85.0)) == pytest.approx(KTC_358K_056PF, rel=3e-4)


def test_ktc_refuses_a_zero_capacitance():
    with pytest.raises(ValueError):
        noise.ktc_rms(0.0, 358.0)


def test_integrated_noise_is_density_over_twice_the_time():
    # 1e-17 V^2/Hz over 50 ps: sqrt(1e-17 / 1e-10) = 0.316 mV
    assert noise.integrated_rms(1e-17, 50e-12) == pytest.approx(3.16228e-4, rel=1e-5)
    assert noise.integrated_rms(1e-17, 100e-12) == pytest.approx(3.16228e-4 / math.sqrt(2), rel=1e-5)


def test_integrated_noise_refuses_a_zero_time():
    with pytest.raises(ValueError):
        noise.integrated_rms(1e-17, 0.0)


def test_terms_add_as_root_sum_square():
    assert noise.root_sum_square(0.3, 0.4) == pytest.approx(0.5)


def sweep(shape):
    frequency = [10 ** (6 + step / 20) for step in range(0, 87)]
    return frequency, [shape(value) for value in frequency]


def test_a_flat_spectrum_gives_its_level():
    frequency, spectrum = sweep(lambda f: 3e-9 * math.sqrt(1 + 1e6 / f))
    assert noise.spot_density(frequency, spectrum) == pytest.approx(3e-9, rel=1e-3)


def test_flicker_noise_in_the_band_is_refused():
    frequency, spectrum = sweep(lambda f: 3e-9 * math.sqrt(1 + 1e9 / f))
    with pytest.raises(noise.BenchError, match="not white"):
        noise.spot_density(frequency, spectrum)


def test_a_short_sweep_is_refused():
    frequency, spectrum = sweep(lambda f: 3e-9)
    with pytest.raises(noise.BenchError, match="does not cover"):
        noise.spot_density(frequency[:40], spectrum[:40])


def decision(vdd=1.08, fall_start=1.0e-9, slope=10e9, onset=0.4):
    """Integration nodes falling at `slope` V/s, latch nodes following once they have fallen by `onset`."""
    time = [step * 1e-12 for step in range(3000)]
    ck = [vdd if t > 0.9e-9 else 0.0 for t in time]
    common = [vdd - max(0.0, t - fall_start) * slope for t in time]
    latch_start = fall_start + onset / slope
    latch = [vdd - max(0.0, t - latch_start) * slope for t in time]
    return {"time": time, "ck": ck, "dp": common, "dn": common, "la": latch, "lb": latch}


def test_integration_window_of_a_known_fall():
    start, end, fall = noise.integration_window(decision(), 1.08)
    print(f"window {start * 1e12:.1f} to {end * 1e12:.1f} ps, fall {fall:.3f} V")
    assert end - start == pytest.approx(40e-12, abs=1.5e-12)
    assert fall == pytest.approx(0.4 + noise.MARGIN, abs=0.01)


def test_a_latch_that_never_conducts_fails():
    waves = decision()
    waves["la"] = waves["lb"] = [1.08] * len(waves["time"])
    with pytest.raises(noise.BenchError, match="latch nodes never fell"):
        noise.integration_window(waves, 1.08)


def test_figures_are_read_from_a_log():
    log = "Index   frequency\ncap_p = 5.928770e-13\ncap_n = 5.928769e-13\n"
    assert noise.read_figure(log, "cap_p") == pytest.approx(5.92877e-13)


@pytest.mark.parametrize("log, message", [
    ("cap_n = 5.9e-13\n", "found 0"),
    ("cap_p = 5.9e-13,0.0\n", "not a number"),
    ("cap_p = nan\n", "nan"),
    ("cap_p = 5.9e-13\ncap_p = 6.0e-13\n", "found 2"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(noise.BenchError, match=message):
        noise.read_figure(log, "cap_p")


def test_the_dac_view_follows_the_configuration():
    plain = '[library]\ncells = ["cdac"]\nschematic = "build/xschem/{cell}.spice"\n'
    drawn = plain + '[[cell]]\nname = "cdac"\nparasitics = "c"\n'
    assert noise.dac_view(plain) == "schematic"
    assert noise.dac_view(drawn) == "extracted"


def fake_ngspice(folder, script):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return tool.parent


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    def make(script):
        monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, script)}{os.pathsep}{os.environ['PATH']}")
        return noise.Simulator({"folder": tmp_path, "header": "header.spice", "netlist": "cells.spice"})
    return make


def test_a_failing_ngspice_stops_the_bench(simulator):
    with pytest.raises(noise.BenchError, match="ngspice failed on noise"):
        simulator("echo 'Error: no such model'\nexit 1\n").run("noise", [])


def test_an_error_in_the_log_stops_the_bench(simulator):
    with pytest.raises(noise.BenchError, match="doAnalyses"):
        simulator("echo 'doAnalyses: TRAN:  Timestep too small'\n").run("decision", [])


def test_a_klu_run_is_refused(simulator):
    with pytest.raises(noise.BenchError, match="KLU"):
        simulator("echo 'Using KLU as Direct Linear Solver'\n").run("noise", [])


def test_a_run_without_output_fails_on_reading(simulator):
    output = simulator("echo done\n").run("noise", [])
    with pytest.raises(WaveError, match="no simulator output"):
        read_wrdata(output, ["inoise", "onoise"])


def test_decks_bias_the_comparator_at_the_given_common_mode():
    print("noise: every deck at 0.518 V common mode, the decision input split about it")
    decision = "\n".join(noise.decision_deck(0.518))
    half = noise.DECISION_INPUT / 2
    assert f"vinp srcp 0 {0.518 + half:.6f}" in decision
    assert f"vinn srcn 0 {0.518 - half:.6f}" in decision
    assert "vcm cm 0 0.518" in "\n".join(noise.noise_deck(0.9, 0.518))
    capacitance = "\n".join(noise.capacitance_deck(0.518))
    assert "vtp top_p 0 dc 0.518 ac 1" in capacitance and "vtn top_n 0 dc 0.518 ac 1" in capacitance

#!/usr/bin/env python3
"""Thermal noise bench: comparator and DAC kT/C"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from measure.decks import environment
from measure.levels import top_common_mode
from measure.waves import WaveError, crossings, read_wrdata, value_at

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/taisamp.toml"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
VCM = 0.6
VREF_SPAN = 0.505

# Top-plate common mode at the first comparison, set for the corner in main()

# 1/4 LSB of input, split between the sides
DECISION_INPUT = 0.8e-3
START_EDGE = 0.5e-9
DECISION_STOP = 3e-9

# Integration is taken as the fall of the integration nodes' common mode from
# the supply to the level at which the latch pair conducts, seen as the latch
# nodes falling below their precharge level. Both levels carry a small margin
# because the clock edge first kicks every internal node above the supply.
MARGIN = 5e-3

# The white density is read where flicker noise has died away and the
# integration nodes still follow the input, and must be flat around it.
SPOT_FREQUENCY = 1e9
FLAT_BAND = (3e8, 3e9)
FLAT_TOLERANCE = 0.15

CAP_FREQUENCY = 10e6
CAP_RANGE = (0.3e-12, 1.0e-12)


class BenchError(RuntimeError):
    """A simulation or a reading that cannot give a figure."""


# Arithmetic

def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def ktc_rms(capacitance, temperature):
    """Differential rms of kT/C sampled on two sides of `capacitance` each."""
    if capacitance <= 0 or temperature <= 0:
        raise ValueError(f"kT/C needs a positive capacitance and temperature, not {capacitance} F and {temperature} K")
    return math.sqrt(2 * BOLTZMANN * temperature / capacitance)


def integrated_rms(density, integration_time):
    """Rms of white noise of one-sided density S (V^2/Hz) averaged over T: sqrt(S / 2T)."""
    if density <= 0 or integration_time <= 0:
        raise ValueError(f"integration needs a positive density and time, not {density} V^2/Hz and {integration_time} s")
    return math.sqrt(density / (2 * integration_time))


def root_sum_square(*terms):
    return math.sqrt(sum(term * term for term in terms))


def spot_density(frequency, spectrum, spot=SPOT_FREQUENCY, band=FLAT_BAND, tolerance=FLAT_TOLERANCE):
    """Input-referred density (V/sqrt(Hz)) at the spot frequency, checked flat over the band."""
    if not frequency[0] <= band[0] < band[1] <= frequency[-1]:
        raise BenchError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    if any(value <= 0 or not math.isfinite(value) for value in spectrum):
        raise BenchError("input-referred noise spectrum holds a value that is not positive")

    # interpolate on log axes
    logs = [math.log(value) for value in frequency]
    levels = [math.log(value) for value in spectrum]
    density = math.exp(value_at(logs, levels, math.log(spot)))
    edges = [math.exp(value_at(logs, levels, math.log(edge))) for edge in band]
    spread = max(abs(edge / density - 1) for edge in edges)
    if spread > tolerance:
        raise BenchError(
            f"input-referred noise is not white around {spot:.3g} Hz: {edges[0] * 1e9:.2f}, "
            f"{density * 1e9:.2f} and {edges[1] * 1e9:.2f} nV/sqrt(Hz) at {band[0]:.3g}, {spot:.3g} and {band[1]:.3g} Hz")
    return density


def integration_window(waves, vdd, margin=MARGIN):
    """Start, end and common-mode fall of integration in a decision transient."""
    time = waves["time"]
    starts = crossings(time, waves["ck"], vdd / 2)
    if not starts:
        raise BenchError("the comparator clock never rose")
    common = [(p + n) / 2 for p, n in zip(waves["dp"], waves["dn"])]
    latch = [(a + b) / 2 for a, b in zip(waves["la"], waves["lb"])]

    # fall of the integration nodes from the supply
    begins = [t for t in crossings(time, common, vdd - margin, rising=False) if t > starts[0]]
    if not begins:
        raise BenchError("the integration nodes never fell after the clock rose")

    # conduction of the latch pair
    ends = [t for t in crossings(time, latch, vdd - margin, rising=False) if t > begins[0]]
    if not ends:
        raise BenchError("the latch nodes never fell below their precharge level")
    fall = vdd - value_at(time, common, ends[0])
    if fall <= margin:
        raise BenchError(f"the integration nodes fell only {fall * 1e3:.1f} mV before the latch conducted")
    return begins[0], ends[0], fall


def read_figure(text, name):
    """The one value printed as 'name = number' in a simulator log."""
    pattern = rf"^\s*{re.escape(name)}\s*=\s*(\S+)"
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"expected one '{name} = ' line in the simulator output, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise BenchError(f"'{name}' is not a number in the simulator output: {matches[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"'{name}' is {matches[0]} in the simulator output")
    return value


def dac_view(config_text):
    """'extracted' when the configuration gives cdac a layout, else 'schematic'."""
    config = tomllib.loads(config_text)
    layout_keys = ("parasitics", "netlist")
    if any(key in config.get("library", {}) for key in layout_keys):
        return "extracted"
    for cell in config.get("cell", []):
        if cell.get("name") == "cdac" and any(key in cell for key in layout_keys):
            return "extracted"
    return "schematic"


# Simulation

COMPARATOR_PINS = "start stop outp outn trim4 trim3 trim2 trim1 trim0 tm vdd 0 comparator"
CONTROLS = [
    "vstop stop 0 0",
    "vtm tm 0 0",
    *(f"vt{bit} trim{bit} 0 0" for bit in range(5)),
    "clp outp 0 2f",
    "cln outn 0 2f",
]
DAC_PINS = ("set6 set5 set4 set3 set2 set1 set0 clr6 clr5 clr4 clr3 clr2 clr1 clr0 "
            "rst vrefp vrefn vcm vdd 0 cdac")
DAC_CONTROLS = [
    *(f"v{kind}{bit} {kind}{bit} 0 0" for kind in ("set", "clr") for bit in range(7)),
    "vrst rst 0 0",
    f"vrefp_src vrefp_board 0 {VCM + VREF_SPAN / 2}",
    f"vrefn_src vrefn_board 0 {VCM - VREF_SPAN / 2}",
    f"vcm_src vcm_board 0 {VCM}",
    "rrefp vrefp_board vrefp 20",
    "rrefn vrefn_board vrefn 20",
    "rvcm vcm_board vcm 20",
]


def decision_deck(top_cm):
    """One decision from reset, with the comparator on its own DAC's top plates."""
    half = DECISION_INPUT / 2
    return [
        "vdd vdd 0 {vdd}",
        f"vstart start 0 pulse(0 {{vdd}} {START_EDGE:.3e} 50p 50p 2.5n 10n)",
        *CONTROLS,
        *DAC_CONTROLS,
        "* the top plates float during the decision and are biased through 10 Meg",
        f"vinp srcp 0 {top_cm + half:.6f}",
        f"vinn srcn 0 {top_cm - half:.6f}",
        "rbp srcp top_p 10meg",
        "rbn srcn top_n 10meg",
        f"xdac top_p top_n {DAC_PINS}",
        f"x1 top_p top_n {COMPARATOR_PINS}",
        ".control",
        "set num_threads=1",
        "save v(x1.ck) v(x1.dp) v(x1.dn) v(x1.la) v(x1.lb) v(outp) v(outn)",
        f"tran 2p {DECISION_STOP:.3e}",
        "wrdata decision.txt v(x1.ck) v(x1.dp) v(x1.dn) v(x1.la) v(x1.lb) v(outp) v(outn)",
        ".endc",
    ]


def noise_deck(middle, top_cm):
    """The comparator held in integration, with a differential input source."""
    return [
        "vdd vdd 0 {vdd}",
        "vstart start 0 {vdd}",
        *CONTROLS,
        f"vcm cm 0 {top_cm}",
        "vdiff drive 0 dc 0 ac 1",
        "einp inp cm drive 0 0.5",
        "einn inn cm drive 0 -0.5",
        f"x1 inp inn {COMPARATOR_PINS}",
        "* Hold the latch nodes at their precharge level so that the latch cannot",
        "* regenerate at DC, and set the integration nodes to the middle of their",
        "* fall through inductors, which are noiseless and open at the noise band.",
        "vla x1.la 0 {vdd}",
        "vlb x1.lb 0 {vdd}",
        f"vmid mid 0 {middle:.6f}",
        "lp x1.dp mid 1",
        "ln x1.dn mid 1",
        ".control",
        "set num_threads=1",
        "op",
        "print v(x1.ck) v(x1.dp) v(x1.dn) v(x1.tail) v(outp) v(outn)",
        "noise v(x1.dp,x1.dn) vdiff dec 20 1meg 20g",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
        ".endc",
    ]


def capacitance_deck(top_cm):
    """Top-plate capacitance of the DAC alone at the sampling instant.

    Reset is released and the bottom plates sit at the mid-code state, with
    every set and clear input low.
    """
    return [
        "vdd vdd 0 {vdd}",
        *DAC_CONTROLS,
        f"vtp top_p 0 dc {top_cm} ac 1",
        f"vtn top_n 0 dc {top_cm} ac 1",
        f"xdac top_p top_n {DAC_PINS}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAP_FREQUENCY:.3e} {CAP_FREQUENCY:.3e}",
        "let cap_p = -imag(i(vtp))/(2*pi*real(frequency))",
        "let cap_n = -imag(i(vtn))/(2*pi*real(frequency))",
        "print cap_p cap_n",
        ".endc",
    ]


class Simulator:
    """Runs one ngspice process a deck and keeps the CPU time."""

    def __init__(self, env):
        self.env = env
        self.cpu_seconds = 0.0
        self.count = 0

    def run(self, name, body):
        self.count += 1
        folder = self.env["folder"]
        text = "\n".join([f"taisamp noise {name}", f".include {self.env['header']}",
                          f".include {self.env['netlist']}", *body, ".end"]) + "\n"
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.txt").unlink(missing_ok=True)
        print(f"noise: running {name}", flush=True)
        before = os.times()
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = os.times()
        self.cpu_seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        log_text = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode:
            raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
        for problem in ("failed to load", "Error", "error:", "doAnalyses"):
            if problem in log_text:
                raise BenchError(f"ngspice reported '{problem}' on {name}, see {folder / (name + '.log')}")

        # KLU gives wrong .noise results, so a run that used it is refused
        if "Using KLU" in log_text:
            raise BenchError(f"ngspice solved {name} with KLU, which corrupts .noise; set no 'option klu'")
        return folder / f"{name}.txt"


def main():
    env = environment()
    top_cm = top_common_mode(os.environ.get("SIGNOFF_CORNER"))
    print(f"{Path(__file__).stem}: comparator inputs at {top_cm * 1e3:.0f} mV common mode", flush=True)
    simulator = Simulator(env)
    vdd = env["vdd"]

    # integration time from a decision
    nodes = ["ck", "dp", "dn", "la", "lb", "outp", "outn"]
    waves = read_wrdata(simulator.run("decision", decision_deck(top_cm)), nodes)
    start, end, fall = integration_window(waves, vdd)
    t_int = end - start
    middle = vdd - fall / 2
    decided = [t for side in ("outp", "outn") for t in crossings(waves["time"], waves[side], vdd / 2) if t > start]
    if not decided:
        raise BenchError("the comparator made no decision")
    print(f"t_int_ns = {t_int * 1e9:.4f}")
    print(f"integration_fall_v = {fall:.4f}")
    print(f"middle_v = {middle:.4f}")

    # input-referred density at the middle of integration
    spectrum = read_wrdata(simulator.run("noise", noise_deck(middle, top_cm)), ["inoise", "onoise"])
    density = spot_density(spectrum["time"], spectrum["inoise"])
    print(f"density_nv = {density * 1e9:.4f}")
    comparator = integrated_rms(density ** 2, t_int)
    print("noise: the comparator figure is an estimate, white .noise density at a held "
          "integration point over the transient's integration time, as ngspice has no periodic noise analysis", flush=True)
    print(f"comparator_mv = {comparator * 1e3:.4f}")

    # kT/C of the DAC
    # The DAC alone is taken, without the comparator gates and switch junctions
    # that also sit on the top plate, so the figure errs high.
    view = dac_view(CONFIG.read_text())
    log = simulator.run("capacitance", capacitance_deck(top_cm)).with_suffix(".log").read_text(errors="replace")
    sides = [read_figure(log, "cap_p"), read_figure(log, "cap_n")]
    for side, value in zip("pn", sides):
        if not CAP_RANGE[0] <= value <= CAP_RANGE[1]:
            raise BenchError(f"top_{side} capacitance {value * 1e12:.4f} pF lies outside {CAP_RANGE[0] * 1e12} to {CAP_RANGE[1] * 1e12} pF")
    smaller = min(sides)
    print(f"noise: kT/C uses the cdac {view} ({'drawn' if view == 'extracted' else 'not drawn yet'})", flush=True)
    print(f"dac_extracted = {int(view == 'extracted')}")
    print(f"top_plate_pf = {smaller * 1e12:.4f}")
    ktc = ktc_rms(smaller, kelvin(env["temp"]))
    print(f"ktc_mv = {ktc * 1e3:.4f}")

    print(f"input_rms_mv = {root_sum_square(comparator, ktc) * 1e3:.4f}")
    print(f"noise: {simulator.count} simulations, {simulator.cpu_seconds:.1f} CPU s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        sys.exit(1)

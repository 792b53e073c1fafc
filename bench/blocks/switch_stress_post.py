#!/usr/bin/env python3
"""Terminal stress of the switch cells"""

import math
import os
import sys
from itertools import combinations
from pathlib import Path

# cells judged, with the prefix of their figures
CELLS = {"front_sampler": "front", "sar_switches": "sar"}

# the kit's MOS subcircuits take drain, gate, source and bulk in this order
MOS_TERMINALS = ("drain", "gate", "source", "bulk")
TWO_TERMINALS = ("plus", "minus")
GROUND = {"0", "gnd"}


class StressError(RuntimeError):
    """Simulator output or netlist that is missing, garbled or incomplete."""


def statements(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise StressError(f"nested .subckt {words[1]}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and not line.startswith("."):
            found[current][1].append(line)
    if current:
        raise StressError(f".subckt {current} has no .ends")
    return found


def top_instances(text):
    """Element lines of a deck outside its .subckt and .control blocks."""
    lines, depth, control = [], 0, False
    for line in statements(text):
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and not word.startswith("."):
            lines.append(line)
    return lines


def element(line):
    """(name, nets, model) of one element line."""
    words = line.split()
    name = words[0]
    if name[0] == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise StressError(f"cannot read instance {line!r}")
        return name, plain[:-1], plain[-1]
    if name[0] == "m" and len(words) >= 6:
        return name, words[1:5], words[5]
    if name[0] in "crl" and len(words) >= 3:
        return name, words[1:3], None
    raise StressError(f"cannot read element {line!r}")


def terminal_names(name, nets, model):
    """Names of a leaf device's terminals for the report."""
    if len(nets) == 4 and (name[0] == "m" or model and "mos" in model):
        return MOS_TERMINALS
    if len(nets) == 2:
        return TWO_TERMINALS
    return tuple(f"node {index + 1}" for index in range(len(nets)))


def devices(subcircuits, cell, outer, path):
    """(path, terminal names, nets) of every leaf device of one instance of a cell.

    outer maps the cell's ports to the nets they meet; an inner net n of the
    instance at path becomes path.n, as ngspice names it.
    """
    ports, lines = subcircuits[cell]
    if len(outer) != len(ports):
        raise StressError(f"{path}: {len(outer)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, outer))

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in GROUND:
            return "0"
        return f"{path}.{name}"

    found = []
    for line in lines:
        name, nets, model = element(line)
        nets = [net(each) for each in nets]
        if model in subcircuits:
            found += devices(subcircuits, model, nets, f"{path}.{name}")
        else:
            found.append((f"{path}.{name}", terminal_names(name, nets, model), nets))
    return found


def read_table(path):
    """A wrdata table written with wr_vecnames and wr_singlescale: {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no simulator output (did ngspice run?)")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise StressError(f"{path}: the first line names no vectors")
        names = [name.lower() for name in header]
        columns = [[] for _ in names]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise StressError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise StressError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise StressError(f"{path}:{number}: NaN or infinity")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise StressError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise StressError(f"{path}: time does not increase")
    return dict(zip(names, columns))


def wave(waves, net):
    """Voltage of one net; ground is zero."""
    if net == "0":
        return [0.0] * len(waves["time"])
    for name in (net, f"v({net})"):
        if name in waves:
            return waves[name]
    raise StressError(f"net {net} was not saved")


def worst_stress(waves, found):
    """(volts, device, first terminal, second terminal, time) of the largest
    voltage across any two terminals of any of the devices."""
    worst = None
    time = waves["time"]
    for device, terminals, nets in found:
        for (first, first_net), (second, second_net) in combinations(zip(terminals, nets), 2):
            if first_net == second_net:
                continue
            across = [abs(a - b) for a, b in zip(wave(waves, first_net), wave(waves, second_net))]
            index = max(range(len(across)), key=across.__getitem__)
            if worst is None or across[index] > worst[0]:
                worst = (across[index], device, first, second, time[index])
    if worst is None:
        raise StressError("no device with two distinct nets")
    return worst


def cell_stress(deck_text, cells_text, waves):
    """{cell: worst_stress} over every instance of each judged cell in the deck."""
    subcircuits = read_subcircuits(cells_text)
    result = {}
    for cell in CELLS:
        if cell not in subcircuits:
            raise StressError(f"no netlist of {cell}")
        found = []
        for line in top_instances(deck_text):
            if line[0] != "x":
                continue
            name, nets, model = element(line)
            if model == cell:
                found += devices(subcircuits, cell, nets, name)
        if not found:
            raise StressError(f"the deck has no instance of {cell}")
        result[cell] = worst_stress(waves, found)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise StressError("SIGNOFF_VDD is not set to a number") from None
    for needed in ("run.sp", "cells.spice"):
        if not (folder / needed).is_file():
            raise StressError(f"{folder / needed}: missing")
    waves = read_table(folder / "stress.txt")

    # check the saved supply against the corner's
    supply = wave(waves, "vdd")
    if max(abs(value - vdd) for value in supply) > 1e-6:
        raise StressError(f"the saved vdd is not the corner's {vdd} V")

    result = cell_stress((folder / "run.sp").read_text(), (folder / "cells.spice").read_text(), waves)
    for cell, (volts, device, first, second, when) in result.items():
        print(f"switch_stress: {cell} worst {device} {first} to {second}, {volts:.4f} V at {when * 1e9:.3f} ns")
    for cell, prefix in CELLS.items():
        print(f"{prefix}_stress_v = {result[cell][0]:.4f}")
    print(f"vdd_v = {vdd:.4f}")
    print(f"stress_margin_v = {vdd - max(entry[0] for entry in result.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except StressError as problem:
        print(f"switch_stress_post: {problem}", file=sys.stderr)
        sys.exit(1)

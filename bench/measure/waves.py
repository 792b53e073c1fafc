"""ngspice wrdata reader"""

import math
from pathlib import Path


class WaveError(RuntimeError):
    """Simulator output that is missing, empty or garbled."""


def read_wrdata(path, names):
    """Read a wrdata table of vectors that share one time axis.

    ngspice writes a time column before every vector, so a file of n vectors
    has 2 n columns. Returns {'time': [...], name: [...]}.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no simulator output (did ngspice run?)")
    columns = 2 * len(names)
    time, values = [], [[] for _ in names]
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if any(math.isnan(x) or math.isinf(x) for x in numbers):
                raise WaveError(f"{path}:{number}: NaN or infinity")
            time.append(numbers[0])
            for index in range(len(names)):
                values[index].append(numbers[2 * index + 1])
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    waves = {"time": time}
    waves.update(zip(names, values))
    return waves


def value_at(time, values, when):
    """Linear interpolation of one vector at one instant."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"instant {when:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True):
    """Instants where a vector crosses level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found

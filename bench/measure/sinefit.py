"""Four-parameter sine fit"""

import math

MIN_POINTS = 8


def _solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12 * max(1.0, max(abs(x) for row in rows for x in row[:size])):
            raise ValueError("the sine fit is singular: too few distinct points a cycle")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def _least_squares(basis, values):
    count = len(basis[0])
    gram = [[sum(row[i] * row[j] for row in basis) for j in range(count)] for i in range(count)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(count)]
    return _solve(gram, right)


def fit_sine(times, values, frequency, iterations=10):
    """Fit values = offset + amplitude * sin(2 pi f t + phase), f refined
    from the given frequency, which must lie close to the true one.

    Returns amplitude, phase (radians, at t = 0), offset, frequency and the
    rms residual.
    """
    if len(times) != len(values):
        raise ValueError("one value for each instant")
    if len(times) < MIN_POINTS:
        raise ValueError(f"a sine fit needs {MIN_POINTS} points or more, not {len(times)}")
    origin = times[0]
    shifted = [t - origin for t in times]

    # three-parameter fit at the given frequency
    omega = 2 * math.pi * frequency
    basis = [[math.cos(omega * t), math.sin(omega * t), 1.0] for t in shifted]
    cosine, sine, offset = _least_squares(basis, values)

    # refine the frequency, IEEE 1057 style
    for _ in range(iterations):
        basis = [[math.cos(omega * t), math.sin(omega * t), 1.0,
                  t * (-cosine * math.sin(omega * t) + sine * math.cos(omega * t))] for t in shifted]
        cosine, sine, offset, change = _least_squares(basis, values)
        omega += change
        if abs(change) < 1e-12 * omega:
            break

    residual = math.sqrt(sum((value - offset - cosine * math.cos(omega * t) - sine * math.sin(omega * t)) ** 2
                             for t, value in zip(shifted, values)) / len(values))
    phase = math.atan2(cosine, sine) - omega * origin
    return {
        "amplitude": math.hypot(cosine, sine),
        "phase": math.remainder(phase, 2 * math.pi),
        "offset": offset,
        "frequency": omega / (2 * math.pi),
        "residual": residual,
    }

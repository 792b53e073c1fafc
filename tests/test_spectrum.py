import math

import pytest

from measure.spectrum import analyse

COUNT, BIN = 128, 61


def quantize(volts, full_scale=0.42):
    step = 2 * full_scale / 256
    return [min(255, max(0, math.floor((v + full_scale) / step))) for v in volts]


def sine(amplitude, phase=0.3, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * BIN * n / COUNT + phase) for n in range(COUNT)]


def fitted_sndr(samples):
    """Three-parameter sine fit at the known frequency, by normal equations."""
    basis = [[math.sin(2 * math.pi * BIN * n / COUNT), math.cos(2 * math.pi * BIN * n / COUNT), 1.0] for n in range(COUNT)]
    gram = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * x for row, x in zip(basis, samples)) for i in range(3)]
    for pivot in range(3):
        for other in range(3):
            if other != pivot:
                factor = gram[other][pivot] / gram[pivot][pivot]
                gram[other] = [a - factor * b for a, b in zip(gram[other], gram[pivot])]
                right[other] -= factor * right[pivot]
    a, b, c = (right[i] / gram[i][i] for i in range(3))
    residual = [x - (a * row[0] + b * row[1] + c) for row, x in zip(basis, samples)]
    return 10 * math.log10(((a * a + b * b) / 2) / (sum(r * r for r in residual) / COUNT))


def test_ideal_quantizer_on_the_bench_record():
    codes = quantize(sine(0.4))
    result = analyse(codes, BIN)
    assert result["sndr_db"] == pytest.approx(fitted_sndr(codes), abs=1e-6)
    assert 46.0 < result["sndr_db"] < 52.0
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.4 / 0.42), abs=0.05)


def test_half_rate_tone_gives_its_own_sndr():
    amplitude, tone = 100.0, 0.5
    samples = [x + tone * (-1) ** n for n, x in enumerate(sine(amplitude))]
    result = analyse(samples, BIN)
    assert result["sndr_db"] == pytest.approx(20 * math.log10(amplitude / math.sqrt(2) / tone), abs=1e-6)
    assert result["spur_bin"] == COUNT // 2


def test_half_amplitude_reads_six_db_lower():
    assert analyse(sine(128.0), BIN)["signal_dbfs"] == pytest.approx(0.0, abs=1e-6)
    assert analyse(sine(64.0), BIN)["signal_dbfs"] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("large, small", [(3, 17), (17, 3)])
def test_largest_spur_is_picked_in_either_order(large, small):
    samples = [x + 0.8 * math.cos(2 * math.pi * large * n / COUNT) + 0.2 * math.cos(2 * math.pi * small * n / COUNT)
               for n, x in enumerate(sine(100.0))]
    result = analyse(samples, BIN)
    assert result["spur_bin"] == large
    assert result["spur_dbfs"] == pytest.approx(20 * math.log10(0.8 / 128), abs=1e-6)


def test_third_harmonic_lands_in_its_folded_bin():
    samples = [x + 0.5 * math.sin(3 * (2 * math.pi * BIN * n / COUNT)) for n, x in enumerate(sine(100.0, phase=0.0))]
    result = analyse(samples, BIN)
    folded = (3 * BIN) % COUNT
    assert result["spur_bin"] == min(folded, COUNT - folded)
    assert result["harmonic_dbfs"][1] == pytest.approx(20 * math.log10(0.5 / 128), abs=1e-6)


@pytest.mark.parametrize("codes, signal_bin", [([1, 2, 3], 1), ([0] * 128, 61), (list(range(128)), 64)])
def test_bad_records_fail(codes, signal_bin):
    with pytest.raises(ValueError):
        analyse(codes, signal_bin)

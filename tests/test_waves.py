import pytest

from measure.waves import WaveError, crossings, read_wrdata, value_at


def test_reads_time_and_vectors(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    waves = read_wrdata(path, ["a", "b"])
    assert waves["time"] == [0.0, 1e-9]
    assert waves["b"] == [2.0, 2.5]


def test_missing_output_fails(tmp_path):
    with pytest.raises(WaveError, match="no simulator output"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text, message", [
    ("0 1 0\n1 2 1\n", "columns"),
    ("0 1\n1e-9 x\n", "not a number"),
    ("0 1\n1e-9 nan\n", "NaN"),
    ("0 1\n", "fewer than two"),
    ("1e-9 1\n0 2\n", "does not increase"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        read_wrdata(path, ["a"])


def test_interpolation_and_crossings():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert value_at(time, values, 0.25) == pytest.approx(0.25)
    assert crossings(time, values, 0.5, rising=True) == [pytest.approx(0.5)]
    assert crossings(time, values, 0.5, rising=False) == [pytest.approx(1.5)]
    with pytest.raises(WaveError):
        value_at(time, values, 3.0)

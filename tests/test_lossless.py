import pytest

import lossless
import make_lossless
from measure.edges import compare, read_reference, read_vcd
from measure.waves import WaveError

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! d_dout7 $end
$var wire 1 " dn_stop_a $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#380000
1!
#5400000
1"
#6000000
0"
"""

REFERENCE = """0 d_dout7 1
0 dn_stop_a 0
5000000 dn_stop_a 1
5600000 dn_stop_a 0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def nets(tmp_path):
    return read_reference(write(tmp_path, "reference.txt", REFERENCE), 400000), read_vcd(write(tmp_path, "run.vcd", VCD))


# event dump
def test_vcd_known_answer(tmp_path):
    actual = read_vcd(write(tmp_path, "run.vcd", VCD))
    assert actual["d_dout7"] == (0, [(380000, 1)])
    assert actual["dn_stop_a"] == (0, [(5400000, 1), (6000000, 0)])


def test_vcd_timescale_scales(tmp_path):
    actual = read_vcd(write(tmp_path, "run.vcd", VCD.replace("1 fs", "1 ps")))
    assert actual["dn_stop_a"][1][0] == (5400000000, 1)


def test_vcd_unknown_level_is_kept(tmp_path):
    actual = read_vcd(write(tmp_path, "run.vcd", VCD.replace("#6000000\n0\"", "#6000000\nx\"")))
    assert actual["dn_stop_a"][1][-1] == (6000000, "x")


@pytest.mark.parametrize("text", ["", VCD.replace("1!\n", "1?\n"), VCD.replace("#5400000", "#54oo"), VCD.replace("$timescale 1 fs $end", "")])
def test_vcd_garbled_fails(tmp_path, text):
    with pytest.raises(WaveError):
        read_vcd(write(tmp_path, "run.vcd", text))


def test_vcd_missing_fails(tmp_path):
    with pytest.raises(WaveError):
        read_vcd(tmp_path / "run.vcd")


# Verilator's changes
def test_reference_adds_the_delay(tmp_path):
    reference = read_reference(write(tmp_path, "reference.txt", REFERENCE), 400000)
    assert reference["dn_stop_a"] == (0, [(5400000, 1), (6000000, 0)])
    assert reference["d_dout7"] == (1, [])


@pytest.mark.parametrize("text", ["", "5000000 dn_stop_a 1\n", REFERENCE + "7000000 dn_stop_a 2\n", REFERENCE + "7000000 dn_stop_a\n"])
def test_reference_garbled_fails(tmp_path, text):
    with pytest.raises(WaveError):
        read_reference(write(tmp_path, "reference.txt", text), 400000)


# comparison
def test_compare_known_answer(tmp_path):
    reference, actual = nets(tmp_path)
    assert compare(reference, actual, 1000000, 500) == []


def test_compare_missing_edge(tmp_path):
    reference, actual = nets(tmp_path)
    actual["dn_stop_a"] = (0, [(5400000, 1), (6000000, 0), (7000000, 1)])
    assert compare(reference, actual, 1000000, 500) == [("dn_stop_a", None, (7000000, 1))]
    assert compare(actual, reference, 1000000, 500) == [("dn_stop_a", (7000000, 1), None)]


def test_compare_moved_edge(tmp_path):
    reference, actual = nets(tmp_path)
    actual["dn_stop_a"] = (0, [(5400000, 1), (6001000, 0)])
    assert len(compare(reference, actual, 1000000, 500)) == 2
    actual["dn_stop_a"] = (0, [(5400000, 1), (6000400, 0)])
    assert compare(reference, actual, 1000000, 500) == []
    actual["dn_stop_a"] = (0, [(5400000, 1), (5999600, 0)])
    assert compare(reference, actual, 1000000, 500) == []


def test_compare_swapped_levels(tmp_path):
    reference, actual = nets(tmp_path)
    actual["dn_stop_a"] = (1, [(5400000, 0), (6000000, 1)])
    assert len(compare(reference, actual, 1000000, 500)) == 5


def test_compare_initial_level(tmp_path):
    reference, actual = nets(tmp_path)
    reference["d_dout7"] = (0, [])
    assert compare(reference, actual, 1000000, 500) == [("d_dout7", (1000000, 0), (1000000, 1))]


def test_compare_missing_net_fails(tmp_path):
    reference, actual = nets(tmp_path)
    del actual["d_dout7"]
    with pytest.raises(WaveError):
        compare(reference, actual, 1000000, 500)


# vectors and tolerance
def test_vectors_have_close_and_apart_edges():
    edges, stop = make_lossless.generate()
    make_lossless.check(edges)
    close, apart = make_lossless.spacings(edges)
    assert close > 100 and apart > 1000
    assert stop > max(time for pairs in edges.values() for time, _ in pairs)
    assert make_lossless.generate() == (edges, stop)


def test_decisions_are_exclusive():
    edges, _ = make_lossless.generate()
    for channel in ("a", "b"):
        high = sorted(edges[f"outp_{channel}"] + edges[f"outn_{channel}"])
        levels = [value for _, value in high]
        assert levels == [1, 0] * (len(levels) // 2)


def test_tolerance_between_ramp_and_spacing():
    assert make_lossless.RAMP // 2 < lossless.TOLERANCE_FS < make_lossless.CLOSE[0] - make_lossless.RAMP // 2

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "blocks"))
import switch_stress_post
from switch_stress_post import StressError, cell_stress, read_table

DECK = Path(__file__).resolve().parents[1] / "bench" / "blocks" / "switch_stress.sp"

CELLS = """* two small cells
.subckt front_sampler inp mid fclk vdd vss
XMA mid gate inp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMB vdd fclk gate vdd sg13_lv_pmos w=1u
+ l=0.13u ng=1 m=1
XCB gate inp cap_cmim w=1u l=1u m=1
.ends
.subckt sar_switches mid top phi vdd vss
XMS mid phi top vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""

DECK_TEXT = """switch cells
vdd vdd 0 1.2
x1 inp mid fclk vdd 0 front_sampler
x2 mid top phi vdd 0 sar_switches
.control
tran 1p 3n
.endc
.end
"""


def table(columns):
    """wrdata text with a header, one column a vector."""
    names = list(columns)
    rows = [" ".join(names)]
    for index in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][index]:.6e}" for name in names))
    return "\n".join(rows) + "\n"


def waves(gate=(0, 0.5, 1.5, 0.2), mid=(0.6, 0.6, 0.6, 0.6), top=(0.6, 0.6, -0.7, 0.6)):
    return {
        "time": [0.0, 1e-9, 2e-9, 3e-9],
        "inp": [0.6] * 4,
        "mid": list(mid),
        "fclk": [0.0, 1.2, 1.2, 0.0],
        "vdd": [1.2] * 4,
        "top": list(top),
        "phi": [1.2] * 4,
        "x1.gate": list(gate),
    }


def test_known_answer():
    print("switch_stress: a gate at 1.5 V over a grounded bulk, a top plate at -0.7 V under 1.2 V")
    result = cell_stress(DECK_TEXT, CELLS, waves())
    volts, device, first, second, when = result["front_sampler"]
    assert volts == pytest.approx(1.5)
    assert device == "x1.xma" and (first, second) == ("gate", "bulk")
    assert when == pytest.approx(2e-9)
    volts, device, first, second, when = result["sar_switches"]
    assert volts == pytest.approx(1.9)
    assert device == "x2.xms" and (first, second) == ("gate", "source")


def test_pair_in_both_orders():
    print("switch_stress: a drain and gate 1.5 V apart, either one on top")
    for mid, phi in ((1.0, -0.5), (-0.5, 1.0)):
        data = waves()
        data["mid"], data["phi"] = [mid] * 4, [phi] * 4
        data["top"] = [0.6] * 4
        volts, device, first, second, _ = cell_stress(DECK_TEXT, CELLS, data)["sar_switches"]
        assert volts == pytest.approx(1.5)
        assert (device, first, second) == ("x2.xms", "drain", "gate")


def test_worst_of_unequal_devices_in_both_orders():
    print("switch_stress: the larger of two devices wins whichever comes first")
    first_line = "XMA mid gate inp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
    later = CELLS.replace(first_line, "").replace(".ends\n", first_line + ".ends\n", 1)
    assert later.index("XMA") > later.index("XMB")
    for cells in (CELLS, later):
        # XMA: gate 1.1 V over the bulk; XMB: vdd 1.2 V over fclk at 0 ns
        volts, device, *_ = cell_stress(DECK_TEXT, cells, waves(gate=(0.1, 0.3, 1.1, 0.1)))["front_sampler"]
        assert (device, volts) == ("x1.xmb", pytest.approx(1.2))
        volts, device, *_ = cell_stress(DECK_TEXT, cells, waves(gate=(0.1, 0.3, 1.4, 0.1)))["front_sampler"]
        assert (device, volts) == ("x1.xma", pytest.approx(1.4))


def test_drain_below_ground_counts_whole_swing():
    print("switch_stress: 0.7 V above and 0.7 V below give 1.4 V, not 0.7 V")
    data = waves(mid=(0.7, 0.7, 0.7, 0.7), top=(0, 0, -0.7, 0))
    data["phi"] = [0.0] * 4
    result = cell_stress(DECK_TEXT, CELLS, data)
    assert result["sar_switches"][0] == pytest.approx(1.4)


def test_unsaved_net_fails():
    data = waves()
    del data["x1.gate"]
    with pytest.raises(StressError, match="x1.gate was not saved"):
        cell_stress(DECK_TEXT, CELLS, data)


def test_cell_without_instance_fails():
    with pytest.raises(StressError, match="no instance of sar_switches"):
        cell_stress(DECK_TEXT.replace("x2 mid top phi vdd 0 sar_switches\n", ""), CELLS, waves())


def test_cell_without_netlist_fails():
    with pytest.raises(StressError, match="no netlist of sar_switches"):
        cell_stress(DECK_TEXT, CELLS.split(".subckt sar_switches")[0], waves())


def test_wrong_port_count_fails():
    with pytest.raises(StressError, match="ports"):
        cell_stress(DECK_TEXT.replace("x2 mid top phi vdd 0", "x2 mid top phi 0"), CELLS, waves())


def test_unreadable_element_fails():
    with pytest.raises(StressError, match="cannot read"):
        cell_stress(DECK_TEXT, CELLS.replace("XMS mid", "VMS mid"), waves())


def test_table_reads_back(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text(table(waves()))
    data = read_table(path)
    assert data["x1.gate"] == pytest.approx([0, 0.5, 1.5, 0.2])


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "names no vectors"),
    (lambda text: text.replace("time ", "t "), "names no vectors"),
    (lambda text: text + "1 2 3\n", "columns"),
    (lambda text: text.replace("1.500000e+00", "nan"), "NaN"),
    (lambda text: text.replace("1.500000e+00", "1.5x"), "not a number"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "fewer than two"),
])
def test_garbled_table_fails(tmp_path, garble, message):
    path = tmp_path / "stress.txt"
    path.write_text(garble(table(waves())))
    with pytest.raises(StressError, match=message):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(StressError, match="no simulator output"):
        read_table(tmp_path / "stress.txt")


def run_main(tmp_path, monkeypatch, vdd="1.2", data=None):
    (tmp_path / "run.sp").write_text(DECK_TEXT)
    (tmp_path / "cells.spice").write_text(CELLS)
    if data is not False:
        (tmp_path / "stress.txt").write_text(table(data or waves()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    switch_stress_post.main()


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["front_stress_v"]) == pytest.approx(1.5)
    assert float(printed["sar_stress_v"]) == pytest.approx(1.9)
    assert float(printed["vdd_v"]) == pytest.approx(1.2)
    assert float(printed["stress_margin_v"]) == pytest.approx(-0.7)


def test_main_fails_without_output(tmp_path, monkeypatch):
    with pytest.raises(StressError, match="no simulator output"):
        run_main(tmp_path, monkeypatch, data=False)


def test_main_fails_on_other_supply(tmp_path, monkeypatch):
    with pytest.raises(StressError, match="not the corner"):
        run_main(tmp_path, monkeypatch, vdd="1.32")


def test_main_fails_without_corner(tmp_path, monkeypatch):
    with pytest.raises(StressError, match="SIGNOFF_VDD"):
        run_main(tmp_path, monkeypatch, vdd="")


def test_deck_writes_what_it_saves():
    text = DECK.read_text()

    def vectors(command):
        block = re.search(rf"^{command} (.*?)(?=^[^+])", text, re.M | re.S).group(1)
        return block.replace("\n+", " ").split()[1 if command == "wrdata" else 0:]

    assert vectors("wrdata") == vectors("save")

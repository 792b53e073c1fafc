import os

import pytest

from measure import decks
from measure.decks import collapsed_runs, gear_runs, run_ngspice
from measure.waves import WaveError

# an ngspice stand-in whose transient collapses after writing part of the
# table that the deck's wrdata line names
COLLAPSING = """#!/bin/sh
deck="$2"
table=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' "$deck")
printf '0 1.0\\n' > "$table"
echo 'doAnalyses: TRAN:  Timestep too small; time = 3.3e-08, timestep = 6.25e-22: cause unrecorded.'
"""


def fake_ngspice(folder, script):
    binary = folder / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text(script)
    program.chmod(0o755)
    return binary


def test_collapsed_run_fails_and_is_counted(tmp_path, monkeypatch):
    print("decks: a collapsed trap run fails, is not run again, and counts once")
    binary = fake_ngspice(tmp_path, COLLAPSING)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setattr(decks, "RUNS", [])
    with pytest.raises(WaveError, match="time step of sim01 collapsed"):
        run_ngspice(tmp_path, "sim01", "title\nv1 a 0 1\nwrdata sim01.txt a\n.end\n", ["a"])
    assert decks.RUNS == [("sim01", False, True)]
    assert collapsed_runs() == 1 and gear_runs() == 0
    assert not (tmp_path / "sim01_gear.sp").exists()


def test_gear_deck_is_counted(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "#!/bin/sh\nprintf '0 1.0\\n1e-9 1.1\\n' > sim02.txt\n")
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setattr(decks, "RUNS", [])
    run_ngspice(tmp_path, "sim02", "title\n.option method=gear\nv1 a 0 1\nwrdata sim02.txt a\n.end\n", ["a"])
    assert decks.RUNS == [("sim02", True, False)]
    assert gear_runs() == 1 and collapsed_runs() == 0


def test_trap_runs_are_no_gear_runs(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "#!/bin/sh\nprintf '0 1.0\\n1e-9 1.1\\n' > sim03.txt\n")
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setattr(decks, "RUNS", [])
    run_ngspice(tmp_path, "sim03", "title\nv1 a 0 1\nwrdata sim03.txt a\n.end\n", ["a"])
    assert gear_runs() == 0

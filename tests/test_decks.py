import os

import pytest

from measure import decks
from measure.decks import gear_runs, run_ngspice
from measure.waves import WaveError

# an ngspice stand-in: trap collapses after writing part of the table that the
# deck's wrdata line names, gear writes all of it
COLLAPSING = """#!/bin/sh
deck="$2"
table=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' "$deck")
if grep -q 'method=gear' "$deck"; then
  printf '0 1.0\\n1e-9 1.1\\n' > "$table"
else
  printf '0 1.0\\n' > "$table"
  echo 'doAnalyses: TRAN:  Timestep too small; time = 3.3e-08, timestep = 6.25e-22: cause unrecorded.'
fi
"""


def fake_ngspice(folder, script):
    binary = folder / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text(script)
    program.chmod(0o755)
    return binary


def test_collapsed_trap_run_is_repeated_with_gear(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, COLLAPSING)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    waves = run_ngspice(tmp_path, "sim01", "title\nv1 a 0 1\nwrdata sim01.txt a\n.end\n", ["a"])
    assert waves["a"] == [1.0, 1.1]
    assert (tmp_path / "sim01_gear.sp").read_text().splitlines()[:2] == ["title", ".option method=gear"]


def test_gear_that_collapses_too_fails(tmp_path, monkeypatch):
    script = "#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-8'\necho 'Error: tran simulation aborted'\n"
    binary = fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    with pytest.raises(WaveError, match="sim01_gear"):
        run_ngspice(tmp_path, "sim01", "title\n.end\n", ["a"])


def test_gear_runs_counted_with_retries(tmp_path, monkeypatch):
    print("decks: a collapsed trap run and a gear deck make two gear runs")
    binary = fake_ngspice(tmp_path, COLLAPSING)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setattr(decks, "RUNS", [])
    run_ngspice(tmp_path, "sim01", "title\nv1 a 0 1\nwrdata sim01.txt a\n.end\n", ["a"])
    run_ngspice(tmp_path, "sim02", "title\n.option method=gear\nv1 a 0 1\nwrdata sim02.txt a\n.end\n", ["a"])
    assert decks.RUNS == [("sim01", False), ("sim01_gear", True), ("sim02", True)]
    assert gear_runs() == 2


def test_trap_runs_are_no_gear_runs(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "#!/bin/sh\nprintf '0 1.0\\n1e-9 1.1\\n' > sim03.txt\n")
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setattr(decks, "RUNS", [])
    run_ngspice(tmp_path, "sim03", "title\nv1 a 0 1\nwrdata sim03.txt a\n.end\n", ["a"])
    assert gear_runs() == 0

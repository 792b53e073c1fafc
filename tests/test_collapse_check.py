import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["staircase", "startup", "ripple", "power", "testmode"]

# at tolerances far below the default a 1 fs edge into a diode stops with a
# collapsed time step at 1 ns; at the defaults the circuit runs through
STRICT = ".option reltol=1e-9 abstol=1e-30 vntol=1e-30 chgtol=1e-30 trtol=1e-3"
CIRCUIT = """collapse check
v1 a 0 pulse(0 5 1n 1f 1f 1n 2n)
r1 a b 1
d1 b 0 dmod
c1 b 0 1f
.model dmod d(is=1e-30 n=0.1 rs=0)
{options}
.control
tran 1p 10n
{check}
.endc
.end
"""


def check_lines(deck):
    """The collapse check that a slice deck runs after its transient, and
    the stop time it compares with."""
    text = (ROOT / "bench" / f"{deck}.sp").read_text()
    stop = re.search(r"^tran \S+ (\d+)n ", text, re.MULTILINE)
    check = re.search(r"^\* a transient that stopped short.*\n(let collapsed_runs = .*)\n(echo .*)\n", text, re.MULTILINE)
    assert stop and check, f"{deck}: no transient or no collapse check"
    return check.group(1), check.group(2), float(stop.group(1)) * 1e-9


@pytest.mark.parametrize("deck", DECKS)
def test_every_slice_deck_checks_just_below_its_stop(deck):
    let, echo, stop = check_lines(deck)
    limit = float(re.search(r"lt (\S+)$", let).group(1))
    assert stop - 1e-9 < limit < stop
    assert echo == 'echo "collapsed_runs = $&collapsed_runs"'


@pytest.mark.parametrize("options, expected", [(STRICT, 1), ("", 0)])
def test_check_counts_a_collapse(tmp_path, options, expected):
    print(f"collapse check: {'strict' if options else 'default'} tolerances must print collapsed_runs = {expected}")
    let, echo, _ = check_lines("staircase")
    let = re.sub(r"lt \S+$", "lt 9.99e-9", let)
    (tmp_path / "check.sp").write_text(CIRCUIT.format(options=options, check=f"{let}\n{echo}"))
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^collapsed_runs = (\S+)", result.stdout, re.MULTILINE)
    assert found and float(found[0]) == expected

#!/usr/bin/env python3
"""Supply-ripple spur from one run"""

from measure.codes import read_codes
from measure.run import load, main_guard
from measure.spectrum import analyse
from measure.waves import WaveError

RECORD = 64
SIGNAL_BIN = 31
RIPPLE_BIN = 4
FIRST_SAMPLE = 120e-9


def main():
    waves, vdd = load("ripple.txt")
    codes = [code for instant, _, code in read_codes(waves, vdd) if instant > FIRST_SAMPLE - 10e-9][:RECORD]
    if len(codes) < RECORD:
        raise WaveError(f"record holds {len(codes)} codes, {RECORD} needed")
    result = analyse(codes, SIGNAL_BIN)
    print(f"ripple: largest spur in bin {result['spur_bin']} (ripple lands in bin {RIPPLE_BIN})")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"spur_dbfs = {result['spur_dbfs']:.3f}")


if __name__ == "__main__":
    main_guard("ripple_post", main)

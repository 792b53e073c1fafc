#!/usr/bin/env python3
"""Supply-ripple spur from one run"""

from measure.codes import read_codes, record
from measure.run import load, main_guard
from measure.spectrum import analyse

# both phases are low until reset is released, and no code leaves then
RESET_RELEASE = 15e-9

PERIOD = 20e-9
RECORD = 32
SIGNAL_BIN = 13
RIPPLE_BIN = 2
FIRST_SAMPLE = 120e-9


def figures(records):
    """Spectrum of the 32-code record that starts at 120 ns."""
    codes = [code for _, _, code in record(records, FIRST_SAMPLE, RECORD, PERIOD)]
    return analyse(codes, SIGNAL_BIN)


def main():
    waves, vdd = load("ripple.txt")
    result = figures(read_codes(waves, vdd, RESET_RELEASE))
    print(f"ripple: largest spur in bin {result['spur_bin']} (ripple lands in bin {RIPPLE_BIN})")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"spur_dbfs = {result['spur_dbfs']:.3f}")


if __name__ == "__main__":
    main_guard("ripple_post", main)

"""Column bench figure."""

import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, read_columns
from .macro_checks import HIGH, LOW, SAMPLE_BEFORE_EDGE_NS, Waves

PERIOD_NS = 20.0
FIRST_EDGE_NS = 100.0

# Reads of benches/column.sp: (cycle, level that Q must hold before the next rising edge)
READS = ((2, 1), (3, 0), (6, 1), (7, 0))


def wrong_bits(time_ns, q, vdd, reads=READS):
    """Reads whose Q is wrong, or between the rails, 1 ns before the next rising edge."""
    if np.any(np.diff(time_ns) < 0):
        raise DataError("time does not increase")
    count = 0
    for cycle, expect in reads:
        at = FIRST_EDGE_NS + (cycle + 1) * PERIOD_NS - SAMPLE_BEFORE_EDGE_NS
        if not time_ns[0] <= at <= time_ns[-1]:
            raise DataError(f"Q at {at:g} ns lies outside the run ({time_ns[0]:g} to {time_ns[-1]:g} ns)")
        level = float(np.interp(at, time_ns, q)) / vdd
        wrong = LOW < level < HIGH or (level > 0.5) != bool(expect)
        print(f"read in cycle {cycle}: Q = {level:.2f} VDD, expected {expect}{', wrong' if wrong else ''}", file=sys.stderr)
        count += wrong
    return count


def bitline_difference(waves, vdd, reads=READS):
    """Smallest differential between the bitlines when SAE rises through half VDD, over every read, in mV."""
    smallest = None
    for cycle, _ in reads:
        start = FIRST_EDGE_NS + cycle * PERIOD_NS
        fired = waves.crossing("v(sae)", vdd / 2, start, start + PERIOD_NS, rising=True)
        if fired is None:
            raise DataError(f"SAE does not rise in the read of cycle {cycle}")
        difference = abs(waves.at("v(bl)", fired) - waves.at("v(blb)", fired)) * 1e3
        smallest = difference if smallest is None else min(smallest, difference)
    return smallest


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        columns = read_columns(Path(folder) / "column.data", ["time", "v(q)", "v(sae)", "v(bl)", "v(blb)"])
        errors = wrong_bits(columns["time"] * 1e9, columns["v(q)"], float(vdd))
        difference = bitline_difference(Waves(columns), float(vdd))
    except DataError as error:
        raise SystemExit(f"column bench: {error}") from None
    print(f"errors = {errors}")
    print(f"bitline_diff = {difference:.6g}")


if __name__ == "__main__":
    main()

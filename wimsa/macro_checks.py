"""Macro bench figures."""

import os
import sys
from pathlib import Path

import numpy as np

from . import patterns, stimulus
from .data import DataError, read_columns

ROWS = patterns.ROWS
BITS = patterns.BITS
CELLS = ROWS * BITS
SAMPLE_BEFORE_EDGE_NS = 1.0  # Q is read this long before the next rising edge
LOW, HIGH = 0.1, 0.9  # share of VDD that counts as a rail
LAST_COLUMN = BITS - 1
BITLINES = (f"v(xdut.bl{LAST_COLUMN})", f"v(xdut.blb{LAST_COLUMN})")

# March deck
# Its clock rises at 10 ns and every period after. The self-test sees BIST_GO at the edge at
# 50 ns and launches its first access on the falling edge after it, so the macro registers the
# first access at 70 ns.
MARCH_FIRST_EDGE_NS = 70.0
MARCH_SAVED = ["v(xmacro.sae)", "v(xmacro.bl15)", "v(xmacro.blb15)"]


def march_edge(cycle):
    return MARCH_FIRST_EDGE_NS + cycle * stimulus.PERIOD_NS


def names(bench="checkerboard"):
    """The columns of a bench's data file: time, then the vectors that the deck writes."""
    return ["time", *(MARCH_SAVED if bench == "march" else stimulus.saved(bench))]


class Waves:
    """The saved nodes of one run, times in ns."""

    def __init__(self, columns):
        self.time = columns["time"] * 1e9
        if np.any(np.diff(self.time) < 0):
            raise DataError("time does not increase")
        self.columns = columns

    @classmethod
    def read(cls, path, bench="checkerboard"):
        return cls(read_columns(path, names(bench)))

    def __getitem__(self, name):
        return self.columns[name]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise DataError(f"{name} at {time:g} ns lies outside the run ({self.time[0]:g} to {self.time[-1]:g} ns)")
        return float(np.interp(time, self.time, self.columns[name]))

    def window(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if not inside.any():
            raise DataError(f"no sample of {name} between {start:g} and {stop:g} ns")
        return self.columns[name][inside]

    def crossing(self, name, level, start, stop, rising):
        """First time in [start, stop] that the node crosses level in the given direction, or None."""
        inside = np.flatnonzero((self.time >= start) & (self.time <= stop))
        values, times = self.columns[name][inside], self.time[inside]
        before, after = values[:-1], values[1:]
        found = np.flatnonzero((before < level) & (after >= level) if rising else (before > level) & (after <= level))
        if not found.size:
            return None
        first = found[0]
        share = (level - before[first]) / (after[first] - before[first])
        return float(times[first] + share * (times[first + 1] - times[first]))


def read_word(waves, time, vdd):
    """The word on Q at a time, and the bits that sit between the rails."""
    word, undecided = 0, 0
    for bit in range(BITS):
        level = waves.at(f"v(q{bit})", time) / vdd
        word |= (level > 0.5) << bit
        undecided |= (LOW < level < HIGH) << bit
    return word, undecided


def wrong_bits(waves, sequence, vdd):
    """Bits that a read returns wrong or undecided, and bits of Q that move from the word read in a cycle with no read."""
    count, held = 0, None
    for cycle, access in enumerate(sequence):
        start, stop = stimulus.rising_edge(cycle), stimulus.rising_edge(cycle + 1)
        if access.op == "read":
            word, undecided = read_word(waves, stop - SAMPLE_BEFORE_EDGE_NS, vdd)
            count += bin((word ^ access.data) | undecided).count("1")
            held = word
        elif held is not None:
            for bit in range(BITS):
                levels = waves.window(f"v(q{bit})", start, stop) / vdd
                moved = levels.min() < HIGH if (held >> bit) & 1 else levels.max() > LOW
                count += bool(moved)
    return count


def sequencing_violations(waves, sequence, vdd):
    """Cycles in which a word line opens against precharge, a wrong row opens, or RWL breaks its rule."""
    word_lines = np.array([waves[f"v(xdut.wl{row})"] for row in range(ROWS)] + [waves["v(xdut.dwl)"]])
    open_row = word_lines.max(axis=0) > LOW * vdd
    precharging = waves["v(xdut.pch_b)"] < HIGH * vdd
    clashes = open_row & precharging

    violations = []
    for cycle, access in enumerate(sequence):
        start, stop = stimulus.rising_edge(cycle), stimulus.rising_edge(cycle + 1)
        inside = (waves.time >= start) & (waves.time < stop)
        found = []
        if clashes[inside].any():
            found.append("precharge meets an open row")
        for row in range(ROWS):
            word_line = waves[f"v(xdut.wl{row})"][inside] / vdd
            read_line = waves[f"v(xdut.rwl{row})"][inside] / vdd
            selected = access.op != "idle" and row == access.address
            if not selected and word_line.max() > LOW:
                found.append(f"WL{row} opens")
            if not selected and read_line.max() > LOW:
                found.append(f"RWL{row} opens")
            if not selected:
                continue
            if access.op == "write" and (read_line[word_line > LOW] > LOW).any():
                found.append(f"RWL{row} high in a write")
            if access.op == "read" and access.stress and read_line.max() > LOW:
                found.append(f"RWL{row} high in a stress read")
            if access.op == "read" and not access.stress:
                if word_line.max() < HIGH:
                    found.append(f"WL{row} never opens")
                if (read_line[word_line > 0.5] < 0.5).any():
                    found.append(f"RWL{row} does not cover WL{row}")
        if found:
            violations.append((cycle, found))
    return violations


def read_line_violations(violations):
    """Cycles in which an RWL breaks its rule: covering WL in a normal read, low in stress reads and writes."""
    rules = (" does not cover ", " high in a write", " high in a stress read")
    return sum(any(rule in item for item in found for rule in rules) for _, found in violations)


def clock_to_q(waves, sequence, vdd):
    """Worst time from CLK rising to the last bit of Q crossing half VDD, over reads that change Q, in ns."""
    worst, previous = None, None
    for cycle, access in enumerate(sequence):
        if access.op != "read":
            continue
        if previous is not None and previous != access.data:
            start = stimulus.rising_edge(cycle) - stimulus.PERIOD_NS / 4
            edge = waves.crossing("v(clk)", vdd / 2, start, start + stimulus.PERIOD_NS / 2, rising=True)
            if edge is None:
                raise DataError(f"CLK does not rise in cycle {cycle}")
            for bit in range(BITS):
                rising = bool((access.data >> bit) & 1)
                if rising == bool((previous >> bit) & 1):
                    continue
                settled = waves.crossing(f"v(q{bit})", vdd / 2, edge, stimulus.rising_edge(cycle + 1), rising)
                delay = (settled - edge) if settled is not None else stimulus.PERIOD_NS
                worst = delay if worst is None else max(worst, delay)
        previous = access.data
    if worst is None:
        raise DataError("no read changed Q, so clock to Q was not measured")
    return worst


def signed_difference(waves, nodes, time, data):
    """Differential between two nodes of the last column at a time, in mV, positive where it reads data's bit."""
    sign = 1 if (data >> LAST_COLUMN) & 1 else -1
    return sign * (waves.at(nodes[0], time) - waves.at(nodes[1], time)) * 1e3


def bitline_difference(waves, sequence, vdd, nodes=BITLINES, enable="v(xdut.sae)", edge=stimulus.rising_edge):
    """Smallest differential between two nodes of the last column at SAE rising, over every read, in mV.

    The differential is signed against the bit read (signed_difference), so a read whose nodes split
    the wrong way gives a negative figure.
    """
    smallest = None
    for cycle, access in enumerate(sequence):
        if access.op != "read":
            continue
        fired = waves.crossing(enable, vdd / 2, edge(cycle), edge(cycle + 1), rising=True)
        if fired is None:
            raise DataError(f"SAE does not rise in the read of cycle {cycle}")
        difference = signed_difference(waves, nodes, fired, access.data)
        smallest = difference if smallest is None else min(smallest, difference)
    if smallest is None:
        raise DataError("the sequence has no read")
    return smallest


def average_current(waves, start, stop, sources=("i(vdd)",)):
    """Mean current drawn from the given supplies between two times, in A, by trapezoidal integration."""
    inside = (waves.time >= start) & (waves.time <= stop)
    if inside.sum() < 2:
        raise DataError(f"fewer than two supply samples between {start:g} and {stop:g} ns")
    current = -sum(waves[source][inside] for source in sources)
    time = waves.time[inside]
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def figures(bench, waves, vdd):
    if bench == "march":
        sequence = patterns.march_sequence()
        bitlines = (MARCH_SAVED[1], MARCH_SAVED[2])
        return {"bitline_diff_min": bitline_difference(waves, sequence, vdd, bitlines, MARCH_SAVED[0], march_edge)}

    sequence = {"macro": patterns.macro_sequence, "checkerboard": patterns.checkerboard_sequence}[bench]()
    violations = sequencing_violations(waves, sequence, vdd)
    for cycle, found in violations:
        print(f"cycle {cycle}: {'; '.join(found)}", file=sys.stderr)
    bits = wrong_bits(waves, sequence, vdd)
    values = {"errors": bits + len(violations), "rwl_violations": read_line_violations(violations)}
    if bench == "checkerboard":
        values["bitline_diff_min"] = bitline_difference(waves, sequence, vdd)
    if bench == "macro":
        first, last = patterns.SUPPLY_WINDOW
        values["clock_to_q"] = clock_to_q(waves, sequence, vdd)
        values["bitline_diff"] = bitline_difference(waves, sequence, vdd)
        values["sense_node_diff"] = bitline_difference(waves, sequence, vdd, stimulus.SENSE_NODES)
        # Count the self-test in idd, and leave it out of the macro's own standby current
        supplies = ("i(vdd)", "i(vbist)")
        values["idd"] = average_current(waves, stimulus.rising_edge(first), stimulus.rising_edge(last), supplies) * 1e6
        values["leakage_per_bit"] = average_current(waves, *stimulus.leakage_window(sequence)) / CELLS * 1e9
        selftest_idle = average_current(waves, stimulus.rising_edge(first), stimulus.rising_edge(last), ("i(vbist)",))
        selftest_standby = average_current(waves, *stimulus.leakage_window(sequence), ("i(vbist)",))
        print(f"self-test: {selftest_idle * 1e6:.3f} uA clocked idle, {selftest_standby * 1e9:.3f} nA standby",
              file=sys.stderr)
    return values


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("macro", "checkerboard", "march"):
        raise SystemExit("usage: python3 -m wimsa.macro_checks macro|checkerboard|march")
    bench = arguments[0]
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        values = figures(bench, Waves.read(Path(folder) / f"{bench}.data", bench), float(vdd))
    except DataError as error:
        raise SystemExit(f"{bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

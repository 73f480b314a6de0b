"""Macro bench read timing."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import patterns, stimulus
from .data import DataError
from .macro_checks import BITLINES, BITS, Waves, signed_difference

CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass
class Read:
    cycle: int
    stress: bool
    clock_to_word_line: float  # ns
    word_line_to_enable: float  # ns
    difference: float  # mV between the bitlines at SAE, signed against the bit read
    sense_difference: float  # mV between the latch nodes at SAE, signed likewise
    low_bitline: float  # V, the falling bitline at SAE
    enable_to_q: float | None  # ns, None where the read leaves Q as it was
    clock_to_q: float | None  # ns


def crossing(waves, name, level, start, stop, rising):
    found = waves.crossing(name, level, start, stop, rising)
    if found is None:
        direction = "rise" if rising else "fall"
        raise DataError(f"{name} does not {direction} through {level:.3g} V between {start:g} and {stop:g} ns")
    return found


def reads(waves, sequence, vdd):
    """One record for every read of the sequence."""
    records, previous = [], None
    for cycle, access in enumerate(sequence):
        if access.op != "read":
            continue
        stop = stimulus.rising_edge(cycle + 1)
        start = stimulus.rising_edge(cycle) - stimulus.PERIOD_NS / 4
        clock = crossing(waves, "v(clk)", vdd / 2, start, start + stimulus.PERIOD_NS / 2, rising=True)
        word_line = crossing(waves, f"v(xdut.wl{access.address})", vdd / 2, clock, stop, rising=True)
        enable = crossing(waves, "v(xdut.sae)", vdd / 2, clock, stop, rising=True)
        bitlines = waves.at(BITLINES[0], enable), waves.at(BITLINES[1], enable)

        # Q settles when its last changing bit crosses half VDD
        settled = None
        if previous is not None:
            for bit in range(BITS):
                rising = bool((access.data >> bit) & 1)
                if rising != bool((previous >> bit) & 1):
                    time = crossing(waves, f"v(q{bit})", vdd / 2, clock, stop, rising)
                    settled = time if settled is None else max(settled, time)

        records.append(Read(
            cycle=cycle,
            stress=access.stress,
            clock_to_word_line=word_line - clock,
            word_line_to_enable=enable - word_line,
            difference=signed_difference(waves, BITLINES, enable, access.data),
            sense_difference=signed_difference(waves, stimulus.SENSE_NODES, enable, access.data),
            low_bitline=min(bitlines),
            enable_to_q=None if settled is None else settled - enable,
            clock_to_q=None if settled is None else settled - clock,
        ))
        previous = access.data
    if not records:
        raise DataError("the sequence has no read")
    return records


def share(record):
    """Part of the bitline differential that the latch nodes carry at SAE."""
    if record.difference <= 0:
        raise DataError(f"the bitlines of the read in cycle {record.cycle} split against the bit read")
    return record.sense_difference / record.difference


def worst(records, stress):
    """The worst of each figure over the reads of one mode: longest delays, smallest margins."""
    chosen = [record for record in records if record.stress == stress]
    if not chosen:
        raise DataError(f"no read in {'stress' if stress else 'normal'} mode")

    def longest(name):
        values = [getattr(record, name) for record in chosen if getattr(record, name) is not None]
        return max(values) if values else None

    return {
        "clock_to_word_line": longest("clock_to_word_line"),
        "word_line_to_enable": longest("word_line_to_enable"),
        "difference": min(record.difference for record in chosen),
        "sense_difference": min(record.sense_difference for record in chosen),
        "share": min(share(record) for record in chosen),
        "low_bitline": min(record.low_bitline for record in chosen),
        "enable_to_q": longest("enable_to_q"),
        "clock_to_q": longest("clock_to_q"),
    }


def corner_supplies(limits):
    """Supply of each corner, from the locked limits file."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


HEADER = ["Corner", "Mode", "CLK to WL (ns)", "WL to SAE (ns)", "Differential at SAE (mV)",
          "Latch nodes at SAE (mV)", "Latch share (%)", "Low bitline at SAE (V)", "SAE to Q (ns)",
          "Clock to Q (ns)"]


def table_rows(folder, limits):
    """Rows under HEADER: the worst read timing at every corner and in both modes."""
    supplies = corner_supplies(limits)
    rows = []
    for corner in CORNERS:
        vdd = supplies[corner]
        print(f"reading the macro run at {corner}, {vdd:g} V", file=sys.stderr)
        waves = Waves.read(Path(folder) / "spec" / "macro" / corner / "macro.data", "macro")
        records = reads(waves, patterns.macro_sequence(), vdd)
        for stress in (False, True):
            figures = worst(records, stress)
            cells = [f"{corner}, {vdd:g} V", "stress" if stress else "normal"]
            cells += [f"{figures[name]:.3f}" for name in ("clock_to_word_line", "word_line_to_enable")]
            cells += [f"{figures['difference']:.0f}", f"{figures['sense_difference']:.0f}",
                      f"{figures['share'] * 100:.0f}", f"{figures['low_bitline']:.3f}"]
            cells += ["-" if figures[name] is None else f"{figures[name]:.3f}" for name in ("enable_to_q", "clock_to_q")]
            rows.append(cells)
    return rows

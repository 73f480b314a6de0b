"""Tests of the column bench figure on synthetic waveforms."""

import numpy as np
import pytest

from wimsa import column_checks
from wimsa.data import DataError, read_columns

VDD = 1.4


def q_wave(levels):
    """Q that settles to each read's level 5 ns after its rising edge, 0 before the first read."""
    time = np.arange(0.0, 265.0, 0.5)
    q = np.zeros_like(time)
    for cycle, level in levels:
        q[time >= column_checks.FIRST_EDGE_NS + cycle * column_checks.PERIOD_NS + 5] = level * VDD
    return time, q


def test_correct_reads_count_no_error():
    print("known answer: every read right")
    time, q = q_wave(column_checks.READS)
    assert column_checks.wrong_bits(time, q, VDD) == 0


def test_swapped_reads_count_every_read():
    print("swapped case: every read returns the other value")
    time, q = q_wave([(cycle, 1 - level) for cycle, level in column_checks.READS])
    assert column_checks.wrong_bits(time, q, VDD) == len(column_checks.READS)


def test_level_between_rails_is_wrong():
    print("Q at half VDD counts as wrong")
    time, q = q_wave(column_checks.READS)
    q[(time > 150) & (time < 170)] = 0.5 * VDD
    assert column_checks.wrong_bits(time, q, VDD) == 1


def test_short_run_fails():
    print("a run that stops before the last sample must fail")
    time, q = q_wave(column_checks.READS)
    with pytest.raises(DataError):
        column_checks.wrong_bits(time[time < 200], q[time < 200], VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing and garbled data files must fail")
    with pytest.raises(DataError):
        read_columns(tmp_path / "column.data", ["time", "v(q)"])
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(q)\n" + "\n".join(f"{n}e-9 x" for n in range(30)) + "\n")
    with pytest.raises(DataError):
        read_columns(garbled, ["time", "v(q)"])


def enable_waves(differences):
    """SAE rising 2 ns into each read, with BL below BLB by the given differential then."""
    time = np.arange(0.0, 265.0, 0.01)
    sae = np.zeros_like(time)
    bl = np.full_like(time, VDD)
    for (cycle, _), difference in zip(column_checks.READS, differences):
        edge = column_checks.FIRST_EDGE_NS + cycle * column_checks.PERIOD_NS
        sae += VDD * np.clip((time - edge - 2.0) / 0.1 + 0.5, 0, 1) * (time < edge + 10)
        droop = (time > edge + 1.0) & (time < edge + 10)
        bl[droop] = VDD - difference * np.clip(time[droop] - edge - 1.0, 0, None)
    from wimsa.macro_checks import Waves
    return Waves({"time": time * 1e-9, "v(sae)": sae, "v(bl)": bl, "v(blb)": np.full_like(time, VDD)})


@pytest.mark.parametrize("order", [(0.3, 0.2, 0.4, 0.5), (0.5, 0.4, 0.2, 0.3)])
def test_bitline_difference_takes_smallest_read(order):
    print("known answer: the smallest differential at SAE, in either order")
    assert column_checks.bitline_difference(enable_waves(order), VDD) == pytest.approx(200, abs=3)


def test_missing_sense_enable_fails():
    print("a read without SAE must fail")
    waves = enable_waves((0.3, 0.3, 0.3, 0.3))
    waves.columns["v(sae)"][:] = 0
    with pytest.raises(DataError, match="SAE"):
        column_checks.bitline_difference(waves, VDD)

"""Write margin extraction."""

import numpy as np
import pytest

from synthetic import falling_write, write_sweep
from wimsa.data import DataError
from wimsa.write_margin import WrittenBeforeRamp, flip_level, level_from_file, side_levels, worst_side


# known answers

@pytest.mark.parametrize("level", [0.35, 0.62])
def test_flip_level_is_found(level):
    bitline, falling, rising = falling_write(level)
    assert flip_level(bitline, falling, rising, "test") == pytest.approx(level, abs=0.001)


def test_first_flip_counts_not_a_later_one():
    bitline, falling, rising = falling_write(0.5)
    # the cell flips back near 0.2 V, which must not move the figure
    back = bitline < 0.2
    falling, rising = np.where(back, rising, falling), np.where(back, falling, rising)
    assert flip_level(bitline, falling, rising, "test") == pytest.approx(0.5, abs=0.001)


def test_swapped_nodes_are_rejected():
    # swapped nodes look like a cell that holds the written state already, which
    # flip_level leaves to side_levels
    bitline, falling, rising = falling_write(0.35)
    with pytest.raises(WrittenBeforeRamp):
        flip_level(bitline, rising, falling, "test")


def test_cell_between_its_states_is_rejected():
    bitline, falling, rising = falling_write(0.35)
    with pytest.raises(DataError, match="does not start in the state"):
        flip_level(bitline, np.full_like(bitline, 0.7), np.full_like(bitline, 0.7), "test")


def written_before_ramp(supply=1.4):
    """A ramp whose cell already holds the written state when the bitline starts to fall."""
    bitline, falling, rising = falling_write(0.5, supply)
    return bitline, np.zeros_like(bitline), np.full_like(bitline, supply)


def test_cell_written_before_its_ramp_is_told_apart():
    with pytest.raises(WrittenBeforeRamp, match="before its bitline falls"):
        flip_level(*written_before_ramp(), "test")


def test_cell_still_drifting_into_the_written_state_is_told_apart():
    # between its states at the ramp's start, in the written state 2% of the way down
    bitline, falling, rising = falling_write(0.5)
    drift = np.clip((bitline[0] - bitline) / (0.02 * bitline[0]), 0, 1)
    falling, rising = 0.7 * (1 - drift), 0.7 + 0.7 * drift
    with pytest.raises(WrittenBeforeRamp):
        flip_level(bitline, falling, rising, "test")


def test_cell_that_settles_late_into_its_start_state_flips_from_there():
    # between its states at the ramp's start, settled 1% of the way down, flips at 0.5 V
    bitline, falling, rising = falling_write(0.5)
    early = bitline > 0.99 * bitline[0]
    falling, rising = np.where(early, 0.7, falling), np.where(early, 0.7, rising)
    assert flip_level(bitline, falling, rising, "test") == pytest.approx(0.5, abs=0.001)


def test_cell_that_leaves_its_start_late_is_rejected():
    # between its states at the ramp's start, in the written state only 20% of the way down
    bitline, falling, rising = falling_write(0.5)
    drift = np.clip((bitline[0] - bitline) / (0.2 * bitline[0]), 0, 1)
    falling, rising = 0.7 * (1 - drift), 0.7 + 0.7 * drift
    with pytest.raises(DataError, match="does not start in the state"):
        flip_level(bitline, falling, rising, "test")


@pytest.mark.parametrize("early", ["bl", "blb"])
def test_side_written_before_its_ramp_takes_the_supply(early):
    other = "blb" if early == "bl" else "bl"
    sides = {early: (*written_before_ramp(), early), other: (*falling_write(0.38), other)}
    levels = side_levels(sides)
    assert levels[early] == pytest.approx(1.4)
    assert worst_side(levels) == (other, pytest.approx(0.38, abs=0.001))


def test_every_side_written_before_its_ramp_fails():
    with pytest.raises(DataError, match="every side holds its written state"):
        side_levels({"bl": (*written_before_ramp(), "bl"), "blb": (*written_before_ramp(), "blb")})


def test_side_written_before_its_ramp_beside_one_that_never_flips_fails():
    with pytest.raises(DataError, match="never flipped"):
        side_levels({"bl": (*written_before_ramp(), "bl"), "blb": (*falling_write(-1.0), "blb")})


# worst-case pick in both orders

@pytest.mark.parametrize("levels, side", [({"bl": 0.30, "blb": 0.45}, "bl"), ({"bl": 0.45, "blb": 0.30}, "blb")])
def test_worst_side_is_the_lower_level(levels, side):
    assert worst_side(levels) == (side, 0.30)


@pytest.mark.parametrize("side", ["bl", "blb"])
def test_each_side_reads_its_own_bitline(tmp_path, side):
    write_sweep(tmp_path, side, 0.41)
    if side == "bl":
        level = level_from_file(tmp_path / "write_bl.dat", "v(bl)", "v(xcell.q)", "v(xcell.qb)")
    else:
        level = level_from_file(tmp_path / "write_blb.dat", "v(blb)", "v(xcell.qb)", "v(xcell.q)")
    assert level == pytest.approx(0.41, abs=0.001)


# inputs that must fail

def test_no_side_fails():
    with pytest.raises(DataError, match="no write side"):
        worst_side({})


def test_cell_that_never_flips_fails():
    bitline, falling, rising = falling_write(-1.0)
    with pytest.raises(DataError, match="never flipped"):
        flip_level(bitline, falling, rising, "test")


def test_rising_bitline_fails():
    bitline, falling, rising = falling_write(0.35)
    bitline = bitline.copy()
    bitline[700:720] += 0.2
    with pytest.raises(DataError, match="not falling"):
        flip_level(bitline, falling, rising, "test")


def test_short_sweep_fails():
    bitline, falling, rising = falling_write(0.35, points=10)
    with pytest.raises(DataError, match="at least 20"):
        flip_level(bitline, falling, rising, "test")


def test_garbled_file_fails(tmp_path):
    write_sweep(tmp_path, "bl", 0.41)
    path = tmp_path / "write_bl.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="line 31 is not numeric"):
        level_from_file(path, "v(bl)", "v(xcell.q)", "v(xcell.qb)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        level_from_file(tmp_path / "write_bl.dat", "v(bl)", "v(xcell.q)", "v(xcell.qb)")

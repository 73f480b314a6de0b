"""Write margin from a falling bitline."""

import numpy as np

from wimsa.data import DataError, read_columns

# A ramp may step back up by this share of its span before it is rejected.
RISE_TOLERANCE = 0.02

# Some scaled cells are still between their states when the ramp begins: one with a
# stress SNM just below zero drifting into its one state (tt, 1.4 V, scale 4), or a slow one
# settling after the set pulse (tt, 1.3 V, scale 8). The state that a cell takes before its
# bitline has fallen by this share is its state at the start of the ramp.
EARLY_FALL = 0.05


class WrittenBeforeRamp(DataError):
    """The cell takes the state that the write sets before its ramp has begun.

    Between the set pulse and the ramp both bitlines are at the supply with the word
    line high. A cell whose stress butterfly keeps one state only falls into it there, so
    the write towards that state needs no fall of the bitline at all.
    """


def flip_level(bitline, falling_node, rising_node, label):
    """Return the bitline level in volts at which the cell flips.

    The bitline falls while the cell holds falling_node high. The flip is the
    first crossing of the two storage nodes, interpolated between samples.
    """
    bitline = np.asarray(bitline, dtype=float)
    falling_node = np.asarray(falling_node, dtype=float)
    rising_node = np.asarray(rising_node, dtype=float)
    if not bitline.shape == falling_node.shape == rising_node.shape or bitline.ndim != 1:
        raise DataError(f"{label}: columns differ in shape")
    if bitline.size < 20:
        raise DataError(f"{label}: {bitline.size} points, at least 20 needed")

    span = bitline[0] - bitline.min()
    if span < 0.5 * bitline[0]:
        raise DataError(f"{label}: bitline falls only from {bitline[0]:.3f} V to {bitline.min():.3f} V")
    rise = np.max(bitline - np.minimum.accumulate(bitline))
    if rise > RISE_TOLERANCE * span:
        raise DataError(f"{label}: bitline is not falling, rises {1000 * rise:.1f} mV")

    # find the state that the cell settles in before the bitline has fallen
    difference = falling_node - rising_node
    settled = np.flatnonzero(np.abs(difference) >= 0.3 * bitline[0])
    if not settled.size or bitline[settled[0]] < (1 - EARLY_FALL) * bitline[0]:
        raise DataError(f"{label}: cell does not start in the state that the write flips")
    start = settled[0]
    if difference[start] < 0:
        raise WrittenBeforeRamp(f"{label}: cell takes the written state before its bitline falls")

    flipped = start + np.flatnonzero(difference[start:] < 0)
    if flipped.size == 0:
        raise DataError(f"{label}: cell never flipped down to a bitline of {1000 * bitline.min():.1f} mV")
    after = flipped[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))


def side_levels(sides):
    """Flip level of each write side, from {side: (bitline, falling_node, rising_node, label)}.

    A side whose cell already holds the written state when its ramp starts takes the
    bitline's first level, the supply: that write succeeds with no fall. That stands only
    when another side flipped under its ramp, which shows that the set pulse of the
    first side's ramp, a full-swing write in that direction, could write the cell.
    """
    levels, before = {}, {}
    for side, (bitline, falling_node, rising_node, label) in sides.items():
        try:
            levels[side] = flip_level(bitline, falling_node, rising_node, label)
        except WrittenBeforeRamp:
            before[side] = float(np.asarray(bitline, dtype=float)[0])
    if before and not levels:
        raise DataError(f"{', '.join(before)}: every side holds its written state before its ramp")
    return levels | before


def worst_side(levels):
    """Return the name and level of the side that is harder to write."""
    if not levels:
        raise DataError("no write side was measured")
    side = min(levels, key=levels.get)
    return side, levels[side]


def sweep_from_file(path, bitline, falling_node, rising_node):
    """The bitline and the two storage nodes of one write sweep file, and its label."""
    columns = read_columns(path, [bitline, falling_node, rising_node])
    return columns[bitline], columns[falling_node], columns[rising_node], str(path)


def level_from_file(path, bitline, falling_node, rising_node):
    """Return the flip level in volts of one write sweep file."""
    return flip_level(*sweep_from_file(path, bitline, falling_node, rising_node))

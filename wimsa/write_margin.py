"""Write margin from a falling bitline."""

import numpy as np

from wimsa.data import DataError, read_columns

# A ramp may step back up by this share of its span before it is rejected.
RISE_TOLERANCE = 0.02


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

    difference = falling_node - rising_node
    if difference[0] < 0.3 * bitline[0]:
        raise DataError(f"{label}: cell does not start in the state that the write flips")

    flipped = np.flatnonzero(difference < 0)
    if flipped.size == 0:
        raise DataError(f"{label}: cell never flipped down to a bitline of {1000 * bitline.min():.1f} mV")
    after = flipped[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))


def worst_side(levels):
    """Return the name and level of the side that is harder to write."""
    if not levels:
        raise DataError("no write side was measured")
    side = min(levels, key=levels.get)
    return side, levels[side]


def level_from_file(path, bitline, falling_node, rising_node):
    """Return the flip level in volts of one write sweep file."""
    columns = read_columns(path, [bitline, falling_node, rising_node])
    return flip_level(columns[bitline], columns[falling_node], columns[rising_node], str(path))

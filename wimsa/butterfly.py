"""Butterfly static noise margin."""

import numpy as np

from wimsa.data import DataError, read_columns

# A transfer curve may rise by this share of its sweep before it counts as two-valued.
# Smaller rises are solver noise on the flat shoulders and are clipped.
RISE_TOLERANCE = 0.02

# A two-valued stretch may span at most this share of the sweep in the forced node.
# In a read the forced half-cell is bistable over a few millivolts: the other read
# device feeds the forced node's current into the shared foot X, which weakens the
# pull-down that sets the response. The DC sweep then jumps between the two branches
# (15 mV wide at fs, 1.95 V, 0 C). A wider stretch is no such fold and is rejected.
FOLD_TOLERANCE = 0.02

# The bench sweeps the flat shoulder of each curve in coarse steps, up to where the
# response leaves this share of the supply, and the rest in fine steps.
SHOULDER = 0.999


def transfer_curve(forced, response, label):
    """Check one inverter transfer curve and return its lower and upper envelope.

    Both envelopes are non-increasing. They are the same curve unless the sweep
    jumps between the two branches of a narrow fold.
    """
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.shape != response.shape or forced.ndim != 1:
        raise DataError(f"{label}: forced and response columns differ in shape")
    if forced.size < 20:
        raise DataError(f"{label}: {forced.size} points, at least 20 needed")
    if np.any(np.diff(forced) <= 0):
        raise DataError(f"{label}: forced node is not strictly increasing")

    # check that the sweep covers the rails and the inverter switches
    span = forced[-1] - forced[0]
    if forced[0] > 0.05 * forced[-1]:
        raise DataError(f"{label}: sweep from {forced[0]:.3f} V to {forced[-1]:.3f} V does not start at ground")
    if np.ptp(response) < 0.5 * span:
        raise DataError(f"{label}: response swings {np.ptp(response):.3f} V over a {span:.3f} V sweep")

    # the lower envelope is the running minimum, the upper one the running maximum from the end
    lower = np.minimum.accumulate(response)
    upper = np.maximum.accumulate(response[::-1])[::-1]
    two_valued = forced[(upper - lower) > RISE_TOLERANCE * span]
    if two_valued.size and np.ptp(two_valued) > FOLD_TOLERANCE * span:
        rise = np.max(response - lower)
        raise DataError(f"{label}: not monotonic, rises {1000 * rise:.1f} mV after falling, "
                        f"two-valued over {1000 * np.ptp(two_valued):.1f} mV of the forced node")
    if not two_valued.size:
        upper = lower
    return lower, upper


def lobe_margins(q_forced, qb_response, qb_forced, q_response):
    """Return the largest square side of the Q-low and the Q-high lobe, in volts.

    The first curve is QB against a forced Q and the second is Q against a
    forced QB, both drawn in the (Q, QB) plane. The square's diagonal lies on
    a line QB = Q + c, and its side is the distance in Q between the two
    curves along that line. Where a curve is two-valued over a narrow fold,
    each lobe takes the smallest square over the envelopes of both curves.
    """
    low, high = lobe_squares(q_forced, qb_response, qb_forced, q_response)
    return low.side, high.side


class Square:
    """A lobe's largest square: its side and its lower-left corner in the (Q, QB) plane, in volts."""

    def __init__(self, side, q, qb):
        self.side, self.q, self.qb = float(side), float(q), float(qb)


def lobe_squares(q_forced, qb_response, qb_forced, q_response):
    """Return the largest Square of the Q-low and the Q-high lobe, as lobe_margins takes them."""
    x_first = np.asarray(q_forced, dtype=float)
    firsts = transfer_curve(q_forced, qb_response, "Q-forced curve")
    y_second = np.asarray(qb_forced, dtype=float)
    seconds = transfer_curve(qb_forced, q_response, "QB-forced curve")
    pairs = [single_squares(x_first, y_first, y_second, x_second) for y_first in firsts for x_second in seconds]
    return min((pair[0] for pair in pairs), key=lambda square: square.side), \
        min((pair[1] for pair in pairs), key=lambda square: square.side)


def single_squares(x_first, y_first, y_second, x_second):
    """Largest Square of each lobe of two non-increasing curves, Q-low lobe first."""
    # place every point on its diagonal
    c_first = y_first - x_first
    c_second = y_second - x_second
    low = max(c_first.min(), c_second.min())
    high = min(c_first.max(), c_second.max())
    if not low < high:
        raise DataError("the two curves share no diagonal, so they form no butterfly")
    grid = np.union1d(c_first, c_second)
    grid = grid[(grid >= low) & (grid <= high)]

    # interpolate both crossings, c falling along the first curve and rising along the second
    on_first = np.interp(grid, c_first[::-1], x_first[::-1])
    on_second = np.interp(grid, c_second, x_second)
    gap = on_first - on_second

    # Take the larger lobe at its peak, then look for the other one on its own
    # side only. The curves cross again beyond each stable point, and the
    # small tails there must not pass for the lobe of a cell that lost one.
    top, bottom = np.argmax(gap), np.argmin(gap)
    if gap[top] >= -gap[bottom]:
        q_low = top
        side = np.flatnonzero(grid <= grid[top])
        q_high = side[np.argmax(-gap[side])]
    else:
        q_high = bottom
        side = np.flatnonzero(grid >= grid[bottom])
        q_low = side[np.argmax(gap[side])]

    # the Q-low lobe's square runs from the second curve to the first, the Q-high one's back
    return (Square(gap[q_low], on_second[q_low], on_second[q_low] + grid[q_low]),
            Square(-gap[q_high], on_first[q_high], on_first[q_high] + grid[q_high]))


def worst_lobe(q_low, q_high):
    """Return the cell's margin, the smaller of its two lobes."""
    return min(q_low, q_high)


def joined_sweep(coarse, fine, forced, response):
    """Join a coarse sweep of the whole range to a fine sweep of its upper part.

    Both are column dicts from read_columns. The coarse points below the fine
    sweep's first forced value, less half a fine step, come first. Those points
    and the fine sweep's first one must lie on the response's shoulder.
    """
    forced_fine = fine[forced]
    if forced_fine.size < 2:
        raise DataError(f"fine sweep of {forced} holds {forced_fine.size} points")
    below = coarse[forced] < forced_fine[0] - 0.5 * (forced_fine[1] - forced_fine[0])

    # check that the coarse part holds no more than the flat shoulder
    shoulder = SHOULDER * forced_fine[-1]
    if np.any(below) and (fine[response][0] < shoulder or np.any(coarse[response][below] < shoulder)):
        raise DataError(f"fine sweep of {forced} starts at {forced_fine[0]:.3f} V, where {response} "
                        f"is {fine[response][0]:.4f} V, off the shoulder above {shoulder:.4f} V")
    return {name: np.concatenate([coarse[name][below], fine[name]]) for name in fine}


def read_sweep(coarse_file, fine_file, forced, response):
    """Return the joined columns of one butterfly half from its two files."""
    names = ["v(xcell.q)", "v(xcell.qb)"]
    return joined_sweep(read_columns(coarse_file, names), read_columns(fine_file, names), forced, response)


def snm_from_files(q_forced_files, qb_forced_files):
    """Return the cell's SNM in volts from the coarse and fine files of both halves."""
    sweep_q = read_sweep(*q_forced_files, "v(xcell.q)", "v(xcell.qb)")
    sweep_qb = read_sweep(*qb_forced_files, "v(xcell.qb)", "v(xcell.q)")
    margins = lobe_margins(sweep_q["v(xcell.q)"], sweep_q["v(xcell.qb)"],
                           sweep_qb["v(xcell.qb)"], sweep_qb["v(xcell.q)"])
    return worst_lobe(*margins)

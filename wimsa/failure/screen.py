"""Stress-mode screen and the column bench's lowest differential"""

import math

import numpy as np

from ..data import DataError
from .probability import BITS, MACRO_GRID
from .tails import gaussian_tail

# Column bench: samples, each reading two cells once at each stored value
COLUMN_SAMPLES = 20
COLUMN_READS = 4
COLUMN_TRIALS = 20000

# A weak bit reads below the specification's 120 mV of normal-mode SNM at the lowest
# operating supply, and a good macro may lose at most 1% to the screen
WEAK_SNM = 120.0
WEAK_SUPPLY = 1.4
SCREEN_REJECT = 0.01


def lowest_differential(draws):
    """Lowest differential of each trial, over its column samples and their reads (the last two axes)."""
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 3 or 0 in draws.shape:
        raise DataError(f"draws of shape {draws.shape}, trials by samples by reads expected")
    return draws.min(axis=(1, 2))


def column_prediction(mean, sigma, relative_sigma, grid=MACRO_GRID, samples=COLUMN_SAMPLES,
                      reads=COLUMN_READS, trials=COLUMN_TRIALS, seed=1):
    """Lowest differential of a column-bench run of samples, as its 10%, 50% and 90% points.

    mean and sigma are the bit draw's differential on the develop times of grid. Every
    sample draws its own replica path (the macro draw), and each of its reads draws a
    cell of its own, so a run holds samples times reads bit draws.
    """
    generator = np.random.default_rng(seed)
    spot = np.clip(generator.standard_normal((trials, samples, 1)), grid[0], grid[-1])
    centre = np.interp(spot * (relative_sigma > 0), grid, mean)
    width = np.interp(spot * (relative_sigma > 0), grid, sigma)
    draws = centre + width * generator.standard_normal((trials, samples, reads))
    return tuple(float(value) for value in np.percentile(lowest_differential(draws), [10, 50, 90]))


def conditional_pass(shift, slope, spread_y, start, stop):
    """Share of bits whose stress SNM stays above zero, over a standard normal u in [start, stop].

    The stress SNM of a bit at u is Gaussian with mean shift + slope * u and sigma spread_y.
    The weights are scaled by their largest value, so that a slice far in the tail keeps
    its precision, and the step follows the density's decay there.
    """
    step = min(0.01, 0.05 / max(abs(start), abs(stop), 1.0))
    u = np.linspace(start, stop, int(math.ceil((stop - start) / step)) + 1)
    logs = -u ** 2 / 2
    weights = np.exp(logs - logs.max())
    weights[0] /= 2
    weights[-1] /= 2
    upset = 0.5 * np.array([math.erfc((shift + slope * value) / (spread_y * math.sqrt(2))) for value in u])
    return float(np.dot(weights, 1 - upset) / weights.sum())


def stress_screen(normal, stress, correlation, threshold=WEAK_SNM, other=0.0, bits=BITS):
    """Fractions of good macros that a stress march rejects and of weak ones that it catches.

    normal is the (mean, sigma) of the normal-mode read SNM at the lowest operating supply,
    stress that of the stress SNM at the screen's supply, both in mV over the same cells,
    with correlation between them. A weak bit has a normal SNM below threshold, a weak
    macro at least one. The march rejects a bit whose stress SNM is below zero, or that
    fails in the stress march otherwise with probability other, taken as independent of
    the normal SNM. Returns the share of weak macros, of good macros rejected and of weak
    macros caught.
    """
    if not -1 <= correlation <= 1:
        raise DataError(f"correlation of {correlation:g}")
    if normal[1] <= 0 or stress[1] <= 0:
        raise DataError("stress screen: a sigma is not positive")
    edge = (threshold - normal[0]) / normal[1]
    weak_bit = gaussian_tail(-edge, 1.0)
    slope = correlation * stress[1]
    spread_y = max(stress[1] * math.sqrt(max(1 - correlation ** 2, 0.0)), 1e-9 * stress[1])

    # pass rates of a weak and of a good bit
    weak_pass = conditional_pass(stress[0], slope, spread_y, min(edge, 0.0) - 16.0, edge) * (1 - other)
    good_pass = conditional_pass(stress[0], slope, spread_y, edge, max(edge, 0.0) + 16.0) * (1 - other)

    weak_macro = -math.expm1(bits * math.log1p(-weak_bit)) if weak_bit < 1 else 1.0
    rejected = -math.expm1(bits * math.log(good_pass)) if good_pass > 0 else 1.0
    if weak_macro <= 0:
        return 0.0, rejected, None
    good_part = (1 - weak_bit) * good_pass
    both = good_part ** bits * math.expm1(bits * math.log1p(weak_bit * weak_pass / good_part)) if good_part > 0 else 0.0
    return weak_macro, rejected, 1 - both / weak_macro


def screen_supply(rejections, limit=SCREEN_REJECT):
    """Lowest supply at which every corner's share of good macros rejected stays at or below limit.

    rejections maps each supply to {corner: share}. A supply that some corner of the sweep did
    not reach is not judged, since the corners still working there would speak for all.
    Returns None if no supply does.
    """
    corners = {corner for shares in rejections.values() for corner in shares}
    meeting = [supply for supply, shares in rejections.items()
               if shares and set(shares) == corners and max(shares.values()) <= limit]
    return min(meeting) if meeting else None

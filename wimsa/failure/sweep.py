"""Failure probability of each corner and supply"""

import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from ..data import DataError
from . import probability, runs
from .probability import MACRO_GRID, VMIN_PROBABILITY

# Below the lowest supply the sweep goes on in 0.1 V steps while a mode still meets its
# probability there and every block works
SUPPLIES = (1.95, 1.8, 1.6, 1.5, 1.4, 1.3)
STEP = 0.1
FLOOR = 0.5


def interpolate(supply, known, key):
    """Linear interpolation in supply over the supplies that have a value, held flat outside."""
    points = sorted((level, values[key]) for level, values in known.items() if values is not None)
    if not points:
        raise DataError(f"no supply gives {key}")
    levels, values = zip(*points)
    return float(np.interp(supply, levels, values))


def corner_spreads(out, corner, supplies):
    """Develop time's relative sigma at the supplies where it was sampled, None where a run failed."""
    replica, notes = {}, []
    for supply in supplies:
        count = runs.replica_samples(corner, supply)
        if not count:
            continue
        try:
            replica[supply] = runs.relative_spread(f"{out / runs.name(corner, supply)}_replica", supply, count)
        except DataError as error:
            replica[supply] = None
            notes.append(f"replica path at {supply:.2f} V: {error}")
    return replica, notes


def mode_failure(block, near, supply, relative, offset, snm, write):
    """Probabilities of one mode at one condition, over the macro draw."""
    times = probability.develop_grid(block["develop"], relative)
    latch_by_time = {}
    bitline_one = []
    for scale, cells in block["cells"].items():
        rows = [probability.read_differentials(cell, near, block["isolation"], block["edge"], supply, times)
                for cell in cells]
        latch_by_time[scale] = 1e3 * np.array([row[1] for row in rows])
        if scale == 1:
            bitline_one = 1e3 * np.array([row[0] for row in rows])

    # sense failure at every point of the macro draw
    sense = []
    for index in range(times.size):
        found, _ = probability.sense_failure({scale: rows[:, index] for scale, rows in latch_by_time.items()},
                                             (offset["mean"], offset["sigma"]), offset["failed"] / offset["samples"])
        sense.append(found)
    sense = np.array(sense)
    weights = probability.macro_weights()
    middle = MACRO_GRID.size // 2
    per_bit = np.array([probability.union(tuple(row), snm, write) for row in sense])
    found = {"sense": tuple(float(np.dot(weights, sense[:, index])) for index in range(3)),
             "read": snm, "write": write}
    record = {"p": tuple(float(np.dot(weights, per_bit[:, index])) for index in range(3)),
              "macro": probability.macro_average(per_bit[:, 0], weights)[1],
              "macro_high": probability.macro_average(per_bit[:, 2], weights)[1],
              "worst": probability.worst(found), "mechanisms": found}

    # nominal read and the spread at the nominal develop time
    nominal_bitline, nominal_latch = probability.read_differentials(
        block["nominal"], near, block["isolation"], block["edge"], supply, [block["develop"]])
    finite = np.isfinite(bitline_one).all(axis=1)
    record.update({
        "diff": 1e3 * float(nominal_bitline[0]), "latch": 1e3 * float(nominal_latch[0]),
        "bit_sigma": float(np.std(bitline_one[finite, middle], ddof=1)),
        "latch_sigma": float(np.std(latch_by_time[1][finite, middle], ddof=1)),
        "grid": (bitline_one[finite].mean(axis=0), bitline_one[finite].std(axis=0, ddof=1)),
        "tau": block["isolation"].tau, "coupling": block["isolation"].coupling,
        "column_bitline": 1e3 * block["column_bitline"], "column_latch": 1e3 * block["column_latch"],
        "develop": block["develop"], "relative": relative})
    return record


def condition(out, corner, supply, replica, offset):
    """Failure probability of one corner and supply, or the block that failed."""
    record = {"corner": corner, "supply": supply, "failed": ""}
    try:
        blocks = runs.block_results(out, corner, supply)
        bitcell = runs.margins(out, corner, supply)
        relative = {mode: interpolate(supply, replica, mode) for mode in runs.MODES}
    except DataError as error:
        record["failed"] = f"blocks: {error}"
        return record

    for key, values in bitcell.items():
        record[key] = probability.gaussian_margin(values[1])
        record[f"{key}_samples"] = values[1]
        record[f"{key}_failure"], _ = probability.margin_failure(values)
    record["offset"] = offset
    for mode in runs.MODES:
        snm = record["read_snm_failure"] if mode == "normal" else record["stress_snm_failure"]
        found = mode_failure(blocks[mode], blocks["near"], supply, relative[mode], offset, snm,
                             record["write_margin_failure"])
        record.update({f"{key}_{mode}": value for key, value in found.items()})
    return record


def extend(out, config, corner, supplies, temp, workers, reuse, offset):
    """Go on down in 0.1 V steps while a mode still meets its probability at the lowest supply."""
    while True:
        lowest = min(supplies)
        replica, _ = corner_spreads(out, corner, supplies)
        record = condition(out, corner, lowest, replica, offset)
        below = round(lowest - STEP, 2)
        if record["failed"] or below < FLOOR or all(record[f"p_{mode}"][0] > VMIN_PROBABILITY for mode in runs.MODES):
            return supplies
        print(f"{corner}: a mode still meets {VMIN_PROBABILITY:g} at {lowest:.2f} V, adding {below:.2f} V",
              file=sys.stderr, flush=True)
        runs.run_jobs(runs.condition_jobs(config, out, corner, below, temp), workers, reuse)
        supplies = supplies + [below]


def estimate(task):
    out, corner, supply, replica, offset = task
    print(f"{corner}, {supply:.2f} V: estimating", file=sys.stderr, flush=True)
    return condition(out, corner, supply, replica, offset)


def collect(out, corners, workers=1):
    """Records of every corner and supply run, in that order, and notes on the runs left out.

    Each condition's estimate takes about a minute and depends on its own runs only, so
    workers estimate them side by side.
    """
    notes, tasks = [], []
    for corner in corners:
        supplies = runs.supplies_run(out, corner)
        if not supplies:
            raise DataError(f"{out}: no runs at {corner}")
        replica, found_notes = corner_spreads(out, corner, supplies)
        offset = runs.offsets(out, corner)
        for note in found_notes:
            print(f"{corner}: {note}", file=sys.stderr)
            notes.append(f"At {corner}, {note}.")
        tasks += [(out, corner, supply, replica, offset) for supply in supplies]
    if workers <= 1:
        return [estimate(task) for task in tasks], notes
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(estimate, tasks)), notes


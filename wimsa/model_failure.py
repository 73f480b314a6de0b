"""Bit failure probability against supply, and the Vmin of each mode."""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model
from .data import DataError
from .sweeps import figures, list_table, sample_figures, simulate

CONFIG = "signoff/wimsa.toml"
LIMITS = "signoff/wimsa.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = ("normal", "stress")
BITS = 256

# Supplies of every corner. Below the lowest the sweep goes on in 0.1 V steps while a mode
# still meets its probability there and every block works.
SUPPLIES = (1.95, 1.8, 1.6, 1.5, 1.4, 1.3)
STEP = 0.1
FLOOR = 0.5

# Mismatch samples of each draw
CELL_SAMPLES = 20
CURRENT_SAMPLES = 20
REPLICA_SAMPLES = {1.4: {"tt": 10, "ss": 20, "ff": 10, "sf": 10, "fs": 20},
                   1.6: {"tt": 5, "ss": 5, "ff": 5, "sf": 5, "fs": 5}}
OFFSET_SAMPLES = 2

# A replica-path or sense amplifier sample costs 10 s to 30 s of CPU against about 1.5 s for
# one cell, so those two are sampled at a few supplies and interpolated linearly in supply
# (held flat outside). The replica path gives the develop time's sigma relative to its mean.
OFFSET_SUPPLIES = (1.4,)

# model bench settings that run one of its decks alone
PARTS = {"cell": 1, "replica": 2, "cap": 3}

# Per-bit failure probability that sets Vmin: the one-sided tail at 6 sigma, as in the
# specification's sense margin
VMIN_PROBABILITY = 1e-9

# Macro draw, in sigma of the develop time, over which every probability is integrated
MACRO_GRID = np.linspace(-8.0, 8.0, 321)

# Integration steps of each cell-current sample; against the model bench's 4000 they move
# the differential by less than 0.01 mV
BIT_STEPS = 500

# Column bench: 20 samples, each reading two cells once at each stored value
COLUMN_SAMPLES = 20
COLUMN_READS = 4
COLUMN_TRIALS = 20000

# Stress-mode screen: a weak bit reads below the specification's 120 mV of normal-mode SNM
# at the lowest operating supply, and a good macro may lose at most 1% to the screen
WEAK_SNM = 120.0
WEAK_SUPPLY = 1.4
SCREEN_REJECT = 0.01


# Gaussian tails

def tail(margin, sigma):
    """Probability that a Gaussian of this mean and sigma lies below zero."""
    if sigma <= 0:
        raise DataError(f"sigma of {sigma:g}")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def spread(values, name):
    if len(values) < 2:
        raise DataError(f"{name}: {len(values)} samples")
    return statistics.fmean(values), statistics.stdev(values)


def sense_failure(difference, difference_sigma, offset):
    """Probability that the offset opposes a bit's differential and exceeds it.

    difference and difference_sigma are the bit draw's differential at SAE, offset the
    sense amplifier's (mean, sigma), all in mV. Both draws belong to the bit's own column,
    so their sigmas add in quadrature, and the offset can oppose either stored value.
    """
    sigma = math.hypot(difference_sigma, offset[1])
    return tail(difference - offset[0], sigma) + tail(difference + offset[0], sigma)


def bit_failure(read_snm, write_margin, offset, difference, difference_sigma=0.0):
    """Union bound of read upset, write failure and a sense amplifier that reads wrong, at one macro draw.

    read_snm, write_margin and offset are (mean, sigma) in mV, difference and
    difference_sigma the bit draw's differential at SAE in mV.
    """
    mechanisms = {
        "read": tail(read_snm[0], read_snm[1]),
        "write": tail(write_margin[0], write_margin[1]),
        "sense": sense_failure(difference, difference_sigma, offset),
    }
    return min(1.0, sum(mechanisms.values())), mechanisms


def worst(mechanisms):
    """Mechanism of the highest probability."""
    if not mechanisms:
        raise DataError("no failure mechanism")
    return max(mechanisms, key=mechanisms.get)


def macro_weights(grid=MACRO_GRID):
    weights = np.exp(-np.asarray(grid) ** 2 / 2)
    return weights / weights.sum()


def macro_average(probabilities, weights, bits=BITS):
    """Per-bit probability averaged over the macro draw, and the probability that a macro of bits fails.

    probabilities holds the per-bit probability at each point of the macro draw, weights
    that point's share of the draw.
    """
    probabilities = np.clip(np.asarray(probabilities, dtype=float), 0.0, 1.0)
    weights = np.asarray(weights, dtype=float)
    if probabilities.shape != weights.shape or not weights.sum() > 0:
        raise DataError("macro draw: probabilities and weights do not match")
    with np.errstate(divide="ignore"):
        macro = -np.expm1(bits * np.log1p(-probabilities))
    return float(np.dot(weights, probabilities) / weights.sum()), float(np.dot(weights, macro) / weights.sum())


# Differential at SAE from the block runs

def bit_differentials(currents, capacitance, edge, supply, times, steps=BIT_STEPS):
    """Differential at each develop time for each cell-current sample, in V, rows by sample."""
    near, far = capacitance
    top = float(np.max(times))
    rows = []
    for current in currents:
        path_times, volts = model.discharge_path(current, near, supply, top, edge, steps=steps, far=far)
        rows.append(supply - np.interp(times, path_times, volts))
    return np.array(rows)


def develop_grid(nominal, relative_sigma, grid=MACRO_GRID):
    """Develop times of the macro draw, from the word line's 10% crossing to SAE, in s."""
    if not nominal > 0 or relative_sigma < 0:
        raise DataError(f"develop time of {nominal:g} s with a relative sigma of {relative_sigma:g}")
    times = nominal * (1 + relative_sigma * np.asarray(grid))
    if np.any(times <= 0):
        raise DataError(f"the macro draw reaches a develop time of zero (relative sigma {relative_sigma:g})")
    return times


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


# Stress-mode screen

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
    weak_bit = tail(-edge, 1.0)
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

    rejections maps each supply to the shares of its corners. Returns None if no supply does.
    """
    meeting = [supply for supply, shares in rejections.items() if shares and max(shares) <= limit]
    return min(meeting) if meeting else None


# Vmin

def vmin(supplies, probabilities, limit=VMIN_PROBABILITY):
    """Lowest supply from which every higher one meets limit, in log-linear steps between points.

    probabilities holds None where a block failed. Returns (volts, how) where how is
    'interpolated', 'at grid', 'below range' or 'above range' (volts None).
    """
    pairs = sorted(zip(supplies, probabilities))
    passing = [probability is not None and probability <= limit for _, probability in pairs]
    if not passing[-1]:
        return None, "above range"
    first = len(pairs) - 1
    while first > 0 and passing[first - 1]:
        first -= 1
    if first == 0:
        return pairs[0][0], "below range"
    (low, failing), (high, meeting) = pairs[first - 1], pairs[first]
    if failing is None or failing >= 1.0 or meeting <= 0:
        return high, "at grid"
    share = (math.log10(failing) - math.log10(limit)) / (math.log10(failing) - math.log10(meeting))
    return low + share * (high - low), "interpolated"


# Runs

def corner_temperatures(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner["temp"] for corner in corners}


def name(corner, supply):
    return f"{corner}_{supply:.2f}V"


def replica_samples(corner, supply):
    return next((counts[corner] for level, counts in REPLICA_SAMPLES.items() if abs(supply - level) < 1e-6), 0)


def condition_jobs(config, out, corner, supply, temp):
    """The runs of one corner and supply, cheapest first: (config, bench, folder, corner, samples, settings)."""
    at = (f"temp={temp}", f"vdd={supply}")
    base = out / name(corner, supply)
    jobs = [(config, "model", Path(f"{base}_cap"), corner, 0, at + (f"part={PARTS['cap']}",)),
            (config, "model", Path(f"{base}_cell"), corner, CURRENT_SAMPLES, at + (f"part={PARTS['cell']}",)),
            (config, "model", Path(f"{base}_replica"), corner, replica_samples(corner, supply),
             at + (f"part={PARTS['replica']}",)),
            (config, "bitcell", Path(f"{base}_bitcell"), corner, CELL_SAMPLES, at)]
    if any(abs(supply - level) < 1e-6 for level in OFFSET_SUPPLIES):
        jobs.append((config, "sense_read", Path(f"{base}_sense_amp"), corner, OFFSET_SAMPLES, at))
    return jobs


def finished(folder):
    """A run is reused when its log ends with signoff's summary and no traceback."""
    log = Path(f"{folder}.log")
    if not log.is_file() or not (folder / "spec").is_dir():
        return False
    text = log.read_text()
    return "Traceback" not in text and "Not a sign-off" in text


def run_jobs(jobs, workers, reuse):
    pending = [job for job in jobs if not (reuse and finished(job[2]))]
    print(f"running {len(pending)} of {len(jobs)} runs, {workers} at once", file=sys.stderr, flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: simulate(*job), pending))


# Block results of one condition

def nominal_folder(folder, bench="model"):
    runs = [run for run in (Path(folder) / "spec" / bench).glob("*") if run.is_dir() and "_sample_" not in run.name]
    if len(runs) != 1:
        raise DataError(f"{folder}: {len(runs)} nominal runs of {bench}, one expected")
    return runs[0]


def sample_folders(folder, bench="model"):
    runs = sorted((Path(folder) / "spec" / bench).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"{folder}: no sample runs of {bench}")
    return runs


def develop_time(path, supply, mode):
    """Word line's 10% crossing to SAE in one run of the short replica-path deck, in s."""
    delay = model.replica_delays(path, supply, model.SPREAD_READS)[mode]
    _, lead = model.word_line_edge(path, supply, mode, reads=model.SPREAD_READS)
    return lead + delay


def relative_spread(folder, supply, count):
    """Develop time's sigma over its nominal value in each mode, from the replica-path samples."""
    nominal = nominal_folder(folder) / "replica_spread.dat"
    runs = sample_folders(folder)
    if len(runs) != count:
        raise DataError(f"{folder}: {len(runs)} replica-path samples of {count}")
    found = {}
    for mode in MODES:
        times = [develop_time(run / "replica_spread.dat", supply, mode) for run in runs]
        found[mode] = statistics.stdev(times) / develop_time(nominal, supply, mode)
    return found


def interpolate(supply, known, key):
    """Linear interpolation in supply over the supplies that have a value, held flat outside."""
    points = sorted((level, values[key]) for level, values in known.items() if values is not None)
    if not points:
        raise DataError(f"no supply gives {key}")
    levels, values = zip(*points)
    return float(np.interp(supply, levels, values))


def block_results(out, corner, supply):
    """Nominal blocks and the cell-current samples of one condition."""
    base = out / name(corner, supply)
    capacitance = model.capacitance_file(nominal_folder(f"{base}_cap") / "bitline_cap.log")
    replica = nominal_folder(f"{base}_replica") / "replica_spread.dat"
    cell = Path(f"{base}_cell")
    runs = sample_folders(cell)
    if len(runs) != CURRENT_SAMPLES:
        raise DataError(f"{cell}: {len(runs)} cell-current samples of {CURRENT_SAMPLES}")
    blocks = {}
    for mode in MODES:
        edge, lead = model.word_line_edge(replica, supply, mode, reads=model.SPREAD_READS)
        delay = model.replica_delays(replica, supply, model.SPREAD_READS)[mode]
        blocks[mode] = {
            "nominal": model.read_current_file(nominal_folder(cell) / f"current_{mode}.dat", supply),
            "samples": [model.read_current_file(run / f"current_{mode}.dat", supply) for run in runs],
            "edge": edge, "develop": lead + delay,
        }
    return capacitance, blocks


def offsets_found(folder):
    """Offsets of the sense amplifier samples that gave one, and the names of those that did not.

    A sample whose search the bench's own post script rejects is left out, and at least one
    must remain.
    """
    values, failed = [], []
    for run in sample_folders(folder, "sense_read"):
        found = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                found |= figures(run / log)
        if len(found.get("offset", [])) == 1:
            values.append(found["offset"][0])
        elif not found.get("offset"):
            failed.append(run.name)
        else:
            raise DataError(f"{run}: {len(found['offset'])} values of offset, one expected")
    if not values:
        raise DataError(f"{folder}: no sample gave an offset")
    return values, failed


def corner_spreads(out, corner, supplies):
    """Develop time's relative sigma and the offset at the supplies where they were sampled, None where a run failed."""
    replica, offset, notes = {}, {}, []
    for supply in supplies:
        base = out / name(corner, supply)
        if replica_samples(corner, supply):
            try:
                replica[supply] = relative_spread(f"{base}_replica", supply, replica_samples(corner, supply))
            except DataError as error:
                replica[supply] = None
                notes.append(f"replica path at {supply:.2f} V: {error}")
        if any(abs(supply - level) < 1e-6 for level in OFFSET_SUPPLIES):
            try:
                values, failed = offsets_found(Path(f"{base}_sense_amp"))
                if len(values) + len(failed) != OFFSET_SAMPLES:
                    raise DataError(f"{len(values) + len(failed)} samples of {OFFSET_SAMPLES}")
                for run in failed:
                    notes.append(f"{supply:.2f} V, the sense amplifier sample {run} gave no offset, because the "
                                 f"bench's own post script rejected its search, and is left out")
                offset[supply] = {"mean": statistics.fmean(values), "sigma": None, "values": values}
            except DataError as error:
                offset[supply] = None
                notes.append(f"sense amplifier at {supply:.2f} V: {error}")
    return replica, offset, notes


def pooled_offsets(offsets):
    """Each corner's offset mean with the sigma pooled over the corners, supply by supply.

    offsets maps each corner to its {supply: {"mean", "sigma", "values"} or None}. The
    sense amplifier bench gets few samples a corner, so the deviations from every corner's
    own mean are pooled into one sigma.
    """
    pooled = {}
    for supply in {supply for found in offsets.values() for supply in found}:
        groups = [found[supply]["values"] for found in offsets.values() if found.get(supply)]
        if not groups:
            continue
        freedom = sum(len(values) - 1 for values in groups)
        if freedom < 1:
            raise DataError(f"offset at {supply:.2f} V: no sample beyond each corner's mean")
        squares = sum(sum((value - statistics.fmean(values)) ** 2 for value in values) for values in groups)
        pooled[supply] = math.sqrt(squares / freedom)
    return {corner: {supply: None if value is None else {"mean": value["mean"], "sigma": pooled[supply]}
                     for supply, value in found.items()} for corner, found in offsets.items()}


def condition(out, corner, supply, replica, offset):
    """Spreads, differentials and failure probability of one corner and supply, or the block that failed."""
    record = {"corner": corner, "supply": supply, "failed": ""}
    base = out / name(corner, supply)
    try:
        capacitance, blocks = block_results(out, corner, supply)
    except DataError as error:
        record["failed"] = f"model blocks: {error}"
        return record
    for key in ("read_snm", "stress_snm", "write_margin"):
        try:
            values = sample_figures(Path(f"{base}_bitcell"), "bitcell", key)
            if len(values) != CELL_SAMPLES:
                raise DataError(f"{len(values)} samples of {CELL_SAMPLES}")
            record[key] = spread(values, key)
            record[f"{key}_samples"] = values
        except DataError as error:
            record["failed"] = f"bitcell {key}: {error}"
            return record
    try:
        record["offset"] = (interpolate(supply, offset, "mean"), interpolate(supply, offset, "sigma"))
        relative = {mode: interpolate(supply, replica, mode) for mode in MODES}
    except DataError as error:
        record["failed"] = f"spread: {error}"
        return record

    near, far = capacitance
    weights = macro_weights()
    for mode in MODES:
        block = blocks[mode]
        nominal = model.differential(block["nominal"], near, supply, block["develop"], block["edge"], far=far)
        times = develop_grid(block["develop"], relative[mode])
        rows = 1e3 * bit_differentials(block["samples"], capacitance, block["edge"], supply, times)
        mean, sigma = rows.mean(axis=0), rows.std(axis=0, ddof=1)
        snm = record["read_snm"] if mode == "normal" else record["stress_snm"]
        per_draw = [bit_failure(snm, record["write_margin"], record["offset"], centre, width)[0]
                    for centre, width in zip(mean, sigma)]
        middle = MACRO_GRID.size // 2
        _, mechanisms = bit_failure(snm, record["write_margin"], record["offset"], mean[middle], sigma[middle])
        record[f"p_{mode}"], record[f"macro_{mode}"] = macro_average(per_draw, weights)
        record[f"worst_{mode}"] = worst(mechanisms)
        record[f"diff_{mode}"] = 1e3 * nominal
        record[f"bit_mean_{mode}"], record[f"bit_sigma_{mode}"] = float(mean[middle]), float(sigma[middle])
        record[f"develop_{mode}"], record[f"relative_{mode}"] = block["develop"], relative[mode]
        record[f"grid_{mode}"] = (mean, sigma)
    return record


def extend(out, config, corner, supplies, temp, workers, reuse, offset):
    """Go on down in 0.1 V steps while a mode still meets its probability at the lowest supply."""
    while True:
        lowest = min(supplies)
        replica, _, _ = corner_spreads(out, corner, supplies)
        record = condition(out, corner, lowest, replica, offset)
        below = round(lowest - STEP, 2)
        if record["failed"] or below < FLOOR or all(record[f"p_{mode}"] > VMIN_PROBABILITY for mode in MODES):
            return supplies
        print(f"{corner}: a mode still meets {VMIN_PROBABILITY:g} at {lowest:.2f} V, adding {below:.2f} V",
              file=sys.stderr, flush=True)
        run_jobs(condition_jobs(config, out, corner, below, temp), workers, reuse)
        supplies = supplies + [below]


def supplies_run(out, corner):
    """Supplies of a corner that have runs in out, highest first."""
    found = {float(path.name.split("_")[1].removesuffix("V")) for path in out.glob(f"{corner}_*V_cell") if path.is_dir()}
    return sorted(found, reverse=True)


# Tables

def probability_text(value, worst=None):
    text = f"{value:.1e}" if value >= 1e-30 else "below 1e-30"
    return f"{text} ({worst})" if worst else text


def vmin_text(records, mode):
    supplies = [record["supply"] for record in records]
    values = [None if record["failed"] else record[f"p_{mode}"] for record in records]
    volts, how = vmin(supplies, values)
    pairs = sorted(zip(supplies, values))
    if volts is None:
        top, value = pairs[-1]
        return f"above {top:.2f} ({'block fails' if value is None else probability_text(value)} at {top:.2f} V)"
    shown = [pair for pair in pairs if abs(pair[0] - volts) < STEP + 1e-6 or pair[0] == pairs[0][0]][:2]
    if how == "interpolated":
        below = max(pair for pair in pairs if pair[0] < volts)
        above = min(pair for pair in pairs if pair[0] > volts)
        shown = [below, above]
    described = ", ".join(f"{'block fails' if value is None else probability_text(value)} at {supply:.2f} V"
                          for supply, value in shown)
    if how == "below range":
        return f"{volts:.2f} or below ({described})"
    return f"{volts:.2f} ({described})"


def spread_text(record, key):
    return "-" if key not in record else f"{record[key][0]:.1f} / {record[key][1]:.2f}"


def detail_table(records):
    rows = []
    for record in records:
        if record["failed"]:
            rows.append([record["corner"], f"{record['supply']:.2f}"] + ["-"] * 11 + [record["failed"]])
            continue
        row = [record["corner"], f"{record['supply']:.2f}"]
        row += [f"{record[f'diff_{mode}']:.0f} / {record[f'bit_sigma_{mode}']:.1f}" for mode in MODES]
        row += [f"{100 * record[f'relative_{mode}']:.1f}" for mode in MODES]
        row += [spread_text(record, key) for key in ("read_snm", "stress_snm", "write_margin", "offset")]
        row += [probability_text(record[f"p_{mode}"], record[f"worst_{mode}"]) for mode in MODES]
        row += [probability_text(record[f"macro_{mode}"]) for mode in MODES]
        row.append("none")
        rows.append(row)
    return list_table(["Corner", "VDD (V)", "Normal differential / bit sigma (mV)",
                       "Stress differential / bit sigma (mV)", "Develop time sigma, normal (%)",
                       "Develop time sigma, stress (%)", "Read SNM mean / sigma (mV)",
                       "Stress SNM mean / sigma (mV)", "Write margin mean / sigma (mV)",
                       "Offset mean / sigma (mV)", "Bit failure, normal", "Bit failure, stress",
                       "Macro failure, normal", "Macro failure, stress", "Block failure"], rows)


def vmin_table(records):
    rows = []
    for corner in dict.fromkeys(record["corner"] for record in records):
        mine = [record for record in records if record["corner"] == corner]
        rows.append([corner] + [vmin_text(mine, mode) for mode in MODES])
    return list_table(["Corner", "Vmin, normal read (V)", "Vmin, stress read (V)"], rows)


# Lowest differential of the column bench's 20 mismatch samples on the extracted column, in mV,
# from the mismatch table (make mismatch, runs of commit 19b6aac)
COLUMN_LOWEST = {("ss", "normal"): 156, ("ss", "stress"): 113, ("fs", "normal"): 121, ("fs", "stress"): 101}
COLUMN_SUPPLY = 1.4


def mismatch_table(records):
    rows, outside = [], []
    for (corner, mode), measured in COLUMN_LOWEST.items():
        found = [record for record in records if record["corner"] == corner
                 and abs(record["supply"] - COLUMN_SUPPLY) < 1e-6 and not record["failed"]]
        if not found:
            rows.append([corner, mode, "-", "-", "-", f"{measured}", "no model run"])
            continue
        record = found[0]
        mean, sigma = record[f"grid_{mode}"]
        low, middle, high = column_prediction(mean, sigma, record[f"relative_{mode}"])
        if not low <= measured <= high:
            outside.append(f"{corner} in {mode} reads ({100 * (middle - measured) / measured:+.0f}%)")
        rows.append([corner, mode, f"{record[f'diff_{mode}']:.0f}", f"{record[f'bit_sigma_{mode}']:.1f}",
                     f"{middle:.0f} ({low:.0f} to {high:.0f})", f"{measured}",
                     f"{100 * (middle - measured) / measured:+.0f}%"])
    verdict = ("The column's lowest lies within the model's 10% to 90% points in every case.\n\n" if not outside else
               f"The model and the column disagree at {' and '.join(outside)}, where the column's lowest lies "
               f"outside the model's 10% to 90% points.\n\n")
    return verdict + list_table(["Corner", "Mode", "Model differential, no mismatch (mV)", "Bit sigma (mV)",
                       "Model, lowest of 20 samples: median (10% to 90%) (mV)",
                       "Column bench, lowest of 20 samples (mV)", "Model against column"], rows)


def mismatch_header(label):
    return (
        f".. Generated by python3 -m wimsa.model_failure from the runs of commit {label}.\n\n"
        f"The model's spread of the differential at SAE is checked here against the column bench on the "
        f"extracted column, run with {COLUMN_SAMPLES} mismatch samples at ss and fs, 1.4 V, in both modes "
        f"(mismatch table, make mismatch, runs of commit 19b6aac). The model's figures come from the "
        f"failure-probability runs at the same corner and supply, with the extracted column's capacitance and "
        f"the schematic cell and replica path. Each column-bench sample draws its own replica path, SAE "
        f"driver and row driver as well as its cells, and reads two cells at both stored values. The "
        f"prediction therefore draws one develop time for each of {COLUMN_SAMPLES} samples and four bit "
        f"differentials within it, and takes the lowest of the {COLUMN_SAMPLES * COLUMN_READS}. That is "
        f"repeated {COLUMN_TRIALS} times with a fixed seed, which gives the median and the 10% and 90% "
        f"points. The differential without mismatch is the model's own, from the nominal runs.\n\n")


def screen_rows(records):
    """Share of weak macros, good macros rejected and weak macros caught at each supply and corner."""
    table = {}
    for corner in dict.fromkeys(record["corner"] for record in records):
        mine = {round(record["supply"], 2): record for record in records if record["corner"] == corner and not record["failed"]}
        if WEAK_SUPPLY not in mine:
            continue
        reference = mine[WEAK_SUPPLY]
        for supply, record in mine.items():
            pairs = list(zip(reference["read_snm_samples"], record["stress_snm_samples"]))
            correlation = float(np.corrcoef(*zip(*pairs))[0, 1])
            other = max(record["p_stress"] - tail(record["stress_snm"][0], record["stress_snm"][1]), 0.0)
            weak, rejected, caught = stress_screen(reference["read_snm"], record["stress_snm"], correlation, other=other)
            table.setdefault(supply, {})[corner] = (weak, rejected, caught, correlation)
    return table


def screen_text(records, label):
    table = screen_rows(records)
    chosen = screen_supply({supply: [entry[1] for entry in corners.values()] for supply, corners in table.items()})
    if chosen is None:
        return "No supply of the sweep keeps the share of good macros that the screen rejects at or below 1%.\n"
    rows = []
    for corner, (weak, rejected, caught, correlation) in table[chosen].items():
        rows.append([corner, f"{correlation:.2f}", probability_text(weak), probability_text(rejected),
                     "-" if caught is None else f"{caught:.3g}"])
    text = (f"A production tester screens weak cells with the March C- self-test in stress mode (TM_STRESS high, "
            f"so every cell reads at its 6T ratio) at {chosen:.2f} V. This is the lowest supply of the model's "
            f"sweep at which the screen rejects at most {100 * SCREEN_REJECT:g}% of good macros at every corner. "
            f"A bit is weak when its normal-mode read SNM at {WEAK_SUPPLY:.1f} V is below {WEAK_SNM:g} mV, the "
            f"specification's floor for the mean minus 3 sigma, and a weak macro holds at least one weak bit. The "
            f"march rejects a bit whose stress-mode SNM is below zero, or that fails a stress read otherwise. The "
            f"fractions come from the model of commit {label} (python3 -m wimsa.model_failure), with the "
            f"normal and stress SNM of each bitcell sample taken as a correlated Gaussian pair over "
            f"{CELL_SAMPLES} samples. A weak bit lies far in the tail of that fit, so the fraction caught is an "
            f"extrapolation.\n\n")
    return text + list_table(["Corner", "Correlation of the two SNMs", "Weak macros",
                              f"Good macros rejected at {chosen:.2f} V", f"Weak macros caught at {chosen:.2f} V"], rows)


def write_csv(records, path):
    keys = ["corner", "supply", "diff_normal", "diff_stress", "p_normal", "p_stress", "macro_normal",
            "macro_stress", "failed"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(keys)
        for record in records:
            writer.writerow([record.get(key, "") for key in keys])


def collect(out, corners):
    """Records of every corner and supply run, and notes on the runs left out."""
    found, notes = {}, []
    for corner in corners:
        supplies = supplies_run(out, corner)
        if not supplies:
            raise DataError(f"{out}: no runs at {corner}")
        replica, offset, found_notes = corner_spreads(out, corner, supplies)
        for note in found_notes:
            print(f"{corner}: {note}", file=sys.stderr)
            notes.append(f"At {corner}, {note}.")
        found[corner] = (supplies, replica, offset)
    offsets = pooled_offsets({corner: offset for corner, (_, _, offset) in found.items()})
    records = [condition(out, corner, supply, replica, offsets[corner])
               for corner, (supplies, replica, _) in found.items() for supply in supplies]
    return records, notes


def replica_counts():
    parts = []
    for level, counts in REPLICA_SAMPLES.items():
        by_count = {}
        for corner, count in counts.items():
            by_count.setdefault(count, []).append(corner)
        parts.append(f"at {level:.1f} V " + " and ".join(f"{count} at {', '.join(corners)}" for count, corners in by_count.items()))
    return ", ".join(parts)


def header(label):
    return (
        f".. Generated by python3 -m wimsa.model_failure from the runs of commit {label}.\n\n"
        f"The model takes the differential at SAE through its own integration of the bitline, with the bitline "
        f"and sense amplifier capacitance of the extracted column and the word-line edge and WL-to-SAE delay of "
        f"the replica path at that corner and supply. Two mismatch draws spread it. The bit draw is the read "
        f"current of one cell ({CURRENT_SAMPLES} samples of the one-cell deck), each sample integrated to a "
        f"differential of its own. The macro draw is the develop time from the word line's 10% crossing to SAE, "
        f"with the replica cells, the SAE driver, the row decoder and the control block varied (samples of a "
        f"short replica-path deck: {replica_counts()}). Its sigma "
        f"relative to the nominal develop time is interpolated linearly in supply and held flat outside.\n\n"
        f"For a given macro draw, a bit fails by a read upset (read or stress SNM below zero), a failed write "
        f"(write margin below zero) or a sense amplifier whose offset opposes and exceeds the bit's "
        f"differential. The SNM and write margin are Gaussian fits to {CELL_SAMPLES} bitcell samples, and the "
        f"differential and offset are Gaussian fits over the bit draw, whose sigmas add in quadrature. The three "
        f"mechanisms are summed as a union bound. The per-bit probability is that sum averaged over a Gaussian "
        f"macro draw, and a macro fails when any of its {BITS} bits fails, which is also averaged over the macro "
        f"draw, treating the bits as independent. That overstates it a little, because the 16 bits of a column "
        f"share one sense amplifier.\n\n"
        f"The offset is the differential at SAE at which the sense amplifier's decision flips, from its own "
        f"bench, whose SAE and ISO come from the replica and control blocks and whose BL is discharged "
        f"through the extracted column's row 0. A sample of that bench costs about 3 minutes of CPU, so it "
        f"was run with {OFFSET_SAMPLES} samples at each corner at "
        f"{', '.join(f'{level:.1f} V' for level in OFFSET_SUPPLIES)} only. Each corner keeps its own mean, the "
        f"sigma is pooled over the five corners, and both are held at every supply. The cell, replica-path "
        f"and bitcell runs are of the schematic blocks, and the bitline capacitance is the extracted "
        f"column's.\n\n"
        f"Every run is a signoff sim of the project's benches at the corner's own temperature, and sample n "
        f"of every bench uses the fixed seed n. With so few samples a draw, the tails far past 3 sigma rest "
        f"on the Gaussian fits alone, so read them as margins, not as measured rates.\n\n"
        f"Vmin is the lowest supply from which the per-bit failure probability stays at or below "
        f"{VMIN_PROBABILITY:g}, the one-sided tail at 6 sigma, interpolated in log probability between "
        f"supplies. The probabilities beside it are those of the two supplies around it. The sweep steps down "
        f"by {STEP:.1f} V below {min(SUPPLIES):.1f} V until both modes exceed {VMIN_PROBABILITY:g} or a block "
        f"fails.\n\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("table", type=Path)
    parser.add_argument("--mismatch-table", type=Path, default=Path("doc/tables/model_mismatch.rst"))
    parser.add_argument("--label", required=True, help="the commit that the runs simulate")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="remake the tables from earlier runs")
    parser.add_argument("--reuse", action="store_true", help="keep the runs that finished before")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--supplies", nargs="+", type=float, default=SUPPLIES)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    temperatures = corner_temperatures()
    if not arguments.table_only:
        jobs = [job for corner in arguments.corners for supply in arguments.supplies
                for job in condition_jobs(arguments.config, arguments.out, corner, supply, temperatures[corner])]
        run_jobs(jobs, arguments.j, arguments.reuse)
        offsets = pooled_offsets({corner: corner_spreads(arguments.out, corner, list(arguments.supplies))[1]
                                  for corner in arguments.corners})
        for corner in arguments.corners:
            extend(arguments.out, arguments.config, corner, list(arguments.supplies), temperatures[corner],
                   arguments.j, True, offsets[corner])

    print("collecting the spreads and differentials", file=sys.stderr)
    try:
        records, notes = collect(arguments.out, arguments.corners)
    except DataError as error:
        raise SystemExit(f"failure probability: {error}")
    write_csv(records, arguments.out / "probability.csv")
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    left_out = "".join(f"{note}\n\n" for note in notes)
    arguments.table.write_text(header(arguments.label) + left_out + vmin_table(records) + "\n" + detail_table(records))
    arguments.mismatch_table.write_text(mismatch_header(arguments.label) + mismatch_table(records))
    (arguments.out / "screen.rst").write_text(screen_text(records, arguments.label))
    print(f"wrote {arguments.table}, {arguments.mismatch_table}, {arguments.out / 'screen.rst'} and "
          f"{arguments.out / 'probability.csv'}", file=sys.stderr)


if __name__ == "__main__":
    main()

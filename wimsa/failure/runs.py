"""Runs of the failure model and their results"""

import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import bitcell, model
from ..data import DataError
from ..sweeps import figures, simulate
from . import lag

CONFIG = "signoff/wimsa.toml"
LIMITS = "signoff/wimsa.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = ("normal", "stress")

# Mismatch samples at each scale factor of the kit's mismatch_factor. Sample n has seed n at
# every scale. The scales above 1 hold the same seeds, so that a seed that fails at one scale
# also fails at every higher one wherever the passing region is star-shaped about the nominal
# point. With 80 cells at 6 and 40 at 8, the counts at ss, 1.4 V fell from 6 to 1 and the fit
# ran to 1e-48. Where too few fail for a fit, the scales without failures bound the term: 60
# cells at 4 without a failure bound it at 2e-11, where 40 would leave 2.6e-9, above the 1e-9
# that sets Vmin. With 20 bitcells at 4, the write term at sf, 1.4 V was left at a bound of
# 7e-6. At 12, two of three bitcell samples at ss, 1.4 V gave no butterfly.
CELL_SCALES = {1: 20, 2: 60, 4: 60, 6: 60, 8: 60}
BITCELL_SCALES = {1: 20, 4: 60, 6: 60, 8: 60}
REPLICA_SAMPLES = {1.4: {"tt": 10, "ss": 20, "ff": 10, "sf": 10, "fs": 20},
                   1.6: {"tt": 5, "ss": 5, "ff": 5, "sf": 5, "fs": 5}}

# The offset of the latch itself, from the sense amplifier bench at one supply. Its sigma
# sets the sense term's tail: with 10 samples at sf, 1.4 V (25.9 mV), the ends of the sigma's
# 90% interval (18.9 mV and 42.6 mV) gave 1.5e-10 and 7.6e-4 a bit, so the sweep takes 40,
# which narrows that interval to 0.83 and 1.25 times the estimate.
OFFSET_BENCH = "sense_amp"
OFFSET_SAMPLES = 40
OFFSET_SUPPLY = 1.4

# model bench settings that run one of its decks alone
PARTS = {"cell": 1, "replica": 2, "cap": 3, "latch": 4, "bitcell": 5}


def corner_temperatures(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner["temp"] for corner in corners}


def name(corner, supply):
    return f"{corner}_{supply:.2f}V"


def scale_name(scale):
    return f"s{scale:g}"


def replica_samples(corner, supply):
    return next((counts[corner] for level, counts in REPLICA_SAMPLES.items() if abs(supply - level) < 1e-6), 0)


def condition_jobs(config, out, corner, supply, temp):
    """The runs of one corner and supply: (config, bench, folder, corner, samples, settings)."""
    at = (f"temp={temp}", f"vdd={supply}")
    base = out / name(corner, supply)
    jobs = [(config, "model", Path(f"{base}_cap"), corner, 0, at + (f"part={PARTS['cap']}",)),
            (config, "model", Path(f"{base}_latch"), corner, 0, at + (f"part={PARTS['latch']}",))]
    for scale, count in CELL_SCALES.items():
        jobs.append((config, "model", Path(f"{base}_cell_{scale_name(scale)}"), corner, count,
                     at + (f"part={PARTS['cell']}", f"mismatch_factor={scale}")))
    if replica_samples(corner, supply):
        jobs.append((config, "model", Path(f"{base}_replica"), corner, replica_samples(corner, supply),
                     at + (f"part={PARTS['replica']}",)))
    for scale, count in BITCELL_SCALES.items():
        jobs.append((config, "model", Path(f"{base}_bitcell_{scale_name(scale)}"), corner, count,
                     at + (f"part={PARTS['bitcell']}", f"mismatch_factor={scale}")))
    if abs(supply - OFFSET_SUPPLY) < 1e-6:
        jobs.append((config, OFFSET_BENCH, Path(f"{base}_{OFFSET_BENCH}"), corner, OFFSET_SAMPLES, at))
    return jobs


def finished(folder, bench, samples):
    """A run is reused when its log ends with signoff's summary and no traceback, and it holds its samples or more."""
    log = Path(f"{folder}.log")
    if not log.is_file() or not (Path(folder) / "spec").is_dir():
        return False
    text = log.read_text()
    held = len(list((Path(folder) / "spec" / bench).glob("*_sample_*")))
    return "Traceback" not in text and "Not a sign-off" in text and held >= samples


def run_jobs(jobs, workers, reuse):
    pending = [job for job in jobs if not (reuse and finished(job[2], job[1], job[4]))]
    print(f"running {len(pending)} of {len(jobs)} runs, {workers} at once", file=sys.stderr, flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: simulate(*job), pending))


def supplies_run(out, corner):
    """Supplies of a corner that have runs in out, highest first."""
    found = {float(path.name.split("_")[1].removesuffix("V")) for path in Path(out).glob(f"{corner}_*V_cap")
             if path.is_dir()}
    return sorted(found, reverse=True)


# Run folders

def nominal_folder(folder, bench="model"):
    runs = [run for run in (Path(folder) / "spec" / bench).glob("*") if run.is_dir() and "_sample_" not in run.name]
    if len(runs) != 1:
        raise DataError(f"{folder}: {len(runs)} nominal runs of {bench}, one expected")
    return runs[0]


def sample_folders(folder, bench="model", count=None):
    runs = sorted((Path(folder) / "spec" / bench).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"{folder}: no sample runs of {bench}")
    if count is None:
        return runs
    if [int(run.name.rsplit("_", 1)[1]) for run in runs[:count]] != list(range(1, count + 1)):
        raise DataError(f"{folder}: samples 1 to {count} of {bench} expected, {len(runs)} found")
    return runs[:count]


def sample_value(run, key):
    """One figure of a sample run, or None when the run printed none."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        if (run / log).is_file():
            values |= figures(run / log)
    found = values.get(key, [])
    if len(found) > 1:
        raise DataError(f"{run}: {len(found)} values of {key}, one expected")
    return found[0] if found else None


# Block results

def isolation_from_run(path, supply, mode, far, reads=model.READS):
    """Isolation path fitted to the latch node between the word line's 10% crossing and SAE."""
    wave = model.Wave(path, ["v(wl0)", "v(sae)", "v(bl)", "v(blb)", "v(xcol.xsa_sl)", "v(xcol.xsa_slb)"])
    first, stop = reads[mode]
    middle = wave.rising("v(wl0)", supply / 2, first, stop)
    begin = wave.rising("v(wl0)", supply * model.EDGE_START, first, middle)
    enable = wave.rising("v(sae)", supply / 2, middle, stop)
    times, bitline = wave.segment("v(bl)", begin, enable)
    _, low = wave.segment("v(xcol.xsa_sl)", begin, enable)
    _, high = wave.segment("v(xcol.xsa_slb)", begin, enable)
    _, other = wave.segment("v(blb)", begin, enable)
    tau = lag.fit_time_constant(times * 1e-9, bitline, low)
    return lag.Isolation(tau, far.capacitance, lag.fit_coupling(low, high, other)), {
        "column_bitline": wave.at("v(blb)", enable) - wave.at("v(bl)", enable),
        "column_latch": wave.at("v(xcol.xsa_slb)", enable) - wave.at("v(xcol.xsa_sl)", enable)}


def develop_time(path, supply, mode, reads):
    """Word line's 10% crossing to SAE in one run, in s."""
    delay = model.replica_delays(path, supply, reads)[mode]
    _, lead = model.word_line_edge(path, supply, mode, reads=reads)
    return lead + delay


def relative_spread(folder, supply, count):
    """Develop time's sigma over its nominal value in each mode, from the replica-path samples."""
    nominal = nominal_folder(folder) / "replica_spread.dat"
    runs = sample_folders(folder, count=count)
    found = {}
    for mode in MODES:
        times = [develop_time(run / "replica_spread.dat", supply, mode, model.SPREAD_READS) for run in runs]
        found[mode] = statistics.stdev(times) / develop_time(nominal, supply, mode, model.SPREAD_READS)
    return found


def cell_current(path, supply):
    """Read current of one cell sample, None for a cell that flipped in its read."""
    try:
        return model.read_current_file(path, supply)
    except DataError as error:
        if "the cell flipped" in str(error):
            return None
        raise


def block_results(out, corner, supply):
    """Capacitance, isolation, word-line edge, develop time and cell samples of one condition."""
    base = out / name(corner, supply)
    near, far = model.capacitance_file(nominal_folder(f"{base}_cap") / "bitline_cap.log")
    column = nominal_folder(f"{base}_latch") / "column_read.dat"
    nominal_cell = nominal_folder(f"{base}_cell_{scale_name(1)}")
    blocks = {"near": near}
    for mode in MODES:
        isolation, seen = isolation_from_run(column, supply, mode, far)
        edge, _ = model.word_line_edge(column, supply, mode)
        cells = {}
        for scale, count in CELL_SCALES.items():
            runs = sample_folders(f"{base}_cell_{scale_name(scale)}", count=count)
            cells[scale] = [cell_current(run / f"current_{mode}.dat", supply) for run in runs]
        blocks[mode] = {"isolation": isolation, "edge": edge, "develop": develop_time(column, supply, mode, model.READS),
                        "nominal": model.read_current_file(nominal_cell / f"current_{mode}.dat", supply),
                        "cells": cells, **seen}
    return blocks


def margins(out, corner, supply):
    """Bitcell margins of every sample at each scale, {key: {scale: values}}, None where a sample gave none.

    The margins are read anew from each sample's curves, so that the post of the tree that
    makes the tables judges them all.
    """
    base = out / name(corner, supply)
    found = {}
    for scale, count in BITCELL_SCALES.items():
        for run in sample_folders(f"{base}_bitcell_{scale_name(scale)}", "model", count):
            for key, value in bitcell.each_figure(run).items():
                found.setdefault(key, {}).setdefault(scale, []).append(None if isinstance(value, DataError) else value)
    return found


def latch_offset(run):
    """The latch's own offset of one sense_amp sample in mV, or None when its search found none.

    The bench gives the differential that each read needs with BL falling (a 0 read) and with
    BLB falling (a 1 read). The lag behind a falling bitline takes the same share in both, and
    the latch's own offset opposes one and helps the other, so half their difference is the
    latch's own offset against a 0 read, apart from the lag that the model integrates itself.
    """
    falling_bl, falling_blb = sample_value(run, "offset_bl_normal"), sample_value(run, "offset_blb_normal")
    if falling_bl is None or falling_blb is None:
        return None
    return (falling_bl - falling_blb) / 2


def offsets(out, corner):
    """The latch's offset samples at its supply, and the number whose search found none."""
    folder = out / f"{name(corner, OFFSET_SUPPLY)}_{OFFSET_BENCH}"
    runs = sample_folders(folder, OFFSET_BENCH)
    if len(runs) < OFFSET_SAMPLES:
        raise DataError(f"{folder}: {len(runs)} samples of {OFFSET_BENCH}, {OFFSET_SAMPLES} or more expected")
    values = [latch_offset(run) for run in runs]
    found = [value for value in values if value is not None]
    if len(found) < 2:
        raise DataError(f"{folder}: {len(found)} samples gave an offset")
    return {"mean": float(np.mean(found)), "sigma": float(np.std(found, ddof=1)), "samples": len(runs),
            "failed": len(runs) - len(found)}

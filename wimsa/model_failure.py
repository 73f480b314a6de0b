"""Bit failure probability against supply, and the Vmin of each mode."""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .data import DataError
from .sweeps import figures, list_table, sample_figures, simulate

CONFIG = "signoff/wimsa.toml"
LIMITS = "signoff/wimsa.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Every 0.1 V where Vmin is expected, then the nominal and the top of the range
SUPPLIES = (1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 1.95)
MODES = ("normal", "stress")

# Mismatch samples at every corner and supply
CELL_SAMPLES = 20
OFFSET_SAMPLES = 10

# Per-bit failure probability that sets Vmin: the one-sided tail at 6 sigma, as in the
# specification's sense margin, so a 256-bit macro fails with about 2.6e-7
VMIN_PROBABILITY = 1e-9


def tail(margin, sigma):
    """Probability that a Gaussian of this mean and sigma lies below zero."""
    if sigma <= 0:
        raise DataError(f"sigma of {sigma:g}")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def spread(values, name):
    if len(values) < 2:
        raise DataError(f"{name}: {len(values)} samples")
    return statistics.fmean(values), statistics.stdev(values)


def bit_failure(read_snm, write_margin, offset, difference):
    """Union bound of read upset, write failure and a sense amplifier that reads wrong.

    read_snm, write_margin and offset are (mean, sigma) in mV, difference the model's
    differential at SAE in mV. The offset can oppose either stored value, so both of
    its tails count.
    """
    mechanisms = {
        "read": tail(read_snm[0], read_snm[1]),
        "write": tail(write_margin[0], write_margin[1]),
        "sense": tail(difference - offset[0], offset[1]) + tail(difference + offset[0], offset[1]),
    }
    return min(1.0, sum(mechanisms.values())), mechanisms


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


def corner_temperatures(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner["temp"] for corner in corners}


def name(corner, supply):
    return f"{corner}_{supply:.2f}V"


def condition_jobs(config, out, corner, supply, temp):
    """The model's block runs (without the column), the bitcell and the sense amplifier at one corner and supply."""
    at = (f"temp={temp}", f"vdd={supply}")
    simulate(config, "model", out / f"{name(corner, supply)}_model", corner, 0, at + ("column=0",))
    simulate(config, "bitcell", out / f"{name(corner, supply)}_bitcell", corner, CELL_SAMPLES, at)
    simulate(config, "sense_amp", out / f"{name(corner, supply)}_sense_amp", corner, OFFSET_SAMPLES, at)


def model_figures(folder):
    logs = sorted((folder / "spec" / "model").glob("*/command.log"))
    if len(logs) != 1:
        raise DataError(f"{folder}: {len(logs)} runs of the model bench, one expected")
    values = figures(logs[0])
    found = {}
    for key in ("model_cbl", "model_diff_normal", "model_diff_stress"):
        if len(values.get(key, [])) != 1:
            raise DataError(f"{logs[0]}: {len(values.get(key, []))} values of {key}, one expected")
        found[key] = values[key][0]
    return found


def condition(out, corner, supply):
    """Spreads, differentials and failure probability of one corner and supply, or the block that failed."""
    record = {"corner": corner, "supply": supply, "failed": ""}
    try:
        record |= model_figures(out / f"{name(corner, supply)}_model")
    except DataError as error:
        record["failed"] = f"model: {error}"
        return record
    for key, bench, count in (("read_snm", "bitcell", CELL_SAMPLES), ("stress_snm", "bitcell", CELL_SAMPLES),
                              ("write_margin", "bitcell", CELL_SAMPLES), ("offset", "sense_amp", OFFSET_SAMPLES)):
        try:
            values = sample_figures(out / f"{name(corner, supply)}_{bench}", bench, key)
            if len(values) != count:
                raise DataError(f"{len(values)} samples of {count}")
            record[key] = spread(values, key)
        except DataError as error:
            record["failed"] = f"{bench} {key}: {error}"
            return record
    for mode in MODES:
        snm = record["read_snm"] if mode == "normal" else record["stress_snm"]
        total, mechanisms = bit_failure(snm, record["write_margin"], record["offset"], record[f"model_diff_{mode}"])
        record[f"p_{mode}"] = total
        record[f"worst_{mode}"] = max(mechanisms, key=mechanisms.get)
    return record


def probability_text(record, mode):
    if record["failed"]:
        return "fails"
    value = record[f"p_{mode}"]
    return f"{value:.1e} ({record[f'worst_{mode}']})" if value >= 1e-30 else f"below 1e-30 ({record[f'worst_{mode}']})"


def spread_text(record, key):
    return "-" if key not in record else f"{record[key][0]:.1f} / {record[key][1]:.2f}"


def tables(records):
    rows = []
    for record in records:
        rows.append([record["corner"], f"{record['supply']:.2f}",
                     f"{record['model_diff_normal']:.0f}" if "model_diff_normal" in record else "-",
                     f"{record['model_diff_stress']:.0f}" if "model_diff_stress" in record else "-",
                     spread_text(record, "read_snm"), spread_text(record, "stress_snm"),
                     spread_text(record, "write_margin"), spread_text(record, "offset"),
                     probability_text(record, "normal"), probability_text(record, "stress"),
                     record["failed"] or "none"])
    detail = list_table(["Corner", "VDD (V)", "Normal differential (mV)", "Stress differential (mV)",
                         "Read SNM mean / sigma (mV)", "Stress SNM mean / sigma (mV)",
                         "Write margin mean / sigma (mV)", "Offset mean / sigma (mV)",
                         "Bit failure, normal", "Bit failure, stress", "Block failure"], rows)

    summary = []
    for corner in dict.fromkeys(record["corner"] for record in records):
        mine = [record for record in records if record["corner"] == corner]
        row = [corner]
        for mode in MODES:
            volts, how = vmin([record["supply"] for record in mine],
                              [None if record["failed"] else record[f"p_{mode}"] for record in mine])
            row.append("above 1.95" if volts is None else
                       f"{volts:.2f} or below" if how == "below range" else f"{volts:.3f} ({how})")
        summary.append(row)
    vmin_table = list_table(["Corner", "Vmin, normal read (V)", "Vmin, stress read (V)"], summary)
    return vmin_table, detail


def write_csv(records, path):
    keys = ["corner", "supply", "model_diff_normal", "model_diff_stress", "p_normal", "p_stress", "failed"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(keys)
        for record in records:
            writer.writerow([record.get(key, "") for key in keys])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("table", type=Path)
    parser.add_argument("--label", required=True, help="the commit that the runs simulate")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--table-only", action="store_true", help="remake the table from earlier runs")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--supplies", nargs="+", type=float, default=SUPPLIES)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    temperatures = corner_temperatures()
    conditions = [(corner, supply) for corner in arguments.corners for supply in arguments.supplies]
    if not arguments.table_only:
        with ThreadPoolExecutor(max_workers=arguments.j) as pool:
            list(pool.map(lambda job: condition_jobs(arguments.config, arguments.out, job[0], job[1],
                                                     temperatures[job[0]]), conditions))

    print("collecting the spreads and differentials", file=sys.stderr)
    records = [condition(arguments.out, corner, supply) for corner, supply in conditions]
    write_csv(records, arguments.out / "probability.csv")
    vmin_table, detail = tables(records)

    note = (f".. Generated by python3 -m wimsa.model_failure from the runs of commit {arguments.label}.\n\n"
            f"Each bit fails by a read upset (the read or stress SNM below zero), a failed write (write margin "
            f"below zero) or a sense amplifier whose offset exceeds the model's differential at SAE. Each "
            f"mechanism is a Gaussian tail from the sample mean and sigma at that corner and supply "
            f"({CELL_SAMPLES} bitcell samples, {OFFSET_SAMPLES} sense amplifier samples), and the three are "
            f"summed as a union bound. The sense amplifier bench keeps its own bitline levels and SAE timing "
            f"at every supply. Vmin is the lowest supply from which the per-bit failure probability stays at "
            f"or below {VMIN_PROBABILITY:g}, the one-sided tail at 6 sigma, interpolated in log probability "
            f"between supplies. A 256-bit macro then fails with a probability of about "
            f"{256 * VMIN_PROBABILITY:.1g}.\n\n")
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(note + vmin_table + "\n" + detail)
    print(f"wrote {arguments.table} and {arguments.out / 'probability.csv'}", file=sys.stderr)


if __name__ == "__main__":
    main()

"""Sweeps outside CI."""

import argparse
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import read_timing
from .data import DataError

MACRO = "signoff/wimsa.toml"
COLUMN = "signoff/wimsa_column.toml"
LIMITS = "signoff/wimsa.limits.toml"

# Crossings of the specification's ranges: corner, supply in V, temperature in C
CROSSINGS = [("ss", 1.4, 85), ("ff", 1.4, 0), ("ff", 1.4, 85), ("ff", 1.95, 0),
             ("sf", 1.95, 0), ("sf", 1.95, 85), ("fs", 1.95, 0), ("fs", 1.95, 85)]

# Shortest bench of each block: configuration, bench, mismatch samples
CROSSING_BENCHES = [(MACRO, "bitcell", 40), (MACRO, "sense_amp", 40), (MACRO, "macro", 0), (COLUMN, "column", 0)]

MISMATCH_CORNERS = ("ss", "fs")
MISMATCH_SAMPLES = 20
OFFSET_SAMPLES = 40

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
TABLE_ROW = re.compile(r"^\|(.*)\|$")


def simulate(config, bench, out, corner, samples=0, at=(), cores=1):
    """One signoff sim run; its log goes beside the run folder."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", str(cores)]
    if samples:
        command += ["--samples", str(samples)]
    for setting in at:
        command += ["--at", setting]
    print("running", " ".join(command), file=sys.stderr, flush=True)
    with open(f"{out}.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    return out, status


def run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    for out, status in results:
        print(f"{out}: exit {status}", file=sys.stderr)
    return results


def markdown_rows(path):
    """Rows of signoff's spec/table.md, as lists of cells, header dropped."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = TABLE_ROW.match(line.strip())
        if not match:
            raise DataError(f"{path}: line {number} is not a table row: {line}")
        rows.append([cell.strip() for cell in match.group(1).split("|")])
    if len(rows) < 3 or rows[0][0] != "Row":
        raise DataError(f"{path}: no table of rows")
    return rows[2:]


def figures(log):
    """Every 'name = number' line of a run's log, as a dict of lists."""
    log = Path(log)
    if not log.is_file():
        raise DataError(f"{log}: file is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def crossing_name(corner, vdd, temp):
    return f"{corner}_{vdd:g}V_{temp}C"


def crossings(out, workers, run):
    jobs = []
    for corner, vdd, temp in CROSSINGS:
        for config, bench, samples in CROSSING_BENCHES:
            folder = out / f"{crossing_name(corner, vdd, temp)}_{bench}"
            jobs.append((config, bench, folder, corner, samples, (f"temp={temp}", f"vdd={vdd}")))
    if run:
        run_all(jobs, workers)

    rows = []
    for config, bench, folder, corner, samples, at in jobs:
        log = Path(f"{folder}.log")
        status = "run failed" if "Traceback" in log.read_text() or not (folder / "spec" / "table.md").is_file() else None
        if status:
            rows.append([folder.name, bench, "-", "-", "-", status])
            continue
        for cells in markdown_rows(folder / "spec" / "table.md"):
            about, limit, worst, unit, _, _, _, verdict = cells
            rows.append([folder.name.removesuffix(f"_{bench}"), bench, about, limit, f"{worst} {unit}".strip(), verdict])
    return list_table(["Crossing", "Bench", "Row", "Limit", "Worst", "Status"], rows)


def mismatch(out, workers, run):
    jobs = []
    for corner in MISMATCH_CORNERS:
        jobs.append((MACRO, "sense_amp", out / f"{corner}_sense_amp", corner, OFFSET_SAMPLES, ()))
        for stress in (0, 1):
            jobs.append((COLUMN, "column", out / f"{corner}_column_stress{stress}", corner, MISMATCH_SAMPLES,
                         (f"tm_stress={stress}",)))
    if run:
        run_all(jobs, workers)

    rows = []
    for corner in MISMATCH_CORNERS:
        offsets = sample_figures(out / f"{corner}_sense_amp", "sense_amp", "offset")
        if len(offsets) != OFFSET_SAMPLES:
            raise DataError(f"{corner}: {len(offsets)} offsets, {OFFSET_SAMPLES} expected")
        sigma = statistics.stdev(offsets)
        for stress in (0, 1):
            folder = out / f"{corner}_column_stress{stress}"
            differences = sample_figures(folder, "column", "bitline_diff")
            errors = sample_figures(folder, "column", "errors")
            if len(differences) != MISMATCH_SAMPLES or len(errors) != MISMATCH_SAMPLES:
                raise DataError(f"{folder}: {len(differences)} differentials and {len(errors)} error counts, "
                                f"{MISMATCH_SAMPLES} of each expected")
            wrong = [f"sample {number + 1}: {int(count)}" for number, count in enumerate(errors) if count]
            lowest = min(differences)
            rows.append([corner, "stress" if stress else "normal", f"{lowest:.0f}", f"{sigma:.2f}",
                         f"{lowest / sigma:.1f}", str(int(sum(errors))), ", ".join(wrong) or "none"])
    return list_table(["Corner", "Mode", "Lowest differential at SAE (mV)", "Offset sigma (mV)",
                       "Ratio", "Wrong bits", "Samples with wrong bits"], rows)


def sample_figures(folder, bench, name):
    """One figure from every sample folder of a bench's run, in sample order."""
    found = []
    runs = sorted((folder / "spec" / bench).glob("*sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"{folder}: no sample runs of {bench}")
    for run in runs:
        values = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                values |= figures(run / log)
        if len(values.get(name, [])) != 1:
            raise DataError(f"{run}: {len(values.get(name, []))} values of {name}, one expected")
        found.append(values[name][0])
    return found


def timing(out, workers, run):
    if run:
        run_all([(MACRO, "macro", out, ",".join(read_timing.CORNERS), 0, (), workers)], 1)
    return list_table(read_timing.HEADER, read_timing.table_rows(out, LIMITS))


def one_run_figures(out, bench, corner):
    """The figures of the one run of a bench at a corner."""
    logs = sorted((out / "spec" / bench).glob(f"{corner}*/run.log"))
    if len(logs) != 1:
        raise DataError(f"{out}: {len(logs)} runs of the {bench} bench at {corner}, one expected")
    return figures(logs[0])


def one_value(values, name, where):
    """A figure that a run must print exactly once."""
    found = values.get(name, [])
    if len(found) != 1:
        raise DataError(f"{where}: {len(found)} values of {name}, one expected")
    return found[0]


# Blocks of the standby bench: the macro's own, then one schematic column in parts
STANDBY_MACRO = [("control", "Control and input registers"), ("decoder", "Row decoder, WL and RWL drivers"),
                 ("columns", "16 columns, extracted"), ("write_drivers", "16 write drivers"),
                 ("replica", "Replica column and SAE driver")]
STANDBY_COLUMN = [("cells", "16 cells"), ("precharge", "Precharge, with the cells' access leakage"),
                  ("sense_amp", "Sense amplifier and output latch")]
STANDBY_CORNER = "ff"


def standby(out, workers, run):
    if run:
        run_all([(MACRO, "standby", out, STANDBY_CORNER, 0, ())], 1)
    values = one_run_figures(out, "standby", STANDBY_CORNER)
    current = {block: one_value(values, f"standby_{block}", STANDBY_CORNER) for block, _ in STANDBY_MACRO + STANDBY_COLUMN}
    total = sum(current[block] for block, _ in STANDBY_MACRO)
    rows = [[about, f"{current[block]:.1f}", f"{100 * current[block] / total:.0f}%"] for block, about in STANDBY_MACRO]
    rows.append(["Macro, all blocks", f"{total:.1f}", f"{total / 256:.2f} nA a bit"])
    column = sum(current[block] for block, _ in STANDBY_COLUMN)
    rows += [[f"One schematic column: {about.lower()}", f"{current[block]:.1f}", f"{100 * current[block] / column:.0f}% of the column"]
             for block, about in STANDBY_COLUMN]
    return list_table(["Block", "Standby current (nA)", "Share"], rows)


SETUP_HOLD_CORNERS = ("ss", "ff")
SETUP_HOLD_INPUTS = [("a0", "A"), ("d0", "D"), ("cen", "CEN"), ("wen", "WEN"), ("tm_stress", "TM_STRESS")]


def setup_hold(out, workers, run):
    if run:
        run_all([(MACRO, "setup_hold", out, ",".join(SETUP_HOLD_CORNERS), 0, (), len(SETUP_HOLD_CORNERS))], 1)
    values = {corner: one_run_figures(out, "setup_hold", corner) for corner in SETUP_HOLD_CORNERS}
    rows = []
    for pin, name in SETUP_HOLD_INPUTS:
        for edge in ("rise", "fall"):
            row = [name, "rising" if edge == "rise" else "falling"]
            for corner in SETUP_HOLD_CORNERS:
                for kind in ("setup", "hold"):
                    row.append(f"{one_value(values[corner], f'{kind}_{pin}_{edge}', corner):.3f}")
            rows.append(row)
    header = ["Input", "Edge"] + [f"{kind.capitalize()} at {corner} (ns)" for corner in SETUP_HOLD_CORNERS
                                  for kind in ("setup", "hold")]
    return list_table(header, rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["timing", "crossings", "mismatch", "standby", "setup-hold"])
    parser.add_argument("out", type=Path)
    parser.add_argument("table", type=Path)
    parser.add_argument("--label", required=True, help="the commit that the runs simulate")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--table-only", action="store_true", help="remake the table from earlier runs")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    sweep = {"timing": timing, "crossings": crossings, "mismatch": mismatch, "standby": standby, "setup-hold": setup_hold}[arguments.sweep]
    try:
        text = sweep(arguments.out, arguments.j, not arguments.table_only)
    except DataError as error:
        raise SystemExit(f"{arguments.sweep}: {error}")
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    note = f".. Generated by python3 -m wimsa.sweeps {arguments.sweep} from the runs of commit {arguments.label}.\n\n"
    arguments.table.write_text(note + text)
    print(f"wrote {arguments.table}", file=sys.stderr)


if __name__ == "__main__":
    main()

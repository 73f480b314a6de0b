"""Failure probability sweep"""

import argparse
import sys
from pathlib import Path

from ..data import DataError
from . import runs, sweep, tables


def main():
    parser = argparse.ArgumentParser(prog="python3 -m wimsa.failure")
    parser.add_argument("out", type=Path)
    parser.add_argument("table", type=Path)
    parser.add_argument("--mismatch-table", type=Path, default=Path("doc/tables/model_mismatch.rst"))
    parser.add_argument("--label", required=True, help="the commit that the runs simulate")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="remake the tables from earlier runs")
    parser.add_argument("--reuse", action="store_true", help="keep the runs that finished before")
    parser.add_argument("--config", default=runs.CONFIG)
    parser.add_argument("--corners", nargs="+", default=runs.CORNERS, choices=runs.CORNERS)
    parser.add_argument("--supplies", nargs="+", type=float, default=sweep.SUPPLIES)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    temperatures = runs.corner_temperatures()
    try:
        if not arguments.table_only:
            # run every condition, then extend each corner downwards
            jobs = [job for corner in arguments.corners for supply in arguments.supplies
                    for job in runs.condition_jobs(arguments.config, arguments.out, corner, supply,
                                                   temperatures[corner])]
            runs.run_jobs(jobs, arguments.j, arguments.reuse)
            for corner in arguments.corners:
                sweep.extend(arguments.out, arguments.config, corner, list(arguments.supplies), temperatures[corner],
                             arguments.j, True, runs.offsets(arguments.out, corner))

        print("collecting the runs", file=sys.stderr)
        records, notes = sweep.collect(arguments.out, arguments.corners, arguments.j)
    except DataError as error:
        raise SystemExit(f"failure probability: {error}")

    # write the tables
    tables.write_csv(records, arguments.out / "probability.csv")
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    left_out = "".join(f"{note}\n\n" for note in notes)
    arguments.table.write_text(tables.header(arguments.label, records) + left_out + tables.vmin_table(records)
                               + "\n" + tables.detail_table(records))
    arguments.mismatch_table.write_text(tables.mismatch_header(arguments.label) + tables.mismatch_table(records))
    (arguments.out / "screen.rst").write_text(tables.screen_text(records, arguments.label))
    print(f"wrote {arguments.table}, {arguments.mismatch_table}, {arguments.out / 'screen.rst'} and "
          f"{arguments.out / 'probability.csv'}", file=sys.stderr)


if __name__ == "__main__":
    main()

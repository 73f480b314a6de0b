"""Bitcell bench figures."""

import os
import sys
from pathlib import Path

from wimsa.butterfly import snm_from_files
from wimsa.data import DataError
from wimsa.write_margin import side_levels, sweep_from_file, worst_side


def half_files(folder, prefix):
    """Return the coarse and the fine sweep file of one butterfly half."""
    return folder / f"{prefix}_coarse.dat", folder / f"{prefix}_fine.dat"


def steps(folder):
    """One function a figure, each returning it in mV from a run folder."""
    folder = Path(folder)

    # read each write side from the state that its write flips
    def write():
        levels = side_levels({
            "bl": sweep_from_file(folder / "write_bl.dat", "v(bl)", "v(xcell.q)", "v(xcell.qb)"),
            "blb": sweep_from_file(folder / "write_blb.dat", "v(blb)", "v(xcell.qb)", "v(xcell.q)"),
        })
        return 1000 * worst_side(levels)[1]

    return {
        "read_snm": lambda: 1000 * snm_from_files(half_files(folder, "butterfly_read_q"),
                                                  half_files(folder, "butterfly_read_qb")),
        "stress_snm": lambda: 1000 * snm_from_files(half_files(folder, "butterfly_stress_q"),
                                                    half_files(folder, "butterfly_stress_qb")),
        "write_margin": write,
    }


def figures(folder):
    """Return read_snm, stress_snm and write_margin in mV from a run folder."""
    return {name: step() for name, step in steps(folder).items()}


def each_figure(folder):
    """Each figure of figures() on its own, or the DataError that stopped it."""
    found = {}
    for name, step in steps(folder).items():
        try:
            found[name] = step()
        except DataError as error:
            found[name] = error
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wimsa.bitcell: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except DataError as error:
        print(f"wimsa.bitcell: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

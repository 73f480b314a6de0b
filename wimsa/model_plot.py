"""Plot of the bit failure probability against supply."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .model_failure import CORNERS, MODES, VMIN_PROBABILITY  # noqa: E402

# Gaussian tails past about 37 sigma underflow to zero, so they are drawn here
FLOOR = 1e-300


def read(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", type=Path)
    parser.add_argument("picture", type=Path)
    parser.add_argument("--label", required=True, help="the commit that the runs simulate")
    arguments = parser.parse_args()

    rows = read(arguments.data)
    if not rows:
        raise SystemExit(f"{arguments.data}: no rows")
    figure, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    smallest = 1.0
    for axis, mode in zip(axes, MODES):
        for corner in [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]:
            mine = [row for row in rows if row["corner"] == corner]
            supplies = [float(row["supply"]) for row in mine]
            # draw a block failure at 1, so the curve ends where the block stops working
            values = [1.0 if row["failed"] else max(float(row[f"p_{mode}"]), FLOOR) for row in mine]
            smallest = min(smallest, *values)
            line, = axis.semilogy(supplies, values, marker="o", markersize=3, label=corner)
            failed = [supply for supply, row in zip(supplies, mine) if row["failed"]]
            axis.plot(failed, [1.0] * len(failed), "x", color=line.get_color(), markersize=8)
        axis.axhline(VMIN_PROBABILITY, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{mode.capitalize()} read")
        axis.set_xlabel("VDD (V)")
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("Bit failure probability")
    axes[0].set_ylim(min(smallest, VMIN_PROBABILITY) / 100, 2)
    axes[1].legend(loc="lower left", fontsize=8, title="x: a block fails", title_fontsize=8)
    figure.suptitle(f"Wimsa bit failure probability, model, commit {arguments.label}", fontsize=10)
    figure.tight_layout()
    arguments.picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.picture, dpi=100)
    print(f"wrote {arguments.picture}", file=sys.stderr)


if __name__ == "__main__":
    main()

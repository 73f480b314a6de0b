"""Datasheet plots from a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import patterns, stimulus  # noqa: E402
from .bitcell import half_files  # noqa: E402
from .butterfly import lobe_squares, read_sweep  # noqa: E402
from .data import DataError, read_columns  # noqa: E402

SIZE = (5.0, 3.4)
DPI = 80

# Runs that the plots show: the typical pair of the butterfly, and the write margin's worst corner
BUTTERFLY_RUN = "tt_temp_27_vdd_1.8_sample_1"
WRITE_RUN = "fs_temp_0_vdd_1.4_sample_1"
READ_CYCLE = 7  # read of word 15, which returns 0x0000, so BL15 falls


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, bbox_inches="tight")
    plt.close(figure)
    print(f"wrote {path}", file=sys.stderr)


def butterfly(run, picture, label):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1] * 1.15), sharey=True)
    for axis, mode in zip(axes, ("read", "stress")):
        q_forced = read_sweep(*half_files(run, f"butterfly_{mode}_q"), "v(xcell.q)", "v(xcell.qb)")
        qb_forced = read_sweep(*half_files(run, f"butterfly_{mode}_qb"), "v(xcell.qb)", "v(xcell.q)")
        axis.plot(q_forced["v(xcell.q)"], q_forced["v(xcell.qb)"], label="Q forced")
        axis.plot(qb_forced["v(xcell.q)"], qb_forced["v(xcell.qb)"], label="QB forced")

        # draw each lobe's largest square, the smaller of which is the SNM
        squares = lobe_squares(q_forced["v(xcell.q)"], q_forced["v(xcell.qb)"],
                               qb_forced["v(xcell.qb)"], qb_forced["v(xcell.q)"])
        for square in squares:
            if square.side > 0:
                axis.add_patch(plt.Rectangle((square.q, square.qb), square.side, square.side,
                                             fill=False, color="black", linewidth=0.8))
        snm = 1000 * min(square.side for square in squares)
        name = "normal read" if mode == "read" else "stress read (RWL low)"
        axis.set_title(f"{name}, SNM {snm:.1f} mV", fontsize=9)
        axis.set_xlabel("Q (V)")
        axis.set_aspect("equal")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("QB (V)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Butterfly with each lobe's largest square, schematic cell, tt, 1.8 V, 27 C,\n"
                    f"one mismatch sample ({label})", fontsize=9)
    save(figure, picture)


def write_margin(run, picture, label):
    columns = read_columns(run / "write_bl.dat", ["v(bl)", "v(xcell.q)", "v(xcell.qb)"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(columns["v(bl)"], columns["v(xcell.q)"], label="Q")
    axis.plot(columns["v(bl)"], columns["v(xcell.qb)"], label="QB")
    axis.invert_xaxis()
    axis.set_xlabel("BL, lowered with WL high and RWL low (V)")
    axis.set_ylabel("Storage node (V)")
    axis.set_title(f"Write margin, schematic cell, fs, 1.4 V, 0 C,\none mismatch sample ({label})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, picture)


def read_timing(run, picture, label):
    names = ["v(clk)", "v(xdut.rwl15)", "v(xdut.wl15)", "v(xdut.bl15)", "v(xdut.blb15)", "v(xdut.sae)", "v(q15)"]
    columns = read_columns(run / "macro.data", ["time", *names])
    sequence = patterns.macro_sequence()
    if sequence[READ_CYCLE].op != "read" or sequence[READ_CYCLE].address != 15:
        raise DataError(f"cycle {READ_CYCLE} of the macro sequence is not the read of word 15")
    edge = stimulus.rising_edge(READ_CYCLE) * 1e-9
    window = [(time - edge) * 1e9 for time in columns["time"]]
    keep = [index for index, time in enumerate(window) if -0.5 <= time <= 6.0]
    if len(keep) < 20:
        raise DataError(f"{run}: too few points in the read window")
    figure, axis = plt.subplots(figsize=(SIZE[0] * 1.3, SIZE[1]))
    for name, text in zip(names, ["CLK", "RWL15", "WL15", "BL15", "BLB15", "SAE", "Q15"]):
        axis.plot([window[index] for index in keep], [columns[name][index] for index in keep], label=text)
    axis.set_xlabel("Time after the rising edge of CLK (ns)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title(f"Read of word 15 (data 0), macro bench, ss, 1.4 V, 0 C, extracted column\n({label})", fontsize=9)
    axis.legend(fontsize=7, ncol=7, loc="upper center", bbox_to_anchor=(0.5, -0.18))
    axis.grid(True, alpha=0.3)
    save(figure, picture)


def find_run(folders, bench, name):
    """The run folder of a bench under one of the sign-off or sim folders."""
    found = [folder / "spec" / bench / name for folder in folders if (folder / "spec" / bench / name).is_dir()]
    if len(found) != 1:
        raise DataError(f"{len(found)} runs {bench}/{name} under {', '.join(str(folder) for folder in folders)}, one expected")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, nargs="+", help="sign-off or sim folders, such as build/signoff/wimsa")
    parser.add_argument("--pictures", type=Path, default=Path("doc"), help="where the pictures go")
    parser.add_argument("--label", required=True, help="the run that the pictures come from")
    arguments = parser.parse_args()

    try:
        print("drawing the butterfly, the write margin and the read", file=sys.stderr)
        butterfly(find_run(arguments.runs, "bitcell", BUTTERFLY_RUN), arguments.pictures / "datasheet_butterfly.png",
                  arguments.label)
        write_margin(find_run(arguments.runs, "bitcell", WRITE_RUN), arguments.pictures / "datasheet_write_margin.png",
                     arguments.label)
        read_timing(find_run(arguments.runs, "macro", "ss"), arguments.pictures / "datasheet_read_timing.png",
                    arguments.label)
    except DataError as error:
        raise SystemExit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()

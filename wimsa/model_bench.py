"""Model bench."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import bitcell, model
from .data import DataError

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
MODES = ("normal", "stress")
PARTS = {1: "cell_current", 2: "replica_spread", 3: "bitline_cap", 4: "column_read", 5: "bitcell"}

# The bitcell deck is the bitcell bench's own, run here so that the failure sweep can scale its
# mismatch, which a plain deck that never names mismatch_factor can't take
SOURCES = {"bitcell": DECKS.parent / "bitcell.sp"}
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|no such vector", re.IGNORECASE)

# The bitcell deck ends each write ramp by a stop condition, which ngspice reports as an
# interrupted simulation, and its post checks each ramp's data itself
STOPPED_LINE = re.compile(r"^\s*tran simulation interrupted\s*$", re.IGNORECASE)
STOPPING_DECKS = {"bitcell"}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DataError(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def simulate(name, folder, header, netlist):
    """Run one deck of benches/model in the run folder; any ngspice error voids the bench."""
    body = SOURCES.get(name, DECKS / f"{name}.sp").read_text().splitlines()
    deck = [body[0], f".include {header}", f".include {netlist}", *body[1:]]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    print(f"model bench: running {name}", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"model bench: {name} took {seconds:.1f} s of CPU", file=sys.stderr, flush=True)
    if status:
        raise DataError(f"{name}: ngspice exited with {status}, see {log}")
    error = log_error(name, log.read_text())
    if error:
        raise DataError(f"{name}: {error} (in {log})")
    return log, seconds


def log_error(name, text):
    """The first line of a deck's ngspice log that voids the run, or None."""
    for line in text.splitlines():
        if name in STOPPING_DECKS and STOPPED_LINE.match(line):
            continue
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def blocks(folder, header, netlist, supply):
    """Cell current, bitline capacitance and replica delay at this corner and supply."""
    simulate("cell_current", folder, header, netlist)
    currents = {mode: model.read_current_file(folder / f"current_{mode}.dat", supply) for mode in MODES}
    log, _ = simulate("bitline_cap", folder, header, netlist)
    capacitance = model.capacitance_file(log)
    simulate("replica_delay", folder, header, netlist)
    delays = model.replica_delays(folder / "replica_delay.dat", supply)
    edges = {mode: model.word_line_edge(folder / "replica_delay.dat", supply, mode) for mode in MODES}
    return currents, capacitance, delays, edges


def predict(currents, capacitance, delays, edges, supply):
    """Model differential of each mode, in V, from the word line's 10% crossing to SAE."""
    near, far = capacitance
    found = {}
    for mode in MODES:
        edge, lead = edges[mode]
        found[mode] = model.differential(currents[mode], near, supply, lead + delays[mode], edge, far=far)
    return found


def part_wanted(setting):
    """The failure sweep sets part = 1 to 5 to run one deck alone."""
    try:
        part = int(float(setting))
    except ValueError:
        raise DataError(f"part = {setting} is not a number") from None
    if part not in (0, *PARTS):
        raise DataError(f"part = {setting}, one of 0, {', '.join(str(number) for number in PARTS)} expected")
    return part


def run_part(part, folder, header, netlist, supply):
    """One deck alone, with its figures; the failure sweep reads its data files."""
    deck = PARTS[part]
    log, _ = simulate(deck, folder, header, netlist)
    if deck == "cell_current":
        for mode in MODES:
            current = model.read_current_file(folder / f"current_{mode}.dat", supply)
            print(f"model_current_{mode} = {1e6 * current(supply, supply):.4g}")
    elif deck == "replica_spread":
        path = folder / "replica_spread.dat"
        delays = model.replica_delays(path, supply, model.SPREAD_READS)
        for mode in MODES:
            _, lead = model.word_line_edge(path, supply, mode, reads=model.SPREAD_READS)
            print(f"model_delay_{mode} = {1e9 * delays[mode]:.4g}")
            print(f"model_lead_{mode} = {1e9 * lead:.4g}")
    elif deck == "bitcell":
        # print each margin that the run gives, so that a cell that can't be written still has its SNMs
        failed = []
        for name, value in bitcell.each_figure(folder).items():
            if isinstance(value, DataError):
                failed.append(f"{name}: {value}")
            else:
                print(f"{name} = {value:.2f}")
        if failed:
            raise DataError("; ".join(failed))
    elif deck == "column_read":
        column = model.column_differentials(folder / "column_read.dat", supply)
        for mode in MODES:
            print(f"column_diff_{mode} = {1e3 * column[mode]['differential']:.4g}")
    else:
        near, far = model.capacitance_file(log)
        print(f"model_cbl = {1e15 * near(supply):.4g}")
        print(f"model_csa = {1e15 * far.capacitance(supply):.4g}")


def column_wanted(setting):
    """The sweeps set column = 0 to run the model's blocks alone."""
    try:
        return float(setting) != 0
    except ValueError:
        raise DataError(f"column = {setting} is not a number") from None


def main():
    try:
        folder, header, netlist, supply = environment()
        part = part_wanted(os.environ.get("SIGNOFF_PART", "0"))
        if part:
            run_part(part, folder, header, netlist, supply)
            return 0
        with_column = column_wanted(os.environ.get("SIGNOFF_COLUMN", "1"))
        wire = model.wire_capacitance(netlist, "BL")
        currents, capacitance, delays, edges = blocks(folder, header, netlist, supply)
        predicted = predict(currents, capacitance, delays, edges, supply)

        near, far = capacitance
        print(f"bitline at VDD: {1e15 * wire:.2f} fF of wire capacitors in the extracted column, "
              f"{1e15 * near(supply):.2f} fF with the devices from the AC run with ISO high, and "
              f"{1e15 * far.capacitance(supply):.2f} fF on the sense amplifier's input behind "
              f"{1e-3 / far.conductance(supply, supply):.2f} kohm", file=sys.stderr)
        print(f"model_cbl = {1e15 * near(supply):.4g}")
        print(f"model_csa = {1e15 * far.capacitance(supply):.4g}")
        for mode in MODES:
            print(f"model_delay_{mode} = {1e9 * delays[mode]:.4g}")
            print(f"model_diff_{mode} = {1e3 * predicted[mode]:.4g}")

        if with_column:
            simulate("column_read", folder, header, netlist)
            column = model.column_differentials(folder / "column_read.dat", supply)
            for mode in MODES:
                measured = column[mode]
                print(f"{mode} read: model {1e3 * predicted[mode]:.1f} mV after {1e9 * delays[mode]:.3f} ns, "
                      f"column {1e3 * measured['differential']:.1f} mV after {1e9 * measured['delay']:.3f} ns "
                      f"with the high bitline at {measured['high']:.3f} V", file=sys.stderr)
                print(f"column_diff_{mode} = {1e3 * measured['differential']:.4g}")
            for mode in MODES:
                print(f"bitline_error = {model.error_percent(predicted[mode], column[mode]['differential']):.3f}")
    except DataError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Self-test RTL bench and reset test

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = [ROOT / "rtl" / "wimsa_bist.sv", ROOT / "rtl" / "wimsa_collar.sv", ROOT / "rtl" / "wimsa_bist_top.sv"]
BENCH = [HERE / "bist_bench.sv", HERE / "memory_model.sv"]
RESET = [HERE / "reset_test.sv", ROOT / "rtl" / "wimsa_bist_cosim.sv"]

VERDICT = re.compile(r"^verdict (\S+) (PASS|MISS) \| expected (.*) \| outcome (.*)$")
RESET_VERDICT = re.compile(r"^reset verdict: (\d+) unknown of (\d+) output bits, (\d+) samples$")


class RunError(Exception):
    pass


def run(command, folder, log_name):
    """Run one tool in the run folder, keep its output, and fail on any error."""
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise RunError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}:\n{output}")
    # vvp reports some run-time errors and goes on
    if command[0] == "vvp":
        for line in output.splitlines():
            if "VVP ERROR" in line or line.startswith("%") or line.startswith("ERROR"):
                raise RunError(f"vvp reported an error, see {folder / log_name}:\n{line}")
        if result.stderr.strip():
            raise RunError(f"vvp wrote to its error stream, see {folder / log_name}")
    return result.stdout


def compile_top(top, sources, folder, name):
    print(f"compiling {name}", flush=True)
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", top, *sources], folder, f"{name}_compile.log")
    return image


def bench_cases(image, folder):
    listing = run(["vvp", "-n", image, "+list"], folder, "cases.log")
    names = [line.split()[1] for line in listing.splitlines() if line.startswith("case ")]
    if not names:
        raise RunError("the bench lists no cases")
    return names


def run_case(image, folder, name):
    stdout = run(["vvp", "-n", image, f"+case={name}"], folder, f"case_{name}.log")
    verdicts = [VERDICT.match(line) for line in stdout.splitlines()]
    verdicts = [match for match in verdicts if match]
    if len(verdicts) != 1 or verdicts[0].group(1) != name:
        raise RunError(f"case {name} gave no verdict, see {folder / f'case_{name}.log'}")
    details = [line.strip() for line in stdout.splitlines() if line.startswith("  ")]
    _, status, expected, outcome = verdicts[0].groups()
    return status, expected, outcome, details


def main():
    parser = argparse.ArgumentParser(description="Run the self-test's RTL bench and reset test.")
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set (default build/bist_rtl/run)")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or ROOT / "build" / "bist_rtl" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Self-checking bench, one simulation a case
        image = compile_top("wimsa_bist_bench", BENCH + RTL, folder, "bist_bench")
        names = bench_cases(image, folder)
        misses = 0
        for name in names:
            status, expected, outcome, details = run_case(image, folder, name)
            if status != "PASS":
                misses += 1
            print(f"{status} {name}: expected {expected}, outcome {outcome}", flush=True)
            for line in details:
                print(f"    {line}", flush=True)
        print(f"{len(names) - misses} passed, {misses} missed of {len(names)} cases", flush=True)

        # Reset test
        image = compile_top("wimsa_bist_reset_test", RESET + RTL, folder, "reset_test")
        stdout = run(["vvp", "-n", image], folder, "reset_test.log")
        for line in stdout.splitlines():
            if line.startswith("  unknown after reset"):
                print(line.strip(), flush=True)
        matches = [RESET_VERDICT.match(line) for line in stdout.splitlines()]
        matches = [match for match in matches if match]
        if len(matches) != 1 or int(matches[0].group(3)) == 0:
            raise RunError(f"the reset test gave no verdict, see {folder / 'reset_test.log'}")
        unknown, width, samples = (int(value) for value in matches[0].groups())
        print(f"reset test: {unknown} of {width} output bits unknown in {samples} samples", flush=True)
    except (RunError, OSError) as error:
        print(f"bist_rtl failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {misses}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Self-test flow."""

import argparse
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "wimsa_bist" / "config.mk"
DESIGN = "wimsa_bist_top"
NICKNAME = "wimsa_bist"
CORES = 2
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
EARLY_DERATE, LATE_DERATE = 0.95, 1.05


class FlowError(Exception):
    pass


def folders(work):
    tail = Path("sky130hd") / NICKNAME / "base"
    return {name: work / name / tail for name in ("results", "reports", "logs")}


def run_flow(work, targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow stopped with exit code {result.returncode} (see {log}):\n" + "\n".join(tail))


def route_violations(paths):
    """Violations that the detailed router left, from its own log and report."""
    log = paths["logs"] / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"missing {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    count = int(counts[-1])

    # Cross-check the count against the router's report, which lists one violation a block
    report = paths["reports"] / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations against {count} in {log}")
    return count


def drc_violations(paths):
    """Violations of the kit's KLayout DRC deck on the final GDS."""
    report = paths["reports"] / "6_drc_count.rpt"
    database = paths["reports"] / "6_drc.lyrdb"
    if not report.is_file() or not database.is_file():
        raise FlowError(f"missing {report} or {database}")
    text = report.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"unreadable DRC count in {report}: {text!r}")
    if "<report-database>" not in database.read_text(errors="replace"):
        raise FlowError(f"unreadable DRC database {database}")
    return int(text)


def cell_count(paths):
    report = paths["reports"] / "synth_stat.txt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    found = re.findall(r"^\s*(\d+)\s+[\d.E+-]*\s*cells$|Number of cells:\s*(\d+)", report.read_text(), re.MULTILINE)
    if not found:
        raise FlowError(f"no cell count in {report}")
    return int(next(value for value in found[-1] if value))


STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
check_setup -verbose
puts "setup_slack [sta::worst_slack_cmd max]"
puts "hold_slack [sta::worst_slack_cmd min]"
"""


def corner_slack(work, paths, corner, liberty):
    """Worst of setup and hold slack in ns at one corner, with the route's parasitics."""
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (paths["results"] / name).is_file():
            raise FlowError(f"missing {paths['results'] / name}")
    if not liberty.is_file():
        raise FlowError(f"missing {liberty}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=paths["results"], design=DESIGN,
                                        early=EARLY_DERATE, late=LATE_DERATE))
    log = work / f"sta_{corner}.log"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA stopped with exit code {result.returncode} at the {corner} corner (see {log})")
    return worst_slack(result.stdout + result.stderr, f"{log}", corner)


def worst_slack(text, source, corner):
    """The smaller of setup and hold slack in ns, from an OpenSTA log of one corner."""
    setup, hold = slacks(text, source)
    print(f"bist_flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
    return min(setup, hold)


def slacks(text, source):
    """Setup and hold slack in ns from an OpenSTA log, which must hold no error or warning."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed (see {source})")
    # check_setup warns of unconstrained endpoints, missing clocks and loops
    if re.search(r"^Warning", text, re.MULTILINE):
        raise FlowError(f"OpenSTA warned (see {source})")
    values = {}
    for name, value in re.findall(r"^(setup_slack|hold_slack) (\S+)$", text, re.MULTILINE):
        if name in values:
            raise FlowError(f"{name} printed twice in {source}")
        try:
            values[name] = float(value) * 1e9
        except ValueError:
            raise FlowError(f"unreadable {name} {value!r} in {source}") from None
    if set(values) != {"setup_slack", "hold_slack"}:
        raise FlowError(f"no setup or hold slack in {source}")
    # OpenSTA reports an infinite slack (1e30) when no path is timed
    if any(not abs(value) < 1e3 for value in values.values()):
        raise FlowError(f"no timed path in {source}")
    return values["setup_slack"], values["hold_slack"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR/orfs)")
    parser.add_argument("--synth-only", action="store_true", help="stop after synthesis")
    arguments = parser.parse_args()
    if arguments.work:
        work = Path(arguments.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        raise SystemExit("bist_flow: give --work or set SIGNOFF_DIR")
    if work.is_relative_to("/opt") or (work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build")):
        raise SystemExit("bist_flow: the work folder must lie outside /opt and the source tree")
    # Clear an earlier run, so that no stale report is read
    for name in ("results", "reports", "logs", "objects"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    paths = folders(work)

    try:
        # Synthesise and take the block through the flow
        start = time.monotonic()
        print(f"bist_flow: running the flow in {work}", flush=True)
        run_flow(work, ["synth"] if arguments.synth_only else ["finish", "drc"])
        print(f"bist_flow: {cell_count(paths)} cells after synthesis", flush=True)
        if arguments.synth_only:
            return
        print(f"bist_flow: flow took {time.monotonic() - start:.0f} s of wall time", flush=True)

        # Count route and DRC violations
        routed, drc = route_violations(paths), drc_violations(paths)
        print(f"bist_flow: {routed} routing and {drc} DRC violations", flush=True)

        # Time each corner on its own
        worst = {corner: corner_slack(work, paths, corner, liberty) for corner, liberty in CORNERS.items()}
    except FlowError as error:
        raise SystemExit(f"bist_flow: {error}")

    print(f"violations = {routed + drc}")
    print(f"slack_slow = {worst['slow']:.4f}")
    print(f"slack_fast = {worst['fast']:.4f}")


if __name__ == "__main__":
    main()

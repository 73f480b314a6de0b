"""Macro bench decks."""

import sys
from pathlib import Path

from . import patterns

PERIOD_NS = 20.0
EDGE_NS = 0.1
RAMP_NS = 50.0
FIRST_EDGE_NS = 100.0
STOP_NS = 100.0  # clock stopped at the end, for the leakage window


def rising_edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def end_time(sequence):
    return rising_edge(len(sequence)) + STOP_NS


def leakage_window(sequence):
    """The last half of the stopped-clock time."""
    end = end_time(sequence)
    return end - STOP_NS / 2, end


def launch_time(cycle):
    """Start of the clock's falling edge before the given cycle's rising edge, where its inputs ramp."""
    return rising_edge(cycle) - PERIOD_NS / 2 - EDGE_NS / 2


def pin_levels(sequence):
    """Per pin, the level (0 or 1) from each cycle's launch time, which is the falling edge before it.

    An input ramps over the same 100 ps as the clock's falling edge, so the two share their corners:
    each PWL corner makes ngspice restart its step small, and inputs 50 ps after the clock's edge
    cost the checkerboard deck 12% more time points (design notes, CI over its 120 minutes).
    """
    levels = {name: [] for name in ["CEN", "WEN", "TM_STRESS", *[f"A{i}" for i in range(4)], *[f"D{i}" for i in range(16)]]}
    previous = {"address": 0, "data": 0}
    for cycle, access in enumerate(sequence):
        launch = launch_time(cycle)
        address = access.address if access.op != "idle" else previous["address"]
        data = access.data if access.op == "write" else previous["data"]
        values = {"CEN": int(access.op == "idle"), "WEN": int(access.op != "write"), "TM_STRESS": int(access.stress)}
        values |= {f"A{i}": (address >> i) & 1 for i in range(4)}
        values |= {f"D{i}": (data >> i) & 1 for i in range(16)}
        for name, value in values.items():
            levels[name].append((launch, value))
        previous = {"address": address, "data": data}
    # deselect once the sequence is over
    launch = launch_time(len(sequence))
    levels["CEN"].append((launch, 1))
    return levels


def pwl(points, idle):
    """PWL text for a list of (time in ns, level), with 100 ps edges and {vdd} as the high level."""
    text, level = [f"0 {{{idle}*vdd}}"], idle
    for time, value in points:
        if value != level:
            text.append(f"{time:g}n {{{level}*vdd}} {time + EDGE_NS:g}n {{{value}*vdd}}")
            level = value
    return "PWL(" + " ".join(text) + ")"


def clock(cycles, lead=0):
    """CLK low through power-up, then lead idle cycles and the given number of cycles, then stopped low."""
    first = FIRST_EDGE_NS - lead * PERIOD_NS - EDGE_NS / 2
    return (f"PULSE(0 {{vdd}} {first:g}n {EDGE_NS:g}n {EDGE_NS:g}n {PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n "
            f"{cycles + lead})")


def drivers(sequence, lead=0):
    """Sources and kit buffers that drive every macro input from the bench's own supply."""
    lines = ["* input drivers: PWL sources into kit buffers on the bench supply VIO"]
    lines.append(f"VCLK clk_src 0 {clock(len(sequence), lead)}")
    lines.append("XBCLK clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2")
    for name, points in pin_levels(sequence).items():
        idle = int(name in ("CEN", "WEN"))  # deselected and not writing before the first cycle
        net = name.lower()
        lines.append(f"V{name} {net}_src 0 {pwl(points, idle)}")
        lines.append(f"XB{name} {net}_src 0 0 vio vio {net} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


# Self-test and collar as kit cells (make selftest-gates), in the port order of its subcircuit
SELFTEST_NETLIST = "../build/bist/wimsa_bist_top.spice"
SELFTEST_PORTS = (["CLK", "BIST_GO", "BIST_DONE", "BIST_FAIL", "CEN", "WEN"] + [f"A{i}" for i in range(4)]
                  + [f"D{i}" for i in range(16)] + [f"Q{i}" for i in range(16)] + ["MACRO_CEN", "MACRO_WEN"]
                  + [f"MACRO_A{i}" for i in range(4)] + [f"MACRO_D{i}" for i in range(16)] + ["VPWR", "VGND"])

# The collar samples BIST_GO at a rising edge and launches its select at the falling edge after it, so
# the clock runs one idle cycle ahead of the first access to settle the select after power-up.
SELFTEST_LEAD_CYCLES = 1


def selftest():
    """The self-test on its own supply VBIST, idle with BIST_GO low, between the host pins and the macro."""
    nodes = {"CLK": "bist_clk", "VPWR": "vbist", "VGND": "0"}
    nodes |= {port: port.lower() for port in SELFTEST_PORTS if port not in nodes}
    return "\n".join([
        "* self-test and collar on VBIST, at the macro's supply voltage, held idle by BIST_GO low",
        f"VBIST vbist 0 PWL(0 0 {RAMP_NS:g}n {{vdd}})",
        "XBIST " + " ".join(nodes[port] for port in SELFTEST_PORTS) + " wimsa_bist_top",
        "VBIST_GO bist_go_src 0 0",
        "XBBIST_GO bist_go_src 0 0 vio vio bist_go sky130_fd_sc_hd__buf_2",
        "* the self-test's clock buffer sits on VBIST, so its clock load counts in idd",
        "XBBIST_CLK clk_src 0 0 vbist vbist bist_clk sky130_fd_sc_hd__buf_2",
    ])


# The macro bench times SAE against the falling bitline, which falls by volts a nanosecond, and a
# coarse step misplaced SAE by up to 0.1 ns there (a 9 mV differential at fs where a 50 ps step
# gives 259 mV). Its step is held by the truncation error at a seventh of ngspice's default
# (trtol=1), with a 1 ns limit, and no device bypass: at ss this took about a third of the time
# points of a flat 50 ps limit, and clock_to_q, bitline_diff, idd and leakage_per_bit stayed
# within 15 ps, 1.4 mV, 0.1 uA and 0.7% of it; a 5 ns limit moved leakage_per_bit by 3% (design
# notes, CI over its 120 minutes). The checkerboard bench keeps device bypass, the default trtol
# and a 5 ns limit, which put SAE up to 0.25 ns late at ss. The macro bench's setting stays within
# 7 ps and 4 mV of a 50 ps reference at ss and ff but costs about 2.4 times the CPU, which CI does
# not fit yet (design notes, Step control of the benches that read bits; signoff/pending).
STEP_CONTROL = {
    True: ".options klu trtol=1",
    False: "* KLU with device bypass, and a 5 ns step limit in place of TSTEP between the clock edges\n.options klu bypass=1",
}
STEP_LIMIT = {True: "1n", False: "5n"}

SAVED = (["v(clk)", "v(xdut.pch_b)", "v(xdut.sae)", "v(xdut.dwl)", "v(xdut.bl15)", "v(xdut.blb15)", "i(vdd)"]
         + [f"v(q{i})" for i in range(16)] + [f"v(xdut.wl{i})" for i in range(16)] + [f"v(xdut.rwl{i})" for i in range(16)])


# Latch nodes of column 15's sense amplifier, as named in the extracted column
SENSE_NODES = ["v(xdut.xcol15.xsa_sl)", "v(xdut.xcol15.xsa_slb)"]


def saved(bench):
    """The vectors that a bench writes: the macro bench adds the self-test's supply current and the latch nodes."""
    return SAVED + ["i(vbist)"] + SENSE_NODES if bench == "macro" else SAVED


def deck(title, sequence, data_file, timed, with_selftest=False):
    end = end_time(sequence)
    inputs = "cen wen a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(16))
    include = ".include ../spice/wimsa_macro.spice"
    if with_selftest:
        inputs = "macro_" + " macro_".join(inputs.split())
        include += f"\n.include {SELFTEST_NETLIST}"
    vectors = " ".join(saved("macro" if with_selftest else "checkerboard"))
    parts = [f"""* {title}
* Generated by python3 -m wimsa.stimulus; edit wimsa/patterns.py or wimsa/stimulus.py, not this file.

{include}

* macro, supply ramped with CLK low
VDD vdd 0 PWL(0 0 {RAMP_NS:g}n {{vdd}})
VIO vio 0 {{vdd}}
XDUT clk {inputs} {" ".join(f"q{i}" for i in range(16))} tm_stress vdd 0 wimsa_macro

* Q loads
{chr(10).join(f"CQ{i} q{i} 0 20f" for i in range(16))}
"""]
    if with_selftest:
        parts.append(selftest() + "\n")
    parts.append(f"""{drivers(sequence, SELFTEST_LEAD_CYCLES if with_selftest else 0)}

{STEP_CONTROL[timed]}
.save {vectors}
.tran 0.5n {end:g}n 0 {STEP_LIMIT[timed]}

.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} {vectors}
.endc
""")
    return "\n".join(parts)


def main(folder):
    folder = Path(folder)
    for name, title, sequence, timed in (("macro", "Wimsa macro bench", patterns.macro_sequence(), True),
                                         ("checkerboard", "Wimsa checkerboard bench", patterns.checkerboard_sequence(), False)):
        path = folder / f"{name}.sp"
        print(f"writing {path}")
        path.write_text(deck(title, sequence, f"{name}.data", timed, with_selftest=(name == "macro")))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "benches")

"""Merging of parallel fingers in an extracted netlist."""

import pytest

from wimsa import fingers

# Two fingers of one pfet written with their diffusions swapped, one lone nfet
# and a capacitor, in the form that Magic writes
LINES = [
    ".subckt cell A B G VDD VSS",
    "X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.0 as=0.4 ps=2.0 w=1 l=0.18",
    "X1 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=0.1 ps=0.5 w=0.5 l=0.15",
    "X2 B G A VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.0 as=0.2 ps=1.0 w=1 l=0.18",
    "C0 A VSS 1.5f",
    ".ends",
]


def test_parallel_fingers_become_one_instance():
    merged = fingers.merge(LINES)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 2
    pfet = devices[0].split()
    assert pfet[1:6] == ["A", "G", "B", "VDD", "sky130_fd_pr__pfet_01v8"]
    values = dict(item.split("=") for item in pfet[6:])
    # X2 has its drain on B, so its junctions are swapped before the mean is taken
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(0.2)
    assert float(values["as"]) == pytest.approx(0.4)
    assert "C0 A VSS 1.5f" in merged


def test_fingers_of_other_sizes_stay_apart():
    lines = [LINES[1], LINES[2].replace("w=0.5", "w=0.6"),
             "X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=0.1 ps=0.5 w=0.5 l=0.15"]
    merged = fingers.merge(lines)
    assert len(merged) == 3


def test_continuation_line_is_refused():
    with pytest.raises(ValueError):
        fingers.merge(["X0 A G B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18", "+ ad=0.2"])

"""Area estimate."""

import pytest

from wimsa import area

INVERTER = """* test inverter
.subckt inv A Y VDD VSS wn=0.42 wp=0.84
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends
.subckt top A Y VDD VSS
XI A Y VDD VSS inv
+ wp=1.0
XJ A Y VDD VSS inv m=2
.ends
"""


def library(tmp_path, text=INVERTER):
    (tmp_path / "cells.spice").write_text(text)
    return area.read_library(tmp_path)


def test_device_area_of_a_known_inverter(tmp_path):
    print("inverter with its default widths, one width set on a continuation line, and two in parallel")
    cells = library(tmp_path)
    footprint = 0.15 + 2 * area.EXTENSION
    assert area.device_area(cells, "inv") == pytest.approx((0.84 + 0.42) * footprint)
    assert area.device_area(cells, "top") == pytest.approx((1.0 + 0.42) * footprint + 2 * (0.84 + 0.42) * footprint)


def test_unknown_model_fails(tmp_path):
    cells = library(tmp_path, INVERTER.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    with pytest.raises(ValueError, match="unknown model"):
        area.device_area(cells, "inv")


def test_subcircuit_defined_twice_fails(tmp_path):
    (tmp_path / "again.spice").write_text(INVERTER)
    with pytest.raises(ValueError, match="defined twice"):
        library(tmp_path)


def test_column_calibrates_the_packing_factor():
    print("the project's netlists: the drawn column against its device area")
    rows, packing = area.estimate(area.read_library())
    block, count, each, drawn = rows[0]
    assert block == "wimsa_column" and count == 16
    assert packing * each == pytest.approx(area.DRAWN_COLUMN)
    assert drawn == pytest.approx(16 * area.DRAWN_COLUMN)

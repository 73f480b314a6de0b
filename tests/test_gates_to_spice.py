"""Tests of the gate-level netlist converter on a small known netlist."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "flow" / "gates_to_spice.py")
gates_to_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gates_to_spice)

ORDER = ["CLK", "Q0", "QN", "VPWR", "VGND"]


@pytest.fixture
def gates(cases):
    return cases / "gates"


def convert(gates, text=None, tmp_path=None, order=ORDER):
    verilog = gates / "toggle.v"
    if text is not None:
        verilog = tmp_path / "toggle.v"
        verilog.write_text(text)
    return gates_to_spice.convert(verilog, gates / "kit.spice", "toggle", order)


def test_known_netlist(gates):
    print("converting the toggle flip-flop")
    text, count = convert(gates)
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert count == 2
    assert lines == [
        ".subckt toggle CLK Q0 QN VPWR VGND",
        "X_1_ CLK QN VGND VGND VPWR VPWR Q0 sky130_fd_sc_hd__dfxtp_1",
        "X_2_ Q0 VGND VGND VPWR VPWR QN sky130_fd_sc_hd__inv_1",
        ".ends toggle",
    ]


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__inv_8 _2_"), "not in the kit"),
    (("    .Y(\\state.next )\n", ""), "open"),
    (("    .A(Q[0]),", "    .B(Q[0]),"), "lacks"),
    (("  assign QN", "  always QN"), "unparsed"),
    (("  assign QN = \\state.next ;", "  assign QN = CLK;"), "joined"),
    (("  assign QN = \\state.next ;", "  assign QN = ~CLK;"), "plain connection"),
    (("module toggle(CLK, Q, QN);", "module toggle(CLK, Q, QN, EN);\n  input EN;"), "differ"),
])
def test_garbled_netlist_fails(gates, tmp_path, change, message):
    text = (gates / "toggle.v").read_text()
    assert change[0] in text
    with pytest.raises(gates_to_spice.NetlistError, match=message):
        convert(gates, text.replace(*change), tmp_path)


def test_nodes_that_differ_only_in_case_fail(gates, tmp_path):
    text = (gates / "toggle.v").read_text().replace("  assign QN = \\state.next ;\n", "")
    text = text.replace("\\state.next ", "qn")
    with pytest.raises(gates_to_spice.NetlistError, match="both map"):
        convert(gates, text, tmp_path)


def test_missing_netlist_fails(gates, tmp_path):
    with pytest.raises(OSError):
        gates_to_spice.convert(tmp_path / "none.v", gates / "kit.spice", "toggle", ORDER)


def test_bench_order_holds_every_port_once():
    ports = gates_to_spice.SELFTEST_PORTS
    assert len(ports) == len(set(ports)) == 2 + 2 + 2 + 4 + 16 + 16 + 2 + 4 + 16 + 2

"""Consistency of the hand-written netlists."""

import re
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"
DEVICE = re.compile(r"^(XM\d)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+(.*)$", re.M)


def devices(text, subcircuit):
    body = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends", text, re.M | re.S)
    assert body, f"no subcircuit {subcircuit}"
    found = {}
    for name, model, parameters in DEVICE.findall(body[0]):
        sizes = dict(re.findall(r"(\w+)=(\S+)", parameters))
        found[name] = (model, sizes["w"], sizes["l"])
    return found


def test_replica_cell_has_the_bitcell_devices():
    print("comparing the replica cell with the bitcell")
    cell = devices((SPICE / "wimsa_bitcell.spice").read_text(), "wimsa_bitcell")
    replica = devices((SPICE / "wimsa_replica.spice").read_text(), "wimsa_replica_cell")
    assert len(cell) == 9
    assert replica == cell


def test_every_device_has_junction_geometry():
    for path in SPICE.glob("*.spice"):
        for line in path.read_text().splitlines():
            if re.match(r"^XM\w*\s", line):
                for key in ("ad", "as", "pd", "ps"):
                    assert f" {key}=" in line, f"{path.name}: {line}"


def test_no_multiplier_on_own_subcircuits():
    for path in SPICE.glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("X") and "wimsa_" in line:
                assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: {line}"

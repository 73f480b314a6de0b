#!/usr/bin/env python3
"""Self-test gates to SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wimsa.stimulus import SELFTEST_PORTS  # noqa: E402

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"1'b0": "VGND", "1'h0": "VGND", "1'b1": "VPWR", "1'h1": "VPWR"}


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Port order of every kit subcircuit, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no subcircuit in {path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)


IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}\s*(?:\[\d+\])?|\d+'[bh][01])"


def parse(text, top):
    """Ports, aliases and cell instances of one flat module."""
    text = strip_comments(text)
    module = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.DOTALL)
    if not module:
        raise NetlistError(f"no module {top}")
    if re.search(r"\bmodule\b", text[module.end():]):
        raise NetlistError("the netlist holds more than one module; synthesise it flat")
    body = module.group(2)

    ports = {}
    for direction, width, names in re.findall(r"\b(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);", body):
        high, low = map(int, re.findall(r"\d+", width)) if width else (None, None)
        for name in (word.strip() for word in names.split(",")):
            if direction == "inout":
                raise NetlistError(f"inout port {name}")
            bits = [name] if high is None else [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
            for bit in bits:
                ports[bit] = direction

    # Take only plain net-to-net assignments; a concatenation or an expression is unreadable here
    aliases = [(normal(left), normal(right)) for left, right in re.findall(rf"\bassign\s+({NET})\s*=\s*({NET})\s*;", body)]
    if len(aliases) != len(re.findall(r"\bassign\b", body)):
        raise NetlistError("an assign statement is not a plain connection of two nets")

    instances = []
    statements = re.sub(r"\b(input|output|inout|wire|assign)\b[^;]*;", " ", body)
    for cell, name, connections in re.findall(rf"({IDENTIFIER})\s*({IDENTIFIER})\s*\((.*?)\)\s*;", statements, re.DOTALL):
        pins = dict(re.findall(rf"\.(\w+)\s*\(\s*({NET})\s*\)", connections))
        if len(pins) != len(re.findall(r"\.\w+\s*\(", connections)):
            raise NetlistError(f"unreadable connection of {name.strip()}")
        instances.append((cell.strip(), name.strip().lstrip("\\"), {pin: normal(net) for pin, net in pins.items()}))
    leftover = re.sub(rf"({IDENTIFIER})\s*({IDENTIFIER})\s*\((.*?)\)\s*;", " ", statements, flags=re.DOTALL)
    if leftover.strip():
        raise NetlistError(f"unparsed text in the netlist: {leftover.strip()[:80]!r}")
    return ports, aliases, instances


def normal(net):
    net = net.strip().lstrip("\\").strip()
    return re.sub(r"\s+", "", net)


def spice_name(net):
    """A SPICE node name for a Verilog net: brackets become a suffix, other odd characters underscores."""
    if net in CONSTANTS:
        return CONSTANTS[net]
    name = re.sub(r"\[(\d+)\]$", r"\1", net)
    return re.sub(r"[^\w]", "_", name)


def convert(verilog, kit, top, order=SELFTEST_PORTS):
    ports, aliases, instances = parse(Path(verilog).read_text(), top)
    pins = kit_pins(kit)

    # Check the ports against the bench's order
    expected = [port for port in order if port not in SUPPLIES]
    if sorted(map(spice_name, ports)) != sorted(expected):
        raise NetlistError(f"ports {sorted(map(spice_name, ports))} differ from the bench's {sorted(expected)}")

    # Join aliased nets under a constant or a port name
    join = {}

    def find(net):
        while net in join:
            net = join[net]
        return net

    def rank(net):
        return 2 if net in CONSTANTS else 1 if net in ports else 0

    for left, right in aliases:
        first, second = find(left), find(right)
        if first == second:
            continue
        if rank(first) and rank(second):
            raise NetlistError(f"{first} and {second} can't be joined inside a subcircuit")
        if rank(first) >= rank(second):
            join[second] = first
        else:
            join[first] = second

    # Map every node to a unique SPICE name
    names = {}

    def node(net):
        # SPICE folds case, so compare names in lower case
        name = spice_name(find(net))
        if names.setdefault(name.lower(), find(net)) != find(net):
            raise NetlistError(f"nets {names[name.lower()]} and {find(net)} both map to node {name}")
        return name

    for port in ports:
        node(port)
    lines = [f"* {top}, kit cells of sky130_fd_sc_hd",
             f"* Generated by flow/gates_to_spice.py from {Path(verilog).name}; do not edit.",
             "",
             ".subckt " + top + " " + " ".join(order)]
    for cell, name, connections in instances:
        if not cell.startswith(PREFIX) or cell not in pins:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE")
        order = pins[cell]
        missing = [pin for pin in order if pin not in SUPPLIES and pin not in connections]
        unknown = [pin for pin in connections if pin not in order]
        if unknown:
            raise NetlistError(f"{name} ({cell}) has pins {unknown} that the kit's SPICE lacks")
        if missing:
            raise NetlistError(f"{name} ({cell}) leaves pins {missing} open")
        nodes = [SUPPLIES[pin] if pin in SUPPLIES else node(connections[pin]) for pin in order]
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", default="wimsa_bist_top")
    parser.add_argument("--kit", default=str(KIT_SPICE))
    arguments = parser.parse_args()
    try:
        text, count = convert(arguments.verilog, arguments.kit, arguments.top)
    except (NetlistError, OSError) as error:
        raise SystemExit(f"gates_to_spice: {error}")
    Path(arguments.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.spice).write_text(text)
    print(f"gates_to_spice: wrote {count} cells to {arguments.spice}")


if __name__ == "__main__":
    main()

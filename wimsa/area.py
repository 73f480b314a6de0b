"""Macro area estimate."""

import ast
import operator
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# Diffusion on each side of a gate, in um: contact to gate (licon.11, 0.055), the contact
# itself (licon.1, 0.17) and diffusion beyond the contact (licon.5c, 0.06)
EXTENSION = 0.055 + 0.17 + 0.06

# Bounding box of the drawn column in um2, row column_area of the CI run of 40acb5c
DRAWN_COLUMN = 1041.7

PERIPHERY = ("wimsa_control", "wimsa_row_decoder", "wimsa_write_driver", "wimsa_replica")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


@dataclass
class Subcircuit:
    defaults: dict
    instances: list = field(default_factory=list)


def statements(path):
    """Lines of a SPICE file with continuations joined and comments left out."""
    joined = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def split(words):
    """Names and name=value parameters of a statement's words."""
    names = [word for word in words if "=" not in word]
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return names, values


def read_library(folder=SPICE):
    """Every subcircuit of the netlists in folder, by name."""
    library = {}
    for path in sorted(folder.glob("*.spice")):
        print(f"reading {path.relative_to(folder.parent)}")
        current = None
        for text in statements(path):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                if name in library:
                    raise ValueError(f"{path}: subcircuit {name} is defined twice")
                current = library[name] = Subcircuit(split(words[2:])[1])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names, values = split(words[1:])
                current.instances.append((names[-1], values))
    return library


def evaluate(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in scope:
        return scope[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left, scope), evaluate(node.right, scope))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -evaluate(node.operand, scope)
    raise ValueError(f"cannot evaluate {ast.unparse(node)}")


def number(text, scope):
    """A plain number or a braced expression of the subcircuit's parameters."""
    return evaluate(ast.parse(text.strip("{}'"), mode="eval").body, scope)


def device_area(library, name, parameters=None):
    """Sum of W x (L + 2 x EXTENSION) over every transistor of a subcircuit, in um2."""
    cell = library[name]
    scope = {key: number(text, {}) for key, text in cell.defaults.items()}
    scope.update(parameters or {})
    total = 0.0
    for model, values in cell.instances:
        if model in TRANSISTORS:
            width, length = number(values["w"], scope), number(values["l"], scope)
            total += number(values.get("m", "1"), scope) * width * (length + 2 * EXTENSION)
        elif model in library:
            settings = {key: number(text, scope) for key, text in values.items() if key != "m"}
            total += number(values.get("m", "1"), scope) * device_area(library, model, settings)
        else:
            raise ValueError(f"{name}: instance of unknown model {model}")
    return total


def estimate(library):
    """Rows of (block, count, device area, area) for the macro, and the packing factor."""
    column = device_area(library, "wimsa_column")
    packing = DRAWN_COLUMN / column
    counts = Counter(model for model, _ in library["wimsa_macro"].instances)
    missing = [block for block in (*PERIPHERY, "wimsa_column") if block not in counts]
    if missing:
        raise ValueError(f"wimsa_macro holds no {', '.join(missing)}")

    rows = [("wimsa_column", counts["wimsa_column"], column, counts["wimsa_column"] * DRAWN_COLUMN)]
    for block in PERIPHERY:
        each = device_area(library, block)
        rows.append((block, counts[block], each, counts[block] * each * packing))
    return rows, packing


def main():
    library = read_library()
    rows, packing = estimate(library)

    # calibrate on the drawn column
    print(f"source and drain extension {EXTENSION:.3f} um a side")
    print(f"drawn column {DRAWN_COLUMN:.1f} um2 over {rows[0][2]:.1f} um2 of devices: packing factor {packing:.2f}")

    # sum the blocks
    print(f"{'block':<20} {'count':>5} {'devices each (um2)':>19} {'area (um2)':>11}")
    for block, count, each, area in rows:
        kind = "drawn" if block == "wimsa_column" else "estimate"
        print(f"{block:<20} {count:>5} {each:>19.1f} {area:>11.1f}  {kind}")
    periphery = sum(area for _, _, _, area in rows[1:])
    print(f"{'periphery':<20} {'':>5} {'':>19} {periphery:>11.1f}  estimate")
    print(f"{'macro':<20} {'':>5} {'':>19} {rows[0][3] + periphery:>11.1f}  self-test not included")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Access sequences of the macro benches."""

from dataclasses import dataclass

ROWS = 16
BITS = 16
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Access:
    op: str  # "write", "read" or "idle" (CEN high)
    address: int = 0
    data: int = 0  # written word, or the word that a read must return
    stress: bool = False


def write(address, data):
    return Access("write", address, data & MASK)


def read(address, expect, stress=False):
    return Access("read", address, expect & MASK, stress)


def macro_sequence():
    """First and last row with both data values, Q held through writes, stress reads, supply current."""
    return [
        write(0, 0x0000),
        write(15, 0xFFFF),
        read(0, 0x0000),
        write(0, 0xFFFF),
        read(15, 0xFFFF),
        write(15, 0x0000),
        read(0, 0xFFFF),
        read(15, 0x0000),
        Access("idle"),
        read(0, 0xFFFF, stress=True),
        read(15, 0x0000, stress=True),
        # alternating write and read for the supply current
        write(5, 0xA5A5),
        read(5, 0xA5A5),
        write(10, 0x5A5A),
        read(10, 0x5A5A),
    ]


SUPPLY_WINDOW = (11, 15)  # cycles over which idd is averaged


def checkerboard_sequence():
    """0x5555 and 0xAAAA on alternate rows, read back, then the inverse, read back."""
    def word(row, inverse):
        return 0x5555 if (row % 2 == 0) != inverse else 0xAAAA

    sequence = []
    for inverse in (False, True):
        sequence += [write(row, word(row, inverse)) for row in range(ROWS)]
        sequence += [read(row, word(row, inverse)) for row in range(ROWS)]
    return sequence


def march_sequence():
    """The self-test's March C-: {w0; up (r0, r0, w1); up (r1, r1, w0); down (r0, w1); down (r1, w0); r0}."""
    elements = [
        (False, ["w0"]),
        (False, ["r0", "r0", "w1"]),
        (False, ["r1", "r1", "w0"]),
        (True, ["r0", "w1"]),
        (True, ["r1", "w0"]),
        (False, ["r0"]),
    ]
    sequence = []
    for descending, operations in elements:
        for address in (reversed(range(ROWS)) if descending else range(ROWS)):
            for operation in operations:
                data = MASK * int(operation[1])
                sequence.append(write(address, data) if operation[0] == "w" else read(address, data))
    return sequence

#!/usr/bin/env python3
"""Write an ngspice script that lists the kit's poly resistors under one instance.

    python3 tools/poly_resistors.py deck.txt flat.txt --under xdut.xcore --out poly.ctl

reads the output of `listing d` (the deck before subcircuit expansion) and of
`listing e` (the flattened deck), and writes a script for `source` that sets
poly_resistors to the flattened resistors inside every instance of a
sky130_fd_pr__res_high_po cell below --under, and the vector poly_count to the
number of those instances. Finding none, or a listing it cannot read, gives a
message on stderr, no script and a non-zero exit status. listed_resistors()
gives the same resistors with their two nodes, for test currents across them.
"""

import argparse
import re
import sys
from pathlib import Path

KIT_CELL = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?$")
NUMBERED = re.compile(r"^\s*\d+\s*:\s?")


class ListingError(Exception):
    pass


def read_lines(path):
    try:
        text = Path(path).read_text(encoding="ascii", errors="strict")
    except OSError as error:
        raise ListingError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ListingError(f"{path} is not a text file") from None
    return [NUMBERED.sub("", line).strip().lower() for line in text.splitlines()]


def hierarchy(lines):
    """Top-level instances and each subcircuit's instances, as (name, cell) pairs."""
    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0] == ".subckt":
            cells[fields[1]] = []
    if not cells:
        raise ListingError("the deck listing defines no subcircuit")

    top, current, control = [], None, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] in (".control", ".endc"):
            control = fields[0] == ".control"
        elif control:
            continue
        elif fields[0] == ".subckt":
            current = cells[fields[1]]
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("x"):
            # the cell is the last field that names a subcircuit or a kit poly cell
            cell = next((field for field in reversed(fields[1:])
                         if field in cells or KIT_CELL.match(field)), None)
            if cell is None:
                raise ListingError(f"no known cell in '{line}'")
            (top if current is None else current).append((fields[0], cell))
    return top, cells


def poly_instances(lines, under):
    """Flattened paths of every kit poly resistor inside the instance path `under`."""
    top, cells = hierarchy(lines)
    found = []

    def walk(path, instances):
        for name, cell in instances:
            inner = f"{path}.{name}" if path else name
            if KIT_CELL.match(cell):
                if inner.startswith(under + "."):
                    found.append(inner)
            elif cell in cells:
                walk(inner, cells[cell])

    walk("", top)
    return found


def flat_resistors(lines, instances):
    """(name, node, node) of the flattened deck's resistors inside each instance, by instance."""
    resistors = []
    for line in lines:
        if line.startswith("r."):
            fields = line.split()
            if len(fields) < 3:
                raise ListingError(f"no two nodes in '{line}'")
            resistors.append(tuple(fields[:3]))
    devices = {}
    for instance in instances:
        inside = [resistor for resistor in resistors
                  if resistor[0].startswith(f"r.{instance}.")]
        if not inside:
            raise ListingError(f"the flattened deck holds no resistor inside {instance}")
        devices[instance] = inside
    return devices


def listed_resistors(deck_lines, flat_lines, under):
    """(name, node, node) of every resistor inside a kit poly cell below the instance path under."""
    under = under.lower()
    instances = poly_instances(deck_lines, under)
    if not instances:
        raise ListingError(f"no sky130_fd_pr__res_high_po cell below {under}")
    devices = flat_resistors(flat_lines, instances)
    return [resistor for inside in devices.values() for resistor in inside], len(devices)


def script(devices):
    names = [name for inside in devices.values() for name, _, _ in inside]
    return "\n".join(["*ng_script",
                      ".control",
                      f"set poly_resistors = ( {' '.join(names)} )",
                      f"let poly_count = {len(devices)}",
                      ".endc",
                      ""])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="output of listing d")
    parser.add_argument("flat", help="output of listing e")
    parser.add_argument("--under", required=True, help="instance path, such as xdut.xcore")
    parser.add_argument("--out", required=True, help="script to write")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.unlink(missing_ok=True)
    under = arguments.under.lower()
    try:
        instances = poly_instances(read_lines(arguments.deck), under)
        if not instances:
            raise ListingError(f"no sky130_fd_pr__res_high_po cell below {under}")
        devices = flat_resistors(read_lines(arguments.flat), instances)
    except ListingError as error:
        print(f"poly_resistors.py: {error}", file=sys.stderr)
        return 1
    out.write_text(script(devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Merge the gate fingers of an extracted netlist into multi-finger devices.

    python3 tools/merge_fingers.py build/extracted/slitank_core.spice build/layout/slitank_core_merged.spice

Magic's extraction keeps every finger as its own MOSFET. Fingers with the
same model, gate, body, channel length and finger width, whose drain and
source join the same two nets (in either order), become one device with the
summed width, nf set to the finger count, and the summed junction areas and
perimeters of each net. Every other line, parasitic capacitors included, is
kept as it is. A missing file, a MOSFET line that cannot be read or a netlist
without a subcircuit gives a message on stderr and a non-zero exit status.
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\S+$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mosfet(line, number):
    fields = line.split()
    if len(fields) < 6 or not MOSFET.match(fields[5]):
        return None
    name, drain, gate, source, body, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise MergeError(f"line {number}: '{field}' is not key=value")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {key} = '{value}' is not a number") from None
    for key in ("w", "l"):
        if key not in values or values[key] <= 0:
            raise MergeError(f"line {number}: {name} has no positive {key}")
    for key in ("nf", "m", "mult"):
        if values.get(key, 1) != 1:
            raise MergeError(f"line {number}: {name} has {key} = {values[key]:g}, not one finger")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, **{key: values.get(key, 0.0) for key in SIZES}}


def group_key(device):
    return (device["model"], device["gate"], device["body"],
            frozenset((device["drain"], device["source"])),
            round(device["l"], 6), round(device["w"], 6))


def merged_line(devices):
    first = devices[0]
    drain, source = first["drain"], first["source"]
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for device in devices:
        area[device["drain"]] += device["ad"]
        area[device["source"]] += device["as"]
        perimeter[device["drain"]] += device["pd"]
        perimeter[device["source"]] += device["ps"]
    if drain == source:
        drain_area = source_area = area[drain] / 2
        drain_perimeter = source_perimeter = perimeter[drain] / 2
    else:
        drain_area, source_area = area[drain], area[source]
        drain_perimeter, source_perimeter = perimeter[drain], perimeter[source]
    count = len(devices)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['body']} {first['model']} "
            f"w={first['w'] * count:.6g} l={first['l']:.6g} nf={count} "
            f"ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} "
            f"ps={source_perimeter:.6g}")


def merge(text):
    lines = joined_lines(text)
    if not any(re.match(r"\s*\.subckt\s", line, re.IGNORECASE) for line in lines):
        raise MergeError("the netlist has no subcircuit")
    groups = {}
    output = []
    for number, line in enumerate(lines, 1):
        device = parse_mosfet(line, number) if line[:1] in "xXmM" else None
        if device is None:
            output.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(device)
    fingers = sum(len(group) for group in groups.values())
    result = ["* fingers merged by tools/merge_fingers.py"]
    result += [merged_line(groups[item]) if isinstance(item, tuple) else item for item in output]
    return "\n".join(result) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
    except OSError as error:
        print(f"merge_fingers.py: cannot read {argv[1]}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(text)
    except MergeError as error:
        print(f"merge_fingers.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(merged)
    print(f"{argv[2]}: {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

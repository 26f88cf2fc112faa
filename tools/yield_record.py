#!/usr/bin/env python3
"""Write the yield of one row over mismatch seeds from signoff's values.csv.

    python3 tools/yield_record.py build/yield/spec/values.csv --row gm_margin --min 2 --seeds 200

prints a record: the number of seeds, how many met the limit in every value
they printed, the yield, the worst value and every failing seed with its
values. A missing or garbled file, or a row with no values, gives a message
on stderr and a non-zero exit status.
"""

import argparse
import csv
import math
import re
import sys


class RecordError(Exception):
    pass


def seed_values(path, row):
    try:
        with open(path, newline="", encoding="ascii") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RecordError(f"{path} has no row, where and value columns")
            seeds = {}
            for number, line in enumerate(reader, 2):
                if line["row"] != row:
                    continue
                match = re.fullmatch(r"(\S+) sample (\d+)", line["where"] or "")
                if not match:
                    raise RecordError(f"{path} line {number}: '{line['where']}' names no sample")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{path} line {number}: '{line['value']}' is not a number") \
                        from None
                if not math.isfinite(value):
                    raise RecordError(f"{path} line {number}: '{line['value']}' is not finite")
                seeds.setdefault(int(match.group(2)), []).append(value)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not a text file") from None
    if not seeds:
        raise RecordError(f"{path} holds no value of row {row}")
    return seeds


def record(seeds, minimum=None, maximum=None):
    if minimum is None and maximum is None:
        raise RecordError("give --min or --max")

    def meets(value):
        return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)

    failing = {seed: values for seed, values in seeds.items() if not all(map(meets, values))}
    values = [value for group in seeds.values() for value in group]
    worst = min(values) if minimum is not None else max(values)
    lines = [f"seeds: {len(seeds)}",
             f"met: {len(seeds) - len(failing)}",
             f"yield: {100 * (len(seeds) - len(failing)) / len(seeds):.1f} %",
             f"worst value: {worst:.4g}"]
    lines += [f"failing seed {seed}: " + ", ".join(f"{value:.4g}" for value in failing[seed])
              for seed in sorted(failing)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("values", help="values.csv of a signoff sim run with --samples")
    parser.add_argument("--row", required=True)
    parser.add_argument("--min", type=float, dest="minimum")
    parser.add_argument("--max", type=float, dest="maximum")
    parser.add_argument("--seeds", type=int, help="number of seeds the run must hold")
    arguments = parser.parse_args(argv)
    try:
        seeds = seed_values(arguments.values, arguments.row)
        if arguments.seeds is not None and len(seeds) != arguments.seeds:
            raise RecordError(f"{arguments.values} holds {len(seeds)} seeds of row "
                              f"{arguments.row}, not {arguments.seeds}")
        lines = record(seeds, arguments.minimum, arguments.maximum)
    except RecordError as error:
        print(f"yield_record.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

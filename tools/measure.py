#!/usr/bin/env python3
"""Print one waveform figure from an ngspice wrdata file.

The file must be written by wrdata after `set wr_singlescale` and
`set wr_vecnames`. Example, from a bench's post step:

    python3 tools/measure.py frequency tank.txt --signal 'v(xdut.tankp)' \\
        --minus 'v(xdut.tankn)' --start 5e-9 --scale 1e9 --name fa_ghz

prints one line such as `fa_ghz = 2.50312`. Any input that cannot be read
or measured gives a message on stderr, no figure and a non-zero exit status.
"""

import argparse
import math
import sys

# settle reads a level, not cycles, and ignores --min-cycles
MIN_CYCLES = {"frequency": 20, "gain": 20, "drift": 20, "amplitude": 5, "t90": 5, "settle": 1}


class MeasureError(Exception):
    pass


def read_waveform(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    names = rows[0][1]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line (set wr_vecnames before wrdata)")

    # data rows
    columns = [[] for _ in names]
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {number}: {len(fields)} values under {len(names)} names")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: '{field}' is not finite")
            column.append(value)

    if len(columns[0]) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    times = columns[0]
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise MeasureError(
                f"{path}: time steps back at row {index + 1}, so it holds more than one run")
    return names, columns


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column_index(names, key):
    if key in names:
        if names.count(key) > 1:
            raise MeasureError(f"column '{key}' appears {names.count(key)} times "
                               "(set wr_singlescale before wrdata)")
        return names.index(key)
    try:
        index = int(key)
    except ValueError:
        raise MeasureError(f"no column '{key}' among: {' '.join(names)}") from None
    if not 0 <= index < len(names):
        raise MeasureError(f"column {index} does not exist, the file has {len(names)}")
    return index


def select(names, columns, signal, minus, start, stop):
    times = columns[0]
    values = columns[column_index(names, signal)]
    if minus is not None:
        other = columns[column_index(names, minus)]
        values = [a - b for a, b in zip(values, other)]

    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")
    kept = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(kept) < 2:
        raise MeasureError(f"fewer than two time points in [{start:g}, {stop:g}]")
    return [t for t, _ in kept], [v for _, v in kept]


def centred(times, values):
    # time-weighted mean, because ngspice steps are uneven
    area = sum((times[i + 1] - times[i]) * (values[i] + values[i + 1]) / 2
               for i in range(len(times) - 1))
    span = times[-1] - times[0]
    mean = area / span if span > 0 else sum(values) / len(values)
    return [v - mean for v in values]


def rising_crossings(times, values):
    """(time, index of the first sample after it) of every rising zero crossing."""
    crossings = []
    for i in range(len(values) - 1):
        before, after = values[i], values[i + 1]
        if before < 0 <= after:
            fraction = -before / (after - before)
            crossings.append((times[i] + fraction * (times[i + 1] - times[i]), i + 1))
    return crossings


def cycles(times, values):
    """(centre time, (max - min) / 2) of every whole cycle, rising crossing to rising crossing."""
    crossings = rising_crossings(times, values)
    result = []
    for (begin, first), (end, last) in zip(crossings, crossings[1:]):
        span = values[first:last]
        result.append(((begin + end) / 2, (max(span) - min(span)) / 2))
    return result


def frequency(times, values, min_cycles):
    crossings = rising_crossings(times, centred(times, values))
    if len(crossings) < 2:
        raise MeasureError("signal has no whole cycle in the window")
    count = len(crossings) - 1
    if count < min_cycles:
        raise MeasureError(f"{count} whole cycles in the window, {min_cycles} needed")
    return count / (crossings[-1][0] - crossings[0][0])


def amplitude(times, values, min_cycles):
    envelope = cycles(times, centred(times, values))
    if not envelope:
        raise MeasureError("signal has no whole cycle in the window")
    if len(envelope) < min_cycles:
        raise MeasureError(f"{len(envelope)} whole cycles in the window, {min_cycles} needed")
    return sum(height for _, height in envelope) / len(envelope)


def settling_time(times, values, final, band, origin, min_cycles):
    envelope = cycles(times, centred(times, values))
    tail = [height for centre, height in envelope if centre >= times[-1] - final]
    if len(tail) < min_cycles:
        raise MeasureError(
            f"{len(tail)} whole cycles in the last {final:g} s, {min_cycles} needed")
    settled = sum(tail) / len(tail)

    # last point outside the band, then the first point after it
    outside = [k for k, (_, height) in enumerate(envelope)
               if abs(height - settled) > band * settled]
    first = outside[-1] + 1 if outside else 0
    if first == len(envelope):
        raise MeasureError(
            f"envelope ends outside {band:.0%} of its final amplitude {settled:g}")
    return envelope[first][0] - origin


def level_settling_time(times, values, final, band, origin):
    """Time from origin at which a level last enters band (a fraction) of its final value.

    The final value is the time-weighted mean over the last `final` seconds; the
    entry is interpolated between the last sample outside the band and the next.
    """
    window = [(t, v) for t, v in zip(times, values) if t >= times[-1] - final]
    if len(window) < 2 or times[-1] - times[0] < final:
        raise MeasureError(f"the run is shorter than the final window of {final:g} s")
    span = window[-1][0] - window[0][0]
    settled = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(window, window[1:])) / span
    if settled == 0:
        raise MeasureError("the final value is zero, so a relative band has no width")
    width = band * abs(settled)
    outside = [k for k, value in enumerate(values) if abs(value - settled) > width]
    if not outside:
        return times[0] - origin
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError(f"the level ends outside {band:g} of its final value {settled:g}")
    # interpolate to the band edge on the side it came from
    edge = settled + width if values[last] > settled else settled - width
    before, after = values[last], values[last + 1]
    fraction = (edge - before) / (after - before) if after != before else 1.0
    return times[last] + fraction * (times[last + 1] - times[last]) - origin


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument(
        "quantity", choices=sorted(MIN_CYCLES),
        help="frequency from rising zero crossings, gain as the frequency change from "
             "FILE to --other over --low to --high, drift as the frequency's distance "
             "in percent from its value in the reference window (of --other if given), "
             "amplitude as the mean per-cycle "
             "(max - min) / 2, t90, the start-up time of the envelope to within the band, "
             "or settle, the time a level (not an oscillation) takes to stay within the band")
    parser.add_argument("file", help="wrdata output")
    parser.add_argument("--other", help="gain: wrdata output at the --high control value; "
                        "drift: wrdata output that holds the reference window")
    parser.add_argument("--low", type=float, help="gain: control value of FILE")
    parser.add_argument("--high", type=float, help="gain: control value of --other")
    parser.add_argument("--signal", required=True,
                        help="header name (exact) or 0-based column number")
    parser.add_argument("--minus", help="column subtracted from the signal")
    parser.add_argument("--start", type=float, help="window start in s (default: first point)")
    parser.add_argument("--stop", type=float, help="window stop in s (default: last point)")
    parser.add_argument("--ref-start", type=float,
                        help="drift: reference window start in s")
    parser.add_argument("--ref-stop", type=float,
                        help="drift: reference window stop in s (default: last point)")
    parser.add_argument("--name", help="name printed before the value (default: the quantity)")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="divisor of the printed value, such as 1e9 for GHz")
    parser.add_argument("--min-cycles", type=int,
                        help="whole cycles required in the window, or in the final "
                             "window for t90 (default: 20 for frequency, else 5)")
    parser.add_argument("--final", type=float, default=10e-9,
                        help="t90, settle: length in s of the window that sets the final "
                             "amplitude or level")
    parser.add_argument("--band", type=float, default=0.1,
                        help="t90, settle: settling band as a fraction of the final value")
    parser.add_argument("--origin", type=float, default=0.0,
                        help="t90, settle: time in s from which the time is counted")
    arguments = parser.parse_args(argv)

    if arguments.min_cycles is None:
        arguments.min_cycles = MIN_CYCLES[arguments.quantity]
    if arguments.min_cycles < 1:
        parser.error("--min-cycles must be at least 1")
    if not (math.isfinite(arguments.scale) and arguments.scale > 0):
        parser.error("--scale must be a positive number")
    if not arguments.final > 0:
        parser.error("--final must be positive")
    if not 0 < arguments.band < 1:
        parser.error("--band must lie between 0 and 1")
    if arguments.quantity == "gain":
        if arguments.other is None or arguments.low is None or arguments.high is None:
            parser.error("gain needs --other, --low and --high")
        if arguments.high == arguments.low:
            parser.error("gain needs --high different from --low")
    if arguments.quantity == "drift" and arguments.ref_start is None:
        parser.error("drift needs --ref-start")
    return arguments


def measured_frequency(path, arguments):
    names, columns = read_waveform(path)
    times, values = select(names, columns, arguments.signal, arguments.minus,
                           arguments.start, arguments.stop)
    return frequency(times, values, arguments.min_cycles)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.quantity == "gain":
            low = measured_frequency(arguments.file, arguments)
            high = measured_frequency(arguments.other, arguments)
            value = (high - low) / (arguments.high - arguments.low)
        elif arguments.quantity == "drift":
            names, columns = read_waveform(arguments.file)
            times, values = select(names, columns, arguments.signal, arguments.minus,
                                   arguments.start, arguments.stop)
            early = frequency(times, values, arguments.min_cycles)
            if arguments.other is not None:
                names, columns = read_waveform(arguments.other)
            times, values = select(names, columns, arguments.signal, arguments.minus,
                                   arguments.ref_start, arguments.ref_stop)
            settled = frequency(times, values, arguments.min_cycles)
            value = 100 * abs(early - settled) / settled
        else:
            names, columns = read_waveform(arguments.file)
            times, values = select(names, columns, arguments.signal, arguments.minus,
                                   arguments.start, arguments.stop)
            if arguments.quantity == "frequency":
                value = frequency(times, values, arguments.min_cycles)
            elif arguments.quantity == "amplitude":
                value = amplitude(times, values, arguments.min_cycles)
            elif arguments.quantity == "settle":
                value = level_settling_time(times, values, arguments.final, arguments.band,
                                            arguments.origin)
            else:
                value = settling_time(times, values, arguments.final, arguments.band,
                                      arguments.origin, arguments.min_cycles)
        value /= arguments.scale
        if not math.isfinite(value):
            raise MeasureError(f"{arguments.quantity} is not finite")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.name or arguments.quantity} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

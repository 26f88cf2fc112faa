#!/usr/bin/env python3
"""Tuning map of the oscillator from its Verilog-A model, every bank code of both ranges.

    python3 tools/tuning_map.py build/map/spec/tuning --corners tt,ss_hot,ss_cold,ff_cold \\
        --work build/map/model --table build/map/tuning_map.txt --png doc/plots/tuning_map.png

reads the calibrated parameter files that the tuning bench wrote at each corner,
runs the model at each band's calibrated tail code over a vtune grid (one deck a
corner), writes the frequencies as a table and draws one panel a corner. Drawing
needs matplotlib.
"""

import argparse
import io
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import vcomodel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "slitank.osdi"
RANGES = ("a", "b")
CODES = range(32)
TUNES = tuple(round(0.2 + 0.05 * step, 2) for step in range(29))
BANDS_GHZ = {"a": (2.45, 2.55), "b": (3.06, 3.19)}
EQUATION_TOLERANCE = 1e-3
MAX_PNG_BYTES = 150_000
COLUMNS = ("corner", "range", "code", "tail")


class MapError(Exception):
    pass


# parameters and cases

def parameter_file(runs, corner, range_name, code, label="calibrated"):
    return Path(runs) / corner / "parameters" / f"{label}_{range_name}{code}.txt"


def calibrated_tail(parameters):
    """Lowest tail code whose swing in the band's table reaches the calibration target.

    A band that never reaches it runs at full scale, as the tuning bench runs it.
    """
    try:
        return calibrate.lowest_code(lambda code: parameters[f"amp{code}"])[0]
    except KeyError as error:
        raise MapError(f"the band's table has no {error.args[0]}") from None


def corner_bands(runs, corner):
    """(range, code) -> (parameters, tail code) of every band at one corner."""
    bands = {}
    for range_name in RANGES:
        for code in CODES:
            path = parameter_file(runs, corner, range_name, code)
            if not path.is_file():
                raise MapError(f"{path} is missing (run the tuning bench at {corner})")
            try:
                parameters = vcomodel.read_parameters(path)
            except vcomodel.ModelError as error:
                raise MapError(str(error)) from None
            bands[(range_name, code)] = (parameters, calibrated_tail(parameters))
    return bands


def printed_tails(log):
    """range -> calibrated tail codes of bank codes 0 to 31, as the tuning bench printed them."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise MapError(f"cannot read {log}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MapError(f"{log} is not a text file") from None
    tails = {}
    for range_name in RANGES:
        found = re.findall(rf"^# calibrated tail code, range {range_name}, bank codes 0 to 31:"
                           rf"(.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MapError(f"{log}: {len(found)} lines of calibrated tail codes for range "
                           f"{range_name}, one expected")
        fields = found[0].split()
        if len(fields) != len(CODES) or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise MapError(f"{log}: the calibrated tail codes of range {range_name} are not "
                           f"{len(CODES)} whole numbers")
        tails[range_name] = [int(field) for field in fields]
    return tails


def check_tails(bands, tails, source):
    for (range_name, code), (_, tail) in sorted(bands.items()):
        if tails[range_name][code] != tail:
            raise MapError(f"{source}: range {range_name} code {code} ran at tail code "
                           f"{tails[range_name][code]}, its parameter file gives {tail}")


def cases(bands, tunes=TUNES):
    result = []
    for (range_name, code), (parameters, tail) in sorted(bands.items()):
        for vtune in tunes:
            result.append({"parameters": parameters, "rng": 1 if range_name == "a" else 0,
                           "code": code, "tail": tail, "vtune": vtune})
    return result


def equation_error(case_list, frequencies):
    """Largest relative distance of the simulated frequencies from the model's equations."""
    worst = 0.0
    for case, measured in zip(case_list, frequencies):
        expected = vcomodel.tank_frequency(case["parameters"], case["rng"], case["code"],
                                           case["tail"], case["vtune"])
        if expected <= 0:
            raise MapError(f"range rng={case['rng']} code {case['code']} cannot oscillate "
                           f"at vtune {case['vtune']} V")
        worst = max(worst, abs(measured / expected - 1))
    return worst


def run_corner(runs, corner, work, osdi=OSDI, tunes=TUNES):
    """(range, code) -> (tail code, frequencies in Hz over tunes), and the equation error."""
    bands = corner_bands(runs, corner)
    log = Path(runs) / corner / "command.log"
    check_tails(bands, printed_tails(log), log)
    case_list = cases(bands, tunes)
    try:
        frequencies = vcomodel.simulate(Path(work) / corner, osdi, case_list)
    except vcomodel.ModelError as error:
        raise MapError(f"{corner}: {error}") from None
    error = equation_error(case_list, frequencies)
    if error > EQUATION_TOLERANCE:
        raise MapError(f"{corner}: the model run is {error:.2%} off its own equations")
    rows = {}
    count = len(tunes)
    for index, key in enumerate(sorted(bands)):
        rows[key] = (bands[key][1], frequencies[index * count:(index + 1) * count])
    return rows, error


# table

def format_table(maps, tunes=TUNES):
    """maps: corner -> (range, code) -> (tail, Hz list); GHz with six decimals."""
    lines = [" ".join(COLUMNS + tuple(f"{vtune:g}" for vtune in tunes))]
    for corner, rows in maps.items():
        for (range_name, code), (tail, frequencies) in sorted(rows.items()):
            values = " ".join(f"{frequency / 1e9:.6f}" for frequency in frequencies)
            lines.append(f"{corner} {range_name} {code} {tail} {values}")
    return "\n".join(lines) + "\n"


def read_table(path):
    """(tunes, corner -> (range, code) -> (tail, Hz list)) from a table; every corner complete."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MapError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MapError(f"{path} is not a text file") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or tuple(rows[0][1][:len(COLUMNS)]) != COLUMNS:
        raise MapError(f"{path} has no header line starting '{' '.join(COLUMNS)}'")

    try:
        tunes = [float(field) for field in rows[0][1][len(COLUMNS):]]
    except ValueError:
        raise MapError(f"{path}: a vtune in the header is not a number") from None
    if len(tunes) < 3 or any(high <= low for low, high in zip(tunes, tunes[1:])):
        raise MapError(f"{path}: the header needs three or more rising vtune values")

    maps = {}
    for number, fields in rows[1:]:
        where = f"{path} line {number}"
        if len(fields) != len(COLUMNS) + len(tunes):
            raise MapError(f"{where}: {len(fields)} fields, {len(COLUMNS) + len(tunes)} expected")
        corner, range_name, code, tail = fields[:4]
        if range_name not in RANGES:
            raise MapError(f"{where}: range '{range_name}' is neither a nor b")
        if not re.fullmatch(r"\d+", code) or int(code) not in CODES:
            raise MapError(f"{where}: bank code '{code}' is not 0 to 31")
        if not re.fullmatch(r"\d+", tail) or not 1 <= int(tail) <= calibrate.FULL_SCALE:
            raise MapError(f"{where}: tail code '{tail}' is not 1 to {calibrate.FULL_SCALE}")
        try:
            frequencies = [float(field) * 1e9 for field in fields[4:]]
        except ValueError:
            raise MapError(f"{where}: a frequency is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in frequencies):
            raise MapError(f"{where}: a frequency is not a positive number")
        key = (range_name, int(code))
        if key in maps.setdefault(corner, {}):
            raise MapError(f"{where}: {corner} {range_name} {code} is given twice")
        maps[corner][key] = (int(tail), frequencies)

    for corner, corner_rows in maps.items():
        missing = [f"{r}{c}" for r in RANGES for c in CODES if (r, c) not in corner_rows]
        if missing:
            raise MapError(f"{path}: {corner} lacks {len(missing)} bands ({missing[0]} first)")
    if not maps:
        raise MapError(f"{path} holds no band")
    return tunes, maps


# figures of a corner

def summary(rows):
    """Per range: lowest and highest frequency, worst overlap of adjacent codes and tail codes."""
    result = {}
    for range_name in RANGES:
        curves = [rows[(range_name, code)][1] for code in CODES]
        lows = [min(curve) for curve in curves]
        highs = [max(curve) for curve in curves]
        overlaps = [highs[code + 1] - lows[code] for code in CODES[:-1]]
        tails = sorted({rows[(range_name, code)][0] for code in CODES})
        result[range_name] = {"low": min(lows), "high": max(highs),
                              "overlap": min(overlaps), "tails": tails}
    return result


def coverage(range_name, low, high):
    """Words on how the range's span meets the specification's band."""
    band_low, band_high = BANDS_GHZ[range_name]
    misses = []
    if low > band_low * 1e9:
        misses.append(f"its lowest is {(low - band_low * 1e9) / 1e6:.1f} MHz above {band_low} GHz")
    if high < band_high * 1e9:
        misses.append(f"its highest is {(band_high * 1e9 - high) / 1e6:.1f} MHz below "
                      f"{band_high} GHz")
    if not misses:
        return f"covers {band_low} to {band_high} GHz"
    return f"misses {band_low} to {band_high} GHz ({' and '.join(misses)})"


def summary_lines(maps, errors=None):
    lines = []
    for corner, rows in maps.items():
        for range_name, figures in summary(rows).items():
            tails = figures["tails"]
            tail_text = f"{tails[0]}" if len(tails) == 1 else f"{tails[0]} to {tails[-1]}"
            lines.append(
                f"{corner} range {range_name}: {figures['low'] / 1e9:.4f} to "
                f"{figures['high'] / 1e9:.4f} GHz, "
                f"{coverage(range_name, figures['low'], figures['high'])}, "
                f"worst adjacent-code overlap {figures['overlap'] / 1e6:.1f} MHz, "
                f"tail code {tail_text}")
        if errors and corner in errors:
            lines.append(f"{corner}: largest distance from the model's equations "
                         f"{errors[corner] * 1e6:.1f} ppm")
    return lines


# drawing

def save_png(figure, path, limit=MAX_PNG_BYTES):
    from PIL import Image

    # a palette of 128 colours keeps a plot of many antialiased lines small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    buffer.seek(0)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    if size > limit:
        raise MapError(f"{path} is {size} bytes, more than {limit}")
    return size


def draw(tunes, maps, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    corners = list(maps)
    columns = 2 if len(corners) > 1 else 1
    rows_count = math.ceil(len(corners) / columns)
    figure, axes = pyplot.subplots(rows_count, columns, figsize=(9, 3.4 * rows_count + 0.8),
                                   sharex=True, sharey=True, squeeze=False)
    colours = {"a": matplotlib.colormaps["Blues"], "b": matplotlib.colormaps["Reds"]}
    for axis, corner in zip(axes.flat, corners):
        for range_name in RANGES:
            low, high = BANDS_GHZ[range_name]
            axis.axhspan(low, high, color="0.85", zorder=0)
            for code in CODES:
                _, frequencies = maps[corner][(range_name, code)]
                label = (f"range {range_name.upper()}, code 0 (light) to 31 (dark)"
                         if code == 0 else None)
                axis.plot(tunes, [value / 1e9 for value in frequencies],
                          color=colours[range_name](0.35 + 0.65 * code / CODES[-1]),
                          linewidth=0.6, label=label)
        axis.set_title(corner, fontsize=10)
        axis.grid(True, linewidth=0.3)
    for axis in axes.flat[len(corners):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("vtune (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("frequency (GHz)")
    axes.flat[0].legend(loc="upper left", fontsize=8)
    figure.suptitle("Tuning map at the calibrated tail code, specification bands shaded",
                    fontsize=11)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    size = save_png(figure, path)
    pyplot.close(figure)
    return size


CAPTION = ("Verilog-A model fitted to the extracted core (finger-merged) at each corner, "
           "make map (signoff sim signoff/slitank.toml tuning)")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", help="the tuning bench's folder, one subfolder a corner")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--work", required=True, help="folder for the model decks")
    parser.add_argument("--table", required=True, help="frequency table to write")
    parser.add_argument("--png", help="picture to draw")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")

    try:
        maps, errors = {}, {}
        for corner in corners:
            maps[corner], errors[corner] = run_corner(arguments.runs, corner, arguments.work)
        table = Path(arguments.table)
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text("".join(f"# {line}\n" for line in summary_lines(maps, errors))
                         + format_table(maps))
        tunes, maps = read_table(table)
        if arguments.png:
            size = draw(tunes, maps, arguments.png, CAPTION)
            print(f"{arguments.png}: {size} bytes")
    except MapError as error:
        print(f"tuning_map.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary_lines(maps, errors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

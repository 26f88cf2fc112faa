#!/usr/bin/env python3
"""Datasheet plots from bench runs, each with a table of the figures it shows.

    python3 tools/datasheet_plots.py kvco doc/records/tuning_map.txt --table T --png P
    python3 tools/datasheet_plots.py startup RUN_FOLDER --table T --png P
    python3 tools/datasheet_plots.py swing LOG_A LOG_B --table T --png P
    python3 tools/datasheet_plots.py noise COMMAND_LOG --table T --png P

Drawing needs matplotlib. Any input that cannot be read gives a message on
stderr and a non-zero exit status.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import measure  # noqa: E402
import tuning_map  # noqa: E402

KVCO_CORNER = "tt"
KVCO_CODES = (0, 16, 31)
STARTUP_FINAL = 10e-9
STARTUP_BAND = 0.1
STARTUP_STEP = 1e-9
STARTUP_TOLERANCE_NS = 0.01
STARTUP_BANDS = {"a": "code 31, vtune 0.2 V", "b": "code 0, vtune 1.6 V"}
DECAY_PCT = -10
OFFSETS = tuple(10 ** (4 + step / 10) for step in range(41))
DECADES = (1e4, 1e5, 1e6, 1e7, 1e8)
# the noise bench's figures of range B, code 0, vtune 1.6 V, by their names in its log
NOISE_NAMES = {"f0": "b0_f0_hz", "loss": "b0_loss_s", "q": "b0_q",
               "tank_swing_v": "b0_tank_swing_v", "in2": "b0_in2", "tank_pn": "b0_tank_pn_dbc"}
LEESON_NAMES = ("f0", "loss", "q", "tank_swing_v", "in2")
LEESON_TOLERANCE_DB = 0.02
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not a text file") from None


def printed(text, name):
    """Every value printed as `name = value` (ngspice print, meas or echo), in order."""
    pattern = rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)"
    return [float(value) for value in re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)]


def printed_once(text, name, source):
    values = printed(text, name)
    if len(values) != 1:
        raise PlotError(f"{source}: {len(values)} values of {name}, one expected")
    if not math.isfinite(values[0]):
        raise PlotError(f"{source}: {name} is not finite")
    return values[0]


# kvco

def kvco(tunes, frequencies):
    """Slope of frequency against vtune at every grid point, second order at the ends too."""
    tunes = numpy.asarray(tunes, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if len(tunes) < 3 or len(tunes) != len(frequencies):
        raise PlotError("the slope needs three or more (vtune, frequency) points")
    if numpy.any(numpy.diff(tunes) <= 0):
        raise PlotError("vtune must rise along the curve")
    return numpy.gradient(frequencies, tunes, edge_order=2)


def kvco_curves(table, corner=KVCO_CORNER, codes=KVCO_CODES):
    """(tunes, {(range, code): (slope list in Hz/V, average over the grid in Hz/V)})."""
    tunes, maps = tuning_map.read_table(table)
    if corner not in maps:
        raise PlotError(f"{table} has no {corner} corner")
    curves = {}
    for range_name in tuning_map.RANGES:
        for code in codes:
            _, frequencies = maps[corner][(range_name, code)]
            average = (frequencies[-1] - frequencies[0]) / (tunes[-1] - tunes[0])
            curves[(range_name, code)] = (list(kvco(tunes, frequencies)), average)
    return tunes, curves


def kvco_spans(table, corner=KVCO_CORNER):
    """range -> (lowest, highest) slope in Hz/V over every bank code and vtune."""
    tunes, maps = tuning_map.read_table(table)
    if corner not in maps:
        raise PlotError(f"{table} has no {corner} corner")
    spans = {}
    for range_name in tuning_map.RANGES:
        slopes = [slope for code in tuning_map.CODES
                  for slope in kvco(tunes, maps[corner][(range_name, code)][1])]
        spans[range_name] = (min(slopes), max(slopes))
    return spans


def kvco_table(tunes, curves, spans=None):
    keys = sorted(curves)
    lines = []
    for range_name, (low, high) in (spans or {}).items():
        lines.append(f"# range {range_name}, every bank code: {low / 1e6:.1f} to "
                     f"{high / 1e6:.1f} MHz/V over {tunes[0]:g} to {tunes[-1]:g} V")
    for key in keys:
        slopes, average = curves[key]
        lines.append(f"# range {key[0]} code {key[1]}: {min(slopes) / 1e6:.1f} to "
                     f"{max(slopes) / 1e6:.1f} MHz/V, average {average / 1e6:.1f} MHz/V "
                     f"over {tunes[0]:g} to {tunes[-1]:g} V")
    lines.append("vtune " + " ".join(f"kvco_{range_name}{code}" for range_name, code in keys))
    for index, vtune in enumerate(tunes):
        lines.append(f"{vtune:g} " + " ".join(f"{curves[key][0][index] / 1e6:.2f}"
                                               for key in keys))
    return "\n".join(lines) + "\n"


# start-up

def startup_envelope(path):
    """(cycle centres, differential peak amplitude of each cycle, t90) of one startup file."""
    try:
        names, columns = measure.read_waveform(path)
        times, values = measure.select(names, columns, "v(tankp)", "v(tankn)", None, None)
        envelope = measure.cycles(times, measure.centred(times, values))
        t90 = measure.settling_time(times, values, STARTUP_FINAL, STARTUP_BAND, 0.0,
                                    measure.MIN_CYCLES["t90"])
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return [centre for centre, _ in envelope], [height for _, height in envelope], t90


def startup_runs(folder):
    """Envelope of each range, its t90 checked against the t90_ns the bench's post step printed."""
    runs = {}
    for range_name in tuning_map.RANGES:
        path = Path(folder) / f"startup_{range_name}.txt"
        if not path.is_file():
            raise PlotError(f"{path} is missing (run the startup bench)")
        runs[range_name] = startup_envelope(path)

    # the post step measures range A first, then range B
    log = Path(folder) / "post.log"
    printed_t90 = printed(read_text(log), "t90_ns")
    if len(printed_t90) != len(runs):
        raise PlotError(f"{log}: {len(printed_t90)} values of t90_ns, {len(runs)} expected")
    for (range_name, (_, _, t90)), bench_ns in zip(runs.items(), printed_t90):
        if abs(t90 * 1e9 - bench_ns) > STARTUP_TOLERANCE_NS:
            raise PlotError(f"{log}: range {range_name} t90 is {t90 * 1e9:.3f} ns here, "
                            f"the bench printed {bench_ns:g} ns")
    return runs


def final_amplitude(centres, heights, final=STARTUP_FINAL):
    tail = [height for centre, height in zip(centres, heights) if centre >= centres[-1] - final]
    return sum(tail) / len(tail)


def startup_table(runs, step=STARTUP_STEP):
    lines = []
    for range_name, (centres, heights, t90) in runs.items():
        lines.append(f"# range {range_name} ({STARTUP_BANDS[range_name]}): "
                     f"t90 {t90 * 1e9:.2f} ns, final differential amplitude "
                     f"{final_amplitude(centres, heights):.3f} V")
    stop = min(centres[-1] for centres, _, _ in runs.values())
    grid = numpy.arange(step, stop, step)
    lines.append("time_ns " + " ".join(f"amplitude_{range_name}_v" for range_name in runs))
    columns = [numpy.interp(grid, centres, heights) for centres, heights, _ in runs.values()]
    for index, time in enumerate(grid):
        lines.append(f"{time * 1e9:g} " + " ".join(f"{column[index]:.4f}" for column in columns))
    return "\n".join(lines) + "\n"


# swing against tail code

def tail_swings(text, source):
    """(swing, change in percent) of tail codes 1..15, each printed exactly once."""
    result = []
    for code in range(1, calibrate.FULL_SCALE + 1):
        swing = printed_once(text, f"swing_t{code}_v", source)
        change = printed_once(text, f"change_t{code}_pct", source)
        if swing < 0:
            raise PlotError(f"{source}: swing_t{code}_v = {swing:g} is negative")
        result.append((swing, change))
    return result


def calibrated_code(swings, target=calibrate.TARGET_V):
    """Lowest tail code whose swing reaches the target, or None."""
    for code, (swing, _) in enumerate(swings, 1):
        if swing >= target:
            return code
    return None


def decaying_codes(swings, limit=DECAY_PCT):
    return [code for code, (_, change) in enumerate(swings, 1) if change < limit]


def swing_table(swings):
    lines = []
    for range_name, values in swings.items():
        code = calibrated_code(values)
        reached = f"code {code} is the first to reach" if code else "no code reaches"
        decaying = decaying_codes(values)
        dead = (f", code {', '.join(map(str, decaying))} decays (no sustained oscillation)"
                if decaying else "")
        lines.append(f"# range {range_name}: {values[0][0]:.3f} V at code 1, "
                     f"{values[-1][0]:.3f} V at code 15, {reached} {calibrate.TARGET_V} V{dead}")
    lines.append("tail_code " + " ".join(f"swing_{range_name}_v change_{range_name}_pct"
                                         for range_name in swings))
    for index in range(calibrate.FULL_SCALE):
        lines.append(f"{index + 1} " + " ".join(f"{values[index][0]:.4f} {values[index][1]:.2f}"
                                                for values in swings.values()))
    return "\n".join(lines) + "\n"


# phase noise

def leeson(offsets, f0, loss, q, swing, in2):
    """Leeson estimate in dBc/Hz, in the form of the noise bench, at each offset in Hz."""
    for name, value in (("f0", f0), ("loss", loss), ("q", q), ("swing", swing), ("in2", in2)):
        if not (math.isfinite(value) and value > 0):
            raise PlotError(f"{name} = {value!r} must be a positive number")
    floor = in2 / (loss * swing) ** 2
    return [10 * math.log10(floor * (1 + (f0 / (2 * q * offset)) ** 2)) for offset in offsets]


def noise_figures(text, source):
    figures = {key: printed_once(text, name, source) for key, name in NOISE_NAMES.items()}
    at_1mhz, = leeson((1e6,), *(figures[name] for name in LEESON_NAMES))
    if abs(at_1mhz - figures["tank_pn"]) > LEESON_TOLERANCE_DB:
        raise PlotError(f"{source}: the figures give {at_1mhz:.2f} dBc/Hz at 1 MHz, "
                        f"the bench printed {figures['tank_pn']:.2f}")
    return figures


def noise_table(figures, offsets=DECADES):
    values = leeson(offsets, *(figures[name] for name in LEESON_NAMES))
    lines = [f"# f0 {figures['f0'] / 1e9:.4f} GHz, tank loss {figures['loss'] * 1e6:.0f} uS, "
             f"q {figures['q']:.2f}, differential amplitude {figures['tank_swing_v']:.3f} V, "
             f"in^2 {figures['in2']:.4g} A^2/Hz",
             f"# Leeson corner f0/(2q) {figures['f0'] / (2 * figures['q']) / 1e6:.1f} MHz",
             "offset_hz l_dbc_hz"]
    lines += [f"{offset:g} {value:.2f}" for offset, value in zip(offsets, values)]
    return "\n".join(lines) + "\n"


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def finish(figure, title, caption, path):
    figure.suptitle(title, fontsize=11)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    size = tuning_map.save_png(figure, path)
    pyplot().close(figure)
    return size


def draw_kvco(tunes, curves, path):
    plot = pyplot()
    figure, axis = plot.subplots(figsize=(7, 4.2))
    styles = {0: "-", 16: "--", 31: ":"}
    colours = {"a": "tab:blue", "b": "tab:red"}
    for (range_name, code), (slopes, _) in sorted(curves.items()):
        axis.plot(tunes, [slope / 1e6 for slope in slopes], styles.get(code, "-"),
                  color=colours[range_name], label=f"range {range_name.upper()}, code {code}")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("Kvco (MHz/V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    return finish(figure, f"Kvco at {KVCO_CORNER}, calibrated tail code",
                  "Verilog-A model fitted to the extracted core, slope of the make map "
                  "frequencies (doc/records/tuning_map.txt)", path)


def draw_startup(runs, path):
    plot = pyplot()
    figure, axis = plot.subplots(figsize=(7, 4.2))
    colours = {"a": "tab:blue", "b": "tab:red"}
    for range_name, (centres, heights, t90) in runs.items():
        axis.plot([centre * 1e9 for centre in centres], heights, color=colours[range_name],
                  label=f"range {range_name.upper()}, {STARTUP_BANDS[range_name]}, "
                        f"t90 {t90 * 1e9:.1f} ns")
        axis.axvline(t90 * 1e9, color=colours[range_name], linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from the supply ramp (ns), kick at 5 ns")
    axis.set_ylabel("differential tank amplitude (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    return finish(figure, "Start-up envelope at tt, full-scale tail code",
                  "extracted core (finger-merged), "
                  "signoff sim signoff/slitank.toml startup --corner tt", path)


def draw_swing(swings, path):
    plot = pyplot()
    figure, axis = plot.subplots(figsize=(7, 4.2))
    colours = {"a": "tab:blue", "b": "tab:red"}
    codes = list(range(1, calibrate.FULL_SCALE + 1))
    for range_name, values in swings.items():
        colour = colours[range_name]
        axis.plot(codes, [swing for swing, _ in values], "o-", markersize=3, color=colour,
                  label=f"range {range_name.upper()}")
        decaying = decaying_codes(values)
        axis.plot(decaying, [values[code - 1][0] for code in decaying], "o", markersize=7,
                  markerfacecolor="white", color=colour)
    axis.plot([], [], "o", markersize=7, markerfacecolor="white", color="0.3",
              label="decays, no sustained oscillation")
    axis.axhline(calibrate.TARGET_V, color="0.4", linestyle="--", linewidth=0.8,
                 label=f"calibration target {calibrate.TARGET_V} V")
    axis.set_xticks(codes)
    axis.set_xlabel("tail code")
    axis.set_ylabel("single-ended swing (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    return finish(figure, "Swing from 10 to 15 ns at tt, bank code 16, vtune 0.9 V",
                  "extracted core (finger-merged), "
                  "signoff sim plots/slitank.toml tail_swing_a tail_swing_b --corner tt", path)


def draw_noise(figures, path):
    plot = pyplot()
    figure, axis = plot.subplots(figsize=(7, 4.2))
    values = leeson(OFFSETS, *(figures[name] for name in LEESON_NAMES))
    axis.semilogx(OFFSETS, values, color="tab:red",
                  label=f"range B, code 0, vtune 1.6 V, f0 {figures['f0'] / 1e9:.3f} GHz")
    axis.plot([1e6], [figures["tank_pn"]], "o", color="tab:red", markersize=4,
              label=f"{figures['tank_pn']:.1f} dBc/Hz at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return finish(figure, "Phase noise at tt, the tank's Leeson estimate without flicker noise",
                  "extracted core (finger-merged), .noise and tank q, "
                  "signoff sim signoff/slitank.toml noise --corner tt", path)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# one function a plot: (table text, drawing function) from its inputs

def kvco_plot(inputs):
    tunes, curves = kvco_curves(inputs[0])
    spans = kvco_spans(inputs[0])
    return kvco_table(tunes, curves, spans), lambda path: draw_kvco(tunes, curves, path)


def startup_plot(inputs):
    runs = startup_runs(inputs[0])
    return startup_table(runs), lambda path: draw_startup(runs, path)


def swing_plot(inputs):
    swings = {range_name: tail_swings(read_text(log), log)
              for range_name, log in zip(tuning_map.RANGES, inputs)}
    return swing_table(swings), lambda path: draw_swing(swings, path)


def noise_plot(inputs):
    figures = noise_figures(read_text(inputs[0]), inputs[0])
    return noise_table(figures), lambda path: draw_noise(figures, path)


PLOTS = {"kvco": (kvco_plot, 1), "startup": (startup_plot, 1), "swing": (swing_plot, 2),
         "noise": (noise_plot, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("inputs", nargs="+",
                        help="kvco: the map's table; startup: the run folder; "
                             "swing: the command logs of ranges A and B; noise: its command log")
    parser.add_argument("--table", required=True, help="table of the figures to write")
    parser.add_argument("--png", help="picture to draw")
    arguments = parser.parse_args(argv)
    build, count = PLOTS[arguments.plot]
    if len(arguments.inputs) != count:
        parser.error(f"{arguments.plot} takes {count} input(s)")

    try:
        text, draw = build(arguments.inputs)
        write(arguments.table, text)
        if arguments.png:
            print(f"{arguments.png}: {draw(arguments.png)} bytes")
    except (PlotError, tuning_map.MapError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    print("".join(line[2:] + "\n" for line in text.splitlines() if line.startswith("# ")),
          end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

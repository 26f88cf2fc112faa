#!/usr/bin/env python3
"""Block runs of the drawn core, and the fits that give the oscillator model its parameters.

The model benches (tuning, agreement) call these from a signoff command bench:
capacitance per code by .ac with the tail off, the core's capacitance against
amplitude and vtune from a driven-sine transient, the coil from its own .ac,
and the swing per tail code from the calibration runs of tools/calibrate.py.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import measure  # noqa: E402
import vcomodel  # noqa: E402

OSDI = calibrate.ROOT / "build" / "model" / "slitank.osdi"
DRIVE_HZ = 2.8e9
TUNES = (0.2, 0.43, 0.67, 0.9, 1.13, 1.37, 1.6)
AMPLITUDE_STEP = 0.2
CAL_AMPLITUDES = (0.4, 0.6)
DRIVE_STOP = 5e-9
DRIVE_START = 2.3e-9
ENDS = (0, 31)
RANGES = ("a", "b")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def code_parameters(range_name, bank_code, tail_code, vtune):
    return calibrate.band_parameters(range_name, bank_code, tail_code, vtune)


def alter_lines(parameters):
    return [f"alterparam {key}={value}" for key, value in parameters.items()]


def printed_values(text, prefix):
    """name -> value of every `name = value` line that ngspice printed for names with prefix."""
    values = {}
    for name, value in re.findall(rf"^\s*({prefix}\w*)\s*=\s*({NUMBER})\s*$", text,
                                  re.MULTILINE):
        values[name] = float(value)
    return values


# capacitance per code and the coil

def code_capacitances(bench, name="codes", vtune=0.9, frequency=DRIVE_HZ):
    """(rng, code) -> differential capacitance of the core with the tail off, and (l, rs) of the coil."""
    lines = [f"{name}: core capacitance per code, tail off"] + bench.includes("block_fixture.spice")
    lines.append(f".include {calibrate.ROOT / 'benches' / 'rails.spice'}")
    lines += ["vp tankp 0 dc {vdd} ac 0.5",
              "vn tankn 0 dc {vdd} ac 0.5 180",
              "xcoilref coilp coiln 0 slitank_coil",
              "rrailp coilp railp {rrail}",
              "rrailn coiln railn {rrail}",
              "vcoil railp railn dc 0 ac 1",
              ".control"]
    for range_name in RANGES:
        for code in range(32):
            label = f"c_{range_name}{code}"
            lines += alter_lines(code_parameters(range_name, code, 0, vtune))
            lines += ["reset",
                      f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let {label} = imag((i(vn) - i(vp)) / 2) / (2 * pi * {frequency:g})",
                      f"print {label}"]
    lines += [f"let coil_l = imag(-1 / i(vcoil)) / (2 * pi * {frequency:g})",
              "let coil_rs = real(-1 / i(vcoil))",
              "print coil_l coil_rs",
              "quit", ".endc", ".end"]
    printed = bench.run_deck(name, "\n".join(lines) + "\n")
    values = printed_values(printed, "c")
    capacitances = {}
    for range_name in RANGES:
        for code in range(32):
            label = f"c_{range_name}{code}"
            if label not in values:
                raise FitError(f"{name}: no capacitance printed for {label}")
            capacitances[(range_name, code)] = values[label]
    if "coil_l" not in values or "coil_rs" not in values:
        raise FitError(f"{name}: no coil figures printed")
    return capacitances, (values["coil_l"], values["coil_rs"])


def fit_bank(capacitances):
    """Least-squares base, cr and cb0..cb4 of C = base + rng cr + sum(b_i cb_i), and the worst residual."""
    rows, targets = [], []
    for (range_name, code), value in sorted(capacitances.items()):
        rows.append([1.0, 1.0 if range_name == "a" else 0.0] + calibrate.code_bits(code, 5))
        targets.append(value)
    if len(rows) < 7:
        raise FitError(f"{len(rows)} codes cannot fix seven capacitances")
    matrix, targets = numpy.array(rows, dtype=float), numpy.array(targets)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, targets, rcond=None)
    if rank < 7:
        raise FitError("the codes given do not separate range and bank bits")
    residual = float(numpy.max(numpy.abs(matrix @ solution - targets)))
    names = ["base", "cr"] + [f"cb{bit}" for bit in range(5)]
    return dict(zip(names, (float(value) for value in solution))), residual


# driven sine

def fundamental_capacitance(times, current, frequency, amplitude, start, stop):
    """C and G of a port driven with v = 2 amplitude sin(w t), from its current over whole cycles."""
    if amplitude <= 0 or frequency <= 0:
        raise FitError("amplitude and frequency must be positive")
    cycles = math.floor((stop - start) * frequency)
    if cycles < 2:
        raise FitError(f"fewer than two cycles in [{start:g}, {stop:g}]")
    stop = start + cycles / frequency
    t = numpy.asarray(times, dtype=float)
    i = numpy.asarray(current, dtype=float)
    if t[0] > start or t[-1] < stop:
        raise FitError(f"waveform does not cover [{start:g}, {stop:g}]")
    grid = numpy.linspace(start, stop, 40 * cycles + 1)
    sampled = numpy.interp(grid, t, i)
    omega = 2 * math.pi * frequency
    span = stop - start
    in_phase = 2 * numpy.trapezoid(sampled * numpy.sin(omega * grid), grid) / span
    quadrature = 2 * numpy.trapezoid(sampled * numpy.cos(omega * grid), grid) / span
    voltage = 2 * amplitude
    return quadrature / (omega * voltage), in_phase / voltage


def driven_capacitances(bench, name, tail_code, amplitudes, tunes=TUNES, range_name="b",
                        bank_code=0, frequency=DRIVE_HZ):
    """(amplitude, vtune) -> large-signal capacitance of the core at one code and tail code."""
    lines = [f"{name}: core driven by a differential sine"] + bench.includes("block_fixture.spice")
    lines += [".param amp=0.5",
              f"vp tankp 0 dc {{vdd}} sin({{vdd}} {{amp}} {frequency:g})",
              f"vn tankn 0 dc {{vdd}} sin({{vdd}} {{-amp}} {frequency:g})",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    files = {}
    for amplitude in amplitudes:
        for vtune in tunes:
            label = f"{name}_{amplitude:g}_{vtune:g}"
            files[(amplitude, vtune)] = bench.folder / f"{label}.txt"
            lines += alter_lines(code_parameters(range_name, bank_code, tail_code, vtune))
            lines += [f"alterparam amp={amplitude:g}",
                      "reset",
                      "save i(vp) i(vn)",
                      f"tran 1p {DRIVE_STOP:g} 0 1p",
                      f"wrdata {label}.txt i(vp) i(vn)"]
    lines += ["quit", ".endc", ".end"]
    for path in files.values():
        path.unlink(missing_ok=True)
    bench.run_deck(name, "\n".join(lines) + "\n")

    capacitances = {}
    for (amplitude, vtune), path in files.items():
        names, columns = measure.read_waveform(path)
        positive = columns[measure.column_index(names, "i(vp)")]
        negative = columns[measure.column_index(names, "i(vn)")]
        current = [(n - p) / 2 for p, n in zip(positive, negative)]
        capacitance, _ = fundamental_capacitance(columns[0], current, frequency, amplitude,
                                                 DRIVE_START, DRIVE_STOP)
        capacitances[(amplitude, vtune)] = capacitance
    return capacitances


def varactor_curve(tunes, base, span, centre, width):
    tunes = numpy.asarray(tunes, dtype=float)
    return base + span / 2 * (1 - numpy.tanh((tunes - centre) / width))


def fit_varactor(tunes, capacitances):
    """(base, span, v0, vs) of C = base + span/2 (1 - tanh((vtune - v0)/vs)), least squares."""
    tunes = numpy.asarray(tunes, dtype=float)
    values = numpy.asarray(capacitances, dtype=float)
    if len(tunes) < 5 or len(tunes) != len(values):
        raise FitError("the varactor fit needs five or more (vtune, C) points")
    if not numpy.all(numpy.isfinite(values)):
        raise FitError("a capacitance to fit is not finite")

    def best(centres, widths):
        result = None
        for centre in centres:
            for width in widths:
                shape = (1 - numpy.tanh((tunes - centre) / width)) / 2
                matrix = numpy.column_stack([numpy.ones_like(shape), shape])
                solution, _, rank, _ = numpy.linalg.lstsq(matrix, values, rcond=None)
                if rank < 2:
                    continue
                error = float(numpy.sum((matrix @ solution - values) ** 2))
                if result is None or error < result[0]:
                    result = (error, solution[0], solution[1], centre, width)
        return result

    result = best(numpy.linspace(-0.5, 2.5, 121), numpy.geomspace(0.03, 2.0, 60))
    for _ in range(3):
        _, _, _, centre, width = result
        result = best(numpy.linspace(centre - 0.05, centre + 0.05, 21),
                      numpy.geomspace(width / 1.15, width * 1.15, 21))
    _, base, span, centre, width = result
    return float(base), float(span), float(centre), float(width)


# swing per tail code

def swing_table(measured):
    """Swings of tail codes 1..15, linear in the code through the measured ones and (0, 0)."""
    points = sorted((code, swing) for code, swing in measured.items() if 1 <= code <= 15)
    if not points:
        raise FitError("no measured swing to build the table from")
    if any(swing <= 0 for _, swing in points):
        raise FitError("a measured swing is not positive")
    codes = [0] + [code for code, _ in points]
    swings = [0.0] + [swing for _, swing in points]
    table = []
    for code in range(1, 16):
        if code >= codes[-1]:
            slope = (swings[-1] - swings[-2]) / (codes[-1] - codes[-2])
            table.append(swings[-1] + slope * (code - codes[-1]))
        else:
            table.append(float(numpy.interp(code, codes, swings)))
    return table


def interpolated_table(low_table, high_table, low_capacitance, high_capacitance, capacitance):
    """Swing table of a code between two measured ones, linear in 1/C (the tank's resistance)."""
    span = 1 / high_capacitance - 1 / low_capacitance
    if span == 0:
        raise FitError("the two measured codes have the same capacitance")
    weight = (1 / capacitance - 1 / low_capacitance) / span
    return [low + weight * (high - low) for low, high in zip(low_table, high_table)]


def amplitude_grid(swings, step=AMPLITUDE_STEP):
    """Drive amplitudes on a grid of step that bracket every swing given."""
    low = math.floor(min(swings) / step + 1e-9) * step
    high = math.ceil(max(swings) / step - 1e-9) * step
    if high - low < step:
        high = low + step
    count = round((high - low) / step)
    return tuple(round(low + step * k, 6) for k in range(count + 1))


def bracket(grid, amplitude):
    """The two neighbouring grid amplitudes around amplitude, or the end pair outside the grid."""
    grid = sorted(grid)
    if len(grid) < 2:
        raise FitError("the amplitude grid needs two or more points")
    for low, high in zip(grid, grid[1:]):
        if amplitude <= high:
            return low, high
    return grid[-2], grid[-1]


def large_signal_steps(bench, name, tail_code, amplitude, vtune=0.9):
    """Range and whole-bank capacitance steps at a swing, from three driven runs."""
    steps = {}
    for label, range_name, bank_code in (("b0", "b", 0), ("a0", "a", 0), ("b31", "b", 31)):
        steps[label] = driven_capacitances(bench, f"{name}_{label}", tail_code, (amplitude,),
                                           (vtune,), range_name, bank_code)[(amplitude, vtune)]
    return steps["a0"] - steps["b0"], steps["b31"] - steps["b0"]


def scaled_bank(bank, range_step, bank_step):
    """Bank fit by .ac, with its range and bank steps scaled to their large-signal values."""
    span = sum(bank[f"cb{bit}"] for bit in range(5))
    if bank["cr"] <= 0 or span <= 0:
        raise FitError("the .ac fit gives no range or bank step")
    scaled = dict(bank)
    scaled["cr"] = range_step
    for bit in range(5):
        scaled[f"cb{bit}"] = bank[f"cb{bit}"] * bank_step / span
    return scaled


# parameters of one band

class CornerFit:
    """Everything fitted at one corner: the bank, the coil and the driven-sine curves."""

    def __init__(self, bank, coil, curves, vdd):
        self.bank = bank
        self.coil = coil
        self.curves = curves
        self.vdd = vdd

    def parameters(self, tail_code, table):
        """Model parameters of one band run at tail_code, its swing table given.

        The driven-sine curves come from the nearest tail code that was driven.
        """
        driven = min(self.curves, key=lambda code: (abs(code - tail_code), code))
        curves = self.curves[driven]
        amplitude = table[tail_code - 1]
        low, high = bracket(sorted(curves), amplitude)
        base_low, span_low, centre_low, width_low = curves[low]
        base_high, span_high, centre_high, width_high = curves[high]
        step = high - low
        parameters = {"vdd": self.vdd, "l": self.coil[0], "rs": self.coil[1],
                      "c0": base_low, "c0_slope": (base_high - base_low) / step,
                      "cr": self.bank["cr"],
                      "cv_min": 0.0, "cv_min_slope": 0.0,
                      "cv_span": span_low, "cv_span_slope": (span_high - span_low) / step,
                      "v0": centre_low, "v0_slope": (centre_high - centre_low) / step,
                      "vs": width_low, "vs_slope": (width_high - width_low) / step,
                      "aref": low}
        for bit in range(5):
            parameters[f"cb{bit}"] = self.bank[f"cb{bit}"]
        for code, swing in enumerate(table, 1):
            parameters[f"amp{code}"] = swing
        return parameters


def varactor_centre(parameters, tail_code):
    """C-V centre that the model uses at the swing of tail_code, v0 + v0_slope (A - aref)."""
    try:
        amplitude = parameters[f"amp{tail_code}"]
        centre = parameters["v0"] + parameters["v0_slope"] * (amplitude - parameters["aref"])
    except KeyError as error:
        raise FitError(f"the parameters hold no {error.args[0]}") from None
    if not math.isfinite(centre):
        raise FitError(f"the C-V centre at tail code {tail_code} is not finite")
    return centre


# one corner

def end_tables(bench):
    """Swing tables of bank codes 0 and 31 of each range, and their calibrated codes."""
    tables, codes = {}, {}
    for range_name in RANGES:
        for bank_code in ENDS:
            swings = {}
            print(f"# band {range_name}{bank_code}")
            codes[(range_name, bank_code)] = calibrate.report_calibrated_code(
                bench, range_name, bank_code, swings)
            if calibrate.FULL_SCALE not in swings:
                swings[calibrate.FULL_SCALE] = calibrate.band_swing(
                    bench, range_name, bank_code, calibrate.FULL_SCALE)
            print(f"full_swing_v = {swings[calibrate.FULL_SCALE]:.4g}")
            tables[(range_name, bank_code)] = swing_table(swings)
    return tables, codes


def band_tables(tables, capacitances):
    """Swing table of every band, interpolated between the range's two ends."""
    result = {}
    for range_name in RANGES:
        low, high = (tables[(range_name, code)] for code in ENDS)
        low_c, high_c = (capacitances[(range_name, code)] for code in ENDS)
        for bank_code in range(32):
            result[(range_name, bank_code)] = interpolated_table(
                low, high, low_c, high_c, capacitances[(range_name, bank_code)])
    return result


def fit_corner(bench, tables, codes):
    """CornerFit and the .ac capacitance per code of this corner, from the bench's own block runs."""
    capacitances, coil = code_capacitances(bench)
    bank, residual = fit_bank(capacitances)
    print(f"bank_fit_residual_ff = {residual * 1e15:.3g}")

    full_swings = [table[calibrate.FULL_SCALE - 1] for table in tables.values()]
    calibrated = round(sum(codes.values()) / len(codes))
    curves = {}
    for tail_code, amplitudes in ((calibrate.FULL_SCALE, amplitude_grid(full_swings)),
                                  (calibrated, CAL_AMPLITUDES)):
        driven = driven_capacitances(bench, f"drive_t{tail_code}", tail_code, amplitudes)
        curves[tail_code] = {amplitude: fit_varactor(
            TUNES, [driven[(amplitude, vtune)] for vtune in TUNES])
            for amplitude in amplitudes}

    middle = sum(full_swings) / len(full_swings)
    range_step, bank_step = large_signal_steps(bench, "steps", calibrate.FULL_SCALE,
                                               round(middle, 2))
    bank = scaled_bank(bank, range_step, bank_step)
    if "SIGNOFF_VDD" not in os.environ:
        raise calibrate.BenchError("SIGNOFF_VDD is not set (run from a signoff command bench)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fit = CornerFit(bank, coil, curves, vdd)
    return fit, capacitances


def fit_from_block_runs(bench):
    """(CornerFit, swing table of every band, calibrated codes of the end bands) of this corner."""
    if not OSDI.exists():
        raise calibrate.BenchError(f"{OSDI} is missing (make model builds it)")
    ends, codes = end_tables(bench)
    fit, capacitances = fit_corner(bench, ends, codes)
    return fit, band_tables(ends, capacitances), codes

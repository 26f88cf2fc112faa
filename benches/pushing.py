#!/usr/bin/env python3
"""pushing: frequency against supply at bank code 16 and the hold voltage, tail code held."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402

BANK_CODE = 16
HOLD_V = 0.55
SUPPLY_RANGE = (1.62, 1.98)
SUPPLY_STEP = 0.1
READ_START, READ_STOP = 280e-9, 300e-9
SUPPLY_TOLERANCE = 0.02


def listed_values(text, what):
    """The distinct numbers of a comma-separated list, in rising order."""
    try:
        values = sorted({round(float(field), 4) for field in text.split(",")})
    except ValueError:
        raise calibrate.BenchError(f"{what} list '{text}' is not a list of numbers") from None
    return values


def supplies(own, listed=None):
    """The listed supplies, or the corner's own and the one 0.1 V inside the supply range."""
    if listed:
        return listed_values(listed, "supply")
    low, high = SUPPLY_RANGE
    if not low - 1e-9 <= own <= high + 1e-9:
        raise calibrate.BenchError(f"supply {own:g} V lies outside {low:g} to {high:g} V")
    other = own + SUPPLY_STEP if own + SUPPLY_STEP <= high + 1e-9 else own - SUPPLY_STEP
    return sorted({round(own, 4), round(other, 4)})


def temperatures(own, listed=None):
    return listed_values(listed, "temperature") if listed else [round(own, 4)]


def slopes(points):
    """(low x, high x, slope) of each pair of neighbouring points, given as {x: y}."""
    ordered = sorted(points.items())
    return [(low_x, high_x, (high_y - low_y) / (high_x - low_x))
            for (low_x, low_y), (high_x, high_y) in zip(ordered, ordered[1:])]


def frequency(path, vdd):
    """Tank frequency over the read window, once the supply there is shown to be vdd."""
    names, columns = measure.read_waveform(path)
    times, supply = measure.select(names, columns, "v(vdd)", None, READ_START, READ_STOP)
    mean = sum(supply) / len(supply)
    if abs(mean - vdd) > SUPPLY_TOLERANCE:
        raise calibrate.BenchError(f"{path}: the supply sat at {mean:.4g} V, not {vdd:g} V")
    times, values = measure.select(names, columns, "v(tankp)", "v(tankn)",
                                   READ_START, READ_STOP)
    return measure.frequency(times, values, measure.MIN_CYCLES["frequency"])


def measure_pushing(bench, environment=None):
    environment = os.environ if environment is None else environment
    try:
        own_vdd = float(environment["SIGNOFF_VDD"])
        own_temperature = float(environment["SIGNOFF_TEMP"])
    except KeyError as error:
        raise calibrate.BenchError(
            f"{error.args[0]} is not set (run from a signoff command bench)") from None
    except ValueError as error:
        raise calibrate.BenchError(f"corner supply or temperature: {error}") from None

    # make drift sweeps the supply and the temperature through these two lists
    vdd_runs = supplies(own_vdd, environment.get("SLITANK_PUSHING_SUPPLIES"))
    temperature_runs = temperatures(own_temperature, environment.get("SLITANK_PUSHING_TEMPS"))
    if len(vdd_runs) * len(temperature_runs) < 2:
        raise calibrate.BenchError("pushing needs two or more supplies or temperatures")

    for range_name in ("a", "b"):
        print(f"# range {range_name}, bank code {BANK_CODE}, tail calibrated at {own_vdd:g} V "
              f"and {own_temperature:g} C")
        code = calibrate.report_calibrated_code(bench, range_name, BANK_CODE)
        parameters = calibrate.band_parameters(range_name, BANK_CODE, code, HOLD_V)

        frequencies = {}
        for temperature in temperature_runs:
            for vdd in vdd_runs:
                name = f"pushing_{range_name}_{vdd:g}v_{temperature:g}c"
                path = bench.at(vdd, temperature).run(
                    name, parameters, stop=READ_STOP, nodes=("tankp", "tankn", "vdd"),
                    start=READ_START)
                frequencies[vdd, temperature] = frequency(path, vdd)
                print(f"# range {range_name} at {vdd:g} V and {temperature:g} C, "
                      f"vtune {HOLD_V:g} V, tail code {code}")
                print(f"f{range_name}_ghz = {frequencies[vdd, temperature] / 1e9:.7g}")

        for temperature in temperature_runs:
            at_temperature = {vdd: frequencies[vdd, temperature] for vdd in vdd_runs}
            for low, high, slope in slopes(at_temperature):
                print(f"# range {range_name} from {low:g} to {high:g} V at {temperature:g} C")
                print(f"pushing_mhz_per_v = {slope / 1e6:.4g}")
        for vdd in vdd_runs:
            at_supply = {temperature: frequencies[vdd, temperature]
                         for temperature in temperature_runs}
            for low, high, slope in slopes(at_supply):
                print(f"# range {range_name} from {low:g} to {high:g} C at {vdd:g} V")
                print(f"drift_khz_per_k = {slope / 1e3:.4g}")


if __name__ == "__main__":
    sys.exit(calibrate.run_command("pushing.py", measure_pushing))

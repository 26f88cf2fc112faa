#!/usr/bin/env python3
"""kvco: average varactor gain over 0.2 to 1.6 V at bank code 16, full-scale and calibrated tail.

Prints gain_mhz_per_v for each range at both tail settings, the calibrated
code it used, and hold_gain_mhz_per_v, the local gain over 0.45 to 0.65 V at
the calibrated code, a datasheet figure that no row judges. Run by signoff as
a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402

BANK_CODE = 16
LOW_V, HIGH_V = 0.2, 1.6
HOLD_LOW_V, HOLD_HIGH_V = 0.45, 0.65


def frequency(path):
    names, columns = measure.read_waveform(path)
    times, values = measure.select(names, columns, "v(tankp)", "v(tankn)", 5e-9, None)
    return measure.frequency(times, values, measure.MIN_CYCLES["frequency"])


def gain(bench, range_name, tail_code, label, low_v=LOW_V, high_v=HIGH_V):
    low, high = (frequency(bench.run(f"kvco_{range_name}_{label}_{name}",
                                     calibrate.band_parameters(range_name, BANK_CODE,
                                                               tail_code, vtune)))
                 for name, vtune in (("low", low_v), ("high", high_v)))
    return (high - low) / (high_v - low_v) / 1e6


def measure_gains(bench):
    for range_name in ("a", "b"):
        print(f"gain_mhz_per_v = {gain(bench, range_name, calibrate.FULL_SCALE, 'full'):.4g}")
        code = calibrate.report_calibrated_code(bench, range_name, BANK_CODE)
        print(f"gain_mhz_per_v = {gain(bench, range_name, code, 'cal'):.4g}")

        # read from 5 ns like the rest: at tt in range B (schematic) this agreed
        # with a read 280 to 300 ns after the kick within 0.3%
        hold = gain(bench, range_name, code, "hold", HOLD_LOW_V, HOLD_HIGH_V)
        print(f"# range {range_name}, {HOLD_LOW_V:g} to {HOLD_HIGH_V:g} V, tail code {code}")
        print(f"hold_gain_mhz_per_v = {hold:.4g}")


if __name__ == "__main__":
    sys.exit(calibrate.run_command("kvco.py", measure_gains))

#!/usr/bin/env python3
"""kvco: average varactor gain over 0.2 to 1.6 V at bank code 16, full-scale and calibrated tail.

Prints gain_mhz_per_v for each range at both tail settings, and the calibrated
code it used. Run by signoff as a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402

BANK_CODE = 16
LOW_V, HIGH_V = 0.2, 1.6


def frequency(path):
    names, columns = measure.read_waveform(path)
    times, values = measure.select(names, columns, "v(tankp)", "v(tankn)", 5e-9, None)
    return measure.frequency(times, values, measure.MIN_CYCLES["frequency"])


def gain(bench, range_name, tail_code, label):
    low, high = (frequency(bench.run(f"kvco_{range_name}_{label}_{name}",
                                     calibrate.band_parameters(range_name, BANK_CODE,
                                                               tail_code, vtune)))
                 for name, vtune in (("low", LOW_V), ("high", HIGH_V)))
    return (high - low) / (HIGH_V - LOW_V) / 1e6


def measure_gains(bench):
    for range_name in ("a", "b"):
        print(f"gain_mhz_per_v = {gain(bench, range_name, calibrate.FULL_SCALE, 'full'):.4g}")
        code = calibrate.report_calibrated_code(bench, range_name, BANK_CODE)
        print(f"gain_mhz_per_v = {gain(bench, range_name, code, 'cal'):.4g}")


if __name__ == "__main__":
    sys.exit(calibrate.run_command("kvco.py", measure_gains))

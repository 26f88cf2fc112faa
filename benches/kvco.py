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


def main():
    try:
        bench = calibrate.Bench()
        for range_name in ("a", "b"):
            print(f"gain_mhz_per_v = {gain(bench, range_name, calibrate.FULL_SCALE, 'full'):.4g}")
            code, swing = calibrate.calibrated_code(bench, range_name, BANK_CODE)
            print(f"cal_code = {code}")
            print(f"cal_swing_v = {swing:.4g}")
            print(f"gain_mhz_per_v = {gain(bench, range_name, code, 'cal'):.4g}")
    except (calibrate.BenchError, measure.MeasureError) as error:
        print(f"kvco.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

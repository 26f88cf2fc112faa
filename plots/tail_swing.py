#!/usr/bin/env python3
"""tail_swing: settled single-ended tank swing of one range at bank code 16 and vtune 0.9 V.

Prints swing_tN_v for every tail code N from 1 to 15, the swing as defined in
tools/calibrate.py, and change_tN_pct, the last cycle's swing against the first
cycle's over the same window, which is strongly negative where the code cannot
sustain oscillation. Run by signoff as a command bench of plots/slitank.toml.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402

BANK_CODE = 16
START = 10e-9


def swing_and_change(path, start=START):
    """Swing over the window from start, and the last cycle's change from the first in percent."""
    swing = calibrate.settled_swing(path, start)
    names, columns = measure.read_waveform(path)
    times, values = measure.select(names, columns, "v(tankp)", None, start, None)
    envelope = measure.cycles(times, measure.centred(times, values))
    if envelope[0][1] <= 0:
        raise measure.MeasureError(f"{path}: the first cycle has no swing")
    return swing, 100 * (envelope[-1][1] / envelope[0][1] - 1)


def print_swings(bench, range_name):
    for tail_code in range(1, calibrate.FULL_SCALE + 1):
        path = bench.run(f"swing_{range_name}{BANK_CODE}_t{tail_code}",
                         calibrate.band_parameters(range_name, BANK_CODE, tail_code,
                                                   calibrate.TUNE_V))
        swing, change = swing_and_change(path)
        print(f"swing_t{tail_code}_v = {swing:.4g}")
        print(f"change_t{tail_code}_pct = {change:.3g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", required=True, choices=["a", "b"], dest="range_name")
    arguments = parser.parse_args(argv)
    return calibrate.run_command("tail_swing.py",
                                 lambda bench: print_swings(bench, arguments.range_name))


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""tuning: the model over the 32 bank codes of each range, at full-scale and calibrated tail code.

Fits the model from its own block runs of the core (tools/modelfit.py), writes
the parameters into $SIGNOFF_DIR, runs the model at vtune 0.2 and 1.6 V and
prints fa_min_ghz, fa_max_ghz, fb_min_ghz, fb_max_ghz and one overlap_mhz for
every adjacent code pair, for each tail setting, and the C-V centre (centre_v)
of every band at its calibrated swing. Run by signoff as a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import modelfit  # noqa: E402
import vcomodel  # noqa: E402

LOW_V, HIGH_V = 0.2, 1.6


def cases(fit, tables, tail_of_band, label):
    result = []
    for (range_name, bank_code), table in sorted(tables.items()):
        tail_code = tail_of_band(table)
        parameters = fit.parameters(tail_code, table)
        for vtune in (LOW_V, HIGH_V):
            result.append({"parameters": parameters, "rng": 1 if range_name == "a" else 0,
                           "code": bank_code, "tail": tail_code, "vtune": vtune,
                           "band": (range_name, bank_code), "label": label})
    return result


def report(cases_run, frequencies):
    by_label = {}
    for case, frequency in zip(cases_run, frequencies):
        by_label.setdefault(case["label"], {})[(case["band"], case["vtune"])] = frequency
    for label, values in by_label.items():
        print(f"# tail setting {label}")
        for range_name in modelfit.RANGES:
            lows = [values[((range_name, code), LOW_V)] for code in range(32)]
            highs = [values[((range_name, code), HIGH_V)] for code in range(32)]
            print(f"f{range_name}_min_ghz = {min(lows) / 1e9:.5g}")
            print(f"f{range_name}_max_ghz = {max(highs) / 1e9:.5g}")
            for code in range(31):
                print(f"overlap_mhz = {(highs[code + 1] - lows[code]) / 1e6:.4g}")


def measure_tuning(bench):
    fit, tables, _ = modelfit.fit_from_block_runs(bench)

    def calibrated_code(table):
        return calibrate.lowest_code(lambda code: table[code - 1])[0]

    for range_name in modelfit.RANGES:
        codes_of_band = [calibrated_code(tables[(range_name, code)]) for code in range(32)]
        print(f"# calibrated tail code, range {range_name}, bank codes 0 to 31:",
              " ".join(str(code) for code in codes_of_band))

    runs = (cases(fit, tables, lambda table: calibrate.FULL_SCALE, "full")
            + cases(fit, tables, calibrated_code, "calibrated"))
    print("# C-V centre at the calibrated swing, bank codes 0 to 31 of range a, then of range b")
    for case in runs:
        if case["label"] == "calibrated" and case["vtune"] == LOW_V:
            print(f"centre_v = {modelfit.varactor_centre(case['parameters'], case['tail']):.4g}")
    (bench.folder / "parameters").mkdir(exist_ok=True)
    for case in runs[::2]:
        range_name, bank_code = case["band"]
        vcomodel.write_parameters(
            bench.folder / "parameters" / f"{case['label']}_{range_name}{bank_code}.txt",
            case["parameters"])
    frequencies = vcomodel.simulate(bench.folder / "model", modelfit.OSDI,
                                    [{key: case[key] for key in
                                      ("parameters", "rng", "code", "tail", "vtune")}
                                     for case in runs])
    report(runs, frequencies)


if __name__ == "__main__":
    sys.exit(calibrate.run_command("tuning.py", measure_tuning,
                                   (modelfit.FitError, vcomodel.ModelError)))

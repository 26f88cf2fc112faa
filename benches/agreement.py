#!/usr/bin/env python3
"""agreement: model frequency against the extracted core's transients.

Bank codes 0 (vtune 1.6 V), 16 (0.9 V) and 31 (0.2 V) of each range, at
full-scale and at the band's calibrated tail code. The model is fitted from
this bench's own block runs (tools/modelfit.py) exactly as the tuning bench
fits it. Prints error_pct for each of the twelve cases. Run by signoff as a
command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import vcomodel  # noqa: E402

POINTS = ((0, 1.6), (16, 0.9), (31, 0.2))
STOP = 20e-9
WINDOW_START = 10e-9


def transistor_frequency(bench, name, parameters):
    path = bench.run(name, parameters, stop=STOP)
    names, columns = measure.read_waveform(path)
    times, values = measure.select(names, columns, "v(tankp)", "v(tankn)", WINDOW_START, None)
    return measure.frequency(times, values, measure.MIN_CYCLES["frequency"])


def measure_agreement(bench):
    fit, tables, codes = modelfit.fit_from_block_runs(bench)

    for range_name in modelfit.RANGES:
        print(f"# band {range_name}16")
        codes[(range_name, 16)] = calibrate.report_calibrated_code(bench, range_name, 16)

    cases, labels, measured = [], [], []
    for range_name in modelfit.RANGES:
        for bank_code, vtune in POINTS:
            for label, tail_code in (("full", calibrate.FULL_SCALE),
                                     ("cal", codes[(range_name, bank_code)])):
                name = f"agree_{range_name}{bank_code}_{label}"
                measured.append(transistor_frequency(bench, name, calibrate.band_parameters(
                    range_name, bank_code, tail_code, vtune)))
                parameters = fit.parameters(tail_code, tables[(range_name, bank_code)])
                vcomodel.write_parameters(bench.folder / f"{name}_parameters.txt", parameters)
                cases.append({"parameters": parameters, "rng": 1 if range_name == "a" else 0,
                              "code": bank_code, "tail": tail_code, "vtune": vtune})
                labels.append(f"{range_name}{bank_code} {label} (tail {tail_code})")

    modelled = vcomodel.simulate(bench.folder / "model", modelfit.OSDI, cases)
    for label, transistors, model in zip(labels, measured, modelled):
        print(f"# {label}: transistors {transistors / 1e9:.5f} GHz, model {model / 1e9:.5f} GHz")
        print(f"error_pct = {abs(model - transistors) / transistors * 100:.3g}")


if __name__ == "__main__":
    sys.exit(calibrate.run_command("agreement.py", measure_agreement,
                                   (modelfit.FitError, vcomodel.ModelError)))

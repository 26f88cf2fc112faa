#!/usr/bin/env python3
"""stress: largest voltages across each device group at the band's calibrated tail code.

Runs range A and B at bank code 0 (vtune 1.6 V) and 31 (vtune 0.2 V). For each
device group it prints GROUP_vgs_v, GROUP_vgd_v, GROUP_vds_v and
GROUP_vjunction_v (drain or source to body), and vmax_v, the largest of the
first three, which the stress row holds. With SLITANK_STRESS_FULL_SCALE=1 it
also prints the same at full-scale tail code, prefixed full_, which no row holds.
Run by signoff as a command bench.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402

BANDS = [("a", 0, 1.6), ("a", 31, 0.2), ("b", 0, 1.6), ("b", 31, 0.2)]
WINDOW = (10e-9, 15e-9)
CORE = "xdut.xcore."
VLOW = CORE + "vlow"
VBIAS = CORE + "vbias"


def bank_inner(net):
    if net in ("0", "range", VLOW, VBIAS) or net.startswith("b"):
        return net
    return CORE + "xbank." + net


def bank_devices():
    devices = [("xsr", "rangep", "range", "rangen", "0"),
               ("xpdrp", "rangep", "range", VLOW, "0"),
               ("xpdrn", "rangen", "range", VLOW, "0")]
    switches = [(f"xs{bit}", f"n{bit}p", f"b{bit}", f"n{bit}n", "0") for bit in range(5)]
    switches += [(f"xpd{bit}{side}", f"n{bit}{side}", f"b{bit}", VLOW, "0")
                 for bit in range(5) for side in "pn"]
    return ([(name, bank_inner(d), bank_inner(g), bank_inner(s), b) for name, d, g, s, b in devices],
            [(name, bank_inner(d), bank_inner(g), bank_inner(s), b) for name, d, g, s, b in switches])


def tail_devices():
    inner = lambda net: CORE + "xtail." + net
    devices = [(f"xu{bit}", CORE + "tail", inner(f"g{bit}"), "0", "0") for bit in range(4)]
    devices.append(("xref", "iref", "iref", "0", "0"))
    devices += [(f"xtg{bit}n", "iref", f"t{bit}", inner(f"g{bit}"), "0") for bit in range(4)]
    devices += [(f"xtg{bit}p", "iref", inner(f"t{bit}b"), inner(f"g{bit}"), "vdd") for bit in range(4)]
    devices += [(f"xpg{bit}", inner(f"g{bit}"), inner(f"t{bit}b"), VLOW, "0") for bit in range(4)]
    return devices


def control_devices():
    devices = [("xinvrp", "rangeb", "range", VBIAS, VBIAS),
               ("xinvrn", "rangeb", "range", VLOW, "0")]
    for bit in range(5):
        devices += [(f"xinv{bit}p", f"n{bit}b", f"b{bit}", VBIAS, VBIAS),
                    (f"xinv{bit}n", f"n{bit}b", f"b{bit}", VLOW, "0")]
    devices.append(("xclamp", VLOW, "start", "0", "0"))
    devices = [(name, bank_inner(d), bank_inner(g), bank_inner(s), bank_inner(b))
               for name, d, g, s, b in devices]
    for bit in range(4):
        inverted = CORE + f"xtail.t{bit}b"
        devices += [(f"xib{bit}p", inverted, f"t{bit}", VBIAS, "vdd"),
                    (f"xib{bit}n", inverted, f"t{bit}", VLOW, "0")]
    return devices


RANGE_SWITCH, BANK_SWITCHES = bank_devices()
GROUPS = {
    "pair": [("xmp", "tankp", "tankn", CORE + "tail", "0"),
             ("xmn", "tankn", "tankp", CORE + "tail", "0"),
             ("xdp1", "tankp", CORE + "tail", CORE + "tail", "0"),
             ("xdn1", "tankn", CORE + "tail", CORE + "tail", "0")],
    "range_switch": RANGE_SWITCH,
    "bank_switches": BANK_SWITCHES,
    "varactor": [("xvp", "vtune", CORE + "xvaractor.gatep", "vtune", "0"),
                 ("xvn", "vtune", CORE + "xvaractor.gaten", "vtune", "0")],
    "tail": tail_devices(),
    "controls": control_devices(),
    "buffer_input": [("xinp", "clkn", "tankp", "xdut.xbuffer.source", "0"),
                     ("xinn", "clkp", "tankn", "xdut.xbuffer.source", "0")],
}


def largest(waveform, first, second):
    return max(abs(a - b) for a, b in zip(waveform[first], waveform[second]))


def group_voltages(waveform, devices):
    figures = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0, "vjunction": 0.0}
    for _, drain, gate, source, body in devices:
        figures["vgs"] = max(figures["vgs"], largest(waveform, gate, source))
        figures["vgd"] = max(figures["vgd"], largest(waveform, gate, drain))
        figures["vds"] = max(figures["vds"], largest(waveform, drain, source))
        figures["vjunction"] = max(figures["vjunction"], largest(waveform, drain, body),
                                   largest(waveform, source, body))
    return figures


def read_window(path, bench, nodes):
    names, columns = measure.read_waveform(path)
    times = columns[0]
    kept = [k for k, t in enumerate(times) if WINDOW[0] <= t <= WINDOW[1]]
    if len(kept) < 2:
        raise measure.MeasureError(f"{path}: fewer than two points in the window")
    waveform = {"0": [0.0] * len(kept)}
    for node in nodes:
        column = columns[measure.column_index(names, f"v({bench.probe(node)})")]
        waveform[node] = [column[k] for k in kept]
    return waveform


def report(bench, name, parameters, prefix):
    nodes = sorted({net for devices in GROUPS.values() for device in devices
                    for net in device[1:] if net != "0"})
    path = bench.run(name, parameters, nodes=[bench.probe(node) for node in nodes])
    waveform = read_window(path, bench, nodes)
    largest_voltage = 0.0
    for group, devices in GROUPS.items():
        figures = group_voltages(waveform, devices)
        for key, value in figures.items():
            print(f"{prefix}{group}_{key}_v = {value:.4g}")
        largest_voltage = max(largest_voltage, figures["vgs"], figures["vgd"], figures["vds"])
    print(f"{prefix}vmax_v = {largest_voltage:.4g}")


def measure_stress(bench):
    full_scale = os.environ.get("SLITANK_STRESS_FULL_SCALE") == "1"
    for range_name, bank_code, vtune in BANDS:
        code = calibrate.report_calibrated_code(bench, range_name, bank_code)
        report(bench, f"stress_{range_name}{bank_code}_cal",
               calibrate.band_parameters(range_name, bank_code, code, vtune), "")
        if full_scale:
            report(bench, f"stress_{range_name}{bank_code}_full",
                   calibrate.band_parameters(range_name, bank_code, calibrate.FULL_SCALE, vtune),
                   "full_")


if __name__ == "__main__":
    sys.exit(calibrate.run_command("stress.py", measure_stress))

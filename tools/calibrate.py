#!/usr/bin/env python3
"""Find the calibrated tail code of one band of the oscillator.

The calibrated code of a band (range, bank code, corner) is the lowest tail
code whose settled single-ended tank swing at vtune 0.9 V is at least 0.45 V.
Run from a signoff command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR:

    python3 tools/calibrate.py --range a --code 16

prints `cal_code = N` and `cal_swing_v = V`. A band whose full-scale swing
stays below 0.45 V has no lower code to offer, so it runs at full scale, and a
comment line says so. A failed simulation gives a message on stderr and a
non-zero exit status.
"""

import argparse
import copy
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_V = 0.45
TUNE_V = 0.9
FULL_SCALE = 15

# levels a command bench takes from spice/ when its netlist does not define them
LEVELS = [
    ("slitank_pair", "slitank_pair.spice"),
    ("slitank_bank", "slitank_bank.spice"),
    ("slitank_varactor", "slitank_varactor.spice"),
    ("slitank_bias", "slitank_bias.spice"),
    ("slitank_tail", "slitank_tail.spice"),
    ("slitank_core", "slitank_core.spice"),
    ("slitank_buffer", "slitank_buffer.spice"),
    ("slitank", "slitank.spice"),
    ("slitank_latch_load", "slitank_latch_load.spice"),
    ("slitank_coil", "coil.spice"),
]


class BenchError(Exception):
    pass


def lowest_code(swing_at, target=TARGET_V, full_scale=FULL_SCALE):
    """(code, swing) of the lowest code in 1..full_scale whose swing reaches target.

    The swing rises with the code, so a bisection needs about log2(full_scale)
    runs. Codes are tried once each. Where no code reaches target, full scale
    comes back with its own swing, below target.
    """
    tried = {}

    def swing(code):
        if code not in tried:
            tried[code] = swing_at(code)
        return tried[code]

    low, high = 1, full_scale + 1
    while low < high:
        middle = (low + high) // 2
        if swing(middle) >= target:
            high = middle
        else:
            low = middle + 1
    return min(low, full_scale), swing(min(low, full_scale))


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def band_parameters(range_name, bank_code, tail_code, vtune):
    if range_name not in ("a", "b"):
        raise BenchError(f"range '{range_name}' is neither a nor b")
    parameters = {"rng": 1 if range_name == "a" else 0, "vt": vtune}
    for bit, value in enumerate(code_bits(bank_code, 5)):
        parameters[f"b{bit}"] = value
    for bit, value in enumerate(code_bits(tail_code, 4)):
        parameters[f"t{bit}"] = value
    return parameters


def defined_cells(netlist_text):
    return {match.lower() for match in
            re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}


class Bench:
    """Transient runs of the whole oscillator in the bench fixture, from the operating point."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set (run from a signoff command bench)") \
                from None
        try:
            self.cells = defined_cells(self.netlist.read_text())
        except OSError as error:
            raise BenchError(f"cannot read {self.netlist}: {error.strerror}") from None
        if not self.cells:
            raise BenchError(f"{self.netlist} defines no subcircuit")
        # a schematic netlist defines the core's blocks beside the core
        self.extracted_core = ("slitank_core" in self.cells
                               and not self.cells & {cell for cell, _ in LEVELS[:5]})
        self.supply = None
        self.temperature = None

    def probe(self, path):
        """Node name of a net inside the core: flat in an extracted core (xbank_n0p)."""
        if self.extracted_core and path.startswith("xdut.xcore."):
            inner = path[len("xdut.xcore."):]
            return "xdut.xcore." + inner.replace(".", "_")
        return path

    def at(self, vdd=None, temperature=None):
        """A copy whose decks run at another supply or temperature than the corner's."""
        if vdd is not None and not 0 < vdd < 2.5:
            raise BenchError(f"supply {vdd:g} V lies outside 0 to 2.5 V")
        if temperature is not None and not -60 <= temperature <= 175:
            raise BenchError(f"temperature {temperature:g} C lies outside -60 to 175 C")
        other = copy.copy(self)
        if vdd is not None:
            other.supply = float(vdd)
        if temperature is not None:
            other.temperature = float(temperature)
        return other

    def includes(self, fixture="fixture.spice"):
        """Include lines for the kit, the netlist, the spice/ levels it lacks and a fixture."""
        lines = [f".include {self.header}"]
        # the header sets vdd and .temp, and ngspice keeps the last of each
        if self.supply is not None:
            lines.append(f".param vdd={self.supply:g}")
        if self.temperature is not None:
            lines.append(f".temp {self.temperature:g}")
        lines.append(f".include {self.netlist}")
        lines += [f".include {ROOT / 'spice' / file}"
                  for cell, file in LEVELS if cell not in self.cells]
        lines.append(f".include {ROOT / 'benches' / fixture}")
        return lines

    def deck(self, name, parameters, stop, nodes, start=0):
        lines = [f"{name}: slitank in the bench fixture"] + self.includes()
        lines.append(".param ramp=0 kick=20m tkick=0.2n")
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
        vectors = " ".join(f"v({node})" for node in nodes)
        lines += [".control",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  f"save {vectors}",
                  f"tran 2p {stop:g} {start:g} 2p",
                  f"wrdata {name}.txt {vectors}",
                  "quit",
                  ".endc",
                  ".end"]
        return "\n".join(lines) + "\n"

    def run_deck(self, name, text):
        """Run one deck in the bench folder and return what ngspice printed."""
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    capture_output=True, text=True, timeout=1800)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past 30 minutes") from None
        printed = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(printed)
        errors = [line for line in printed.splitlines()
                  if re.match(r"\s*error", line, re.IGNORECASE)]
        if result.returncode != 0 or errors:
            raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit status ' + str(result.returncode)})")
        return printed

    def run(self, name, parameters, stop=15e-9, nodes=("tankp", "tankn"), start=0):
        """Run one transient, kept from start, and return the path of its wrdata file."""
        output = self.folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        printed = self.run_deck(name, self.deck(name, parameters, stop, nodes, start))
        if self.temperature is not None:
            found = re.search(r"analysis at TEMP = ([-+0-9.eE]+)", printed)
            if not found or abs(float(found.group(1)) - self.temperature) > 1e-6:
                raise BenchError(f"{name}: ngspice did not run at {self.temperature:g} C")
        if not output.exists() or output.stat().st_size == 0:
            raise BenchError(f"{name}: ngspice wrote no waveform")
        return output


def settled_swing(path, start=10e-9):
    """Single-ended tank swing, mean per-cycle (max - min) / 2 of v(tankp) after start."""
    names, columns = measure.read_waveform(path)
    times, values = measure.select(names, columns, "v(tankp)", None, start, None)
    return measure.amplitude(times, values, measure.MIN_CYCLES["amplitude"])


def band_swing(bench, range_name, bank_code, tail_code):
    """Settled swing of one band at vtune 0.9 V and the given tail code."""
    name = f"cal_{range_name}{bank_code}_t{tail_code}"
    return settled_swing(bench.run(name, band_parameters(range_name, bank_code, tail_code,
                                                         TUNE_V)))


def calibrated_code(bench, range_name, bank_code, swings=None):
    """(code, swing) of the band; swings, if given, collects every tail code tried."""
    swings = {} if swings is None else swings

    def swing_at(tail_code):
        swings[tail_code] = band_swing(bench, range_name, bank_code, tail_code)
        return swings[tail_code]
    return lowest_code(swing_at)


def report_calibrated_code(bench, range_name, bank_code, swings=None):
    """Find the band's calibrated code, print it and its swing, and return the code."""
    code, swing = calibrated_code(bench, range_name, bank_code, swings)
    if swing < TARGET_V:
        print(f"# full-scale swing {swing:.4g} V is below {TARGET_V} V, so the band runs at full scale")
    print(f"cal_code = {code}")
    print(f"cal_swing_v = {swing:.4g}")
    return code


def run_command(name, body, errors=()):
    """Run body(bench) as a signoff command bench; a failure gives a message and status 1."""
    try:
        body(Bench())
    except (BenchError, measure.MeasureError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--range", required=True, choices=["a", "b"], dest="range_name")
    parser.add_argument("--code", required=True, type=int, help="bank code, 0 to 31")
    arguments = parser.parse_args(argv)
    if not 0 <= arguments.code < 32:
        parser.error("--code must lie between 0 and 31")
    return run_command("calibrate.py", lambda bench: report_calibrated_code(
        bench, arguments.range_name, arguments.code))


if __name__ == "__main__":
    sys.exit(main())

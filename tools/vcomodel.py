"""Parameter files and transient runs of the oscillator's Verilog-A model (model/slitank.va).

A parameter file holds one `name = value` line for each name in REQUIRED, in SI
units. A `#` starts a comment, and blank lines are ignored.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BANK = tuple(f"cb{bit}" for bit in range(5))
SWINGS = tuple(f"amp{code}" for code in range(1, 16))
REQUIRED = ("vdd", "l", "rs", "c0", "c0_slope", "cr") + BANK + (
    "cv_min", "cv_span", "v0", "vs",
    "cv_min_slope", "cv_span_slope", "v0_slope", "vs_slope", "aref") + SWINGS

WIDTH_FLOOR = 1e-3
CYCLES = 24
POINTS_PER_CYCLE = 100
TIMEOUT = 300


class ModelError(Exception):
    pass


# parameter files

def read_parameters(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path} is not a text file") from None

    parameters = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", text)
        if not match:
            raise ModelError(f"{path} line {number}: '{line.strip()}' is not 'name = value'")
        name, value = match.groups()
        if name not in REQUIRED:
            raise ModelError(f"{path} line {number}: unknown parameter '{name}'")
        if name in parameters:
            raise ModelError(f"{path} line {number}: '{name}' is given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise ModelError(f"{path} line {number}: '{value}' is not a number") from None
    check_parameters(parameters, str(path))
    return parameters


def write_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text("".join(f"{name} = {float(parameters[name])!r}\n"
                                  for name in REQUIRED))


def check_parameters(parameters, source="parameters"):
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(REQUIRED))
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(unknown)}")
    for name in REQUIRED:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ModelError(f"{source}: {name} = {value!r} is not a finite number")

    # physical ranges
    for name in ("vdd", "l", "c0") + SWINGS:
        if parameters[name] <= 0:
            raise ModelError(f"{source}: {name} = {parameters[name]:g} must be positive")
    for name in ("rs", "cr") + BANK:
        if parameters[name] < 0:
            raise ModelError(f"{source}: {name} = {parameters[name]:g} must not be negative")
    if parameters["vs"] <= 0:
        raise ModelError(f"{source}: the varactor width vs = {parameters['vs']:g} V "
                         "must be positive")


def model_card(name, parameters):
    check_parameters(parameters)
    values = " ".join(f"{key}={float(parameters[key])!r}" for key in REQUIRED)
    return f".model {name} slitank {values}"


# the model's own equations

def tank_frequency(parameters, rng, code, tail, vtune):
    """Frequency in Hz that the model's equations give, 0 where the tank cannot oscillate."""
    if tail == 0:
        return 0.0
    amplitude = parameters[f"amp{tail}"]
    x = amplitude - parameters["aref"]
    width = max(parameters["vs"] + parameters["vs_slope"] * x, WIDTH_FLOOR)
    centre = parameters["v0"] + parameters["v0_slope"] * x
    varactor = (parameters["cv_min"] + parameters["cv_min_slope"] * x
                + (parameters["cv_span"] + parameters["cv_span_slope"] * x) / 2
                * (1 - math.tanh((vtune - centre) / width)))
    capacitance = (parameters["c0"] + parameters["c0_slope"] * x + rng * parameters["cr"]
                   + sum(parameters[f"cb{bit}"] for bit in range(5) if code >> bit & 1)
                   + varactor)
    if capacitance <= 0:
        return 0.0
    square = 1 / (parameters["l"] * capacitance) - (parameters["rs"] / parameters["l"]) ** 2
    return math.sqrt(square) / (2 * math.pi) if square > 0 else 0.0


# transient runs

def check_case(index, case):
    try:
        parameters, rng, code, tail, vtune = (case[key] for key in
                                              ("parameters", "rng", "code", "tail", "vtune"))
    except (KeyError, TypeError):
        raise ModelError(f"case {index}: needs parameters, rng, code, tail and vtune") from None
    check_parameters(parameters, f"case {index}")
    if rng not in (0, 1):
        raise ModelError(f"case {index}: rng {rng!r} is neither 0 nor 1")
    if not (isinstance(code, int) and 0 <= code < 32):
        raise ModelError(f"case {index}: bank code {code!r} is not an integer in 0..31")
    if not (isinstance(tail, int) and 0 <= tail < 16):
        raise ModelError(f"case {index}: tail code {tail!r} is not an integer in 0..15")
    if not (isinstance(vtune, (int, float)) and math.isfinite(vtune)):
        raise ModelError(f"case {index}: vtune {vtune!r} is not a finite number")


def deck(cases, stop, step):
    lines = ["slitank model, one instance a case"]
    models = {}
    chosen = []
    for case in cases:
        key = tuple(float(case["parameters"][name]) for name in REQUIRED)
        if key not in models:
            models[key] = f"vco{len(models) + 1}"
            lines.append(model_card(models[key], case["parameters"]))
        chosen.append(models[key])

    # instances and their pins
    for k, (case, model) in enumerate(zip(cases, chosen), 1):
        high = float(case["parameters"]["vdd"])
        levels = [("r", case["rng"])]
        levels += [(f"b{bit}_", case["code"] >> bit & 1) for bit in range(5)]
        levels += [(f"t{bit}_", case["tail"] >> bit & 1) for bit in range(4)]
        pins = [f"vt{k}"] + [f"{pin}{k}" for pin, _ in levels]
        lines.append(f"nvco{k} p{k} n{k} {' '.join(pins)} {model}")
        lines.append(f"vvt{k} vt{k} 0 {float(case['vtune'])!r}")
        lines += [f"v{pin}{k} {pin}{k} 0 {high if level else 0}" for pin, level in levels]
        lines.append(f".save v(p{k}) v(n{k})")

    # the phase node has no DC solution, so the run starts from uic
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic"]
    lines += [f"wrdata case{k}.txt v(p{k}) v(n{k})" for k in range(1, len(cases) + 1)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, osdi, cases):
    """Frequency in Hz of every case, from one transient of one deck in folder."""
    cases = list(cases)
    if not cases:
        raise ModelError("no case to simulate")
    for index, case in enumerate(cases, 1):
        check_case(index, case)
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise ModelError(f"no compiled model at {osdi} (make model)")

    # run length from the slowest case, step from the fastest
    expected = [tank_frequency(case["parameters"], case["rng"], case["code"], case["tail"],
                               case["vtune"]) for case in cases]
    running = [f for f in expected if f > 0]
    if not running:
        raise ModelError("no case can oscillate")
    stop = (CYCLES + 1.5) / min(running)
    step = 1 / (POINTS_PER_CYCLE * max(running))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.sp").write_text(deck(cases, stop, step))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    outputs = [folder / f"case{k}.txt" for k in range(1, len(cases) + 1)]
    for output in outputs:
        output.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)

    # a bad model card is only a warning to ngspice, so it counts as an error here
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|warning: model issue)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise ModelError(f"ngspice failed ({detail}), see {folder / 'model.log'}")

    frequencies = []
    for k, output in enumerate(outputs, 1):
        if not output.is_file() or output.stat().st_size == 0:
            raise ModelError(f"case {k}: ngspice wrote no waveform")
        try:
            names, columns = measure.read_waveform(output)
            times, values = measure.select(names, columns, f"v(p{k})", f"v(n{k})", None, None)
            frequencies.append(measure.frequency(times, values, measure.MIN_CYCLES["frequency"]))
        except measure.MeasureError as error:
            raise ModelError(f"case {k}: {error}") from None
    return frequencies

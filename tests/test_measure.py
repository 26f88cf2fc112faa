import bisect
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "measure.py"
RING_DECK = ROOT / "tests" / "cases" / "lc_ring.sp"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_module)


# waveform files

def write_waveform(path, names, times, *columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(times, *columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def sine(frequency, envelope, stop, offset=0.0, phase=0.1, points=100):
    step = 1 / (frequency * points)
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [offset + envelope(t) * math.sin(2 * math.pi * (frequency * t + phase))
              for t in times]
    return times, values


def whole_cycles(cycles, lead=0.3, points=200):
    """Sine made of whole cycles of (frequency, amplitude), each starting at a rising zero.

    A partial cycle of `lead` is added at either end, so the rising crossings fall
    at the start of every listed cycle and at the end of the last one.
    """
    frequencies = [cycles[0][0]] + [f for f, _ in cycles] + [cycles[-1][0]]
    amplitudes = [cycles[0][1]] + [a for _, a in cycles] + [cycles[-1][1]]
    starts = [0.0, lead / frequencies[0]]
    for frequency in frequencies[1:-1]:
        starts.append(starts[-1] + 1 / frequency)
    stop = starts[-1] + lead / frequencies[-1]

    step = 1 / (max(frequencies) * points)
    times = [k * step for k in range(int(stop / step) + 1)]
    values = []
    for t in times:
        index = bisect.bisect_right(starts, t) - 1
        phase = (t - starts[index]) * frequencies[index]
        if index == 0:
            phase -= lead
        values.append(amplitudes[index] * math.sin(2 * math.pi * phase))
    return times, values


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    printed, value = lines[0].split(" = ")
    assert printed == name
    return float(value)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def constant(value):
    return lambda t: value


# crossings and cycles

def test_crossings_are_rising_and_interpolated():
    times = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    values = [-1, 1, 3, 1, -1, -3, -1, 1, 3]
    crossings = measure_module.rising_crossings(times, values)
    assert [t for t, _ in crossings] == [0.5, 6.5]
    assert measure_module.cycles(times, values) == [(3.5, 3.0)]


# frequency

def test_frequency_of_a_sine(tmp_path):
    times, values = sine(2.5e9, constant(0.4), 12e-9, offset=1.2)
    path = write_waveform(tmp_path / "tone.txt", ["time", "v(xdut.tankp)"], times, values)
    result = run("frequency", path, "--signal", "v(xdut.tankp)", "--scale", 1e9,
                 "--name", "fa_ghz")
    assert figure(result, "fa_ghz") == pytest.approx(2.5, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_frequency_counts_every_cycle(tmp_path, order):
    cycles = ([(1e9, 1.0)] * 10 + [(2e9, 1.0)] * 10)[::order]
    times, values = whole_cycles(cycles)
    path = write_waveform(tmp_path / "chirp.txt", ["time", "v(out)"], times, values)
    result = run("frequency", path, "--signal", 1, "--min-cycles", 20)
    assert figure(result, "frequency") == pytest.approx(20 / 15e-9, rel=1e-3)


def test_frequency_window(tmp_path):
    times, values = whole_cycles([(1e9, 0.5)] * 30 + [(2e9, 0.5)] * 60)
    path = write_waveform(tmp_path / "step.txt", ["time", "v(out)"], times, values)
    early = run("frequency", path, "--signal", "v(out)", "--stop", 28e-9, "--scale", 1e9)
    late = run("frequency", path, "--signal", "v(out)", "--start", 32e-9, "--scale", 1e9)
    assert figure(early, "frequency") == pytest.approx(1.0, rel=1e-3)
    assert figure(late, "frequency") == pytest.approx(2.0, rel=1e-3)


def test_frequency_needs_enough_cycles(tmp_path):
    times, values = sine(1e9, constant(0.3), 10.5e-9)
    path = write_waveform(tmp_path / "short.txt", ["time", "v(out)"], times, values)
    assert_fails(run("frequency", path, "--signal", "v(out)"))
    result = run("frequency", path, "--signal", "v(out)", "--min-cycles", 9)
    assert figure(result, "frequency") == pytest.approx(1e9, rel=1e-4)


# gain

def tone_file(path, frequency):
    times, values = sine(frequency, constant(0.5), 12e-9, offset=1.8)
    return write_waveform(path, ["time", "v(tankp)", "v(tankn)"], times, values,
                          [3.6 - v for v in values])


@pytest.mark.parametrize("low, high, expected", [(2.0e9, 2.1e9, 71.4286), (2.1e9, 2.0e9, -71.4286)])
def test_gain_between_two_runs(tmp_path, low, high, expected):
    first = tone_file(tmp_path / "low.txt", low)
    second = tone_file(tmp_path / "high.txt", high)
    result = run("gain", first, "--other", second, "--low", 0.2, "--high", 1.6,
                 "--signal", "v(tankp)", "--minus", "v(tankn)", "--scale", 1e6,
                 "--name", "gain_mhz_per_v")
    assert figure(result, "gain_mhz_per_v") == pytest.approx(expected, rel=1e-3)


def test_gain_needs_both_runs(tmp_path):
    first = tone_file(tmp_path / "low.txt", 2.0e9)
    assert_fails(run("gain", first, "--low", 0.2, "--high", 1.6, "--signal", "v(tankp)"))
    assert_fails(run("gain", first, "--other", tmp_path / "absent.txt", "--low", 0.2,
                     "--high", 1.6, "--signal", "v(tankp)"))
    assert_fails(run("gain", first, "--other", first, "--low", 0.9, "--high", 0.9,
                     "--signal", "v(tankp)"))



# drift

@pytest.mark.parametrize("first, last", [(2.0e9, 2.02e9), (2.02e9, 2.0e9)])
def test_drift_against_the_settled_window(tmp_path, first, last):
    times, values = whole_cycles([(first, 0.5)] * 40 + [(last, 0.5)] * 60)
    path = write_waveform(tmp_path / "change.txt", ["time", "v(out)"], times, values)
    result = run("drift", path, "--signal", "v(out)", "--stop", 19e-9,
                 "--ref-start", 21e-9, "--name", "drift_pct")
    assert figure(result, "drift_pct") == pytest.approx(100 * abs(first - last) / last, rel=1e-2)


@pytest.mark.parametrize("first, last", [(3.0e9, 3.03e9), (3.03e9, 3.0e9)])
def test_drift_against_another_run(tmp_path, first, last):
    times, values = whole_cycles([(first, 0.5)] * 40)
    early = write_waveform(tmp_path / "change.txt", ["time", "v(out)"], times, values)
    times, values = whole_cycles([(last, 0.5)] * 40)
    settled = write_waveform(tmp_path / "static.txt", ["time", "v(out)"], times, values)
    result = run("drift", early, "--other", settled, "--signal", "v(out)",
                 "--ref-start", 0, "--name", "drift_pct")
    assert figure(result, "drift_pct") == pytest.approx(100 * abs(first - last) / last, rel=1e-2)
    assert_fails(run("drift", early, "--other", tmp_path / "absent.txt", "--signal", "v(out)",
                     "--ref-start", 0))


def test_drift_needs_a_reference_window(tmp_path):
    times, values = whole_cycles([(2.0e9, 0.5)] * 60)
    path = write_waveform(tmp_path / "steady.txt", ["time", "v(out)"], times, values)
    assert_fails(run("drift", path, "--signal", "v(out)", "--stop", 12e-9))
    assert_fails(run("drift", path, "--signal", "v(out)", "--stop", 12e-9,
                     "--ref-start", 25e-9))


# amplitude

def test_amplitude_of_a_sine(tmp_path):
    times, values = sine(3.125e9, constant(0.45), 4e-9, offset=0.9)
    path = write_waveform(tmp_path / "tone.txt", ["time", "v(tankp)"], times, values)
    result = run("amplitude", path, "--signal", "v(tankp)", "--scale", 1e-3,
                 "--name", "peak_mv")
    assert figure(result, "peak_mv") == pytest.approx(450, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_averages_every_cycle(tmp_path, order):
    cycles = ([(2e9, 1.0)] * 6 + [(2e9, 3.0)] * 6)[::order]
    times, values = whole_cycles(cycles)
    path = write_waveform(tmp_path / "step.txt", ["time", "v(out)"], times, values)
    assert figure(run("amplitude", path, "--signal", 1), "amplitude") == pytest.approx(
        2.0, rel=2e-3)


@pytest.mark.parametrize("sign, expected", [(-1, 0.8), (1, 0.2)])
def test_amplitude_of_a_difference(tmp_path, sign, expected):
    times, plus = sine(2.5e9, constant(0.5), 4e-9, offset=1.0)
    _, minus = sine(2.5e9, constant(0.3 * sign), 4e-9, offset=1.0)
    path = write_waveform(tmp_path / "pair.txt", ["time", "v(tankp)", "v(tankn)"],
                          times, plus, minus)
    result = run("amplitude", path, "--signal", "v(tankp)", "--minus", 2)
    assert figure(result, "amplitude") == pytest.approx(expected, rel=2e-3)


# start-up time

PERIOD = 0.4e-9
TAU = 2e-9


@pytest.mark.parametrize("envelope", [
    lambda t: 0.5 * (1 - math.exp(-t / TAU)),
    lambda t: 0.5 * (1 + math.exp(-t / TAU)),
], ids=["growing", "decaying"])
def test_t90_of_an_exponential(tmp_path, envelope):
    times, values = sine(1 / PERIOD, envelope, 40e-9)
    path = write_waveform(tmp_path / "startup.txt", ["time", "v(tankp)"], times, values)
    result = figure(run("t90", path, "--signal", 1), "t90")

    # the first point inside the band is stamped up to one period late
    assert TAU * math.log(10) - 0.1 * PERIOD <= result <= TAU * math.log(10) + PERIOD


def test_t90_counts_from_the_origin(tmp_path):
    delay = 1e-9
    times, values = sine(1 / PERIOD, lambda t: max(0.0, 1 - math.exp(-(t - delay) / TAU)),
                         40e-9)
    path = write_waveform(tmp_path / "startup.txt", ["time", "v(tankp)"], times, values)
    expected = TAU * math.log(10)
    result = figure(run("t90", path, "--signal", 1, "--origin", delay, "--scale", 1e-9,
                        "--name", "t90_ns"), "t90_ns") * 1e-9
    assert expected - 0.1 * PERIOD <= result <= expected + PERIOD
    result = figure(run("t90", path, "--signal", 1), "t90")
    assert expected + delay - 0.1 * PERIOD <= result <= expected + delay + PERIOD


@pytest.mark.parametrize("levels", [(0.3, 0.5, 0.7), (0.7, 0.5, 0.3)])
def test_t90_takes_the_last_entry(tmp_path, levels):
    def envelope(t):
        if t < 5e-9:
            return levels[0]
        if t < 8e-9:
            return levels[1]
        if t < 12e-9:
            return levels[2]
        return 0.5

    times, values = sine(1 / PERIOD, envelope, 40e-9)
    path = write_waveform(tmp_path / "overshoot.txt", ["time", "v(tankp)"], times, values)
    result = figure(run("t90", path, "--signal", 1), "t90")
    assert 12e-9 <= result <= 12e-9 + 1.5 * PERIOD


def test_t90_needs_a_final_window(tmp_path):
    times, values = sine(1 / PERIOD, constant(0.5), 40e-9)
    path = write_waveform(tmp_path / "steady.txt", ["time", "v(tankp)"], times, values)
    assert_fails(run("t90", path, "--signal", 1, "--final", 1.5e-9))


def test_t90_fails_outside_the_band(tmp_path):
    times, values = whole_cycles([(2.5e9, 0.3), (2.5e9, 0.7)] * 40)
    path = write_waveform(tmp_path / "beat.txt", ["time", "v(tankp)"], times, values)
    assert_fails(run("t90", path, "--signal", 1))


# settling of a level

SETTLE_TAU = 10e-6


def level(shape, stop=150e-6, step=0.05e-6):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    return times, [shape(t) for t in times]


@pytest.mark.parametrize("start, final, tau", [
    (0.0, 1.2, SETTLE_TAU), (2.0, 1.2, SETTLE_TAU), (0.0, 1.2, 1.5 * SETTLE_TAU)],
    ids=["rising", "falling", "slower"])
def test_settle_of_an_exponential(tmp_path, start, final, tau):
    times, values = level(lambda t: final + (start - final) * math.exp(-t / tau))
    path = write_waveform(tmp_path / "bias.txt", ["time", "v(vgate)"], times, values)
    result = figure(run("settle", path, "--signal", 1, "--band", 1e-3, "--final", 5e-6,
                        "--scale", 1e-6, "--name", "settle_us"), "settle_us") * 1e-6
    expected = tau * math.log(abs(start - final) / (1e-3 * final))
    # in the slower case the final window still sits 6e-5 of the step short of its end value
    assert abs(result - expected) < 1e-6


@pytest.mark.parametrize("steps", [(1.1, 1.3), (1.3, 1.1)])
def test_settle_takes_the_last_exit(tmp_path, steps):
    def shape(t):
        if t < 20e-6:
            return steps[0]
        if t < 40e-6:
            return steps[1]
        return 1.2
    times, values = level(shape)
    path = write_waveform(tmp_path / "bias.txt", ["time", "v(vgate)"], times, values)
    result = figure(run("settle", path, "--signal", 1, "--band", 1e-3, "--final", 5e-6),
                    "settle")
    assert 40e-6 - 0.06e-6 <= result <= 40e-6 + 0.06e-6


def test_settle_counts_from_the_origin(tmp_path):
    times, values = level(lambda t: 1.2 * (1 - math.exp(-t / SETTLE_TAU)))
    path = write_waveform(tmp_path / "bias.txt", ["time", "v(vgate)"], times, values)
    result = figure(run("settle", path, "--signal", 1, "--band", 1e-3, "--final", 5e-6,
                        "--origin", 10e-6), "settle")
    assert abs(result - (SETTLE_TAU * math.log(1e3) - 10e-6)) < 0.2e-6


def test_settle_fails_while_still_moving(tmp_path):
    times, values = level(lambda t: 1.2 * (1 - math.exp(-t / 100e-6)))
    path = write_waveform(tmp_path / "bias.txt", ["time", "v(vgate)"], times, values)
    assert_fails(run("settle", path, "--signal", 1, "--band", 1e-3, "--final", 5e-6))


def test_settle_needs_its_final_window(tmp_path):
    times, values = level(lambda t: 1.2, stop=2e-6)
    path = write_waveform(tmp_path / "bias.txt", ["time", "v(vgate)"], times, values)
    assert_fails(run("settle", path, "--signal", 1, "--band", 1e-3, "--final", 5e-6))


# unreadable input

GOOD_HEADER = " time            v(out)\n"
GOOD_ROWS = "".join(f" {k * 1e-11:.8e}  {math.sin(0.3 + k * 0.2):.8e}\n" for k in range(3000))


@pytest.mark.parametrize("text, signal, message", [
    ("", "v(out)", "empty"),
    ("\n\n", "v(out)", "empty"),
    (GOOD_HEADER, "v(out)", "fewer than two time points"),
    (GOOD_ROWS, "1", "no header"),
    (GOOD_HEADER + GOOD_ROWS, "v(in)", "no column 'v(in)'"),
    (GOOD_HEADER + GOOD_ROWS, "2", "column 2 does not exist"),
    (GOOD_HEADER + GOOD_ROWS.replace("e-01", "e-O1", 1), "v(out)", "is not a number"),
    (GOOD_HEADER + GOOD_ROWS + " 3.0e-08\n", "v(out)", "line 3002: 1 values"),
    (GOOD_HEADER + GOOD_ROWS + " 3.0e-08 nan\n", "v(out)", "line 3002: 'nan' is not finite"),
    (GOOD_HEADER + GOOD_ROWS + GOOD_ROWS, "v(out)", "time steps back"),
    (" time v(out) time v(out)\n" + GOOD_ROWS.replace("\n", " 0.0 0.0\n"), "v(out)",
     "appears 2 times"),
], ids=["empty", "blank", "header only", "no header", "missing name", "missing number",
        "garbled number", "short row", "not finite", "two runs", "repeated name"])
def test_unreadable_file_fails(tmp_path, text, signal, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run("frequency", path, "--signal", signal, "--min-cycles", 1)
    assert_fails(result)
    assert message in result.stderr


def test_well_formed_file_passes(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_HEADER + GOOD_ROWS)
    assert figure(run("frequency", path, "--signal", "v(out)"), "frequency") == pytest.approx(
        0.2 / (2 * math.pi * 1e-11), rel=1e-3)


def test_missing_file_fails(tmp_path):
    assert_fails(run("frequency", tmp_path / "absent.txt", "--signal", 1))


@pytest.mark.parametrize("quantity", ["frequency", "amplitude", "t90"])
@pytest.mark.parametrize("shape", [lambda t: 0.9, lambda t: t * 1e8], ids=["flat", "ramp"])
def test_signal_without_crossings_fails(tmp_path, quantity, shape):
    times = [k * 1e-11 for k in range(4001)]
    path = write_waveform(tmp_path / "dc.txt", ["time", "v(out)"], times,
                          [shape(t) for t in times])
    assert_fails(run(quantity, path, "--signal", "v(out)", "--min-cycles", 1))


def test_window_outside_the_run_fails(tmp_path):
    times, values = sine(1e9, constant(0.3), 30e-9)
    path = write_waveform(tmp_path / "tone.txt", ["time", "v(out)"], times, values)
    assert_fails(run("frequency", path, "--signal", 1, "--start", 40e-9))


# ngspice ring-down

def test_frequency_of_an_lc_ring_down(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = RING_DECK.read_text()
    values = dict(re.findall(r"(\w+)=([-+.\deE]+)", re.search(r"^\.param (.*)$", deck,
                                                                  re.MULTILINE).group(1)))
    inductance, capacitance, resistance = (float(values[key]) for key in
                                           ("lval", "cval", "rval"))

    shutil.copy(RING_DECK, tmp_path / "lc_ring.sp")
    simulation = subprocess.run(["ngspice", "-n", "-b", "lc_ring.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert (tmp_path / "ring.txt").exists(), simulation.stdout

    # free ring-down of a series RLC loop
    damping = resistance / (2 * inductance)
    expected = math.sqrt(1 / (inductance * capacitance) - damping ** 2) / (2 * math.pi)
    result = run("frequency", tmp_path / "ring.txt", "--signal", "v(tank)")
    assert figure(result, "frequency") == pytest.approx(expected, rel=5e-3)

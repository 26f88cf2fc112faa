import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress = load("stress")
kvco = load("kvco")


# stress

DEVICES = [("xa", "d1", "g1", "s1", "0"), ("xb", "d2", "g2", "s2", "0")]


def waveform(**nodes):
    return {"0": [0.0, 0.0, 0.0], **nodes}


@pytest.mark.parametrize("order", [1, -1])
def test_group_takes_the_largest_of_each_voltage(order):
    nodes = waveform(d1=[1.0, 2.4, 1.0], g1=[0.0, 0.4, 1.2], s1=[0.5, 0.6, 0.5],
                     d2=[0.2, 0.2, 0.2], g2=[1.9, 1.9, 1.9], s2=[-0.05, 0.0, 0.0])
    figures = stress.group_voltages(nodes, DEVICES[::order])
    assert figures["vgs"] == pytest.approx(1.95)
    assert figures["vgd"] == pytest.approx(2.0)
    assert figures["vds"] == pytest.approx(1.8)
    assert figures["vjunction"] == pytest.approx(2.4)


def test_a_voltage_counts_in_either_sign():
    nodes = waveform(d1=[0.0, 0.0, 0.0], g1=[0.0, -1.5, 0.0], s1=[0.0, 0.0, 0.0])
    assert stress.group_voltages(nodes, DEVICES[:1])["vgs"] == pytest.approx(1.5)


def write_wrdata(path, names, rows):
    path.write_text(" time " + " ".join(names) + "\n"
                    + "".join(" " + " ".join(f"{value:.6e}" for value in row) + "\n"
                              for row in rows))
    return path


class SchematicBench:
    extracted_core = False

    def probe(self, path):
        return path


def test_window_keeps_only_the_settled_part(tmp_path):
    rows = [(t * 1e-9, 3.0 if t < 10 else 1.0) for t in range(16)]
    path = write_wrdata(tmp_path / "s.txt", ["v(xdut.xcore.tail)"], rows)
    window = stress.read_window(path, SchematicBench(), ["xdut.xcore.tail"])
    assert window["xdut.xcore.tail"] == [1.0] * 6


def test_window_follows_the_extracted_names(tmp_path):
    rows = [(t * 1e-9, 0.7) for t in range(16)]
    path = write_wrdata(tmp_path / "s.txt", ["v(xdut.xcore.xbank_rangep)"], rows)
    bench = type("Drawn", (), {"extracted_core": True,
                               "probe": stress.calibrate.Bench.probe})()
    window = stress.read_window(path, bench, ["xdut.xcore.xbank.rangep"])
    assert window["xdut.xcore.xbank.rangep"] == [0.7] * 6


def test_window_without_the_node_or_the_time_fails(tmp_path):
    path = write_wrdata(tmp_path / "s.txt", ["v(tankp)"], [(t * 1e-9, 1.8) for t in range(16)])
    with pytest.raises(stress.measure.MeasureError, match="no column"):
        stress.read_window(path, SchematicBench(), ["tankn"])
    short = write_wrdata(tmp_path / "short.txt", ["v(tankp)"], [(t * 1e-9, 1.8) for t in range(5)])
    with pytest.raises(stress.measure.MeasureError, match="window"):
        stress.read_window(short, SchematicBench(), ["tankp"])


def test_bank_nets_take_the_bank_path_and_core_nets_stay():
    assert stress.bank_inner("n4p") == "xdut.xcore.xbank.n4p"
    assert stress.bank_inner("start") == "xdut.xcore.xbank.start"
    assert stress.bank_inner(stress.VLOW) == "xdut.xcore.vlow"
    assert stress.bank_inner("b3") == "b3"


def test_every_control_device_is_in_the_controls_group():
    names = {device[0] for device in stress.GROUPS["controls"]}
    assert {"xinvrp", "xinvrn", "xclamp"} <= names
    assert {f"xinv{bit}{side}" for bit in range(5) for side in "pn"} <= names
    assert {f"xib{bit}{side}" for bit in range(4) for side in "pn"} <= names


def test_pull_downs_sit_on_vlow():
    devices = (stress.GROUPS["range_switch"] + stress.GROUPS["bank_switches"]
               + stress.GROUPS["tail"])
    sources = {name: source for name, _, _, source, _ in devices}
    assert sources["xpdrp"] == sources["xpd4n"] == sources["xpg3"] == stress.VLOW


# kvco

class SineBench:
    """Writes a tank sine whose frequency follows vtune, in place of ngspice."""

    def __init__(self, folder, frequency_at):
        self.folder = folder
        self.frequency_at = frequency_at

    def run(self, name, parameters):
        frequency = self.frequency_at(parameters["vt"])
        step = 1 / (frequency * 50)
        rows = []
        for k in range(int(15e-9 / step)):
            value = 0.5 * math.sin(2 * math.pi * frequency * k * step + 0.3)
            rows.append((k * step, 1.8 + value, 1.8 - value))
        return write_wrdata(self.folder / f"{name}.txt", ["v(tankp)", "v(tankn)"], rows)


def test_gain_over_the_tune_range(tmp_path):
    bench = SineBench(tmp_path, lambda vtune: 2.40e9 + (vtune - 0.2) * 71.4e6)
    assert kvco.gain(bench, "a", 15, "full") == pytest.approx(71.4, rel=2e-3)


def test_gain_keeps_its_sign(tmp_path):
    bench = SineBench(tmp_path, lambda vtune: 2.50e9 - (vtune - 0.2) * 50e6)
    assert kvco.gain(bench, "b", 7, "cal") == pytest.approx(-50, rel=2e-3)


def test_hold_gain_is_the_local_slope(tmp_path):
    # 50 MHz/V everywhere and 200 MHz/V more between 0.45 and 0.65 V
    def frequency_at(vtune):
        return 2.40e9 + vtune * 50e6 + min(max(vtune - 0.45, 0), 0.2) * 200e6
    bench = SineBench(tmp_path, frequency_at)
    assert kvco.gain(bench, "b", 6, "hold", kvco.HOLD_LOW_V, kvco.HOLD_HIGH_V) == \
        pytest.approx(250, rel=2e-3)
    assert kvco.gain(bench, "b", 6, "cal") == pytest.approx(50 + 200 * 0.2 / 1.4, rel=2e-3)


def test_kvco_prints_the_hold_gain_apart_from_the_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(kvco.calibrate, "report_calibrated_code",
                        lambda bench, range_name, bank_code: 7)
    bench = SineBench(tmp_path, lambda vtune: 2.40e9 + min(max(vtune - 0.45, 0), 0.2) * 300e6)
    kvco.measure_gains(bench)
    lines = capsys.readouterr().out.splitlines()
    holds = [line for line in lines if line.startswith("hold_gain_mhz_per_v")]
    gains = [line for line in lines if line.startswith("gain_mhz_per_v")]
    assert len(holds) == 2 and len(gains) == 4
    assert all(float(line.split("=")[1]) == pytest.approx(300, rel=2e-3) for line in holds)
    assert all(float(line.split("=")[1]) == pytest.approx(300 * 0.2 / 1.4, rel=2e-3)
               for line in gains)


# pushing

pushing = load("pushing")


@pytest.mark.parametrize("own, expected", [(1.8, [1.8, 1.9]), (1.62, [1.62, 1.72]),
                                           (1.98, [1.88, 1.98])])
def test_second_supply_lies_inside_the_range(own, expected):
    assert pushing.supplies(own) == pytest.approx(expected)


def test_listed_supplies_replace_the_corner_and_come_sorted():
    assert pushing.supplies(1.8, "1.9,1.7,1.8,1.7") == pytest.approx([1.7, 1.8, 1.9])
    assert pushing.temperatures(27) == [27]
    assert pushing.temperatures(27, "85,-40,27") == [-40, 27, 85]


@pytest.mark.parametrize("call", [lambda: pushing.supplies(1.8, "1.7,x"),
                                  lambda: pushing.supplies(2.1),
                                  lambda: pushing.temperatures(27, "-40;85")])
def test_a_bad_supply_or_temperature_fails(call):
    with pytest.raises(pushing.calibrate.BenchError):
        call()


@pytest.mark.parametrize("order", [1, -1])
def test_slopes_keep_their_sign_in_either_order(order):
    points = list({1.7: 3.000e9, 1.8: 3.002e9, 1.9: 2.999e9}.items())[::order]
    assert pushing.slopes(dict(points)) == [(1.7, 1.8, pytest.approx(20e6)),
                                            (1.8, 1.9, pytest.approx(-30e6))]


def write_tank(path, frequency, vdd, start=280e-9, stop=300e-9):
    # ten digits, since a pushing of 20 MHz/V moves 3 GHz by only 700 ppm over 0.1 V
    step = 1 / (frequency * 50)
    lines = [" time v(tankp) v(tankn) v(vdd)"]
    for k in range(int((stop - start) / step) + 1):
        t = start + k * step
        value = 0.45 * math.sin(2 * math.pi * frequency * t + 0.3)
        lines.append(f" {t:.10e} {vdd + value:.10e} {vdd - value:.10e} {vdd - 0.002:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_frequency_in_the_read_window(tmp_path):
    path = write_tank(tmp_path / "p.txt", 3.1234e9, 1.9)
    assert pushing.frequency(path, 1.9) == pytest.approx(3.1234e9, rel=1e-6)


def test_a_run_at_the_wrong_supply_fails(tmp_path):
    path = write_tank(tmp_path / "p.txt", 3.1234e9, 1.8)
    with pytest.raises(pushing.calibrate.BenchError, match="supply sat at 1.798"):
        pushing.frequency(path, 1.9)


def test_a_run_that_stopped_early_or_lacks_the_supply_fails(tmp_path):
    short = write_tank(tmp_path / "short.txt", 3.1e9, 1.8, stop=285e-9)
    with pytest.raises(pushing.measure.MeasureError, match="cycles"):
        pushing.frequency(short, 1.8)
    bare = write_wrdata(tmp_path / "bare.txt", ["v(tankp)", "v(tankn)"],
                        [(280e-9, 1.8, 1.8), (300e-9, 1.8, 1.8)])
    with pytest.raises(pushing.measure.MeasureError, match="no column 'v\\(vdd\\)'"):
        pushing.frequency(bare, 1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(tankp) v(tankn) v(vdd)\n 2.8e-07 1.8 1.8 x\n")
    with pytest.raises(pushing.measure.MeasureError):
        pushing.frequency(garbled, 1.8)


class SupplyBench:
    """Writes the read window of a tank whose frequency follows the supply and temperature."""

    def __init__(self, folder, frequency_at, vdd=None, temperature=None, runs=None):
        self.folder = folder
        self.frequency_at = frequency_at
        self.vdd, self.temperature = vdd, temperature
        self.runs = [] if runs is None else runs

    def at(self, vdd=None, temperature=None):
        return SupplyBench(self.folder, self.frequency_at, vdd, temperature, self.runs)

    def run(self, name, parameters, stop, nodes, start):
        assert (start, stop) == (280e-9, 300e-9) and "vdd" in nodes
        assert parameters["vt"] == 0.55 and parameters["b4"] == 1
        self.runs.append((name, self.vdd, self.temperature))
        frequency = self.frequency_at(parameters["rng"], self.vdd, self.temperature)
        return write_tank(self.folder / f"{name}.txt", frequency, self.vdd)


def figures(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines()
            if line.startswith(name + " =")]


def pushing_run(tmp_path, monkeypatch, capsys, frequency_at, **environment):
    calibrated = []

    def report(bench, range_name, bank_code):
        calibrated.append((bench.vdd, bench.temperature, range_name, bank_code))
        return 6
    monkeypatch.setattr(pushing.calibrate, "report_calibrated_code", report)
    bench = SupplyBench(tmp_path, frequency_at)
    pushing.measure_pushing(bench, {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", **environment})
    return capsys.readouterr().out, bench.runs, calibrated


def test_pushing_of_each_range_with_the_code_found_once(tmp_path, monkeypatch, capsys):
    # range A (rng 1) rises 15 MHz/V, range B falls 25 MHz/V
    def frequency_at(rng, vdd, temperature):
        return 2.6e9 + 15e6 * vdd if rng else 3.3e9 - 25e6 * vdd
    output, runs, calibrated = pushing_run(tmp_path, monkeypatch, capsys, frequency_at)
    assert figures(output, "pushing_mhz_per_v") == [pytest.approx(15, rel=1e-3),
                                                    pytest.approx(-25, rel=1e-3)]
    assert figures(output, "fa_ghz") == [pytest.approx(2.627, rel=1e-6),
                                         pytest.approx(2.6285, rel=1e-6)]
    assert calibrated == [(None, None, "a", 16), (None, None, "b", 16)]
    assert [(vdd, temperature) for _, vdd, temperature in runs] == [(1.8, 27), (1.9, 27)] * 2
    assert "tail code 6" in output


def test_drift_over_temperature_at_one_supply(tmp_path, monkeypatch, capsys):
    def frequency_at(rng, vdd, temperature):
        return 3.0e9 - 90e3 * temperature + 20e6 * vdd
    output, runs, _ = pushing_run(tmp_path, monkeypatch, capsys, frequency_at,
                                  SLITANK_PUSHING_SUPPLIES="1.8",
                                  SLITANK_PUSHING_TEMPS="85,-40,27")
    assert len(runs) == 6
    assert figures(output, "pushing_mhz_per_v") == []
    assert figures(output, "drift_khz_per_k") == [pytest.approx(-90, rel=1e-3)] * 4


def test_pushing_needs_two_runs_and_its_variables(tmp_path, monkeypatch, capsys):
    with pytest.raises(pushing.calibrate.BenchError, match="two or more"):
        pushing_run(tmp_path, monkeypatch, capsys, lambda *point: 3e9,
                    SLITANK_PUSHING_SUPPLIES="1.8")
    with pytest.raises(pushing.calibrate.BenchError, match="SIGNOFF_TEMP"):
        pushing.measure_pushing(SupplyBench(tmp_path, None), {"SIGNOFF_VDD": "1.8"})
    with pytest.raises(pushing.calibrate.BenchError, match="corner supply"):
        pushing.measure_pushing(SupplyBench(tmp_path, None),
                                {"SIGNOFF_VDD": "1.8 V", "SIGNOFF_TEMP": "27"})


def test_pushing_outside_a_bench_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pushing.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import calibrate  # noqa: E402

spec = importlib.util.spec_from_file_location("tail_swing", ROOT / "plots" / "tail_swing.py")
tail_swing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tail_swing)


def write_tank(path, swing, rate=0.0, frequency=2.5e9, stop=15e-9, step=10e-12):
    # single-ended swing that grows (rate > 0) or decays from 10 ns on
    lines = [" time v(tankp) v(tankn)"]
    for index in range(int(stop / step) + 1):
        time = index * step
        height = swing * math.exp(rate * (time - 10e-9))
        value = height * math.sin(2 * math.pi * frequency * time)
        lines.append(f" {time:.6e} {1.8 + value:.6e} {1.8 - value:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_steady_swing_and_no_change(tmp_path):
    swing, change = tail_swing.swing_and_change(write_tank(tmp_path / "tank.txt", 0.52))
    assert swing == pytest.approx(0.52, rel=0.01)
    assert change == pytest.approx(0.0, abs=0.5)


def test_a_decaying_tank_has_a_negative_change(tmp_path):
    # halves every 2.5 ns, so the last cycle is near a quarter of the first
    path = write_tank(tmp_path / "tank.txt", 0.02, rate=-math.log(2) / 2.5e-9)
    _, change = tail_swing.swing_and_change(path)
    assert -80 < change < -70


def test_a_growing_tank_has_a_positive_change(tmp_path):
    # doubles over the 5 ns window
    path = write_tank(tmp_path / "tank.txt", 0.2, rate=math.log(2) / 5e-9)
    swing, change = tail_swing.swing_and_change(path)
    assert 80 < change < 100
    assert 0.2 < swing < 0.4


def test_swing_is_single_ended_and_from_10_ns_on(tmp_path):
    # 0.1 V before 10 ns, 0.5 V after
    path = tmp_path / "tank.txt"
    lines = [" time v(tankp) v(tankn)"]
    for index in range(1501):
        time = index * 10e-12
        height = 0.5 if time >= 10e-9 else 0.1
        value = height * math.sin(2 * math.pi * 2.5e9 * time)
        lines.append(f" {time:.6e} {1.8 + value:.6e} {1.8 - value:.6e}")
    path.write_text("\n".join(lines) + "\n")
    swing, change = tail_swing.swing_and_change(path)
    assert swing == pytest.approx(0.5, rel=0.01)
    assert change == pytest.approx(0.0, abs=0.5)


class FakeBench:
    def __init__(self, folder):
        self.folder = folder
        self.runs = []

    def run(self, name, parameters):
        self.runs.append((name, parameters))
        code = sum(parameters[f"t{bit}"] << bit for bit in range(4))
        return write_tank(self.folder / f"{name}.txt", 0.05 * code)


def test_every_tail_code_is_printed_at_bank_code_16(tmp_path, capsys):
    bench = FakeBench(tmp_path)
    tail_swing.print_swings(bench, "b")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 30
    assert lines[0].startswith("swing_t1_v = 0.05")
    assert lines[-2].startswith("swing_t15_v = 0.75")
    assert lines[-1].startswith("change_t15_pct = ")
    name, parameters = bench.runs[8]
    assert name == "swing_b16_t9"
    assert parameters == calibrate.band_parameters("b", 16, 9, 0.9)


def test_a_failed_run_stops_the_bench(tmp_path):
    class FailingBench(FakeBench):
        def run(self, name, parameters):
            raise calibrate.BenchError(f"{name}: ngspice failed")

    with pytest.raises(calibrate.BenchError, match="swing_a16_t1"):
        tail_swing.print_swings(FailingBench(tmp_path), "a")


def test_a_waveform_without_oscillation_fails(tmp_path):
    with pytest.raises(calibrate.measure.MeasureError):
        tail_swing.swing_and_change(write_tank(tmp_path / "tank.txt", 0.0))


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(calibrate.measure.MeasureError, match="cannot read"):
        tail_swing.swing_and_change(tmp_path / "tank.txt")


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tail_swing.main(["--range", "a"]) == 1
    assert "is not set" in capsys.readouterr().err

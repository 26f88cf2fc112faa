import importlib.util
import math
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

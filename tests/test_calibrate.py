import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "calibrate.py"

spec = importlib.util.spec_from_file_location("calibrate", SCRIPT)
calibrate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate)


# bisection

def counted(swing):
    calls = []

    def swing_at(code):
        calls.append(code)
        return swing(code)
    return swing_at, calls


def test_lowest_code_of_a_linear_swing():
    swing_at, calls = counted(lambda code: 0.06 * code)
    assert calibrate.lowest_code(swing_at) == (8, pytest.approx(0.48))
    assert len(calls) <= 4
    assert len(calls) == len(set(calls))


def test_a_code_exactly_at_the_target_counts():
    assert calibrate.lowest_code(lambda code: 0.45 if code == 7 else 0.065 * code)[0] == 7


@pytest.mark.parametrize("step, expected", [(1, 1), (3, 3), (12, 12), (15, 15)])
def test_lowest_code_finds_every_step(step, expected):
    assert calibrate.lowest_code(lambda code: 0.6 if code >= step else 0.3)[0] == expected


def test_target_is_not_half_or_double():
    # 0.031 V a code: 0.45 V is code 15, half the target would be code 8
    assert calibrate.lowest_code(lambda code: 0.031 * code)[0] == 15
    assert calibrate.lowest_code(lambda code: 0.12 * code)[0] == 4


def test_no_code_reaching_the_target_gives_full_scale():
    assert calibrate.lowest_code(lambda code: 0.02 * code) == (15, pytest.approx(0.30))


def test_a_short_band_says_so(monkeypatch, capsys):
    monkeypatch.setattr(calibrate, "band_swing", lambda bench, rng, bank, tail: 0.028 * tail)
    assert calibrate.report_calibrated_code(None, "a", 31) == 15
    out = capsys.readouterr().out
    assert "# full-scale swing 0.42 V is below 0.45 V" in out
    assert "cal_code = 15" in out


def test_a_band_that_reaches_the_target_has_no_note(monkeypatch, capsys):
    monkeypatch.setattr(calibrate, "band_swing", lambda bench, rng, bank, tail: 0.06 * tail)
    assert calibrate.report_calibrated_code(None, "a", 31) == 8
    assert "below" not in capsys.readouterr().out


def test_a_failed_run_stops_the_search():
    def swing_at(code):
        raise calibrate.BenchError("ngspice failed")
    with pytest.raises(calibrate.BenchError, match="ngspice failed"):
        calibrate.lowest_code(swing_at)


# band parameters

def test_band_parameters_set_range_and_bits():
    parameters = calibrate.band_parameters("a", 16, 9, 0.9)
    assert parameters["rng"] == 1 and parameters["vt"] == 0.9
    assert [parameters[f"b{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [parameters[f"t{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert calibrate.band_parameters("b", 1, 15, 0.2)["rng"] == 0


@pytest.mark.parametrize("arguments", [("c", 16, 9, 0.9), ("a", 32, 9, 0.9), ("a", 0, 16, 0.9),
                                       ("a", -1, 9, 0.9)])
def test_band_parameters_refuse_what_does_not_exist(arguments):
    with pytest.raises(calibrate.BenchError):
        calibrate.band_parameters(*arguments)


# decks

def bench_in(tmp_path, netlist):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(netlist)
    return calibrate.Bench({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                            "SIGNOFF_DIR": str(tmp_path / "run")})


def test_deck_takes_only_the_levels_the_netlist_lacks(tmp_path):
    bench = bench_in(tmp_path, ".subckt slitank_core a b\n.ends\n.SUBCKT slitank_buffer a\n.ends\n")
    deck = bench.deck("run", {"vt": 0.9}, 15e-9, ["tankp"])
    assert "slitank_core.spice" not in deck and "slitank_buffer.spice" not in deck
    assert "slitank_pair.spice" in deck and "slitank.spice" in deck and "coil.spice" in deck
    assert ".param vt=0.9" in deck and "wrdata run.txt v(tankp)" in deck


def test_a_bench_at_another_supply_and_temperature_overrides_the_header(tmp_path):
    bench = bench_in(tmp_path, ".subckt slitank_core a\n.ends\n")
    moved = bench.at(1.9, -40)
    lines = moved.deck("run", {"vt": 0.55}, 300e-9, ["tankp"], start=280e-9).splitlines()
    header = lines.index(f".include {tmp_path / 'header.spice'}")
    assert lines[header + 1:header + 4] == [".param vdd=1.9", ".temp -40",
                                            f".include {tmp_path / 'cells.spice'}"]
    assert "tran 2p 3e-07 2.8e-07 2p" in lines
    plain = bench.deck("run", {"vt": 0.55}, 15e-9, ["tankp"])
    assert ".param vdd" not in plain and ".temp" not in plain and "tran 2p 1.5e-08 0 2p" in plain
    assert ".temp" not in bench.at(1.7).deck("run", {}, 15e-9, ["tankp"])


@pytest.mark.parametrize("vdd, temperature", [(0, None), (2.5, None), (None, -80), (None, 200)])
def test_a_bench_refuses_a_supply_or_temperature_out_of_reason(tmp_path, vdd, temperature):
    with pytest.raises(calibrate.BenchError, match="lies outside"):
        bench_in(tmp_path, ".subckt slitank_core a\n.ends\n").at(vdd, temperature)


def test_probe_names_follow_the_extraction(tmp_path):
    drawn = bench_in(tmp_path, ".subckt slitank_core a\n.ends\n")
    assert drawn.probe("xdut.xcore.xbank.n0p") == "xdut.xcore.xbank_n0p"
    assert drawn.probe("xdut.xbuffer.source") == "xdut.xbuffer.source"
    schematic = bench_in(tmp_path, ".subckt slitank_bank a\n.ends\n")
    assert schematic.probe("xdut.xcore.xbank.n0p") == "xdut.xcore.xbank.n0p"


def test_a_schematic_core_keeps_its_hierarchy(tmp_path):
    schematic = bench_in(tmp_path, ".subckt slitank_varactor a\n.ends\n"
                                   ".subckt slitank_core a\nxvaractor a slitank_varactor\n.ends\n")
    assert schematic.probe("xdut.xcore.xvaractor.gatep") == "xdut.xcore.xvaractor.gatep"


def test_a_schematic_core_keeps_hierarchical_probes(tmp_path):
    schematic = bench_in(tmp_path, ".subckt slitank_core a\n.ends\n"
                                   ".subckt slitank_pair a\n.ends\n")
    assert not schematic.extracted_core
    assert schematic.probe("xdut.xcore.xvaractor.gatep") == "xdut.xcore.xvaractor.gatep"
    drawn = bench_in(tmp_path, ".subckt slitank_core a\n.ends\n.subckt slitank_buffer a\n.ends\n")
    assert drawn.extracted_core
    assert drawn.probe("xdut.xcore.xvaractor.gatep") == "xdut.xcore.xvaractor_gatep"


def test_bench_needs_the_signoff_variables():
    with pytest.raises(calibrate.BenchError, match="SIGNOFF_HEADER"):
        calibrate.Bench({})


def test_bench_needs_a_netlist_with_cells(tmp_path):
    with pytest.raises(calibrate.BenchError, match="no subcircuit"):
        bench_in(tmp_path, "* nothing\n")
    with pytest.raises(calibrate.BenchError, match="cannot read"):
        calibrate.Bench({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "none"),
                         "SIGNOFF_DIR": str(tmp_path)})


@pytest.mark.parametrize("script, message", [
    ("exit 1", "exit status 1"),
    ("echo 'Error: unknown subckt'", "unknown subckt"),
    ("true", "no waveform"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, script, message):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    bench = bench_in(tmp_path, ".subckt slitank_core a\n.ends\n")
    with pytest.raises(calibrate.BenchError, match=message):
        bench.run("run", {"vt": 0.9})


@pytest.mark.parametrize("printed, message", [("27.000000", "did not run at 85 C"),
                                               ("85.000000", None)])
def test_a_run_at_another_temperature_is_checked(tmp_path, monkeypatch, printed, message):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(
        "#!/bin/sh\n"
        f"echo 'Doing analysis at TEMP = {printed} and TNOM = 27.000000'\n"
        "printf ' time v(tankp)\\n 0 1.8\\n' > run.txt\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    bench = bench_in(tmp_path, ".subckt slitank_core a\n.ends\n").at(temperature=85)
    if message:
        with pytest.raises(calibrate.BenchError, match=message):
            bench.run("run", {"vt": 0.9})
    else:
        assert bench.run("run", {"vt": 0.9}).read_text().startswith(" time")


# swing

def write_sine(path, amplitude, offset=1.8, frequency=2.5e9, stop=15e-9):
    step = 1 / (frequency * 100)
    with open(path, "w") as handle:
        handle.write(" time v(tankp) v(tankn)\n")
        for k in range(int(stop / step) + 1):
            t = k * step
            value = amplitude * math.sin(2 * math.pi * (frequency * t + 0.1))
            handle.write(f" {t:.8e} {offset + value:.8e} {offset - value:.8e}\n")
    return path


def test_settled_swing_is_single_ended_peak(tmp_path):
    assert calibrate.settled_swing(write_sine(tmp_path / "s.txt", 0.5)) == pytest.approx(0.5, rel=1e-3)


def test_settled_swing_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(" time v(tankp)\n 0 1.8\n 1e-9 x\n")
    with pytest.raises(calibrate.measure.MeasureError):
        calibrate.settled_swing(path)


def test_command_outside_a_bench_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--range", "a", "--code", "16"],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr

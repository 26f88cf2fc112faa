import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8"

# three fingers of one device: drain a, source b; the shared diffusions are
# counted once, on the first finger that touches them
FINGERS = [
    f"X0 a g b vss {NFET} ad=0.5 pd=3 as=1.2 ps=7 w=4 l=0.15",
    f"X1 b g a vss {NFET} ad=0 pd=0 as=0.6 ps=4 w=4 l=0.15",
    f"X2 a g b vss {NFET} ad=0 pd=0 as=0.5 ps=3 w=4 l=0.15",
]


def netlist(*lines):
    return "\n".join([".subckt cell a b g vss", *lines, ".ends cell"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(fields):
    return dict(field.split("=") for field in fields[6:])


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_become_one_device(order):
    text, fingers, count = merge_fingers.merge(netlist(*FINGERS[::order], "C0 a vss 1.5f"))
    assert (fingers, count) == (3, 1)
    [device] = devices(text)
    size = values(device)
    assert float(size["w"]) == pytest.approx(12) and size["nf"] == "3"
    assert float(size["l"]) == pytest.approx(0.15)
    drain, source = device[1], device[3]
    area = {drain: float(size["ad"]), source: float(size["as"])}
    perimeter = {drain: float(size["pd"]), source: float(size["ps"])}
    assert area == {"a": pytest.approx(1.1), "b": pytest.approx(1.7)}
    assert perimeter == {"a": pytest.approx(7), "b": pytest.approx(10)}
    assert "C0 a vss 1.5f" in text


def test_different_gate_length_or_width_stay_apart():
    text, _, count = merge_fingers.merge(netlist(
        f"X0 a g b vss {NFET} w=4 l=0.15", f"X1 a h b vss {NFET} w=4 l=0.15",
        f"X2 a g b vss {NFET} w=4 l=0.3", f"X3 a g b vss {NFET} w=2 l=0.15",
        f"X4 a g b vss sky130_fd_pr__pfet_01v8 w=4 l=0.15"))
    assert count == 5 and len(devices(text)) == 5


def test_drain_on_source_splits_the_areas():
    text, _, _ = merge_fingers.merge(netlist(
        f"X0 t g t vss {NFET} ad=1 pd=4 as=3 ps=8 w=5 l=0.5",
        f"X1 t g t vss {NFET} ad=0 pd=0 as=2 ps=4 w=5 l=0.5"))
    size = values(devices(text)[0])
    assert float(size["ad"]) == pytest.approx(3) and float(size["as"]) == pytest.approx(3)
    assert float(size["pd"]) == pytest.approx(8) and float(size["ps"]) == pytest.approx(8)


def test_other_devices_and_continuations_are_kept():
    text, _, _ = merge_fingers.merge(netlist(
        "X5 a b sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73",
        f"X6 a g b vss {NFET}", "+ w=4 l=0.15"))
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73" in text
    assert values(devices(text)[1])["nf"] == "1"


@pytest.mark.parametrize("line, message", [
    (f"X0 a g b vss {NFET} w=4 l=0.15 nf=2", "not one finger"),
    (f"X0 a g b vss {NFET} w=4 l=0.15 m=3", "not one finger"),
    (f"X0 a g b vss {NFET} w=4 l=abc", "not a number"),
    (f"X0 a g b vss {NFET} w=4", "no positive l"),
    (f"X0 a g b vss {NFET} w=4 l=0.15 junk", "not key=value"),
])
def test_unreadable_devices_fail(line, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(netlist(line))


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist(*FINGERS))
    result = subprocess.run([sys.executable, str(SCRIPT), source, tmp_path / "out.spice"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "3 fingers in 1 devices" in result.stdout
    assert len(devices((tmp_path / "out.spice").read_text())) == 1


@pytest.mark.parametrize("text", [None, "* no subcircuit\nX0 a b c\n"])
def test_missing_or_empty_netlist_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), source, tmp_path / "out.spice"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()

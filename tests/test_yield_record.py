import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "yield_record.py"

spec = importlib.util.spec_from_file_location("yield_record", SCRIPT)
yield_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_record)


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},ss_hot sample {seed},{value},,schematic" for row, seed, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("order", [1, -1])
def test_a_seed_fails_on_its_worst_value(tmp_path, order):
    rows = [("gm_margin", 1, 3.2), ("gm_margin", 1, 6.7),
            ("gm_margin", 2, 1.9), ("gm_margin", 2, 6.5),
            ("gm_margin", 3, 6.6), ("gm_margin", 3, 2.5),
            ("gm_margin", 4, 3.1), ("gm_margin", 4, 6.8),
            ("other", 5, 0.1)][::order]
    result = run(write_values(tmp_path / "values.csv", rows), "--row", "gm_margin", "--min", 2)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["seeds: 4", "met: 3", "yield: 75.0 %", "worst value: 1.9"]
    assert lines[4:] == ["failing seed 2: " + ", ".join(["1.9", "6.5"][::order])]


def test_a_maximum_takes_the_largest_value(tmp_path):
    rows = [("stress", 1, 1.5), ("stress", 2, 2.1), ("stress", 3, 1.7)]
    lines = yield_record.record(yield_record.seed_values(write_values(tmp_path / "v.csv", rows),
                                                         "stress"), maximum=1.98)
    assert lines[1:4] == ["met: 2", "yield: 66.7 %", "worst value: 2.1"]
    assert lines[4] == "failing seed 2: 2.1"


def test_a_value_at_the_limit_meets_it(tmp_path):
    rows = [("gm_margin", 1, 2.0)]
    seeds = yield_record.seed_values(write_values(tmp_path / "v.csv", rows), "gm_margin")
    assert yield_record.record(seeds, minimum=2)[2] == "yield: 100.0 %"


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ngm_margin,ss_hot sample 1,abc\n", "not a number"),
    ("row,where,value\ngm_margin,ss_hot,3.1\n", "names no sample"),
    ("row,where,value\ngm_margin,ss_hot sample 1,nan\n", "not finite"),
    ("a,b,c\n1,2,3\n", "no row, where and value"),
    ("", "no row, where and value"),
    ("row,where,value\nother,ss_hot sample 1,3\n", "no value of row gm_margin"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    result = run(path, "--row", "gm_margin", "--min", 2)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.csv", "--row", "gm_margin", "--min", 2)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_a_limit_is_needed(tmp_path):
    path = write_values(tmp_path / "v.csv", [("gm_margin", 1, 3)])
    result = run(path, "--row", "gm_margin")
    assert result.returncode != 0 and "--min or --max" in result.stderr


def test_a_short_run_fails(tmp_path):
    path = write_values(tmp_path / "v.csv", [("gm_margin", 1, 3), ("gm_margin", 2, 3)])
    result = run(path, "--row", "gm_margin", "--min", 2, "--seeds", 3)
    assert result.returncode != 0 and "2 seeds" in result.stderr
    assert run(path, "--row", "gm_margin", "--min", 2, "--seeds", 2).returncode == 0

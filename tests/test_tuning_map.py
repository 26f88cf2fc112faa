import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "slitank.osdi"
sys.path.insert(0, str(ROOT / "tools"))

import tuning_map  # noqa: E402
import vcomodel  # noqa: E402


def tail_lines(tails_a, tails_b):
    return "".join(f"# calibrated tail code, range {range_name}, bank codes 0 to 31: "
                   + " ".join(map(str, tails)) + "\n"
                   for range_name, tails in (("a", tails_a), ("b", tails_b)))


def parameter_folder(tmp_path, corner="tt", source=CASES / "model_base.txt", skip=None):
    folder = tmp_path / "runs" / corner / "parameters"
    folder.mkdir(parents=True)
    for range_name in tuning_map.RANGES:
        for code in tuning_map.CODES:
            if (range_name, code) != skip:
                shutil.copy(source, folder / f"calibrated_{range_name}{code}.txt")
    (folder.parent / "command.log").write_text("# band a0\ncal_code = 11\n"
                                               + tail_lines([11] * 32, [11] * 32))
    return tmp_path / "runs"


def linear_rows(low_of, slope=50e6, tunes=(0.2, 0.9, 1.6), tail_of=lambda code: 9):
    """(range, code) -> (tail, Hz list) of straight tuning curves starting at low_of(range, code)."""
    return {(range_name, code): (tail_of(code), [low_of(range_name, code) + slope * (vtune - 0.2)
                                                 for vtune in tunes])
            for range_name in tuning_map.RANGES for code in tuning_map.CODES}


# calibrated tail code

def test_tail_code_is_the_first_to_reach_the_target():
    # amp10 = 0.42 and amp11 = 0.46 in the base parameters
    parameters = vcomodel.read_parameters(CASES / "model_base.txt")
    assert tuning_map.calibrated_tail(parameters) == 11
    assert tuning_map.calibrated_tail(dict(parameters, amp9=0.45, amp10=0.5)) == 9


def test_a_band_that_never_reaches_the_target_runs_at_full_scale():
    parameters = vcomodel.read_parameters(CASES / "model_base.txt")
    weak = dict(parameters, **{f"amp{code}": 0.02 * code for code in range(1, 16)})
    assert tuning_map.calibrated_tail(weak) == 15


def test_a_table_without_a_code_fails():
    parameters = vcomodel.read_parameters(CASES / "model_base.txt")
    del parameters["amp8"]
    with pytest.raises(tuning_map.MapError, match="no amp8"):
        tuning_map.calibrated_tail(parameters)


# parameter files

def test_every_band_is_read(tmp_path):
    bands = tuning_map.corner_bands(parameter_folder(tmp_path), "tt")
    assert len(bands) == 64
    assert {tail for _, tail in bands.values()} == {11}


def test_a_missing_parameter_file_fails(tmp_path):
    runs = parameter_folder(tmp_path, skip=("b", 17))
    with pytest.raises(tuning_map.MapError, match="calibrated_b17.txt is missing"):
        tuning_map.corner_bands(runs, "tt")


def test_a_garbled_parameter_file_fails(tmp_path):
    runs = parameter_folder(tmp_path)
    shutil.copy(CASES / "model_garbled.txt", runs / "tt" / "parameters" / "calibrated_a3.txt")
    with pytest.raises(tuning_map.MapError, match="calibrated_a3.txt"):
        tuning_map.corner_bands(runs, "tt")


# calibrated tail codes the bench printed

def test_printed_tails_of_each_range(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cal_code = 9\n" + tail_lines(list(range(32)), [31 - code for code in range(32)]))
    tails = tuning_map.printed_tails(log)
    assert tails["a"][3] == 3
    assert tails["b"][3] == 28


def test_a_log_without_the_tail_codes_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fa_min_ghz = 2.32\n")
    with pytest.raises(tuning_map.MapError, match="0 lines of calibrated tail codes for range a"):
        tuning_map.printed_tails(log)


def test_a_short_line_of_tail_codes_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(tail_lines([9] * 31, [6] * 32))
    with pytest.raises(tuning_map.MapError, match="range a are not 32 whole numbers"):
        tuning_map.printed_tails(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(tuning_map.MapError, match="cannot read"):
        tuning_map.printed_tails(tmp_path / "command.log")


def test_tail_codes_that_disagree_with_the_parameter_files_fail(tmp_path):
    runs = parameter_folder(tmp_path)
    bands = tuning_map.corner_bands(runs, "tt")
    tails = {"a": [11] * 32, "b": [11] * 32}
    tuning_map.check_tails(bands, tails, "log")
    tails["b"][30] = 12
    with pytest.raises(tuning_map.MapError, match="range b code 30 ran at tail code 12"):
        tuning_map.check_tails(bands, tails, "log")


def test_a_corner_whose_log_disagrees_fails_before_any_run(tmp_path):
    runs = parameter_folder(tmp_path)
    (runs / "tt" / "command.log").write_text(tail_lines([11] * 32, [10] + [11] * 31))
    with pytest.raises(tuning_map.MapError, match="range b code 0 ran at tail code 10"):
        tuning_map.run_corner(runs, "tt", tmp_path / "work", osdi=tmp_path / "none.osdi")


def test_cases_run_every_vtune_of_every_band(tmp_path):
    bands = tuning_map.corner_bands(parameter_folder(tmp_path), "tt")
    case_list = tuning_map.cases(bands, (0.2, 1.6))
    assert len(case_list) == 128
    first, last = case_list[0], case_list[-1]
    assert (first["rng"], first["code"], first["vtune"]) == (1, 0, 0.2)
    assert (last["rng"], last["code"], last["vtune"]) == (0, 31, 1.6)


# one corner through the model, two vtunes a band

def test_model_run_of_a_corner(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing (make model builds it)"
    rows, error = tuning_map.run_corner(parameter_folder(tmp_path), "tt", tmp_path / "work",
                                        tunes=(0.2, 1.6))
    assert error < 1e-5
    parameters = vcomodel.read_parameters(CASES / "model_base.txt")
    tail, frequencies = rows[("a", 5)]
    assert tail == 11
    assert frequencies[0] == pytest.approx(
        vcomodel.tank_frequency(parameters, 1, 5, 11, 0.2), rel=1e-5)
    for range_name in tuning_map.RANGES:
        lows = [rows[(range_name, code)][1][0] for code in tuning_map.CODES]
        assert all(high > low for high, low in zip(lows, lows[1:]))
    assert rows[("b", 0)][1][1] > rows[("a", 0)][1][1]


# distance from the model's equations

def test_equation_error_is_the_worst_case_of_either_sign():
    parameters = vcomodel.read_parameters(CASES / "model_base.txt")
    case_list = [{"parameters": parameters, "rng": 1, "code": code, "tail": 11, "vtune": 0.9}
                 for code in (0, 31)]
    expected = [vcomodel.tank_frequency(parameters, 1, code, 11, 0.9) for code in (0, 31)]
    for first, second in ((1 + 1e-5, 1 - 4e-4), (1 - 4e-4, 1 + 1e-5), (1 + 4e-4, 1 - 1e-5)):
        measured = [expected[0] * first, expected[1] * second]
        assert tuning_map.equation_error(case_list, measured) == pytest.approx(4e-4, rel=1e-6)


def test_a_case_that_cannot_oscillate_fails():
    parameters = vcomodel.read_parameters(CASES / "model_base.txt")
    case = {"parameters": dict(parameters, l=1e-3, rs=1e6), "rng": 1, "code": 0, "tail": 11,
            "vtune": 0.9}
    with pytest.raises(tuning_map.MapError, match="cannot oscillate"):
        tuning_map.equation_error([case], [2.5e9])


# table

def test_table_reads_back_what_was_written(tmp_path):
    tunes, maps = tuning_map.read_table(CASES / "map_line.txt")
    path = tmp_path / "map.txt"
    path.write_text(tuning_map.format_table(maps, tunes))
    assert tuning_map.read_table(path) == (tunes, maps)


def test_table_of_known_lines():
    tunes, maps = tuning_map.read_table(CASES / "map_line.txt")
    assert tunes == [0.2, 0.55, 0.9, 1.25, 1.6]
    tail, frequencies = maps["tt"][("a", 0)]
    assert tail == 9
    assert frequencies[-1] == pytest.approx(2.69e9)
    assert maps["tt"][("b", 31)][0] == 6


def test_a_garbled_table_fails():
    with pytest.raises(tuning_map.MapError, match="line 16: a frequency is not a number"):
        tuning_map.read_table(CASES / "map_garbled.txt")


def test_a_table_missing_a_band_fails():
    with pytest.raises(tuning_map.MapError, match="tt lacks 1 bands"):
        tuning_map.read_table(CASES / "map_short.txt")


def test_a_table_without_its_header_fails(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("\n".join(line for line in (CASES / "map_line.txt").read_text().splitlines()
                              if not line.startswith("corner")) + "\n")
    with pytest.raises(tuning_map.MapError, match="no header line"):
        tuning_map.read_table(path)


# figures of a corner

def test_span_and_overlap_of_known_lines():
    _, maps = tuning_map.read_table(CASES / "map_line.txt")
    figures = tuning_map.summary(maps["tt"])
    assert figures["a"]["low"] == pytest.approx(2.31e9)
    assert figures["a"]["high"] == pytest.approx(2.69e9)
    assert figures["a"]["overlap"] == pytest.approx(60e6)
    assert figures["b"]["low"] == pytest.approx(2.7168e9)
    assert figures["b"]["high"] == pytest.approx(3.4992e9)
    assert figures["b"]["overlap"] == pytest.approx(142.4e6)
    assert figures["a"]["tails"] == [9]


def test_coverage_names_the_missed_end():
    assert tuning_map.coverage("a", 2.40e9, 2.60e9) == "covers 2.45 to 2.55 GHz"
    assert "0.7 MHz above 2.45 GHz" in tuning_map.coverage("a", 2.4507e9, 2.95e9)
    assert "10.0 MHz below 3.19 GHz" in tuning_map.coverage("b", 2.9e9, 3.18e9)


def test_span_and_worst_overlap_wherever_they_fall():
    # 20 MHz a code with an 80 MHz curve gives 60 MHz overlap, except one code pair
    def low_of(step_at):
        def low(range_name, code):
            base = 2.3e9 if range_name == "a" else 2.7e9
            return base + 20e6 * (31 - code) + (25e6 if code <= step_at else 0)
        return low

    for step_at, worst_code in ((2, 2), (28, 28)):
        rows = linear_rows(low_of(step_at), slope=80e6 / 1.4)
        figures = tuning_map.summary(rows)
        for range_name, base in (("a", 2.3e9), ("b", 2.7e9)):
            assert figures[range_name]["low"] == pytest.approx(base)
            assert figures[range_name]["high"] == pytest.approx(base + 620e6 + 25e6 + 80e6)
            assert figures[range_name]["overlap"] == pytest.approx(35e6)
        overlaps = [rows[("a", code + 1)][1][-1] - rows[("a", code)][1][0] for code in range(31)]
        assert overlaps.index(min(overlaps)) == worst_code


def test_span_takes_the_extremes_of_a_crossed_map():
    # code 5 dips below code 31 and code 20 rises above code 0
    def low_of(range_name, code):
        return {5: 2.0e9, 20: 3.0e9}.get(code, 2.5e9 - 10e6 * code)

    figures = tuning_map.summary(linear_rows(low_of))
    assert figures["a"]["low"] == pytest.approx(2.0e9)
    assert figures["a"]["high"] == pytest.approx(3.0e9 + 70e6)


def test_tail_codes_of_a_range_are_sorted():
    rows = linear_rows(lambda range_name, code: 2.5e9 - 10e6 * code,
                       tail_of=lambda code: 12 - code % 4)
    assert tuning_map.summary(rows)["b"]["tails"] == [9, 10, 11, 12]


def test_summary_lines_name_the_corner_and_its_figures():
    _, maps = tuning_map.read_table(CASES / "map_line.txt")
    lines = tuning_map.summary_lines(maps, {"tt": 2e-7})
    assert lines[0] == ("tt range a: 2.3100 to 2.6900 GHz, covers 2.45 to 2.55 GHz, "
                        "worst adjacent-code overlap 60.0 MHz, tail code 9")
    assert lines[1].startswith("tt range b: 2.7168 to 3.4992 GHz, covers")
    assert lines[2] == "tt: largest distance from the model's equations 0.2 ppm"


# command line

def test_command_line_without_parameter_files_fails(tmp_path, capsys):
    status = tuning_map.main([str(tmp_path / "runs"), "--corners", "tt", "--work",
                              str(tmp_path / "work"), "--table", str(tmp_path / "map.txt")])
    assert status == 1
    assert "calibrated_a0.txt is missing" in capsys.readouterr().err
    assert not (tmp_path / "map.txt").exists()


def test_command_line_needs_a_corner(tmp_path):
    with pytest.raises(SystemExit):
        tuning_map.main([str(tmp_path), "--corners", ",", "--work", str(tmp_path),
                         "--table", str(tmp_path / "map.txt")])


def test_tools_import_without_matplotlib():
    script = ("import sys; sys.path.insert(0, 'tools'); import tuning_map, datasheet_plots; "
              "sys.exit('matplotlib' in sys.modules or 'PIL' in sys.modules)")
    assert subprocess.run([sys.executable, "-c", script], cwd=ROOT).returncode == 0

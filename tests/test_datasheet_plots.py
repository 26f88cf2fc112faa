import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402


# kvco

def test_slope_of_a_line():
    tunes = [0.2, 0.4, 0.6, 0.8, 1.0]
    frequencies = [2.5e9 + 60e6 * vtune for vtune in tunes]
    assert list(datasheet_plots.kvco(tunes, frequencies)) == pytest.approx([60e6] * 5)


def test_slope_keeps_its_sign():
    tunes = [0.2, 0.9, 1.6]
    falling = [3.0e9 - 45e6 * vtune for vtune in tunes]
    assert list(datasheet_plots.kvco(tunes, falling)) == pytest.approx([-45e6] * 3)


def test_slope_of_a_parabola_is_exact_on_an_uneven_grid():
    tunes = [0.2, 0.3, 0.7, 1.2, 1.6]
    frequencies = [2.5e9 + 80e6 * vtune + 20e6 * vtune ** 2 for vtune in tunes]
    expected = [80e6 + 40e6 * vtune for vtune in tunes]
    assert list(datasheet_plots.kvco(tunes, frequencies)) == pytest.approx(expected)


def test_slope_needs_rising_vtune():
    with pytest.raises(datasheet_plots.PlotError, match="rise"):
        datasheet_plots.kvco([0.2, 0.2, 0.9], [2.5e9, 2.5e9, 2.6e9])


def test_kvco_of_the_known_map():
    # range a: 50 MHz/V everywhere; range b: 80 + 40 vtune MHz/V
    tunes, curves = datasheet_plots.kvco_curves(CASES / "map_line.txt")
    assert sorted(curves) == [("a", 0), ("a", 16), ("a", 31), ("b", 0), ("b", 16), ("b", 31)]
    slopes, average = curves[("a", 16)]
    assert slopes == pytest.approx([50e6] * 5)
    assert average == pytest.approx(50e6)
    slopes, average = curves[("b", 31)]
    assert slopes == pytest.approx([80e6 + 40e6 * vtune for vtune in tunes])
    assert average == pytest.approx(116e6)


def test_kvco_table_in_mhz_per_volt():
    text = datasheet_plots.kvco_table(*datasheet_plots.kvco_curves(CASES / "map_line.txt"))
    assert "# range b code 0: 88.0 to 144.0 MHz/V, average 116.0 MHz/V" in text
    assert text.splitlines()[-1].split() == ["1.6", "50.00", "50.00", "50.00",
                                             "144.00", "144.00", "144.00"]


def map_table(tmp_path, frequency_of, tunes=(0.2, 0.55, 0.9, 1.25, 1.6)):
    """A tt map table of frequency_of(range, code, vtune) in Hz."""
    rows = {(range_name, code): (9, [frequency_of(range_name, code, vtune) for vtune in tunes])
            for range_name in datasheet_plots.tuning_map.RANGES
            for code in datasheet_plots.tuning_map.CODES}
    path = tmp_path / "map.txt"
    path.write_text(datasheet_plots.tuning_map.format_table({"tt": rows}, tunes))
    return path


def test_kvco_extremes_of_a_falling_and_a_rising_slope(tmp_path):
    # range a: slope 140 - 40 vtune MHz/V, falls; range b: 60 + 40 vtune MHz/V, rises
    def frequency_of(range_name, code, vtune):
        base = 2.4e9 if range_name == "a" else 3.0e9
        square = -20e6 if range_name == "a" else 20e6
        linear = 140e6 if range_name == "a" else 60e6
        return base - 10e6 * code + linear * vtune + square * vtune ** 2

    table = map_table(tmp_path, frequency_of)
    tunes, curves = datasheet_plots.kvco_curves(table)
    spans = datasheet_plots.kvco_spans(table)
    assert spans["a"] == pytest.approx((76e6, 132e6))
    assert spans["b"] == pytest.approx((68e6, 124e6))
    text = datasheet_plots.kvco_table(tunes, curves, spans)
    assert "# range a, every bank code: 76.0 to 132.0 MHz/V over 0.2 to 1.6 V" in text
    assert "# range a code 16: 76.0 to 132.0 MHz/V, average 104.0 MHz/V" in text
    assert "# range b code 31: 68.0 to 124.0 MHz/V, average 96.0 MHz/V" in text


def test_kvco_span_of_a_range_covers_every_code(tmp_path):
    # only code 7 of range b has a steeper curve, 150 MHz/V
    def frequency_of(range_name, code, vtune):
        slope = 150e6 if (range_name, code) == ("b", 7) else 50e6
        return 2.5e9 - 10e6 * code + slope * vtune

    spans = datasheet_plots.kvco_spans(map_table(tmp_path, frequency_of))
    assert spans["a"] == pytest.approx((50e6, 50e6))
    assert spans["b"] == pytest.approx((50e6, 150e6))


def test_kvco_of_a_missing_corner_fails():
    with pytest.raises(datasheet_plots.PlotError, match="no ss_hot corner"):
        datasheet_plots.kvco_curves(CASES / "map_line.txt", corner="ss_hot")


def test_kvco_of_a_garbled_map_fails():
    with pytest.raises(datasheet_plots.tuning_map.MapError):
        datasheet_plots.kvco_curves(CASES / "map_garbled.txt")


# start-up

def write_startup(path, final, tau, delay, frequency=2.5e9, stop=60e-9, step=10e-12):
    # differential amplitude final (1 - exp(-(t - delay) / tau)) from delay on
    lines = [" time v(tankp) v(tankn)"]
    for index in range(int(stop / step) + 1):
        time = index * step
        envelope = final * (1 - math.exp(-(time - delay) / tau)) if time > delay else 0.0
        half = envelope / 2 * math.sin(2 * math.pi * frequency * time)
        lines.append(f" {time:.6e} {1.8 + half:.6e} {1.8 - half:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_post(folder, runs=None):
    # what tools/measure.py t90 prints for each range, range a first
    lines = []
    for range_name in ("a", "b"):
        names, columns = datasheet_plots.measure.read_waveform(folder / f"startup_{range_name}.txt")
        times, values = datasheet_plots.measure.select(names, columns, "v(tankp)", "v(tankn)",
                                                       None, None)
        t90 = datasheet_plots.measure.settling_time(times, values, 10e-9, 0.1, 0.0, 5)
        lines.append(f"t90_ns = {t90 * 1e9:.6g}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return lines


def test_startup_of_a_known_envelope(tmp_path):
    # t90 = delay + tau ln 10
    write_startup(tmp_path / "startup_a.txt", 1.2, 2e-9, 5e-9)
    write_startup(tmp_path / "startup_b.txt", 2.2, 3e-9, 4e-9, frequency=3.2e9)
    write_post(tmp_path)
    runs = datasheet_plots.startup_runs(tmp_path)
    centres, heights, t90 = runs["a"]
    assert t90 == pytest.approx(5e-9 + 2e-9 * math.log(10), abs=0.4e-9)
    assert runs["b"][2] == pytest.approx(4e-9 + 3e-9 * math.log(10), abs=0.4e-9)
    assert datasheet_plots.final_amplitude(centres, heights) == pytest.approx(1.2, rel=0.01)
    text = datasheet_plots.startup_table(runs)
    assert f"# range a (code 31, vtune 0.2 V): t90 {t90 * 1e9:.2f} ns" in text
    assert datasheet_plots.final_amplitude(*runs["b"][:2]) == pytest.approx(2.2, rel=0.01)


def test_startup_without_range_b_fails(tmp_path):
    write_startup(tmp_path / "startup_a.txt", 1.2, 2e-9, 5e-9)
    with pytest.raises(datasheet_plots.PlotError, match="startup_b.txt is missing"):
        datasheet_plots.startup_runs(tmp_path)


def test_startup_that_disagrees_with_the_bench_fails(tmp_path):
    # the bench's two figures in the wrong order, as from swapped waveform files
    write_startup(tmp_path / "startup_a.txt", 1.2, 2e-9, 5e-9)
    write_startup(tmp_path / "startup_b.txt", 2.2, 3e-9, 8e-9)
    first, second = write_post(tmp_path)
    datasheet_plots.startup_runs(tmp_path)
    (tmp_path / "post.log").write_text(f"{second}\n{first}\n")
    with pytest.raises(datasheet_plots.PlotError, match="range a t90 is 9.[0-9]+ ns here"):
        datasheet_plots.startup_runs(tmp_path)


def test_startup_without_the_bench_figures_fails(tmp_path):
    write_startup(tmp_path / "startup_a.txt", 1.2, 2e-9, 5e-9)
    write_startup(tmp_path / "startup_b.txt", 2.2, 3e-9, 4e-9)
    with pytest.raises(datasheet_plots.PlotError, match="post.log"):
        datasheet_plots.startup_runs(tmp_path)
    (tmp_path / "post.log").write_text(write_post(tmp_path)[0] + "\n")
    with pytest.raises(datasheet_plots.PlotError, match="1 values of t90_ns, 2 expected"):
        datasheet_plots.startup_runs(tmp_path)


def test_a_garbled_startup_file_fails(tmp_path):
    write_startup(tmp_path / "startup_a.txt", 1.2, 2e-9, 5e-9)
    write_startup(tmp_path / "startup_b.txt", 2.2, 3e-9, 4e-9)
    write_post(tmp_path)
    lines = (tmp_path / "startup_b.txt").read_text().splitlines()
    lines[2000] = " 2.0e-08 1.8 nope"
    (tmp_path / "startup_b.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet_plots.PlotError, match="startup_b.txt"):
        datasheet_plots.startup_runs(tmp_path)


def test_startup_that_never_starts_fails(tmp_path):
    write_startup(tmp_path / "startup_a.txt", 0.0, 2e-9, 5e-9)
    write_startup(tmp_path / "startup_b.txt", 1.2, 2e-9, 5e-9)
    with pytest.raises(datasheet_plots.PlotError, match="startup_a.txt"):
        datasheet_plots.startup_runs(tmp_path)


# swing against tail code

def test_swings_of_a_known_log():
    swings = datasheet_plots.tail_swings((CASES / "tail_swing_line.log").read_text(), "log")
    assert [swing for swing, _ in swings] == pytest.approx([0.05 * code for code in range(1, 16)])
    # 0.45 V at code 9 counts as reaching the target
    assert datasheet_plots.calibrated_code(swings) == 9
    assert datasheet_plots.decaying_codes(swings) == [1]
    text = datasheet_plots.swing_table({"a": swings})
    assert "code 9 is the first to reach 0.45 V, code 1 decays" in text
    assert text.splitlines()[-1] == "15 0.7500 -0.20"


def test_swing_table_keeps_each_range_in_its_columns():
    # range b swings twice as much and reaches the target at code 5
    text = (CASES / "tail_swing_line.log").read_text()
    swings_a = datasheet_plots.tail_swings(text, "a")
    doubled = "".join(f"swing_t{code}_v = {0.1 * code:g}\nchange_t{code}_pct = -0.1\n"
                      for code in range(1, 16))
    swings_b = datasheet_plots.tail_swings(doubled, "b")
    assert datasheet_plots.calibrated_code(swings_b) == 5
    for order in (("a", "b"), ("b", "a")):
        swings = {"a": swings_a, "b": swings_b}
        table = datasheet_plots.swing_table({name: swings[name] for name in order})
        lines = table.splitlines()
        assert lines[0].startswith(f"# range {order[0]}: ")
        columns = lines[2].split()
        assert columns[0] == "tail_code"
        row = dict(zip(columns, lines[3 + 9].split()))
        assert float(row["swing_a_v"]) == pytest.approx(0.50)
        assert float(row["swing_b_v"]) == pytest.approx(1.00)
    assert "# range b: 0.100 V at code 1, 1.500 V at code 15, code 5 is the first" in table


def test_swing_below_the_target_everywhere_reaches_no_code():
    swings = [(0.03 * code, -0.1) for code in range(1, 16)]
    assert datasheet_plots.calibrated_code(swings) is None
    assert "no code reaches 0.45 V" in datasheet_plots.swing_table({"a": swings})


def test_decaying_codes_anywhere_in_the_table():
    swings = [(0.05 * code, -60.0 if code in (2, 14) else -9.0) for code in range(1, 16)]
    assert datasheet_plots.decaying_codes(swings) == [2, 14]


def test_command_line_of_both_swing_logs(tmp_path):
    log_a = CASES / "tail_swing_line.log"
    log_b = tmp_path / "b.log"
    log_b.write_text("".join(f"swing_t{code}_v = {0.1 * code:g}\nchange_t{code}_pct = -0.1\n"
                             for code in range(1, 16)))
    status = datasheet_plots.main(["swing", str(log_a), str(log_b),
                                   "--table", str(tmp_path / "swing.txt")])
    assert status == 0
    lines = (tmp_path / "swing.txt").read_text().splitlines()
    assert lines[-1] == "15 0.7500 -0.20 1.5000 -0.10"


def test_a_garbled_swing_figure_fails():
    text = (CASES / "tail_swing_line.log").read_text().replace("swing_t5_v = 0.25",
                                                               "swing_t5_v = 0.2x5")
    with pytest.raises(datasheet_plots.PlotError, match="0 values of swing_t5_v"):
        datasheet_plots.tail_swings(text, "log")


def test_a_negative_swing_fails():
    text = (CASES / "tail_swing_line.log").read_text().replace("swing_t5_v = 0.25",
                                                               "swing_t5_v = -0.25")
    with pytest.raises(datasheet_plots.PlotError, match="negative"):
        datasheet_plots.tail_swings(text, "log")


def test_a_log_missing_a_figure_fails():
    with pytest.raises(datasheet_plots.PlotError, match="0 values of change_t4_pct"):
        datasheet_plots.tail_swings((CASES / "tail_swing_missing.log").read_text(), "log")


def test_a_figure_printed_twice_fails():
    text = (CASES / "tail_swing_line.log").read_text() + "swing_t7_v = 0.36\n"
    with pytest.raises(datasheet_plots.PlotError, match="2 values of swing_t7_v"):
        datasheet_plots.tail_swings(text, "log")


# phase noise

def test_leeson_of_known_figures():
    # in^2 / (g A)^2 = 1e-16 and f0 / 2q = 300 MHz
    floor, at_corner, at_1mhz = datasheet_plots.leeson((1e12, 3e8, 1e6), 3e9, 1e-3, 5, 1.0,
                                                        1e-22)
    assert floor == pytest.approx(-160, abs=1e-6)
    assert at_corner == pytest.approx(-160 + 10 * math.log10(2), abs=1e-9)
    assert at_1mhz == pytest.approx(-160 + 10 * math.log10(1 + 300 ** 2), abs=1e-9)


def test_leeson_falls_20_db_a_decade():
    first, second = datasheet_plots.leeson((1e5, 1e6), 3.4e9, 2e-3, 11, 2.2, 5e-22)
    assert first - second == pytest.approx(20, abs=0.01)


def test_leeson_needs_positive_figures():
    with pytest.raises(datasheet_plots.PlotError, match="q"):
        datasheet_plots.leeson((1e6,), 3e9, 1e-3, -5, 1.0, 1e-22)


def test_noise_figures_of_a_bench_log():
    figures = datasheet_plots.noise_figures((CASES / "noise_run.log").read_text(), "log")
    assert figures["f0"] == pytest.approx(3.937103e9)
    assert figures["q"] == pytest.approx(10.579)
    curve = dict(zip(datasheet_plots.DECADES,
                     datasheet_plots.leeson(datasheet_plots.DECADES,
                                            *(figures[name] for name in
                                              datasheet_plots.LEESON_NAMES))))
    assert curve[1e6] == pytest.approx(-120.70, abs=0.01)
    assert curve[1e5] == pytest.approx(-100.70, abs=0.01)


def test_noise_figures_take_range_b_code_0_and_not_the_hold_points():
    figures = datasheet_plots.noise_figures((CASES / "noise_run.log").read_text(), "log")
    assert figures["tank_swing_v"] == pytest.approx(2.3968)
    assert figures["tank_pn"] == pytest.approx(-120.7)


def test_a_doubled_swing_disagrees_with_the_bench():
    text = (CASES / "noise_run.log").read_text().replace(
        "b0_tank_swing_v = 2.3968", "b0_tank_swing_v = 4.7936")
    with pytest.raises(datasheet_plots.PlotError, match="the bench printed -120.70"):
        datasheet_plots.noise_figures(text, "log")


def test_a_log_without_in2_fails():
    text = "\n".join(line for line in (CASES / "noise_run.log").read_text().splitlines()
                     if not line.startswith("b0_in2"))
    with pytest.raises(datasheet_plots.PlotError, match="0 values of b0_in2"):
        datasheet_plots.noise_figures(text, "log")


def test_a_log_with_an_unreadable_in2_fails():
    text = (CASES / "noise_run.log").read_text().replace("b0_in2 = 4.7619e-22", "b0_in2 = nan")
    with pytest.raises(datasheet_plots.PlotError, match="0 values of b0_in2"):
        datasheet_plots.noise_figures(text, "log")


def test_noise_table_of_the_bench_log():
    figures = datasheet_plots.noise_figures((CASES / "noise_run.log").read_text(), "log")
    lines = datasheet_plots.noise_table(figures).splitlines()
    assert lines[0] == ("# f0 3.9371 GHz, tank loss 1836 uS, q 10.58, differential amplitude "
                        "2.397 V, in^2 4.762e-22 A^2/Hz")
    assert lines[1] == "# Leeson corner f0/(2q) 186.1 MHz"
    assert lines[5] == "1e+06 -120.70"


def test_command_line_of_a_missing_log_fails(tmp_path, capsys):
    status = datasheet_plots.main(["noise", str(tmp_path / "run.log"),
                                   "--table", str(tmp_path / "noise.txt")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "noise.txt").exists()


def test_command_line_of_a_plot_with_the_wrong_inputs_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.main(["swing", str(CASES / "tail_swing_line.log"),
                              "--table", str(tmp_path / "swing.txt")])

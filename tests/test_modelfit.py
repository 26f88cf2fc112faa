import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import modelfit  # noqa: E402


# bank fit

def bank_capacitances(base, cr, bits, skip=()):
    values = {}
    for range_name in ("a", "b"):
        for code in range(32):
            if (range_name, code) in skip:
                continue
            values[(range_name, code)] = (base + (cr if range_name == "a" else 0.0)
                                          + sum(bits[k] for k in range(5) if code >> k & 1))
    return values


def test_bank_fit_recovers_unequal_bits():
    bits = [21e-15, 40e-15, 83e-15, 160e-15, 330e-15]
    fitted, residual = modelfit.fit_bank(bank_capacitances(1.05e-12, 0.55e-12, bits))
    assert residual < 1e-20
    assert fitted["base"] == pytest.approx(1.05e-12, rel=1e-9)
    assert fitted["cr"] == pytest.approx(0.55e-12, rel=1e-9)
    for bit in range(5):
        assert fitted[f"cb{bit}"] == pytest.approx(bits[bit], rel=1e-9)


def test_bank_fit_reports_a_code_that_does_not_add_up():
    values = bank_capacitances(1e-12, 0.5e-12, [20e-15, 40e-15, 80e-15, 160e-15, 320e-15])
    values[("b", 16)] += 10e-15
    _, residual = modelfit.fit_bank(values)
    assert residual > 4e-15


def test_bank_fit_needs_codes_that_separate_the_bits():
    values = {("b", 0): 1e-12, ("b", 1): 1.02e-12, ("b", 3): 1.06e-12, ("b", 7): 1.14e-12,
              ("b", 15): 1.3e-12, ("b", 31): 1.62e-12, ("b", 30): 1.6e-12}
    with pytest.raises(modelfit.FitError, match="separate"):
        modelfit.fit_bank(values)


# driven sine

def driven_current(capacitance, conductance, amplitude, frequency, times):
    omega = 2 * math.pi * frequency
    voltage = 2 * amplitude * numpy.sin(omega * times)
    slope = 2 * amplitude * omega * numpy.cos(omega * times)
    return conductance * voltage + capacitance * slope


def test_fundamental_capacitance_of_a_known_port():
    frequency = 2.8e9
    times = numpy.sort(numpy.concatenate([numpy.linspace(0, 5e-9, 4001),
                                          numpy.linspace(1e-9, 4e-9, 777)]))
    current = driven_current(1.2e-12, -3e-3, 0.7, frequency, times)
    current += 0.4e-3 * numpy.sin(3 * 2 * math.pi * frequency * times)
    capacitance, conductance = modelfit.fundamental_capacitance(
        times, current, frequency, 0.7, 2.3e-9, 5e-9)
    assert capacitance == pytest.approx(1.2e-12, rel=1e-4)
    assert conductance == pytest.approx(-3e-3, rel=1e-3)


def test_fundamental_capacitance_takes_the_amplitude_once():
    frequency = 3e9
    times = numpy.linspace(0, 5e-9, 5001)
    current = driven_current(1e-12, 0.0, 0.5, frequency, times)
    capacitance, _ = modelfit.fundamental_capacitance(times, current, frequency, 1.0,
                                                      2e-9, 5e-9)
    assert capacitance == pytest.approx(0.5e-12, rel=1e-4)


def test_fundamental_capacitance_refuses_a_short_waveform():
    times = numpy.linspace(0, 3e-9, 101)
    with pytest.raises(modelfit.FitError, match="cover"):
        modelfit.fundamental_capacitance(times, times, 2.8e9, 0.5, 2.3e-9, 5e-9)
    with pytest.raises(modelfit.FitError, match="two cycles"):
        modelfit.fundamental_capacitance(times, times, 2.8e9, 0.5, 2.3e-9, 2.6e-9)


# varactor fit

def test_varactor_fit_recovers_a_known_curve():
    tunes = modelfit.TUNES
    values = modelfit.varactor_curve(tunes, 1.05e-12, 0.12e-12, 0.6, 0.34)
    base, span, centre, width = modelfit.fit_varactor(tunes, values)
    assert base == pytest.approx(1.05e-12, rel=2e-3)
    assert span == pytest.approx(0.12e-12, rel=2e-2)
    assert centre == pytest.approx(0.6, abs=0.01)
    assert width == pytest.approx(0.34, rel=0.03)


def test_varactor_fit_keeps_the_sign_of_the_slope():
    tunes = modelfit.TUNES
    rising = modelfit.varactor_curve(tunes, 1e-12, -0.1e-12, 0.9, 0.3)
    _, span, _, _ = modelfit.fit_varactor(tunes, rising)
    assert span < 0


def test_varactor_fit_refuses_too_few_or_bad_points():
    with pytest.raises(modelfit.FitError, match="five or more"):
        modelfit.fit_varactor([0.2, 0.9, 1.6], [1e-12, 1e-12, 1e-12])
    with pytest.raises(modelfit.FitError, match="not finite"):
        modelfit.fit_varactor(modelfit.TUNES, [1e-12] * 6 + [float("nan")])


# swing tables

def test_swing_table_interpolates_in_the_tail_code():
    table = modelfit.swing_table({8: 0.48, 4: 0.24, 15: 0.9})
    assert len(table) == 15
    assert table[0] == pytest.approx(0.06)
    assert table[5] == pytest.approx(0.36)
    assert table[14] == pytest.approx(0.9)
    assert table[9] == pytest.approx(0.48 + 2 * (0.9 - 0.48) / 7)


def test_swing_table_extends_past_the_last_measured_code():
    table = modelfit.swing_table({6: 0.3, 8: 0.4})
    assert table[14] == pytest.approx(0.75)


def test_swing_table_refuses_no_or_bad_swings():
    with pytest.raises(modelfit.FitError, match="no measured swing"):
        modelfit.swing_table({})
    with pytest.raises(modelfit.FitError, match="not positive"):
        modelfit.swing_table({4: 0.0, 8: 0.4})


def test_interpolated_table_follows_the_tank_resistance():
    low, high = [0.8] * 15, [0.6] * 15
    middle = modelfit.interpolated_table(low, high, 1e-12, 2e-12, 4 / 3 * 1e-12)
    assert middle[0] == pytest.approx(0.7)
    assert modelfit.interpolated_table(low, high, 1e-12, 2e-12, 2e-12)[3] == pytest.approx(0.6)
    with pytest.raises(modelfit.FitError):
        modelfit.interpolated_table(low, high, 1e-12, 1e-12, 1e-12)


# amplitude grid

def test_amplitude_grid_brackets_every_swing():
    assert modelfit.amplitude_grid([0.65, 1.11, 0.79]) == (0.6, 0.8, 1.0, 1.2)
    assert modelfit.amplitude_grid([0.4, 0.6]) == (0.4, 0.6)
    assert modelfit.amplitude_grid([0.5]) == (0.4, 0.6)


def test_bracket_picks_the_neighbours_in_either_order():
    assert modelfit.bracket((0.6, 0.8, 1.0), 0.71) == (0.6, 0.8)
    assert modelfit.bracket((1.0, 0.6, 0.8), 0.93) == (0.8, 1.0)
    assert modelfit.bracket((0.6, 0.8), 0.3) == (0.6, 0.8)
    assert modelfit.bracket((0.6, 0.8), 1.3) == (0.6, 0.8)
    with pytest.raises(modelfit.FitError):
        modelfit.bracket((0.6,), 0.6)


# printed values

def test_printed_values_reads_ngspice_print_lines():
    text = "c_a0 = 1.612729e-12\nnoise\n  c_b31 = 1.688e-12  \ncoil_l = 2.000000e-09\n"
    assert modelfit.printed_values(text, "c") == {
        "c_a0": 1.612729e-12, "c_b31": 1.688e-12, "coil_l": 2e-9}
    assert modelfit.printed_values("c_a0 = garbled\n", "c") == {}


# corner fit

def test_corner_fit_interpolates_between_the_bracketing_amplitudes():
    bank = {"base": 1e-12, "cr": 0.55e-12, "cb0": 20e-15, "cb1": 40e-15, "cb2": 80e-15,
            "cb3": 160e-15, "cb4": 320e-15}
    curves = {15: {0.6: (1.04e-12, 0.12e-12, 0.6, 0.3), 0.8: (1.08e-12, 0.13e-12, 0.58, 0.45)},
              8: {0.4: (1.02e-12, 0.11e-12, 0.61, 0.25), 0.6: (1.04e-12, 0.12e-12, 0.6, 0.33)}}
    fit = modelfit.CornerFit(bank, (2e-9, 3.2), curves, 1.8)
    table = [0.05 * code for code in range(1, 16)]
    full = fit.parameters(15, table)
    assert full["aref"] == 0.6
    assert full["c0_slope"] == pytest.approx(0.2e-12)
    assert full["vs_slope"] == pytest.approx(0.75)
    assert full["rs"] == 3.2 and full["l"] == 2e-9
    calibrated = fit.parameters(9, table)
    assert calibrated["aref"] == 0.4
    assert calibrated["vs"] == 0.25
    assert calibrated["amp9"] == pytest.approx(0.45)


def test_block_runs_without_the_compiled_model_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(modelfit, "OSDI", tmp_path / "slitank.osdi")
    with pytest.raises(modelfit.calibrate.BenchError, match="slitank.osdi is missing"):
        modelfit.fit_from_block_runs(None)


# C-V centre

def centre_parameters():
    parameters = {"v0": 0.6, "v0_slope": -0.5, "aref": 0.4}
    parameters.update({f"amp{code}": 0.05 * code for code in range(1, 16)})
    return parameters


def test_centre_moves_with_the_swing_away_from_aref():
    parameters = centre_parameters()
    assert modelfit.varactor_centre(parameters, 8) == pytest.approx(0.6)
    assert modelfit.varactor_centre(parameters, 10) == pytest.approx(0.55)
    assert modelfit.varactor_centre(parameters, 6) == pytest.approx(0.65)


def test_centre_of_a_rising_slope():
    parameters = dict(centre_parameters(), v0_slope=0.5)
    assert modelfit.varactor_centre(parameters, 10) == pytest.approx(0.65)


def test_centre_needs_the_tail_code_and_the_fit():
    with pytest.raises(modelfit.FitError, match="amp16"):
        modelfit.varactor_centre(centre_parameters(), 16)
    parameters = centre_parameters()
    del parameters["v0_slope"]
    with pytest.raises(modelfit.FitError, match="v0_slope"):
        modelfit.varactor_centre(parameters, 8)
    with pytest.raises(modelfit.FitError, match="not finite"):
        modelfit.varactor_centre(dict(centre_parameters(), v0=float("nan")), 8)

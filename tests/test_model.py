import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OSDI = ROOT / "build" / "model" / "slitank.osdi"

spec = importlib.util.spec_from_file_location("vcomodel", ROOT / "tools" / "vcomodel.py")
vcomodel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vcomodel)


@pytest.fixture(scope="module")
def osdi():
    assert OSDI.is_file(), f"{OSDI} is missing (make model builds it)"
    return OSDI


@pytest.fixture
def base():
    return vcomodel.read_parameters(CASES / "model_base.txt")


def case(parameters, rng=0, code=16, tail=9, vtune=0.9):
    return {"parameters": parameters, "rng": rng, "code": code, "tail": tail, "vtune": vtune}


def formula(parameters, item):
    return vcomodel.tank_frequency(parameters, item["rng"], item["code"], item["tail"],
                                   item["vtune"])


# plain LC tank

def test_lc_tank_with_loss(tmp_path, osdi, base):
    q = 8.76
    f0 = 2.5e9
    omega = 2 * math.pi * f0
    lc = dict(base, l=2e-9, c0=1 / (omega ** 2 * 2e-9), rs=omega * 2e-9 / q,
              c0_slope=0, cv_min=0, cv_span=0, cv_min_slope=0, cv_span_slope=0,
              **{f"cb{bit}": 0 for bit in range(5)})
    measured, = vcomodel.simulate(tmp_path, osdi, [case(lc, code=31)])
    assert 1 - measured / f0 == pytest.approx(0.0065, abs=1e-4)
    assert measured / f0 == pytest.approx(math.sqrt(1 - 1 / q ** 2), abs=1e-4)


# tuning, bank and range

def test_frequency_rises_with_vtune(tmp_path, osdi, base):
    voltages = [0.2, 0.5, 0.8, 1.1, 1.4, 1.6]
    measured = vcomodel.simulate(tmp_path, osdi, [case(base, vtune=v) for v in voltages])
    assert all(low < high for low, high in zip(measured, measured[1:])), measured


def test_bank_and_range_lower_the_frequency(tmp_path, osdi, base):
    codes = [0, 1, 2, 4, 8, 16, 31]
    cases = [case(base, rng=rng, code=code) for rng in (0, 1) for code in codes]
    measured = vcomodel.simulate(tmp_path, osdi, cases)
    range_b, range_a = measured[:len(codes)], measured[len(codes):]
    for frequencies in (range_b, range_a):
        assert all(low > high for low, high in zip(frequencies, frequencies[1:])), frequencies
    assert all(a < b for a, b in zip(range_a, range_b))


# swing terms

@pytest.mark.parametrize("tail", [5, 12])
def test_tail_code_sets_the_fixed_capacitance(tmp_path, osdi, base, tail):
    # c0_slope alone: 0.3 pF/V moves range B by tenths of a percent between codes
    parameters = dict(base, c0_slope=0.3e-12, cv_span=0, cv_min_slope=0, cv_span_slope=0,
                      v0_slope=0, vs_slope=0, amp5=0.2, amp10=0.4, amp3=0.65, amp12=0.7)
    measured, = vcomodel.simulate(tmp_path, osdi, [case(parameters, code=0, tail=tail)])
    capacitance = 0.95e-12 + 0.3e-12 * (parameters[f"amp{tail}"] - 0.5) + 0.12e-12
    damping = (3.1 / 2e-9) ** 2
    expected = math.sqrt(1 / (2e-9 * capacitance) - damping) / (2 * math.pi)
    assert measured == pytest.approx(expected, rel=1e-5)


def test_model_follows_its_equations(tmp_path, osdi, base):
    cases = [case(base, rng=rng, code=code, tail=tail, vtune=vtune)
             for rng, code, tail, vtune in [(0, 0, 1, 0.2), (0, 21, 6, 0.7), (1, 10, 11, 1.0),
                                            (1, 31, 15, 1.6), (0, 7, 9, 0.9)]]
    measured = vcomodel.simulate(tmp_path, osdi, cases)
    for value, item in zip(measured, cases):
        assert value == pytest.approx(formula(base, item), rel=1e-5)


def test_silent_tank_fails(tmp_path, osdi, base):
    with pytest.raises(vcomodel.ModelError, match="case 2"):
        vcomodel.simulate(tmp_path, osdi, [case(base), case(base, tail=0)])
    lossy = dict(base, rs=60.0)
    assert formula(lossy, case(lossy)) == 0
    with pytest.raises(vcomodel.ModelError, match="case 1"):
        vcomodel.simulate(tmp_path, osdi, [case(lossy), case(base)])


# parameter files

def test_parameter_file_round_trip(tmp_path, base):
    vcomodel.write_parameters(tmp_path / "p.txt", base)
    assert vcomodel.read_parameters(tmp_path / "p.txt") == base
    card = vcomodel.model_card("vco1", base)
    assert card.startswith(".model vco1 slitank vdd=1.8 l=2e-09 ")
    assert len(card.split()) == 3 + len(vcomodel.REQUIRED)


@pytest.mark.parametrize("name, message", [
    ("model_garbled.txt", "line 5.*not 'name = value'"),
    ("model_missing_name.txt", "missing vs"),
    ("model_repeated_name.txt", "'cb2' is given twice"),
    ("model_absent.txt", "cannot read"),
])
def test_bad_parameter_files(name, message):
    with pytest.raises(vcomodel.ModelError, match=message):
        vcomodel.read_parameters(CASES / name)


@pytest.mark.parametrize("line, message", [
    ("ls = 2e-9", "unknown parameter 'ls'"),
    ("l = nan", "not a finite number"),
    ("l = 2 nH", "not 'name = value'"),
    ("l = -2e-9", "l = -2e-09 must be positive"),
    ("amp3 = 0", "amp3 = 0 must be positive"),
    ("cb4 = -1e-15", "must not be negative"),
    ("vs = 0", "varactor width"),
])
def test_bad_values(tmp_path, line, message):
    name = line.split()[0]
    text = (CASES / "model_base.txt").read_text()
    lines = [row for row in text.splitlines() if not row.startswith(f"{name} ")]
    path = tmp_path / "p.txt"
    path.write_text("\n".join(lines + [line]) + "\n")
    with pytest.raises(vcomodel.ModelError, match=message):
        vcomodel.read_parameters(path)


# rejected runs

def test_rejected_library_fails(tmp_path, base):
    with pytest.raises(vcomodel.ModelError, match="ngspice failed"):
        vcomodel.simulate(tmp_path, CASES / "model_not_a_library.osdi", [case(base)])


def test_unknown_model_parameter_fails(tmp_path, osdi, base, monkeypatch):
    card = vcomodel.model_card
    monkeypatch.setattr(vcomodel, "model_card",
                        lambda name, parameters: card(name, parameters) + " lcoil=2e-9")
    with pytest.raises(vcomodel.ModelError, match="ngspice failed"):
        vcomodel.simulate(tmp_path, osdi, [case(base)])


def test_bad_cases_fail(tmp_path, osdi, base):
    for item in (case(base, tail=16), case(base, rng=2), case(base, code=32),
                 dict(case(base), parameters={})):
        with pytest.raises(vcomodel.ModelError):
            vcomodel.simulate(tmp_path, osdi, [item])

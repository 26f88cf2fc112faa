import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

spec = importlib.util.spec_from_file_location("noise", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

BenchError = noise.calibrate.BenchError
KT4 = 4 * 1.380649e-23


# tank term

def test_tank_term_of_known_figures():
    # in^2 / (g A)^2 = 1e-16 and f0 / 2q = 300 MHz
    assert noise.tank_dbc(3e9, 1e-3, 5, 1.0, 1e-22) == pytest.approx(
        -160 + 10 * math.log10(1 + 300 ** 2), abs=1e-9)


def test_tank_term_takes_the_differential_amplitude():
    single = noise.tank_dbc(3.4e9, 2e-3, 11, 1.1, 5e-22)
    assert noise.tank_dbc(3.4e9, 2e-3, 11, 2.2, 5e-22) == pytest.approx(single - 20 * math.log10(2))


@pytest.mark.parametrize("figures", [(3e9, 1e-3, -5, 1.0, 1e-22), (3e9, 0, 5, 1.0, 1e-22),
                                     (3e9, 1e-3, 5, 1.0, float("nan"))])
def test_tank_term_needs_positive_figures(figures):
    with pytest.raises(BenchError, match="positive"):
        noise.tank_dbc(*figures)


# gate term

def test_gate_term_of_the_plan_s_example():
    # 170 MHz/V on 13 nV/rtHz of common mode reads about -116 dBc/Hz at 1 MHz
    value = noise.gate_dbc(170e6, 13e-9)
    assert value == pytest.approx(20 * math.log10(170e6 * 13e-9 / (math.sqrt(2) * 1e6)))
    assert value == pytest.approx(-116.1, abs=0.05)


def test_gate_term_follows_the_gain_and_not_its_sign():
    base = noise.gate_dbc(120e6, 10e-9)
    assert noise.gate_dbc(240e6, 10e-9) == pytest.approx(base + 20 * math.log10(2))
    assert noise.gate_dbc(-120e6, 10e-9) == pytest.approx(base)
    assert noise.gate_dbc(120e6, 10e-9, offset=2e6) == pytest.approx(base - 20 * math.log10(2))


@pytest.mark.parametrize("gain, vn", [(0.0, 1e-8), (1e8, 0.0), (1e8, -1e-8), (float("inf"), 1e-8)])
def test_gate_term_needs_a_gain_and_a_noise(gain, vn):
    with pytest.raises(BenchError):
        noise.gate_dbc(gain, vn)


def test_terms_add_in_power_in_either_order():
    assert noise.power_sum_dbc(-120, -120) == pytest.approx(-120 + 10 * math.log10(2))
    assert noise.power_sum_dbc(-120, -130) == pytest.approx(-119.586, abs=1e-3)
    assert noise.power_sum_dbc(-130, -120) == noise.power_sum_dbc(-120, -130)


# gain from the gates' level

def test_gate_gain_keeps_its_sign_in_either_order():
    down, up = (2.6404e9, 1.1031), (2.6374e9, 1.1291)
    assert noise.gate_gain(down, up) == pytest.approx(-0.003e9 / 0.026)
    assert noise.gate_gain(up, down) == pytest.approx(noise.gate_gain(down, up))
    assert noise.gate_gain((2.5e9, 1.1), (2.502e9, 1.12)) == pytest.approx(1e8)


def test_gate_gain_needs_two_levels():
    with pytest.raises(BenchError, match="same gate level"):
        noise.gate_gain((2.5e9, 1.1), (2.51e9, 1.1))


def test_time_mean_weights_uneven_steps():
    assert noise.time_mean([0.0, 1.0, 3.0], [0.0, 2.0, 2.0]) == pytest.approx(5 / 3)
    assert noise.time_mean([0.0, 2.0, 3.0], [2.0, 2.0, 0.0]) == pytest.approx(5 / 3)


def test_time_mean_needs_a_span():
    with pytest.raises(BenchError):
        noise.time_mean([1.0], [1.0])
    with pytest.raises(BenchError):
        noise.time_mean([1.0, 1.0], [1.0, 2.0])


# poly resistors

def test_nyquist_noise_through_a_transfer():
    assert noise.nyquist(300.0, 1 / 20e3, 5e3) == pytest.approx(KT4 * 300 / 20e3 * 25e6)
    assert noise.nyquist(300.0, 0.0, 5e3) == 0.0


@pytest.mark.parametrize("figures", [(0.0, 1e-4, 1.0), (300.0, -1e-4, 1.0),
                                     (300.0, 1e-4, float("nan"))])
def test_nyquist_refuses_bad_figures(figures):
    with pytest.raises(BenchError):
        noise.nyquist(*figures)


def test_seen_share_counts_once_twice_or_never():
    assert noise.seen_pct(5e-9, 3e-9, 16e-18) == pytest.approx(100)
    assert noise.seen_pct(math.sqrt(41e-18), 3e-9, 16e-18) == pytest.approx(200)
    assert noise.seen_pct(3e-9, 3e-9, 16e-18) == 0
    with pytest.raises(BenchError):
        noise.seen_pct(5e-9, 3e-9, 0.0)


# figures of the noise deck

PRINTED = """\
f0                  =  3.937103e+09
f0 = 3.937103e+09
tank_noisy = 2.182174e-11
gate_noisy = 1.130407e-08
polyn_0 = 1.338036e-14
polyn_1 = 6.880097e-09
polyh_0 = 2.783924e-03
polyg_0 = 1.393605e-03
polyt_0 = 3.001500e+02
polyh_1 = 6.884e+03
polyg_1 = 5.677e-05
polyt_1 = 3.001500e+02
tank_quiet = 2.174977e-11
gate_quiet = 4.889664e-09
top                 =  2.962026e+00 at=  1.382300e-08
swing = 2.396816e+00
loss = 1.836154e-03
dbdf = 9.867809e-12
poly_loss = 1.891369e-04
kelvin = 3.001500e+02
"""


def test_noise_figures_of_a_deck_log():
    figures = noise.noise_figures(PRINTED, 2)
    assert figures["f0"] == 3.937103e9 and figures["swing"] == 2.396816
    assert figures["polyh"] == [2.783924e-3, 6.884e3]
    assert figures["polyt"] == [300.15, 300.15]
    assert figures["gate_quiet"] == 4.889664e-9


def test_noise_figures_miss_a_resistor_or_a_garbled_value():
    with pytest.raises(BenchError, match="polyn_2"):
        noise.noise_figures(PRINTED, 3)
    with pytest.raises(BenchError, match="kelvin"):
        noise.noise_figures(PRINTED.replace("kelvin = 3.001500e+02", "kelvin = nan"), 2)


class Schematic:
    def includes(self):
        return [".include cells.spice"]

    def probe(self, path):
        return path


def test_noise_deck_has_one_test_current_a_resistor():
    resistors = [("r.xdut.xcore.xvaractor.xrgp.x0.rbody", "xdut.xcore.xvaractor.xrgp.x0.rb",
                  "xdut.xcore.xvaractor.gatep"),
                 ("r.xdut.xcore.xbias.xrc.x0.rbody", "xdut.xcore.xbias.xrc.x0.rb", "0")]
    deck = noise.noise_deck(Schematic(), "b16_noise", {"rng": 0, "vt": 0.55}, resistors)
    assert "ipoly0 xdut.xcore.xvaractor.xrgp.x0.rb xdut.xcore.xvaractor.gatep dc 0 ac 0" in deck
    assert "ipoly1 xdut.xcore.xbias.xrc.x0.rb 0 dc 0 ac 0" in deck
    assert "let admittance = real(1/(0-v(xdut.xcore.xbias.xrc.x0.rb)))" in deck
    assert ("bgatecm gatecm 0 v=(v(xdut.xcore.xvaractor.gatep)"
            "+v(xdut.xcore.xvaractor.gaten))/2") in deck
    assert deck.count("alter @r.xdut.xcore.xbias.xrc.x0.rbody[noisy] = 0") == 1


# ngspice: the gate method on two poly gate resistors of known value and temperature

GATE_DECK = """\
two gate resistors from a held bias into 1 pF gates, 85 C
.model bodymodel r rsh=1000 tc1=5e-4 tnom=27
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 b l=1
rhead r0 rb 1k
rbody rb r1 bodymodel w=1 l={l}
.ends
.temp 85
vbias bias 0 dc 1.2
xrgp bias gatep 0 sky130_fd_pr__res_high_po_0p35 l=19
xrgn bias gaten 0 sky130_fd_pr__res_high_po_0p35 l=19
cgp gatep 0 1p
cgn gaten 0 1p
iprobe gatep gaten dc 0 ac 1
bgatecm gatecm 0 v=(v(gatep)+v(gaten))/2
RESISTORS
.control
noise v(gatecm) iprobe lin 1 1meg 1meg
let gate_noisy = onoise_spectrum
print gate_noisy
STEPS
quit
.endc
.end
"""


def test_gate_method_on_a_known_network(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    resistors = [("r.xrgp.rhead", "bias", "xrgp.rb"), ("r.xrgp.rbody", "xrgp.rb", "gatep"),
                 ("r.xrgn.rhead", "bias", "xrgn.rb"), ("r.xrgn.rbody", "xrgn.rb", "gaten")]
    sources = "\n".join(f"ipoly{k} {plus} {minus} dc 0 ac 0"
                        for k, (_, plus, minus) in enumerate(resistors))
    deck = GATE_DECK.replace("RESISTORS", sources).replace(
        "STEPS", "\n".join(noise.resistor_steps(resistors)))
    (tmp_path / "gate.sp").write_text(deck)
    simulation = subprocess.run(["ngspice", "-n", "-b", "gate.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stderr
    values = noise.modelfit.printed_values(simulation.stdout, "")

    # each gate: 1k + 19k (1 + 5e-4 x 58 K) to a held bias, 1 pF to ground
    resistance = 1e3 + 19e3 * (1 + 5e-4 * 58)
    kelvin = 358.15
    for k in range(4):
        assert values[f"polyt_{k}"] == pytest.approx(kelvin)
    assert 1 / values["polyg_0"] == pytest.approx(1e3, rel=1e-6)
    assert 1 / values["polyg_1"] == pytest.approx(19e3 * (1 + 5e-4 * 58), rel=1e-6)

    # the common mode takes half of each gate, whose noise is 4kTR / (1 + (w R C)^2)
    corner = (2 * math.pi * 1e6 * resistance * 1e-12) ** 2
    wanted = 2 * (KT4 * kelvin * resistance / (1 + corner)) / 4
    expected = sum(noise.nyquist(values[f"polyt_{k}"], values[f"polyg_{k}"], values[f"polyh_{k}"])
                   for k in range(4))
    assert expected == pytest.approx(wanted, rel=1e-4)
    assert values["gate_noisy"] ** 2 == pytest.approx(wanted, rel=1e-4)


def test_matched_counts_resistors_counted_once():
    expected = [1e-18, 4e-18, 0.0]
    assert noise.matched([1e-9, 2e-9, 0.0], expected) == 3
    assert noise.matched([1e-9, 2 * math.sqrt(2) * 1e-9, 0.0], expected) == 2
    assert noise.matched([0.0, 2e-9, 1e-12], expected) == 1
    assert noise.matched([2e-9, 1e-9, 0.0], expected) == 1
    with pytest.raises(BenchError, match="2 contributions against 3"):
        noise.matched([1e-9, 2e-9], expected)

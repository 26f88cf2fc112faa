#!/usr/bin/env python3
"""noise: Leeson estimate of the phase noise at 1 MHz, with the varactor gates' frequency noise.

Runs range B at bank code 0, vtune 1.6 V and full-scale tail, and bank code 16
of each range at the hold voltage and its calibrated tail. At each point a
.noise deck gives the tank's term and the common-mode noise of the two
varactor gates, and two short transients with the gate bias moved either way
give the gain from the gates' level to the frequency. Prints each point's tank
and gate terms apart and their power sum, range B's as pn_1mhz_dbc and range
A's under its own name. Run by signoff as a command bench.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import calibrate  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import poly_resistors  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
HOLD_V = 0.55

# label, range, bank code, vtune, calibrated tail
POINTS = (("b0", "b", 0, 1.6, False),
          ("b16", "b", 16, HOLD_V, True),
          ("a16", "a", 16, HOLD_V, True))

CORE = "xdut.xcore."
GATES = (CORE + "xvaractor.gatep", CORE + "xvaractor.gaten")
VGATE = CORE + "vgate"

# range A's lowest band at ss_hot sits near 2.3 GHz at its operating point
SWEEP = (1.8e9, 4.8e9, 1201)

# 50 nA through the filter's 0.55 Mohm moves vgate by about 26 mV either way. The
# two runs share their settling, so their difference from 10 to 25 ns gives the
# gain within 0.5% of what it gives from 280 to 300 ns.
SHIFT_A = 50e-9
STEP_STOP = 25e-9
STEP_WINDOW = (10e-9, 25e-9)


# arithmetic

def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise calibrate.BenchError(f"{name} = {value!r} must be a positive number")
    return value


def tank_dbc(f0, loss, q, swing, in2, offset=OFFSET_HZ):
    """Leeson's L(offset) = in^2 / (g A)^2 (1 + (f0 / (2 Q offset))^2), A the differential amplitude."""
    for name, value in (("f0", f0), ("loss", loss), ("q", q), ("swing", swing), ("in2", in2),
                        ("offset", offset)):
        positive(name, value)
    return 10 * math.log10(in2 / (loss * swing) ** 2 * (1 + (f0 / (2 * q * offset)) ** 2))


def gate_dbc(gain, noise, offset=OFFSET_HZ):
    """L(offset) of a frequency noise gain * noise (Hz/rtHz): 20 log10(|gain| noise / (sqrt 2 offset))."""
    positive("gate noise", noise)
    positive("offset", offset)
    if not math.isfinite(gain) or gain == 0:
        raise calibrate.BenchError(f"gate gain = {gain!r} must be a nonzero number")
    return 20 * math.log10(abs(gain) * noise / (math.sqrt(2) * offset))


def power_sum_dbc(*terms):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def gate_gain(low, high):
    """Frequency change over common-mode change, from two (frequency, gate level) runs."""
    (f_low, v_low), (f_high, v_high) = low, high
    if v_high == v_low:
        raise calibrate.BenchError("the two runs have the same gate level, so no gain")
    return (f_high - f_low) / (v_high - v_low)


def time_mean(times, values):
    span = times[-1] - times[0]
    if len(times) < 2 or span <= 0:
        raise calibrate.BenchError("a mean needs two or more time points")
    return sum((times[k + 1] - times[k]) * (values[k] + values[k + 1]) / 2
               for k in range(len(times) - 1)) / span


def nyquist(kelvin, conductance, transfer):
    """Thermal noise (V^2/Hz) that a conductance puts on a node through a transfer (V/A)."""
    positive("resistor temperature", kelvin)
    if not (math.isfinite(conductance) and conductance >= 0 and math.isfinite(transfer)):
        raise calibrate.BenchError(f"conductance {conductance!r} and transfer {transfer!r} "
                                   "must be finite, the conductance not negative")
    return 4 * BOLTZMANN * kelvin * conductance * transfer ** 2


def matched(given, expected, tolerance=0.02):
    """How many resistors' .noise contributions (V/rtHz) match their expected power (V^2/Hz)."""
    if len(given) != len(expected):
        raise calibrate.BenchError(f"{len(given)} contributions against {len(expected)} expected")
    return sum(1 for noise, power in zip(given, expected)
               if abs(noise ** 2 - power) <= tolerance * power)


def seen_pct(noisy, quiet, expected):
    """Share of the expected poly noise power that .noise gave: 100 once, 0 never, 200 twice."""
    positive("expected poly noise", expected)
    return 100 * (noisy ** 2 - quiet ** 2) / expected


# decks

def node_voltage(node):
    return "0" if node == "0" else f"v({node})"


def parameter_lines(parameters):
    return [".param ramp=0 kick=20m tkick=0.2n",
            ".param " + " ".join(f"{key}={value}" for key, value in parameters.items())]


def find_poly_resistors(bench, parameters):
    """(name, node, node) of every resistor inside the core's poly cells, and the cell count."""
    lines = ["listing: the flattened deck for the poly resistors"] + bench.includes()
    lines += parameter_lines(parameters)
    lines += [".control", "set width=100000",
              "listing d > poly_deck.txt", "listing e > poly_flat.txt",
              "quit", ".endc", ".end"]
    for name in ("poly_deck.txt", "poly_flat.txt"):
        (bench.folder / name).unlink(missing_ok=True)
    bench.run_deck("listing", "\n".join(lines) + "\n")
    try:
        return poly_resistors.listed_resistors(
            poly_resistors.read_lines(bench.folder / "poly_deck.txt"),
            poly_resistors.read_lines(bench.folder / "poly_flat.txt"), CORE.rstrip("."))
    except poly_resistors.ListingError as error:
        raise calibrate.BenchError(f"listing: {error}") from None


def resistor_steps(resistors, output="gatecm", probe="iprobe"):
    """Control lines that print each resistor's transfer to v(output) and its own ac conductance.

    A test current across the resistor gives the transfer (polyh_k, V/A). The
    admittance across it falls by exactly its conductance (polyg_k) when it alone
    goes open, at the temperature the simulator gives it (polyt_k, K).
    """
    lines = [f"alter @{probe}[acmag] = 0"]
    for k, (resistor, plus, minus) in enumerate(resistors):
        across = f"({node_voltage(minus)}-{node_voltage(plus)})"
        lines += [f"alter @ipoly{k}[acmag] = 1",
                  f"ac lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
                  f"let polyh_{k} = mag(v({output}))",
                  f"print polyh_{k}",
                  f"let admittance = real(1/{across})",
                  'set admittance = "$&admittance"',
                  f"let saved = @{resistor}[ac]",
                  'set saved = "$&saved"',
                  f"alter @{resistor}[ac] = 1e15",
                  f"ac lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
                  f"let polyg_{k} = $admittance - real(1/{across})",
                  f"let polyt_{k} = @{resistor}[temp] + 273.15",
                  f"print polyg_{k}",
                  f"print polyt_{k}",
                  f"alter @{resistor}[ac] = $saved",
                  f"alter @ipoly{k}[acmag] = 0"]
    return lines + [f"alter @{probe}[acmag] = 1"]


def noise_deck(bench, name, parameters, resistors):
    gatep, gaten = (bench.probe(node) for node in GATES)
    tank = "(v(tankp)-v(tankn))"
    start, stop, points = SWEEP
    lines = [f"{name}: .noise of the tank at f0 and of the varactor gates at 1 MHz"]
    lines += bench.includes() + parameter_lines(parameters)
    lines += ["* differential probe across the tank, for .ac and as the noise input",
              "iprobe tankn tankp dc 0 ac 1",
              "* common mode of the varactor gates, noiseless",
              f"bgatecm gatecm 0 v=(v({gatep})+v({gaten}))/2",
              "* test currents across the poly resistors, off until their own step"]
    lines += [f"ipoly{k} {plus} {minus} dc 0 ac 0"
              for k, (_, plus, minus) in enumerate(resistors)]

    control = [".control",
               "* running frequency at the operating point, tail on",
               f"ac lin {points} {start:g} {stop:g}",
               f"let yimag = imag(1/{tank})",
               "meas ac f0 when yimag=0 cross=1",
               "print f0",
               'set f0 = "$&f0"',
               "",
               "* tank at f0 and gates at 1 MHz, every device noisy",
               "noise v(tankp,tankn) iprobe lin 1 $f0 $f0",
               "let tank_noisy = inoise_spectrum",
               "print tank_noisy",
               f"noise v(gatecm) iprobe lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
               "let gate_noisy = onoise_spectrum",
               "print gate_noisy"]
    control += [f"let polyn_{k} = onoise_{resistor}" for k, (resistor, _, _) in enumerate(resistors)]
    control += [f"print polyn_{k}" for k in range(len(resistors))]

    control += ["", "* poly resistors one at a time, forward transfer and conductance"]
    control += resistor_steps(resistors)
    control += ["", "* the same with the poly resistors quiet"]
    control += [f"alter @{resistor}[noisy] = 0" for resistor, _, _ in resistors]
    control += ["noise v(tankp,tankn) iprobe lin 1 $f0 $f0",
                "let tank_quiet = inoise_spectrum",
                "print tank_quiet",
                f"noise v(gatecm) iprobe lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
                "let gate_quiet = onoise_spectrum",
                "print gate_quiet",
                "",
                "* running amplitude",
                "save v(tankp) v(tankn)",
                "tran 2p 15n 0 2p",
                "meas tran top max v(tankp) from=10n to=15n",
                "meas tran bottom min v(tankp) from=10n to=15n",
                "let swing = top - bottom",
                "print swing",
                "",
                "* tank loss and q with the tail off"]
    control += [f"alterparam t{bit}=0" for bit in range(4)]
    control += ["reset",
                f"ac lin {points} {start:g} {stop:g}",
                f"let yreal = real(1/{tank})",
                f"let yimag = imag(1/{tank})",
                "let slope = deriv(yimag)",
                "meas ac loss find yreal at=$f0",
                "meas ac dbdf find slope at=$f0",
                "print loss",
                "print dbdf",
                "",
                "* poly share of the loss at f0: their ac resistance alone goes open",
                "ac lin 1 $f0 $f0",
                f"let with_poly = real(1/{tank})",
                'set with_poly = "$&with_poly"']
    control += [f"alter @{resistor}[ac] = 1e15" for resistor, _, _ in resistors]
    control += [f"let kelvin = @{resistors[0][0]}[temp] + 273.15",
                'set kelvin = "$&kelvin"',
                "ac lin 1 $f0 $f0",
                f"let poly_loss = $with_poly - real(1/{tank})",
                "let kelvin = $kelvin",
                "print poly_loss",
                "print kelvin",
                "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noise_figures(printed, count):
    """Every figure that the noise deck prints, with the poly resistors' as lists."""
    values = modelfit.printed_values(printed, "")
    names = ["f0", "loss", "dbdf", "poly_loss", "kelvin", "swing", "tank_noisy", "tank_quiet",
             "gate_noisy", "gate_quiet"]
    for kind in ("polyn", "polyh", "polyg", "polyt"):
        names += [f"{kind}_{k}" for k in range(count)]
    missing = [name for name in names if name not in values]
    if missing:
        raise calibrate.BenchError(f"the noise deck printed no {', '.join(missing[:4])}")
    figures = {name: values[name] for name in names[:10]}
    for kind in ("polyn", "polyh", "polyg", "polyt"):
        figures[kind] = [values[f"{kind}_{k}"] for k in range(count)]
    return figures


# one point

def gate_level_runs(bench, label, parameters):
    """((frequency, gate common mode) with vgate moved down, the same moved up)."""
    gatep, gaten = (bench.probe(node) for node in GATES)
    runs = []
    for sign, side in ((-1, "down"), (1, "up")):
        name = f"{label}_gates_{side}"
        lines = [f"{name}: slitank with the varactor gate bias moved"] + bench.includes()
        lines += parameter_lines(parameters)
        lines.append(f"ishift 0 {bench.probe(VGATE)} dc {sign * SHIFT_A:g}")
        vectors = f"v(tankp) v(tankn) v({gatep}) v({gaten})"
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
                  f"tran 2p {STEP_STOP:g} 0 2p", f"wrdata {name}.txt {vectors}",
                  "quit", ".endc", ".end"]
        output = bench.folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        bench.run_deck(name, "\n".join(lines) + "\n")
        names, columns = measure.read_waveform(output)
        times, tank = measure.select(names, columns, "v(tankp)", "v(tankn)", *STEP_WINDOW)
        frequency = measure.frequency(times, tank, measure.MIN_CYCLES["frequency"])
        levels = []
        for gate in (gatep, gaten):
            times, values = measure.select(names, columns, f"v({gate})", None, *STEP_WINDOW)
            levels.append(time_mean(times, values))
        runs.append((frequency, sum(levels) / 2))
    return runs


def report_point(bench, resistors, point):
    label, range_name, bank_code, vtune, calibrated = point
    tail = (calibrate.report_calibrated_code(bench, range_name, bank_code) if calibrated
            else calibrate.FULL_SCALE)
    print(f"# {label}: range {range_name}, bank code {bank_code}, vtune {vtune:g} V, "
          f"tail code {tail}")
    parameters = calibrate.band_parameters(range_name, bank_code, tail, vtune)
    name = f"{label}_noise"
    figures = noise_figures(bench.run_deck(name, noise_deck(bench, name, parameters, resistors)),
                            len(resistors))

    # tank, poly resistors as the thermal noise of their share of the loss
    f0, loss, swing = figures["f0"], figures["loss"], figures["swing"]
    q = f0 * figures["dbdf"] / (2 * loss)
    poly_noise = 4 * BOLTZMANN * figures["kelvin"] * figures["poly_loss"]
    in2 = figures["tank_quiet"] ** 2 + poly_noise
    tank = tank_dbc(f0, loss, q, swing, in2)

    # gates' common mode, poly resistors from their transfer and conductance
    expected = [nyquist(kelvin, conductance, transfer) for kelvin, conductance, transfer in
                zip(figures["polyt"], figures["polyg"], figures["polyh"])]
    poly_gate = sum(expected)
    gate_noise = math.sqrt(figures["gate_quiet"] ** 2 + poly_gate)
    gain = gate_gain(*gate_level_runs(bench, label, parameters))
    gate = gate_dbc(gain, gate_noise)
    total = power_sum_dbc(tank, gate)

    print(f"{label}_f0_hz = {f0:.7g}")
    print(f"{label}_loss_s = {loss:.5g}")
    print(f"{label}_q = {q:.5g}")
    print(f"{label}_tank_swing_v = {swing:.5g}")
    print(f"{label}_in2 = {in2:.5g}")
    print(f"{label}_poly_share_pct = {100 * figures['poly_loss'] / loss:.4g}")
    print(f"{label}_poly_seen_pct = "
          f"{seen_pct(figures['tank_noisy'], figures['tank_quiet'], poly_noise):.4g}")
    print(f"{label}_gate_noise_nv = {gate_noise * 1e9:.4g}")
    print(f"{label}_gate_poly_share_pct = {100 * poly_gate / gate_noise ** 2:.4g}")
    print(f"{label}_gate_poly_seen_pct = "
          f"{seen_pct(figures['gate_noisy'], figures['gate_quiet'], poly_gate):.4g}")
    print(f"{label}_gate_poly_resistors = {len(resistors)}")
    print(f"{label}_gate_poly_matched = {matched(figures['polyn'], expected)}")
    print(f"{label}_gate_gain_mhz_per_v = {gain / 1e6:.4g}")
    print(f"{label}_tank_pn_dbc = {tank:.5g}")
    print(f"{label}_gate_pn_dbc = {gate:.5g}")
    if range_name == "b":
        print(f"pn_1mhz_dbc = {total:.5g}")
    else:
        print(f"{label}_pn_1mhz_dbc = {total:.5g}")


def measure_noise(bench):
    resistors, cells = find_poly_resistors(
        bench, calibrate.band_parameters("b", 0, calibrate.FULL_SCALE, 1.6))
    print(f"poly_cells_in_core = {cells}")
    print("# range A's total prints under its own name, because the phase_noise row is range B's")
    for point in POINTS:
        report_point(bench, resistors, point)


if __name__ == "__main__":
    sys.exit(calibrate.run_command("noise.py", measure_noise, (measure.MeasureError,)))

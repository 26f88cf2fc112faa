# Slitank

Slitank is a dual-range LC voltage-controlled oscillator on SKY130, built as transistor-level IP for the clock PLL of a multi-rate serial link. One 2 nH centre-tapped coil serves both half-rate clocks, 2.5 GHz (range A) and 3.125 GHz (range B). A range-select MIM pair moves the tank between the two ranges, a 5-bit binary MIM bank sets the band, and an inversion-mode varactor array, AC-coupled to the tank, tunes within it. An NMOS cross-coupled pair fed by a 4-bit binary tail DAC restores the tank loss, and a resistor-loaded CML buffer drives the divide-by-two latch.

The range-select pair is what sets the design apart. Its switch is sized for Q and not for off-state capacitance, because that capacitance is absorbed into the fixed capacitance range B needs anyway. Range A pays little extra loss for sharing the coil, and the pair still starts at 1.62 V on a slow, hot die.

## Block diagram

```
                 vdd ── coil centre tap (2 nH, Q = 10 at 2.5 GHz, bench part)
                           │               │
   tankp ──────────────────┴───────────────┴──────────────────── tankn
     │            │             │              │            │
  varactor    range pair    bank b[4:0]    fixed MIM     buffer ── clkp/clkn ──> divider latch
  (vtune,     (range)       (5-bit)        pair            │
   vbias)                                                 nbias
     │
  cross-coupled pair ── tail ── tail DAC t[3:0] ── iref (100 uA reference)
```

## Results

All figures below are from the schematic (no layout is drawn yet), made by `signoff run signoff/slitank.toml` on 2026-12-24, which `make test` runs. Each is the worst value the bench printed at that corner. The tuning and model rows have no figure yet and stand in `signoff/pending`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| kvco (MHz/V, full-scale and calibrated tail, both ranges) | 30 to 120 | 47.3 to 83.2 | 40.6 to 71.1 | 38.5 to 72.3 | 54.1 to 95.0 | kvco |
| startup t90 (ns) | at most 20 | 10.9 | 13.1 | 13.1 | 9.4 | startup |
| gm_margin, worst of 30 seeds | at least 2 | | 3.18 | | | margin |
| swing, single-ended peak (V) | at least 0.4 | | 0.543 | | | swing |
| buffer_out, peak differential (mV) | at least 300 | 569 | 625 | 619 | 502 | buffer |
| power (mW) | at most 19 | 17.8 | | | | whole |
| oscillates_typ, clock at the latch (mV) | at least 300 | 594 | | | | whole |
| oscillates, clock at the latch (mV) | at least 300 | 594 | 652 | 645 | 528 | whole |
| phase_noise at 1 MHz, range B (dBc/Hz, stretch, estimate) | at most -110 | -122.3 | -121.7 | -123.3 | -122.4 | noise |
| code_settle, 200 ns after a code change (%) | at most 0.1 | 0.018 | 0.034 | 0.031 | 0.005 | codechange |
| range_node, 5 ns after the ramp (V) | at most 0.1 | 0.004 | 0.022 | 0.008 | 0.001 | startup |
| range_a_low, range_a_high, range_b_low, range_b_high, code_overlap | see the specification | | | | | tuning (pending) |
| model_agreement | at most 1 % | | | | | agreement (pending) |

The whole bench also prints the running frequencies at bank code 16 and vtune 0.9 V: 2.505 and 2.955 GHz at tt, 2.384 and 2.827 GHz at ss_hot, 2.392 and 2.840 GHz at ss_cold, and 2.636 and 3.093 GHz at ff_cold, for ranges A and B. The phase-noise figure is a Leeson estimate from a small-signal .noise run and the tank's Q, and it leaves out the kit's poly resistors, which ngspice treats as noiseless (see the design notes). code_settle and range_node are the project's own rows, beyond the specification's.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| tankp, tankn | analog | tank nodes, to the coil ends |
| vtune | input | fine tuning, 0.2 to 1.6 V, higher is faster |
| iref | input | 100 uA reference current into the tail DAC |
| range | input | 1 selects range A, 0 range B |
| b0 to b4 | input | bank code, 0 is the highest frequency of a range |
| t0 to t3 | input | tail code, 15 is full scale, 16/3 of iref a unit (7.8 mA at tt from an .op of the tail cell with its output at 0.75 V, schematic) |
| clkp, clkn | output | CML clock to the divider, 500 to 630 mV peak differential (buffer bench, schematic) |

Codes are static CMOS levels. The coil's centre tap goes to vdd.

## Files

| path | contents |
|---|---|
| `spice/` | one cell a file: slitank_pair, slitank_bank, slitank_varactor, slitank_tail, slitank_buffer, slitank_latch_load (the divider's input, a bench load), the levels slitank_core and slitank, and the coil model |
| `benches/` | ngspice testbenches, and `fixture.spice` with the sources, coil and divider load they share |
| `tools/measure.py` | frequency, gain, drift, amplitude and t90 from `wrdata` output |
| `tests/` | tests of the measurement script, the planted fault in `tests/faults/`, and test inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

## Use

Two commands do everything on a fresh machine.

- `make` runs the whole oscillator at typical from its supply ramp and prints its frequencies, buffer swing and power.
- `make test` runs the tests of the measurement script, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs what this needs and calls it.

The project needs `signoff`, the sign-off tool that judges what the project has built, and ngspice 45 with the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the project until the model, tuning bench and layout exist. pytest comes from PyPI.

## Open items

`signoff/pending` lists every row not yet met and every part of the specification not built yet, with its reason. CI prints it after each run.

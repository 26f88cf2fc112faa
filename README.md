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
   vgate)         └──── vbias ──┘                         nbias
     │                 │
  varactor bias ── vgate, vbias ── iref
     │
  cross-coupled pair ── tail ── tail DAC t[3:0] ── iref (100 uA reference)
```

## Results

The figures below come from `.ci/run` in a fresh clone with an empty HOME on 2026-12-25 (23 min 24 s on 8 cores), whose `make test` runs `signoff run` on `signoff/slitank.toml` and `signoff/slitank_core.toml`. The core's configuration ends in SIGNOFF PASS. The main configuration ends in SIGNOFF OPEN: every row built is met, and the band-select rows wait for the band-select logic, which is not built yet (see Open items). The core (pair, bank, varactor, varactor bias and tail DAC) is simulated from its drawn layout. In the main configuration that is a finger-merged extraction (see the design notes), and in the core's own configuration it is signoff's finger-level extraction. The buffer and the divider-latch load stay schematic, so signoff labels the main configuration's transistor rows "met on the schematic". Model rows come from the Verilog-A model, fitted at each corner to block runs of the extracted core by the bench that uses it. Each figure is the worst value the bench printed at that corner. The [datasheet](doc/datasheet.rst) gives the same runs in more detail.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench, source |
|---|---|---|---|---|---|---|
| range_a_low, range A bottom (GHz) | at most 2.45 | 2.2856 | 2.1629 | 2.1655 | 2.4184 | tuning, model |
| range_a_high, range A top (GHz) | at least 2.55 | 2.7069 | 2.6020 | 2.6061 | 2.8188 | tuning, model |
| range_b_low, range B bottom (GHz) | at most 3.06 | 2.6558 | 2.5275 | 2.5324 | 2.7935 | tuning, model |
| range_b_high, range B top (GHz) | at least 3.19 | 3.3213 | 3.2356 | 3.2470 | 3.4095 | tuning, model |
| code_overlap, adjacent bank codes (MHz) | at least 0 | 41.80 | 36.34 | 38.29 | 44.35 | tuning, model |
| model_agreement, 12 cases a corner (%) | at most 1 | 0.473 | 0.410 | 0.492 | 0.508 | agreement, model against extracted |
| kvco (MHz/V, full-scale and calibrated tail, both ranges) | 30 to 120 | 41.5 to 75.5 | 39.9 to 71.7 | 40.4 to 75.7 | 41.9 to 79.4 | kvco, extracted |
| startup t90 (ns) | at most 20 | 13.2 | 16.4 | 16.4 | 11.1 | startup, extracted |
| gm_margin, worst of 30 seeds | at least 2 | | 2.97 | | | margin, extracted |
| core_gm_margin, worst of 30 seeds, core alone | at least 2 | | 2.95 | | | margin in slitank_core.toml, extracted (finger-level) |
| swing, single-ended peak (V) | at least 0.4 | | 0.517 | | | swing, extracted |
| buffer_out, peak differential (mV) | at least 300 | 569 | 625 | 619 | 502 | buffer, schematic |
| power (mW) | at most 19 | 18.13 | | | | whole, extracted core |
| oscillates_typ, clock at the latch (mV) | at least 300 | 590 | | | | whole, extracted core |
| oscillates, clock at the latch (mV) | at least 300 | 590 | 649 | 642 | 524 | whole, extracted core |
| phase_noise at 1 MHz, range B, code 0 at 1.6 V and code 16 at 0.55 V (dBc/Hz, stretch, estimate) | at most -110 | -116.4 | -116.4 | -116.7 | -116.2 | noise, extracted |
| code_settle, 200 ns after a code change (%) | at most 0.1 | 0.0007 | 0.0004 | 0.0004 | 0.0011 | codechange, extracted |
| calibration_reach, full-scale swing at bank codes 0 and 31 (V) | at least 0.45 | 0.634 | 0.530 | 0.573 | 0.728 | tuning, extracted |
| range_node, 5 ns after the ramp (V) | at most 0.1 | 0.014 | 0.041 | 0.029 | 0.004 | startup, extracted |
| stress, largest device voltage at the calibrated code (V) | at most 1.98 | | | | 1.958 | stress, extracted |
| varactor_centre, C-V centre at the calibrated swing (V) | 0.45 to 0.65 | 0.561 to 0.566 | 0.622 to 0.626 | 0.572 to 0.576 | 0.483 to 0.490 | tuning, model |
| vgate_settle, vgate within 0.1 % of final after the ramp (us) | at most 100 | 45.3 | 58.0 | 54.3 | 34.1 | bias, extracted |
| pushing at code 16 and 0.55 V, range A and B (MHz/V) | -20 to 20 | +3.02, +4.61 | -0.38, +0.94 | -0.54, +3.66 | +2.06, +4.52 | pushing, extracted |
| bandsel_search, bandsel_reset, bandsel_route, bandsel_setup, bandsel_hold | | | | | | not built, pending |

The tuning rows take the worse of the full-scale and the calibrated tail at each corner. code_settle, calibration_reach, range_node, stress, varactor_centre, vgate_settle and pushing are the project's own rows, beyond the specification's. The pushing row runs each range at bank code 16 and vtune 0.55 V (the PLL's hold voltage), with the tail code calibrated at the corner's supply and held, from that supply to 0.1 V inside the supply range. The phase-noise figure is a Leeson estimate from a small-signal .noise run and the tank's Q, with the varactor gates' frequency noise added at the hold voltage. The local gain at the hold voltage (0.45 to 0.65 V, bank code 16, calibrated tail) is 116 and 180 MHz/V (ranges A and B) at tt, 93 and 154 at ss_hot, 108 and 197 at ss_cold and 130 and 201 at ff_cold (kvco bench, extracted, same run). The crossings of the specification's ranges (`make crossings`, extracted core with the varactor bias) meet every row but power, which reads 20.20 mW at ff with 1.98 V, -40 C and high R and C against the 19 mW the specification sets at typical. It stands in `signoff/pending`. Two budgets that the architecture sets for the varactor bias are missed on the extracted core and stand there too: vgate's own noise at 1 MHz reads 5.01 to 6.71 nV/rtHz against 5, and its supply dependence up to 66 mV/V (ss_hot) against 20 (copies of the noise and bias benches' decks, see the design notes, Varactor gates' frequency noise and Varactor bias). The phase-noise and pushing rows that they serve are met.

The drawn core passes DRC (Magic and KLayout) and LVS, and its LEF is true of the layout, all in `signoff run signoff/slitank_core.toml`. It measures 252.5 x 324.8 um with the varactor bias.

![core layout](doc/slitank_core_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| tankp, tankn | analog | tank nodes, to the coil ends |
| vtune | input | fine tuning, 0.2 to 1.6 V, higher is faster |
| iref | input | 100 uA reference current into the tail DAC and the varactor bias, with no capacitance added at the pin |
| range | input | 1 selects range A, 0 range B |
| b0 to b4 | input | bank code, 0 is the highest frequency of a range |
| t0 to t3 | input | tail code, 15 is full scale, 16/3 of iref a unit (7.8 mA at tt from an .op of the tail cell with its output at 0.75 V, schematic); the calibrated code of each band is tabulated in the datasheet |
| clkp, clkn | output | CML clock to the divider, 500 to 630 mV peak differential (buffer bench, schematic) |

Codes are static CMOS levels. The coil's centre tap goes to vdd.

## Files

| path | contents |
|---|---|
| `spice/` | one cell a file: slitank_pair, slitank_bank, slitank_varactor, slitank_bias (the varactor gates' bias and vbias), slitank_tail, slitank_buffer, slitank_latch_load (the divider's input, a bench load), the levels slitank_core and slitank, and the coil model |
| `layout/` | the core's Magic script, `slitank_core.tcl`, and one script a block that it sources |
| `benches/` | ngspice testbenches, `circuit.spice` with the cells they include, `fixture.spice` with the sources, coil, rail resistance and divider load they share, `block_fixture.spice` and `rails.spice` for the block runs of the core, the bias cell's settling bench `bias.sp`, and the command benches `kvco.py`, `stress.py`, `tuning.py`, `agreement.py`, `noise.py` and `pushing.py` |
| `model/` | the Verilog-A model, `slitank.va`, compiled by `make model` |
| `tools/` | `measure.py` (frequency, gain, drift, amplitude and t90 from `wrdata` output), `calibrate.py` (the calibrated tail code of a band), `modelfit.py` (the model's parameters from block runs), `vcomodel.py` (the model's parameter files and runs), `poly_resistors.py` (the poly resistors' share of the tank loss), `merge_fingers.py` (the finger-merged extraction), `yield_record.py`, `layout_picture.py`, `tuning_map.py` (the model's tuning map) and `datasheet_plots.py` (the other datasheet plots) |
| `tests/` | tests of the scripts, the planted faults in `tests/faults/`, and test inputs in `tests/cases/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the specification's crossings, run by `make crossings` and never by CI |
| `preset/` | the configuration of the preset-vgate runs of startup and whole at ss_hot, run by `make preset` and never by CI |
| `plots/` | the configuration of the datasheet's own runs and its swing-per-tail-code bench, run by `make plots` and never by CI |
| `doc/` | the datasheet, the design review table, the design notes, the layout picture, the datasheet's plots under `plots/` and, under `records/`, the records that `make yield`, `make stress`, `make crossings`, `make drift`, `make preset`, `make map` and `make plots` generate |

## Use

Two commands do everything on a fresh machine.

- `make` runs the whole oscillator at typical from its supply ramp and prints its frequencies, buffer swing and power.
- `make test` runs the tests of the scripts, draws the core and extracts it (`make extracted`, under `build/layout`), then runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs what this needs and calls it.

Targets outside CI write generated records, failures included: `make yield` (margin at ss_hot over 200 seeds), `make stress` (device voltages at ff_cold at the calibrated and the full-scale tail code) and `make crossings` (each block's shortest bench at the crossings of process, supply, temperature and passives). `make picture` redraws the layout picture. `make drift` runs the pushing bench at tt over supply and temperature, with the tail code held, and `make preset` runs startup and whole at ss_hot once from the slow vgate and once with vgate preset. `make map` draws the model's 64-code tuning map at the four corners, and `make plots` draws the other datasheet plots (Kvco, start-up, swing per tail code and phase noise at tt) from their runs, each into `doc/plots/` with its record, using matplotlib from a venv under `build/`.

The project needs `signoff`, the sign-off tool that judges what the project has built, ngspice 45, Magic and KLayout's Python module, with the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The Verilog-A model needs OpenVAF, the plots need matplotlib, which `make map` installs into a venv under `build/`, and pytest comes from PyPI.

## Open items

`signoff/pending` lists every row not yet met and every part of the specification not built yet, with its reason. CI prints it after each run.

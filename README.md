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

The figures below come from `make test` in a fresh clone on 2026-12-25, which runs `signoff run` on `signoff/slitank.toml` and `signoff/slitank_core.toml`. The core (pair, bank, varactor and tail DAC) is simulated from its drawn layout. In the main configuration that is a finger-merged extraction (see the design notes), and in the core's own configuration it is signoff's finger-level extraction. The buffer and the divider-latch load stay schematic. Each figure is the worst value the bench printed at that corner. The tuning and model rows have no figure yet, and the stress row is unmet. Both stand in `signoff/pending`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench, netlist |
|---|---|---|---|---|---|---|
| kvco (MHz/V, full-scale and calibrated tail, both ranges) | 30 to 120 | 44.7 to 80.3 | 39.2 to 68.5 | 37.2 to 70.1 | 49.9 to 86.1 | kvco, extracted |
| startup t90 (ns) | at most 20 | 12.2 | 15.3 | 15.3 | 10.6 | startup, extracted |
| gm_margin, worst of 30 seeds | at least 2 | | 3.11 | | | margin, extracted |
| core_gm_margin, worst of 30 seeds, core alone | at least 2 | | 3.08 | | | margin in slitank_core.toml, extracted (finger-level) |
| swing, single-ended peak (V) | at least 0.4 | | 0.538 | | | swing, extracted |
| buffer_out, peak differential (mV) | at least 300 | 569 | 625 | 619 | 502 | buffer, schematic |
| power (mW) | at most 19 | 17.8 | | | | whole, extracted |
| oscillates_typ, clock at the latch (mV) | at least 300 | 592 | | | | whole, extracted |
| oscillates, clock at the latch (mV) | at least 300 | 592 | 651 | 643 | 526 | whole, extracted |
| phase_noise at 1 MHz, range B (dBc/Hz, stretch, estimate) | at most -110 | -122.7 | -122.0 | -123.6 | -122.8 | noise, extracted |
| code_settle, 200 ns after a code change (%) | at most 0.1 | 0.027 | 0.048 | 0.045 | 0.008 | codechange, extracted |
| range_node, 5 ns after the ramp (V) | at most 0.1 | 0.007 | 0.031 | 0.012 | 0.002 | startup, extracted |
| stress, largest device voltage at the calibrated code (V) | at most 1.98 | | | | 1.996 (unmet) | stress, extracted |
| range_a_low, range_a_high, range_b_low, range_b_high, code_overlap | see the specification | | | | | tuning (pending) |
| model_agreement | at most 1 % | | | | | agreement (pending) |

The whole bench also prints the running frequencies at bank code 16 and vtune 0.9 V: 2.514 and 2.927 GHz at tt, 2.407 and 2.828 GHz at ss_hot, 2.415 and 2.839 GHz at ss_cold, and 2.627 and 3.031 GHz at ff_cold, for ranges A and B. The calibrated tail code at bank code 16 (kvco bench) is 9 and 6 at tt, 11 and 8 at ss_hot, 10 and 7 at ss_cold, and 8 and 6 at ff_cold, for ranges A and B. The phase-noise figure is a Leeson estimate from a small-signal .noise run and the tank's Q, and it leaves out the kit's poly resistors, which ngspice treats as noiseless (see the design notes). code_settle, range_node and stress are the project's own rows, beyond the specification's.

The drawn core passes DRC (Magic and KLayout) and LVS, and its LEF is true of the layout, all in `signoff run signoff/slitank_core.toml`, which ends in SIGNOFF PASS. It measures 252.5 x 238.8 um.

![core layout](doc/slitank_core_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| tankp, tankn | analog | tank nodes, to the coil ends |
| vtune | input | fine tuning, 0.2 to 1.6 V, higher is faster |
| iref | input | 100 uA reference current into the tail DAC |
| range | input | 1 selects range A, 0 range B |
| b0 to b4 | input | bank code, 0 is the highest frequency of a range |
| t0 to t3 | input | tail code, 15 is full scale, 16/3 of iref a unit (7.8 mA at tt from an .op of the tail cell with its output at 0.75 V, schematic); the calibrated code is set per band (design notes) |
| clkp, clkn | output | CML clock to the divider, 500 to 630 mV peak differential (buffer bench, schematic) |

Codes are static CMOS levels. The coil's centre tap goes to vdd.

## Files

| path | contents |
|---|---|
| `spice/` | one cell a file: slitank_pair, slitank_bank, slitank_varactor, slitank_tail, slitank_buffer, slitank_latch_load (the divider's input, a bench load), the levels slitank_core and slitank, and the coil model |
| `layout/` | the core's Magic script, `slitank_core.tcl`, and one script a block that it sources |
| `benches/` | ngspice testbenches, `circuit.spice` with the cells they include, `fixture.spice` with the sources, coil, rail resistance and divider load they share, and the command benches `kvco.py` and `stress.py` |
| `tools/` | `measure.py` (frequency, gain, drift, amplitude and t90 from `wrdata` output), `calibrate.py` (the calibrated tail code of a band), `merge_fingers.py` (the finger-merged extraction), `yield_record.py`, `layout_picture.py`, `tuning_map.py` (the model's tuning map) and `datasheet_plots.py` (the other datasheet plots) |
| `tests/` | tests of the scripts, the planted faults in `tests/faults/`, and test inputs in `tests/cases/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the specification's crossings, run by `make crossings` and never by CI |
| `plots/` | the configuration of the datasheet's own runs and its swing-per-tail-code bench, run by `make plots` and never by CI |
| `doc/` | the design review table, the design notes, the layout picture, the datasheet's plots under `plots/` and, under `records/`, the records that `make yield`, `make stress`, `make crossings`, `make map` and `make plots` generate |

## Use

Two commands do everything on a fresh machine.

- `make` runs the whole oscillator at typical from its supply ramp and prints its frequencies, buffer swing and power.
- `make test` runs the tests of the scripts, draws the core and extracts it (`make extracted`, under `build/layout`), then runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs what this needs and calls it.

Targets outside CI write generated records, failures included: `make yield` (margin at ss_hot over 200 seeds), `make stress` (device voltages at ff_cold at the calibrated and the full-scale tail code) and `make crossings` (each block's shortest bench at the crossings of process, supply, temperature and passives). `make picture` redraws the layout picture. `make map` draws the model's 64-code tuning map at the four corners, and `make plots` draws the other datasheet plots (Kvco, start-up, swing per tail code and phase noise at tt) from their runs, each into `doc/plots/` with its record, using matplotlib from a venv under `build/`.

The project needs `signoff`, the sign-off tool that judges what the project has built, ngspice 45, Magic and KLayout's Python module, with the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the main configuration until the model, the tuning bench and the stress row are done. pytest comes from PyPI.

## Open items

`signoff/pending` lists every row not yet met and every part of the specification not built yet, with its reason. CI prints it after each run.

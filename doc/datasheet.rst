Slitank datasheet
=================

Slitank is a dual-range LC voltage-controlled oscillator on SKY130 for the clock PLL of a multi-rate serial link. One 2 nH centre-tapped coil serves both half-rate clocks, 2.5 GHz in range A and 3.125 GHz in range B. A range-select MIM pair moves the tank between the ranges, a 5-bit binary MIM bank sets the band, and an inversion-mode varactor array, AC-coupled to the tank, tunes within it. An NMOS cross-coupled pair fed by a 4-bit binary tail DAC restores the tank loss, and a resistor-loaded CML buffer drives the divide-by-two latch.

The tail code is an amplitude calibration. The oscillator starts at full scale, and once the PLL has chosen its band it applies that band's calibrated tail code from the table below, which holds the single-ended swing near 0.45 V and every thin-oxide device below 1.98 V.

Unless a figure says otherwise, it comes from ``make test`` in a fresh clone on 2026-12-25, which runs ``signoff run signoff/slitank.toml``. In that run the core (pair, bank, varactor, varactor bias and tail DAC) is the finger-merged extraction of the drawn layout, and the buffer and the divider-latch load are schematic. Model figures come from the Verilog-A model fitted to block runs of that extracted core at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - tankp, tankn
     - analog
     - tank nodes, to the coil ends
   * - vtune
     - input
     - fine tuning, 0.2 to 1.6 V, higher is faster
   * - iref
     - input
     - 100 uA reference current into the tail DAC and the varactor bias
   * - range
     - input
     - 1 selects range A, 0 range B
   * - b0 to b4
     - input
     - bank code, 0 is the highest frequency of a range and 31 the lowest
   * - t0 to t3
     - input
     - tail code, 15 is full scale, 16/3 of iref a unit
   * - clkp, clkn
     - output
     - CML clock to the divider latch

Codes are static CMOS levels (0 or vdd). The core's own cell, slitank_core, also has the nbias output that biases the buffer.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply
     - 1.62 to 1.98 V, 1.8 V typical
   * - temperature
     - -40 to 85 C
   * - coil
     - 2 nH differential, centre tap to vdd, Q of 10 at 2.5 GHz (two coupled halves of 0.625 nH, k = 0.6, 1.571 ohm in series with each)
   * - tank rails
     - 0.031 ohm in series with each coil end, computed from the drawn rails
   * - reference
     - 100 uA into iref, from a current source with 1 Mohm or more that is up by the end of the supply ramp, with no capacitance added at iref
   * - load
     - the divider's latch clock input, two CML latches with 6 um clock pairs and 15 fF of wire a phase
   * - tune voltage
     - 0.2 to 1.6 V

The corners of the rows are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C).

Performance
-----------

Every row of the specification and the project's own rows, with the worst value over the corners at which the row runs. Every row that has been built is met. ``signoff run signoff/slitank.toml`` ends in SIGNOFF OPEN, because the band-select rows (bandsel_search, bandsel_reset, bandsel_route, bandsel_setup and bandsel_hold) wait for the band-select logic, which is not built yet; they stand in the project's open items with the other parts not yet built. ``signoff run signoff/slitank_core.toml`` ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source, bench
   * - range_a_low, range A bottom (GHz)
     - at most 2.45
     - 2.4184
     - ff_cold, calibrated tail
     - model, tuning
   * - range_a_high, range A top (GHz)
     - at least 2.55
     - 2.6020
     - ss_hot, full-scale tail
     - model, tuning
   * - range_b_low, range B bottom (GHz)
     - at most 3.06
     - 2.7935
     - ff_cold, calibrated tail
     - model, tuning
   * - range_b_high, range B top (GHz)
     - at least 3.19
     - 3.2356
     - ss_hot, full-scale tail
     - model, tuning
   * - code_overlap, adjacent bank codes (MHz)
     - at least 0
     - 36.34
     - ss_hot, range A, calibrated tail
     - model, tuning
   * - model_agreement (%)
     - at most 1
     - 0.508
     - ff_cold, range B code 0, full-scale tail
     - model against extracted, agreement
   * - kvco, average over 0.2 to 1.6 V at bank code 16 (MHz/V)
     - 30 to 120
     - 39.94 and 79.38
     - ss_hot range A full scale, ff_cold range B calibrated
     - extracted, kvco
   * - startup, t90 from the supply ramp (ns)
     - at most 20
     - 16.37
     - ss_hot, range A code 31
     - extracted, startup
   * - gm_margin, worst of 30 seeds
     - at least 2
     - 2.97
     - ss_hot, sample 19
     - extracted, margin
   * - core_gm_margin, worst of 30 seeds, core alone
     - at least 2
     - 2.95
     - ss_hot, sample 28
     - extracted (finger-level), margin of ``signoff/slitank_core.toml``
   * - swing, single-ended peak, range A (V)
     - at least 0.4
     - 0.517
     - ss_hot
     - extracted, swing
   * - buffer_out at 3.19 GHz, peak differential (mV)
     - at least 300
     - 502
     - ff_cold
     - schematic buffer, buffer
   * - power at full scale (mW)
     - at most 19 at tt
     - 18.13
     - tt, range A
     - extracted core and schematic buffer, whole
   * - oscillates_typ and oscillates, clock at the latch (mV)
     - at least 300
     - 524
     - ff_cold, range A
     - extracted core and schematic buffer, whole
   * - phase_noise at 1 MHz, range B, stretch (dBc/Hz)
     - at most -110
     - -116.2
     - ff_cold, code 16 at 0.55 V
     - estimate from .noise of the extracted core, noise
   * - code_settle, 200 ns after a code change (%)
     - at most 0.1
     - 0.0011
     - ff_cold
     - extracted, codechange
   * - calibration_reach, full-scale swing at bank codes 0 and 31 (V)
     - at least 0.45
     - 0.530
     - ss_hot, range A code 31
     - extracted, tuning
   * - range_node, 5 ns after the ramp (V)
     - at most 0.1
     - 0.041
     - ss_hot
     - extracted, startup
   * - stress, largest device voltage at the calibrated code (V)
     - at most 1.98
     - 1.958
     - ff_cold, range B code 31
     - extracted, stress
   * - varactor_centre, C-V centre at the calibrated swing (V)
     - 0.45 to 0.65
     - 0.4833 and 0.6262
     - ff_cold, ss_hot
     - model, tuning
   * - vgate_settle, vgate within 0.1 % after the supply ramp (us)
     - at most 100
     - 57.95
     - ss_hot
     - extracted, bias
   * - pushing at code 16 and 0.55 V (MHz/V)
     - -20 to 20
     - -0.54 and +4.61
     - ss_cold range A, tt range B
     - extracted, pushing

code_settle, calibration_reach, range_node, stress, varactor_centre, vgate_settle and pushing are the project's own rows. core_gm_margin comes from ``signoff run signoff/slitank_core.toml`` in the same ``make test``, which also holds the core's DRC, LVS and LEF. The phase_noise row judges range B at code 0 (vtune 1.6 V, full scale) and at code 16 (0.55 V, calibrated tail).

Tuning
------

The tuning bench fits the model at each corner and runs it over the 32 bank codes of each range at vtune 0.2 and 1.6 V, once at full-scale tail and once with every band at its calibrated code. The spans below are the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail
     - Range A (GHz)
     - Range B (GHz)
     - Worst overlap (MHz)
   * - tt
     - full scale
     - 2.2787 to 2.7069
     - 2.6266 to 3.3213
     - 41.99
   * - tt
     - calibrated
     - 2.2856 to 2.7451
     - 2.6558 to 3.4573
     - 41.80
   * - ss_hot
     - full scale
     - 2.1623 to 2.6020
     - 2.5136 to 3.2356
     - 37.88
   * - ss_hot
     - calibrated
     - 2.1629 to 2.6253
     - 2.5275 to 3.3530
     - 36.34
   * - ss_cold
     - full scale
     - 2.1655 to 2.6061
     - 2.5152 to 3.2470
     - 39.00
   * - ss_cold
     - calibrated
     - 2.1652 to 2.6343
     - 2.5324 to 3.3700
     - 38.29
   * - ff_cold
     - full scale
     - 2.4012 to 2.8188
     - 2.7491 to 3.4095
     - 44.35
   * - ff_cold
     - calibrated
     - 2.4184 to 2.8762
     - 2.7935 to 3.5827
     - 48.34

The worst overlap is always in range A. The calibrated tail raises range B's top most, because the smaller swing leaves less of the pair's and the varactor's capacitance on the tank.

.. image:: plots/tuning_map.png
   :alt: 64-code tuning map at tt, ss_hot, ss_cold and ff_cold

The map (``make map``, record ``doc/records/tuning_map.txt``) draws every code of both ranges against vtune at the calibrated tail code, from the same model fits.

The gain is far from constant over the tune range. The varactor's channel turns on between about 0.3 and 1.0 V, so the local Kvco at tt peaks near vtune 0.55 V at 149 MHz/V in range A and 279 MHz/V in range B (both at code 0), and falls below 10 MHz/V above about 1.3 V (``make plots``, slope of the map at tt, record ``doc/records/kvco_tt.txt``). The averages over 0.2 to 1.6 V at tt are 59.3, 46.0 and 37.4 MHz/V at codes 0, 16 and 31 of range A and 114.5, 78.1 and 59.0 MHz/V in range B. The kvco row judges the average at code 16 only. The PLL should keep vtune between about 0.3 and 1.0 V after band selection and size its loop for the peak gain.

.. image:: plots/kvco_tt.png
   :alt: Kvco against vtune at tt, codes 0, 16 and 31 of both ranges

At bank code 16, vtune 0.9 V and full-scale tail, the whole circuit runs at these frequencies 20 to 40 ns after its supply ramp (whole bench, extracted core). vgate is then still far below its final level, so they lie about 2 % above the settled frequencies (at ss_hot 1.9 % in range A and 2.4 % in range B, ``make preset``, record ``doc/records/preset_ss_hot.txt``). The settled frequencies are the map's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range A (GHz)
     - Range B (GHz)
   * - tt
     - 2.4821
     - 2.9381
   * - ss_hot
     - 2.3711
     - 2.8347
   * - ss_cold
     - 2.3737
     - 2.8374
   * - ff_cold
     - 2.5992
     - 3.0465

Calibrated tail code
--------------------

The calibrated code of a band is the lowest tail code whose settled single-ended swing at vtune 0.9 V is at least 0.45 V (``tools/calibrate.py``). At bank codes 0 and 31 the tuning bench finds it from transient runs of the extracted core. Between them it interpolates the swing-per-code table linearly in 1/C of the band, because the current-limited swing follows the tank's parallel resistance. The kvco bench finds the code at bank code 16 from its own transistor runs, and it matches the table at every corner (9 and 7 at tt, 11 and 8 at ss_hot, 11 and 7 at ss_cold, 8 and 6 at ff_cold, for ranges A and B).

========= ===== ========= ========== ========== ===== ========= ========== ==========
Bank code A, tt A, ss_hot A, ss_cold A, ff_cold B, tt B, ss_hot B, ss_cold B, ff_cold
========= ===== ========= ========== ========== ===== ========= ========== ==========
0         8     9         8          7          5     5         5          4
1         8     9         9          7          5     5         5          4
2         8     9         9          7          5     5         5          5
3         8     9         9          7          5     5         5          5
4         8     10        9          7          5     6         5          5
5         8     10        9          7          5     6         6          5
6         8     10        9          7          5     6         6          5
7         8     10        9          7          5     6         6          5
8         9     10        10         7          6     6         6          5
9         9     10        10         7          6     7         6          5
10        9     10        10         8          6     7         6          5
11        9     11        10         8          6     7         6          5
12        9     11        10         8          6     7         7          6
13        9     11        10         8          6     7         7          6
14        9     11        10         8          6     7         7          6
15        9     11        10         8          7     8         7          6
16        9     11        11         8          7     8         7          6
17        10    11        11         8          7     8         7          6
18        10    12        11         8          7     8         8          6
19        10    12        11         8          7     8         8          6
20        10    12        11         8          7     8         8          6
21        10    12        11         8          7     9         8          6
22        10    12        11         9          7     9         8          6
23        10    12        11         9          7     9         8          6
24        10    12        12         9          8     9         8          6
25        10    12        12         9          8     9         8          7
26        10    13        12         9          8     9         9          7
27        10    13        12         9          8     9         9          7
28        11    13        12         9          8     10        9          7
29        11    13        12         9          8     10        9          7
30        11    13        12         9          8     10        9          7
31        11    13        12         9          8     10        9          7
========= ===== ========= ========== ========== ===== ========= ========== ==========

One tail step near the calibrated code moves the swing by 10 to 14 %, so the swing stays between 0.45 and about 0.52 V. Range B's bank code 16 at tt reaches 0.4458 V at tail code 6, 4 mV short of the bound, so a band can sit on a code edge and move by one code with a small change of condition. Any code from the calibrated one up to full scale keeps the tank running. The PLL should take the code at the corner nearest its own condition, or the higher of two neighbours.

Swing against tail code at bank code 16 and vtune 0.9 V, tt (``make plots``, swing-per-tail-code bench in ``plots/slitank.toml``, record ``doc/records/tail_swing_tt.txt``):

.. list-table::
   :header-rows: 1

   * - Tail code
     - 2
     - 4
     - 6
     - 7
     - 8
     - 9
     - 10
     - 12
     - 15
   * - Range A (V)
     - 0.069
     - 0.192
     - 0.298
     - 0.350
     - 0.402
     - 0.454
     - 0.501
     - 0.587
     - 0.708
   * - Range B (V)
     - 0.132
     - 0.295
     - 0.446
     - 0.510
     - 0.565
     - 0.616
     - 0.665
     - 0.761
     - 0.901

At tail code 1 the oscillation decays in both ranges.

.. image:: plots/tail_swing_tt.png
   :alt: single-ended swing against tail code at tt

Start-up
--------

From a 1 ns supply ramp at full-scale tail, the tank reaches 90 % of its final amplitude in 13.2 ns (range A code 31) and 12.3 ns (range B code 0) at tt (``make plots``, record ``doc/records/startup_tt.txt``), and in at most 16.4 ns at ss_hot and ss_cold (startup bench). A 100 uA differential kick at 5 ns starts the bench. The tail mirror's gates charge from iref alone, so the tail current is still rising at 5 ns, and capacitance added at iref delays start-up. With 0.2 pF at iref and the kick at the end of the ramp, start-up at ss_hot with mismatch fails the 20 ns limit (copies of the startup bench's deck, extracted core, mismatch seeds 1 to 4). The range-pair switch node is at most 0.041 V 5 ns after the ramp at the four corners, and 0.068 V at ss with low R and C (``make crossings``).

.. image:: plots/startup_tt.png
   :alt: start-up envelope at tt

Model agreement
---------------

The agreement bench fits the model as the tuning bench does, without sharing its files, and compares it with 20 ns transients of the extracted core with its coil. Errors in percent, model against transistors:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - A code 0, vtune 1.6 V, full scale
     - 0.270
     - 0.199
     - 0.234
     - 0.345
   * - A code 0, calibrated
     - 0.139
     - 0.126
     - 0.092
     - 0.137
   * - A code 16, vtune 0.9 V, full scale
     - 0.153
     - 0.131
     - 0.111
     - 0.199
   * - A code 16, calibrated
     - 0.087
     - 0.030
     - 0.077
     - 0.170
   * - A code 31, vtune 0.2 V, full scale
     - 0.058
     - 0.031
     - 0.007
     - 0.103
   * - A code 31, calibrated
     - 0.052
     - 0.092
     - 0.124
     - 0.095
   * - B code 0, vtune 1.6 V, full scale
     - 0.473
     - 0.410
     - 0.492
     - 0.508
   * - B code 0, calibrated
     - 0.334
     - 0.289
     - 0.373
     - 0.435
   * - B code 16, vtune 0.9 V, full scale
     - 0.323
     - 0.233
     - 0.315
     - 0.346
   * - B code 16, calibrated
     - 0.078
     - 0.126
     - 0.092
     - 0.083
   * - B code 31, vtune 0.2 V, full scale
     - 0.100
     - 0.064
     - 0.065
     - 0.181
   * - B code 31, calibrated
     - 0.163
     - 0.133
     - 0.104
     - 0.208

The largest errors are at full scale in range B code 0, where the swing is largest (1.10 V single-ended at tt), and there the model runs high at every corner.

Device voltages
---------------

The stress bench runs both ranges at bank codes 0 (vtune 1.6 V) and 31 (vtune 0.2 V) at ff_cold, each band at its calibrated code (7, 9, 4 and 7 for A0, A31, B0 and B31), and takes the largest voltages of each device group from 10 to 15 ns (``make stress``, record ``doc/records/stress_ff_cold.txt``). Oxide is the largest gate-source, gate-drain or drain-source voltage, and junction the largest drain or source to body voltage.

.. list-table::
   :header-rows: 1

   * - Group
     - Calibrated, oxide (V)
     - Calibrated, junction (V)
     - Full scale, oxide (V)
     - Full scale, junction (V)
   * - pair
     - 1.081
     - 2.489
     - 2.317
     - 3.107
   * - range switch
     - 1.953
     - 1.271
     - 1.971
     - 1.733
   * - bank switches
     - 1.958
     - 1.322
     - 1.972
     - 1.800
   * - varactor
     - 1.215
     - 1.600
     - 1.462
     - 1.601
   * - tail
     - 1.437
     - 1.971
     - 1.309
     - 1.309
   * - controls
     - 1.953
     - 1.949
     - 1.971
     - 1.961
   * - buffer input
     - 1.236
     - 1.995
     - 1.680
     - 2.019

At the calibrated code every thin-oxide device stays at or below 1.958 V, within the 1.98 V supply. Full scale is the start-up condition, and at ff_cold it puts up to 2.32 V across the pair until the PLL applies the calibrated code. The time spent there should be kept to the band search. The pair's drain-body junctions see the supply plus the swing, as in any centre-tapped NMOS tank.

Mismatch yield
--------------

``make yield`` runs the margin bench at ss_hot (1.62 V, 85 C) over 200 fixed seeds. All 200 meet the ratio of 2, with a worst of 2.969 (record ``doc/records/yield_ss_hot.txt``, extracted core).

Power
-----

Supply power of the core, its varactor bias and the buffer at full-scale tail, whole bench at bank code 16 (the latch load has its own supply):

.. list-table::
   :header-rows: 1

   * - Corner
     - Range A (mW)
     - Range B (mW)
   * - tt
     - 18.13
     - 18.05
   * - ss_hot
     - 16.01
     - 15.99
   * - ss_cold
     - 16.07
     - 16.02
   * - ff_cold
     - 20.16
     - 20.05

The specification sets 19 mW at tt only. Power follows the supply, because the tail mirrors a fixed reference, and reaches 20.20 mW at ff with 1.98 V, -40 C and high R and C (``make crossings``, record ``doc/records/crossings.md``, extracted core with the varactor bias). This is listed as unmet in the project's open items.

Varactor bias
-------------

The varactor gates sit on vgate, which a bias cell derives from iref. A replica of the varactor device on a centre resistor holds the varactor's C-V step at a fixed tune voltage over process, supply and temperature, so the PLL can hold vtune at 0.55 V during band selection and find the same local gain at every corner. The bias cell also drives vbias, the off switch nodes' bias, from a follower that does not follow the supply. vgate is filtered with a corner near 30 kHz, so it settles within 58 us of the supply ramp. A band-select search must start no earlier than 100 us after the supply and iref are up. vgate's own noise at 1 MHz reads 5.01 to 6.71 nV/rtHz over the corners, and it moves with the supply by 16.0 to 66.0 mV/V (most at ss_hot, 1.62 V), both above the bias cell's budgets of 5 nV/rtHz and 20 mV/V (copies of the noise and bias benches' decks, extracted core, design notes); the phase noise and the pushing below include their effect.

.. list-table::
   :header-rows: 1

   * - Corner
     - C-V centre (V)
     - vgate (V)
     - vgate settling (us)
     - Gain at 0.55 V, range A (MHz/V)
     - Gain at 0.55 V, range B (MHz/V)
   * - tt
     - 0.561 to 0.566
     - 1.171
     - 45.3
     - 116.2
     - 179.9
   * - ss_hot
     - 0.622 to 0.626
     - 1.213
     - 58.0
     - 92.8
     - 153.9
   * - ss_cold
     - 0.572 to 0.576
     - 1.255
     - 54.3
     - 108.1
     - 196.5
   * - ff_cold
     - 0.483 to 0.490
     - 1.125
     - 34.1
     - 129.5
     - 201.1

The C-V centre is the model's, over every band at its calibrated tail code (tuning bench). vgate and its settling to within 0.1 % come from the bias bench, which runs the bias cell alone from the supply ramp with the varactor gate networks as its load. The gain is the local gain from 0.45 to 0.65 V at bank code 16 and the calibrated tail code (kvco bench). All are from ``signoff sim signoff/slitank.toml tuning``, ``bias`` and ``kvco`` at each corner on the extracted core (finger-merged), the centre through the model fitted to it.

Supply pushing and temperature drift
------------------------------------

At bank code 16, the hold voltage (0.55 V) and the tail code calibrated at the corner's own supply and held, the pushing between that supply and 0.1 V inside the supply range is (pushing bench, ``signoff sim signoff/slitank.toml pushing`` at each corner, extracted core, each run read 280 to 300 ns after a kick from the operating point):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Range A (MHz/V)
     - Range B (MHz/V)
   * - tt
     - 1.8, 1.9
     - +3.02
     - +4.61
   * - ss_hot
     - 1.62, 1.72
     - -0.38
     - +0.94
   * - ss_cold
     - 1.62, 1.72
     - -0.54
     - +3.66
   * - ff_cold
     - 1.88, 1.98
     - +2.06
     - +4.52

At tt, with the same bank code, hold voltage and tail code (calibrated at 1.8 V and 27 C and held), the pushing bench run over supply and over temperature gives (``make drift``, record ``doc/records/drift_tt.txt``, extracted core):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range A
     - Range B
   * - frequency at 1.8 V and 27 C
     - 2.4747 GHz
     - 2.9598 GHz
   * - supply pushing, 1.7 to 1.8 V and 1.8 to 1.9 V
     - +1.97 and +3.02 MHz/V
     - +2.41 and +4.61 MHz/V
   * - temperature drift, -40 to 27 C and 27 to 85 C
     - -73.4 and -73.5 kHz/K
     - -120.4 and -112.7 kHz/K
   * - frequency change from -40 to 85 C
     - -9.18 MHz (-0.37 %)
     - -14.60 MHz (-0.49 %)

With the local gain at the hold voltage (116 and 180 MHz/V at tt), the PLL moves vtune by about 0.08 V in either range to follow the whole temperature range after band selection. The pushing is a few MHz/V because the varactor gates sit on vgate and the off switch nodes on vbias, both from the bias cell and not from the supply (design notes, Supply pushing at the hold voltage).

Phase noise
-----------

The estimate uses Leeson's equation with the tank's input-referred noise current from a .noise run at f0 with the tail on, the tank's loss and Q from an .ac run with the tail off, and the differential amplitude from a transient. The core's poly resistors enter as the thermal noise of their computed share of the tank loss. At the hold voltage the varactor gates' frequency noise is added, .noise of the gates' common mode times the gain from the gates' level to the frequency. It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient.

.. list-table::
   :header-rows: 1

   * - Point, at 1 MHz (dBc/Hz)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - range B, code 0, vtune 1.6 V, full scale
     - -122.6
     - -122.0
     - -123.6
     - -122.8
   * - range B, code 16, 0.55 V, calibrated
     - -116.4
     - -116.4
     - -116.7
     - -116.2
   * - range A, code 16, 0.55 V, calibrated
     - -118.8
     - -119.1
     - -120.5
     - -118.8

At the hold voltage the gates' term is as large as the tank's, because the local gain is highest there. In range B at tt the tank gives -120.2 dBc/Hz and the gates -118.8 dBc/Hz (noise bench, ``signoff sim signoff/slitank.toml noise`` at each corner, extracted core).

At tt the tank's Q is 10.9 at 3.361 GHz, which puts the Leeson corner at 154 MHz, and the estimate is -102.7 dBc/Hz at 100 kHz and -142.7 dBc/Hz at 10 MHz (``make plots``, record ``doc/records/noise_tt.txt``).

.. image:: plots/noise_tt.png
   :alt: phase-noise estimate at tt

Layout
------

The core is one Magic cell, 252.5 x 324.8 um (82009 um2), drawn by ``layout/slitank_core.tcl`` from the kit's generators, its tank blocks mirrored about the tank's centre line and the varactor bias below them. The coil connects at the top edge. It passes DRC and LVS, and its LEF is built beside it by ``make layout`` in ``build/layout``. The buffer is not drawn.

.. image:: slitank_core_layout.png
   :alt: core layout

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
   * - netlists, one cell a file
     - ``spice/``
   * - layout script, GDS and LEF
     - ``layout/``, built into ``build/layout`` by ``make layout``
   * - extracted core, finger-merged
     - ``build/layout/slitank_core_merged.spice``, by ``make extracted``
   * - Verilog-A model
     - ``model/slitank.va``, compiled by ``make model``; its parameters are fitted per corner by the tuning and agreement benches

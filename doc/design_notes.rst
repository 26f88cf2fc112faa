Design notes
============

Each entry is a failure met while building the oscillator, with its cause and its fix. Figures come from ``signoff sim signoff/slitank.toml BENCH --corner CORNER``. Those made before the core was drawn are from the schematic, and those after it from the finger-merged extraction of the drawn core, as each entry states.

Ports
-----

The bank makes vbias and vlow, which the varactor and the tail DAC use, so slitank_bank and slitank_tail have vbias and vlow ports, and slitank_core has an nbias port that carries the tail cell's buffer bias to the buffer. The architecture's port lists leave them out. The buffer bias leaves the reference through 2 kohm, so the pair's tail ripple, coupled back through the DAC gates, stays off the buffer's tail.

Starting the frequency benches
------------------------------

The frequency benches (kvco, swing, codechange, noise) start from the operating point and a differential kick of 20 mA for 100 ps, which leaves about 1 V across the tank, close to the running swing. An .ic on the tank nodes would do the same for the tank, but it would also move the switch nodes and varactor gates behind their MIMs away from their bias, and those settle through the bias resistors over tens of ns.

Tank capacitance
----------------

The first bank used a 4.5 um unit MIM, a 28 um range-pair MIM and a 9.3 um fixed pair. A small-signal .ac of the whole circuit at tt, run by hand outside the benches (tank admittance through a differential probe, resonance where its imaginary part crosses zero, schematic), gave a bank span of 0.58 pF against the 0.64 pF of the budget, a range-pair step of 0.66 pF against 0.61 pF, and range B's top at 0.89 pF against 1.077 pF. The unit's off-state capacitance had been taken as a fifth of its on-state value, and the large switch's junctions were larger than estimated. The unit became 4.73 um, the range-pair MIM 27 um and the fixed pair 11.5 um, which puts range A at 2.276 to 2.749 GHz and range B at 2.625 to 3.434 GHz in the same .ac at tt, against 2.28 to 2.74 and 2.63 to 3.43 GHz. Once the core was drawn, the fixed pair was retrimmed to 8.9 um (see Fixed MIM retrim).

Margin bench
------------

The margin bench first found no tank loss. A ``meas ... at=fa`` after ``reset`` refers to a vector of the previous plot, which the new plot no longer holds, so the measure found nothing. The resonant frequency and the conductance with the tail on are now carried across the re-run in control variables.

Control-language string tests
-----------------------------

The kvco bench, then a plain deck, first looped over the range names and tested ``if $range = a``. The ngspice control language compares numbers, so it read ``a`` as a vector and stopped. The loop now runs over the range bit and sets the name from it.

Swing bench and the planted tail fault
--------------------------------------

The first swing bench held vtune at 0.9 V for all three bank codes. It read 0.556 V at ss_hot, and the planted tail fault (tail MSB of 4 units) still gave 0.406 V, so the fault was not caught. The row holds over the whole of range A, and the lossiest tank is code 31 at vtune 0.2 V, which the bench had left out. The bench now runs code 0 at 1.6 V, code 16 at 0.9 V and code 31 at 0.2 V. It reads 0.543 V at ss_hot on the design and 0.394 V with the fault. Once the core was drawn, the fault's patch changes the tail's schematic and its layout script alike, and its entry rebuilds the layout. On the extracted core the design reads 0.538 V and the fault 0.392 V, 2 % inside the row (``signoff run signoff/slitank.toml``, faults check).

Bank bias after a code change
-----------------------------

The code-change bench switches range A code 31 to range B code 0 at 20 ns, at ss_cold. Its first form compared the frequency 100 ns after the change with the frequency 380 ns after it. With 1 um lvt pull-ups in the control inverters, 20 kohm on the range-pair nodes and a 20 kohm vbias divider, the range-pair node was still at 0.17 V 90 ns after the change (1.10 V settled), and the frequency was 0.76 % off 100 ns after it. Two effects held the nodes down. An off node rides on about 0.8 of the tank swing, so while its DC level is low its junctions conduct on the negative peaks and clamp it near ground until the bias current outgrows the rectified current. The divider, with 4.2 kohm at its tap, drooped from 1.12 to 0.84 V while it charged about 8 pC into the switched nodes, and the varactor gates followed it.

The range-pair nodes now take 5 kohm from a 12 um lvt pull-up, bits 3 and 4 have 2 and 4 um pull-ups, and the divider was made 10 kohm with a 0.8 pF MIM at its tap. The node then reached 1.089 V 190 ns after the change. The 5 kohm resistors load the tank only in range B, where the range switch is off and the margin is largest. vbias has since moved to the bias cell's follower (see vbias follower), which holds the tap from a few hundred ohm. With the bias cell the row reads 0.0004 to 0.0011 % at the four corners, against 0.009 to 0.050 % in the last run before it (``make test`` in fresh clones, 2026-12-25, extracted core). No run separates the causes. Between the two runs the core gained the bias cell: the varactor gates moved to its filtered vgate, and the switched nodes now charge from its follower instead of the divider's tap.

A copy with standard pfet_01v8 pull-ups showed that the bench's first form could not see a slow drift, because its reference window had not settled either: it read 0.043 % while the node was still at 0.25 V 380 ns after the change. The reference became a second run that starts range B code 0 from its operating point, measured 10 to 20 ns after its kick.

That reference was still wrong. With the row run at every corner instead of ss_cold alone, ff_cold read 0.105 % although the range-pair node had settled, and the from-rest run itself fell from 3.4633 to 3.4613 GHz within its first 20 ns. Once the tank swings, the bias network behind the MIMs takes about 100 ns to settle in any run. The from-rest run now lasts 230 ns like the change run, and both are measured from 220 to 230 ns, so only the code change differs. The row now holds at every corner. The design reads 0.018 % (tt), 0.034 % (ss_hot), 0.031 % (ss_cold) and 0.005 % (ff_cold), and the pfet_01v8 copy 1.46 % at ss_cold (``signoff sim signoff/slitank.toml codechange`` at each corner, schematic, before the latch-load change below).

Divider latch load
------------------

The latch load first had 3 um latch pairs. A hand run of the buffer bench at tt with the latch outputs saved showed the copy sitting balanced (0 V differential on the slave), so it loaded the buffer as an idle latch rather than a running divide-by-two. The pairs lacked the loop gain to regenerate at 0.3 mA into 600 ohm. With 8 um pairs the slave output toggles at 1.592 GHz from a 3.19 GHz clock in the same run, with no initial condition.

Noise estimate
--------------

The noise bench (``benches/noise.py``, a command bench) estimates the phase noise at 1 MHz at three points: range B at bank code 0, vtune 1.6 V and full-scale tail, and bank code 16 of each range at the hold voltage (0.55 V) and its calibrated tail code. Each point sums two terms in power, the tank's own Leeson estimate and the frequency noise of the varactor gates. Range B's totals print as pn_1mhz_dbc, the figure of the phase_noise row. Range A's total prints as a16_pn_1mhz_dbc, which no row judges, because the row is range B's.

The tank's term uses Leeson's formula in the form::

    L(df) = 10 log10( in^2 / (g A)^2 * (1 + (f0 / (2 Q df))^2) )

in^2 is the tank's input-referred noise current, g its loss, Q its quality factor and A the differential amplitude. A 15 ns transient from the kick gives A as the peak-to-peak swing of one tank node. An .ac run with the tail on gives f0, where the imaginary part of the tank admittance crosses zero, and a .noise run at f0 with the differential probe as its input gives in^2. An .ac run with the tail off gives g at f0 and Q from the slope of the susceptance.

The core's poly resistors (the bank's and the range pair's off-state bias resistors, the varactor gate resistors, the vlow divider, the tail cell's buffer-bias resistor and the bias cell's resistors) take a conductance G_poly of the tank loss. The bench first writes ngspice's listings of the deck and of the flattened netlist, and ``tools/poly_resistors.py`` picks every resistor inside an instance of a sky130_fd_pr__res_high_po cell below ``xdut.xcore``, with its two nodes. It finds them by cell name, so the same bench serves the schematic and the flat extraction (17 cells in either before the bias cell, 31 cells and 62 resistors in the schematic with it), and a run in which it finds none fails. G_poly is the fall of the tank's real admittance at f0, tail off, when the AC resistance of those resistors alone is set to 1e15 ohm. Their DC resistance is untouched, so the bias does not move. Their noise enters in^2 as 4kTG_poly, with T read from the resistors' own temperature in the simulator. Their own .noise sources are switched off first (``noisy`` = 0), so the noise is counted once whichever model set is loaded.

An earlier form of this note held that ngspice gives res_high_po no thermal noise. That is true of a model set in which its resistance is a voltage-dependent expression. In the model set that signoff loads, each res_high_po is a head and a body resistor with a plain model card, and .noise gives both their thermal noise. The bench prints the noise that .noise gave them as a share of 4kTG_poly (poly_seen_pct), and it reads 99.96 to 100.09 % at the four corners. The figures before this change therefore already held the poly noise, and at tt the old deck read the same -122.65 dBc/Hz.

The table gives the figures of the earlier plain deck, which ran range B at code 0 and vtune 1.6 V alone (``signoff sim signoff/slitank.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 2``, extracted core before the varactor bias cell). The last but one column is the estimate with the poly resistors' noise left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - g (uS)
     - G_poly (uS)
     - G_poly / g (%)
     - Poly share of in^2 (%)
     - L(1 MHz) without poly (dBc/Hz)
     - L(1 MHz) (dBc/Hz)
   * - tt
     - 3.385
     - 2061
     - 152.0
     - 7.38
     - 0.52
     - -122.68
     - -122.65
   * - ss_hot
     - 3.278
     - 2204
     - 139.3
     - 6.32
     - 0.49
     - -122.02
     - -122.00
   * - ss_cold
     - 3.275
     - 2216
     - 147.8
     - 6.67
     - 0.47
     - -123.61
     - -123.59
   * - ff_cold
     - 3.497
     - 1932
     - 169.1
     - 8.75
     - 0.48
     - -122.83
     - -122.81

A copy of the deck at tt, run by hand with ngspice's per-device noise summary (extracted core), splits G_poly by group. The bank's bias resistors take 80.2 uS, the range pair's 52.5 uS and the varactor gate resistors 19.4 uS. The vbias divider and the buffer-bias resistor take less than 0.01 uS, because the divider's tap is held by its 0.8 pF MIM and the buffer-bias resistor sees no tank signal. The poly share of in^2 is small beside their share of g, because in^2 is about 14 times 4kTg at the operating point, and the two pair devices give 93 % of it in the same run.

The buffer's 400 ohm loads are left out of G_poly. Their noise reaches the tank only through the input pair's gate-drain capacitance, and in the same hand run it is worth 0.85 uS at the tank (0.6 % of G_poly). Their power comes from the buffer's tail current and not from the tank, so opening their AC resistance would measure a change of the buffer's input conductance rather than their own loss.

The estimate still takes every device's noise at the DC operating point, where each side of the pair conducts half the tail current, instead of the switched, cyclostationary noise of the running oscillator. It has no upconverted flicker noise (no 1/f^3 region), no tail noise mixed from 2f0 and no AM-to-PM conversion in the varactor, and it takes the tank's small-signal Q with the tail off. It compares corners and design changes. A phase-noise prediction needs a periodic noise analysis, which ngspice 45 does not offer.

Varactor gates' frequency noise
-------------------------------

Every resistor on the varactor gates and in the bias cell reaches the gates below the coupling network's corner and moves the varactors' capacitance. Only the common mode of the two gates counts, because the two varactors sit in series across the tank. The bench takes .noise of v(gatecm), a noiseless behavioural source at (v(gatep) + v(gaten))/2, at 1 MHz with the tank probe as the input. The gain Kg from the gates' level to the frequency comes from two 25 ns transients from the operating point and the kick, with 50 nA into vgate one way and then the other, which moves vgate by about 26 mV through the filter. Kg is the change of frequency over the change of the gates' mean level, both read from 10 to 25 ns. The term is::

    L_gate(1 MHz) = 20 log10( |Kg| vn / (sqrt(2) * 1 MHz) )

The two runs share their settling, so their difference settles long before either run does. In hand runs of 300 ns at tt (a16, schematic) Kg read -115.8 MHz/V from 10 to 20 ns and -116.3 MHz/V from 280 to 300 ns. Kg is negative at the hold voltage, because a higher gate level inverts more of the varactor, and about +6 to +12 MHz/V at vtune 1.6 V, where the varactor is depleted. At 0.55 V it was 0.823 of the vtune gain in both ranges at tt (a16 -115.9 against 140.9 MHz/V, b16 -228.0 against 276.9 MHz/V, vtune gain from hand runs at 0.53 and 0.57 V, schematic).

The poly resistors' share of vn is counted as in the tank's term. Their .noise sources are switched off, and each resistor k adds 4kT G_k H_k^2. H_k is the transfer of a test current across it to v(gatecm), from a one-point .ac at 1 MHz, and G_k is the fall of the admittance across it when its AC resistance alone goes to 1e15 ohm, at the temperature the simulator gives it. The bench prints the poly noise that .noise gave as a share of that sum (gate_poly_seen_pct), and the number of resistors whose own .noise contribution lies within 2% of theirs (gate_poly_matched). Both runs below read 100% and all 62 resistors.

In the schematic run at tt, b16's vn of 10.94 nV/rtHz split into 9.64 nV/rtHz from the two gate resistors, 2.22 nV/rtHz from the bias cell's filter and about 4.7 nV/rtHz from the devices. Most of the last is flicker noise of the tail's reference diode (3.5 nV/rtHz) and of the bias cell's sink (2.8 nV/rtHz), which the filter passes at 30 times down (per-device summary of a hand copy of the deck). vgate's own noise at the gates is therefore about 5.2 nV/rtHz at tt, against the 5 nV/rtHz that the bias cell is budgeted. On the extracted core, .noise of vgate itself at the same operating point reads 5.78 nV/rtHz at tt, 5.06 at ss_hot, 5.01 at ss_cold and 6.71 at ff_cold, of which the resistors' thermal noise gives 3.44 (tt) and 3.16 nV/rtHz (ff_cold) and the devices the rest (copies of the noise bench's b16 deck from ``make test`` in a fresh clone, 2026-12-25). The budget is missed at every corner and stands in ``signoff/pending`` as vgate_noise; the phase_noise row it serves is met. ff_cold, the worst, takes low R and C, which raise the filter's corner, and there the devices give the most.

The table gives the bench's figures on the drawn core with the bias cell and the vbias follower (``signoff sim signoff/slitank.toml noise`` at each corner, extracted core, finger-merged). On the extracted core Kg at the hold voltage is 0.84 (B) and 0.85 (A) of the kvco bench's local gain over 0.45 to 0.65 V at tt. The schematic runs before the drawing read -113.37 dBc/Hz for range B code 16 at tt and -113.64 at ss_hot, with Kg of -228.0 and -192.2 MHz/V, because the schematic has none of the drawn core's wiring capacitance.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - Tail code
     - Kg (MHz/V)
     - vn (nV/rtHz)
     - Tank (dBc/Hz)
     - Gates (dBc/Hz)
     - Total (dBc/Hz)
   * - B, code 0, 1.6 V
     - tt
     - 15
     - 7.9
     - 11.22
     - -122.67
     - -144.09
     - -122.64
   * - B, code 16, 0.55 V
     - tt
     - 7
     - -151.1
     - 10.81
     - -120.15
     - -118.75
     - -116.38
   * - A, code 16, 0.55 V
     - tt
     - 9
     - -98.7
     - 10.82
     - -121.20
     - -122.44
     - -118.77
   * - B, code 0, 1.6 V
     - ss_hot
     - 15
     - 3.8
     - 12.21
     - -122.04
     - -149.74
     - -122.03
   * - B, code 16, 0.55 V
     - ss_hot
     - 8
     - -128.5
     - 11.74
     - -119.47
     - -119.44
     - -116.44
   * - A, code 16, 0.55 V
     - ss_hot
     - 11
     - -77.8
     - 11.75
     - -120.94
     - -123.79
     - -119.13
   * - B, code 0, 1.6 V
     - ss_cold
     - 15
     - 8.7
     - 10.12
     - -123.62
     - -144.17
     - -123.59
   * - B, code 16, 0.55 V
     - ss_cold
     - 7
     - -166.6
     - 9.73
     - -120.74
     - -118.81
     - -116.66
   * - A, code 16, 0.55 V
     - ss_cold
     - 11
     - -91.6
     - 9.75
     - -123.02
     - -123.99
     - -120.47
   * - B, code 0, 1.6 V
     - ff_cold
     - 15
     - 11.4
     - 10.38
     - -122.81
     - -141.58
     - -122.75
   * - B, code 16, 0.55 V
     - ff_cold
     - 6
     - -171.8
     - 10.11
     - -120.44
     - -118.21
     - -116.17
   * - A, code 16, 0.55 V
     - ff_cold
     - 8
     - -111.2
     - 10.12
     - -121.61
     - -121.98
     - -118.78

Range B at the hold voltage is the worst point, at -116.17 dBc/Hz at ff_cold, and there the gates' term is about as large as the tank's or larger. The gate resistors and the filter strips make 65 to 91 % of vn at every corner (gate_poly_share_pct). It follows the local gain, so it falls only when the C-V step at the hold voltage is made flatter.

Calibrated tail code
--------------------

The kvco bench first found its calibrated code by scaling the full-scale swing towards 0.525 V, while the model plan took the lowest code that reaches 0.45 V, so the two could disagree by one code. The code is now defined once, in ``tools/calibrate.py``: for a band (range, bank code, corner) it is the lowest tail code whose settled single-ended swing at vtune 0.9 V, averaged over 10 to 15 ns after the kick, is at least 0.45 V. The swing rises with the code, so a bisection finds it in four 15 ns transients. A band whose full-scale swing stays below 0.45 V fails the bench.

A plain deck cannot hand a code from one run to the next through a script, so kvco and stress are command benches. Each composes its own decks from the netlists that signoff hands it, the spice/ levels that those lack, and ``benches/fixture.spice``, and runs the search for itself. For this the level files (slitank, slitank_core) no longer include their children, and the plain decks include every cell through ``benches/circuit.spice``.

Device stress at ff_cold
------------------------

The stress bench runs range A and B at bank codes 0 (vtune 1.6 V) and 31 (vtune 0.2 V), each at its own calibrated code, and takes the largest gate-source, gate-drain and drain-source voltage of every device group over 10 to 15 ns. The switch pull-downs count with their switches and the tail's gate pull-downs with the tail. The controls group holds the control inverters of the bank and the tail and the start clamp. The table gives the largest gate-source, gate-drain or drain-source voltage (oxide) and the largest drain or source to body voltage (junction) of each group over the four bands (``make stress``, extracted core with the varactor bias, record in ``doc/records/stress_ff_cold.txt``). The row is met at 1.958 V, on the bank switches in range B code 31. Before the varactor bias it read 1.941 V; the off switch nodes now sit on the follower's vbias, which no longer rises with the supply, so an off bank switch's gate-drain voltage fell from 1.75 to 1.32 V, and the on switches' gates at the code level over vlow set the row.

.. list-table::
   :header-rows: 1

   * - Group
     - Calibrated code, oxide (V)
     - Calibrated code, junction (V)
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

Full scale is the start-up condition of the rows, and the PLL leaves it once the band is calibrated. The drain-body junctions of the pair see the supply plus the swing (up to 2.49 V at the calibrated code), as in any centre-tapped NMOS tank. The bench prints them as GROUP_vjunction_v, and no row holds them.

At the calibrated code the swing-driven stresses of the plan are far inside 1.98 V. The row was set instead by gates held at the 1.98 V code or supply level over a node that rides a few mV below ground. Two mends were made.

The first run (schematic) read 2.006 V on the pmos of an off tail transmission gate. Its gate sits at the supply while the unit's gate line, held by a 1 um pull-down, is kicked 28 mV below ground by the tail node's ripple through the unit's gate-drain capacitance. With 4 um pull-downs the line stays within 18 mV and the row read 1.995 V (schematic) and 1.996 V (extracted core). The rest was the same effect elsewhere. An on bank or range switch carries the tank's capacitor current, so its channel swings 10 to 17 mV either side of its pull-down's source (n4p from -16.8 to +9.9 mV in range A code 31, schematic). The code pins themselves peak 2 to 9 mV above 1.98 V when driven high (b4 up to 1.989 V and t3 up to 1.983 V on the extracted core), because the bench feeds them through 1 kohm and the gates couple the switches' ripple back.

The second mend puts those sources on a low rail of their own. A 250 ohm high-po piece at the foot of the vbias divider makes vlow, about 2.5 % of vdd (46 to 57 mV in the stress runs, extracted core), with a 20 um MIM to vss. The bank and range pull-downs, the bank's control inverters' nmos and the tail's gate pull-downs and inverter nmos have their sources on vlow, so every on switch channel and every low gate line stays above ground. A tail code pin driven low dips about 1 mV below ground, and with the tail inverters' pmos sources still on vdd the row read 1.982 V (stress, ff_cold, schematic), so those sources moved to vbias. At power-up the switch nodes unload the charge of their MIMs into vlow, and without help the range node read 0.553 V 5 ns after the ramp (startup, ss_hot, schematic) against the 0.1 V of the range_node row. A start clamp, a 100 um nfet from vlow to vss, now takes that charge. Its gate is pulsed by a 14 um MIM from vdd and discharged by a 22 um high-po resistor to vss, with a time constant of about 16 ns, so the clamp lets go about 15 ns after the ramp and vlow is back at 42 mV by 20 ns (a copy of the startup deck at ss_hot with start and vlow saved, extracted core).

The extracted core then reads 1.941 V, with the bank switches highest (table above, run again after the range pull-downs were widened, below). The calibrated codes at ff_cold are 7 and 9 for range A codes 0 and 31, and 4 and 7 for range B. The rows that vlow could move stay met on the extracted core, as the table shows (``signoff sim signoff/slitank.toml BENCH --corner CORNER`` and ``signoff run signoff/slitank_core.toml``, and for the figures before vlow ``make test`` in a fresh clone, 2026-12-25). range_node loses most, and keeps 20 % of margin at ss_hot. The crossings then found it missed at ss with low R and C (0.121 V, ``make crossings``), where the start clamp lets go sooner. The range pull-downs went from 4 to 6 um in the schematic and the layout script alike, which brought the node to 0.079 V there and 0.043 V at ss_hot (``signoff sim crossings/slitank.toml startup --corner ss_low_rc,ss_hot,ff_hot_low``, extracted core). Each adds about 3 fF of junction to its off node in range B.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench, corner
     - Before vlow
     - With vlow
   * - range_node (V)
     - startup, ss_hot
     - 0.031
     - 0.080
   * - range_node (V)
     - startup, ss_cold
     - 0.012
     - 0.049
   * - startup t90 (ns)
     - startup, ss_hot
     - 15.3
     - 15.3
   * - startup t90 (ns)
     - startup, ss_cold
     - 15.3
     - 15.8
   * - gm_margin, worst of 30 seeds
     - margin, ss_hot
     - 3.11
     - 3.08
   * - core_gm_margin, worst of 30 seeds
     - margin (core configuration), ss_hot
     - 3.08
     - 3.05
   * - code_settle (%)
     - codechange, ss_hot
     - 0.048
     - 0.047

Layout
------

The core is one Magic cell drawn by ``layout/slitank_core.tcl``, which sources one script a block (bank, varactor, pair, tail DAC, varactor bias), places the blocks in a column on the tank's centre line and draws the rails, the side buses and the ports. Each block script draws its devices with the kit's generators, wires them itself and hands back its bounding box and pin shapes. From the top edge, where the coil connects, the column holds the bank, the varactor, the pair, the tail DAC and the varactor bias. The core is 252.5 x 324.8 um (82009 um2, signoff's lvs figure in ``signoff run signoff/slitank_core.toml``). It was 252.5 x 238.8 um before the bias cell was drawn, and the vbias follower left it unchanged, because it fills room that the bias cell already had.

The floorplan departs from the plan in these points, each for the reason given.

- The varactor sits in the column between bank and pair rather than beside the bank, so its MIMs reach the rails without a strap across the bank's capacitor columns.
- Code, bias and supply pins leave each block at its side edges and run straight out to the core's side edges. vss and vdd join on met3 buses at both sides, vbias on a met3 line at the left and vlow on one at the right, so no wire crosses another block. Inside the tail DAC, vbias and vlow cross between the left and the right switches on a met3 and a met4 line along its bottom edge.
- The vlow MIM sits above bit 4 on the right of the bank, and the start clamp and the vlow resistor beside the fixed pair on the right, where the periphery had room.
- The pair is one row of 66 fingers at 0.44 um pitch in AABBBBAA groups with one end dummy at each end. Its halves are images of each other turned 180 degrees about the centre rather than mirrored, because mirrored gate bars would have to cross. Each gate bar runs under the drain bar of the other half, so the cross-coupling is spread along the row rather than crossing once at the line. Its tail-to-drain capacitance is 40.1 fF on each side in an extraction of the pair cell alone. The drain current from the row's far end runs about 29 um on a 2 um met2 bar, about 1.8 ohm by hand from the sheet value, in series with the pair's own current and not with the tank's.
- The bank's control inverters sit on the left only, because one inverter serves both halves of a bit. The range switch is three parallel devices of 80 fingers on the line.
- The tail DAC is a 5 x 7 grid of 8-finger slots. Each unit is a pair of slots placed point-symmetrically through the centre slot, which holds the reference diode as its own diffusion island, so every bit shares the reference's centroid. A dummy row above and below and a dummy finger at each row end form the ring.
- The varactor bias is a block of its own under the tail DAC, since no place beside the tail reference holds its 70 um filter capacitor. The capacitor sits right of the line, and the filter strips, the pfet mirror, the cascodes, the sink and the two small resistors left of it. Its replica is drawn apart and sits beside the tankp varactor in the varactor's row, between the vtune and vgate wires, in the varactor's orientation and finger length. vc and vraw reach it on met3 risers at the left, vgate rises beside them to the varactors' bias wire, and iref comes down from the tail's reference wire at the right.
- The filter capacitor is nine 23.2 um units, three by three, in the schematic and the layout alike, because the kit's generator draws units of at most 30 um. The nine hold the same 9.85 pF as one 70 um square once their edges are counted. The ten filter strips are one generator cell, joined in series on met1 at alternate ends.
- The vbias follower fills room that the bias cell had left of the filter strips and under the sink row. Its leg xm6 stands in the mirror's row just right of the mirror, with its gate contacts level with the mirror's, so that n1 crosses on one met2 track. The native replica xrepb and the follower xfol stand side by side under the leg, in the same orientation with the same 10 um fingers, and share one thick-oxide region that is more than 6 um from any thin-oxide diffusion or tap. The gate resistor xrg is one 48 um strip laid flat under the sink row. It is not split, because the kit's model gives every strip its own contact resistance, and two strips in series would extract about 0.6 kohm (1.1 %) above the schematic. vbias leaves on a met2 track at the cell's left edge for the core's vbias line, which the bank and the tail DAC share.
- The bank no longer holds the divider's top resistor. Its vbias tap stays at the top of xrbot, with the 0.8 pF MIM and the vbias line, and its vdd track still crosses the bank to the start capacitor and to the vdd buses on both sides.
- The pfet mirror is one row of 38 fingers of 2 um at L = 1 um under one gate bar. xm5's two fingers sit at the row's ends, and xm1's 20 and xm3's 14 fill the 17 shared drains between them in a pattern mirrored about the middle, with xm3 in the centre. One dummy beyond each end has its gate and both sides on xm5's drain, so it carries no current and LVS drops it.

Tank rails
----------

The rails are met4 and met5 stacked and stitched with via4, 26 um wide (x from 4 to 30 um either side of the line) and 184.6 um long from the top edge to the bottom of the pair. The kit's sheet values are 47 and 29 mohm/sq (typical) and 56 and 36 mohm/sq (high), 17.9 and 21.9 mohm/sq in parallel. End to end a rail is 0.127 ohm at typical. The tank current does not run end to end, though: most of it ends in the range-pair MIMs 14 um below the top edge and the fixed pair at 42 um, and only the pair's and the varactor's share reaches the lower half. Weighting each segment by the square of the share of the tank capacitance below it (range A code 31 at vtune 0.2 V: range pair 0.74 pF, fixed pair 0.54 pF, units 0.74 pF from 59 to 122 um, varactor 0.18 pF at 147 um, pair 0.14 pF at 179 um) gives an equivalent 36.2 um of full current, 0.025 ohm at typical and 0.031 ohm at high sheet resistance. Range B code 0 gives 36.9 um and the same values. The fixture puts 0.031 ohm in series with each coil end, which is inside the budget of 0.1 ohm a side.

Extraction and bench CPU time
-----------------------------

Magic's extraction of the drawn core holds 934 MOSFET fingers and 277 parasitic capacitors. One run of the longest bench, codechange (two 230 ns transients), on that netlist at tt took 17 min 28 s on one core (``time signoff sim signoff/slitank.toml codechange --corner tt -j 1``), against 57 s for the schematic. At that ratio the whole configuration would need about 4.5 CPU-hours, and CI would pass 30 minutes on 8 cores. The core is therefore signed off on a finger-merged extraction of the same layout through its ``extracted`` key. ``make extracted`` runs ``signoff extract`` and ``tools/merge_fingers.py`` after the layout, which turns fingers with the same model, gate, body, length, finger width and drain-source net pair into one device with nf set and the junction areas and perimeters of each net summed. Every parasitic capacitor stays, and the 934 fingers become 62 devices. The same codechange run took 63 s, and a whole ``signoff run signoff/slitank.toml -j 6`` took 4 min 4 s. With the tuning and agreement benches, the vlow rail and the start clamp, the drawn core holds 954 fingers in 63 merged devices, and ``.ci/run`` in a fresh clone took 16 min 9 s on 8 cores, of which the main configuration's rows took 579 s and its faults 314 s (2026-12-25). Merged fingers share one mismatch draw, as the schematic's did, where separate fingers would have averaged it. With the varactor bias the drawn core holds 1033 fingers in 72 merged devices, and with the vbias follower 1043 fingers in 75 (``make extracted``). With the bias, pushing and the noise at the hold voltage added, ``.ci/run`` in a fresh clone with an empty HOME took 23 min 24 s on 8 cores, of which the main configuration's rows took 1022 s and its faults 308 s (2026-12-25).

The core's own configuration (``signoff/slitank_core.toml``) keeps signoff's finger-level extraction, because its one bench is an .ac run. Its margin row and the main configuration's read the same condition on the two netlists: 3.08 on the finger-level extraction and 3.11 on the merged one, worst of 30 seeds at ss_hot, before vlow (``make test`` in a fresh clone, 2026-12-25). With the varactor bias they read 2.95 and 2.97 in the last ``make test`` (2026-12-25).

Two things were seen while moving the benches onto the extraction. A deck that probes ``v(xdut.xcore.xbank.rangep)`` found no such vector, because the extracted core is flat (the net is ``xbank_rangep``) and the decks reach the core through the slitank level, so the startup and codechange decks name the extracted net. The ``netlist`` column of signoff's ``values.csv`` reads ``schematic`` for every figure of ``signoff/slitank.toml``, although each run's ``cells.spice`` holds the merged extraction with its 277 capacitors. Figures in the README were checked against those files.

Fixed MIM retrim
----------------

The first extraction put about 0.29 pF more on the tank than the schematic without wire loads, against the 0.04 pF of the old estimate. Per side it adds 95 fF to ground, 51 fF across the tank, 50 fF to the tail plate, 47 fF to the varactor gate and 200 fF to the bank's own switch nodes, mostly from the rails and the top-plate straps over the bottom plates. A small-signal .ac of the range ends by hand (tank admittance through a differential probe at full-scale tail, resonance where its imaginary part crosses zero; range A code 31 at 0.2 V and code 0 at 1.6 V, range B likewise) gave range B's top at 2.971 GHz at ss_hot. Removing 0.21 pF at typical balances range B's top at ss_hot against range A's bottom at ff_cold, so the fixed pair went from 11.5 to 8.9 um in the schematic and the layout script alike. The spans of the extracted core (finger-merged) are then:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range A (GHz)
     - Range B (GHz)
   * - tt
     - 2.287 to 2.755
     - 2.613 to 3.385
   * - ss_hot
     - 2.173 to 2.639
     - 2.494 to 3.278
   * - ff_cold
     - 2.412 to 2.881
     - 2.742 to 3.497

Range B's top keeps 2.8 % above 3.19 GHz at ss_hot and range A's bottom 1.6 % below 2.45 GHz at ff_cold in this small-signal view. The range rows themselves are the model's, at the swing, and stay pending until the model exists.

Oscillator model
----------------

The model (``model/slitank.va``) holds the phase in cycles on an internal node and integrates the frequency of the architecture's equations through ddt. Its parameters belong to one band and one tail setting, and the tuning and agreement benches fit them from their own block runs of the extracted core at the corner they run at (``tools/modelfit.py``). Neither bench reads a file of the other.

- The coil and the bank come from one deck of .ac runs with the tail off at vtune 0.9 V. A differential probe reads the core's admittance at 2.8 GHz for each of the 64 codes, and a probe across the coil gives its inductance and series resistance, rails included. A least-squares fit of a base, the range step and the five bit weights to the 64 capacitances leaves at most 0.5 fF of residual at every corner.
- The swing per tail code comes from the calibration of ``tools/calibrate.py`` at bank codes 0 and 31 of each range, plus a run at full scale. Each band's table is linear in the code through the measured points and zero, and a band between the two ends takes a table interpolated linearly in 1/C, because the tank's parallel resistance, which sets the current-limited swing, goes as 1/C.
- The capacitance that depends on the swing (pair, buffer input and varactor) comes from driven-sine transients. The bench drives the tank nodes of the core in antiphase at 2.8 GHz with the tail on, at seven vtune points from 0.2 to 1.6 V and at amplitudes on a 0.2 V grid that bracket the running swings, once with the tail at full scale and once at the mean of the four calibrated codes. The fundamental quadrature current over whole cycles from 2.3 to 5 ns gives C. A tanh curve in vtune is fitted at each amplitude, and the model interpolates the curve's four terms linearly in amplitude between the two grid points around the band's swing. The driven tail code nearest the band's own is used, because the pair's capacitance follows its current.
- Three driven runs at the mean full-scale swing give the range step and the whole-bank step at large signal, and the .ac bit weights are scaled to that bank step. At tt the large-signal range step was 0.5519 pF against 0.5543 pF by .ac, and the bank step 0.6289 against 0.6299 pF.

The varactor's minimum cannot be told apart from the fixed capacitance in these fits, so cv_min is zero and c0 holds both. The amplitude that the model uses is the table's swing of the band at its tail code. It does not solve for the swing from the tank loss.

The tuning bench runs the model over the 32 codes of each range at vtune 0.2 and 1.6 V, at full scale and at each band's calibrated code, all in one transient of one deck with an instance a case. The agreement bench runs 12 transients of the extracted core with the coil, 20 ns each, and takes the frequency from the zero crossings after 10 ns. It compares them with the model at the same codes, fitted as the tuning bench fits it.

The first run of the model rows at every corner (``signoff sim signoff/slitank.toml tuning agreement --corner ss_hot,ss_cold,ff_cold -j 3`` and the same at tt, extracted core) met every row but range_a_low, which read 2.4507 GHz at ff_cold against at most 2.45 GHz. That is range A's bottom at the calibrated code, where the smaller swing leaves less of the pair's and the varactor's capacitance on the tank than at full scale (2.4293 GHz). Range A's top at ss_hot had 4.2 % to spare (2.6564 GHz) and range B's top 1.8 % (3.2475 GHz), so range A alone sat too high. The range pair's MIMs went from 27 x 27 um to 27 x 29.5 um, lengthened downwards in the layout script, which adds about 65 fF to range A only. Range B's top moved by less than 0.3 %, because the off switch's capacitance in series keeps the MIMs out of range B. The rerun (``signoff sim signoff/slitank.toml tuning --corner ff_cold,ss_hot -j 2``, extracted core) read range A's bottom at 2.4153 GHz at ff_cold and its top at 2.603 GHz at ss_hot, and range B's top at 3.2402 GHz at ss_hot.

The tuning bench also prints the model's C-V centre of every band at its calibrated swing (centre_v), v0 + v0_slope (A - aref) at the band's table swing A, which the project row varactor_centre holds within 0.45 to 0.65 V. With the bias cell on the schematic it read 0.5234 to 0.5299 V at tt and 0.4525 to 0.4600 V at ff_cold (``signoff sim signoff/slitank.toml tuning --corner tt`` and ``--corner ff_cold``, both ``--schematic``). The lowest is range B's code 19 at ff_cold, the first code after a calibrated-code step, where the swing is largest, and it keeps 2.5 mV to the row. The fast corner takes low R, which lowers vc and with it the centre.

The first whole run of CI with the bank fault planted (bank MSB of 32 units) did not catch it. At ss_hot the doubled MSB put range A's code 31 at a full-scale swing of 0.4127 V, below the 0.45 V of the calibration, and ``tools/calibrate.py`` stopped the tuning bench there, so code_overlap had no figure at that corner instead of a failing one. A band that cannot reach 0.45 V has no lower code to offer, so the calibration now gives it full scale and prints a comment line that says so. The shortfall itself is held by a project row, calibration_reach, on the full-scale swing of bank codes 0 and 31 of each range in the tuning bench (at least 0.45 V). The design's lowest such swing is 0.531 V, at range A code 31 at ss_hot.

Varactor bias
-------------

The varactor gates take vgate from ``spice/slitank_bias.spice`` through their 20 kohm resistors. A copy of the tail's reference diode sinks 100 uA from an lvt pfet diode, whose mirror feeds a 70 uA direct leg and a 10 uA replica leg into the centre resistor (res_high_po, 6.3 um, about 6.8 kohm), whose top is vc. The replica leg enters vc through an nfet_01v8 of the varactor's length, diode-connected with its source on vc and its body on vss, and its gate-drain node, filtered, is vgate. At vtune = vc the varactor device then sees the replica's own gate-source voltage, so the C-V step sits at vc plus an offset that does not follow the supply.

The sink, the direct leg and the replica leg are each cascoded. The plan left the replica leg plain to save headroom, but with a plain leg vgate moved by 48 to 53 mV/V between the corner's supply and 0.1 V inside (bias bench deck at two supplies, schematic), because the leg's output conductance drives the replica directly. Its cascode is one finger pair of the direct leg's cascode.

The centre resistor was first 5.8 um (about 6.2 kohm), which put the lowest C-V centre at 0.4525 V at ff_cold on the schematic, 2.5 mV inside the varactor_centre row. The fast corner takes low R, which lowers vc and with it the centre. At 6.3 um the extracted core reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - C-V centre (V)
     - vgate (V)
     - Settling (us)
   * - tt
     - 0.5609 to 0.5662
     - 1.1706
     - 45.3
   * - ss_hot
     - 0.6221 to 0.6262
     - 1.2130
     - 58.0
   * - ss_cold
     - 0.5716 to 0.5762
     - 1.2547
     - 54.3
   * - ff_cold
     - 0.4833 to 0.4899
     - 1.1246
     - 34.1

The centre is the model's, over every band at its calibrated swing (``signoff sim signoff/slitank.toml tuning`` at each corner). vgate and its settling time to within 0.1 % of final come from the bias bench, which runs the bias cell alone from the supply ramp for 150 us with the two gate networks as its load (``signoff sim signoff/slitank.toml bias`` at each corner). Both are from the extracted core (finger-merged). The filter (ten 50 um res_high_po strips, about 0.55 Mohm, into 9.85 pF) sets the settling, so a band-select search starts no earlier than 100 us after the supply.

vgate's supply dependence misses its 20 mV/V budget at three corners. Copies of the bias bench's deck at the corner's supply and 0.1 V inside (extracted core, read at 145 to 150 us) give 21.5 mV/V at tt, 66.0 at ss_hot, 49.4 at ss_cold and 16.0 at ff_cold. At 1.62 V the replica leg's cascode has only about 0.09 V across it at ss_cold (d5 at 1.345 V, vgate at 1.255 V) and sits in triode, so the replica's current follows the supply. vc itself moves by 33 mV/V at ss_cold and 40 mV/V at ss_hot, of which about 5 mV/V comes from the bench's 1 Mohm beside the reference source. The budget exists for the pushing row. Times the gain from the gates' level at the hold voltage (noise bench, below), these figures give a vgate term of about -2 (A) and -3 (B) MHz/V at tt, as measured below, and of about -5 (A) and -8.5 (B) MHz/V at ss_hot and ss_cold (an estimate, the bias bench's figure times the noise bench's Kg). The other terms are positive there, and the pushing row holds at every corner. It stands as a departure from the budget, not as a row, and is listed in the review table.

vbias follower
--------------

With vgate on the bias cell, vbias still came from the divider at 0.7 vdd, and range B's pushing missed the row on the schematic: +26.3 MHz/V at tt, +24.8 at ss_hot, +21.9 at ss_cold and +23.4 at ff_cold (range A +0.8 to +3.6). Copies with vbias held at its value at the corner's own supply read +2.9, -2.1, -3.4 and +1.8 MHz/V in range B, so the off switch nodes on vbias made most of it. The extracted core before the follower read +13.2 at tt, +10.3 at ss_hot and +12.2 at ff_cold in range B and +4.7, +1.2 and +3.5 in range A (pushing bench, extracted core).

vbias now comes from a source follower in the bias cell. A 21 uA leg of the bias cell's mirror feeds a diode-connected replica on a 48 um res_high_po, and the follower, three replica fingers, puts vbias near the resistor's top. The follower carries the vlow divider's 153 to 159 uA, about 5.2 uA/um against the replica's 2.1 uA/um, so vbias sits 7 to 73 mV above the resistor's top: 1.064 V at tt, 1.173 V at ss_hot, 1.107 V at ss_cold and 0.920 V at ff_cold (.op of copies of the bias bench's deck at each corner, supply held, extracted core, 2026-12-25). Both are native nfet_03v3_nvt, because their threshold near 0 V leaves the follower's gate below the supply, 0.40 V under it at its closest (ss_cold, 1.62 V). The follower's output resistance of a few hundred ohm holds vbias through a code change better than the divider's 4.2 kohm tap did, and the divider's lower part still sets vlow. In the pushing bench's runs at tt, range A, vbias reads 1.0637 V at 1.8 V and 1.0767 V at 1.9 V, 130 mV/V against the divider's 700 mV/V.

Preset vgate
------------

vgate takes 34 to 58 us to settle, while the startup and whole benches run for tens of nanoseconds from the supply ramp. In them the gates sit far below their final level, so they judge start-up and output with the varactor nearer its low-capacitance end. ``make preset`` runs bias, startup and whole at ss_hot from the slow vgate, then copies of the startup and whole decks with vgate forced at the operating point to the bias bench's final value, 1.2130 V (``preset/slitank.toml``, extracted core, record in ``doc/records/preset_ss_hot.txt``).

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot
     - Slow vgate
     - vgate preset
   * - startup t90, range A code 31 (ns)
     - 16.37
     - 15.96
   * - startup t90, range B code 0 (ns)
     - 14.61
     - 15.40
   * - whole, buffer output, range A (mV)
     - 648.8
     - 649.5
   * - whole, buffer output, range B (mV)
     - 657.0
     - 659.1
   * - whole, supply power, range A (mW)
     - 16.01
     - 16.01
   * - whole, supply power, range B (mW)
     - 15.99
     - 15.98
   * - whole, frequency, range A (GHz)
     - 2.3711
     - 2.3277
   * - whole, frequency, range B (GHz)
     - 2.8347
     - 2.7681

Start-up, output and power hold within 0.8 ns, 2.1 mV and 0.03 mW, and every row is met either way. The frequencies are not: the whole bench reads them 20 to 40 ns after the ramp, with the gates low, 1.9 % (A) and 2.4 % (B) above the settled values. No row judges the whole bench's frequency, and the tuning, kvco, pushing and agreement benches start from the operating point, where vgate is settled.

Supply pushing at the hold voltage
----------------------------------

The pushing bench runs bank code 16 of each range at vtune 0.55 V with the tail code calibrated once at the corner's own supply and held, at that supply and 0.1 V inside the supply range, each run from the operating point with a kick and read 280 to 300 ns later (``signoff sim signoff/slitank.toml pushing`` at each corner, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Range A (MHz/V)
     - Range B (MHz/V)
     - Tail codes A / B
   * - tt
     - 1.8, 1.9
     - +3.02
     - +4.61
     - 9 / 7
   * - ss_hot
     - 1.62, 1.72
     - -0.38
     - +0.94
     - 11 / 8
   * - ss_cold
     - 1.62, 1.72
     - -0.54
     - +3.66
     - 11 / 7
   * - ff_cold
     - 1.88, 1.98
     - +2.06
     - +4.52
     - 8 / 6

The first drawn core, with the gates and the off switch nodes on the divider, read -57.6 and -83.4 MHz/V at tt.

The terms at tt come from copies of the bench's 1.9 V decks with one quantity held at its 1.8 V value in each. A voltage source holds vgate or vbias inside the core. The tail is held by scaling the reference to 0.9898 (A) and 0.9908 (B) of 100 uA, with vgate and vbias held at their own 1.9 V values, which brings the tail current back to within 0.06 % of its 1.8 V value. A sensing source between the pair's common source and the tail DAC reads it. A term is the frequency at 1.9 V less that of the copy, and the rest comes from a fourth copy with all three held.

.. list-table::
   :header-rows: 1

   * - Term
     - Range A (MHz/V)
     - Range B (MHz/V)
     - Budget (MHz/V)
   * - vgate (20.9 mV/V in these runs)
     - -2.01
     - -3.05
     - 3
   * - off switch nodes on vbias (130 mV/V)
     - +0.52
     - +2.42
     - 12
   * - tail (+0.50 and +0.36 mA/V)
     - -0.34
     - -3.71
     - 5
   * - rest, all three held
     - +4.89
     - +9.00
     - 10
   * - total, pushing bench
     - +3.02
     - +4.61
     - within +/-20

The terms and the rest add to the total within 0.05 MHz/V. Range B's vgate term is 0.05 MHz/V over its budget of 3 MHz/V, because vgate moves by 20.9 mV/V in these runs against 20 mV/V (see Varactor bias). The rest is now the largest term and keeps within its budget. It was not split further. The architecture's budget puts it mostly on junctions whose reverse bias follows the centre tap.

Crossings
---------

``make crossings`` runs margin, swing, kvco, startup, buffer, whole and bias at the crossings that the specification's ranges allow, from ``crossings/slitank.toml``, which adds three corners to the project's configuration: ff_hot_low (ff, 1.62 V, 85 C, low R and C), ss_low_rc (ss, 1.62 V, 85 C, low R and C) and ff_high_rc (ff, 1.98 V, -40 C, high R and C), beside ss_cold. Every row runs at every one of them. The run on the drawn core with the varactor bias (finger-merged extraction, 2026-12-25, record in ``doc/records/crossings.md``) gave these worst values. The run before the range pull-downs were widened missed range_node at ss_low_rc (0.121 V, see Device stress at ff_cold); the run before the varactor bias read 19.84 mW of power at ff_high_rc and met every other row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - kvco
     - 30 to 120 MHz/V
     - 40.4 to 77.0 MHz/V
     - ss_cold
   * - startup
     - at most 20 ns
     - 16.4 ns
     - ss_cold
   * - gm_margin, 30 seeds
     - at least 2
     - 3.69
     - ss_cold, seed 19
   * - swing
     - at least 0.4 V
     - 0.556 V
     - ss_cold
   * - buffer_out
     - at least 300 mV
     - 496 mV
     - ff_hot_low
   * - oscillates
     - at least 300 mV
     - 513 mV
     - ss_low_rc
   * - range_node
     - at most 0.1 V
     - 0.068 V
     - ss_low_rc
   * - vgate_settle
     - at most 100 us
     - 58.1 us
     - ff_high_rc
   * - power
     - at most 19 mW at typical
     - 20.20 mW
     - ff_high_rc

Power is the one miss. The specification sets it at typical, and at 1.98 V it follows the supply, because the tail is a mirror of the fixed 100 uA reference. Between the run before the varactor bias and this one, which differ by the bias cell and the vbias follower, the power there rose by 0.36 mW. It stands in ``signoff/pending`` as crossing_power. The same run on the schematic before the core was drawn (and before the fixed pair's retrim) read 19.83 mW there and met every other row. signoff's table marks each row "on the schematic" in all these runs, for the reason given under Extraction and bench CPU time.

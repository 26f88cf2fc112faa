Design notes
============

Each entry is a failure met while building the oscillator, with its cause and its fix. Figures come from ``signoff sim signoff/slitank.toml BENCH --corner CORNER`` on the schematic unless stated otherwise.

Ports
-----

The bank makes vbias and the varactor uses it, so slitank_bank has a vbias port, and slitank_core has an nbias port that carries the tail cell's buffer bias to the buffer. The architecture's port lists leave both out. The buffer bias leaves the reference through 2 kohm, so the pair's tail ripple, coupled back through the DAC gates, stays off the buffer's tail.

Starting the frequency benches
------------------------------

The frequency benches (kvco, swing, codechange, noise) start from the operating point and a differential kick of 20 mA for 100 ps, which leaves about 1 V across the tank, close to the running swing. An .ic on the tank nodes would do the same for the tank, but it would also move the switch nodes and varactor gates behind their MIMs away from their bias, and those settle through the bias resistors over tens of ns.

Tank capacitance
----------------

The first bank used a 4.5 um unit MIM, a 28 um range-pair MIM and a 9.3 um fixed pair. A small-signal .ac of the whole circuit at tt, run by hand outside the benches (tank admittance through a differential probe, resonance where its imaginary part crosses zero, schematic), gave a bank span of 0.58 pF against the 0.64 pF of the budget, a range-pair step of 0.66 pF against 0.61 pF, and range B's top at 0.89 pF against 1.077 pF. The unit's off-state capacitance had been taken as a fifth of its on-state value, and the large switch's junctions were larger than estimated. The unit became 4.73 um, the range-pair MIM 27 um and the fixed pair 11.5 um, which puts range A at 2.276 to 2.749 GHz and range B at 2.625 to 3.434 GHz in the same .ac at tt, against 2.28 to 2.74 and 2.63 to 3.43 GHz.

Margin bench
------------

The margin bench first found no tank loss. A ``meas ... at=fa`` after ``reset`` refers to a vector of the previous plot, which the new plot no longer holds, so the measure found nothing. The resonant frequency and the conductance with the tail on are now carried across the re-run in control variables.

Control-language string tests
-----------------------------

The kvco bench first looped over the range names and tested ``if $range = a``. The ngspice control language compares numbers, so it read ``a`` as a vector and stopped. The loop now runs over the range bit and sets the name from it.

Swing bench and the planted tail fault
--------------------------------------

The first swing bench held vtune at 0.9 V for all three bank codes. It read 0.556 V at ss_hot, and the planted tail fault (tail MSB of 4 units) still gave 0.406 V, so the fault was not caught. The row holds over the whole of range A, and the lossiest tank is code 31 at vtune 0.2 V, which the bench had left out. The bench now runs code 0 at 1.6 V, code 16 at 0.9 V and code 31 at 0.2 V. It reads 0.543 V at ss_hot on the design and 0.394 V with the fault.

Bank bias after a code change
-----------------------------

The code-change bench switches range A code 31 to range B code 0 at 20 ns, at ss_cold. Its first form compared the frequency 100 ns after the change with the frequency 380 ns after it. With 1 um lvt pull-ups in the control inverters, 20 kohm on the range-pair nodes and a 20 kohm vbias divider, the range-pair node was still at 0.17 V 90 ns after the change (1.10 V settled), and the frequency was 0.76 % off 100 ns after it. Two effects held the nodes down. An off node rides on about 0.8 of the tank swing, so while its DC level is low its junctions conduct on the negative peaks and clamp it near ground until the bias current outgrows the rectified current. The divider, with 4.2 kohm at its tap, drooped from 1.12 to 0.84 V while it charged about 8 pC into the switched nodes, and the varactor gates followed it.

The range-pair nodes now take 5 kohm from a 12 um lvt pull-up, bits 3 and 4 have 2 and 4 um pull-ups, and the divider is 10 kohm with a 0.8 pF MIM at its tap. The node reaches 1.089 V 190 ns after the change. The 5 kohm resistors load the tank only in range B, where the range switch is off and the margin is largest. The divider adds 90 uA.

A copy with standard pfet_01v8 pull-ups showed that the bench's first form could not see a slow drift, because its reference window had not settled either: it read 0.043 % while the node was still at 0.25 V 380 ns after the change. The reference became a second run that starts range B code 0 from its operating point, measured 10 to 20 ns after its kick.

That reference was still wrong. With the row run at every corner instead of ss_cold alone, ff_cold read 0.105 % although the range-pair node had settled, and the from-rest run itself fell from 3.4633 to 3.4613 GHz within its first 20 ns. Once the tank swings, the bias network behind the MIMs takes about 100 ns to settle in any run. The from-rest run now lasts 230 ns like the change run, and both are measured from 220 to 230 ns, so only the code change differs. The row now holds at every corner. The design reads 0.018 % (tt), 0.034 % (ss_hot), 0.031 % (ss_cold) and 0.005 % (ff_cold), and the pfet_01v8 copy 1.46 % at ss_cold (``signoff sim signoff/slitank.toml codechange`` at each corner, schematic, before the latch-load change below).

Divider latch load
------------------

The latch load first had 3 um latch pairs. A hand run of the buffer bench at tt with the latch outputs saved showed the copy sitting balanced (0 V differential on the slave), so it loaded the buffer as an idle latch rather than a running divide-by-two. The pairs lacked the loop gain to regenerate at 0.3 mA into 600 ohm. With 8 um pairs the slave output toggles at 1.592 GHz from a 3.19 GHz clock in the same run, with no initial condition.

Noise estimate
--------------

ngspice gives the kit's res_high_po no thermal noise in .noise, because its resistance is a voltage-dependent expression. In a .noise run by hand at tt, a 20 kohm res_high_po alone gave an output noise of zero, where a plain 20 kohm resistor gave 18.2 nV/rtHz. The poly resistors (bank and varactor bias, range-pair bias) carry about an eighth of the tank loss in range B by hand estimate, so the Leeson estimate of the noise bench is optimistic by about 0.5 dB for that reason alone. It also takes the devices' noise at the operating point, where the pair conducts half the tail current on each side, instead of the switched pair of the running oscillator.

Bench CPU time
--------------

The kvco bench has up to six 15 ns transients in each range (full scale at both tune ends, up to two calibration runs, the calibrated code at both tune ends). One run at ss_cold took 56 s on one core, measured with ``time signoff sim signoff/slitank.toml kvco --corner ss_cold`` (signoff runs ngspice on one thread). The code-change bench, two 230 ns transients with 5 ps steps, took 57 s at ss_cold measured the same way, and is now the longest. A whole ``signoff run`` with 8 workers took 92 s for the spec check and 21 s for the faults check, well inside the 30 minutes that CI aims at on 2 cores.

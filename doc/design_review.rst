Design review
=============

The plan was reviewed against the specification before design work began, by hand calculation only. A second reading of the plan raised two more cases (SR1, SR2). The layout and model plan was reviewed once the whole circuit ran on the schematic (DR10 to DR13), the stress bench raised one more case (SR3), the crossings one more (SR4), the datasheet's Kvco curve one more (SR5), the bias bench one more (SR6), and the plan for the varactor bias and the band-select search nine more (DR14 to DR22), which were reviewed by hand calculation and against runs of the first drawn core at the hold voltage, and a start-up run with capacitance added at iref one more (SR7). Each case below was worked through the plan, and each holds a fix and the bench or part that covers it. Where that part is not built yet, the case stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Start-up at ss_hot, range A, code 31, full-scale tail. The supply ramp couples on-state switch nodes up through their MIMs, and the 20 kohm off-state bias alone takes 20 to 60 ns to pull them down, so the tank starts in the wrong band and t90 exceeds 20 ns.
     - high
     - An nfet_01v8 pull-down on every switch node, gated by its control bit (6 um on the range pair, 1 um on bits 3 and 4, minimum below). res_high_po sets the off-state bias only. t90 is the last entry of the envelope into +/-10 % of its final mean, with the kick at 5 ns.
     - startup bench at every corner (row startup), which also prints the range-pair switch-node voltage 5 ns after the ramp (project row range_node, at most 0.1 V); whole bench (rows oscillates, oscillates_typ).
   * - DR2
     - gm_margin at ss_hot, range A code 31: a 64 um pair gives a ratio of about 2.0 before mismatch.
     - high
     - Pair W = 128 um (32 x 4 um) at L = 0.15 um. The extra capacitance comes out of the fixed MIM.
     - margin bench, ss_hot, 30 seeds (row gm_margin); startup at ss_hot.
   * - DR3
     - ff_cold, range B code 0, full-scale tail: about 1 V single-ended swing puts 2.7 V across a DC-coupled varactor and an off switch biased at vdd.
     - high
     - Varactor gates AC-coupled through cap_mim_m3_1 and biased at vbias (about 0.7 vdd). Off-state switch nodes biased at vbias from inverters supplied by vbias. The tail code is the amplitude calibration, with a datasheet table of the code that holds 0.45 to 0.6 V.
     - stress bench at ff_cold (project row stress, at most 1.98 V at the band's calibrated code) and ``make stress`` for the full-scale values.
   * - DR4
     - A tail MSB short by one finger or one unit moves no row, so a planted fault of that size is never caught.
     - medium
     - The planted tail fault builds the MSB from 4 units instead of 8, which lowers the ss_hot swing below 0.4 V.
     - faults check of ``signoff run`` (fault tail_msb_short, fails spec:swing).
   * - DR5
     - A configuration of kind models has no DRC or LVS, and leaf blocks alone leave the tank rails between blocks unextracted.
     - medium
     - The core is drawn as one Magic cell, listed with its layout, with its own configuration of kind analog.
     - ``signoff/slitank_core.toml`` (DRC, LVS, LEF, row core_gm_margin on the extracted core, the layout fault pair_gate_to_drain); every bench of ``signoff/slitank.toml`` simulates the extracted core.
   * - DR6
     - Cap corners move a bank unit +16/-15 % and ss raises junction capacitance 15 %, so range B's top at ss_hot lands near 3.187 GHz.
     - medium
     - Typical spans widened to 2.28 to 2.74 GHz (A) and 2.63 to 3.43 GHz (B), bank span 0.64 pF.
     - tuning bench at every corner (rows range_a_low to range_b_high and code_overlap, at full scale and at each band's calibrated code); kvco and whole on transistors at every corner; after the first extraction, a hand .ac of the range ends on the extracted core and the fixed pair's retrim (design notes).
   * - DR7
     - The model's frequency leaves out the coil's series resistance and the swing dependence of the pair and varactor capacitance, about 1 % together.
     - medium
     - f = sqrt(1/(L C) - (Rs/L)^2)/(2 pi), with the core's capacitance tabulated against amplitude from a driven-sine run.
     - agreement bench at every corner (row model_agreement), which compares the model with transients of the extracted core at codes 0, 16 and 31 of each range, at full scale and at the calibrated code.
   * - DR8
     - About 80 minutes of CPU for the plan's transients, 40 minutes on 2 cores.
     - medium
     - Frequency benches start from the operating point with a kick and measure 20 cycles after 5 ns. swing runs at ss_hot only.
     - timed single-core run of the longest bench in the design notes; per-bench times in the sign-off report.
   * - DR9
     - A kick at the end of the ramp decays before the tail current is up.
     - low
     - The kick comes at 5 ns, while the tail current is still rising. t90 still counts from the ramp. The bias line's 4 ns settling budget is not met, and the startup row is met all the same.
     - startup bench at every corner.
   * - SR1
     - kvco ran at full-scale tail only. At the calibrated swing (0.45 to 0.6 V) the varactor channel is on for more of the cycle, so the gain in operation is higher than at full scale and could pass 120 MHz/V in range B at ff_cold.
     - medium
     - kvco also runs at the calibrated tail code of each range, found in the bench from the full-scale swing and corrected at mid tune. At ff_cold the range B gain rises from 84 to 95 MHz/V at the calibrated code (kvco bench at ff_cold in ``signoff run``, schematic), so the case holds in direction, and the gain stays inside the kvco row.
     - kvco bench at every corner, four values each (row kvco).
   * - SR2
     - After a change from range A code 31 to range B code 0 at ss_cold, the switched-off nodes charge towards vbias through pull-ups with almost no overdrive. With standard pfet_01v8 pull-ups the range-pair node is still at 0.07 V 200 ns after the change, and the frequency is 1.49 % low (codechange bench at ss_cold on a copy with pfet_01v8, schematic; 1.46 % against the bench's present reference). No other bench changed a code.
     - medium
     - pfet_01v8_lvt pull-ups in the control inverters (12 um on the range pair, 4 and 2 um on bits 4 and 3), 5 kohm bias resistors on the range-pair nodes and a 10 kohm vbias divider, since replaced by the bias cell's native follower, which holds vbias from a few hundred ohm. The settling time after a code change is specified as 200 ns to within 0.1 % of the frequency of the same code run from rest over the same time.
     - codechange bench at every corner (project row code_settle, at most 0.1 %).
   * - DR10
     - Magic's extraction keeps every gate finger, so the core's 61 MOSFET instances become about 800 and a transient of the extracted core costs several times the schematic's. The CPU budget of CI is then unknown.
     - high
     - One extracted run of the longest bench is timed before the budget is set. Where CI would pass 30 minutes on 8 cores, the core is signed off on a finger-merged extraction of the same layout.
     - the timed run in the design notes; the per-bench times of ``signoff run``.
   * - DR11
     - One calibrated tail code per range cannot hold the swing between 0.45 and 0.6 V across a range, because the tank's parallel resistance rises as f^2, and range B code 0 at ff_cold would then swing about 0.77 V and stress the off switch nodes.
     - high
     - The calibrated code is set per band: for each range, bank code and corner, the lowest tail code whose settled single-ended swing at vtune 0.9 V is at least 0.45 V.
     - stress bench at each band's own calibrated code; kvco at the calibrated code of bank code 16; tuning and agreement at every band's calibrated code.
   * - DR12
     - The kvco bench rounded towards 0.525 V of swing while the model plan took the lowest code reaching 0.45 V, so the gain at the datasheet's code was never simulated.
     - medium
     - One definition in one tested script, ``tools/calibrate.py``, which every bench that needs the code runs for itself.
     - ``tests/test_calibrate.py``; kvco, stress, tuning and agreement print the codes they used.
   * - DR13
     - Extraction is capacitance only, so no figure carried the tank rails' resistance, and a rail drawn too narrow would go unseen.
     - medium
     - The rail resistance is computed from the drawn widths and lengths and the kit's sheet values (design notes), and the bench fixture puts it in series with each coil end.
     - every bench through ``benches/fixture.spice``.
   * - SR3
     - ff_cold at the calibrated code: the off tail units' gates sit on 1 um pull-downs, and the tail node's ripple kicks them 28 mV below ground, which puts 2.006 V across the pmos of each off transmission gate (stress bench, schematic).
     - low
     - 4 um pull-downs hold the gates within 18 mV of ground, which left the row at 1.996 V (extracted core), because every gate driven at the code's 1.98 V level saw its own channel ripple of 10 to 17 mV below ground. The pull-downs and the control inverters' nmos now have their sources on vlow, about 2.5 % of vdd, with a start clamp that takes the switch nodes' charge at power-up, and the row read 1.941 V; with the varactor bias it reads 1.958 V (``make stress``, extracted core, design notes).
     - stress bench at ff_cold (project row stress).
   * - SR4
     - ss with low R and C (1.62 V, 85 C): the start clamp on vlow lets go sooner, and the range-pair node read 0.121 V 5 ns after the ramp against the 0.1 V of the range_node row (``make crossings``, extracted core).
     - medium
     - Range pull-downs widened from 4 to 6 um, which brought the node to 0.079 V at that crossing and 0.043 V at ss_hot (startup bench, extracted core).
     - startup bench at every corner (project row range_node); ``make crossings``.
   * - SR5
     - The kvco row judges the average gain over 0.2 to 1.6 V only. The model's local gain at tt peaks near vtune 0.6 V at 282 MHz/V in range B code 0 and falls below 10 MHz/V above about 1.3 V, where the varactor channel is off (``make plots``, slope of the tuning map), so a PLL that sizes its loop for the average gain can see ten times more or less.
     - medium
     - None in the oscillator, because every row is met and the curve depends on where the varactor gates sit (vbias). The datasheet gives Kvco against vtune at codes 0, 16 and 31 of each range and asks the PLL to hold vtune between about 0.3 and 1.0 V after band selection.
     - ``make plots`` (record ``doc/records/kvco_tt.txt``); kvco bench at every corner for the average.
   * - SR6
     - vgate's supply dependence, between the corner's supply and 0.1 V inside, at ss_hot and ss_cold. At 1.62 V the replica leg's cascode sits in triode with about 0.09 V across it, so vgate moves by 66.0 mV/V at ss_hot and 49.4 mV/V at ss_cold against a budget of 20 mV/V (21.5 at tt, 16.0 at ff_cold; copies of the bias bench's deck, extracted core). vgate's own noise at 1 MHz read about 5.2 nV/rtHz at tt on the schematic, and on the extracted core 5.78 at tt, 5.06 at ss_hot, 5.01 at ss_cold and 6.71 nV/rtHz at ff_cold (.noise of vgate on copies of the noise bench's range B code 16 deck), against 5 nV/rtHz.
     - low
     - None in this design; both budgets stand as unmet figures in ``signoff/pending`` (vgate_supply, vgate_noise). The budgets serve the pushing and phase-noise rows, and both are met at every corner with margin (pushing at most +4.61 MHz/V against 20, phase noise at the hold voltage at most -116.17 dBc/Hz against -110). The vgate term is estimated at about -8.5 MHz/V in range B at the slow corners, where the other terms offset it. More cascode headroom would need a lower vgate, which the C-V centre fixes. A larger filter capacitor would bring the noise under its budget, at the cost of vgate_settle (58 us at worst against 100).
     - pushing bench and noise bench at every corner; the figures in the design notes, Varactor bias.
   * - SR7
     - 0.2 pF at iref, ss_hot, mismatch, kick at the end of the ramp. The tail gates charge later and t90 exceeds 20 ns.
     - low
     - None in the circuit. The datasheet's reference adds no capacitance at iref.
     - startup bench at every corner.
   * - DR14
     - Range A at ss_hot, target 2.5 GHz. A search that keeps the highest bank code whose count reaches the target locks up to one whole bank step below the hold voltage, outside 0.35 to 0.75 V, because the varactor's travel from 0.35 to 0.55 V exceeds a bank step by only 0.5 count there (model of the first drawn core).
     - high
     - A bit is kept where the count reaches the target less about half a bank step (a module parameter), one synchronised enable gates both ends of the count window, and the search row runs at every corner's fit. Not built yet: it comes with the band-select logic.
     - search bench at every corner (locked row bandsel_search), pending with the logic (``bandsel_logic`` and the bandsel rows in ``signoff/pending``).
   * - DR15
     - Range B code 16 at the hold voltage, calibrated tail, tt. With the gates on vbias the pushing read -57.6 / -83.4 MHz/V (A / B), of which -64.4 / -100.0 came from vbias on the gates. With vgate held, the rest (+7 / +17 MHz/V, mostly the off switch nodes on vbias) sits near the row's edge.
     - medium
     - The varactor gates sit on vgate from the bias cell (a replica of the varactor device on a centre resistor fed from the reference, its sink and direct leg cascoded, and here its replica leg too). Every pushing and drift figure is read 280 to 300 ns after a kick from the operating point. The terms were measured at tt with each held in turn (design notes, Supply pushing at the hold voltage). vbias comes from a native follower in the bias cell, whose gate the reference sets, because range B still read +21.9 to +26.3 MHz/V on the schematic with vbias on the divider. The drawn core reads -0.54 to +3.02 MHz/V in range A and +0.94 to +4.61 in range B over the corners, and at tt the terms are vgate -2.01 / -3.05, off switch nodes +0.52 / +2.42, tail -0.34 / -3.71 and rest +4.89 / +9.00 MHz/V (pushing bench and held copies, extracted core).
     - pushing bench at every corner (project row pushing, within +/-20 MHz/V); the term record in the design notes.
   * - DR16
     - ff_cold, range A code 31 at vtune 0.2 V. Moving the C-V centre down raises range A's bottom, which had 1.47 % of margin on the model.
     - medium
     - Range A's bottom reads 2.4184 GHz at ff_cold with the bias cell (1.3 % of margin, tuning, extracted core). The bank unit grows and the fixed pair is cut so every range end keeps 2.5 % (project row range_margin). Not built yet: it comes with the range margins.
     - tuning at every corner (range rows, met); range_margin, pending (``range_margin`` in ``signoff/pending``).
   * - DR17
     - The band-select search decides on the model at vtune 0.35 to 0.75 V, where the C-V step is steepest and the model has been compared with transistors only at 0.2, 0.9 and 1.6 V.
     - medium
     - A hold-agreement bench compares the model with transistors at code 16 of each range at 0.35, 0.55 and 0.75 V, calibrated tail, at every corner. Not built yet: it comes with the range margins.
     - hold agreement at every corner (project row hold_agreement, at most 0.2 %), pending (``hold_agreement`` in ``signoff/pending``).
   * - DR18
     - Range B code 16 at the hold voltage, tt. The gate network's resistors reach the gates below the coupling corner, and at a local gain near 170 MHz/V the phase noise at 1 MHz would read about -107 dBc/Hz with an unfiltered bias cell.
     - medium
     - vgate is filtered by 10 res_high_po strips (about 0.55 Mohm) into a 9.85 pF MIM, with its corner near 30 kHz. The noise bench takes .noise of the gates' common mode times the gain from the gates' level. The gate resistors stay at 20 kohm for code_settle, and their noise is the floor. Range B code 16 at the hold voltage reads -116.17 to -116.66 dBc/Hz over the corners and range A -118.77 to -120.47 (noise bench, extracted core), against -110 dBc/Hz. The filter makes vgate settle in 34 to 58 us, so a search starts no earlier than 100 us after the supply. Startup and whole with vgate preset hold their figures (``make preset``).
     - noise bench at every corner (stretch row phase_noise, range B at the hold voltage included); bias bench (project row vgate_settle); the preset record.
   * - DR19
     - tt, range B, target 3.125 GHz. A search that counts at full scale while the PLL runs the band at its calibrated tail counts at least 1.15 % low and ends several codes away, down to a band with no lock at all.
     - high
     - An amplitude detector and a comparator clocked by the reference clock give ampok, and the search counts each trial band at the lowest tail code where ampok is high. Not built yet: it comes with the amplitude detector and the band-select logic.
     - threshold bench (project row amp_threshold) and the search bench, pending (``amp_detector`` and ``bandsel_logic`` in ``signoff/pending``).
   * - DR20
     - The pushing bench ran at the corner's supply and 0.1 V towards 1.8 V, which is 1.8 V twice at tt. Recalibrating the tail at the second supply would also read a code step as pushing.
     - medium
     - The second supply is 0.1 V inside the specification's range (1.9 V at tt, 1.72 V at the ss corners, 1.88 V at ff_cold), and the calibrated code is found once at the corner's own supply and held for both runs.
     - pushing bench at every corner (project row pushing).
   * - DR21
     - Range B's top at ss_hot needs about 0.027 pF less and range A's bottom at ff_cold about 0.057 pF more, so a bank unit 10 % larger with the fixed pair cut leaves range A's bottom near 1.8 % of margin.
     - medium
     - A bank unit about 15 % larger and a fixed-pair cut of about 0.055 pF at ss_hot, solved for range B's top and both ends of range A together. Not built yet: it comes with the range margins.
     - tuning at every corner (range rows, met today; range_margin pending).
   * - DR22
     - ``make drift`` ran the whole bench from the supply ramp for 40 ns at vtune 0.9 V, so with the slow vgate it would read a decaying kick instead of the bias cell's tracking.
     - low
     - ``make drift`` runs the pushing bench's method (operating point, kick, read 280 to 300 ns, hold voltage, calibrated tail held) over supply and temperature at tt.
     - the drift record ``doc/records/drift_tt.txt``, naming its run.

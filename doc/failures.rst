Design failures
===============

Each entry is a failure met while the circuit was built, repaired or drawn, with its cause and the fix. Figures are from schematic runs at tt unless a corner is named: development runs of the block alone in the block entries, and the project's benches, named, in the others.

VCOs and bias
-------------

Coupling MIM ten times too small
   The first bank coupled its varactors through 1.6 pF, so the series capacitance hid the varactor and both VCOs ran far above their bands. The coupling MIM is now 4.4 to 4.6 times the varactor's largest capacitance (6.7 and 7.6 pF).

Gate bias resistors sized for the bench
   The first bank biased each varactor gate through about 340 ohm, chosen so that a sweep point's 10 ns of settling brought the gates within 0.03 mV of their taps. Behind its coupling MIM that resistor loads the tank at the oscillation frequency, and bench tank read it taking 36 to 55 % of the tanks' parallel resistance at tt, so the tails made up the loss with current. The size was set by the simulation, not by the circuit. Each gate now has 5.2 kohm (res_high_po 0.69/10), which takes 3.7 to 7.4 % at tt, and the sweep starts each point from a matching gate charge instead (next entry). With the tank's Q nearly doubled, the tails went from 188 to 100 units (VCO_H) and from 160 to 118 (VCO_L) to keep the varactor stress under 1.95 V, and the band tops were restored by cutting the fixed tank capacitors.

Start state of the bank networks
   With 5.2 kohm gates the shift that the oscillation puts on both gates of a bank drains through the gate resistors and the tap over about a microsecond, so every frequency bench needs a start state. Three tries failed before the one in use:

   - ``.ic`` on the gates and taps. ngspice holds ``.ic`` nodes in a plain operating point too, so the taps' operating point could not be read in the same deck.
   - A charge on the gates from a 4 ns trial run, sized from the gates' mean alone. The tap's own 3.6 pF decoupling and the two gate resistors form a mode of about 8 ns, so charge was still moving between gates and tap when the trial read them, and the taps drifted 1.5 mV through the window.
   - The same with the charge-weighted mean of gates and tap, averaged over 1.5 ns. The gates' common mode carries a strong second harmonic, and a window that is not a whole number of cycles left a 2 to 4 mV bias, which the correction then built in.

   The sweep now reads the weighted mean over whole tank cycles at 6 to 8 ns, once the shift has formed, takes the volts per coulomb at both ends of the range from a trial charge, and puts the cancelling charge on the gates as a 2 ns exponential while the swing builds. The taps then stay within 0.9 mV of their operating points through every window at tt (row tap_shift).

Band tops after the gate estimate
   The 80 fF estimate for each coupling MIM's bottom plate on the gates, together with the larger swing of the repaired tanks, pulled f_H at 1.50 V from 3.105 to 2.944 GHz and f_L at 0.30 V from 2.189 to 2.124 GHz at tt, below both band rows. The fixed tank capacitors went from 10.1 to 9.0 um squares (VCO_H) and from 14.8 to 14.0 um (VCO_L).

Control filter too slow
   A 3 kohm control resistor made the bank's source-drain node settle over about 17 ns, which read as 8 MHz of drift in a development sweep of VCO_H. It is about 0.5 kohm now.

Replica current into the divider
   The replica current flowing into the vref divider spread the taps by 33 mV over the three corners (bench taps). Matched sinks now take the replica current back out, so only their mismatch reaches the divider, and the spread is 8 to 9 mV.

Enable kick on the tail mirror
   Even with the tail drain grounded while disabled, the tail's return to saturation kicked the mirror gate line up by 67 mV. With L = 0.5 um units the line took 15 ns to recover, and the amplitude overshot by 44 %. Units of L = 0.25 um recover in about 5 ns, and extra units restore the current.

Tail current after enable
   With L = 0.25 um units the tail current still took 5.3 to 5.7 ns to come within 10 % of its final value, against the 5 ns goal, because the enable kick moved the mirror gate line by tens of millivolts and a single 20 uA diode restores it. A 3.2 pF MIM on the line, about seven times the tail's gate capacitance, keeps the kick inside the band, and the tails settle in 0.4 to 0.7 ns at every corner. The line then takes about 100 ns to charge after en_bias, well inside the wait for the taps.

Stress with mismatch
   Each VCO's tail mirror copied a single 1/0.25 reference unit, so the unit's threshold mismatch reached the tail current as a 12 % sigma, and the stress, which follows the tank swing, spread with it. Two of 32 samples at ss_cold and half of 16 at fs, 1.9 V and -40 C exceeded 1.95 V. The reference is now 16 units at the tail's current density, and VCO_H's tail went from 100 to 88 units (1.943 to 1.884 V nominal at fs_1v9_cold, about 5 mV a unit). A first layout edit reused a loop variable in the bank's loop, and both banks came out as unconnected fingers in the extraction.

Stress margin with mismatch
   With 16-unit references, 16 mismatch samples at fs_1v9_cold with a second seed still put one sample at 1.973 V (mean 1.896 V, sigma 30 mV), so the nominal 1.884 V left under two sigma. An operating-point mismatch run of the whole circuit at that crossing (32 samples, development run) found two causes of about equal weight, since the varactor stress is the tap voltage plus the gate swing. Each bank tap moved by 15 mV sigma, because its feed and its sink were single 1/1 units and their difference flows into the tap divider's 40 kohm. The tail current kept a 3.9 % sigma, 2.2 % from the bias cell's 10-unit diodes that every branch copies and 3.2 % from the 1/0.25 units of the VCO mirror. Every unit of the bias cell's two mirrors is now 3/3 (the ibias diode, its mirror, the pmos diode, every branch, the tap feeds, the sinks and the buffer tails), and the tail mirrors use 2/0.5 units at the overdrive of the former 1/0.25 ones, four times the gate area. The same run then gives 5 mV of tap sigma and 1.4 % of tail sigma. The longer tail units raised the nominal tail current by about 4 %, so VCO_H's tail went from 88 to 84 units and VCO_L's from 118 to 112. The 3.2 pF MIM on the mirror's gate line, which the L = 0.5 um units of an earlier design lacked, keeps the tail's settling after enable at 1.2 to 1.5 ns. A first cut left the buffer tails at 1/1 units on the 3/3 ibias diode, so their current moved with the unit's threshold and VCO_H's control noise rose from 10.5 to 11.2 nV/rtHz at tt (bench noise). With 3/3 buffer tails it reads 10.3 nV/rtHz, but their nine times larger channel charge, released as they leave triode at en, then kicked the tail line up by 28 mV, and its 200 kohm filter let that decay over 5.6 us, past the precharge release. Both taps rose by up to 2 mV after the release and took 11.4 us to settle at sf_1v9_hot (bench settle). The filter resistor is now 50 kohm, which changes no noise figure by more than 0.03 nV/rtHz at 1 MHz, and the taps settle as before.

Cross pair drain to body
   With the cross pairs' bodies on vss, drain to body reached vdd plus the swing, 2.33 V at tt, against the 1.95 V stress goal. The pairs' bodies now sit on their common source in an isolated p-well, and the sweep's stress figure at tt fell to 1.72 V.

Taps slow after en_bias
   The chain bench, started from en_bias, read the IF 48 MHz high, with the taps at 0.37 V where they settle at 1.21 and 1.08 V. Each tap charges about 20 pF of gate network from zero at enable from a 2 uA replica feed, and the last part of the approach is the divider's resistance times that network. The taps need 14 to 20 us to come within 2 mV (bench settle). Feeds, replicas and sinks raised tenfold at the same current density halved the time, but the mismatch between feed and sink currents then reached the divider and spread tap minus threshold by 77 mV over corners, so that change was reverted. The VCO enables must wait 25 us after en_bias, and the chain bench starts from a settled bias.

Tap climb in long runs
   In 4 us runs of the whole circuit with no start charge, both taps climbed above their operating points over microseconds, vbias_h by 6.5 mV and vbias_l by 4.6 mV at vtune 0.90 V, still rising. A run of VCO_H alone with its tap fed through 10 kohm read about 100 nA into the tap at the benches' 4 ps steps and reltol of 1e-4, 0.007 mV of climb at reltol 1e-5 and 0.14 mV at 1 ps steps, so the current came from the transient solver's error at the varactors' large swing. The kit's models have no gate current (igcmod and igbmod 0) and no GIDL, and the varactor junctions face the body. The taps are now driven by buffers of about 0.6 kohm, which the error moves by under 0.1 mV, and the long runs agree with the sweep within 0.08 MHz.

Buffered taps
   A plain buffer after an RC filter first gave 13 to 15 nV/rtHz at the gates and 16 to 21 us of settling, because the sinks' noise reached it through the divider and the 2 uA feed had to charge the filter capacitor. A switch in series with the filter capacitor added 8 nV/rtHz of its own, a precharge timer released too early at sf_1v7_cold (18 us), and a second input pair for the precharge kicked the filter node by 30 mV at release. Cascodes gated from the replica node passed its noise (22 nV/rtHz), and gated from the output they held the buffer off at start-up. The buffer now follows the replica through a small switch while a timer runs and carries the filter capacitor with it, a dummy switch cancels the release switch's charge (2.3 mV before), a start-up device lifts the output until the cascodes conduct, and the tail and sink lines are filtered against the ibias diode's noise (7 nV/rtHz before).

Band tops after drawing
   Extracted, both cores ran 3 to 4.5 % below their schematics (f_H 2.967 GHz at vtune 1.50 V in the whole-circuit sweep at tt, against 3.05). The drawn gate wiring adds about 50 fF to sd on each side, in parallel with the varactor, besides the 76 to 86 fF to vss that the 80 fF estimate stood for, so VCO_H's band also narrowed to a ratio of 1.253 against the 1.245 its rows need. VCO_H's bank went from 103 to 113 units a side, and the fixed tank capacitors from 9.0 to 6.7 um (VCO_H) and from 14.0 to 12.8 um (VCO_L), trimmed on the extracted cell benches. The sweep at tt now reads 2.408 to 3.100 GHz and 1.862 to 2.195 GHz.

Splitter
--------

Load pfets at 4/0.5
   Regular pfets this small needed 1.25 V of source-gate voltage, which left the input pair 0.3 V at tt and nothing at ss_cold.

Low-threshold load
   Low-threshold pfets fixed the headroom, but their threshold of about 0.08 V at ff_hot pushed the load into triode. The loop gain fell to 29 dB, and the output device's 0.3 V saturation voltage capped the output near 1.4 V at 1.7 V. Wide regular pfets (12/0.5) fixed both.

Enable switch on the reference
   A 1/0.15 nfet_01v8 switch in series with the reference diode needed about 0.8 V at ss_cold, so the splitter's reference fell to 10.2 uA. A 2/0.15 low-threshold switch passes 19.7 uA there.

Compensation capacitor
   With 1.26 pF the margin was 71 to 78 degrees, but the closed-loop step overshot only 0.3 to 1.2 %, and the phase margin inferred from it differed from the loop-gain figure by 3.7 to 4.9 degrees. 0.98 pF brings the two within 1.2 to 2.9 degrees.

Splitter noise
   With R_in = R_fb = 100 kohm and a 50 uA first stage, vtune_l carried 64.4 nV/rtHz at 1 MHz (bench noise at tt, less the share of the stand-ins that the bench then had), about 58 nV/rtHz of it from the two resistors, 26.5 from the op-amp and 8 from vref's source. The resistors are now 8.0 kohm and the first stage an lvt 160/0.35 pair on 700 uA, so vtune_l carries 19.4 nV/rtHz. Three steps on the way failed. A long-channel load on its own source-gate voltage gave 2.5 to 5.2 mV of systematic offset, so the load is now 31 units of the output device's own unit at its current density. An output device of 24 x 12/0.5 kept only 46 mV over its saturation voltage at 1.7 V, slow and hot, with R_fb's 80 uA on top of the sink. The phase margin then spread from 51 to 77 degrees over corners, with the step's margin up to 20 degrees apart, because the nulling zero and the zero of VCO_L's bank sat near the crossover. A 180 ohm nulling resistor, a 600 uA sink and 0.21 pF at vminus, whose feedback pole sits on the bank's zero, hold 56 to 65 degrees with the two margins within 1.5 degrees. A triode nfet as nulling resistor was tried and dropped, because it ran from 98 to 894 ohm over corners.

Margin parting at fs and cold
   At fs_1v7_cold and fs_1v9_cold the former splitter's loop-gain margin and the margin inferred from its step parted by 2.2 to 3.2 degrees, against the 3 degree bound. A step computed from the closed loop's .ac response agreed with the transient step within 0.25 degrees, so the bench was sound. The nulling resistor's zero (about 60 MHz) and the bank's series-resistance zero (50 MHz cold) lifted the loop's phase near crossover without damping the step. With the nulling zero moved far out and the feedback pole on the bank's zero, the two margins part by at most 0.75 degrees over all 20 crossings.

Mixer and IF buffer
-------------------

Buffer gain
   A low-threshold 0.15 um input pair had too little output resistance, which held the buffer gain to 4.1. A standard-threshold 96/0.2 pair with a 530 ohm load gives 6.2 (bench poles).

Ladder pole at 0.34 GHz
   The buffer's Miller capacitance (about 190 fF) loaded the ladder. Cross-coupled neutralisation MIMs cut the buffer's input capacitance from 286 to 148 fF per side, and the series resistors went to 860 ohm.

Ladder poles
   A two-section RC ladder has two real poles whose ratio cannot fall to the 1.17 that both poles inside 1.2 to 1.4 GHz need, once the buffer's input capacitance loads the second section. Three ladders were run in bench poles at tt: the first circuit's (0.87 and 1.49 GHz), the ladder capacitor doubled with the second resistor halved (0.63 and 1.62 GHz), and the mixer load halved to about 100 ohm with the capacitor doubled (0.83 and 1.23 GHz, with the buffer pole at 1.36 GHz). The last comes closest but halves the mixer's conversion gain, and with it the IF swing, so the first circuit's ladder was kept. Both pole rows stand unmet in signoff/pending.

Pole-zero analysis
   ngspice's .pz returned right-half-plane and complex poles near 1 GHz on the mixer load. Bench poles fits ``|H(0)/H(f)|^2 - 1`` as a polynomial in f^2 from .ac results, which returns the poles of an ideal ladder within 0.1 %.

Layout
------

Tail mirror in wide fingers
   The VCO tail mirrors were first drawn as eight fingers of 12.5 um on a 1 um reference diode. The narrow diode's higher threshold made the tail mirror 3.02 mA instead of 1.88 mA in VCO_H at tt (cell bench). The tails are drawn as the schematic's 1 um units, which the merged extraction writes as one line, so they cost no simulation time.

Merged junction areas
   Magic's ext2spice merge multiplied each merged device's junction areas by its multiplier again, so VCO_L's sd node carried about 40,000 um^2 of junction instead of 539. layout/extract.tcl scales them back to the unmerged totals, and drops dummies whose four terminals sit on one net.

Via on a MIM top plate
   A via4 drawn on a MIM's top plate connected in the GDS but not in Magic's own database, so extraction and the GDS disagreed. The top plates are reached through metal 4 tabs.

Fixed capacitor below 8 um
   Cutting VCO_H's fixed tank capacitor below about 8 um moved the coupling MIM arrays, placed above it, down onto the enable route, and LVS found sd shorted to en. The capacitor now sits in a slot at least 9 um tall, so the arrays keep their place whatever its size.

Mismatch of merged devices
   The kit's models scale a device's mismatch by its instance parameter mult, and Magic's merged extraction writes a group of parallel fingers as one line with M only. Every merged device then drew one mismatch for all of its fingers, at the size of a single finger, so a VCO bank of 113 varactor units shifted as if it were one unit. In ``make mismatch`` (32 samples at ss_cold) that put sample 19's K_E ratio at 3.35 and six samples above the 1.95 V stress bound. layout/extract.tcl now writes each merged line's count as mult too, which changes no nominal figure, and the same 32 samples read a worst K_E ratio of 2.77 and two samples above the stress bound.

IF buffer drawn
   Drawn, the IF buffer's pair added about 14 fF from each output to the tail through its alternating source and drain columns, and about 1.7 fF of gate-to-drain coupling a device, which the cross-coupled capacitors no longer cancelled. The output pole fell to 1.16 GHz at tt and the ladder's second pole rose to 1.61 GHz. Cout is now 7.1 µm square (was 7.6) and Cnp and Cnn 3.7 µm (were 3.5), which put the poles at 0.93, 1.23 and 1.26 GHz (bench poles on the mixer and the buffer alone).

IF buffer tail in wide fingers
   The IF buffer's tail drawn as 20 fingers of 15 µm mirrored more current from its 2 µm reference than the schematic's 150 units of 2 µm, because narrow devices have the higher threshold. The gain fell from 6.45 to 5.29 and the output pole rose from 1.28 to 1.61 GHz. The tail is drawn as the schematic's units.

Metal 4 over a MIM's bottom plate
   Magic counts metal 4 over a MIM's bottom plate as capacitance, although the top plate screens it, which put about 4.9 fF between the IF buffer's outputs through Cout. The top-plate contacts of Cout, Cnp and Cnn are narrow central strips.

Splitter nulling resistor too short to draw
   The kit draws res_high_po no shorter than 0.5 µm, and R1 at 2.85/0.3 µm failed Magic's DRC between its contact heads. R1 is 5.73/1.87 µm, 176 Ω at tt like before.

Bias taps slow once drawn
   The drawn bias cell's taps settled in 15.5 µs on the cell alone, against 2.4 µs on the schematic. About 15 fF of coupling from filt_l, vbias_h and vbias_l reached sink_gate, which sits behind 0.5 MΩ and 4 pF and moves both taps by about 3 mV for each millivolt. vss shield tracks around filt_h, filt_l, sink_gate and tail_gate brought it to 4.9 µs.

Tank route beside the plate
   The first top cell joined each tank route to its VCO's plate at 13.2 µm above the cell's origin, the lower edge of the metal 5 in a bounding-box listing, but the plate proper starts at 20.8 µm, and below it runs only a narrow strap. The routes touched no plate, and the extraction named the mixer's LO nets apart from the tanks. The routes now meet the plates at their own lower edges.

Top cell read from an earlier run
   Magic's load reads a cell from disk when a file of its name exists, so each run of the top-cell script drew over the previous run's cell, and placement read stale bounding boxes. The script deletes the old file before it loads the cell.

Tank routes crossed on metal 4
   Every line from the corridor of tracks crosses the vertical run of tank_h_n or tank_l_n, and none crosses tank_h_p or tank_l_p. Passing under them on metal 4, the crossings left tank_h_n 9 fF above tank_h_p. They pass on metal 3, which leaves about 4 fF between the two sides of each tank.

IF buffer beside the corridor
   With the IF buffer in the column east of the tracks and 20 fF on each IF pin, bench poles run on the whole core put the buffer pole at 1.185 GHz at tt, under the 1.2 GHz window. The buffer lies at the core's west edge beside the mixer, where the IF pins carry 0.3 fF of wiring and the IF pair 14 and 21 fF.

IF slow after en_if once drawn
   With the drawn bias cell, the chain bench read the IF 5.4 MHz from its settled value at ss_cold 33 ns after en_if (bound 5 MHz), and the IF swing only 609 mVppd. The bias cell's feed lines to the mixer and the buffer carry about 200 fF each inside the cell, and its PMOS mirrors' common gate line about 1.2 pF, so the tail lines charge from 20 uA in about 25 ns and the IF reaches full swing about 45 ns after en_if. lorband_ctrl raises ready 80 ns after en_if (was 40), and the chain bench measures from 7 ns before ready, where the error is 1.0 MHz at ss_cold. Less capacitance on those lines in the bias cell's layout would shorten the wait again.

Dummy resistors counted as silent
   The noise bench's check that every poly resistor makes noise at its output counted 48 silent resistors on the drawn macro: the dummy segments of the splitter's and the bias cell's resistor arrays, both of whose ends lie on vss. layout/extract.tcl now leaves out resistors with both ends on one net, as it does shorted dummy transistors.

Drawn bias cell slows every run
   With the bias cell extracted, a sweep run took about 530 s beside other runs against about 190 s with its schematic, from its 217 resistor segments (each the kit's two resistors, two capacitors and an inner node) and 2,150 coupling capacitors. Leaving out couplings under 0.1 fF, 0.6 % of the cell's capacitance, brought it to 282 CPU-s, still over the plan's 4 CPU-min, and CI over its 30 minutes. The long filter resistors drawn as serpentines would remove most of the segments, and have not been tried.

Whole circuit
-------------

IF harmonics read as feedthrough
   The sweep's least-squares fit at the buffer output had terms for the IF, f_H, f_L and f_H + f_L only. The IF's third harmonic reaches -18 dBc and lies a few resolution widths of the 15 ns window from f_L or f_H, so part of it was read as feedthrough, in either direction (f_L at -42.4 dBc against -72.9 dBc refitted at tt, 0.75 V). The fit now takes the IF's second to fifth harmonics wherever the window resolves them from the other lines.

PLL bench without a buffered filter
   The first PLL chirp bench drove vtune straight from the loop filter, so the charge pump carried R_in's current as up to 11 degrees of static phase error that changed along the chirp. The port description asks for a low-impedance filter output, and the bench now has a unity buffer with 100 ohm of output resistance.

IF path late after en_if
   The chain bench read 72 mVppd when it measured 13 ns after en_if. The mixer's and the buffer's tail mirrors charge their gate lines from 20 uA, so the IF appears 18 ns after en_if and settles by 32 ns. The chain bench measures from 33 ns after en_if, and the datasheet states 35 ns from en_if to ready.

Noise of the kit's poly resistors
   The plan held that the kit's res_high_po is noiseless in ngspice, because its model in the kit's reference library sets isnoisy=0, and asked for a stand-in of equal value for each poly resistor's thermal noise. The corner models that signoff loads (the kit's combined models) leave that setting commented out, and a lone res_high_po of 102 kohm makes 41.2 nV/rtHz there, its full 4kTR. The first noise bench, with stand-ins, counted every poly resistor twice and read vtune_l 86.8 nV/rtHz where 64.5 was right for the same circuit. The stand-ins were removed. The bench checks instead that a lone kit resistor makes 4kTR (row noise_poly) and that every poly resistor of the splitter, the bias cell and both banks makes noise at its output (row noise_resistors).

Model
-----

Model bench without the kit's start-up file
   The model bench first wrote a start-up file of its own (one thread) into its run folder, and ngspice read it in place of the one that signoff prepares, so the kit's HSPICE compatibility mode (ngbehavior=hsa) was off in the bench's transistor runs. Frequencies agreed with the sweep within 0.3 MHz, but the IF swing at vtune 0.30 V read 1574 mVppd at tt against the sweep's 1959, and the model's swing table was low by the same share. The bench now writes no start-up file and stops when signoff's is not named. Which of the kit's models reads the mode differently was not traced.


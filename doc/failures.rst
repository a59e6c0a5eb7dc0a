Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures are from schematic runs at tt unless a corner is named: development runs of the block alone in the block entries, and the project's benches, named, in the others.

VCOs and bias
-------------

Coupling MIM ten times too small
   The first bank coupled its varactors through 1.6 pF, so the series capacitance hid the varactor and both VCOs ran far above their bands. The coupling MIM is now 4.4 to 4.6 times the varactor's largest capacitance (6.7 and 7.6 pF).

Gate start state
   Started with the tanks at amplitude but the gates at their taps, the gate means sat 18 mV off and drifted through the window. The gate network's time constant was cut to 2.7 and 3.1 ns (about 340 ohm of res_high_po), so a sweep point's 10 ns of settling brings the gates within 0.03 mV of their taps at tt.

Control filter too slow
   A 3 kohm control resistor made the bank's source-drain node settle over about 17 ns, which read as 8 MHz of drift in a development sweep of VCO_H. It is about 0.5 kohm now.

Replica current into the divider
   The replica current flowing into the vref divider spread the taps by 33 mV over the three corners (bench taps). Matched sinks now take the replica current back out, so only their mismatch reaches the divider, and the spread is 8 to 9 mV.

Enable kick on the tail mirror
   Even with the tail drain grounded while disabled, the tail's return to saturation kicked the mirror gate line up by 67 mV. With L = 0.5 um units the line took 15 ns to recover, and the amplitude overshot by 44 %. Units of L = 0.25 um recover in about 5 ns, and extra units restore the current.

Tail current after enable
   With L = 0.25 um units the tail current still took 5.3 to 5.7 ns to come within 10 % of its final value, against the 5 ns goal, because the enable kick moved the mirror gate line by tens of millivolts and a single 20 uA diode restores it. A 3.2 pF MIM on the line, about seven times the tail's gate capacitance, keeps the kick inside the band, and the tails settle in 0.4 to 0.7 ns at every corner. The line then takes about 100 ns to charge after en_bias, well inside the wait for the taps.

Cross pair drain to body
   With the cross pairs' bodies on vss, drain to body reached vdd plus the swing, 2.33 V at tt, against the 1.95 V stress goal. The pairs' bodies now sit on their common source in an isolated p-well, and the sweep's stress figure at tt fell to 1.72 V.

Taps slow after en_bias
   The chain bench, started from en_bias, read the IF 48 MHz high, with the taps at 0.37 V where they settle at 1.21 and 1.08 V. Each tap charges about 20 pF of gate network from zero at enable from a 2 uA replica feed, and the last part of the approach is the divider's resistance times that network. The taps need 14 to 20 us to come within 2 mV (bench settle). Feeds, replicas and sinks raised tenfold at the same current density halved the time, but the mismatch between feed and sink currents then reached the divider and spread tap minus threshold by 77 mV over corners, so that change was reverted. The VCO enables must wait 25 us after en_bias, and the chain bench starts from a settled bias.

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

Mixer and IF buffer
-------------------

Buffer gain
   A low-threshold 0.15 um input pair had too little output resistance, which held the buffer gain to 4.1. A standard-threshold 96/0.2 pair with a 530 ohm load gives 6.2 (bench poles).

Ladder pole at 0.34 GHz
   The buffer's Miller capacitance (about 190 fF) loaded the ladder. Cross-coupled neutralisation MIMs cut the buffer's input capacitance from 286 to 148 fF per side, and the series resistors went to 860 ohm.

Pole-zero analysis
   ngspice's .pz returned right-half-plane and complex poles near 1 GHz on the mixer load. Bench poles fits |H(0)/H(f)|^2 - 1 as a polynomial in f^2 from .ac results, which returns the poles of an ideal ladder within 0.1 %.

Whole circuit
-------------

IF path late after en_if
   The chain bench read 72 mVppd when it measured 13 ns after en_if. The mixer's and the buffer's tail mirrors charge their gate lines from 20 uA, so the IF appears 18 ns after en_if and settles by 32 ns. The chain bench measures from 33 ns after en_if, and the datasheet states 35 ns from en_if to ready.

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and fixed as each finding says. A second reading of the plan and the specification later found three more cases (R1 to R3). The first circuit and the plan for its drawn cells were then reviewed in the same way (F10 to F17). Each finding keeps here the test or run that covers it. A run named with a corner was run at that corner and read. "Not covered yet" means that no test or run exists in the project for it now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F1
     - blocks rows
     - The f_H + f_L line at 4.53 GHz, at -12 to -22 dBc and with a slope two to three times the IF's, makes zero crossings at the buffer output read 0.35 to 0.6 GHz when the IF is 0.27 GHz.
     - f_IF is f_H - f_L from the tank crossings. Lines at the output are least-squares fits at known frequencies. A third real pole, and the IF at 0.30 V kept at or above 0.20 GHz.
     - Unit test ``test_f1_case_lines_at_known_frequencies`` (a 0.35 GHz IF with a -12 dBc line at 4.53 GHz and a -20 dBc line at 2.44 GHz gives f_IF within 1 MHz and each amplitude within 2 %, and shows that the output's own crossings read wrong). The sweep prints extra_edges at all nine points, 0 at every corner.
   * - F2
     - blocks rows
     - Bank taps from a ladder on vdd track neither the varactor threshold nor the supply, so the steep points leave the range at ss_cold and ff_hot.
     - Each tap is a diode-connected replica of the varactor unit on a divider of vref.
     - Bench ``taps`` (.op) prints tap_minus_vth_h_mv and tap_minus_vth_l_mv. At tt, ss_cold and ff_hot they spread by 8.4 and 9.3 mV (goal 20 mV), held by two rows of the project's own with 20 mV windows. The sweep at ss_cold and ff_hot prints if_low, if_high and kvco_ratio.
   * - F3
     - costs margin
     - Two poles at 1.8 GHz leave the sideband near -13 dBc at ff_hot and lose 6 to 7 dB of top IF at ss_cold.
     - Three real poles near 1.2 to 1.4 GHz, sideband at most -25 dBc, buffer gain at least 4.
     - Bench ``poles`` (.ac fit) prints pole1_ghz, pole2_ghz, pole3_ghz and buffer_gain at the three corners. A two-section passive ladder cannot put both of its poles inside 1.2 to 1.4 GHz: with the mixer extracted they sit at 0.95 and 1.35 GHz at tt, 1.31 and 1.31 GHz at ss_cold and 0.82 and 2.45 GHz at ff_hot, with the buffer pole at 1.22, 1.01 and 1.47 GHz (sign-off run). The sweep prints sideband_dbc and if_swing_mvppd at every corner.
   * - F4
     - risks a row
     - f_H feedthrough with mismatch was checked at tt only, and a small RF drive fails at ff_hot.
     - Eight mismatch samples at every corner. RF drive at least 100 mV, RF gate area at least 6 um^2.
     - The sweep with eight samples at tt, ss_cold and ff_hot (locked row fh_feedthrough). RF devices are 48/0.15 (7.2 um^2), driven at 108 to 162 mV over drive levels and corners in development runs of the mixer alone. The sign-off run judges the worst of the eight samples at each corner with the cores and mixer extracted, and ``make mismatch`` reads -30.7 dBc worst over 32 samples at ss_cold.
   * - F5
     - risks every row
     - The CI run needed at least 210 CPU-min.
     - Short sweep points from their own start state, short benches for faults.
     - A sweep run at tt with the three cells extracted takes 192 CPU-s with steps of at most 4 ps (F11), and the whole CI run, with the model bench and the four planted faults, took 23.0 minutes alone on 8 cores.
   * - F6
     - risks rows
     - Start-up at one tuning point misses each VCO's slow end, and a switch under the tail source kicks the mirror gate line.
     - Start-up at vtune 0.30 and 1.50 V, the enable switch above the tail source with a grounding device, a reference branch per block.
     - Bench ``startup`` prints vco_h_ns and vco_l_ns (worse of both ends) and tail_settle_ns, held to 5 ns at every corner by a row of the project's own (0.82 ns worst). The make target ``disturb`` runs VCO_H while en_l rises and prints fh_shift_mhz and amplitude_step_pct: 0.24 MHz and 0.10 % at tt on the first circuit, and 0.45 MHz and 0.11 % at tt on the present design with the three cells extracted (``make disturb``, f_H 2.993 GHz before the edge).
   * - F7
     - risks the stress budget
     - Swing grows with f^2 at fixed coil R, so stress measured at 0.90 V alone misses the ends.
     - Tanks sized at their top frequency, stress at all nine points.
     - The sweep prints stress_max_v over all nine points at every corner, held to 1.95 V by a row of the project's own (1.87 V worst, at ss_cold). The cross pairs' and the quad's bodies sit on their own sources, because drain to a grounded body reached 2.33 V at tt.
   * - F8
     - risks a row
     - A large-L, large-C loop break leaves the op-amp unloaded and reads the margin high.
     - Two-injection loop gain at the op-amp output with VCO_L's bank in place, nulling resistor.
     - Bench ``stability`` prints phase_margin_deg and pm_step_deg (from the closed-loop step) and their difference pm_difference_deg, held to 3 degrees by a row of the project's own. At tt they are 65.7 and 63.8 degrees, and the difference is 2.9 degrees worst, at ss_cold.
   * - F9
     - costs margin
     - The varactor gate network settles in tens to hundreds of ns, so a point measured early reads 10 to 30 MHz off.
     - Each point starts near steady amplitude, and the drift across the window is reported.
     - The gate network's time constant is 2.7 and 3.1 ns, from its sizes. The sweep prints drift_mhz and gate_offset_mv, held to 2 MHz and 2 mV by rows of the project's own.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - what was done
     - test or run
   * - R1
     - The drift over a 15 ns window can pass while the varactor gates are still far from their settled charge, so the IF and K_VCO rows read wrong.
     - In steady state each gate's mean voltage equals its tap. The sweep prints the largest difference between them over whole cycles, for both banks at every point.
     - Row gate_offset (sweep.gate_offset_mv at most 2 mV, now against the tap's operating point, 0.92 mV worst), and the unit test ``test_unsettled_gate_is_reported``.
   * - R2
     - The controller can raise ready while the varactor gates are still charging.
     - The case holds, and worse than the reading said: the taps charge about 20 pF of gate network from 2 uA replica feeds and settle in 14 to 20 us. A tenfold replica current halved that but spread the taps by 77 mV over corners, so it was not kept. The README states the minimum waits from en_bias to the VCO enables (25 us) and from en_if to ready (35 ns). lorband_ctrl holds en_h and en_l low for 2560 clock cycles (25.6 us) after en_bias and raises ready 4 cycles (40 ns) after en_if, from one wait table that the chain bench reads too.
     - Bench ``settle`` prints tap_settle_us, held to the stated wait by a row (20.4 us at ss_cold with the first taps, 2.14 us with the buffered ones). The chain bench starts from the settled bias, enables the VCOs and the IF path, and the row chain_if_error holds its IF within 5 MHz of a settled reference point at 0.90 V that the same deck runs (2.6 MHz worst). The reference starts from the sweep's gate start charge, and row chain_tap_shift holds its taps within 1 mV. The controller's Icarus bench checks every mode, every mode change and reset inside every wait (rows logic_failures and logic_checks), and [[fault]] bias_wait_short, the bias wait counter one bit short, is caught by logic.failures.
   * - R3
     - The splitter's input resistor draws (vtune - vref)/R_in from the loop filter, which no port table or bench shows.
     - R_in is stated in the port table with the vtune current range, with the rule that the loop filter must have a low-impedance output.
     - ``make pll`` loads vtune with R_in to vref behind a buffered loop filter and holds lock over the full chirp at the three corners (PLL chirp record). Without the buffer the charge pump would carry R_in's current as static phase error, up to 11 degrees with the first 100 kohm R_in and about 140 degrees with the present 8.0 kohm.

Findings on the first circuit and the drawn cells
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F10
     - costs margin
     - Varactor gate resistors of about 340 ohm, sized so that a 10 ns sweep settle was enough, take most of the tank's parallel resistance through the coupling MIMs, so the loaded Q falls to about 4.8 and the tails carry the loss as current.
     - 5.2 kohm gate resistors, tails retuned for swing and stress, and a start state for the sweep instead of a small resistor. The resistors' noise on the gates was first taken to be in no simulation. The corner models that signoff loads do give res_high_po its thermal noise (F20).
     - Bench ``tank`` (.ac injection across each tank with the pairs disabled, both VCOs at vtune 0.30 and 1.50 V) prints tank_loss_pct, held to 20 % at every corner by row tank_loss. It reads 3.7 to 7.4 % at tt against 36 to 55 % with the old resistors in the same bench. Rows stress, gate_offset and drift are still met.
   * - F11
     - blocks rows
     - Extraction writes one device for every gate region, so a drawn circuit of many small units simulates tens of times slower than its schematic and the sweep times out.
     - Non-RF devices drawn as a few wide fingers. RF fingers are merged for simulation by the project's own extraction (Magic's ext2spice merge) through the ``extracted`` key.
     - ``make layout`` writes build/layout/CELL.spice, where parallel fingers are one line: 26, 28 and 30 device lines for vco_core_h, vco_core_l and mixer. With steps of at most 4 ps, a sweep run at tt with the three cells extracted took 192 CPU-s, against the 240 s allowed, run beside the former 2 ps deck, which took 386 s on the same loaded machine. The trapezoidal rule then reads a tank's frequency 0.05 % low at 3.1 GHz, and the IF ends moved by 0.1 and 0.9 MHz.
   * - F12
     - blocks a row
     - The coupling MIMs' bottom plates add 50 to 70 fF on each varactor gate, which would pull f_H at 1.50 V below 3.05 GHz once drawn.
     - 80 fF on each gate in the schematics until drawn, and the fixed tank capacitors cut to restore the band tops.
     - The sweep's fh_high_ghz and fl_high_ghz at tt, on the extracted cores (rows vco_h_high and vco_l_high). The drawn cores first ran 3 to 4.5 % low, more than the estimate foresaw, so VCO_H's bank was widened and both fixed capacitors trimmed on the extracted cell benches (Design failures, section "Band tops after drawing").
   * - F13
     - costs margin
     - The oscillation shifts both gates of a bank together, and the shift drains through the tap's 45 kohm over about a microsecond, so the tap sits millivolts off its operating point through every point while gate minus tap reads near zero.
     - Gate offset measured against the tap's operating point, tap_shift_mv added, and every frequency bench starts from a gate charge that cancels the shift.
     - Rows gate_offset, tap_shift (sweep), chain_tap_shift (the chain's settled reference) and model_tap_shift (the model bench's table and midpoint runs, whose midpoints start from the start charge interpolated between table points), each at 1 or 2 mV. Unit test ``test_gate_and_tap_off_together_are_reported`` (gate and tap both 3 mV below the operating point read 3 mV of tap shift, where the old measure read zero).
   * - F14
     - risks a row
     - At the nine table points any interpolation is exact, so a model with no gain between points passes a comparison there.
     - The model bench compares at the eight midpoints and prints the model's own IF ends and K_VCO ratio.
     - Bench ``model`` takes the tables from runs of both VCOs into the mixer at the nine points, with VCO_L tuned to 2·vref − vtune by the bench, and runs the whole circuit at the eight midpoints 0.375 to 1.425 V, where the model must interpolate. fif_error_mhz reads 8.1, 9.4 and 7.3 MHz at tt, ss_cold and ff_hot (development runs of ``signoff sim signoff/lorband.toml model``) against the 20 MHz row model_fif. The unit tests of the interpolation include a linear table that must come back exactly at the midpoints, where a model with no gain between points would be half a step off. [[fault]] tap_divider moves the tables and is caught by row model_kvco_ratio on the model's own K_E ratio (6.7 at tt from the table runs of a development run of the patched copy).
   * - F15
     - risks a row
     - The planned layout fault was a swapped gate, which signoff already tries, and the configuration with the extracted simulation has no LVS.
     - The circuit fault is the splitter's Miller capacitor at a tenth of its value. The layout fault is an LVS-clean parasitic slip.
     - [[fault]] miller_tenth, caught by row splitter_pm (phase margin -4.5 degrees at tt in a development run with the patch applied). [[fault]] tank_strap_m1 continues the VCO tank straps on metal 1 under the coupling MIM arrays: DRC and LVS of vco_core_h still pass with it, each tank gains about 96 fF to the substrate, and row vco_h_high reads 3.023 GHz at tt (development run of the patched copy). The sign-off run plants these and the two of the later work, tap_divider (model) and bias_wait_short (logic).
   * - F16
     - costs margin
     - No model here includes poly gate resistance, so wide RF fingers contacted at one end would wreck the tank's Q unseen.
     - RF fingers stay narrow with gate contacts at both ends, and only non-RF devices get wide fingers.
     - The layout scripts' finger widths and contacts, and the hand estimate in the layout notes: Q of 62 and 87 for the varactor halves and 43 and 87 for the cross-pair devices at the top of each band, and under 1.5 degrees of phase from the quad and RF pair gates.
   * - F17
     - costs margin
     - A two-section RC ladder's two real poles cannot both sit inside 1.2 to 1.4 GHz once the buffer's input loads the second section.
     - The sideband and the swing are the budgets that matter. The two ladder-pole rows stay unmet with their attempts.
     - Bench ``poles`` at tt, and the sweep's sideband_dbc and if_swing_mvppd at every corner. Three ladders were run (Design failures, section "Ladder poles"), and the rows stand in signoff/pending with the best figures.

Findings of later work
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F18
     - risks rows
     - The kit scales a device's mismatch by its mult, and the merged extraction writes parallel fingers as one line with M only, so a whole varactor bank or tail array drew the mismatch of a single finger. The 32-sample mismatch run read a K_E ratio of 3.35 and six stress misses from that.
     - layout/extract.tcl writes each merged line's count as mult as well.
     - ``make mismatch`` at ss_cold after the fix: worst K_E ratio 2.77 and two samples over the stress bound, which stand in signoff/pending. The nominal extracted netlists are unchanged apart from the added parameter, and the drawn cells' configurations still end SIGNOFF PASS.
   * - F19
     - risks a row
     - The IF's third harmonic reaches -18 dBc at the buffer output and sits a few resolution widths from f_L or f_H over a 15 ns window, so a fit without it reads part of it as feedthrough, in either direction (f_H read -87.4 dBc against -75.4 refitted at 1.05 V, tt).
     - The sweep fits the IF's second to fifth harmonics wherever the window resolves them from the other lines.
     - Unit test ``test_if_harmonic_beside_a_tank_line_is_not_read_as_feedthrough`` (a -27 dBc third harmonic 170 MHz from f_L leaves a -70 dBc f_L line read within 3 dB).


Findings on the finished specification
--------------------------------------

The built specification was reviewed in the same way, with runs outside the project (a .noise run of the splitter, sweeps at more crossings, mismatch with another seed and 4 us runs with no start charge), and the plan was fixed for each finding. Figures below are from the sign-off run named in the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F20
     - costs margin
     - No run reported phase noise. The splitter with 100 kohm R_in and R_fb put about 65 nV/rtHz on vtune_l at 1 MHz, about -90 dBc/Hz on the IF where K_L is largest, 30 dB above each tank's own noise.
     - R_in = R_fb = 8.0 kohm and a quieter first stage (Design failures, section "Splitter noise"), buffered bank taps, a noise bench and a phase-noise estimate in the datasheet. The kit's res_high_po makes its own thermal noise in the corner models that signoff loads, so no stand-in is added (Design failures, section "Noise of the kit's poly resistors").
     - Bench ``noise`` (.noise at vtune 0.30, 0.90 and 1.50 V, KLU off) with rows noise_vco_l (26 nV/rtHz), noise_vco_h (13), noise_split (23), noise_poly (a lone kit resistor against 4kTR) and noise_resistors (every poly resistor of the splitter, the bias cell and both banks makes noise at its output). The datasheet's phase-noise table is printed by ``python3 -m lorband.phasenoise`` from the noise, sweep and tank benches of the same run.
   * - F21
     - risks reliability
     - Each tail mirror copied one reference unit, a 12 % sigma of tail current, so 2 of 32 mismatch samples at ss_cold and half of 16 at fs, 1.9 V, -40 C exceeded 1.95 V of stress.
     - Each reference is 16 units at the tail's current density (3 % sigma), fed by 160 units of the bias cell's mirror, and VCO_H's tail was cut from 100 to 88 units for a 1.90 V nominal ceiling.
     - ``make crossings`` (the sweep at all 20 crossings) and ``make mismatch`` (32 samples at fs_1v9_cold, the crossing of highest nominal stress), recorded in Corners and mismatch, sections "Crossings of process, supply and temperature" and "Tail references and mismatch".
   * - F22
     - plan error
     - Separate node densities of vtune_l and the gates miss their correlation through vref and the taps.
     - Each VCO's control is one two-node output, its bank's sd node against its gates' common mode.
     - Bench ``noise`` takes v(sd, gate common mode) for VCO_L and v(gate common mode, sd) for VCO_H as single outputs, with the gates' common mode from a noiseless sum. sd is the bank's end of the 0.5 kohm control filter, so the filter resistor counts too.
   * - F23
     - risks a row
     - With 8.6 kohm resistors the splitter's output device sources R_fb's current at vtune 0.30 V and falls into triode at 1.7 V, slow and hot.
     - 52 output units of 12/0.35 on a 600 uA sink.
     - Bench ``stability`` prints output_margin_mv and vtune_l_error_mv at both tuning ends, with row split_headroom (50 mV) and row split_bandwidth (40 MHz). At ss_1v7_hot the margin is 79.7 mV (stability bench at that crossing of corners/crossings.toml, development run).
   * - F24
     - costs margin
     - The model bench's table runs tuned VCO_L to the ideal 2·vref − vtune while the circuit's pins sat millivolts away behind the fixture's 100 ohm and 1 kohm.
     - The table runs tune VCO_L to 2·v(vref) − v(vtune) as measured, the tables carry the measured vref, and the model is evaluated at each run's measured pins.
     - Bench ``model``. Unit tests ``test_tables_taken_off_the_nominal_vref_give_their_entries_back`` and ``test_vref_for_each_point``.
   * - F25
     - blocks a row
     - Splitting the top level into lorband_core and lorband would leave the model bench's table netlist and the probe paths without their instances.
     - The split, the table netlist and the probes move in one change when the macro is drawn.
     - spice/lorband_core.spice holds the six cells and lorband the core with its two coils. The model bench's table netlist is lorband_core less its splitter with vtune_l brought out (lorband.model's pair_subckt), and every probe path names the core (xdut.xcore.xvcoh.gate_p, xdut.xcore.vbias_h, xdut.xcoilh.lp). The top cell's instances carry the netlist's names and vbias_h, vbias_l and vtune_l are labelled in it. Bench ``model`` and every whole-circuit bench at the three corners in ``signoff run signoff/lorband.toml``, and bench ``core`` of signoff/lorband_core.toml. Unit tests ``test_pair_has_no_splitter_and_a_vco_l_pin``, ``test_core_without_splitter_fails`` and ``test_top_level_without_core_fails``.
   * - F26
     - costs margin (records)
     - The notes beside the VCO cores' tail, pair and switch gave sizes from before the tank repair.
     - Each note gives the reason for the size as built.
     - The cores' notes were rewritten with the 16-unit references and read against the netlists.
   * - F27
     - costs margin
     - Taps settled in 23.3 us at a slow, hot crossing against the controller's 25.6 us wait, a tail in 4.7 ns against 5 ns at a fast, cold one, and the loop-gain and step margins parted by 3.2 degrees at a cold fs crossing. The reference current's tolerance was stated nowhere.
     - The buffered taps settle in a few microseconds, so the wait keeps about nine times the slowest settling. The parting came from the splitter's nulling zero and the bank's series-resistance zero near its crossover (Design failures, section "Margin parting at fs and cold").
     - Bench ``settle`` at all 20 crossings of corners/crossings.toml with typical passives, held to 21.3 us (20 % under the wait) by a row there: slowest 2.89 us at sf_1v9_hot, and under 5.3 us at the two slowest crossings for ibias from 6 to 30 uA (development runs of the present design with the bench's ibias_error parameter). Bench ``stability`` at the same crossings: the two margins part by at most 0.91 degrees. Bench ``startup``: every tail within 10 % after at most 1.48 ns (fs_1v9_cold). The port table states the ibias range.
   * - F28
     - costs margin
     - In 4 us runs with no start charge both taps climbed 6 to 9 mV above their operating points at vtune 0.90 V, and the IF settled about 4 MHz below the sweep's.
     - Each bank line is driven by a buffer of about 0.6 kohm output from a filtered replica node that no bank loads. The climb came from the transient solver, not from a current in the circuit (Design failures, section "Tap climb in long runs").
     - ``make longrun``: the whole circuit for 4 us at vtune 0.30, 0.90 and 1.50 V at tt, IF against the sweep's within 0.08 MHz and both taps within 0.07 mV of their operating points at every point (run of the design before the bias cell's 3/3 units and the 2/0.5 tail units, not repeated since; the change leaves the taps' operating points at tt within 0.3 mV). Bench ``buffers`` holds each buffer's step overshoot between -5 and 15 % (row tap_buffer_step).


Findings on the quiet design
----------------------------

The quiet, stiff-tap design and the plan of the closed-loop mode were reviewed in the same way, with runs outside the project (benches at crossings whose passives sit opposite to the devices, the noise and buffer benches at six crossings, 16 mismatch samples with another seed, a long run at a slow, hot crossing) and with a reading of the closed-loop plan by hand. The plan was fixed for each finding. F30 and F33 to F37 concern the closed-loop mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F29
     - plan error
     - The plan said that the kit's res_high_po is noiseless in ngspice, from the older libs.ref model. The corner models that signoff loads give it plain r models, so stand-ins counted every poly resistor twice.
     - No stand-ins (Design failures, section "Noise of the kit's poly resistors").
     - Bench ``noise``, rows noise_poly (a lone kit resistor against 4kTR) and noise_resistors (every poly resistor of the tuning paths seen at its output), at the locked corners and at all 40 runs of ``make crossings``.
   * - F30
     - costs margin
     - The 8 kohm R_in draws 67 to 83 uA from vtune at the tuning ends, which a passive charge-pump filter would carry as a static phase error that changes along the chirp.
     - The closed-loop mode's active loop filter drives vtune.
     - Not covered yet. The closed-loop mode is later work. The port table states the vtune current.
   * - F31
     - risks reliability
     - At fs_1v9_cold, 16 mismatch samples with another seed reached 1.973 V of stress (mean 1.896 V, sigma 30 mV), under two sigma of margin at the 1.884 V nominal.
     - The bias cell's mirrors use 3/3 units (tap feeds and sinks among them), which cut each tap's mismatch from 15 to 5 mV sigma, and the VCO tail mirrors use 2/0.5 units, which cut the tail current's from 3.9 to 1.4 % (Design failures, section "Stress margin with mismatch").
     - ``make mismatch`` and ``make mismatch MISMATCH_SEED=2`` (32 samples each at fs_1v9_cold, the crossing of highest nominal stress): stress sigma 9.7 and 7.2 mV, worst 1.898 and 1.896 V, mean plus three sigma 1.910 and 1.903 V, every sample within 1.95 V. ``make crossings`` holds the nominal stress within 1.90 V at all 40 crossings (Corners and mismatch).
   * - F32
     - costs margin
     - At a slow, 1.7 V, 105 C crossing with high-resistance passives the control densities exceeded the budgets of 26 and 23 nV/rtHz, about -100.5 dBc/Hz on the IF.
     - The noise bench runs at every crossing with typical and with high passives, and the IF phase noise from the tuning paths is judged there against -100 dBc/Hz at 1 MHz. The density budgets are held at the locked corners.
     - ``make crossings`` runs bench ``noise`` and the sweep at all 40 crossings and prints each crossing's densities and IF phase noise (Corners and mismatch, section "Tuning-path noise at the crossings"): at most -100.8 dBc/Hz at 1 MHz (ss_1v7_hot_high, vtune 1.50 V). The control densities exceed the locked-corner budgets by up to 0.6 nV/rtHz at the ten hot crossings with high passives, where K_L is lower. Bench ``noise`` at the locked corners keeps rows noise_vco_l, noise_vco_h and noise_split.
   * - F33
     - plan error
     - A vtune driver of gain G after a passive filter would raise the loop's crossover and cost about 9 degrees of margin at the chirp's start at ss_cold.
     - An active loop filter with the charge pump at vref, and a PLL record with the sampling delay and the amplifiers' poles.
     - Not covered yet. The closed-loop mode is later work.
   * - F34
     - risks a row
     - A DC-coupled CML prescaler at the IF buffer's output common mode leaves its clock devices about 60 mV over threshold at ss_cold.
     - The prescaler's clock inputs are AC-coupled through kit MIMs with their own bias, counted in the buffer's output pole.
     - Not covered yet. The closed-loop mode is later work.
   * - F35
     - plan error
     - A tri-state PFD from the kit's flip-flops is blind for about 2.6 ns after the later edge at ss, -40 C, so it cannot be linear over ±2π at 125 MHz.
     - Linear over ±π at 125 MHz at ss_cold, with the lock record's phase error inside that range.
     - Not covered yet. The closed-loop mode is later work.
   * - F36
     - costs margin
     - The loop's cells in every whole-circuit deck would double a sweep run and take CI far over its time.
     - Open-loop decks carry the prescaler only, a short closed-loop deck runs in CI, and the lock record is a make target.
     - Not covered yet. The closed-loop mode is later work.
   * - F37
     - costs margin
     - A 10 nV/rtHz vtune driver would set more IF frequency noise than the whole tuning-path budget.
     - The loop-filter amplifier at most 5 nV/rtHz at 1 and 10 MHz, and a closed-loop phase-noise line in the PLL record.
     - Not covered yet. The closed-loop mode is later work.

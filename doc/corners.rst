Corners and mismatch
====================

The sign-off configuration runs every bench at three locked corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, resistors and capacitors low). The lorband specification allows any of the five process corners with any supply from 1.7 to 1.9 V, any temperature from -40 to 105 C and either passive corner. The poly resistors and MIM capacitors come from process steps of their own, so their corner does not follow the transistors', and supply and temperature are set by the system around the macro. The locked corners tie slow devices to high passives and fast devices to low ones, and never skew NMOS against PMOS. The crossed corners below cover those combinations.

Crossed corners
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 9 8 8 10 51

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - res, cap
     - why it is a worst case
   * - ss_cold_low
     - ss
     - 1.7
     - -40
     - low
     - Low capacitance raises both tanks together, which puts the IF at vtune 0.30 V lowest. Low resistors raise the three poles, so the f_H + f_L sideband is least filtered, and they lower the mixer and buffer loads while the devices are slowest.
   * - ff_hot_1v7
     - ff
     - 1.7
     - 105
     - low
     - A fast part in a hot package on the low rail. The tails, the splitter output and the buffer have the least headroom while hot devices have the least mobility, and low capacitance puts both tanks high.
   * - ff_hot_high
     - ff
     - 1.9
     - 105
     - high
     - High capacitance lowers both tanks, which puts the IF at vtune 0.30 V highest. High resistors and capacitors put the poles lowest, so the swing at the top of the band is smallest, and hot tanks start slowest.
   * - sf
     - sf
     - 1.8
     - 27
     - nominal
     - Slow NMOS with fast PMOS. The tanks, varactors, quad and buffer are NMOS, while the splitter's loads and about half of the bias cell's devices are PMOS, so the skew moves the splitter's offset and the bias currents against the NMOS replicas that set the bank taps.
   * - fs
     - fs
     - 1.8
     - 27
     - nominal
     - Fast NMOS with slow PMOS, the opposite skew.

The crossings are kept in corners/crossed.toml, a configuration of kind models outside signoff/ so that CI does not run it. It holds the six benches below with the same decks, post scripts, cell library, drawn cells and SPICE settings as the sign-off configuration, so the six cells run from their extractions and the nets between them from the top cell's. It also holds the rows that judge these benches, with the specification's limits and the project's own bounds. The VCO tuning ranges and the three pole positions are held at tt only, so they have no row here and their figures are printed without a verdict. ``make -j3 crossed`` builds the netlists and layouts and runs each bench at each crossing, three runs at a time, with::

   signoff sim corners/crossed.toml BENCH --corner CORNER --samples 0 -j 1

into build/crossed/BENCH/CORNER, with its log in build/crossed/BENCH/CORNER.log.

Note that ``--corner`` replaces each row's own corners, so the start-up rows, which the specification states at 1.7 V slow and cold, were judged at every crossing. With ``--samples 0`` the f_H feedthrough row, which is judged on mismatch samples, is left out, and its nominal figure is printed without a verdict.

Results
-------

Every one of the 30 runs completed, and every row that judges them is met at every crossing. The runs were made with ``make -j3 crossed`` on the drawn macro, with the six cells and the nets between them extracted, beside the other records on the same machine. The tables below are printed by doc/corner_tables.py from the logs of that run. Figures are as the bench printed them, in the unit that their name ends in, and a verdict follows each figure that a row judges. The decks' intermediate measures, which a loop prints once per pass (the stability bench's crossover and phase, the tank bench's resonance and loss, the sweep's start-charge measures), are in each log and are left out here.

.. list-table:: taps
   :header-rows: 1

   * - figure
     - row
     - limit
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - tap_h_v
     - no row
     - none
     - 1.2829
     - 1.1279
     - 1.1345
     - 1.1789
     - 1.2453
   * - tap_l_v
     - no row
     - none
     - 1.159
     - 1.0029
     - 1.0093
     - 1.0543
     - 1.1207
   * - vth_h_v
     - no row
     - none
     - 0.83168
     - 0.67669
     - 0.67747
     - 0.72602
     - 0.79215
   * - vth_l_v
     - no row
     - none
     - 0.81258
     - 0.65596
     - 0.65679
     - 0.70617
     - 0.77232
   * - source_h_v
     - no row
     - none
     - 0.55398
     - 0.55777
     - 0.56188
     - 0.55732
     - 0.55826
   * - source_l_v
     - no row
     - none
     - 0.44811
     - 0.45194
     - 0.45612
     - 0.45146
     - 0.45244
   * - tap_minus_vth_h_mv
     - tap_track_h
     - at least 443, at most 463
     - 451.19 met
     - 451.19 met
     - 457.02 met
     - 452.92 met
     - 453.14 met
   * - tap_minus_vth_l_mv
     - tap_track_l
     - at least 336, at most 356
     - 346.42 met
     - 346.9 met
     - 352.51 met
     - 348.11 met
     - 348.4 met
   * - overdrive_h_mv
     - no row
     - none
     - -102.79
     - -106.59
     - -104.86
     - -104.4
     - -105.12
   * - overdrive_l_mv
     - no row
     - none
     - -101.69
     - -105.04
     - -103.61
     - -103.36
     - -104.04
   * - buffer_offset_h_mv
     - no row
     - none
     - -1.2388
     - -0.52271
     - 0.089617
     - -0.53399
     - -0.47956
   * - buffer_offset_l_mv
     - no row
     - none
     - -0.6409
     - -0.05862
     - 0.30094
     - -0.3133
     - -0.14797
   * - ib_h_ua
     - no row
     - none
     - 323.87
     - 334.16
     - 341.56
     - 333.9
     - 333.19
   * - ib_l_ua
     - no row
     - none
     - 323.87
     - 334.16
     - 341.56
     - 333.9
     - 333.19
   * - supply_ua
     - no row
     - none
     - 1082.1
     - 1110.1
     - 1130.7
     - 1110.2
     - 1106.7
   * - vref_draw_ua
     - no row
     - none
     - 4.0632
     - 3.5741
     - 2.6742
     - 3.2836
     - 3.2746

.. list-table:: stability
   :header-rows: 1

   * - figure
     - row
     - limit
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - phase_margin_deg
     - splitter_pm
     - at least 45
     - 57.813 met
     - 55.441 met
     - 61.221 met
     - 59.254 met
     - 59.261 met
   * - ugf_mhz
     - no row
     - none
     - 41.789
     - 33.503
     - 27.4
     - 34.381
     - 33.681
   * - closed_loop_mhz
     - no row
     - none
     - 67.758
     - 57.367
     - 42.696
     - 54.775
     - 53.58
   * - step_overshoot_pct
     - no row
     - none
     - 10.536
     - 12.38
     - 8.1142
     - 9.4911
     - 9.5113
   * - pm_step_deg
     - no row
     - none
     - 57.989
     - 55.956
     - 60.772
     - 59.172
     - 59.149
   * - pm_difference_deg
     - pm_agreement
     - at most 3
     - 0.1761 met
     - 0.5143 met
     - 0.4496 met
     - 0.0812 met
     - 0.1124 met
   * - phase_margin_030_deg
     - no row
     - none
     - 64.771
     - 63.195
     - 67.081
     - 65.825
     - 65.638
   * - phase_margin_150_deg
     - no row
     - none
     - 57.813
     - 55.441
     - 61.221
     - 59.254
     - 59.261
   * - output_margin_mv
     - no row
     - none
     - 111.84
     - 79.578
     - 278.24
     - 195.25
     - 194.68
   * - output_margin_030_mv
     - no row
     - none
     - 111.84
     - 79.578
     - 278.24
     - 195.25
     - 194.68
   * - output_margin_150_mv
     - no row
     - none
     - 1314.5
     - 1285.2
     - 1484
     - 1399.6
     - 1399.3
   * - vtune_l_error_mv
     - no row
     - none
     - -1.9093
     - -2.0123
     - -1.3869
     - -1.6946
     - -1.5084
   * - vtune_l_error_030_mv
     - no row
     - none
     - -1.9093
     - -2.0123
     - -1.3869
     - -1.6946
     - -1.5084
   * - vtune_l_error_150_mv
     - no row
     - none
     - 0.60285
     - 1.1285
     - 0.99786
     - 0.76821
     - 0.72155
   * - vtune_current_030_ua
     - no row
     - none
     - -87.12
     - -80.538
     - -60.686
     - -72.265
     - -72.278
   * - vtune_current_150_ua
     - no row
     - none
     - 88.406
     - 81.564
     - 61.249
     - 73.118
     - 73.12

.. list-table:: startup
   :header-rows: 1

   * - figure
     - row
     - limit
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - vco_h_ns
     - startup_h
     - at most 20
     - 5.8342 met
     - 7.1469 met
     - 7.4186 met
     - 6.2122 met
     - 6.1136 met
   * - vco_l_ns
     - startup_l
     - at most 20
     - 6.389 met
     - 7.4586 met
     - 8.1898 met
     - 6.5826 met
     - 6.6532 met
   * - tail_settle_ns
     - tail_settle
     - at most 5
     - 1.1999 met
     - 1.1725 met
     - 1.1858 met
     - 1.1896 met
     - 1.2067 met

.. list-table:: poles
   :header-rows: 1

   * - figure
     - row
     - limit
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - pole1_ghz
     - no row
     - none
     - 0.77523
     - 0.69174
     - 0.68523
     - 0.74858
     - 0.7933
   * - pole2_ghz
     - no row
     - none
     - 2.0588
     - 2.254
     - 1.0477
     - 1.3667
     - 1.2833
   * - pole3_ghz
     - no row
     - none
     - 1.5114
     - 1.5113
     - 1.2164
     - 1.3351
     - 1.1982
   * - buffer_gain
     - buffer_gain
     - at least 4
     - 6.5088 met
     - 5.5028 met
     - 5.362 met
     - 6.2366 met
     - 6.659 met

.. list-table:: tank
   :header-rows: 1

   * - figure
     - row
     - limit
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - tank_loss_pct
     - tank_loss
     - at most 20
     - 9.5081 met
     - 8.4219 met
     - 6.3487 met
     - 7.7797 met
     - 7.7065 met

.. list-table:: sweep
   :header-rows: 1

   * - figure
     - row
     - limit
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - if_low_ghz
     - if_low
     - at most 0.35
     - 0.14716 met
     - 0.20672 met
     - 0.25523 met
     - 0.20605 met
     - 0.20055 met
   * - if_high_ghz
     - if_high
     - at least 1
     - 1.2723 met
     - 1.2047 met
     - 1.211 met
     - 1.2424 met
     - 1.2402 met
   * - if_mid_ghz
     - no row
     - none
     - 0.84739
     - 0.80501
     - 0.83308
     - 0.84309
     - 0.84042
   * - kvco_ratio
     - kvco_ratio_stretch
     - at most 2.33
     - 2.3002 met
     - 2.0831 met
     - 2.1531 met
     - 2.2029 met
     - 2.2352 met
   * - kvco_min_mhz_v
     - no row
     - none
     - 616.42
     - 548.69
     - 511.81
     - 563.07
     - 560.09
   * - kvco_max_mhz_v
     - no row
     - none
     - 1417.9
     - 1143
     - 1102
     - 1240.4
     - 1251.9
   * - rel_bandwidth_pct
     - rel_bandwidth_stretch
     - at least 110
     - 158.53 met
     - 141.42 met
     - 130.37 met
     - 143.1 met
     - 144.32 met
   * - if_swing_mvppd
     - if_swing
     - at least 300
     - 835.94 met
     - 605.03 met
     - 506.59 met
     - 702.65 met
     - 791.8 met
   * - sideband_dbc
     - sideband
     - at most -12
     - -26.284 met
     - -27.207 met
     - -30.126 met
     - -29.006 met
     - -29.371 met
   * - fh_feedthrough_dbc
     - fh_feedthrough
     - at most -20
     - -61.005
     - -40.881
     - -38.092
     - -59.002
     - -61.122
   * - fl_feedthrough_dbc
     - no row
     - none
     - -60.577
     - -62.567
     - -27.49
     - -55.707
     - -55.287
   * - extra_edges
     - extra_edges
     - at most 0
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - drift_mhz
     - drift
     - at most 2
     - 0.23033 met
     - 0.59853 met
     - 0.41623 met
     - 0.50805 met
     - 0.50632 met
   * - stress_max_v
     - stress
     - at most 1.95
     - 1.8446 met
     - 1.6648 met
     - 1.6712 met
     - 1.7288 met
     - 1.8032 met
   * - fh_low_ghz
     - no row
     - none
     - 2.4267
     - 2.4509
     - 2.3721
     - 2.4006
     - 2.3989
   * - fh_high_ghz
     - no row
     - none
     - 3.1892
     - 3.1204
     - 3.0281
     - 3.1075
     - 3.1093
   * - fl_low_ghz
     - no row
     - none
     - 1.9169
     - 1.9156
     - 1.8171
     - 1.865
     - 1.8691
   * - fl_high_ghz
     - no row
     - none
     - 2.2795
     - 2.2442
     - 2.1168
     - 2.1946
     - 2.1983
   * - spur_dbc
     - no row
     - none
     - -50.679
     - -55.461
     - -24.898
     - -52.063
     - -51.185
   * - gate_offset_mv
     - gate_offset
     - at most 2
     - 0.51399 met
     - 0.37163 met
     - 0.60362 met
     - 0.47406 met
     - 0.36089 met
   * - tap_shift_mv
     - tap_shift
     - at most 1
     - 0.14072 met
     - 0.11484 met
     - 0.17696 met
     - 0.14573 met
     - 0.10973 met

Misses of the first run
-----------------------

The crossings were first run before the drawn cores were in the sign-off configuration, with every cell from its schematic and the sweep settling for 10 ns. Four runs missed one of the project's own bounds there, and no limit of the specification was missed. Both causes were mended, and the results above are from the run after the mend.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 58

   * - row
     - corner
     - figure
     - cause and mend
   * - drift
     - ss_cold_low, ff_hot_1v7
     - 2.56, 2.05 MHz
     - VCO_L's bank node sd, which the splitter drives through the control filter, rose 33 to 35 mV while the sweep's kick and start charge acted and was still recovering (within 0.5 mV only after 19 to 21 ns) through the window from 10 to 25 ns, where VCO_L's bank is steep (vtune 1.20 and 1.35 V). The sweep now settles for 13 ns before its 15 ns window.
   * - tail_settle
     - sf, fs
     - 9.08, 7.51 ns
     - The figure read the ripple of VCO_L's tail current (vtune 1.50 V) rather than its settling, because its 1 ns moving mean held 1.85 tank cycles. The startup post script now averages the tail current over whole tank cycles, and the unit test ``test_tail_ripple_does_not_read_as_unsettled`` holds a waveform of that shape.

Crossings of process, supply and temperature
--------------------------------------------

corners/crossings.toml holds every crossing of the five process corners with the supply ends (1.7 and 1.9 V) and the temperature ends (-40 and 105 C), 20 in all, with typical passives, and the same 20 crossings with high-resistance passives (res and cap both high). Each is named after its process, supply and temperature (fs_1v9_cold is fs at 1.9 V and -40 C), and a crossing with high passives ends in _high (fs_1v9_cold_high). The configuration holds the sweep, settle, stability, startup, taps, poles, tank and noise benches with the same decks, post scripts, cells and SPICE settings as the sign-off configuration. Its stress row holds the nominal stress to 1.90 V, which leaves 50 mV under the project's 1.95 V bound for mismatch. Its noise rows are the sign-off configuration's noise_poly and noise_resistors, while the three density budgets hold at the locked corners and the crossings judge the tuning paths through the IF phase noise (next section). ``make crossings`` builds the netlists and layouts and runs the noise bench and the sweep at all 40 crossings, three runs at a time, with::

   signoff sim corners/crossings.toml noise --corner CROSSING --samples 0 -j 1
   signoff sim corners/crossings.toml sweep --corner CROSSING --samples 0 -j 1

into build/crossings/noise/CROSSING and build/crossings/CROSSING, with each log beside its folder (build/crossings/CROSSING.log for the sweep). The 40 sweeps took about 48 minutes on three cores, beside the two mismatch runs. A run that fails, or that misses a row, leaves its log as CROSSING.log.part and is listed as failed, and the other runs go on. The make variables CROSSINGS_JOBS (runs side by side, 3 by default), CROSSINGS_SWEEPS (the crossings at which the sweep is run, all by default), CROSSINGS_OUT (the folder of the runs) and CROSSINGS_BUILD (a copy of build/netlist and build/layout to run on, so that a long record stays on one design while the build changes) adjust the target. When the last run ends, ``python3 doc/corner_tables.py crossings`` prints the table below from the sweep logs (with ``--rst`` in this form), and the noise table of the next section follows. With ``--samples 0`` the f_H feedthrough row, which is judged on mismatch samples, is left out. The last column is the device and tuning point of the largest stress, from the sweep's report of each point.

All 80 runs of ``make crossings`` on the drawn macro completed, with the six cells and the nets between them extracted. The noise runs ran three at a time beside CI and the other records, and the sweeps partly so and partly five at a time from a shell loop that runs the target's own command for each crossing, once the target had been stopped to spread the last sweeps over more cores. Every row is met at every crossing except the stretch K_E ratio, noted below.

.. list-table::
   :header-rows: 1

   * - crossing
     - run
     - stress_max_v
     - if_swing_mvppd
     - if_low_ghz
     - if_high_ghz
     - kvco_ratio
     - largest stress
   * - tt_1v7_cold
     - complete
     - 1.8157 met
     - 853.36 met
     - 0.17764 met
     - 1.2629 met
     - 2.3337 met
     - vco_h varactor n at 1.35 V
   * - tt_1v7_hot
     - complete
     - 1.6829 met
     - 606.38 met
     - 0.22874 met
     - 1.2223 met
     - 2.1104 met
     - vco_h varactor n at 1.50 V
   * - tt_1v9_cold
     - complete
     - 1.8431 met
     - 947.87 met
     - 0.18041 met
     - 1.2602 met
     - 2.3343 met
     - vco_h varactor n at 1.35 V
   * - tt_1v9_hot
     - complete
     - 1.7063 met
     - 659.84 met
     - 0.22984 met
     - 1.2208 met
     - 2.1314 met
     - vco_h varactor n at 1.50 V
   * - ss_1v7_cold
     - complete
     - 1.8405 met
     - 849.88 met
     - 0.17161 met
     - 1.2766 met
     - 2.344 met
     - vco_h varactor n at 1.35 V
   * - ss_1v7_hot
     - complete
     - 1.7087 met
     - 620.12 met
     - 0.2251 met
     - 1.2368 met
     - 2.1108 met
     - vco_h varactor n at 1.50 V
   * - ss_1v9_cold
     - complete
     - 1.8679 met
     - 948.27 met
     - 0.17443 met
     - 1.274 met
     - 2.3423 met
     - vco_h varactor n at 1.35 V
   * - ss_1v9_hot
     - complete
     - 1.7324 met
     - 681.41 met
     - 0.22643 met
     - 1.2353 met
     - 2.1341 met
     - vco_h varactor n at 1.50 V
   * - ff_1v7_cold
     - complete
     - 1.7869 met
     - 887.61 met
     - 0.18575 met
     - 1.2505 met
     - 2.3155 met
     - vco_h varactor n at 1.35 V
   * - ff_1v7_hot
     - complete
     - 1.6541 met
     - 571.13 met
     - 0.23029 met
     - 1.2094 met
     - 2.1028 met
     - vco_h varactor n at 1.50 V
   * - ff_1v9_cold
     - complete
     - 1.8163 met
     - 976.91 met
     - 0.18812 met
     - 1.2476 met
     - 2.3197 met
     - vco_h varactor n at 1.35 V
   * - ff_1v9_hot
     - complete
     - 1.6776 met
     - 620.19 met
     - 0.2312 met
     - 1.2078 met
     - 2.1273 met
     - vco_h varactor n at 1.50 V
   * - sf_1v7_cold
     - complete
     - 1.7767 met
     - 799.45 met
     - 0.1809 met
     - 1.264 met
     - 2.314 met
     - vco_h varactor n at 1.35 V
   * - sf_1v7_hot
     - complete
     - 1.6464 met
     - 548.52 met
     - 0.23082 met
     - 1.2234 met
     - 2.1068 met
     - vco_h varactor n at 1.50 V
   * - sf_1v9_cold
     - complete
     - 1.8051 met
     - 877.54 met
     - 0.18311 met
     - 1.2612 met
     - 2.3148 met
     - vco_h varactor n at 1.35 V
   * - sf_1v9_hot
     - complete
     - 1.67 met
     - 584.92 met
     - 0.23145 met
     - 1.2218 met
     - 2.1287 met
     - vco_h varactor n at 1.50 V
   * - fs_1v7_cold
     - complete
     - 1.8526 met
     - 888.26 met
     - 0.17453 met
     - 1.2616 met
     - 2.3508 met
     - vco_h varactor n at 1.35 V
   * - fs_1v7_hot
     - complete
     - 1.719 met
     - 634.05 met
     - 0.22613 met
     - 1.2212 met
     - 2.1093 met
     - vco_h varactor n at 1.50 V
   * - fs_1v9_cold
     - complete
     - 1.8806 met
     - 992.93 met
     - 0.1774 met
     - 1.259 met
     - 2.3559 met
     - vco_h varactor n at 1.35 V
   * - fs_1v9_hot
     - complete
     - 1.7427 met
     - 699.49 met
     - 0.22752 met
     - 1.2198 met
     - 2.131 met
     - vco_h varactor n at 1.50 V
   * - tt_1v7_cold_high
     - complete
     - 1.8072 met
     - 806.13 met
     - 0.20254 met
     - 1.2658 met
     - 2.3745 met
     - vco_h varactor n at 1.35 V
   * - tt_1v7_hot_high
     - complete
     - 1.6758 met
     - 534.93 met
     - 0.2533 met
     - 1.2252 met
     - 2.1385 met
     - vco_h varactor n at 1.50 V
   * - tt_1v9_cold_high
     - complete
     - 1.8346 met
     - 888.78 met
     - 0.20484 met
     - 1.2633 met
     - 2.3773 met
     - vco_h varactor n at 1.35 V
   * - tt_1v9_hot_high
     - complete
     - 1.6993 met
     - 569.12 met
     - 0.25411 met
     - 1.2238 met
     - 2.1585 met
     - vco_h varactor n at 1.50 V
   * - ss_1v7_cold_high
     - complete
     - 1.8318 met
     - 803.86 met
     - 0.19709 met
     - 1.2796 met
     - 2.375 met
     - vco_h varactor n at 1.35 V
   * - ss_1v7_hot_high
     - complete
     - 1.7014 met
     - 557.8 met
     - 0.2501 met
     - 1.2395 met
     - 2.1444 met
     - vco_h varactor n at 1.50 V
   * - ss_1v9_cold_high
     - complete
     - 1.8597 met
     - 897.34 met
     - 0.19945 met
     - 1.2771 met
     - 2.3862 met
     - vco_h varactor n at 1.35 V
   * - ss_1v9_hot_high
     - complete
     - 1.7254 met
     - 605.89 met
     - 0.25114 met
     - 1.2381 met
     - 2.1599 met
     - vco_h varactor n at 1.50 V
   * - ff_1v7_cold_high
     - complete
     - 1.7808 met
     - 823.75 met
     - 0.2102 met
     - 1.2534 met
     - 2.358 met
     - vco_h varactor n at 1.35 V
   * - ff_1v7_hot_high
     - complete
     - 1.6474 met
     - 483.9 met
     - 0.25461 met
     - 1.2125 met
     - 2.1321 met
     - vco_h varactor n at 1.50 V
   * - ff_1v9_cold_high
     - complete
     - 1.8087 met
     - 886.53 met
     - 0.21215 met
     - 1.2508 met
     - 2.3634 met
     - vco_h varactor n at 1.35 V
   * - ff_1v9_hot_high
     - complete
     - 1.6712 met
     - 506.59 met
     - 0.25523 met
     - 1.211 met
     - 2.1531 met
     - vco_h varactor n at 1.50 V
   * - sf_1v7_cold_high
     - complete
     - 1.7679 met
     - 737.85 met
     - 0.20598 met
     - 1.2665 met
     - 2.3595 met
     - vco_h varactor n at 1.35 V
   * - sf_1v7_hot_high
     - complete
     - 1.6393 met
     - 442.73 met
     - 0.25572 met
     - 1.226 met
     - 2.1375 met
     - vco_h varactor n at 1.50 V
   * - sf_1v9_cold_high
     - complete
     - 1.7968 met
     - 789.97 met
     - 0.20777 met
     - 1.264 met
     - 2.3596 met
     - vco_h varactor n at 1.35 V
   * - sf_1v9_hot_high
     - complete
     - 1.6631 met
     - 451.97 met
     - 0.25612 met
     - 1.2246 met
     - 2.1578 met
     - vco_h varactor n at 1.50 V
   * - fs_1v7_cold_high
     - complete
     - 1.845 met
     - 842.32 met
     - 0.19929 met
     - 1.2651 met
     - 2.3771 met
     - vco_h varactor n at 1.35 V
   * - fs_1v7_hot_high
     - complete
     - 1.712 met
     - 578.17 met
     - 0.25046 met
     - 1.2244 met
     - 2.1504 met
     - vco_h varactor n at 1.50 V
   * - fs_1v9_cold_high
     - complete
     - 1.8726 met
     - 943.02 met
     - 0.20168 met
     - 1.2626 met
     - 2.3883 met
     - vco_h varactor n at 1.35 V
   * - fs_1v9_hot_high
     - complete
     - 1.7358 met
     - 633.62 met
     - 0.25152 met
     - 1.2231 met
     - 2.1577 met
     - vco_h varactor n at 1.50 V

Stress is highest at 1.9 V and -40 C, where the tanks swing most, and fast NMOS with slow PMOS is the worst process corner by a small step. The largest stress is 1.881 V at fs_1v9_cold, on VCO_H's varactor at vtune 1.35 V, so that crossing carries the mismatch runs below. High passives lower the stress by 6 to 9 mV, since the larger capacitors lower the tank frequencies and with them the parallel resistance. The lowest swing at the divider gates is 443 mVppd (sf_1v7_hot_high), and the largest K_E ratio is 2.388 (fs_1v9_cold_high), above the 2.33 stretch ratio at 16 of the 20 cold crossings and within the specification's 3.

Before the change, development runs of the same configuration put fs_1v9_cold at 1.943 V, tt_1v9_cold at 1.911 V and ff_1v9_cold at 1.891 V. A 16-unit reference with 100 tail units left fs_1v9_cold at 1.942 V, and 90 and 88 tail units brought it to 1.894 and 1.884 V, about 5 mV for each tail unit. With the 2/0.5 tail units of the present design, 84 units hold it at 1.883 V.

Tuning-path noise at the crossings
----------------------------------

``PYTHONPATH=. python3 doc/corner_tables.py noise`` prints one line for each of the 40 crossings from the noise and sweep runs of ``make crossings`` (``--rst`` gives a list-table). The line holds the three densities at 1 MHz that the noise bench prints (vco_l_noise_nv, vco_h_noise_nv and split_noise_nv, each the worst of vtune 0.30, 0.90 and 1.50 V), and the IF phase noise that the tuning paths set at 1 MHz. The phase noise is estimated as in section "Phase noise" of the datasheet, with both VCOs' gains from the sweep at the same crossing with the same passives. The worst of the three tuning points is printed with its point and judged against -100 dBc/Hz, and the last line names the crossing of highest phase noise.

A crossing whose noise or sweep run was not made, or whose records are missing or can't be read, is listed on the standard error, and the printer exits non-zero after printing every figure that it could read. A run that missed a row still has its figures printed.

On the drawn macro, all 40 noise runs of ``make crossings`` completed with rows noise_poly and noise_resistors met at every crossing. The largest densities at 1 MHz are 26.5 nV/rtHz for VCO_L's control (ss_1v7_hot_high), 12.3 for VCO_H's (ss_1v9_hot_high) and 23.7 for vtune_l (fs_1v7_hot_high), read from the runs' post logs. The printer above was stopped before it finished on these runs, so the IF phase noise at the crossings is not given for the drawn macro. The table and the rest of this paragraph are from the run before the split, IF buffer and bias cell were drawn: The IF phase noise from the tuning paths stays at or below -100 dBc/Hz at 1 MHz at all 40 crossings of the ``make crossings`` run on the present design, worst -100.8 dBc/Hz at ss_1v7_hot_high, and every crossing's worst point is vtune 1.50 V, where K_L is largest. The densities follow the temperature and the poly resistors' corner, and hardly the process or the supply: VCO_L's control reads 18.9 nV/rtHz at -40 C and 25.4 to 25.5 nV/rtHz at 105 C with typical passives, and 26.3 to 26.4 nV/rtHz at 105 C with high passives. At those ten hot crossings with high passives the VCO_L control and vtune_l densities exceed the budgets that hold at the locked corners (26 and 23 nV/rtHz) by up to 0.4 and 0.6 nV/rtHz, while K_L there is about 0.50 GHz/V against the 0.54 GHz/V that the budgets assume, so the IF phase noise keeps 0.8 dB of margin. The splitter's resistors and input pair set most of it, and their noise grows as the square root of resistance and temperature. noise_poly and noise_resistors are met at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - noise run
     - vco_l_noise_nv
     - vco_h_noise_nv
     - split_noise_nv
     - sweep run
     - if_1mhz_dbc
     - at vtune
   * - tt_1v7_cold
     - complete
     - 18.925
     - 8.6978
     - 16.88
     - complete
     - -102.3 met
     - 1.50 V
   * - tt_1v7_hot
     - complete
     - 25.463
     - 12.172
     - 22.508
     - complete
     - -101.0 met
     - 1.50 V
   * - tt_1v9_cold
     - complete
     - 18.906
     - 8.7055
     - 16.858
     - complete
     - -102.6 met
     - 1.50 V
   * - tt_1v9_hot
     - complete
     - 25.437
     - 12.175
     - 22.475
     - complete
     - -101.2 met
     - 1.50 V
   * - ss_1v7_cold
     - complete
     - 18.943
     - 8.6661
     - 16.88
     - complete
     - -102.1 met
     - 1.50 V
   * - ss_1v7_hot
     - complete
     - 25.507
     - 12.23
     - 22.513
     - complete
     - -100.9 met
     - 1.50 V
   * - ss_1v9_cold
     - complete
     - 18.924
     - 8.7294
     - 16.857
     - complete
     - -102.5 met
     - 1.50 V
   * - ss_1v9_hot
     - complete
     - 25.479
     - 12.232
     - 22.479
     - complete
     - -101.1 met
     - 1.50 V
   * - ff_1v7_cold
     - complete
     - 18.914
     - 8.6834
     - 16.882
     - complete
     - -102.4 met
     - 1.50 V
   * - ff_1v7_hot
     - complete
     - 25.43
     - 12.127
     - 22.505
     - complete
     - -101.0 met
     - 1.50 V
   * - ff_1v9_cold
     - complete
     - 18.895
     - 8.6896
     - 16.861
     - complete
     - -102.7 met
     - 1.50 V
   * - ff_1v9_hot
     - complete
     - 25.405
     - 12.132
     - 22.473
     - complete
     - -101.2 met
     - 1.50 V
   * - sf_1v7_cold
     - complete
     - 18.949
     - 8.6367
     - 16.874
     - complete
     - -102.2 met
     - 1.50 V
   * - sf_1v7_hot
     - complete
     - 25.494
     - 12.225
     - 22.501
     - complete
     - -100.9 met
     - 1.50 V
   * - sf_1v9_cold
     - complete
     - 18.936
     - 8.7442
     - 16.855
     - complete
     - -102.5 met
     - 1.50 V
   * - sf_1v9_hot
     - complete
     - 25.47
     - 12.222
     - 22.468
     - complete
     - -101.2 met
     - 1.50 V
   * - fs_1v7_cold
     - complete
     - 18.916
     - 8.6618
     - 16.887
     - complete
     - -102.3 met
     - 1.50 V
   * - fs_1v7_hot
     - complete
     - 25.452
     - 12.121
     - 22.518
     - complete
     - -101.0 met
     - 1.50 V
   * - fs_1v9_cold
     - complete
     - 18.897
     - 8.6833
     - 16.864
     - complete
     - -102.6 met
     - 1.50 V
   * - fs_1v9_hot
     - complete
     - 25.428
     - 12.148
     - 22.486
     - complete
     - -101.2 met
     - 1.50 V
   * - tt_1v7_cold_high
     - complete
     - 19.647
     - 8.7836
     - 17.684
     - complete
     - -102.1 met
     - 1.50 V
   * - tt_1v7_hot_high
     - complete
     - 26.341
     - 12.191
     - 23.562
     - complete
     - -101.0 met
     - 1.50 V
   * - tt_1v9_cold_high
     - complete
     - 19.63
     - 8.792
     - 17.664
     - complete
     - -102.4 met
     - 1.50 V
   * - tt_1v9_hot_high
     - complete
     - 26.32
     - 12.196
     - 23.531
     - complete
     - -101.2 met
     - 1.50 V
   * - ss_1v7_cold_high
     - complete
     - 19.662
     - 8.7501
     - 17.681
     - complete
     - -102.0 met
     - 1.50 V
   * - ss_1v7_hot_high
     - complete
     - 26.38
     - 12.247
     - 23.563
     - complete
     - -100.8 met
     - 1.50 V
   * - ss_1v9_cold_high
     - complete
     - 19.644
     - 8.8144
     - 17.66
     - complete
     - -102.4 met
     - 1.50 V
   * - ss_1v9_hot_high
     - complete
     - 26.358
     - 12.251
     - 23.531
     - complete
     - -101.1 met
     - 1.50 V
   * - ff_1v7_cold_high
     - complete
     - 19.638
     - 8.7703
     - 17.688
     - complete
     - -102.2 met
     - 1.50 V
   * - ff_1v7_hot_high
     - complete
     - 26.311
     - 12.148
     - 23.563
     - complete
     - -101.0 met
     - 1.50 V
   * - ff_1v9_cold_high
     - complete
     - 19.621
     - 8.7769
     - 17.669
     - complete
     - -102.6 met
     - 1.50 V
   * - ff_1v9_hot_high
     - complete
     - 26.292
     - 12.154
     - 23.533
     - complete
     - -101.2 met
     - 1.50 V
   * - sf_1v7_cold_high
     - complete
     - 19.669
     - 8.7134
     - 17.678
     - complete
     - -102.1 met
     - 1.50 V
   * - sf_1v7_hot_high
     - complete
     - 26.369
     - 12.242
     - 23.555
     - complete
     - -100.9 met
     - 1.50 V
   * - sf_1v9_cold_high
     - complete
     - 19.657
     - 8.829
     - 17.66
     - complete
     - -102.4 met
     - 1.50 V
   * - sf_1v9_hot_high
     - complete
     - 26.35
     - 12.242
     - 23.524
     - complete
     - -101.1 met
     - 1.50 V
   * - fs_1v7_cold_high
     - complete
     - 19.639
     - 8.7488
     - 17.69
     - complete
     - -102.1 met
     - 1.50 V
   * - fs_1v7_hot_high
     - complete
     - 26.33
     - 12.141
     - 23.572
     - complete
     - -101.0 met
     - 1.50 V
   * - fs_1v9_cold_high
     - complete
     - 19.621
     - 8.7705
     - 17.669
     - complete
     - -102.5 met
     - 1.50 V
   * - fs_1v9_hot_high
     - complete
     - 26.311
     - 12.169
     - 23.541
     - complete
     - -101.2 met
     - 1.50 V

Worst crossing: ss_1v7_hot_high, -100.8 dBc/Hz at 1 MHz at vtune 1.50 V, against -100 dBc/Hz.

Tail references and mismatch
----------------------------

The varactor stress is the tap voltage plus the gate swing, so it spreads with each bank tap's mismatch and with the tail current's, which sets the swing. Each VCO's tail mirror copies a reference of 16 units of 2/0.5 µm, fed 320 µA by its own branch of the bias cell, into 84 units (vco_core_h) or 112 units (vco_core_l). Reference and tail run at the same 20 µA a unit, and the reference units fill a row of their own at the centre of the tail's rows, with dummies on both sides, so reference and tail share one centroid. Every unit of the bias cell's mirrors is 3/3 µm: the ibias diode and its mirror (10 units each), the pmos diode (10 units), the branches (160 units for each VCO reference), the tap feeds and sinks (one unit each) and the bank-line buffers' tails (80 units each).

An operating-point mismatch run of the whole circuit at fs_1v9_cold (32 samples with the second seed, development run) shows what each change gives. With 1/1 units in the bias cell and 1/0.25 units in the tail mirrors, each tap moved by 15 mV sigma, because the feed and sink of a tap were single units whose difference flows into the tap divider's 40 kohm, and the tail current by 3.9 % sigma (2.2 % from the bias cell's diodes, which both VCOs share, and 3.2 % from the tail mirror). 3/3 units in the bias cell leave 5 mV of tap sigma and 0.7 % of the tail current's, and the 2/0.5 tail units, at the overdrive of the former 1/0.25 units with four times their gate area, 1.4 % in all. The longer tail units raised the nominal tail current by about 4 %, so VCO_H's tail went from 88 to 84 units and VCO_L's from 118 to 112, which holds the nominal stress at fs_1v9_cold at 1.883 V.

``make mismatch`` runs the sweep with 32 fixed-seed samples at fs_1v9_cold, the crossing of highest nominal stress, and ``make mismatch MISMATCH_SEED=2`` draws a second set of 32 into build/mismatch_seed2, each on at most four cores::

   signoff sim corners/crossings.toml sweep --corner fs_1v9_cold --samples 32 -j 4 --out build/mismatch
   signoff sim corners/crossings.toml sweep --corner fs_1v9_cold --samples 32 -j 4 --seed 2 --out build/mismatch_seed2

signoff runs the nominal point and 32 samples, numbered 1 to 32 with the default seed and 20001 to 20032 with the second, and each sample's draw is the same on every run. Each merged line of the extraction carries its finger count as mult, so the kit scales its mismatch by the whole array's area. The two full runs below were made with ``make mismatch`` before the split, IF buffer and bias cell were drawn, with vco_core_h, vco_core_l and mixer extracted and the other blocks from their schematics (``MISMATCH_JOBS=3`` and ``2`` beside ``make crossings``), and each table is printed by ``python3 doc/corner_tables.py mismatch fs_1v9_cold RUN_FOLDER`` at the end of the target, which fails when a sample exceeds 1.95 V or the stress's mean plus three sigma does.

Default seed (build/mismatch):

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 22 12 18

   * - figure
     - nominal
     - mean
     - worst (sample)
     - sigma
     - 3 sigma from the mean, toward the worst
   * - fh_feedthrough_dbc
     - -57.54
     - -52.12
     - -41.45 (5)
     - 4.9
     - -37.27
   * - if_swing_mvppd
     - 1039
     - 1017
     - 828.3 (12)
     - 73
     - 797.6
   * - if_low_ghz
     - 0.1842
     - 0.184
     - 0.1893 (16)
     - 0.0023
     - 0.1908
   * - if_high_ghz
     - 1.262
     - 1.262
     - 1.253 (4)
     - 0.0037
     - 1.251
   * - kvco_ratio
     - 2.349
     - 2.345
     - 2.386 (26)
     - 0.024
     - 2.418
   * - sideband_dbc
     - -28.7
     - -28.65
     - -28.28 (16)
     - 0.16
     - -28.18
   * - stress_max_v
     - 1.883
     - 1.881
     - 1.898 (10)
     - 0.0097
     - 1.91
   * - tap_shift_mv
     - 0.1394
     - 0.1294
     - 0.1654 (5)
     - 0.015
     - 0.1754

Second seed (build/mismatch_seed2):

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 22 12 18

   * - figure
     - nominal
     - mean
     - worst (sample)
     - sigma
     - 3 sigma from the mean, toward the worst
   * - fh_feedthrough_dbc
     - -57.54
     - -52.93
     - -43.43 (20029)
     - 6.3
     - -33.89
   * - if_swing_mvppd
     - 1039
     - 1008
     - 706.8 (20004)
     - 97
     - 718.6
   * - if_low_ghz
     - 0.1842
     - 0.1833
     - 0.1873 (20009)
     - 0.002
     - 0.1892
   * - if_high_ghz
     - 1.262
     - 1.263
     - 1.256 (20032)
     - 0.0028
     - 1.255
   * - kvco_ratio
     - 2.349
     - 2.362
     - 2.412 (20016)
     - 0.029
     - 2.45
   * - sideband_dbc
     - -28.7
     - -28.64
     - -28.09 (20002)
     - 0.19
     - -28.07
   * - stress_max_v
     - 1.883
     - 1.881
     - 1.896 (20021)
     - 0.0072
     - 1.903
   * - tap_shift_mv
     - 0.1394
     - 0.1334
     - 0.1592 (20012)
     - 0.013
     - 0.1728

Sigma is the sample standard deviation of the 32 samples. Worst is the smallest value for the swing and the IF at 1.50 V, and the largest for the others, and the last column lies three sigma from the mean toward the worst. Every one of the 64 samples holds the stress within 1.90 V, the worst being 1.898 V in sample 10 and 1.896 V in sample 20021, both on VCO_H's varactor, and the stress's mean plus three sigma is 1.910 V at the default seed and 1.903 V at the second (sigma 9.7 and 7.2 mV), within the project's 1.95 V bound at both seeds. Every sample meets the specification's f_H feedthrough, swing, IF coverage, K_E ratio and sideband limits. The same tables show the taps' smaller spread in the IF at vtune 0.30 V (2.0 to 2.3 MHz sigma, against 6.1 MHz with 1/1 units in the bias cell) and in the K_E ratio (0.024 to 0.029, against 0.093).

With 1/1 units in the bias cell and 1/0.25 units in the tail mirrors, ``make mismatch`` read a stress sigma of 24 mV and a worst sample of 1.938 V (sample 11) at the default seed, and 16 samples with another seed reached 1.973 V (mean 1.896 V, sigma 30 mV). In a run of the default samples before the bank taps were buffered, the spread of VCO_H's varactor stress (23 mV sigma) came from its tap voltage (11 mV sigma) and its gate swing (19 mV sigma), and the tank amplitudes of the two cores correlated (0.52), which pointed at the bias cell's diodes that feed both references.

On the drawn macro
~~~~~~~~~~~~~~~~~~

``make mismatch`` was started on the drawn macro, with the six cells and the wiring between them extracted, with the default seed and ``MISMATCH_JOBS=2``, beside CI and the other records on the same machine, and the run with the second seed was stopped for lack of time. When this record was written, 28 of the 32 samples with the default seed had finished (samples 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29). The run's nominal point and the other samples had written no figures by then, and the nominal figures below are those of fs_1v9_cold in the ``make crossings`` run, the same configuration and corner. The figures are computed from the finished samples' post logs in the same way as doc/corner_tables.py computes them for a whole run.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 22 12 18

   * - figure
     - nominal
     - mean
     - worst (sample)
     - sigma
     - 3 sigma from the mean, toward the worst
   * - fh_feedthrough_dbc
     - -66.22
     - -53.27
     - -43.27 (10)
     - 7.1
     - -32.01
   * - if_swing_mvppd
     - 992.9
     - 975.5
     - 917.3 (10)
     - 36
     - 868
   * - if_low_ghz
     - 0.1774
     - 0.1775
     - 0.1848 (15)
     - 0.0031
     - 0.187
   * - if_high_ghz
     - 1.259
     - 1.259
     - 1.248 (15)
     - 0.0046
     - 1.245
   * - kvco_ratio
     - 2.356
     - 2.358
     - 2.417 (4)
     - 0.036
     - 2.466
   * - sideband_dbc
     - -28.99
     - -28.96
     - -28.52 (21)
     - 0.22
     - -28.3
   * - stress_max_v
     - 1.881
     - 1.877
     - 1.896 (26)
     - 0.012
     - 1.912
   * - tap_shift_mv
     - 0.1663
     - 0.1297
     - 0.1731 (19)
     - 0.014
     - 0.1721

Every finished sample holds the stress within 1.90 V, and the stress's mean plus three sigma over them is 1.912 V, within the project's 1.95 V. The spread is close to that of the two earlier runs below (sigma 12 mV against 9.7 and 7.2 mV).

Earlier run at ss_cold
~~~~~~~~~~~~~~~~~~~~~~

Before the tail references were widened, ``make mismatch`` ran the sweep at ss_cold, with a single reference unit in each core and 100 tail units in vco_core_h. The sweep's f_H feedthrough with mismatch read worst at ss_cold in the sign-off run before the extraction's mismatch correction (-29.8 dBc over eight samples, against -35.2 at tt and -34.0 at ff_hot), so the sweep was run there with 32 mismatch samples. After the correction the sign-off run's eight samples read -41.9, -33.3 and -32.4 dBc worst at tt, ss_cold and ff_hot, and ss_cold, where stress and start-up are worst, was kept::

   signoff sim signoff/lorband.toml sweep --corner ss_cold --samples 32 -j 4 --out build/mismatch

The run used the sign-off configuration, in which vco_core_h, vco_core_l and mixer were simulated from their extractions and the other blocks from their schematics. Each merged line of the extraction carried its finger count as mult, so the kit scales its mismatch by the whole array's area (Design failures, section "Mismatch of merged devices"). The figures below are from the run after that correction, made with the sweep's former 2 ps steps.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 26 20

   * - figure
     - nominal
     - mean
     - worst (sample)
     - sigma
   * - fh_feedthrough_dbc
     - -36.8
     - -43.5
     - -30.7 (19)
     - 8.1
   * - if_swing_mvppd
     - 810
     - 782
     - 628 (21)
     - 84
   * - if_low_ghz
     - 0.2045
     - 0.2043
     - 0.2376 (9)
     - 0.0093
   * - if_high_ghz
     - 1.2804
     - 1.2814
     - 1.2353 (9)
     - 0.0122
   * - kvco_ratio
     - 2.161
     - 2.195
     - 2.770 (19)
     - 0.259
   * - sideband_dbc
     - -30.4
     - -30.3
     - -29.6 (10)
     - 0.32
   * - stress_max_v
     - 1.875
     - 1.872
     - 2.094 (9)
     - 0.061
   * - tap_shift_mv
     - 0.53
     - 0.51
     - 0.69 (8)
     - 0.10

Sigma is the sample standard deviation of the 32 samples. Worst is the smallest value for the swing and the IF at 1.50 V, and the largest for the others. Every sample meets the specification's f_H feedthrough, swing, IF coverage and sideband limits.

signoff judges only the feedthrough row on the samples and the other rows on the nominal run. Held to every limit and bound, these samples miss:

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 56

   * - sample
     - row
     - figure
     - where
   * - 9, 6
     - stress (project, at most 1.95 V)
     - 2.094, 1.970 V
     - VCO_H's varactor at vtune 1.50 V. Sample 9 also runs f_H 93 MHz below the nominal run at 0.90 V and 41 MHz below at 1.50 V. A development operating-point run of the whole circuit with the same 32 draws (VCO_H's supply current with en_h high and low) puts VCO_H's DC tail current at 1.80 mA mean with a 12 % sigma, at 2.66 mA in sample 9 and 2.17 mA in sample 6, the two largest, with the reference diode's gate 46 mV above the mean in sample 9. The single 1/0.25 reference unit against 100 output units set that spread, which led to the 16-unit references above.

Every sample meets the specification's K_E ratio, the worst being 2.77 in sample 19, and seven samples exceed the stretch ratio of 2.33. Before the extraction carried each merged device's count as mult, the same samples read a worst ratio of 3.35 (sample 19) and six samples above the stress bound (worst 2.12 V). The run's own table shows vco_l_high missed, because ``--corner`` replaced that row's corner, tt, with ss_cold. The specification holds the VCO tuning ranges at typical only.

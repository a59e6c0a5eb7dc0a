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

The crossings are kept in corners/crossed.toml, a configuration of kind models outside signoff/ so that CI does not run it. It holds the six benches below with the same decks, post scripts, cell library and SPICE settings as the sign-off configuration, and the rows that judge them, with the specification's limits and the project's own bounds. The VCO tuning ranges and the three pole positions are held at tt only, so they have no row here and their figures are printed without a verdict. ``make crossed`` netlists the cells and runs each bench at each crossing, one run at a time, with::

   signoff sim corners/crossed.toml BENCH --corner CORNER --samples 0

into build/crossed/BENCH/CORNER, with its log in build/crossed/BENCH/CORNER.log. It has no layout key, so every cell is simulated from its schematic. The mixer has been drawn, and its schematic no longer carries the estimated wire loads (5 to 10 fF on the LO, RF and output nets), so these runs see the mixer without them. The 30 runs took 25 CPU-min.

Note that ``--corner`` replaces each row's own corners, so the start-up rows, which the specification states at 1.7 V slow and cold, were judged at every crossing. With ``--samples 0`` the f_H feedthrough row, which is judged on mismatch samples, is left out, and its nominal figure is printed without a verdict.

Results
-------

Each column below is one run, on the schematics, of the bench named in the table's title at the column's corner, made by the command above. Figures are as the bench printed them, in the unit that their name ends in. A verdict follows each figure that a row judges. The decks' intermediate measures (the stability bench's crossover, bandwidth, phase and step levels, the tank bench's fres, rp and loss, and the sweep's start-charge measures) are printed in each log as well and are not repeated here.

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
     - 1.2818
     - 1.1286
     - 1.1379
     - 1.179
     - 1.246
   * - tap_l_v
     - no row
     - none
     - 1.1542
     - 1.0003
     - 1.0098
     - 1.0512
     - 1.1182
   * - vth_h_v
     - no row
     - none
     - 0.83154
     - 0.67681
     - 0.67799
     - 0.72606
     - 0.7923
   * - vth_l_v
     - no row
     - none
     - 0.81192
     - 0.65558
     - 0.65687
     - 0.70571
     - 0.77198
   * - source_h_v
     - no row
     - none
     - 0.55317
     - 0.55839
     - 0.56464
     - 0.55752
     - 0.55905
   * - source_l_v
     - no row
     - none
     - 0.44453
     - 0.45004
     - 0.4565
     - 0.44904
     - 0.45063
   * - tap_minus_vth_h_mv
     - tap_track_h
     - 443 to 463
     - 450.24 met
     - 451.83 met
     - 459.89 met
     - 452.99 met
     - 453.72 met
   * - tap_minus_vth_l_mv
     - tap_track_l
     - 336 to 356
     - 342.25 met
     - 344.74 met
     - 352.92 met
     - 345.45 met
     - 346.19 met
   * - overdrive_h_mv
     - no row
     - none
     - -102.92
     - -106.56
     - -104.75
     - -104.53
     - -105.32
   * - overdrive_l_mv
     - no row
     - none
     - -102.28
     - -105.31
     - -103.58
     - -103.59
     - -104.44
   * - ib_h_ua
     - no row
     - none
     - 19.628
     - 20.824
     - 21.554
     - 20.655
     - 20.631
   * - ib_l_ua
     - no row
     - none
     - 19.628
     - 20.824
     - 21.554
     - 20.655
     - 20.631
   * - supply_ua
     - no row
     - none
     - 142.72
     - 150.19
     - 154.84
     - 149.23
     - 149
   * - vref_draw_ua
     - no row
     - none
     - 6.0218
     - 5.1611
     - 3.809
     - 4.7826
     - 4.7613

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
     - 61.823 met
     - 62.681 met
     - 69.843 met
     - 66.022 met
     - 65.638 met
   * - ugf_mhz
     - no row
     - none
     - 32.546
     - 27.406
     - 23.691
     - 28.409
     - 27.583
   * - closed_loop_mhz
     - no row
     - none
     - 48.498
     - 39.363
     - 32.964
     - 41.109
     - 39.747
   * - step_overshoot_pct
     - no row
     - none
     - 8.2357
     - 7.4398
     - 3.1708
     - 5.3167
     - 5.7861
   * - pm_step_deg
     - no row
     - none
     - 60.629
     - 61.575
     - 67.154
     - 64.213
     - 63.612
   * - pm_difference_deg
     - pm_agreement
     - at most 3
     - 1.1941 met
     - 1.1061 met
     - 2.6882 met
     - 1.809 met
     - 2.0257 met
   * - phase_margin_030_deg
     - no row
     - none
     - 68.436
     - 71.45
     - 75.686
     - 72.441
     - 71.403
   * - phase_margin_150_deg
     - no row
     - none
     - 61.823
     - 62.681
     - 69.843
     - 66.022
     - 65.638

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
     - at most 20, stated at 1.7 V slow and cold
     - 4.7507 met
     - 5.9639 met
     - 6.2416 met
     - 5.2913 met
     - 5.3297 met
   * - vco_l_ns
     - startup_l
     - at most 20, stated at 1.7 V slow and cold
     - 6.0376 met
     - 7.0515 met
     - 7.7903 met
     - 6.2104 met
     - 6.2478 met
   * - tail_settle_ns
     - tail_settle
     - at most 5
     - 0.66604 met
     - 0.61966 met
     - 0.60726 met
     - 9.0803 missed
     - 7.5137 missed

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
     - 0.93002
     - 0.82058
     - 0.73251
     - 0.92628
     - 0.91998
   * - pole2_ghz
     - no row
     - none
     - 2.3513
     - 2.6185
     - 1.2707
     - 1.4728
     - 1.4789
   * - pole3_ghz
     - no row
     - none
     - 1.5229
     - 1.4802
     - 1.2128
     - 1.2567
     - 1.2614
   * - buffer_gain
     - buffer_gain
     - at least 4
     - 6.5077 met
     - 5.3343 met
     - 4.9551 met
     - 6.1495 met
     - 6.2859 met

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
     - 10.005 met
     - 8.8818 met
     - 6.4911 met
     - 8.0677 met
     - 7.9944 met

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
     - 0.19133 met
     - 0.24954 met
     - 0.29618 met
     - 0.24996 met
     - 0.24588 met
   * - if_high_ghz
     - if_high
     - at least 1.0
     - 1.3258 met
     - 1.2464 met
     - 1.2149 met
     - 1.2654 met
     - 1.2697 met
   * - if_mid_ghz
     - no row
     - none
     - 0.86382
     - 0.82314
     - 0.82794
     - 0.84609
     - 0.84715
   * - kvco_ratio
     - kvco_ratio
     - 1.0 to 3.0
     - 1.9525 met
     - 1.8577 met
     - 1.8831 met
     - 1.914 met
     - 1.9116 met
   * - kvco_ratio
     - kvco_ratio_stretch
     - at most 2.33 (stretch)
     - 1.9525 met
     - 1.8577 met
     - 1.8831 met
     - 1.914 met
     - 1.9116 met
   * - kvco_min_mhz_v
     - no row
     - none
     - 673.3
     - 577.24
     - 525.64
     - 586.88
     - 596.14
   * - kvco_max_mhz_v
     - no row
     - none
     - 1314.6
     - 1072.3
     - 989.85
     - 1123.3
     - 1139.6
   * - rel_bandwidth_pct
     - rel_bandwidth_stretch
     - at least 110 (stretch)
     - 149.55 met
     - 133.28 met
     - 121.6 met
     - 134.02 met
     - 135.11 met
   * - if_swing_mvppd
     - if_swing
     - at least 300
     - 781.74 met
     - 599.82 met
     - 478.46 met
     - 700.05 met
     - 750.33 met
   * - sideband_dbc
     - sideband
     - at most -12
     - -25.635 met
     - -26.462 met
     - -29.052 met
     - -28.423 met
     - -28.53 met
   * - fh_feedthrough_dbc
     - fh_feedthrough
     - at most -20 with mismatch, left out at 0 samples
     - -53.701
     - -43.099
     - -57.2
     - -43.587
     - -41.568
   * - fl_feedthrough_dbc
     - no row
     - none
     - -45.608
     - -53.162
     - -29.013
     - -44.57
     - -41.587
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
     - 2.5585 missed
     - 2.0533 missed
     - 0.69123 met
     - 1.8097 met
     - 1.4564 met
   * - stress_max_v
     - stress
     - at most 1.95
     - 1.8878 met
     - 1.7387 met
     - 1.7581 met
     - 1.8021 met
     - 1.8614 met
   * - fh_low_ghz
     - no row
     - none
     - 2.4878
     - 2.5105
     - 2.4069
     - 2.4485
     - 2.4483
   * - fh_high_ghz
     - no row
     - none
     - 3.2384
     - 3.1658
     - 3.0232
     - 3.1259
     - 3.1313
   * - fl_low_ghz
     - no row
     - none
     - 1.9126
     - 1.9194
     - 1.8083
     - 1.8605
     - 1.8616
   * - fl_high_ghz
     - no row
     - none
     - 2.2965
     - 2.2609
     - 2.1107
     - 2.1986
     - 2.2025
   * - spur_dbc
     - no row
     - none
     - -44.713
     - -42.825
     - -42.426
     - -31.447
     - -31.144
   * - gate_offset_mv
     - gate_offset
     - at most 2
     - 0.6748 met
     - 0.89229 met
     - 0.96041 met
     - 0.82086 met
     - 0.77291 met
   * - tap_shift_mv
     - tap_shift
     - at most 1
     - 0.95032 met
     - 0.95094 met
     - 0.79809 met
     - 0.84201 met
     - 0.91206 met

Misses
------

Every run completed. Four runs exited non-zero, each for one missed row of the project's own, and no row of the specification was missed. The two drift misses stand open in signoff/pending, and the two tail-settling misses were an error of the measurement, mended as described below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 66

   * - row
     - corner
     - figure
     - cause
   * - drift
     - ss_cold_low
     - 2.56 MHz
     - The drift is VCO_L's at vtune 1.20 and 1.35 V, where its bank is steep, because the splitter output vtune_l is still recovering through the 10 to 25 ns window from a disturbance at the start of the point.
   * - drift
     - ff_hot_1v7
     - 2.05 MHz
     - The same mechanism at vtune 1.20 V.
   * - tail_settle
     - sf
     - 9.08 ns
     - The figure read the ripple of VCO_L's tail current (vtune 1.50 V) rather than its settling, because its 1 ns moving mean spanned 1.85 tank cycles instead of a whole number. Mended in the measurement (below).
   * - tail_settle
     - fs
     - 7.51 ns
     - The same measurement error at the same VCO and end. Mended with it.

Drift
~~~~~

f_H moves by at most 0.18 MHz across the window at any point, while f_L rises 2.4 and 2.6 MHz at ss_cold_low and 2.1 MHz at ff_hot_1v7. In the sweep's waveforms, VCO_L's bank source-drain node (sd), which follows vtune_l through the control filter, is 4.3 and 4.0 mV higher over the second half of the window than over the first at ss_cold_low, and 4.3 and 3.4 mV at ff_hot_1v7, against 1.8 and 1.2 mV at ss_cold in the nominal run of the mismatch record below. The bank taps and gate means hold within 1 mV. A development copy of the sweep deck (not kept in the project) that also saves vtune_l, vref and vtune and runs the 1.20 V point for 70 ns shows the whole event. Within 2 ns of the point's start, while the bench's kick and start charge are applied, sd rises 33 to 35 mV above its operating point, and vtune_l 17 mV. The splitter pulls them back and undershoots by 6 to 7 mV at 8 to 12 ns, and sd is back within 0.5 mV of its operating point only after 19 ns (ss_cold_low) and 21 ns (ff_hot_1v7). Through the window vref stays within 0.02 mV and vtune within 0.1 mV, and the settled vtune_l equals its operating point within 0.05 mV. The drift is therefore the splitter's recovery from the start transient, which the sweep's 10 ns of settling does not cover at these corners. It is not a steady drift of the circuit. The same transient gives 1.81 MHz at sf and 1.46 MHz at fs.

Tail settling
~~~~~~~~~~~~~

The tail figure is the sum of the two coil-half currents, held to 10 % of its final value. Its moving mean was 1 ns wide, which holds 1.85 cycles of VCO_L's tank at vtune 1.50 V, and the current carries about 85 % of ripple at f_L and 2·f_L, so the mean kept up to 7 % of ripple after 20 ns, and the final value held the same error. At sf and fs this crossed the 10 % band until 9.1 and 7.5 ns. The startup post script now averages the tail current over whole tank cycles (the fewest that span 1 ns), and the unit test ``test_tail_ripple_does_not_read_as_unsettled`` holds a waveform of that shape. The same post script, rerun on the startup waveforms that ``make crossed`` kept, reads:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - tail_settle_ns
     - 0.50
     - 0.48
     - 0.52
     - 0.49
     - 0.49

Mismatch at ss_cold
-------------------

The sweep's f_H feedthrough with mismatch was worst at ss_cold in the sign-off runs, so the sweep is run there with 32 mismatch samples by ``make mismatch``::

   signoff sim signoff/lorband.toml sweep --corner ss_cold --samples 32 -j 4 --out build/mismatch

signoff runs the nominal point and samples 1 to 32, and sample n sets ``.option seed=n``, so the draw is the same on every run. This run uses the sign-off configuration as it stands, in which the mixer is simulated from the capacitance-only extraction of its layout and every other cell from its schematic. It took 128 CPU-min (33 runs of about 3.9 CPU-min, four at a time).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 26 20

   * - figure
     - nominal
     - mean
     - worst (sample)
     - sigma
   * - fh_feedthrough_dbc
     - -37.5
     - -39.6
     - -28.5 (23)
     - 5.9
   * - if_swing_mvppd
     - 789
     - 763
     - 589 (5)
     - 102
   * - if_low_ghz
     - 0.2289
     - 0.2316
     - 0.2639 (17)
     - 0.0090
   * - if_high_ghz
     - 1.2711
     - 1.2688
     - 1.2273 (17)
     - 0.0133
   * - kvco_ratio
     - 2.004
     - 1.983
     - 2.525 (25)
     - 0.240

Sigma is the sample standard deviation of the 32 samples. Worst is the largest value for the feedthrough, the IF at 0.30 V and the ratio, and the smallest for the swing and the IF at 1.50 V. Every sample meets the specification's f_H feedthrough limit (at most -20 dBc) and every other limit of the sweep. Samples 1 to 8 alone give -29.2 dBc (sample 2).

signoff judges only the feedthrough row on the samples and the other rows on the nominal run. Held to the project's own bounds, two samples miss:

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 60

   * - sample
     - row
     - figure
     - where
   * - 17
     - stress
     - 2.020 V
     - VCO_H's varactor gate_p against the body (vss) at vtune 1.50 V. gate_p peaks at 2.02 V because VCO_H's differential tank amplitude is 1.56 V against 1.19 V in the nominal run, and the pair's common source sits at 0.954 V against 1.034 V. The sweep saves no tail current, so the cause of the larger swing is not resolved.
   * - 25
     - tap_shift
     - 1.052 mV
     - VCO_L's tap (vbias_l) at vtune 1.35 V. VCO_H's tap moves at most 0.17 mV in the same sample.

Samples 2, 12 and 25 also exceed the stretch ratio of 2.33 (2.493, 2.336 and 2.525). The run's own table shows vco_l_high missed at 2.1416 GHz, because ``--corner`` replaced that row's corner, tt, with ss_cold. The specification holds the VCO tuning ranges at typical only.

lorband datasheet
=================

lorband is an equivalent-VCO macro in SKY130 that gives a continuous FMCW chirp source from below 0.35 GHz to above 1.0 GHz. One tuning voltage drives two LC VCOs in opposite directions. VCO_H (about 2.4 to 3.1 GHz) rises with vtune, and VCO_L (about 1.86 to 2.20 GHz) is tuned by vtune_l = 2·vref − vtune from an inverting splitter, so it falls. A Gilbert-cell mixer takes f_IF = f_H − f_L, and an IF buffer drives the divider input. The two varactor banks have staggered bias, so VCO_H's gain is largest near the bottom of the tuning range and VCO_L's near the top, and their sum K_E = K_H(vtune) + K_L(2·vref − vtune) varies by about 2:1 over the band. The macro runs from one 1.7 to 1.9 V supply over -40 to 105 C.

::

   vtune ─┬───────────────────────► VCO_H ── f_H ──► quad ───────┐
          │                         en_h                         │
          │                                                    MIXER ──► RC ladder ──► IFBUF ──► if_p, if_n
          │                                                      │     en_if                en_if
          └──► SPLIT ── vtune_l ──► VCO_L ── f_L ──► RF pair ────┘
                 ▲                  en_l
   vref ─────────┘   vtune_l = 2·vref − vtune

   ibias ──► BIAS ──► a reference branch per block, bank taps vbias_h and vbias_l
             en_bias switches BIAS and SPLIT

The coils are lumped models with a Q of 10 outside the drawn cores. The divider that the IF drives is not part of the macro. The testbenches stand for it with an nfet_01v8 differential pair (W = 4 µm, L = 0.15 µm each) with a 0.5 mA tail on its own supply.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - port
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - one supply domain
   * - vtune
     - in
     - 0.30 to 1.50 V
     - tuning voltage from the loop filter
   * - vref
     - in
     - 0.90 V
     - splitter and bank-tap reference
   * - ibias
     - in
     - 20 µA into the macro
     - reference current for the bias cell
   * - en_bias
     - in
     - CMOS 1.8 V
     - bias cell and splitter
   * - en_h, en_l
     - in
     - CMOS 1.8 V
     - VCO_H and VCO_L
   * - en_if
     - in
     - CMOS 1.8 V
     - mixer and IF buffer
   * - if_p, if_n
     - out
     - 753 mVppd or more over the band
     - IF to the divider input

vtune drives the splitter's input resistor R_in (res_high_po, 100 kΩ nominal) to vref. It therefore sources 5.4 to 6.5 µA into the loop filter at vtune 0.30 V and sinks the same at 1.50 V over the three locked corners (development DC sweep of the split cell). The loop filter must have a low-impedance output, or this current leaves a static phase error that changes along the chirp. vref feeds the splitter's input pair and the bank-tap dividers of the bias cell, which draw 4.5 to 5.1 µA from it (bench taps, three corners). The testbenches drive vtune through 100 Ω, vref through 1 kΩ with 10 pF, ibias from a source with 1 MΩ beside it, and each enable through a sky130_fd_sc_hd__buf_2.

The IF outputs sit at a common mode of 1.00 to 1.01 V at tt over the nine tuning points (development sweep run at tt, below).

Enable sequence and modes
-------------------------

The blocks are enabled in order. The bank taps must settle before the VCOs start, and the IF is valid shortly after the mixer and buffer are enabled.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - step
     - minimum wait
     - reason
   * - en_bias to en_h and en_l
     - 25 µs
     - Each tap charges about 20 pF of varactor gate network from a 2 µA replica feed. Both taps are within 2 mV after 16.9, 20.4 and 15.5 µs at tt, ss_cold and ff_hot (bench settle, sign-off run).
   * - en_h and en_l to en_if
     - none
     - Both VCOs reach 90 % of their settled amplitude within 7 ns at every corner (bench startup).
   * - en_if to ready
     - 35 ns
     - The mixer and buffer tail mirrors charge their gate lines from 20 µA. At vtune 0.90 V the IF is within 2.3, 2.6 and 1.8 MHz of its settled value 33 ns after en_if at tt, ss_cold and ff_hot (bench chain, sign-off run).

The controller lorband_ctrl gives these waits. It is synthesisable SystemVerilog clocked by the 100 MHz reference, and it raises ready no sooner than 35 ns after en_if. It has four modes, and a change of mode passes through the disabled state of every block that the new mode turns off.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - mode
     - blocks enabled
   * - normal
     - bias and splitter, VCO_H, VCO_L, mixer and IF buffer
   * - VCO_H alone
     - bias and splitter, VCO_H
   * - VCO_L alone
     - bias and splitter, VCO_L
   * - standby
     - bias and splitter

When a VCO starts, its oscillation shifts both varactor gates of its bank together by about 11 mV (10.7 mV at most in the trial runs of the development sweep run at tt). The shift drains through the gate resistors and the tap over about a microsecond. At vtune 0.90 V the shifts of the two banks move the IF by only the few megahertz given above. No run measures the IF after enable at other tuning voltages, where one bank's shift acts alone, so the loop must pull in that error after enable.

Electrical characteristics
--------------------------

Every figure in the tables of this section is from the sign-off run, ``signoff run signoff/lorband.toml`` as CI runs it on the last landing, at the three locked corners:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - corner
     - process
     - vdd
     - temp
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 105 C
     - low

Min and max are taken over the three corners, and typ is the tt figure. The view "extracted" means that vco_core_h, vco_core_l and mixer are simulated from their extracted layouts (capacitance only) and split, ifbuf and bias from their schematics with estimated wire loads on the nets between blocks. The splitter, IF buffer and bias cell are not drawn, so no figure in this datasheet comes from a wholly extracted macro. Where the specification holds a row at one corner, the other corners are printed because the bench runs there for another row.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 16 11 11

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
     - view
     - run
   * - IF at vtune 0.30 V
     - 0.204
     - 0.213
     - 0.215
     - GHz
     - at most 0.35
     - extracted
     - sign-off
   * - IF at vtune 1.50 V
     - 1.197
     - 1.238
     - 1.280
     - GHz
     - at least 1.0
     - extracted
     - sign-off
   * - relative bandwidth of the IF
     - 139.1
     - 141.2
     - 144.9
     - %
     - at least 110, stretch
     - extracted
     - sign-off
   * - K_E, largest over smallest of the eight steps
     - 1.97
     - 2.03
     - 2.16
     -
     - 1 to 3 (2.33 stretch)
     - extracted
     - sign-off
   * - IF swing at the divider gates, smallest of the nine points
     - 753
     - 805
     - 810
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - IF swing at vtune 0.90 V, 33 to 48 ns after en_if
     - 1245
     - 1286
     - 1290
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - f_H + f_L sideband at the buffer output, largest of the nine points
     - -30.4
     - -28.8
     - -26.8
     - dBc
     - at most -12
     - extracted
     - sign-off
   * - f_H feedthrough at the buffer output, worst of eight mismatch samples
     - -35.2
     - -35.2
     - -29.8
     - dBc
     - at most -20
     - extracted
     - sign-off
   * - f_H at vtune 0.30 V
     - 2.356
     - 2.408
     - 2.453
     - GHz
     - at most 2.45 at tt
     - extracted
     - sign-off
   * - f_H at vtune 1.50 V
     - 3.093
     - 3.100
     - 3.106
     - GHz
     - at least 3.05 at tt
     - extracted
     - sign-off
   * - f_L at vtune 1.50 V
     - 1.813
     - 1.862
     - 1.908
     - GHz
     - at most 1.90 at tt
     - extracted
     - sign-off
   * - f_L at vtune 0.30 V
     - 2.151
     - 2.195
     - 2.238
     - GHz
     - at least 2.15 at tt
     - extracted
     - sign-off
   * - VCO_H start-up, enable to 90 % amplitude, worse end
     - 5.2
     - 5.4
     - 5.7
     - ns
     - at most 20 at ss_cold
     - extracted
     - sign-off
   * - VCO_L start-up, enable to 90 % amplitude, worse end
     - 6.2
     - 6.2
     - 6.6
     - ns
     - at most 20 at ss_cold
     - extracted
     - sign-off
   * - power, every block enabled
     - 17.3
     - 19.3
     - 21.5
     - mW
     - at most 40 at tt
     - extracted
     - sign-off
   * - splitter phase margin, worse tuning end
     - 62.6
     - 65.7
     - 69.1
     - deg
     - at least 45
     - extracted
     - sign-off
   * - device stress over the nine points
     - 1.77
     - 1.83
     - 1.87
     - V
     - at most 1.95, project bound
     - extracted
     - sign-off

The specification states start-up and power on the schematic. Both are given here on the same view as every other row, with the two cores and the mixer extracted. Stress is the largest voltage across any two terminals of a cross-pair, varactor, quad or RF-pair device. No phase-noise figure is given, because ngspice has no periodic noise analysis and no run here estimates it. The kit's res_high_po model is also noiseless in ngspice, so the noise of the varactor gate resistors is in no simulation.

Tuning and K_E
--------------

.. figure:: tuning.png
   :width: 80 %

   IF and K_E against vtune at the three locked corners, from the sweep waveforms of the sign-off run (extracted view), drawn by doc/plot_tuning.py.

The sweep bench runs the whole circuit at the nine tuning points 0.30 to 1.50 V, each from its own start state with every enable high, 13 ns of settling and 15 ns measured. f_H and f_L are interpolated zero crossings of the differential tank voltages over whole cycles, and the IF is their difference. K_E is the finite difference of the IF between neighbouring points. At tt the sign-off run gives:

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - f_H (GHz)
     - f_L (GHz)
     - IF (GHz)
     - K_E to the next point (MHz/V)
     - swing (mVppd)
     - sideband (dBc)
   * - 0.30
     - 2.4077
     - 2.1945
     - 0.2132
     - 789
     - 1959
     - -38.3
   * - 0.45
     - 2.5249
     - 2.1933
     - 0.3315
     - 1145
     - 1891
     - -38.5
   * - 0.60
     - 2.6923
     - 2.1890
     - 0.5033
     - 1132
     - 1763
     - -37.7
   * - 0.75
     - 2.8484
     - 2.1753
     - 0.6731
     - 991
     - 1606
     - -36.7
   * - 0.90
     - 2.9668
     - 2.1451
     - 0.8217
     - 841
     - 1439
     - -35.6
   * - 1.05
     - 3.0430
     - 2.0951
     - 0.9479
     - 725
     - 1266
     - -34.0
   * - 1.20
     - 3.0822
     - 2.0255
     - 1.0567
     - 643
     - 1093
     - -32.2
   * - 1.35
     - 3.0962
     - 1.9431
     - 1.1532
     - 563
     - 933
     - -30.3
   * - 1.50
     - 3.1001
     - 1.8624
     - 1.2377
     -
     - 805
     - -28.8

K_E runs from 563 to 1145 MHz/V at tt. The development sweep run at tt below reproduced the IF ends, the step gains, the smallest swing and the largest sideband of this table to the digits shown. Interpolated linearly in this table, the IF crosses 0.35 GHz near vtune 0.47 V and 1.0 GHz near 1.12 V at tt, so the chirp uses about 0.65 V of the tuning range and leaves margin at both ends for the corners.

IF swing and spectrum
---------------------

The swing falls from about 2 Vppd at the bottom of the band to 805 mVppd at the top at tt, because the mixer's two-section RC ladder and the buffer's output pole put three real poles between 0.95 and 1.35 GHz (bench poles, tt). The same poles hold the f_H + f_L line (4.6 to 5.1 GHz at tt) at -26.8 dBc or below at the three locked corners.

.. figure:: spectrum.png
   :width: 80 %

   Spectrum of v(if_p) − v(if_n) at the divider-input gates at vtune 0.90 V, tt, extracted view. It is a Hann-windowed FFT over the sweep point's measured window (13 to 28 ns of the point's run, 15 ns), drawn by doc/plot_spectrum.py from the waveform file point_0.90 of the development sweep run at tt below. The dotted lines mark the IF, f_L, f_H and f_H + f_L at the frequencies measured from the tanks, labelled with the sweep's fitted swing and levels, and the third harmonic of the IF.

The strongest unwanted line at the divider gates is the IF's own third harmonic, at -26.9 dBc at this point in the refit below. At that level its slope stays well below the IF's, so it adds no zero crossings. The sweep counts the zero crossings at the divider gates at every point, and finds none that the IF does not account for at any corner (extra_edges 0, sign-off run).

Note that the sweep's least-squares fit has terms for the IF, f_H, f_L and f_H + f_L, but none for the IF's harmonics. Over a 15 ns window the third harmonic is only a few resolution widths from f_L and f_H, and part of it is read as feedthrough. A development refit of the waveform above with terms for the third and fifth harmonics added (lorband.measure.fit_lines) gives -68.5 dBc for f_H and -73.9 dBc for f_L, against the sweep's -52.4 and -54.5 dBc. At vtune 0.75 V the sweep's f_L figure of -42.4 dBc refits to -72.9 dBc, and at 1.05 V its f_H figure of -87.4 dBc refits to -75.4 dBc, so the error can go either way. The feedthrough figures in this datasheet are the sweep's, as signed off.

Start-up
--------

.. figure:: startup.png
   :width: 80 %

   Tank envelopes of VCO_H and VCO_L from the enable edge at ss_cold (1.7 V, -40 C), vtune 0.30 and 1.50 V, with en_h and en_l together and a 1 mV imbalance on each tank at the edge. The envelope is the peak of each half cycle of the differential tank voltage. Dots mark 90 % of the settled envelope, which is the start-up figure. Drawn by doc/plot_startup.py from the files startup_0.30 and startup_1.50 of the development startup run at ss_cold below, extracted view.

In that run VCO_H reaches 90 % in 5.22 ns at vtune 0.30 V and 3.37 ns at 1.50 V, and VCO_L in 4.72 and 6.64 ns. The settled envelopes are 0.73 and 1.25 V for VCO_H and 1.28 and 0.94 V for VCO_L. Each VCO is slowest at the end where its tank frequency is lowest. The tail currents come within 10 % of their final values in 0.47 to 0.57 ns. These figures agree with the sign-off run at ss_cold (5.2 and 6.6 ns).

Power
-----

The macro draws 10.74 mA at tt (bench power, every block enabled at vtune 0.90 V, supply current averaged over 20 ns), which is 19.3 mW. Power is 17.3 mW at ss_cold and 21.5 mW at ff_hot (sign-off run). The divider-input pair of the testbench runs from its own supply and is not counted. There is no power-down figure, because no bench measures the macro with every enable low.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - block
     - current at tt
     - source
   * - VCO_H
     - 2.0 mA
     - settled tail current, bench startup
   * - VCO_L
     - 2.4 mA
     - settled tail current, bench startup
   * - SPLIT
     - 0.37 mA
     - development operating point of the cell (schematic)
   * - MIXER
     - 2.5 mA
     - development operating point of the cell
   * - IFBUF
     - 3.0 mA
     - development operating point of the cell (schematic)
   * - BIAS
     - 0.15 mA
     - bench taps

Splitter stability
------------------

The splitter is a two-stage Miller op-amp with an NMOS input pair and a nulling resistor, in an inverting stage with R_in = R_fb of res_high_po. Its output drives VCO_L's bank through the bank's control filter. The stability bench breaks the loop at the op-amp output by two-injection loop gain with VCO_L's bank in place, at vtune 0.30 and 1.50 V, and checks the margin against a closed-loop 5 mV step in the same deck.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - phase margin, worse of the two tuning ends (deg)
     - 65.7
     - 69.1
     - 62.6
     - at least 45
   * - loop-gain margin against the step's margin (deg)
     - 2.0
     - 2.9
     - 1.2
     - at most 3, project bound

Figures are from the sign-off run, extracted view, with the splitter itself from its schematic. At the five crossed corners the phase margin is 61.7 to 69.7 degrees, the crossover 23.6 to 32.4 MHz and the closed-loop bandwidth 32.8 to 48.2 MHz (crossed run). The splitter's offset is untrimmed.

Mismatch
--------

The sign-off run holds f_H feedthrough on eight fixed-seed mismatch samples at each corner. ``make mismatch`` runs the sweep at ss_cold, where those samples read worst, with 32 fixed-seed samples (extracted view)::

   signoff sim signoff/lorband.toml sweep --corner ss_cold --samples 32 -j 4 --out build/mismatch

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 22 22

   * - figure
     - nominal
     - mean
     - worst (sample)
     - limit
   * - f_H feedthrough (dBc)
     - -36.8
     - -39.9
     - -29.8 (7)
     - at most -20
   * - IF swing (mVppd)
     - 810
     - 790
     - 536 (21)
     - at least 300
   * - IF at vtune 0.30 V (GHz)
     - 0.2045
     - 0.2057
     - 0.2359 (9)
     - at most 0.35
   * - IF at vtune 1.50 V (GHz)
     - 1.2804
     - 1.2810
     - 1.2320 (9)
     - at least 1.0
   * - K_E ratio
     - 2.16
     - 2.24
     - 3.35 (19)
     - at most 3
   * - f_H + f_L sideband (dBc)
     - -30.4
     - -30.3
     - -29.7 (10)
     - at most -12
   * - stress (V)
     - 1.875
     - 1.881
     - 2.120 (9)
     - at most 1.95, project bound

Two results miss. Sample 19 reads a K_E ratio of 3.35, with VCO_H steep below 0.75 V and flat above 1.20 V, and its cause is not analysed. Six samples exceed the stress bound, worst 2.12 V on VCO_H's varactor at vtune 1.50 V. The extraction merges the tail mirror's 100 or 118 units into one device with one mismatch draw against a single reference unit, which overstates the current error, and the run does not separate that from other causes. signoff judges only the feedthrough row on samples, and both misses stand in the open items below. The run's figures and their sigmas are in Corners and mismatch, section "Mismatch at ss_cold".

Crossed corners
---------------

Five corners that the locked three do not cover are run outside CI by ``make -j3 crossed`` with the short benches and the sweep, on the extracted view, without mismatch samples. Every row that judges them is met.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure
     - ss_cold_low
     - ff_hot_1v7
     - ff_hot_high
     - sf
     - fs
   * - process, vdd, temp
     - ss, 1.7 V, -40 C
     - ff, 1.7 V, 105 C
     - ff, 1.9 V, 105 C
     - sf, 1.8 V, 27 C
     - fs, 1.8 V, 27 C
   * - resistors and capacitors
     - low
     - low
     - high
     - nominal
     - nominal
   * - IF at vtune 0.30 V (GHz)
     - 0.154
     - 0.213
     - 0.263
     - 0.215
     - 0.210
   * - IF at vtune 1.50 V (GHz)
     - 1.274
     - 1.202
     - 1.205
     - 1.238
     - 1.238
   * - K_E ratio
     - 2.09
     - 1.96
     - 2.01
     - 2.03
     - 2.04
   * - IF swing, smallest point (mVppd)
     - 850
     - 652
     - 619
     - 771
     - 830
   * - f_H + f_L sideband, largest point (dBc)
     - -25.8
     - -26.8
     - -30.5
     - -28.7
     - -29.0
   * - VCO_H and VCO_L start-up (ns)
     - 4.8, 5.8
     - 6.3, 7.1
     - 6.3, 7.8
     - 5.4, 6.2
     - 5.6, 6.2
   * - splitter phase margin (deg)
     - 61.7
     - 62.5
     - 69.7
     - 65.9
     - 65.6
   * - device stress (V)
     - 1.89
     - 1.72
     - 1.76
     - 1.80
     - 1.86

Every figure of these runs and the reason for each crossing are in Corners and mismatch.

Behavioural model
-----------------

The model lorband_model is Verilog-A compiled by OpenVAF. It maps vtune to voltages that stand for f_H, f_L, f_IF, K_E and the IF swing, and holds no oscillating state, so it serves DC sweeps and phase-domain benches:

.. math::

   v_{tune,L} &= 2 v_{ref} - v_{tune} \\
   f_{IF} &= f_H(v_{tune}) - f_L(v_{tune,L}) \\
   K_E &= d f_{IF} / d v_{tune}

f_H and f_L are monotone cubic interpolations of nine-point tables. The model bench takes the tables at each corner from runs of both VCOs into the mixer, with VCO_L tuned to 2·vref − vtune, and runs the whole circuit at the eight midpoints 0.375 to 1.425 V, where the model must interpolate. The specification holds the model's f_IF within 20 MHz of the whole circuit at those points. The model's ports, parameters and use are in Behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 15 15 25 45

   * - port
     - direction
     - unit
     - function
   * - vtune, vref
     - in
     - V
     - tuning voltage and splitter reference, drawing no current
   * - fh, fl, fif
     - out
     - 1 V = 1 GHz
     - f_H, f_L and f_IF
   * - ke
     - out
     - 1 V = 1 GHz/V
     - K_E
   * - amp
     - out
     - V
     - IF swing, peak-to-peak differential

PLL chirp record
----------------

``make pll`` runs the model in a phase-domain PLL bench over a full chirp of the IF from 0.35 to 1.0 GHz, with R_in to vref as a load on vtune. It records the loop bandwidth along the chirp for the equivalent VCO and for VCO_H alone, which shows what the staggered banks gain over a single VCO. The figures are from the model, with its tables from the model bench at the same corner.

The loop is designed once for K_E = 1.0 GHz/V and is the same for both VCOs and every corner. The divider is fixed at N = 8 and the reference chirps from 43.75 to 125 MHz, so every change of loop bandwidth along the chirp comes from K_E.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - value
     - setting
   * - divider ratio N
     - 8
   * - charge pump current
     - 200 µA
   * - crossover and phase margin at K_E = 1.0 GHz/V
     - 2.0 MHz, 60 degrees
   * - loop filter
     - 540 Ω in series with 550 pF, 42 pF in parallel, from vtune to ground
   * - load on vtune
     - R_in, 100 kΩ to vref

The loop filter drives vtune directly. R_in's current at the ends of the tuning range then costs at most 11 degrees of static phase error. The bench, its limits and the loop's design are in Phase-domain PLL chirp record.

Layout
------

vco_core_h, vco_core_l and mixer are drawn in Magic, each by one script that places the kit's device generators and draws every wire. They are extracted with capacitance only, and parallel fingers are merged for simulation. The splitter, IF buffer and bias cell are not drawn. Each drawn cell has a configuration of its own (``signoff run signoff/CELL.toml``), which CI runs beside the sign-off run. It runs DRC, LVS, the extraction check and the cell testbench, and ended SIGNOFF PASS for all three cells. The wiring capacitance is that of the merged extraction that ``make layout`` writes.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 10 18 22

   * - cell
     - size (µm)
     - DRC (Magic, KLayout)
     - LVS
     - wiring capacitance (fF)
     - cell row at tt, extracted
   * - vco_core_h
     - 130.5 × 139.0
     - 0 errors
     - match
     - 1362
     - f_H 2.429 to 3.150 GHz with its coil
   * - vco_core_l
     - 185.9 × 140.0
     - 0 errors
     - match
     - 1492
     - f_L 1.881 to 2.215 GHz with its coil
   * - mixer
     - 48.8 × 69.7
     - 0 errors
     - match
     - 370.6
     - conversion gain -15.2 dB

.. |core_h| image:: vco_core_h.png
   :width: 30 %
.. |core_l| image:: vco_core_l.png
   :width: 30 %
.. |mixer| image:: mixer.png
   :width: 30 %

|core_h| |core_l| |mixer|

The plots are drawn by doc/plot_layout.py from the built GDS (``make plots``). The cross pairs and each pair of the quad sit in isolated p-wells on their own sources. The matching, the hand estimate of the RF devices' gate resistance and the extraction details are in Layout.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 18 45 37

   * - run
     - command
     - figures
   * - sign-off
     - ``signoff run signoff/lorband.toml``, as CI runs it on the last landing
     - electrical characteristics, tuning table and plot, enable waits, power, stability
   * - cell sign-off
     - ``signoff run`` on signoff/vco_core_h.toml, vco_core_l.toml and mixer.toml in the same CI run, and ``make layout``
     - layout table
   * - crossed
     - ``make -j3 crossed``
     - crossed corners
   * - mismatch
     - ``make mismatch``
     - mismatch table
   * - development sweep run at tt
     - ``signoff sim signoff/lorband.toml sweep --corner tt --samples 0 --out build/sheet/sweep``
     - spectrum plot, IF common mode, the refit of the feedthrough lines
   * - development startup run at ss_cold
     - ``signoff sim signoff/lorband.toml startup --corner ss_cold --samples 0 --out build/sheet/startup``
     - start-up plot and its figures
   * - development cell runs
     - a DC sweep of the split cell and operating points of the split, mixer and ifbuf cells, at the corners named
     - vtune load current, block currents

``make plots`` redraws the tuning, spectrum and start-up plots from the sign-off run's folders (build/signoff/lorband/spec/sweep/tt and build/signoff/lorband/spec/startup/ss_cold), and the layout plots from the built GDS. The spectrum and start-up scripts take a run folder as their first argument and the output file as their second.

Open items
----------

The project's pending list (signoff/pending) holds these rows with measured figures. Each figure is the best reached.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 40

   * - item
     - figure
     - bound
     - state
   * - first ladder pole (project row)
     - 0.95 GHz at tt
     - 1.2 to 1.4 GHz
     - A two-section passive ladder loaded by the buffer cannot put both real poles in the window. Three ladders were run, and the sideband and swing rows are met.
   * - K_E ratio with mismatch
     - 3.35, sample 19 of 32 at ss_cold
     - at most 3
     - The locked row is judged on the nominal run (2.16 at ss_cold). The cause is not analysed.
   * - stress with mismatch
     - 2.12 V, sample 9 of 32 at ss_cold
     - at most 1.95 V, project bound
     - Six samples exceed the bound. The merged tail mirror overstates the spread.
   * - CPU time of a sweep run
     - 276 CPU-s at tt
     - 4 CPU-min
     - The host's speed drifted, and the bound is not shown met. The development sweep run at tt took 341 CPU-s with other jobs on the host.

When the sign-off run that these figures come from was made, the pending list also held the parts that had not landed: the model bench and its row model_fif, the controller lorband_ctrl with its logic bench and flow rows, the PLL chirp record, and the planted faults in the model and in the logic.

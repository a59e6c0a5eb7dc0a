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

The IF outputs sit at a common mode of 1.00 to 1.01 V at tt over the nine tuning points (sign-off run).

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

The controller lorband_ctrl gives these waits. It is synthesisable SystemVerilog clocked by the 100 MHz reference, with an active-low reset released through a two-stage synchroniser. It holds en_h and en_l for 2560 cycles (25.6 us) after en_bias, raises en_if one cycle after the VCO enables and ready four cycles (40 ns) after en_if. The counts come from one table, rtl/lorband_waits.svh, which the chain bench reads too. A change of mode passes through the disabled state of every block that the new mode turns off: ready falls first, then en_if, then the VCO enables, and en_bias last.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 30 36

   * - enable
     - mode
     - name
     - blocks enabled
     - ready means
   * - 0
     - any
     - off
     - none
     - never asserted
   * - 1
     - 00
     - standby
     - bias and splitter
     - the bank taps have settled
   * - 1
     - 01
     - VCO_H alone
     - bias and splitter, VCO_H
     - VCO_H has run for the ready wait
   * - 1
     - 10
     - VCO_L alone
     - bias and splitter, VCO_L
     - VCO_L has run for the ready wait
   * - 1
     - 11
     - normal
     - bias and splitter, VCO_H, VCO_L, mixer and IF buffer
     - the IF has had the ready wait after en_if

The controller's Icarus testbench checks every mode, every mode change and reset inside every wait against a model of the macro's enables (5054 checks, no failure), and it passes the stock OpenROAD flow on sky130hd with 3.52 ns of setup slack and 0.12 ns of hold slack at the slow and fast corners with a 5 % derate, and no violation. In a co-simulation of the controller with the whole macro from reset at tt (``make cosim``), ready rose 40 ns after en_if with the IF 1.6 MHz from its settled value at vtune 0.90 V. The controller notes hold its ports and these runs.

When a VCO starts, its oscillation shifts both varactor gates of its bank together by up to 8.6 mV (the charge-weighted mean of a bank's gates and tap in the sweep's trial runs without start charge, sign-off run at the three corners). The shift drains through the gate resistors and the tap over about a microsecond. At vtune 0.90 V the shifts of the two banks move the IF by only the few megahertz given above. No run measures the IF after enable at other tuning voltages, where one bank's shift acts alone, so the loop must pull in that error after enable.

Electrical characteristics
--------------------------

Every figure in the tables of this section is from the sign-off run, ``signoff run signoff/lorband.toml`` as CI runs it, at the three locked corners:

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
     - 1.196
     - 1.237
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
     - 806
     - 811
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - IF swing at vtune 0.90 V, 33 to 48 ns after en_if
     - 1245
     - 1287
     - 1289
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - f_H + f_L sideband at the buffer output, largest of the nine points
     - -30.4
     - -28.8
     - -26.9
     - dBc
     - at most -12
     - extracted
     - sign-off
   * - f_H feedthrough at the buffer output, worst of eight mismatch samples
     - -41.9
     - -41.9
     - -32.4
     - dBc
     - at most -20
     - extracted
     - sign-off
   * - f_H at vtune 0.30 V
     - 2.355
     - 2.407
     - 2.452
     - GHz
     - at most 2.45 at tt
     - extracted
     - sign-off
   * - f_H at vtune 1.50 V
     - 3.092
     - 3.099
     - 3.104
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
     - 2.194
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
   * - model f_IF against the whole circuit, worst of the eight midpoints
     - 7.2
     - 7.9
     - 9.4
     - MHz
     - at most 20
     - model against extracted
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
     - 2.4072
     - 2.1941
     - 0.2131
     - 788
     - 1953
     - -38.0
   * - 0.45
     - 2.5242
     - 2.1929
     - 0.3313
     - 1143
     - 1891
     - -38.5
   * - 0.60
     - 2.6914
     - 2.1886
     - 0.5028
     - 1130
     - 1764
     - -38.0
   * - 0.75
     - 2.8471
     - 2.1749
     - 0.6723
     - 991
     - 1607
     - -36.7
   * - 0.90
     - 2.9656
     - 2.1447
     - 0.8210
     - 841
     - 1440
     - -35.6
   * - 1.05
     - 3.0418
     - 2.0947
     - 0.9472
     - 725
     - 1267
     - -34.1
   * - 1.20
     - 3.0810
     - 2.0251
     - 1.0559
     - 643
     - 1094
     - -32.2
   * - 1.35
     - 3.0950
     - 1.9427
     - 1.1523
     - 563
     - 934
     - -30.4
   * - 1.50
     - 3.0989
     - 1.8621
     - 1.2368
     -
     - 806
     - -28.8

K_E runs from 563 to 1143 MHz/V at tt. Interpolated linearly in this table, the IF crosses 0.35 GHz near vtune 0.47 V and 1.0 GHz near 1.12 V at tt, so the chirp uses about 0.65 V of the tuning range and leaves margin at both ends for the corners. The sweep's steps of at most 4 ps read each tank's frequency 0.05 % low at 3.1 GHz by the trapezoidal rule's own error, which moves the IF by under 1 MHz.

IF swing and spectrum
---------------------

The swing falls from about 2 Vppd at the bottom of the band to 806 mVppd at the top at tt, because the mixer's two-section RC ladder and the buffer's output pole put three real poles between 0.95 and 1.35 GHz (bench poles, tt). The same poles hold the f_H + f_L line (4.6 to 5.1 GHz at tt) at -26.9 dBc or below at the three locked corners.

.. figure:: spectrum.png
   :width: 80 %

   Spectrum of v(if_p) − v(if_n) at the divider-input gates at vtune 0.90 V, tt, extracted view. It is a Hann-windowed FFT over the sweep point's measured window (13 to 28 ns of the point's run, 15 ns), drawn by doc/plot_spectrum.py from the waveform file point_0.90 of the sign-off run at tt. The dotted lines mark the IF, f_L, f_H and f_H + f_L at the frequencies measured from the tanks, labelled with the sweep's fitted swing and levels, and the third harmonic of the IF.

The strongest unwanted line at the divider gates is the IF's own third harmonic, at -26.9 dBc at this point and -18.3 dBc at vtune 0.30 V (least-squares fits of the sign-off run's waveforms with lorband.measure.fit_lines). At that level its slope stays well below the IF's, so it adds no zero crossings. The sweep counts the zero crossings at the divider gates at every point, and finds none that the IF does not account for at any corner (extra_edges 0, sign-off run).

The sweep's least-squares fit has terms for the IF's second to fifth harmonics wherever the 15 ns window tells them from the IF, f_H, f_L and f_H + f_L lines, because a harmonic left out of the fit leaks into the lines beside it. Where a harmonic falls within one resolution width of f_L or f_H, the window cannot tell them apart, and the feedthrough figure there carries the harmonic. At ss_cold and vtune 0.75 V the third harmonic (2.13 GHz) sits on f_L (2.14 GHz), and f_L feedthrough reads -24.3 dBc for that reason. f_H feedthrough, the specification's row, is read the same way, so where a harmonic falls on f_H its figure carries the harmonic too.

Start-up
--------

.. figure:: startup.png
   :width: 80 %

   Tank envelopes of VCO_H and VCO_L from the enable edge at ss_cold (1.7 V, -40 C), vtune 0.30 and 1.50 V, with en_h and en_l together and a 1 mV imbalance on each tank at the edge. The envelope is the peak of each half cycle of the differential tank voltage. Dots mark 90 % of the settled envelope, which is the start-up figure. Drawn by doc/plot_startup.py from the files startup_0.30 and startup_1.50 of the sign-off run at ss_cold, extracted view.

In the sign-off run VCO_H reaches 90 % in 5.22 ns at vtune 0.30 V and 3.37 ns at 1.50 V, and VCO_L in 4.72 and 6.64 ns. The settled envelopes are 0.73 and 1.25 V for VCO_H and 1.28 and 0.94 V for VCO_L. Each VCO is slowest at the end where its tank frequency is lowest. The tail currents come within 10 % of their final values in 0.47 to 0.57 ns.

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

The sign-off run holds f_H feedthrough on eight fixed-seed mismatch samples at each corner. ``make mismatch`` runs the sweep at ss_cold, where stress and start-up are worst, with 32 fixed-seed samples (extracted view, each merged device's mismatch scaled by its finger count, the sweep's former 2 ps steps)::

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
     - -43.5
     - -30.7 (19)
     - at most -20
   * - IF swing (mVppd)
     - 810
     - 782
     - 628 (21)
     - at least 300
   * - IF at vtune 0.30 V (GHz)
     - 0.2045
     - 0.2043
     - 0.2376 (9)
     - at most 0.35
   * - IF at vtune 1.50 V (GHz)
     - 1.2804
     - 1.2814
     - 1.2353 (9)
     - at least 1.0
   * - K_E ratio
     - 2.16
     - 2.19
     - 2.77 (19)
     - at most 3
   * - f_H + f_L sideband (dBc)
     - -30.4
     - -30.3
     - -29.6 (10)
     - at most -12
   * - stress (V)
     - 1.875
     - 1.872
     - 2.094 (9)
     - at most 1.95, project bound

Every sample meets the specification's rows. Two samples exceed the project's stress bound, 2.094 V in sample 9 and 1.970 V in sample 6, both on VCO_H's varactor at vtune 1.50 V. Both carry the largest VCO_H tail currents of the 32 draws (2.66 and 2.17 mA against a 1.80 mA mean with a 12 % sigma, development operating-point run), set by the tail mirror's single 1/0.25 reference unit against its 100 output units. signoff judges only the feedthrough row on samples, and the stress miss stands in the open items below. The run's figures and their sigmas are in Corners and mismatch, section "Mismatch at ss_cold".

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
   :widths: 40 15 15 15 15

   * - figure (view: model against extracted)
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - f_IF error at the midpoints (MHz)
     - 7.9
     - 9.4
     - 7.2
     - at most 20
   * - f_H and f_L errors (MHz)
     - 5.5, 8.0
     - 9.5, 9.2
     - 3.2, 7.4
     -
   * - IF swing error (mVppd)
     - 16
     - 19
     - 11
     -
   * - model's K_E ratio
     - 1.99
     - 2.11
     - 1.92
     - 1 to 3

The f_L error grows towards the top of vtune because the real splitter departs from its ideal equation by its untrimmed offset and finite gain, about 15 mV there. The figures are from the model bench runs of ``make -j3 pll``.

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
     - 540 Ω in series with 550 pF, 42 pF in parallel, behind a unity buffer with 100 Ω of output resistance
   * - load on vtune
     - R_in, 100 kΩ to vref

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - corner
     - VCO
     - loop bandwidth (MHz)
     - max/min
     - worst phase margin (deg)
     - largest phase error (deg)
   * - tt
     - equivalent
     - 1.51 to 2.36
     - 1.56
     - 59.2
     - 19.2
   * - tt
     - VCO_H alone
     - 0.68 to 2.32
     - 3.43
     - 46.5
     - 39.6
   * - ss_cold
     - equivalent
     - 1.41 to 2.71
     - 1.93
     - 58.6
     - 20.5
   * - ss_cold
     - VCO_H alone
     - 0.68 to 2.69
     - 3.94
     - 46.7
     - 43.3
   * - ff_hot
     - equivalent
     - 1.43 to 2.14
     - 1.50
     - 58.7
     - 20.1
   * - ff_hot
     - VCO_H alone
     - 0.59 to 2.03
     - 3.45
     - 43.2
     - 43.0

The loop holds lock over the chirp at every corner with both VCOs. The loop bandwidth is the open-loop unity-gain frequency at 21 points along the chirp, from the model's own K_E. Without the buffer, the charge pump would carry R_in's current as a static phase error of up to 11 degrees that changes along the chirp. The figures are from ``make -j3 pll``, and the bench and the loop's design are in Phase-domain PLL chirp record.

.. figure:: pll.png
   :width: 80 %

   Loop bandwidth along the chirp for the equivalent VCO and for VCO_H alone at the three locked corners, from the same run.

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
     - ``signoff run signoff/lorband.toml``, as CI runs it on this state of the project
     - electrical characteristics, tuning table and plot, spectrum and start-up plots, enable waits, power, stability, model against transistors, controller bench and flow
   * - cell sign-off
     - ``signoff run`` on signoff/vco_core_h.toml, vco_core_l.toml and mixer.toml in the same CI run, and ``make layout``
     - layout table
   * - crossed
     - ``make -j3 crossed``, before the sweep's steps went to 4 ps
     - crossed corners
   * - mismatch
     - ``make mismatch``, with the sweep's former 2 ps steps
     - mismatch table
   * - PLL record
     - ``make -j3 pll``
     - PLL chirp record and its plot
   * - co-simulation
     - ``make cosim``
     - controller with the macro from reset
   * - development cell runs
     - a DC sweep of the split cell and operating points of the split, mixer and ifbuf cells, at the corners named
     - vtune load current, block currents

``make plots`` redraws the tuning, spectrum and start-up plots from the sign-off run's folders (build/signoff/lorband/spec/sweep/tt and build/signoff/lorband/spec/startup/ss_cold), and the layout plots from the built GDS. The spectrum and start-up scripts take a run folder as their first argument and the output file as their second.

Open items
----------

The project's pending list (signoff/pending) holds these items with measured figures. Each figure is the best reached.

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
   * - stress with mismatch
     - 2.094 V, sample 9 of 32 at ss_cold
     - at most 1.95 V, project bound
     - Two samples exceed the bound. VCO_H's tail mirror has a single reference unit against 100 output units, which gives its current a 12 % sigma. A reference of several units would cut it and changes the drawn cores.

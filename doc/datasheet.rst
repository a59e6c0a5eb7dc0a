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
     - 0.90 V, noise at most 3.9 nV/√Hz at 1 MHz
     - splitter and bank-tap reference
   * - ibias
     - in
     - 20 µA into the macro, 6 to 30 µA for the enable waits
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
     - 741 mVppd or more over the band
     - IF to the divider input

vtune drives the splitter's input resistor R_in (res_high_po, 8.0 kΩ nominal) to vref. It therefore sources 67 to 82 µA into the loop filter at vtune 0.30 V and sinks 68 to 83 µA at 1.50 V over the three locked corners (bench stability, sign-off run). The loop filter must have a low-impedance output, or this current leaves a static phase error that changes along the chirp. vref feeds the splitter's input pair and the bank-tap dividers of the bias cell, which draw 4.5 to 5.1 µA from it (bench taps, three corners). Noise on vref reaches both VCOs, because vtune_l is 2·vref − vtune and both taps divide vref, and the bound in the table keeps vref's share of the IF phase noise 10 dB under the tuning paths' budget (section "Phase noise"). The testbenches drive vtune through 100 Ω, vref through 1 kΩ with 10 pF (4.1 nV/√Hz), ibias from a source with 1 MΩ beside it, and each enable through a sky130_fd_sc_hd__buf_2.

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
     - Each bank line is driven by a buffer that follows a filtered replica, released by a timer about 4 µs after en_bias. Both taps are within 2 mV after 2.07, 2.14 and 1.81 µs at tt, ss_cold and ff_hot (bench settle, sign-off run), and after at most 2.59 µs at any of the 20 crossings of process, supply and temperature (sf, 1.9 V, 105 C). At the two slowest crossings they stay under 4.4 µs for ibias from 6 to 30 µA (development runs of bench settle with the reference current's error swept). The wait therefore keeps about ten times the slowest settling.
   * - en_h and en_l to en_if
     - none
     - Both VCOs reach 90 % of their settled amplitude within 7.4 ns at every corner (bench startup).
   * - en_if to ready
     - 35 ns
     - The mixer and buffer tail mirrors charge their gate lines from 20 µA. At vtune 0.90 V the IF is within 1.5, 2.2 and 0.8 MHz of its settled value 33 ns after en_if at tt, ss_cold and ff_hot (bench chain, sign-off run).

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

The controller's Icarus testbench checks every mode, every mode change and reset inside every wait against a model of the macro's enables (5054 checks, no failure), and it passes the stock OpenROAD flow on sky130hd with 3.52 ns of setup slack and 0.12 ns of hold slack at the slow and fast corners with a 5 % derate, and no violation. In a co-simulation of the controller with the whole macro from reset at tt (``make cosim``), ready rose 40 ns after en_if with the IF 1.6 MHz from its settled value at vtune 0.90 V. That run predates the present splitter, bank taps and tail references and was not repeated. The controller notes hold its ports and these runs.

When a VCO starts, its oscillation shifts both varactor gates of its bank together, and the shift drains through the 5.2 kΩ gate resistors into the buffered tap. At vtune 0.90 V the shifts of the two banks move the IF by only the few megahertz given above. No run measures the IF after enable at other tuning voltages, where one bank's shift acts alone, so the loop must pull in that error after enable. Settled, the macro holds the frequencies of the sweep: 4 µs runs of the whole circuit with no start charge at vtune 0.30, 0.90 and 1.50 V (``make longrun``, tt) read the IF within 0.08 MHz of the sweep's and both taps within 0.07 mV of their operating points.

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
     - 0.200
     - 0.210
     - 0.216
     - GHz
     - at most 0.35
     - extracted
     - sign-off
   * - IF at vtune 1.50 V
     - 1.204
     - 1.245
     - 1.287
     - GHz
     - at least 1.0
     - extracted
     - sign-off
   * - relative bandwidth of the IF
     - 139.2
     - 142.3
     - 146.3
     - %
     - at least 110, stretch
     - extracted
     - sign-off
   * - K_E, largest over smallest of the eight steps
     - 2.12
     - 2.22
     - 2.37
     - 
     - 1 to 3 (2.33 stretch)
     - extracted
     - sign-off
   * - IF swing at the divider gates, smallest of the nine points
     - 741
     - 792
     - 798
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - IF swing at vtune 0.90 V, 33 to 48 ns after en_if
     - 1200
     - 1253
     - 1253
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - f_H + f_L sideband at the buffer output, largest of the nine points
     - -30.5
     - -28.9
     - -26.9
     - dBc
     - at most -12
     - extracted
     - sign-off
   * - f_H feedthrough at the buffer output, worst of eight mismatch samples
     - -41.1
     - -41.1
     - -31.9
     - dBc
     - at most -20
     - extracted
     - sign-off
   * - f_H at vtune 0.30 V
     - 2.350
     - 2.404
     - 2.453
     - GHz
     - at most 2.45 at tt
     - extracted
     - sign-off
   * - f_H at vtune 1.50 V
     - 3.104
     - 3.111
     - 3.117
     - GHz
     - at least 3.05 at tt
     - extracted
     - sign-off
   * - f_L at vtune 1.50 V
     - 1.817
     - 1.866
     - 1.912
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
     - 6.1
     - 6.4
     - 6.9
     - ns
     - at most 20 at ss_cold
     - extracted
     - sign-off
   * - VCO_L start-up, enable to 90 % amplitude, worse end
     - 6.8
     - 6.8
     - 7.3
     - ns
     - at most 20 at ss_cold
     - extracted
     - sign-off
   * - power, every block enabled
     - 20.0
     - 22.3
     - 24.8
     - mW
     - at most 40 at tt
     - extracted
     - sign-off
   * - splitter phase margin, worse tuning end
     - 56.2
     - 59.9
     - 64.8
     - deg
     - at least 45
     - extracted
     - sign-off
   * - device stress over the nine points
     - 1.72
     - 1.77
     - 1.82
     - V
     - at most 1.95, project bound
     - extracted
     - sign-off
   * - VCO_L's control noise at 1 MHz, worst of three points
     - 20.0
     - 22.2
     - 24.5
     - nV/√Hz
     - at most 26, project bound
     - extracted
     - sign-off
   * - VCO_H's control noise at 1 MHz, worst of three points
     - 9.0
     - 10.5
     - 12.2
     - nV/√Hz
     - at most 13, project bound
     - extracted
     - sign-off
   * - model f_IF against the whole circuit, worst of the eight midpoints
     - 3.3
     - 5.8
     - 8.6
     - MHz
     - at most 20
     - model against extracted
     - sign-off

The specification states start-up and power on the schematic. Both are given here on the same view as every other row, with the two cores and the mixer extracted. Stress is the largest voltage across any two terminals of a cross-pair, varactor, quad or RF-pair device. Phase noise is an estimate from .noise and the sweep's gains (section "Phase noise"), because ngspice has no periodic noise analysis.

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
     - 2.4039
     - 2.1941
     - 0.2099
     - 797
     - 1929
     - -37.8
   * - 0.45
     - 2.5223
     - 2.1929
     - 0.3294
     - 1233
     - 1874
     - -38.1
   * - 0.60
     - 2.7028
     - 2.1885
     - 0.5144
     - 1201
     - 1741
     - -37.5
   * - 0.75
     - 2.8693
     - 2.1747
     - 0.6945
     - 1008
     - 1577
     - -36.5
   * - 0.90
     - 2.9907
     - 2.1449
     - 0.8457
     - 815
     - 1407
     - -35.3
   * - 1.05
     - 3.0638
     - 2.0959
     - 0.9679
     - 679
     - 1237
     - -33.8
   * - 1.20
     - 3.0975
     - 2.0278
     - 1.0698
     - 613
     - 1072
     - -32.1
   * - 1.35
     - 3.1084
     - 1.9467
     - 1.1617
     - 556
     - 918
     - -30.4
   * - 1.50
     - 3.1113
     - 1.8662
     - 1.2451
     - 
     - 792
     - -28.9

K_E runs from 556 to 1233 MHz/V at tt. Interpolated linearly in this table, the IF crosses 0.35 GHz near vtune 0.47 V and 1.0 GHz near 1.10 V at tt, so the chirp uses about 0.63 V of the tuning range and leaves margin at both ends for the corners. The sweep's steps of at most 4 ps read each tank's frequency 0.05 % low at 3.1 GHz by the trapezoidal rule's own error, which moves the IF by under 1 MHz.

IF swing and spectrum
---------------------

The swing falls from about 2 Vppd at the bottom of the band to 792 mVppd at the top at tt, because the mixer's two-section RC ladder and the buffer's output pole put three real poles between 0.95 and 1.35 GHz (bench poles, tt). The same poles hold the f_H + f_L line (4.6 to 5.1 GHz at tt) at -26.9 dBc or below at the three locked corners.

.. figure:: spectrum.png
   :width: 80 %

   Spectrum of v(if_p) − v(if_n) at the divider-input gates at vtune 0.90 V, tt, extracted view. It is a Hann-windowed FFT over the sweep point's measured window (13 to 28 ns of the point's run, 15 ns), drawn by doc/plot_spectrum.py from the waveform file point_0.90 of the sign-off run at tt. The dotted lines mark the IF, f_L, f_H and f_H + f_L at the frequencies measured from the tanks, labelled with the sweep's fitted swing and levels, and the third harmonic of the IF.

The strongest unwanted line at the divider gates is the IF's own third harmonic, at -26.9 dBc at this point and -18.3 dBc at vtune 0.30 V (least-squares fits with lorband.measure.fit_lines of the waveforms of the sign-off run before the tuning-path and stress changes). At that level its slope stays well below the IF's, so it adds no zero crossings. The sweep counts the zero crossings at the divider gates at every point, and finds none that the IF does not account for at any corner (extra_edges 0, sign-off run).

The sweep's least-squares fit has terms for the IF's second to fifth harmonics wherever the 15 ns window tells them from the IF, f_H, f_L and f_H + f_L lines, because a harmonic left out of the fit leaks into the lines beside it. Where a harmonic falls within one resolution width of f_L or f_H, the window cannot tell them apart, and the feedthrough figure there carries the harmonic. At ss_cold and vtune 0.75 V the third harmonic (2.13 GHz) sits on f_L (2.14 GHz), and f_L feedthrough reads -24.3 dBc for that reason. f_H feedthrough, the specification's row, is read the same way, so where a harmonic falls on f_H its figure carries the harmonic too.

Phase noise
-----------

The chirp's phase noise is set by the tuning paths, not by the tanks. Noise on a varactor's control moves its VCO's frequency by that VCO's gain, and the gains are large: K_H near 1.1 GHz/V at the bottom of the chirp and K_L near 0.54 GHz/V at the top. VCO_L is steered by vtune_l less its gates' common mode, and VCO_H by its gates' common mode less vtune, and the splitter, the bank taps and vref feed both sides of those differences. Bench noise therefore takes each VCO's control as one two-node output of a .noise run, its bank's sd node against its gates' common mode, at vtune 0.30, 0.90 and 1.50 V with the VCOs disabled. sd is the bank's end of the 0.5 kΩ control filter, so that resistor counts too. The kit's res_high_po makes its own thermal noise in the corner models that the runs load, and the bench checks that a lone kit resistor makes 4kTR and that every poly resistor of the splitter, the bias cell and both banks makes noise at its output (rows noise_poly and noise_resistors).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - density at 1 MHz, worst of the three points (nV/√Hz)
     - tt
     - ss_cold
     - ff_hot
     - bound (project)
   * - VCO_L's control
     - 22.2
     - 20.0
     - 24.5
     - at most 26
   * - VCO_H's control
     - 10.5
     - 9.0
     - 12.2
     - at most 13
   * - vtune_l, the splitter's share with vref's source
     - 19.6
     - 17.8
     - 21.4
     - at most 23

The tables below estimate the phase noise from these densities and the sweep's gains of the same sign-off run. ngspice has no periodic noise analysis, so every figure here is an estimate from .noise and hand formulas. A frequency-noise density S (Hz/√Hz) at offset f_m gives L(f_m) = 10 log(S² / 2f_m²) dBc/Hz, and S is K_H times VCO_H's density and K_L times VCO_L's, taken noise source by noise source from the bench's record. Separate sources add as powers, and a source that reaches both VCOs (vref, the bias cell's shared mirrors) adds its two shares in amplitude, a bound whatever their signs. K is each VCO's finite difference of the sweep's frequencies over the neighbouring points (the first and last step at the ends), and vtune's own noise, the loop filter's, is left out. The 1 MHz offset lies inside the PLL record's loop bandwidth, so these are the free-running figures, and outside the loop the same white density gives about 20 dB less at 10 MHz. The tables are printed by ``python3 -m lorband.phasenoise`` from the noise, sweep and tank benches of the sign-off run.

.. list-table::
   :header-rows: 1

   * - corner
     - vtune (V)
     - K_H (MHz/V)
     - K_L (MHz/V)
     - VCO_H control at 1 MHz (nV/√Hz)
     - VCO_L control at 1 MHz (nV/√Hz)
     - IF at 100 kHz (dBc/Hz)
     - IF at 1 MHz (dBc/Hz)
     - IF at 10 MHz (dBc/Hz)
   * - tt
     - 0.30
     - 789
     - 8
     - 10.4
     - 22.2
     - -69.1
     - -104.7
     - -133.5
   * - tt
     - 0.90
     - 648
     - 263
     - 10.5
     - 22.2
     - -68.1
     - -103.7
     - -127.7
   * - tt
     - 1.50
     - 19
     - 537
     - 10.5
     - 21.8
     - -71.6
     - -101.6
     - -123.9
   * - ss_cold
     - 0.30
     - 813
     - 2
     - 8.9
     - 19.9
     - -69.0
     - -105.8
     - -134.9
   * - ss_cold
     - 0.90
     - 655
     - 240
     - 9.0
     - 20.0
     - -68.3
     - -105.1
     - -129.4
   * - ss_cold
     - 1.50
     - 7
     - 601
     - 9.0
     - 19.6
     - -70.8
     - -101.6
     - -123.9
   * - ff_hot
     - 0.30
     - 714
     - 20
     - 12.1
     - 24.5
     - -69.8
     - -104.3
     - -132.5
   * - ff_hot
     - 0.90
     - 634
     - 275
     - 12.2
     - 24.5
     - -68.1
     - -102.6
     - -126.5
   * - ff_hot
     - 1.50
     - 40
     - 489
     - 12.2
     - 24.2
     - -72.1
     - -101.5
     - -123.9

Each VCO's own phase noise is estimated beside it by Leeson's formula, L(f_m) = 10 log(2FkT/P_s · (1 + (f_0/2Q f_m)²)), with P_s = V²/2R_p from the tank's parallel resistance R_p (bench tank, pairs disabled), its loaded Q = R_p / 2πf_0 L at the tank bench's resonance, the peak differential swing V of the sweep's waveforms and the sweep's f_0. The noise factor F of the active devices is taken as 3. The IF carries both VCOs' noise, which adds as powers, 3 dB over one tank's where the two are equal. Both lie well below the tuning paths' figures at 1 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - VCO
     - vtune (V)
     - f0 (GHz)
     - Rp (ohm)
     - Q
     - swing (V peak)
     - Leeson at 100 kHz (dBc/Hz)
     - Leeson at 1 MHz (dBc/Hz)
     - Leeson at 10 MHz (dBc/Hz)
   * - tt
     - VCO_H
     - 0.30
     - 2.404
     - 592
     - 8.3
     - 0.72
     - -99.2
     - -119.2
     - -139.2
   * - tt
     - VCO_L
     - 0.30
     - 2.194
     - 917
     - 10.1
     - 1.39
     - -105.5
     - -125.5
     - -145.5
   * - tt
     - VCO_H
     - 0.90
     - 2.991
     - 954
     - 10.3
     - 1.08
     - -100.7
     - -120.7
     - -140.7
   * - tt
     - VCO_L
     - 0.90
     - 2.145
     - 912
     - 10.0
     - 1.32
     - -105.3
     - -125.3
     - -145.2
   * - tt
     - VCO_H
     - 1.50
     - 3.111
     - 975
     - 10.4
     - 1.18
     - -101.1
     - -121.1
     - -141.1
   * - tt
     - VCO_L
     - 1.50
     - 1.866
     - 651
     - 8.6
     - 1.04
     - -104.6
     - -124.6
     - -144.6
   * - ss_cold
     - VCO_H
     - 0.30
     - 2.350
     - 570
     - 8.2
     - 0.63
     - -99.4
     - -119.4
     - -139.4
   * - ss_cold
     - VCO_L
     - 0.30
     - 2.151
     - 879
     - 9.9
     - 1.26
     - -106.0
     - -126.0
     - -146.0
   * - ss_cold
     - VCO_H
     - 0.90
     - 3.003
     - 954
     - 10.3
     - 1.04
     - -101.4
     - -121.4
     - -141.4
   * - ss_cold
     - VCO_L
     - 0.90
     - 2.117
     - 876
     - 9.9
     - 1.21
     - -105.8
     - -125.8
     - -145.8
   * - ss_cold
     - VCO_H
     - 1.50
     - 3.104
     - 964
     - 10.4
     - 1.13
     - -101.8
     - -121.8
     - -141.8
   * - ss_cold
     - VCO_L
     - 1.50
     - 1.817
     - 613
     - 8.4
     - 0.93
     - -104.9
     - -124.9
     - -144.9
   * - ff_hot
     - VCO_H
     - 0.30
     - 2.453
     - 619
     - 8.5
     - 0.79
     - -98.8
     - -118.8
     - -138.8
   * - ff_hot
     - VCO_L
     - 0.30
     - 2.238
     - 957
     - 10.2
     - 1.50
     - -105.0
     - -125.0
     - -144.9
   * - ff_hot
     - VCO_H
     - 0.90
     - 2.978
     - 948
     - 10.3
     - 1.11
     - -99.9
     - -119.9
     - -139.9
   * - ff_hot
     - VCO_L
     - 0.90
     - 2.175
     - 944
     - 10.2
     - 1.41
     - -104.7
     - -124.7
     - -144.7
   * - ff_hot
     - VCO_H
     - 1.50
     - 3.117
     - 986
     - 10.4
     - 1.22
     - -100.3
     - -120.3
     - -140.3
   * - ff_hot
     - VCO_L
     - 1.50
     - 1.912
     - 692
     - 8.9
     - 1.14
     - -104.1
     - -124.1
     - -144.1

vref's noise reaches the IF through the gain from vref to each VCO's control, which bench noise prints at 1 MHz (vtune_l carries 2·vref, and the taps divide it). The largest vref noise that keeps vref's share 10 dB under the -100 dBc/Hz budget, over the three tuning points, is:

.. list-table::
   :header-rows: 1

   * - corner
     - vref noise at 1 MHz, at most (nV/√Hz)
   * - tt
     - 4.3
   * - ss_cold
     - 3.9
   * - ff_hot
     - 4.7

Start-up
--------

.. figure:: startup.png
   :width: 80 %

   Tank envelopes of VCO_H and VCO_L from the enable edge at ss_cold (1.7 V, -40 C), vtune 0.30 and 1.50 V, with en_h and en_l together and a 1 mV imbalance on each tank at the edge. The envelope is the peak of each half cycle of the differential tank voltage. Dots mark 90 % of the settled envelope, which is the start-up figure. Drawn by doc/plot_startup.py from the files startup_0.30 and startup_1.50 of the sign-off run at ss_cold, extracted view.

In the sign-off run at ss_cold VCO_H reaches 90 % in 6.08 ns at vtune 0.30 V and 3.85 ns at 1.50 V, and VCO_L in 5.18 and 7.18 ns. The settled envelopes are 0.63 and 1.13 V for VCO_H and 1.26 and 0.93 V for VCO_L. Each VCO is slowest at the end where its tank frequency is lowest. The tail currents come within 10 % of their final values in 0.47 to 0.58 ns at the three corners.

Power
-----

The macro draws 12.39 mA at tt (bench power, every block enabled at vtune 0.90 V, supply current averaged over 20 ns), which is 22.3 mW. Power is 20.0 mW at ss_cold and 24.8 mW at ff_hot (sign-off run). The divider-input pair of the testbench runs from its own supply and is not counted. There is no power-down figure, because no bench measures the macro with every enable low.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - block
     - current at tt
     - source
   * - VCO_H
     - 1.75 mA
     - settled tail current, bench startup
   * - VCO_L
     - 2.4 mA
     - settled tail current, bench startup
   * - SPLIT
     - 1.31 mA
     - development operating point of the cell at vtune 0.90 V (schematic)
   * - MIXER
     - 2.5 mA
     - development operating point of the cell
   * - IFBUF
     - 3.0 mA
     - development operating point of the cell (schematic)
   * - BIAS
     - 1.09 mA, of which 0.66 mA feeds the VCO references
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
     - 59.9
     - 64.8
     - 56.2
     - at least 45
   * - loop-gain margin against the step's margin (deg)
     - 0.2
     - 1.5
     - 0.5
     - at most 3, project bound
   * - crossover (MHz)
     - 35.4
     - 34.3
     - 36.2
     -
   * - closed-loop bandwidth (MHz)
     - 56.1
     - 50.5
     - 61.3
     - at least 40, project bound
   * - output device Vds − Vdsat, worse end (mV)
     - 198
     - 113
     - 283
     - at least 50, project bound
   * - vtune_l's dc error against 2·v(vref) − v(vtune), larger end (mV)
     - -1.6
     - -1.8
     - -1.5
     -

Figures are from the sign-off run, extracted view, with the splitter itself from its schematic. R_in and R_fb are 8.0 kΩ, and the first stage is a low-threshold pair on 700 µA, for the noise budget of section "Phase noise". A 180 Ω nulling resistor keeps its zero far above the crossover, and 0.21 pF at the inverting input puts a feedback pole on the zero of VCO_L's bank's series resistance. At all 20 crossings of process, supply and temperature the phase margin is 58.8 to 62.2 degrees, the two margins part by at most 0.75 degrees and the closed-loop bandwidth is at least 49.4 MHz, and at 1.7 V, slow and hot the output device keeps 79.7 mV over its saturation voltage (development runs of bench stability at each crossing). The splitter's offset is untrimmed.

Mismatch
--------

The sign-off run holds f_H feedthrough on eight fixed-seed mismatch samples at each corner. ``make mismatch`` runs the sweep with 32 fixed-seed samples at fs_1v9_cold (fs, 1.9 V, -40 C, typical passives), the crossing where the nominal stress is highest (extracted view, each merged device's mismatch scaled by its finger count)::

   signoff sim corners/crossings.toml sweep --corner fs_1v9_cold --samples 32 -j 4 --out build/mismatch

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 22 22

   * - figure
     - nominal
     - mean
     - worst (sample)
     - limit
   * - f_H feedthrough (dBc)
     - -62.6
     - -52.8
     - -41.4 (5)
     - at most -20
   * - IF swing (mVppd)
     - 1032
     - 1012
     - 841 (16)
     - at least 300
   * - K_E ratio
     - 2.35
     - 2.37
     - 2.56 (30)
     - at most 3
   * - stress (V)
     - 1.884
     - 1.884
     - 1.938 (11)
     - at most 1.95, project bound

Every sample meets the specification's rows and the project's stress bound. Each VCO's tail mirror copies a reference of 16 units at the tail's current density, so the reference's threshold mismatch reaches the tail current as a 3 % sigma, where a single reference unit gave 12 % and put two of 32 samples at ss_cold over 1.95 V. The run's figures and their sigmas are in Corners and mismatch, section "Tail references and mismatch".

Crossings
---------

``make crossings`` runs the sweep at every crossing of the five process corners with 1.7 and 1.9 V and -40 and 105 C, 20 in all with typical passives, on the extracted view without mismatch samples. Every row that judges them is met, and the stretch K_E ratio of 2.33 is exceeded at six cold crossings.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - worst
     - at
   * - device stress (V)
     - 1.884
     - fs, 1.9 V, -40 C, VCO_H's varactor at vtune 1.35 V
   * - IF swing (mVppd)
     - 621
     - ff, 1.7 V, 105 C
   * - IF at vtune 0.30 V (GHz)
     - 0.239
     - sf, 1.9 V, 105 C
   * - IF at vtune 1.50 V (GHz)
     - 1.209
     - ff, 1.9 V, 105 C
   * - K_E ratio
     - 2.35
     - fs, 1.9 V, -40 C

The stress stays at or under 1.90 V at every crossing, which leaves 50 mV for mismatch under the project's 1.95 V bound. Five older crossings with skewed passives (``make -j3 crossed``) were last run before the 16-unit references and the buffered taps, and met every row then. Every figure of these runs is in Corners and mismatch.

Behavioural model
-----------------

The model lorband_model is Verilog-A compiled by OpenVAF. It maps vtune to voltages that stand for f_H, f_L, f_IF, K_E and the IF swing, and holds no oscillating state, so it serves DC sweeps and phase-domain benches:

.. math::

   v_{tune,L} &= 2 v_{ref} - v_{tune} \\
   f_{IF} &= f_H(v_{tune}) - f_L(v_{tune,L}) \\
   K_E &= d f_{IF} / d v_{tune}

f_H and f_L are monotone cubic interpolations of nine-point tables. The model bench takes the tables at each corner from runs of both VCOs into the mixer, with VCO_L tuned to 2·v(vref) − v(vtune) as measured at the pins, and runs the whole circuit at the eight midpoints 0.375 to 1.425 V, where the model must interpolate and is evaluated at each run's measured v(vtune) and v(vref). The specification holds the model's f_IF within 20 MHz of the whole circuit at those points. The model's ports, parameters and use are in Behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (view: model against extracted)
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - f_IF error at the midpoints (MHz)
     - 5.8
     - 8.6
     - 3.3
     - at most 20
   * - f_H and f_L errors (MHz)
     - 5.9, 1.9
     - 8.7, 2.7
     - 3.4, 1.2
     -
   * - IF swing error (mVppd)
     - 6
     - 9
     - 3
     -
   * - model's K_E ratio
     - 2.22
     - 2.37
     - 2.12
     - 1 to 3

The largest error is f_H's at vtune 0.375 V, where VCO_H's curve bends most between table points. With the model evaluated at the measured pins, f_L's error is what the splitter's untrimmed offset and finite gain leave, under 3 MHz. The figures are from the model bench runs of ``make -j3 pll`` on this state of the project.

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
     - R_in, 8.0 kΩ to vref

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
     - 1.45 to 2.55
     - 1.77
     - 58.8
     - 20.2
   * - tt
     - VCO_H alone
     - 0.67 to 2.50
     - 3.71
     - 46.4
     - 41.4
   * - ss_cold
     - equivalent
     - 1.35 to 2.99
     - 2.21
     - 58.2
     - 21.1
   * - ss_cold
     - VCO_H alone
     - 0.66 to 2.97
     - 4.49
     - 46.0
     - 40.1
   * - ff_hot
     - equivalent
     - 1.45 to 2.26
     - 1.55
     - 58.9
     - 19.8
   * - ff_hot
     - VCO_H alone
     - 0.63 to 2.15
     - 3.39
     - 44.9
     - 41.1

The loop holds lock over the chirp at every corner with both VCOs. The loop bandwidth is the open-loop unity-gain frequency at 21 points along the chirp, from the model's own K_E. Without the buffer, the charge pump would carry R_in's current as a static phase error of up to about 140 degrees that changes along the chirp. The figures are from ``make -j3 pll``, and the bench and the loop's design are in Phase-domain PLL chirp record.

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
     - 1361
     - f_H 2.423 to 3.162 GHz with its coil
   * - vco_core_l
     - 185.9 × 138.75
     - 0 errors
     - match
     - 1499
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
   * - crossings
     - ``make crossings`` on this state of the project
     - crossings
   * - mismatch
     - ``make mismatch`` at fs_1v9_cold on this state of the project
     - mismatch table
   * - long run
     - ``make longrun`` on this state of the project
     - settled IF and taps in the enable section
   * - PLL record
     - ``make -j3 pll`` on this state of the project
     - PLL chirp record and its plot
   * - crossed
     - ``make -j3 crossed``, before the 16-unit references and the buffered taps
     - Corners and mismatch only
   * - co-simulation
     - ``make cosim``, before the present splitter, taps and tail references
     - controller with the macro from reset
   * - development cell runs
     - operating points of the split, mixer and ifbuf cells, and bench settle with the reference current's error swept, at the corners named
     - block currents, ibias range of the enable waits

``make plots`` redraws the tuning, spectrum and start-up plots from the sign-off run's folders (build/signoff/lorband/spec/sweep/tt and build/signoff/lorband/spec/startup/ss_cold), and the layout plots from the built GDS. The spectrum and start-up scripts take a run folder as their first argument and the output file as their second.

Open items
----------

The project's pending list (signoff/pending) holds this item with its measured figure, the best reached.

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
     - A two-section passive ladder loaded by the buffer cannot put both real poles in the window. Three ladders were run, recorded as the row's out_of_reach attempts, and the sideband and swing rows are met.

The stretch K_E ratio of 2.33 is exceeded at ss_cold (sign-off run) and at six cold crossings, since VCO_H's tail was trimmed for the stress ceiling. It gates nothing.

lorband datasheet
=================

lorband is an equivalent-VCO macro in SKY130 that gives a continuous FMCW chirp source from below 0.35 GHz to above 1.0 GHz. One tuning voltage drives two LC VCOs in opposite directions. VCO_H (about 2.4 to 3.1 GHz) rises with vtune, and VCO_L (about 1.87 to 2.20 GHz) is tuned by vtune_l = 2·vref − vtune from an inverting splitter, so it falls. A Gilbert-cell mixer takes f_IF = f_H − f_L, and an IF buffer drives the divider input. The two varactor banks have staggered bias, so VCO_H's gain is largest near the bottom of the tuning range and VCO_L's near the top, and their sum K_E = K_H(vtune) + K_L(2·vref − vtune) varies by about 2:1 over the band. The macro runs from one 1.7 to 1.9 V supply over -40 to 105 C.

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
     - 671 mVppd or more over the band
     - IF to the divider input

vtune drives the splitter's input resistor R_in (res_high_po, 8.0 kΩ nominal) to vref. It therefore sources 66 to 81 µA into the loop filter at vtune 0.30 V and sinks 66 to 82 µA at 1.50 V over the three locked corners (bench stability, sign-off run). The loop filter must have a low-impedance output, or this current leaves a static phase error that changes along the chirp. vref feeds the splitter's input pair and the bank-tap dividers of the bias cell, which draw 3.1 to 3.5 µA from it (bench taps, sign-off run, three corners). Noise on vref reaches both VCOs, because vtune_l is 2·vref − vtune and both taps divide vref, and the bound in the table keeps vref's share of the IF phase noise 10 dB under the tuning paths' budget (section "Phase noise"). The testbenches drive vtune through 100 Ω, vref through 1 kΩ with 10 pF (4.1 nV/√Hz), ibias from a source with 1 MΩ beside it, and each enable through a sky130_fd_sc_hd__buf_2.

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
     - Each bank line is driven by a buffer that follows a filtered replica, released by a timer about 4 µs after en_bias. Both taps are within 2 mV after 3.24, 4.87 and 2.79 µs at tt, ss_cold and ff_hot (bench settle, sign-off run). The wait therefore keeps about five times the slowest settling at 20 µA. Development runs made before the split, IF buffer and bias cell were drawn gave at most 2.89 µs at any of the 20 crossings of process, supply and temperature with typical passives (sf, 1.9 V, 105 C), and under 5.3 µs at the two slowest crossings for ibias from 6 to 30 µA (bench settle with the reference current's error swept).
   * - en_h and en_l to en_if
     - none
     - Both VCOs reach 90 % of their settled amplitude within 7.3 ns at every corner (bench startup, sign-off run).
   * - en_if to ready
     - 75 ns
     - The bias cell's feeds charge the mixer's and the buffer's tail mirror lines from 20 µA, through the drawn feed lines' capacitance, so the IF reaches its full swing about 45 ns after en_if. At vtune 0.90 V the IF is within 0.8, 1.0 and 0.5 MHz of its settled value 73 ns after en_if at tt, ss_cold and ff_hot (bench chain, sign-off run).

The controller lorband_ctrl gives these waits. It is synthesisable SystemVerilog clocked by the 100 MHz reference, with an active-low reset released through a two-stage synchroniser. It holds en_h and en_l for 2560 cycles (25.6 us) after en_bias, raises en_if one cycle after the VCO enables and ready eight cycles (80 ns) after en_if. The counts come from one table, rtl/lorband_waits.svh, which the chain bench reads too. A change of mode passes through the disabled state of every block that the new mode turns off: ready falls first, then en_if, then the VCO enables, and en_bias last.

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

The controller's Icarus testbench checks every mode, every mode change and reset inside every wait against a model of the macro's enables (4755 checks, no failure), and it passes the stock OpenROAD flow on sky130hd with 3.52 ns of setup slack and 0.12 ns of hold slack at the slow and fast corners with a 5 % derate, and no violation. In a co-simulation of the controller with the whole macro from reset at tt (``make cosim``), ready rose 40 ns after en_if with the IF 1.6 MHz from its settled value at vtune 0.90 V. That run predates the present splitter, bank taps and tail references and was not repeated. The controller notes hold its ports and these runs.

When a VCO starts, its oscillation shifts both varactor gates of its bank together, and the shift drains through the 5.2 kΩ gate resistors into the buffered tap. At vtune 0.90 V the shifts of the two banks move the IF by only the few megahertz given above. No run measures the IF after enable at other tuning voltages, where one bank's shift acts alone, so the loop must pull in that error after enable. Settled, the macro holds the frequencies of the sweep: 4 µs runs of the whole circuit with no start charge at vtune 0.30, 0.90 and 1.50 V (``make longrun``, tt, made before the bias cell's 3/3 units and the 2/0.5 tail units and not repeated since) read the IF within 0.08 MHz of the sweep's and both taps within 0.07 mV of their operating points.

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

Min and max are taken over the three corners, and typ is the tt figure. The view "extracted" means that the six cells (vco_core_h, vco_core_l, split, mixer, ifbuf and bias) are simulated from their extracted layouts (capacitance only), the nets between them from the extraction of the top cell lorband_core, and the kit's buffers of the benches' fixture from their own layout. The coils stay lumped models outside the core. On this view signoff's table reads "met" for every row below, and no row of the run reads "met on the schematic". Where the specification holds a row at one corner, the other corners are printed because the bench runs there for another row.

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
     - 0.197
     - 0.204
     - 0.208
     - GHz
     - at most 0.35
     - extracted
     - sign-off
   * - IF at vtune 1.50 V
     - 1.203
     - 1.241
     - 1.280
     - GHz
     - at least 1.0
     - extracted
     - sign-off
   * - relative bandwidth of the IF
     - 141.1
     - 143.7
     - 146.6
     - %
     - at least 110, stretch
     - extracted
     - sign-off
   * - K_E, largest over smallest of the eight steps
     - 2.11
     - 2.22
     - 2.38
     - 
     - 1 to 3 (2.33 stretch)
     - extracted
     - sign-off
   * - IF swing at the divider gates, smallest of the nine points
     - 671
     - 759
     - 804
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - IF swing at vtune 0.90 V, 73 to 88 ns after en_if
     - 1149
     - 1370
     - 1600
     - mVppd
     - at least 300
     - extracted
     - sign-off
   * - f_H + f_L sideband at the buffer output, largest of the nine points
     - -31.1
     - -29.2
     - -27.2
     - dBc
     - at most -12
     - extracted
     - sign-off
   * - f_H feedthrough at the buffer output, worst of eight mismatch samples
     - -44.9
     - -44.9
     - -31.8
     - dBc
     - at most -20
     - extracted
     - sign-off
   * - f_H at vtune 0.30 V
     - 2.348
     - 2.400
     - 2.450
     - GHz
     - at most 2.45 at tt
     - extracted
     - sign-off
   * - f_H at vtune 1.50 V
     - 3.098
     - 3.108
     - 3.117
     - GHz
     - at least 3.05 at tt
     - extracted
     - sign-off
   * - f_L at vtune 1.50 V
     - 1.818
     - 1.867
     - 1.914
     - GHz
     - at most 1.90 at tt
     - extracted
     - sign-off
   * - f_L at vtune 0.30 V
     - 2.151
     - 2.196
     - 2.242
     - GHz
     - at least 2.15 at tt
     - extracted
     - sign-off
   * - VCO_H start-up, enable to 90 % amplitude, worse end
     - 6.0
     - 6.3
     - 6.8
     - ns
     - at most 20 at ss_cold
     - extracted
     - sign-off
   * - VCO_L start-up, enable to 90 % amplitude, worse end
     - 6.6
     - 6.6
     - 7.2
     - ns
     - at most 20 at ss_cold
     - extracted
     - sign-off
   * - power, every block enabled
     - 20.3
     - 22.4
     - 24.5
     - mW
     - at most 40 at tt
     - extracted
     - sign-off
   * - splitter phase margin, worse tuning end
     - 55.5
     - 59.3
     - 64.1
     - deg
     - at least 45
     - extracted
     - sign-off
   * - device stress over the nine points
     - 1.70
     - 1.77
     - 1.83
     - V
     - at most 1.95, project bound
     - extracted
     - sign-off
   * - VCO_L's control noise at 1 MHz, worst of three points
     - 19.8
     - 22.1
     - 24.5
     - nV/√Hz
     - at most 26, project bound
     - extracted
     - sign-off
   * - VCO_H's control noise at 1 MHz, worst of three points
     - 8.8
     - 10.3
     - 12.0
     - nV/√Hz
     - at most 13, project bound
     - extracted
     - sign-off
   * - model f_IF against the whole circuit, worst of the eight midpoints
     - 3.2
     - 5.7
     - 8.6
     - MHz
     - at most 20
     - model against extracted
     - sign-off

The specification states start-up and power on the schematic. Both are given here on the same view as every other row, with the six cells and the wiring between them extracted. Stress is the largest voltage across any two terminals of a cross-pair, varactor, quad or RF-pair device. Phase noise is an estimate from .noise and the sweep's gains (section "Phase noise"), because ngspice has no periodic noise analysis.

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
     - 2.3999
     - 2.1964
     - 0.2035
     - 792
     - 1915
     - -38.9
   * - 0.45
     - 2.5175
     - 2.1952
     - 0.3223
     - 1245
     - 1856
     - -38.8
   * - 0.60
     - 2.7001
     - 2.1910
     - 0.5091
     - 1211
     - 1716
     - -38.2
   * - 0.75
     - 2.8684
     - 2.1776
     - 0.6908
     - 1007
     - 1547
     - -37.0
   * - 0.90
     - 2.9900
     - 2.1481
     - 0.8419
     - 808
     - 1375
     - -35.6
   * - 1.05
     - 3.0624
     - 2.0992
     - 0.9631
     - 677
     - 1205
     - -34.1
   * - 1.20
     - 3.0952
     - 2.0306
     - 1.0646
     - 617
     - 1039
     - -32.4
   * - 1.35
     - 3.1056
     - 1.9484
     - 1.1571
     - 561
     - 885
     - -30.7
   * - 1.50
     - 3.1084
     - 1.8670
     - 1.2413
     - 
     - 759
     - -29.2

K_E runs from 561 to 1245 MHz/V at tt. Interpolated linearly in this table, the IF crosses 0.35 GHz near vtune 0.47 V and 1.0 GHz near 1.10 V at tt, so the chirp uses about 0.63 V of the tuning range and leaves margin at both ends for the corners. The sweep's steps of at most 4 ps read each tank's frequency 0.05 % low at 3.1 GHz by the trapezoidal rule's own error, which moves the IF by under 1 MHz.

IF swing and spectrum
---------------------

The swing falls from about 2 Vppd at the bottom of the band to 759 mVppd at the top at tt, because the mixer's two-section RC ladder and the buffer's output pole put three real poles between 0.78 and 1.31 GHz (bench poles, tt, sign-off run). The same poles hold the f_H + f_L line (4.6 to 5.1 GHz at tt) at -27.2 dBc or below at the three locked corners.

.. figure:: spectrum.png
   :width: 80 %

   Spectrum of v(if_p) − v(if_n) at the divider-input gates at vtune 0.90 V, tt, extracted view. It is a Hann-windowed FFT over the sweep point's measured window (13 to 28 ns of the point's run, 15 ns), drawn by doc/plot_spectrum.py from the waveform file point_0.90 of the sign-off run at tt. The dotted lines mark the IF, f_L, f_H and f_H + f_L at the frequencies measured from the tanks, labelled with the sweep's fitted swing and levels, and the third harmonic of the IF.

The strongest unwanted line at the divider gates is the IF's own third harmonic, at -26.9 dBc at this point and -18.3 dBc at vtune 0.30 V (least-squares fits with lorband.measure.fit_lines of the waveforms of the sign-off run before the tuning-path and stress changes). At that level its slope stays well below the IF's, so it adds no zero crossings. The sweep counts the zero crossings at the divider gates at every point, and finds none that the IF does not account for at any corner (extra_edges 0, sign-off run).

The sweep's least-squares fit has terms for the IF's second to fifth harmonics wherever the 15 ns window tells them from the IF, f_H, f_L and f_H + f_L lines, because a harmonic left out of the fit leaks into the lines beside it. Where a harmonic falls within one resolution width of f_L or f_H, the window cannot tell them apart, and the feedthrough figure there carries the harmonic. At ss_cold and vtune 0.75 V the third harmonic (2.18 GHz) lies within one resolution width of f_L (2.14 GHz), and f_L feedthrough reads -30.6 dBc there for that reason (sign-off run). f_H feedthrough, the specification's row, is read the same way, so where a harmonic falls on f_H its figure carries the harmonic too.

Phase noise
-----------

The chirp's phase noise is set by the tuning paths, not by the tanks. Noise on a varactor's control moves its VCO's frequency by that VCO's gain, and the gains are large: K_H near 1.1 GHz/V at the bottom of the chirp and K_L near 0.54 GHz/V at the top. VCO_L is steered by vtune_l less its gates' common mode, and VCO_H by its gates' common mode less vtune, and the splitter, the bank taps and vref feed both sides of those differences. Bench noise therefore takes each VCO's control as one two-node output of a .noise run, its bank's sd node against its gates' common mode, at vtune 0.30, 0.90 and 1.50 V with the VCOs disabled. sd is the bank's end of the 0.5 kΩ control filter, so that resistor counts too. The kit's res_high_po makes its own thermal noise in the corner models that the runs load, and the bench checks that a lone kit resistor makes 4kTR and that every poly resistor of the splitter, the bias cell and both banks makes noise at its output (rows noise_poly and noise_resistors). The extraction leaves out dummy resistor segments with both ends on one net, so the second check counts the circuit's resistors only, and it finds none silent in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - density at 1 MHz, worst of the three points (nV/√Hz)
     - tt
     - ss_cold
     - ff_hot
     - bound (project)
   * - VCO_L's control
     - 22.1
     - 19.8
     - 24.5
     - at most 26
   * - VCO_H's control
     - 10.3
     - 8.8
     - 12.0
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
     - 784
     - 8
     - 10.2
     - 22.1
     - -71.2
     - -105.0
     - -133.6
   * - tt
     - 0.90
     - 647
     - 261
     - 10.3
     - 22.1
     - -70.1
     - -103.9
     - -127.8
   * - tt
     - 1.50
     - 19
     - 543
     - 10.3
     - 21.7
     - -73.3
     - -101.6
     - -123.8
   * - ss_cold
     - 0.30
     - 810
     - 3
     - 8.6
     - 19.8
     - -71.5
     - -106.1
     - -135.0
   * - ss_cold
     - 0.90
     - 658
     - 245
     - 8.8
     - 19.8
     - -70.7
     - -105.3
     - -129.2
   * - ss_cold
     - 1.50
     - 7
     - 590
     - 8.8
     - 19.4
     - -73.1
     - -101.8
     - -124.0
   * - ff_hot
     - 0.30
     - 719
     - 17
     - 11.9
     - 24.5
     - -71.5
     - -104.3
     - -132.4
   * - ff_hot
     - 0.90
     - 633
     - 271
     - 12.0
     - 24.5
     - -69.9
     - -102.7
     - -126.5
   * - ff_hot
     - 1.50
     - 35
     - 503
     - 12.0
     - 24.2
     - -73.4
     - -101.3
     - -123.7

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
     - 2.400
     - 592
     - 8.3
     - 0.70
     - -99.1
     - -119.1
     - -139.0
   * - tt
     - VCO_L
     - 0.30
     - 2.196
     - 919
     - 10.1
     - 1.38
     - -105.4
     - -125.4
     - -145.4
   * - tt
     - VCO_H
     - 0.90
     - 2.990
     - 951
     - 10.3
     - 1.07
     - -100.6
     - -120.6
     - -140.6
   * - tt
     - VCO_L
     - 0.90
     - 2.148
     - 913
     - 10.0
     - 1.31
     - -105.2
     - -125.2
     - -145.1
   * - tt
     - VCO_H
     - 1.50
     - 3.108
     - 973
     - 10.4
     - 1.16
     - -101.0
     - -121.0
     - -141.0
   * - tt
     - VCO_L
     - 1.50
     - 1.867
     - 652
     - 8.6
     - 1.03
     - -104.5
     - -124.5
     - -144.5
   * - ss_cold
     - VCO_H
     - 0.30
     - 2.348
     - 569
     - 8.2
     - 0.65
     - -99.6
     - -119.6
     - -139.6
   * - ss_cold
     - VCO_L
     - 0.30
     - 2.151
     - 880
     - 9.9
     - 1.29
     - -106.2
     - -126.2
     - -146.2
   * - ss_cold
     - VCO_H
     - 0.90
     - 2.994
     - 952
     - 10.3
     - 1.05
     - -101.5
     - -121.5
     - -141.5
   * - ss_cold
     - VCO_L
     - 0.90
     - 2.115
     - 878
     - 9.9
     - 1.24
     - -106.0
     - -126.0
     - -145.9
   * - ss_cold
     - VCO_H
     - 1.50
     - 3.098
     - 962
     - 10.4
     - 1.14
     - -102.0
     - -122.0
     - -142.0
   * - ss_cold
     - VCO_L
     - 1.50
     - 1.818
     - 613
     - 8.4
     - 0.95
     - -105.2
     - -125.2
     - -145.1
   * - ff_hot
     - VCO_H
     - 0.30
     - 2.450
     - 618
     - 8.5
     - 0.75
     - -98.4
     - -118.4
     - -138.4
   * - ff_hot
     - VCO_L
     - 0.30
     - 2.242
     - 958
     - 10.2
     - 1.44
     - -104.6
     - -124.6
     - -144.6
   * - ff_hot
     - VCO_H
     - 0.90
     - 2.984
     - 946
     - 10.2
     - 1.07
     - -99.6
     - -119.6
     - -139.6
   * - ff_hot
     - VCO_L
     - 0.90
     - 2.183
     - 946
     - 10.2
     - 1.36
     - -104.3
     - -124.3
     - -144.3
   * - ff_hot
     - VCO_H
     - 1.50
     - 3.117
     - 984
     - 10.4
     - 1.17
     - -100.0
     - -120.0
     - -139.9
   * - ff_hot
     - VCO_L
     - 1.50
     - 1.914
     - 693
     - 8.9
     - 1.10
     - -103.8
     - -123.8
     - -143.7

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
     - 4.6

Start-up
--------

.. figure:: startup.png
   :width: 80 %

   Tank envelopes of VCO_H and VCO_L from the enable edge at ss_cold (1.7 V, -40 C), vtune 0.30 and 1.50 V, with en_h and en_l together and a 1 mV imbalance on each tank at the edge. The envelope is the peak of each half cycle of the differential tank voltage. Dots mark 90 % of the settled envelope, which is the start-up figure. Drawn by doc/plot_startup.py from the files startup_0.30 and startup_1.50 of the sign-off run at ss_cold, extracted view.

In the sign-off run at ss_cold VCO_H reaches 90 % in 6.04 ns at vtune 0.30 V and 3.75 ns at 1.50 V, and VCO_L in 5.03 and 6.76 ns. The settled envelopes are 0.65 and 1.14 V for VCO_H and 1.29 and 0.96 V for VCO_L. Each VCO is slowest at the end where its tank frequency is lowest. The tail currents come within 10 % of their final values in 0.85 to 1.40 ns at the three corners.

Power
-----

The macro draws 12.43 mA at tt (bench power, every block enabled at vtune 0.90 V, supply current averaged over 20 ns), which is 22.4 mW. Power is 20.3 mW at ss_cold and 24.5 mW at ff_hot (sign-off run). The divider-input pair of the testbench runs from its own supply and is not counted. There is no power-down figure, because no bench measures the macro with every enable low.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - block
     - current at tt
     - source
   * - VCO_H
     - 1.73 mA
     - tail current, development operating point of the whole circuit
   * - VCO_L
     - 2.29 mA
     - tail current, development operating point of the whole circuit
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
     - 1.11 mA, of which 0.67 mA feeds the VCO references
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
     - 59.3
     - 64.1
     - 55.5
     - at least 45
   * - loop-gain margin against the step's margin (deg)
     - 0.1
     - 1.4
     - 0.5
     - at most 3, project bound
   * - crossover (MHz)
     - 34.1
     - 33.7
     - 34.2
     -
   * - closed-loop bandwidth (MHz)
     - 54.2
     - 49.9
     - 58.3
     - at least 40, project bound
   * - output device Vds − Vdsat, worse end (mV)
     - 195
     - 109
     - 281
     - at least 50, project bound
   * - vtune_l's dc error against 2·v(vref) − v(vtune), larger end (mV)
     - -1.6
     - -1.8
     - -1.5
     -

Figures are from the sign-off run, extracted view, with the splitter itself from its extraction. R_in and R_fb are 8.0 kΩ, and the first stage is a low-threshold pair on 700 µA, for the noise budget of section "Phase noise". A 180 Ω nulling resistor keeps its zero far above the crossover, and 0.21 pF at the inverting input puts a feedback pole on the zero of VCO_L's bank's series resistance. At all 20 crossings of process, supply and temperature with typical passives the phase margin is 58.9 to 62.3 degrees, the two margins part by at most 0.91 degrees and the closed-loop bandwidth is at least 49.6 MHz, and at 1.7 V, slow and hot the output device keeps 79.1 mV over its saturation voltage (development runs of bench stability at each crossing, made before the splitter was drawn). The splitter's offset is untrimmed.

Mismatch
--------

The sign-off run holds f_H feedthrough on eight fixed-seed mismatch samples at each corner. ``make mismatch`` runs the sweep with 32 fixed-seed samples at fs_1v9_cold (fs, 1.9 V, -40 C, typical passives), the crossing where the nominal stress is highest, and ``make mismatch MISMATCH_SEED=2`` runs 32 samples of a second seed (extracted view, each merged device's mismatch scaled by its finger count)::

   signoff sim corners/crossings.toml sweep --corner fs_1v9_cold --samples 32 -j 4 --out build/mismatch
   signoff sim corners/crossings.toml sweep --corner fs_1v9_cold --samples 32 -j 4 --seed 2 --out build/mismatch_seed2

.. list-table::
   :header-rows: 1
   :widths: 22 11 15 24 14 14

   * - figure
     - nominal
     - mean, seeds 1 and 2
     - worst, seeds 1 and 2 (sample)
     - sigma, seeds 1 and 2
     - limit
   * - f_H feedthrough (dBc)
     - -57.5
     - -52.1, -52.9
     - -41.5 (5), -43.4 (20029)
     - 4.9, 6.3
     - at most -20
   * - IF swing (mVppd)
     - 1039
     - 1017, 1008
     - 828 (12), 707 (20004)
     - 73, 97
     - at least 300
   * - K_E ratio
     - 2.35
     - 2.35, 2.36
     - 2.39 (26), 2.41 (20016)
     - 0.024, 0.029
     - at most 3
   * - stress (V)
     - 1.883
     - 1.881, 1.881
     - 1.898 (10), 1.896 (20021)
     - 0.0097, 0.0072
     - at most 1.95, project bound

The table above is from the two runs made before the split, IF buffer and bias cell were drawn, in which every sample met the specification's rows and the project's stress bound, with the stress's mean plus three sigma at 1.910 V at the first seed and 1.903 V at the second. On the drawn macro, 28 of the 32 samples of the default seed had finished when this datasheet was written and the second seed was not run. Every finished sample meets the rows and holds the stress within 1.90 V (worst 1.896 V, sample 26), the stress's mean plus three sigma is 1.912 V, the worst f_H feedthrough is -43.3 dBc, the smallest IF swing 917 mVppd and the largest K_E ratio 2.42 (Corners and mismatch, section "On the drawn macro"). The varactor stress is the tap voltage plus the gate swing. The bias cell's mirrors use 3/3 units, so each tap's feed and sink match to about 5 mV of tap sigma, and the VCO tail mirrors use 2/0.5 units, so the tail current carries about 1.4 % sigma. The run's figures and their sigmas are in Corners and mismatch, section "Tail references and mismatch".

Crossings
---------

``make crossings`` runs the sweep and the noise bench at every crossing of the five process corners with 1.7 and 1.9 V and -40 and 105 C, each with typical and with high passives, 40 in all, on the extracted view without mismatch samples. Every row that judges them is met, and the stretch K_E ratio of 2.33 is exceeded at 16 of the 20 cold crossings. The figures below are from ``make crossings`` on the drawn macro, whose 80 runs all completed, except the IF phase noise, whose printer was not run to its end on those runs and which is given from the run before the split, IF buffer and bias cell were drawn.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - worst
     - at
   * - device stress (V)
     - 1.881
     - fs, 1.9 V, -40 C, typical passives, VCO_H's varactor at vtune 1.35 V
   * - IF swing (mVppd)
     - 443
     - sf, 1.7 V, 105 C, high passives
   * - IF at vtune 0.30 V (GHz)
     - 0.256
     - sf, 1.9 V, 105 C, high passives
   * - IF at vtune 1.50 V (GHz)
     - 1.208
     - ff, 1.9 V, 105 C, typical passives
   * - K_E ratio
     - 2.39
     - fs, 1.9 V, -40 C, high passives
   * - IF phase noise from the tuning paths at 1 MHz (dBc/Hz)
     - -100.8
     - ss, 1.7 V, 105 C, high passives, vtune 1.50 V (before the split, IF buffer and bias cell were drawn)

The stress stays at or under 1.90 V at every crossing, and with mismatch its mean plus three sigma stays within 1.95 V (section "Mismatch"). At the ten hot crossings with high passives VCO_L's control and vtune_l exceed the density budgets of the locked corners by up to 0.6 nV/rtHz at 1 MHz, but K_L is lower there (about 0.50 GHz/V at vtune 1.50 V), so the IF phase noise stays within -100 dBc/Hz. Development runs of the settle, startup, stability and taps benches at the 20 crossings with typical passives meet every row there. Five older crossings with skewed passives (``make -j3 crossed``) were last run before the 16-unit references and the buffered taps, and met every row then. Every figure of these runs is in Corners and mismatch.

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
     - 5.7
     - 8.6
     - 3.2
     - at most 20
   * - f_H and f_L errors (MHz)
     - 5.8, 2.0
     - 8.7, 2.7
     - 3.4, 1.3
     -
   * - IF swing error (mVppd)
     - 11
     - 14
     - 6
     -
   * - model's K_E ratio
     - 2.21
     - 2.37
     - 2.11
     - 1 to 3

The largest error is f_H's at vtune 0.375 V, where VCO_H's curve bends most between table points. With the model evaluated at the measured pins, f_L's error is what the splitter's untrimmed offset and finite gain leave, under 3 MHz. The figures are from the model bench of the sign-off run.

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
     - 1.44 to 2.58
     - 1.79
     - 58.8
     - 20.4
   * - tt
     - VCO_H alone
     - 0.65 to 2.53
     - 3.91
     - 45.5
     - 43.1
   * - ss_cold
     - equivalent
     - 1.34 to 2.94
     - 2.19
     - 58.2
     - 21.6
   * - ss_cold
     - VCO_H alone
     - 0.64 to 2.92
     - 4.56
     - 45.3
     - 42.0
   * - ff_hot
     - equivalent
     - 1.44 to 2.30
     - 1.60
     - 58.8
     - 20.0
   * - ff_hot
     - VCO_H alone
     - 0.59 to 2.20
     - 3.73
     - 43.3
     - 44.7

The loop holds lock over the chirp at every corner with both VCOs. The loop bandwidth is the open-loop unity-gain frequency at 21 points along the chirp, from the model's own K_E. Without the buffer, the charge pump would carry R_in's current as a static phase error of up to about 140 degrees that changes along the chirp. The figures are from ``make pll TABLES=...`` on the three tables that the model bench wrote on the drawn macro at tt, ss_cold and ff_hot in a run of ``make -j3 pll``. In that run the bench's later runs of the whole circuit at the model's midpoints timed out at its 30-minute limit while other long records shared the machine, so the record was run on the tables that it had written. The bench and the loop's design are in Phase-domain PLL chirp record.

.. figure:: pll.png
   :width: 80 %

   Loop bandwidth along the chirp for the equivalent VCO and for VCO_H alone at the three locked corners, from the same run.

Layout
------

lorband_core is a hard macro of 727.0 µm by 379.3 µm (0.28 mm²) with a LEF abstract (build/layout/lorband_core.lef, written by Magic from the drawn top cell). The two coils stay outside it. Each VCO's tank plates reach the core's edge, VCO_H's at the top and VCO_L's at the bottom, and every other port is a pin on metal at the edge.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - pins
     - layer
     - place
   * - tank_h_p, tank_h_n
     - metal 5
     - top edge, 16 µm wide, centred 32 µm west and east of VCO_H's axis
   * - tank_l_p, tank_l_n
     - metal 5
     - bottom edge, 16 µm wide, centred 46 µm west and east of the same axis
   * - vdd, vss
     - metal 4
     - bottom edge, 3 µm wide, east of VCO_L
   * - vtune, vref, ibias, en_bias, en_h, en_l, en_if
     - metal 4
     - bottom edge, 0.8 µm wide, beside vdd and vss
   * - if_p, if_n
     - metal 3
     - west edge, beside the IF buffer

The coils connect across the tank pins of their VCO with a center tap to vdd, as the lumped model spice/coil.spice does, and each tank's wiring inside the core is 16 to 25 fF. Any wire that an integrator adds between a coil and its pins adds to the tank's capacitance and inductance, which the VCO ranges of this datasheet do not include.

The six cells are drawn in Magic, each by one script that places the kit's device generators and draws every wire, and the top cell is placed and wired by one more. They are extracted with capacitance only, couplings under 0.1 fF are left out, and parallel fingers are merged for simulation. Each cell and the core have a configuration of their own (``signoff run signoff/CELL.toml``), which CI runs beside the sign-off run. The figures below are from those runs, made on the present design after the sign-off run above; the wiring capacitance is signoff's own extraction figure.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 10 16 24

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
     - 1379
     - f_H 2.422 to 3.164 GHz with its coil
   * - vco_core_l
     - 185.9 × 138.8
     - 0 errors
     - match
     - 1521
     - f_L 1.880 to 2.216 GHz with its coil
   * - mixer
     - 48.8 × 69.7
     - 0 errors
     - match
     - 370
     - conversion gain -15.2 dB
   * - split
     - 155.5 × 101.5
     - 0 errors
     - match
     - 1484
     - phase margin into VCO_L's bank 59.3°
   * - ifbuf
     - 33.4 × 57.2
     - 0 errors
     - match
     - 225
     - gain 6.52, output pole 1.256 GHz
   * - bias
     - 238.5 × 404.6
     - 0 errors
     - match
     - 10468
     - taps 453.1 and 348.3 mV above their replicas' thresholds
   * - lorband_core
     - 727.0 × 379.3
     - 0 errors
     - match, LEF accepted
     - 16145
     - IF swing 698 mVppd at vtune 0.90 V, 43 to 58 ns after the VCO enables, while it still rises

.. |core| image:: lorband_core.png
   :width: 100 %

|core|

The plot is drawn by doc/plot_layout.py from the built GDS (``make plots``), as are the cells' own in doc/. The floorplan, each cell's matching, the routes between cells with their capacitance and the extraction details are in Layout.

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
     - ``make crossings``, before the split, IF buffer and bias cell were drawn
     - crossings
   * - mismatch
     - ``make mismatch`` and ``make mismatch MISMATCH_SEED=2`` at fs_1v9_cold, before the split, IF buffer and bias cell were drawn
     - mismatch table
   * - crossing benches
     - ``signoff sim corners/crossings.toml settle startup stability taps`` at the 20 crossings with typical passives, before the split, IF buffer and bias cell were drawn
     - settling, start-up and stability at the crossings
   * - long run
     - ``make longrun``, before the bias cell's 3/3 units and the 2/0.5 tail units
     - settled IF and taps in the enable section
   * - PLL record
     - ``make pll TABLES=...`` on the tables that the model bench wrote on the drawn macro in ``make -j3 pll``, whose midpoint runs timed out at the bench's 30-minute limit with the machine shared
     - PLL chirp record and its plot
   * - crossed
     - ``make -j3 crossed`` on the drawn macro
     - Corners and mismatch only
   * - co-simulation
     - ``make cosim``, before the present splitter, taps and tail references; on the drawn macro its run did not finish within the bench's former 30-minute limit with the machine shared
     - controller with the macro from reset
   * - development cell runs
     - operating points of the split, mixer and ifbuf cells and of the whole circuit, and bench settle with the reference current's error swept, at the corners named
     - block currents, ibias range of the enable waits

``make plots`` redraws the tuning, spectrum and start-up plots from the sign-off run's folders (build/signoff/lorband/spec/sweep/tt and build/signoff/lorband/spec/startup/ss_cold), and the layout plots from the built GDS. The spectrum and start-up scripts take a run folder as their first argument and the output file as their second.

Open items
----------

The sign-off run misses one row of the project's own, the first ladder pole, which the project's pending list (signoff/pending) holds with its measured figure, so the run ends SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 40

   * - item
     - figure
     - bound
     - state
   * - first ladder pole (project row)
     - 0.78 GHz at tt
     - 1.2 to 1.4 GHz
     - A two-section passive ladder loaded by the buffer cannot put both real poles in the window. Three ladders were run, recorded as the row's out_of_reach attempts, and the sideband and swing rows are met. The second pole sits at 1.31 GHz.

The stretch K_E ratio of 2.33 is exceeded at ss_cold (sign-off run) and at 16 of the 20 cold crossings, since VCO_H's tail was trimmed for the stress ceiling. It gates nothing.

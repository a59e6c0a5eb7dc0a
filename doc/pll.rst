Phase-domain PLL chirp record
=============================

The PLL record puts the Verilog-A model of lorband inside a phase-domain phase-locked loop and runs it through a full chirp of the IF, from 0.35 to 1.0 GHz. It shows that one loop, with one charge pump current and one filter, stays locked over the band, and it records how far the loop bandwidth moves along the chirp. The same loop is also run with VCO_H alone in place of the equivalent VCO, which shows what the staggered banks gain. Every figure here comes from the model, with its tables taken from the model bench at the same corner.

Bench
-----

The bench is written and run by ``python3 -m lorband.pll``. Every element in it except the model is ideal or behavioural, and none of them is part of the macro.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - element
     - bench
   * - reference
     - a piecewise-linear source holding the reference frequency in GHz, as a DDS would chirp it
   * - phase detector and divider
     - a behavioural current into 1 F that integrates 2 pi (f_ref - f_VCO / N), so the node holds the phase error in radians
   * - charge pump
     - a linear current Icp times the phase error over 2 pi, with no dead zone and no output limit
   * - loop filter
     - C2 to ground, R in series with C1 to ground, and a unity buffer with 100 ohm of output resistance into vtune
   * - splitter load
     - R_in from vtune to vref, the splitter's input resistor
   * - VCO
     - the model's fif output (equivalent VCO) or its fh output (VCO_H alone)
   * - vref
     - an ideal 0.9 V source, the tables' own vref

The phase detector integrates the frequency difference rather than each phase on its own. Both phases grow to tens of thousands of radians over the run, where the simulator's relative tolerance would swamp an error of a fraction of a radian, so the integrator holds only the error.

The loop filter drives vtune through a buffer, as the macro's port description requires. R_in's current of up to about 80 uA then comes from the buffer, so the charge pump carries no static current and the filter keeps its integrator. Without the buffer the charge pump's 200 uA would have to supply that current as a static phase error of up to about 140 degrees, which changes along the chirp. The run starts locked at the chirp's start, with the capacitors at the voltage that puts vtune at its start value and the phase error at zero.

Reference and divider
---------------------

The reference chirps and the divider is fixed at N = 8, so the reference runs from 43.75 to 125 MHz for the IF chirp. A fixed 100 MHz reference with a fractional divider ramped from 3.5 to 10 would change the loop gain by 2.86:1 on its own, and the bandwidth spread would then mix the divider's ramp with K_E. With a fixed N every change of bandwidth along the chirp comes from K_E. The phase-domain bench leaves the detector's sampling out, which holds while the crossover stays well below the reference. The lowest reference over the largest crossover is about 15 here.

Loop values
-----------

The loop is designed once for K_E = 1.0 GHz/V, a round value for the middle of the band at the three locked corners, and is the same for both VCOs and every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - value
     - setting
     - reason
   * - N
     - 8
     - a fixed ratio, so the loop gain follows K_E alone, with the reference at 44 to 125 MHz
   * - Icp
     - 200 uA
     - keeps the filter capacitance near 0.6 nF
   * - crossover at K_E = 1.0 GHz/V
     - 2.0 MHz
     - a 50 us chirp is tracked within 25 degrees of phase error, and the crossover stays about 15 times below the lowest reference or further
   * - phase margin at K_E = 1.0 GHz/V
     - 60 degrees
     - the zero and the pole are placed 3.73 times below and above the crossover, where their phase lead peaks
   * - R
     - 540 ohm
     - zero at 0.54 MHz
   * - C1
     - 550 pF
     - sets the loop gain with Icp and N
   * - C2
     - 42 pF
     - pole at 7.5 MHz
   * - buffer output resistance
     - 100 ohm
     - as the testbenches drive vtune
   * - R_in
     - 8.0 kohm to vref
     - the splitter's input resistor

Chirp and lock
--------------

Each run holds the reference at the chirp's start for 10 us, ramps it linearly for 50 us and holds the top for 5 us. The run with VCO_H alone ramps f_H from its value at the vtune where the IF chirp starts to its value where the IF chirp ends, with the reference at f_H / 8, so both runs cross the same vtune span.

The loop is counted as locked when the phase error stays within 2 pi over the whole run, beyond which a phase-frequency detector slips a cycle, and vtune stays within 0.30 to 1.50 V. The record also prints the largest phase error over the run and the largest frequency error, f_VCO minus N f_ref, over the ramp and the top. A lost lock is written in the record and makes the command exit with status 1, after the record is written.

Loop bandwidth along the chirp
------------------------------

The loop bandwidth is taken as the open-loop unity-gain frequency. The model is first swept in vtune from 0.30 to 1.50 V in 1 mV steps (a .dc run), which gives the vtune at each end of the chirp. At 21 points evenly spaced over that span, the loop's transfer function Icp / (2 pi) Z(s) 2 pi K / (N s) is evaluated in Python, with Z the impedance of the passive filter and the buffer's division into R_in. K is the model's own ke output for the equivalent VCO. The model has no output for VCO_H's gain, so for VCO_H alone K is the central difference of its fh output over 1 mV on each side. The ke output is checked against the same difference of fif, and a disagreement over 2 % fails the run.

Results
-------

The record below is from ``make pll TABLES="..."`` on the three tables that the model bench wrote on the drawn macro at tt, ss_cold and ff_hot in a run of ``make -j3 pll``, with the six cells extracted and the nets between them from the top cell's extraction. In that run each model bench wrote its tables, but its later runs of the whole circuit at the model's midpoints timed out at the bench's 30-minute limit while other long records shared the machine, so the record was run on those tables with ``make pll TABLES=...``. The vtune column is the range that vtune covered over the run, the phase error is the largest over the run, and the frequency error the largest over the ramp and the top.

.. list-table::
   :header-rows: 1

   * - corner
     - VCO
     - chirp (GHz)
     - vtune (V)
     - fc min (MHz)
     - fc max (MHz)
     - fc max/min
     - worst phase margin (deg)
     - phase error (deg)
     - frequency error (MHz)
     - locked
   * - tt
     - equivalent
     - 0.350 to 1.000
     - 0.481 to 1.103
     - 1.44
     - 2.58
     - 1.79
     - 58.8
     - 20.4
     - 1.12
     - yes
   * - tt
     - VCO_H alone
     - 2.545 to 3.077
     - 0.481 to 1.109
     - 0.65
     - 2.53
     - 3.91
     - 45.5
     - 43.1
     - 1.81
     - yes
   * - ss_cold
     - equivalent
     - 0.350 to 1.000
     - 0.480 to 1.055
     - 1.34
     - 2.94
     - 2.19
     - 58.2
     - 21.6
     - 1.19
     - yes
   * - ss_cold
     - VCO_H alone
     - 2.500 to 3.066
     - 0.480 to 1.060
     - 0.64
     - 2.92
     - 4.56
     - 45.3
     - 42.0
     - 1.76
     - yes
   * - ff_hot
     - equivalent
     - 0.350 to 1.000
     - 0.488 to 1.155
     - 1.44
     - 2.30
     - 1.60
     - 58.8
     - 20.0
     - 1.12
     - yes
   * - ff_hot
     - VCO_H alone
     - 2.589 to 3.088
     - 0.488 to 1.161
     - 0.59
     - 2.20
     - 3.73
     - 43.3
     - 44.7
     - 1.80
     - yes

The loop holds lock through the chirp at every corner with both VCOs. With the equivalent VCO the bandwidth moves by at most 2.19:1 and the phase margin stays within 1.9 degrees of its design value. VCO_H alone over the same vtune span moves it by up to 4.56:1, and its margin falls to 43.3 degrees at the top of the band, where its varactors flatten. The bandwidth spreads less than K_E does (0.64 to 1.58 GHz/V along the chirp at ss_cold, 2.45:1), because near the crossover the zero makes the loop gain fall more slowly than the square of frequency.

.. figure:: pll.png

   Open-loop unity-gain frequency at the 21 points of the chirp, from the same run.

Caveats
-------

- The model has no splitter dynamics, since vtune_l follows vtune at once. A splitter with a single pole at 20 MHz would take about 7 degrees of phase margin at a 2.5 MHz crossover.
- The charge pump is linear and unlimited, with no dead zone, mismatch or output range, and the bench has no noise.
- The chirp runs are phase-domain. Reference spurs, the detector's sampling and cycle slips inside the detector are not modelled, and a slip is only inferred from the 2 pi bound.

Running
-------

``make pll`` runs the model bench at tt, ss_cold and ff_hot into build/pll/CORNER (``make -j3 pll`` runs the three side by side), and then the record on the tables.json that each run wrote. ``make pll TABLES="a.json b.json"`` runs the record on given tables and skips the model bench. The record is build/pll/record.txt, with the same figures in build/pll/record.json, and each corner's decks, logs and waveforms are in build/pll/chirp. In the run that made this record, with the machine shared, the model bench wrote its tables in about 15 minutes a corner, under its 30-minute limit, but its midpoint runs did not finish within that limit. The record itself takes about 10 s. The figure is drawn from the record with::

   python3 doc/plot_pll.py build/pll/record.json doc/pll.png

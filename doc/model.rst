Behavioural model
=================

The macro's behavioural model, lorband_model, is written in Verilog-A and compiled by OpenVAF. It maps the tuning voltage to voltages that stand for f\ :sub:`H`, f\ :sub:`L`, the IF, the equivalent gain K\ :sub:`E` and the IF swing. It holds no oscillating state and no events, so it serves DC sweeps and phase-domain benches alike. Its tables are nine-entry parameters measured at one corner by the model bench.

Equations
---------

The splitter is taken as its ideal equation on the pins, and each VCO as its own table:

.. math::

   v_{tune,L} &= 2 v_{ref} - v_{tune} \\
   f_H &= P_H(v_{tune}), \quad f_L = P_L(v_{tune,L}), \quad f_{IF} = f_H - f_L \\
   K_E &= P_H'(v_{tune}) + P_L'(v_{tune,L}) \\
   A &= P_A(v_{tune})

K\ :sub:`E` is the derivative of f\ :sub:`IF` with respect to v\ :sub:`tune`. Because v\ :sub:`tune,L` falls as v\ :sub:`tune` rises, VCO_L's gain adds to VCO_H's. Both slopes are the analytic derivatives of the interpolants, not numerical differences.

Each P is a monotone piecewise cubic (PCHIP) through nine points spaced by vstep. P\ :sub:`H` and P\ :sub:`A` take theirs at v\ :sub:`k` = vstart + k·vstep, k = 0 to 8. P\ :sub:`L` takes its points at 2·vref_table − vstart − (8 − k)·vstep, where vref_table is the vref at which the tables were taken, so that table point k of VCO_L is the v\ :sub:`tune,L` that the model computes at v\ :sub:`tune` = v\ :sub:`k` and v\ :sub:`ref` = vref_table. With the secants δ\ :sub:`k` = (y\ :sub:`k+1` − y\ :sub:`k`) / vstep, the slope at each point is set as follows:

- At an inner point, 2δ\ :sub:`k−1`\ δ\ :sub:`k` / (δ\ :sub:`k−1` + δ\ :sub:`k`) when both secants have the same sign, and zero otherwise.
- At the first point, (3δ\ :sub:`0` − δ\ :sub:`1`) / 2. It is set to zero when its sign differs from δ\ :sub:`0`, and to 3δ\ :sub:`0` when δ\ :sub:`0` and δ\ :sub:`1` differ in sign and the estimate is more than three times δ\ :sub:`0` in magnitude.
- At the last point, the same rule with δ\ :sub:`7` and δ\ :sub:`6`.

Between neighbouring points the curve is the cubic Hermite segment with these values and slopes. Below v\ :sub:`0` and above v\ :sub:`8` it continues as a straight line with the end slope. A monotone table therefore gives a monotone curve with no overshoot, and a small dip where a table flattens at its top end becomes a local extremum with zero slope.

Ports
-----

Every port is electrical. The inputs draw no current, and each output is a voltage to ground.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - port
     - direction
     - unit
     - function
   * - vtune
     - in
     - V
     - tuning voltage
   * - vref
     - in
     - V
     - splitter reference
   * - fh
     - out
     - 1 V = 1 GHz
     - f\ :sub:`H`
   * - fl
     - out
     - 1 V = 1 GHz
     - f\ :sub:`L`
   * - fif
     - out
     - 1 V = 1 GHz
     - f\ :sub:`IF` = f\ :sub:`H` − f\ :sub:`L`
   * - ke
     - out
     - 1 V = 1 GHz/V
     - K\ :sub:`E`
   * - amp
     - out
     - V
     - IF swing, peak-to-peak differential

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - parameter
     - unit
     - default
     - meaning
   * - vstart
     - V
     - 0.30
     - tuning voltage of the first table entry
   * - vstep
     - V
     - 0.15
     - spacing of the entries, above zero
   * - fh0 to fh8
     - GHz
     - none
     - f\ :sub:`H` at v\ :sub:`tune` = vstart + k·vstep
   * - fl0 to fl8
     - GHz
     - none
     - f\ :sub:`L` at VCO_L's own control v\ :sub:`tune,L` = vstart + k·vstep, so it rises with k
   * - amp0 to amp8
     - Vppd
     - none
     - IF swing at v\ :sub:`tune` = vstart + k·vstep

Every table entry must be given. A missing entry stops the simulation at instance setup with a message that names its table (for example "lorband_model: the f_L table needs every entry fl0 to fl8"), and a negative entry stops it at model setup with the simulator's "Parameter amp3 is out of bounds!". Note that ngspice then exits with status 0 from a deck that ends its control section with quit, so its log must be read as well.

Tables
------

The tables are produced by the model bench and kept as a JSON file with these keys: corner, source, vref, vstart, vstep, fh_ghz, fl_ghz and swing_v, the last three holding nine numbers each. vref is the reference at which the tables were taken, the model's parameter vref_table. lorband.vamodel reads, checks and writes this file, and refuses a table with a missing key, a list that is not nine finite numbers, a frequency or swing that is not above zero, a vstep that is not above zero, or an f\ :sub:`H` or f\ :sub:`L` table whose last entry is not above its first (a table in reverse order). Small dips at a saturating end are accepted.

Model bench
-----------

The command bench ``model`` in signoff/lorband.toml makes the tables and checks the model against the transistors at each corner, through signoff's header and netlist, so the cores and the mixer run extracted as in every other bench. It runs three simulations in one run folder:

1. The table runs. The whole circuit with the splitter taken out runs at the nine points 0.30 to 1.50 V, with both VCOs loaded by the mixer and VCO_L tuned by a bench source to 2·v(vref) − v(vtune) as measured at the pins, the equation that the model takes for the splitter. The fixture's 1 kΩ on vref carries the bias cell's draw, so v(vref) sits about 5 mV under the source's 0.9 V, and the tables record the mean measured v(vref). vtune must sit within 0.5 mV of each table point and v(vref) move by under 2 mV across the table runs, or the bench stops. Each point starts from the sweep's gate start charge, found by the same trial runs, and is measured from 6 to 16 ns. The splitter's recovery, which sets the sweep's 13 ns of settling, does not arise here. The tables are written to tables.json in the run folder, which ``make pll`` reads.
2. The whole circuit at the eight midpoints 0.375 to 1.425 V, where the model must interpolate. Each point starts from the start charge interpolated between its two table points and is measured from 13 to 28 ns, as in the sweep.
3. The model, at the nine table points with the tables' own vref, where it must give back its own tables or the bench stops, and at each midpoint run's measured v(vtune) and v(vref) (means over the measured window). The splitter's input current through the fixture's 100 Ω moves the vtune pin by up to about 8 mV at the tuning ends.

The bench prints fif_error_mhz, the largest difference of the model's f_IF from the whole circuit's over the midpoints, and the same for f_H, f_L and the IF swing. It also prints the model's own if_low_ghz, if_high_ghz and kvco_ratio from its tables at the nine points, which rows of the project's own hold to the specification's limits, and the largest tap shift over every window. A failed simulation or measurement stops the bench with a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - f_IF error at the midpoints (MHz)
     - 5.7
     - 8.7
     - 3.3
     - at most 20
   * - f_H error (MHz)
     - 5.8
     - 8.8
     - 3.4
     -
   * - f_L error (MHz)
     - 1.9
     - 2.6
     - 1.3
     -
   * - IF swing error (mVppd)
     - 6
     - 10
     - 2
     -
   * - model's IF at 0.30 V (GHz)
     - 0.206
     - 0.200
     - 0.210
     - at most 0.35
   * - model's IF at 1.50 V (GHz)
     - 1.249
     - 1.286
     - 1.211
     - at least 1.0
   * - model's K_E ratio
     - 2.21
     - 2.36
     - 2.12
     - 1 to 3
   * - tap shift (mV)
     - 0.20
     - 0.21
     - 0.23
     - at most 1

The figures are from the model bench of the sign-off run named in the README, on the present design. f_H's error dominates and is largest at 0.375 V (3 to 9 MHz), where VCO_H's curve bends most sharply between two table points. f_L's error is what the real splitter's untrimmed offset and finite gain leave once the model sees the measured pins, under 3 MHz. Before the model was evaluated at the measured pins, the fixture's drops on vtune and vref moved vtune_l by 9 to 10 mV against the tables, and f_L's error reached about 8 MHz at the top of vtune. The table runs' drift across their 10 ns windows reaches 3.6 MHz at ss_cold (0.60 V), and half of it enters the table.

The planted fault tap_divider enters the tap divider's bottom resistor at a tenth of its length. Both bank taps fall, the banks' steep regions leave their places, and the model's K_E ratio, from its tables at tt, rises to 6.7 (table runs of a development run with the patch applied), so row model_kvco_ratio catches it. Two milder slips of the same divider were tried first and stayed inside the limit at tt: the middle resistor at a tenth of its length, which cuts the taps' spacing from about 107 to 12 mV, gave 2.18, and the two lower resistors' lengths swapped, which drops VCO_L's tap by about a third of vref, gave 2.99 with the IF at 1.50 V falling to 1.06 GHz.

Use
---

``make model`` compiles model/lorband.va into build/model/lorband.osdi, and ``make test`` builds it first. ngspice loads the library with ``pre_osdi`` in the deck's control section. An instance name must begin with N:

.. code-block:: spice

   nvco vtune vref fh fl fif ke amp lorband
   .model lorband lorband_model vstart=0.3 vstep=0.15 vref_table=0.8952
   + fh0=2.3556 fh1=2.4817 ...

lorband.vamodel.card writes this card from a table file, with vref_table from the table's vref, and lorband.vamodel.simulate runs the model over a list of tuning values in one ngspice run, with vref from the table unless one value or one a point is given:

.. code-block:: python

   from lorband import vamodel

   tables = vamodel.read_tables("tests/cases/model_tables_ss_cold.json")
   result = vamodel.simulate("build/model/lorband.osdi", tables, [0.375, 0.525, 0.675], "build/vamodel")
   result["fif"], result["ke"]   # GHz and GHz/V, one entry per tuning value

simulate steps the tuning source with alter and an operating point for each value, because ngspice's DC sweep takes no list. It raises MeasurementError when ngspice exits with an error, prints an error, warning or model message, or leaves an output that is missing, short, unreadable or at the wrong tuning voltage.

Tests
-----

tests/test_vamodel.py runs the compiled model in ngspice operating points only. A linear table must come back exactly at the eight midpoints and outside the table, a tanh curve for VCO_H with a quadratic for VCO_L must match a separate Python PCHIP within 1 kHz and its slope within 10 kHz/V, and K\ :sub:`E` must match a central difference of f\ :sub:`IF`. Moving vref by 50 mV must move f\ :sub:`L` exactly as moving vtune by −100 mV does, tables taken 9.6 mV under the nominal vref must give their entries back at that vref, and vref given a point at a time must match vref given alone. Reversed, missing and garbled tables, a missing or broken library and garbled sweep output must each fail. Transient use of the model is not covered by these tests.

Behavioural model
=================

The macro's behavioural model, lorband_model, is written in Verilog-A and compiled by OpenVAF. It maps the tuning voltage to voltages that stand for f\ :sub:`H`, f\ :sub:`L`, the IF, the equivalent gain K\ :sub:`E` and the IF swing. It holds no oscillating state and no events, so it serves DC sweeps and phase-domain benches alike. Its tables are nine-entry parameters measured at one corner by the model bench.

Equations
---------

The splitter is taken as its ideal equation, and each VCO as its own table:

.. math::

   v_{tune,L} &= 2 v_{ref} - v_{tune} \\
   f_H &= P_H(v_{tune}), \quad f_L = P_L(v_{tune,L}), \quad f_{IF} = f_H - f_L \\
   K_E &= P_H'(v_{tune}) + P_L'(v_{tune,L}) \\
   A &= P_A(v_{tune})

K\ :sub:`E` is the derivative of f\ :sub:`IF` with respect to v\ :sub:`tune`. Because v\ :sub:`tune,L` falls as v\ :sub:`tune` rises, VCO_L's gain adds to VCO_H's. Both slopes are the analytic derivatives of the interpolants, not numerical differences.

Each P is a monotone piecewise cubic (PCHIP) through the nine points v\ :sub:`k` = vstart + k·vstep, k = 0 to 8. With the secants δ\ :sub:`k` = (y\ :sub:`k+1` − y\ :sub:`k`) / vstep, the slope at each point is set as follows:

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

The tables are produced by the model bench and kept as a JSON file with these keys: corner, source, vref, vstart, vstep, fh_ghz, fl_ghz and swing_v, the last three holding nine numbers each. lorband.vamodel reads, checks and writes this file, and refuses a table with a missing key, a list that is not nine finite numbers, a frequency or swing that is not above zero, a vstep that is not above zero, or an f\ :sub:`H` or f\ :sub:`L` table whose last entry is not above its first (a table in reverse order). Small dips at a saturating end are accepted.

Use
---

``make model`` compiles model/lorband.va into build/model/lorband.osdi, and ``make test`` builds it first. ngspice loads the library with ``pre_osdi`` in the deck's control section. An instance name must begin with N:

.. code-block:: spice

   nvco vtune vref fh fl fif ke amp lorband
   .model lorband lorband_model vstart=0.3 vstep=0.15
   + fh0=2.3556 fh1=2.4817 ...

lorband.vamodel.card writes this card from a table file, and lorband.vamodel.simulate runs the model over a list of tuning values in one ngspice run, with vref from the table:

.. code-block:: python

   from lorband import vamodel

   tables = vamodel.read_tables("tests/cases/model_tables_ss_cold.json")
   result = vamodel.simulate("build/model/lorband.osdi", tables, [0.375, 0.525, 0.675], "build/vamodel")
   result["fif"], result["ke"]   # GHz and GHz/V, one entry per tuning value

simulate steps the tuning source with alter and an operating point for each value, because ngspice's DC sweep takes no list. It raises MeasurementError when ngspice exits with an error, prints an error, warning or model message, or leaves an output that is missing, short, unreadable or at the wrong tuning voltage.

Tests
-----

tests/test_vamodel.py runs the compiled model in ngspice operating points only. A linear table must come back exactly at the eight midpoints and outside the table, a tanh curve for VCO_H with a quadratic for VCO_L must match a separate Python PCHIP within 1 kHz and its slope within 10 kHz/V, and K\ :sub:`E` must match a central difference of f\ :sub:`IF`. Moving vref by 50 mV must move f\ :sub:`L` exactly as moving vtune by −100 mV does. Reversed, missing and garbled tables, a missing or broken library and garbled sweep output must each fail. Transient use of the model is not covered by these tests.

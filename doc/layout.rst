Layout
======

Mixer
-----

.. image:: mixer.png
   :width: 60 %

The mixer is drawn by one Magic script that places the kit's device generators and draws every wire itself. The cell is 48.8 µm wide and 69.7 µm tall. From top to bottom it holds the vdd rail, the load resistors R1p and R1n with the ladder resistors R2p and R2n and the ladder capacitor Cd1 between them, the two LO buses, the quad, the RF pair with the attenuators (Ccp, Cshp, Rgp on the left, their mirror images on the right), the tail source with the bias devices beside it, and the bias tracks with Rrep at the bottom. Every device that carries RF is placed mirror-symmetric about the vertical axis. The bias devices are not, and neither is Cd1, whose kit cell has its bottom-plate contact on one side.

Each quad device is drawn as two halves of two 4 µm fingers. Mq1 and Mq2 sit in one isolated p-well in the order dummy, Mq1, Mq2, Mq2, Mq1, dummy, and Mq3 and Mq4 in a second well, mirrored about the axis. Each p-well lies in its own deep n-well with an n-well ring tied to vdd, and its tap ring is wired to the pair's common source (source_p or source_n), because the LO gates swing above vdd. Both LO nets and both drain nets of the quad therefore share one centroid on the axis. The RF pair is drawn the same way, as two halves of three 8 µm fingers each in the order dummy, Mrfp, Mrfn, Mrfn, Mrfp, dummy, inside a substrate ring on vss. Every dummy has its gate, source and drain joined to the body it sits on.

The generator contacts alternate fingers at alternate ends. For the quad and the RF pair, a poly bar joins every finger at both ends and both bars are wired to the gate net, so each finger is fed from both ends. The tail source Mtail is drawn as 20 fingers of 14 µm, and the mirrors, the enable inverter and the replica as single fingers. Extraction writes one device for each finger, Magic's ext2spice merges parallel fingers into one line with a multiplier, and LVS merges them back to the schematic's totals.

Every port and the inner nets below carry a label on metal in the top cell, so the extracted netlist keeps their names.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - kind
     - nets
   * - ports, in order
     - vdd, vss, ib, en, lo_p, lo_n, rf_p, rf_n, out_p, out_n
   * - inner nets
     - drain_p, drain_n, source_p, source_n, gate_p, gate_n, tail, rf_bias, pmirror, disable, replica

The script flattens the cell before saving it. Extraction of the hierarchical cell gives each generator cell its own floating substrate, so the quad devices lose their isolated p-well bodies. The merged extraction holds 30 devices (the 27 of the schematic and three merged groups of shorted dummies) and 370.6 fF of wiring capacitance, coupling included. There is one substrate net, vss. The wiring capacitance of the differential nets matches within 0.5 fF a pair, except drain_n, which carries Cd1's bottom plate and about 4 fF more than drain_p (37.4 against 33.1 fF).

Gate resistance
~~~~~~~~~~~~~~~

Neither the kit's models nor a capacitance-only extraction include poly gate resistance, so it is estimated by hand. With about 48 Ω per square of poly and fingers contacted at both ends, a device of n fingers of width W and length L has a gate resistance near R\ :sub:`g` = R\ :sub:`sq` W / (12 L n). The gate capacitance is the model's C\ :sub:`gg` at the typical operating point.

.. list-table::
   :header-rows: 1
   :widths: 18 16 12 12 14 28

   * - device
     - fingers
     - R\ :sub:`g`
     - C\ :sub:`gg`
     - ωR\ :sub:`g`\ C\ :sub:`gg`, 2 to 3 GHz
     - cost
   * - quad (each)
     - 4 × 4 µm
     - 27 Ω
     - 12.5 fF
     - 0.004 to 0.006
     - phase lag below 0.4°, about 390 kΩ across each LO line at 2.8 GHz
   * - RF pair (each)
     - 6 × 8 µm
     - 36 Ω
     - 40 fF
     - 0.018 to 0.027
     - phase lag 1.0 to 1.5°, amplitude loss below 0.01 dB

The loss is negligible at both LO and RF. The same RF device drawn as one 48 µm finger contacted at one end would have about 5 kΩ of gate resistance and ωR\ :sub:`g`\ C\ :sub:`gg` near 2.7 at 2.1 GHz, losing most of the RF signal.

Conversion gain
~~~~~~~~~~~~~~~

The cell's own testbench drives the LO at 2.8 GHz with 0.6 V a side and the RF at 2.1 GHz with 10 mV a side, both centred on vdd through 50 Ω, and loads the outputs with the IF buffer's input stage. The gain is taken from the RF pins' differential amplitude to the ladder output at the 0.7 GHz IF, by least-squares fits over whole IF periods.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - schematic
     - extracted
     - row
   * - tt
     - -15.2 dB
     - -15.2 dB
     - ≥ -20 dB
   * - ss_cold
     - -12.5 dB
     - -12.6 dB
     - ≥ -20 dB
   * - ff_hot
     - -17.7 dB
     - -17.7 dB
     - ≥ -20 dB

The schematic column is simulated without the schematic's wire-load estimates. With them, the gain at tt is -15.4 dB. The row's bound lies 2.3 dB under the worst corner, so corner spread and later extraction changes keep it, while a lost quad pair (6 dB) or a shorted ladder capacitor fails it.

VCO cores
---------

.. image:: vco_core_h.png
   :width: 60 %

One Magic script draws vco_core_h and vco_core_l from a table of sizes at its top. It places the kit's device generators and draws every wire itself, so the two cells differ only in their sizes. vco_core_h is 130.5 µm wide and 139.0 µm tall, and vco_core_l is 185.9 µm by 138.75 µm. The tank axis runs vertically through the middle of the cell. The cross pair sits on the axis in its isolated p-well, with the fixed tank capacitor C4 above it and the enable switch M3 and the tail mirror M4 below it. The coupling capacitors C1 and C2 form two mirrored arrays at the top, and the varactor halves M9 and M10 sit beneath them on either side of the pair, with the gate bias resistors R1 and R2 outboard. The decoupling capacitors C9 (ib) and C3 (sd) and the control filter resistor R3 fill the bottom of the cell above a metal 3 vss rail.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - device
     - drawn as
   * - M1, M2
     - 16 fingers of 6 µm (5 µm in vco_core_l) in one diffusion. Units of two fingers on a shared drain run in the order ABBA BAAB, so the pair is common-centroid and mirror-symmetric about the axis with M1 and M2 exchanged. A dummy on src ends each side.
   * - p-well of the pair
     - The kit's deep n-well with its n-well ring, tied to vdd. The pair's tap ring is wired to src, which is the pair's body.
   * - M9, M10
     - Four rows of 5 µm fingers in each half (29 a row in vco_core_h, 28 in vco_core_l), one half on each tank side, mirrored. Each row ends in a dummy on sd at both sides, and the three spare places of vco_core_h's top row (116 places for 113 units) hold dummies too. The body is the substrate, vss.
   * - C1, C2
     - 4 units of 29 µm (5 units of 27.5 µm) on each side. The bottom plates on metal 3 are the gate net, and the top plates join on metal 5, which carries the tank.
   * - C4
     - On the axis above the pair, top plate on tank_p, in a slot at least 9 µm tall, so the coupling arrays above keep their place when C4 is trimmed.
   * - M3
     - 4 fingers of 6 µm with a dummy at each end, on the axis.
   * - M4, M5
     - The tail's 84 fingers of 2/0.5 µm (112 in vco_core_l) in rows with dummies on the axis, and the reference's 16 fingers in a row of their own at the centre of those rows, so reference and tail share one centroid.
   * - M6 to M8, R1 to R3, C3, C9
     - Single devices.

Every finger of the cross pair and of the varactors is contacted at both ends, because poly gate resistance sets their Q and neither the kit's models nor the extraction include it. The pair's gate contacts are joined for each unit and run to metal 2 buses above and below the well. The varactors' contact rows carry metal 1 and metal 2 bars, which metal 3 straps from the coupling capacitor's bottom plate feed at every fourth finger.

M4 and M5 are drawn as the schematic's own 2 µm units, not as a few wide fingers. With the former 1 µm units at tt, eight fingers of 12.5 µm would have mirrored 3.02 mA from a 1 µm diode where 100 units of 1 µm mirrored 1.88 mA (an operating point with 0.45 V on the drain, with the former single-unit reference), because narrow devices have the higher threshold. The units are 2/0.5 µm, at the overdrive of the former 1/0.25 µm units with four times their gate area, because the tail current's mismatch sets the spread of the varactor stress (Corners and mismatch, section "Tail references and mismatch"). The merged extraction writes the units as one line with a multiplier, so they cost no simulation time.

Every port and the inner nets below carry a label on metal in the top cell, so the extracted netlist keeps their names.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - kind
     - nets
   * - ports, in order
     - vdd, vss, ib, en, vctl, vbias, tank_p, tank_n
   * - inner nets
     - gate_p, gate_n, src, sd, tail, en_b

``make layout`` writes build/layout/CELL.mag, CELL.gds and the merged extraction CELL.spice. The script flattens the cell before saving it. The extraction is capacitance only, coupling included, and Magic's ext2spice merges parallel fingers into one line with a multiplier. Merging keeps the first finger's junction area and perimeter, and Magic gives the whole area of a shared diffusion to one finger, so the multiplier raised the junction area of sd in vco_core_l from 539 µm² to about 40,000 µm². The extraction therefore scales each net's junction area and perimeter back to the totals of an unmerged run. The kit scales each device's mismatch by its mult parameter, not by the multiplier, so the extraction writes each merged line's count as mult too, and a merged array draws the mismatch of its whole area (Design failures, section "Mismatch of merged devices"). Dummies with all four terminals on one net carry no charge, so the extraction leaves them out, which took 25 s off a sweep run. vco_core_h extracts as 26 device lines: the 13 transistors and resistors of the schematic, its coupling, fixed and decoupling capacitors as 11 MIM units, and the dummies of the varactor rows and of the switch, whose bodies lie on vss. There is one substrate net, vss. A sweep run at tt with both cores and the mixer extracted takes 164 CPU-s with steps of at most 4 ps, timed with ``signoff sim`` alone on the machine after CI.

The extracted wiring capacitance of each side's nets is listed below against the schematic's estimates. The gate's capacitance to vss is mostly the coupling capacitor's bottom plate. The gate's capacitance to sd and the tank's to the other tank and to src are mostly fringe capacitance between the fingers' gates and their diffusion contacts, which the estimates left out. Magic also counts metal 4 over metal 3 inside every MIM, although the MIM's own top plate lies between them, which adds about 335 fF (380 fF in vco_core_l) between each tank and its gate net, 5 % of C1. Setting those two capacitors to 50 fF moved f_H by less than 0.3 % in the cell testbench below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - each side (fF)
     - schematic estimate
     - vco_core_h
     - vco_core_l
   * - tank to vss
     - 20
     - 16 to 18
     - 20 to 24
   * - tank to the other tank
     - 0
     - 21
     - 31
   * - tank to src
     - 0
     - 13
     - 12
   * - gate to vss
     - 80
     - 76
     - 86
   * - gate to sd
     - 0
     - 52
     - 57

Gate resistance of the varactors and cross pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With about 48 Ω per square of poly and fingers contacted at both ends, a device of n fingers of width W and length L has a gate resistance near R\ :sub:`g` = R\ :sub:`sq` W / (12 L n). The gate capacitance below is the gate area times 8.3 fF/µm², the inversion capacitance, which is the varactor's largest. The Q is 1 / (ωR\ :sub:`g`\ C) at the top of each VCO's band.

.. list-table::
   :header-rows: 1
   :widths: 24 20 14 14 14 14

   * - device
     - fingers
     - R\ :sub:`g`
     - C
     - frequency
     - Q
   * - varactor half, vco_core_h
     - 113 × 5 µm / 0.35 µm
     - 0.51 Ω
     - 1.65 pF
     - 3.1 GHz
     - 62
   * - varactor half, vco_core_l
     - 112 × 5 µm / 0.35 µm
     - 0.51 Ω
     - 1.63 pF
     - 2.2 GHz
     - 87
   * - M1 or M2, vco_core_h
     - 8 × 6 µm / 0.15 µm
     - 20 Ω
     - 60 fF
     - 3.1 GHz
     - 43
   * - M1 or M2, vco_core_l
     - 8 × 5 µm / 0.15 µm
     - 17 Ω
     - 50 fF
     - 2.2 GHz
     - 87

Contacted at one end only, the same fingers would have four times the resistance and a quarter of the Q (15 for vco_core_h's varactor half), and a 25 µm varactor finger contacted at one end would have a Q below 1 at 3 GHz. The metal bars along the varactors' contact rows add well under 1 % to R\ :sub:`g`, because metal 3 straps feed them at every fourth finger.

Tuning ends of the cell alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each core has its own testbench, which runs the core with its lumped coil, vctl at 0.30 and 1.50 V, vbias and ib from ideal sources at the bias cell's typical values (1.2122 V for vco_core_h, 1.0846 V for vco_core_l and 330 µA into the 16-unit reference, bench taps at tt), and en at vdd. vco_core_h drives two quad gates of the mixer on each tank, each quad pair on its own 1.25 mA tail. vco_core_l drives the mixer's RF port as the mixer's schematic draws it, the coupling and shunt MIMs (4.1 and 5.9 µm), the gate bias resistor and an RF pair gate. A 100 ps current kick across the tank starts the oscillation, and the frequency is taken over whole cycles of the differential tank voltage from 130 to 150 ns, after the gate bias network has settled. vco_core_l's rows are written for its own control, vctl, which is vtune_l, so f_L at vtune 1.50 V is the figure at vctl 0.30 V.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - row, tt
     - limit (GHz)
     - schematic
     - extracted
     - met
   * - f_H at vctl 0.30 V
     - at most 2.45
     - 2.550
     - 2.422
     - yes
   * - f_H at vctl 1.50 V
     - at least 3.05
     - 3.483
     - 3.164
     - yes
   * - f_L at vctl 0.30 V
     - at most 1.90
     - 1.982
     - 1.880
     - yes
   * - f_L at vctl 1.50 V
     - at least 2.15
     - 2.389
     - 2.216
     - yes

Both columns are `signoff sim` runs of the cell testbench at tt on the present design, the schematic one with ``--schematic``. A drawn cell's schematic carries no wire loads or gate estimates, so the extracted cells run 5 to 10 % below it, most at the top of each band, where the fixed capacitance weighs most. With the schematic's former estimates (20 fF on each tank, 80 fF on each gate), the extracted cores first ran 2.8 to 4.5 % low and missed both band tops (3.010 and 2.128 GHz), which set VCO_H's 113 varactor units and the trimmed fixed capacitors (C4 6.7 µm and 12.8 µm square). One extracted run of the testbench takes 39 s of CPU time for vco_core_h and 33 s for vco_core_l, with signoff's own start-up of about 2 s.

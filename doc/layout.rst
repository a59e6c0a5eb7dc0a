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

``make layout`` writes build/layout/CELL.mag, CELL.gds and the merged extraction CELL.spice. The script flattens the cell before saving it. The extraction is capacitance only, coupling included, and Magic's ext2spice merges parallel fingers into one line with a multiplier. Merging keeps the first finger's junction area and perimeter, and Magic gives the whole area of a shared diffusion to one finger, so the multiplier raised the junction area of sd in vco_core_l from 539 µm² to about 40,000 µm². The extraction therefore scales each net's junction area and perimeter back to the totals of an unmerged run. The kit scales each device's mismatch by its mult parameter, not by the multiplier, so the extraction writes each merged line's count as mult too, and a merged array draws the mismatch of its whole area (Design failures, section "Mismatch of merged devices"). Dummies with all four terminals on one net carry no charge, so the extraction leaves them out, which took 25 s off a sweep run. vco_core_h extracts as 26 device lines: the 13 transistors and resistors of the schematic, its coupling, fixed and decoupling capacitors as 11 MIM units, and the dummies of the varactor rows and of the switch, whose bodies lie on vss. There is one substrate net, vss. A sweep run at tt with both cores and the mixer extracted took 164 CPU-s with steps of at most 4 ps. With all six cells drawn it takes 282 CPU-s (``signoff sim`` beside other runs), because the bias cell's extraction adds 217 resistor segments and about 830 coupling capacitors. Couplings under 0.1 fF are left out of every cell's extraction: in the bias cell they were 1,300 of 2,150 capacitors but 0.6 % of its capacitance, mostly between a filter resistor's segments and its ends, and they took a third of a sweep run's time. Dummy resistor segments with both ends on one net are left out too.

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

Splitter
--------

.. image:: split.png
   :width: 60 %

layout/split.tcl draws the splitter in the same way, as one flat cell of 155.5 µm by 101.5 µm. The resistor array and the enable logic lie at the west end, the two stages in the middle and the Miller capacitor C1 at the east end, as two columns of three 30 µm plates whose bottom plates (vout) join on metal 3 and whose top plates (comp) join on metal 4.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - device
     - drawn as
   * - M3, M4
     - 32 fingers of 10 µm in one diffusion. Units of two fingers share a drain in the order ABBA ABBA ABBA ABBA, so both centroids lie on the row's centre. A dummy at each end is tied to the pair's substrate ring.
   * - M5, M6
     - 31 fingers each of the 12/0.35 µm load in one row, with the drains alternating M5, M6 along the row. With an odd count, ABBA blocks would leave the two centroids 1.3 µm apart, and alternation leaves them 0.02 µm apart. A dummy on vdd ends each side.
   * - R2, R3
     - One array, dummy, R2, R3, R3, R2, dummy, of 34.5 µm segments, two in series for each resistor, both ending at vminus. The dummies lie on vss.
   * - M7, M8, R1, C1, C2
     - M7 as one row of 52 fingers, M8 as two rows of 30, R1 between M7 and C1, and C2 beside the vminus wiring.

R1 is drawn 5.73 µm wide and 1.87 µm long, 176 Ω at tt like the schematic's former 2.85/0.3 µm, because the kit draws this resistor no shorter than 0.5 µm. Each series segment of R2 and R3 adds one contact head, about 115 Ω (1.4 %), to both alike, so their ratio holds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - kind
     - nets
   * - ports, in order
     - vdd, vss, ib, en, vin, vref, vout, vfb
   * - inner nets
     - stage1, mirror, tail, nbias, en_n, vminus, comp

The cell's own configuration (signoff/split.toml) holds its phase margin into VCO_L's bank to the specification's 45°. The bank is a stand-in of 508 Ω in series with 2.39 pF (vtune_l at 1.50 V) or 5.20 pF (0.30 V), fitted within 2 % from 25 to 400 MHz to an .ac run of the drawn vco_core_l, held off with its coil and the bias cell, at tt. The bank's values move by about 10 % over the corners, and the bench keeps the tt values, since the whole circuit's stability bench runs the real bank at every corner. The stability bench reads the output device's headroom from a replica of M7 in the bench, biased at the labelled nets stage1 and vout, because extraction renumbers the devices. In a mismatch run the replica draws its own threshold.

IF buffer
---------

.. image:: ifbuf.png
   :width: 30 %

layout/ifbuf.tcl draws the IF buffer as one flat cell of 33.4 µm by 57.2 µm, mirror-symmetric about its vertical axis. Minp and Minn are each two halves of six 8 µm fingers in the order dummy, Minp, Minn, Minn, Minp, dummy, in one substrate ring on vss. A poly bar and a metal 1 bar join every finger at both ends, and a metal 3 strap feeds each half from both ends. Rp and Rn lie mirrored on either side of Cout, which sits on the axis, and Cnp and Cnn lie mirrored beside the pair. The inputs leave on equal tracks below the pair and the outputs on equal tracks above it, and each Minp half has its own drain riser, so out_n crosses no Minn finger.

The tail Mtail is drawn as the schematic's own 150 units of 2/0.25 µm in three rows on the axis. Drawn as 20 fingers of 15 µm it would mirror more current from the 2 µm reference, because narrow devices have the higher threshold, and at tt the gain fell from 6.45 to 5.29 and the pole rose from 1.28 to 1.61 GHz.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - kind
     - nets
   * - ports, in order
     - vdd, vss, ib, en, in_p, in_n, out_p, out_n
   * - inner nets
     - tail, disable

Drawn, the pair's alternating source and drain columns add about 14 fF between each output and the tail, and the fingers' gate-to-drain coupling adds about 1.7 fF a device. That moved the output pole to 1.16 GHz at tt and the ladder's second pole to 1.61 GHz. Cout is therefore 7.1 µm square (was 7.6) and Cnp and Cnn 3.7 µm (were 3.5), which put the three poles back at 0.93, 1.23 and 1.26 GHz at tt (bench poles as it then ran, on the mixer and the buffer alone without the wiring between them). The cell's own configuration (signoff/ifbuf.toml) holds the gain to at least 4 and the output pole, into the divider-input pair, to 0.8 to 2.0 GHz at every corner and to the buffer_pole window at tt.

Bias cell
---------

.. image:: bias.png
   :width: 40 %

layout/bias.tcl draws the bias cell as one flat cell of 238.5 µm by 404.6 µm, in rows of devices separated by routing channels, with a spine of trunks along the west side.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - devices
     - drawn as
   * - M1, M3 to M9, M53
     - The PMOS mirror as seven rows of 3/3 µm units with a dummy at each end of every row. M1 and M3 to M7 are spread through every row by proportional interleaving, M8 and M9 sit as one pair at the end of the third row and M53 at the end of the fifth.
   * - M10, M11, M17, M18, M27, M44
     - The NMOS 3/3 µm units. M27 and M44 alternate over three rows with dummies, and a further row holds M10 and M11 interleaved between M17 and M18.
   * - M13, M14
     - The replicas as four fingers each of the varactor's own 5/0.35 µm unit, side by side between dummies.
   * - M20, M21 and M37, M38
     - Each tap buffer's input pair in the order A, B, A with dummies: M20 in two halves of 16 fingers around M21's 32. The cascodes (40 fingers of 25/0.5 µm) and the PMOS loads (8 of 10/4 µm) are mirrored about the row's centre.
   * - R1, R2, R3
     - One array of 93 equal 2 µm segments (35, 11 and 47), interleaved, with two dummy segments on vss at each end. Equal segments keep the ratio whatever their head resistance. The 93 heads raise the total by about 45 %, so the divider draws 3.3 µA from vref instead of 4.8 µA.
   * - R4 to R7
     - Folded 12.5 µm segments in series, 40 each for R4, R5 and R7 and 4 for R6. The segment heads make them about 8 % (R6 6 %) longer than drawn.
   * - C1, C2, M19, M36, M55, M66, M67
     - The four 30 µm MIM plates lie over the row of MOS capacitors, which are drawn as fewer, wider fingers of the same total width at L = 10 µm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - kind
     - nets
   * - ports, in order
     - vdd, vss, ibias, en, vref, ib_h, ib_l, ib_split, ib_mix, ib_if, vbias_h, vbias_l
   * - inner nets
     - filt_h, filt_l, ref_h, ref_l, source_h, source_l, pgate, mirror, tail_gate, sink_gate, en_n

sink_gate sits behind 0.5 MΩ and 4 pF, and 1 mV on it moves both taps by about 3 mV through the sinks. In the first drawing, about 15 fF of coupling from filt_l, vbias_h and vbias_l onto sink_gate made the taps settle in 15.5 µs on the cell alone. vss shield tracks now run around filt_h, filt_l, sink_gate and tail_gate. The cell's own configuration (signoff/bias.toml) holds each tap against its replica's threshold to the project's windows, on a bench of the cell alone. The taps bench reads each threshold from a replica of M13 or M14 in the bench, biased at the labelled nets ref and source, because extraction renumbers the devices.

Core
----

.. image:: lorband_core.png
   :width: 100 %

layout/lorband_core.tcl places the six drawn cells as the hard macro lorband_core and draws every wire between them. The core is 727.0 µm by 379.3 µm (0.28 mm²). VCO_H sits above the mixer and VCO_L below it, upside down, so that both tanks' coupling-capacitor plates lie at the core's top and bottom edges and each VCO's circuits face the mixer. The IF buffer sits mirrored at the west edge beside the mixer, so that the IF pair from the mixer and the IF pins stay short, because the ladder's second pole and the buffer's output pole leave their windows with a few tens of femtofarads more. East of the stack, a corridor of vertical metal 4 tracks carries every other net, and beyond it the bias cell lies on its side with the splitter above it. The coils stay outside the core, and each VCO's tank plates reach its edge.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 32

   * - instance
     - cell
     - placed
     - lower left, size (µm)
   * - xvcoh
     - vco_core_h
     - as drawn
     - (-65.2, 40.0), 130.5 × 139.0
   * - xmixer
     - mixer
     - as drawn
     - (-24.4, -45.7), 48.8 × 69.7
   * - xvcol
     - vco_core_l
     - upside down
     - (-92.9, -200.3), 185.9 × 138.8
   * - xifbuf
     - ifbuf
     - mirrored
     - (-151.4, -28.0), 33.4 × 57.2
   * - xbias
     - bias
     - turned a quarter clockwise
     - (168.0, -198.3), 404.6 × 238.5
   * - xsplit
     - split
     - as drawn
     - (168.0, 56.3), 155.5 × 101.5

Coordinates are those of the script, with the mixer's origin at (0, 0). The core spans x from -153.4 to 573.6 µm and y from -200.3 to 179.0 µm.

Each tank leaves its VCO's plate at the plate's lower outer corner on metal 5, 3 µm wide, runs down (VCO_H) or up (VCO_L) outside the VCO, 75 µm (VCO_H) or 103 µm (VCO_L) from the axis, and turns in to its mixer port, the LO bus on metal 2 for VCO_H and the RF pad on metal 4 for VCO_L. The two sides of each tank are mirror images about the vertical axis. Every line from the corridor to a cell west of it crosses the vertical run of tank_h_n or tank_l_n, and passes under it on metal 3. Lines into the VCOs and the mixer run on metal 5 across the cells, which are free of metal 5 there, and drop through stacked vias onto each port. The IF buffer's bias, enable and supplies cross the stack at the mixer's height, under both tank_l routes or both tank_h routes, so the crossings load the two sides of a tank alike. Each supply runs as a 3 µm track in the corridor, with a metal 5 line onto every cell's rail, and the bank taps vbias_h and vbias_l run from the bias cell's pins along their own tracks to the strips of metal 5 that feed each VCO's varactor gates.

The wiring capacitance below is the top cell's own, from its hierarchical extraction (``make layout``, lorband.wiring), against the former estimates in the top-level netlist. Each net's figure is its capacitance to vss and to every other net, with the cells' inner nets taken as vss.

.. list-table::
   :header-rows: 1
   :widths: 18 46 18 18

   * - net
     - route
     - extracted (fF)
     - former estimate (fF)
   * - tank_h_p, tank_h_n
     - metal 5 from VCO_H's plates to the mixer's LO buses
     - 15.9, 20.1
     - 15, 15
   * - tank_l_p, tank_l_n
     - metal 5 from VCO_L's plates to the mixer's RF pads
     - 20.9, 24.5
     - 25, 25
   * - mix_p, mix_n
     - metal 5 west from the mixer's outputs, then metal 3 into ifbuf
     - 13.9, 21.2
     - 10, 10
   * - if_p, if_n
     - metal 3 from ifbuf's outputs to the west edge
     - 0.3, 0.2
     - 20, 20
   * - vtune_l
     - split's output along its track, metal 5 onto VCO_L's control
     - 43.0
     - 20
   * - vbias_h, vbias_l
     - the bias cell's pins along their tracks to each VCO's bank strip
     - 30.6, 46.2
     - 10, 10

The n side of each tank carries 3.6 to 4.2 fF more than the p side, from the crossings of the lines from the corridor. mix_n crosses the mixer to reach the buffer and carries 7.3 fF more than mix_p.

Core pins
~~~~~~~~~

Every port is a pin on metal at the core's edge, in the order of spice/lorband_core.spice.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - pins
     - layer
     - edge
   * - vdd, vss
     - metal 4, 3 µm
     - bottom, at the corridor
   * - vtune, vref, ibias, en_bias, en_h, en_l, en_if
     - metal 4, 0.8 µm
     - bottom, at the corridor
   * - if_p, if_n
     - metal 3
     - west, beside the IF buffer
   * - tank_h_p, tank_h_n
     - metal 5, 16 µm
     - top, on VCO_H's plates, 32 µm either side of the axis
   * - tank_l_p, tank_l_n
     - metal 5, 16 µm
     - bottom, on VCO_L's plates, 46 µm either side of the axis

Magic writes the LEF abstract build/layout/lorband_core.lef (``lef write -hide``), a block of class BLOCK whose size is the core's outline, with each pin on its own metal and every other shape under one obstruction. The top cell's instances carry the netlist's names (xbias, xsplit, xvcoh, xvcol, xmixer, xifbuf), and the nets between cells carry labels (vbias_h, vbias_l, vtune_l, ib_h, ib_l, ib_split, ib_mix, ib_if, mix_p, mix_n), so the extraction keeps every probe path of the benches.

``make layout`` extracts the core twice. extract.tcl writes the flat merged extraction build/layout/lorband_core.spice, which the core's own configuration (signoff/lorband_core.toml) simulates. layout/wiring.tcl writes the hierarchical one, from which lorband.wiring writes build/layout/lorband_core_wiring.spice: the six instances of spice/lorband_core.spice with the top cell's wiring capacitance. The whole-circuit benches simulate that netlist with each cell's own merged extraction. signoff/lorband_core.toml runs Magic's and KLayout's DRC, LVS against spice/lorband_core.spice over the six cells' netlists, the LEF check and bench core, which starts the core from its enables at vtune 0.90 V and reads the IF swing at its pins.

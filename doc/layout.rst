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

# lorband

lorband is an equivalent-VCO macro in SKY130 for FMCW radar (ground-penetrating and material-thickness sensing). One tuning voltage drives two LC VCOs in opposite directions, and a Gilbert-cell mixer takes their difference, so the IF chirps continuously from below 0.35 GHz to above 1.0 GHz while the equivalent K_VCO varies less than 3:1. A single LC VCO cannot cover that relative bandwidth, and its K_VCO swings too widely for one loop setting.

The varactor banks of the two VCOs have staggered bias. VCO_H's bank is steepest near the low end of vtune, and VCO_L's bank, seen through the inverting splitter, near the high end, so their gains add to a flat sum. Each bank's tap is a diode-connected replica of its varactor unit, held at the bank's steep point by a divider on vref, so the steep points stay in place over process, supply and temperature. The architecture follows T. T. Braun et al., "Overcoming the relative bandwidth limitations of single VCO frequency synthesizers by implementing a novel PLL architecture", International Journal of Microwave and Wireless Technologies, 2024, section "Novel PLL architecture".

```
vtune ──┬───────────────────────────────► VCO_H ── f_H ──► quad ───┐
        │                                                          MIXER ─► RC ladder ─► IFBUF ─► if_p, if_n
vref ──►SPLIT ── vtune_l = 2·vref − vtune ► VCO_L ── f_L ──► RF pair ┘
ibias ─► BIAS ─► a reference per block, bank taps vbias_h and vbias_l
```

The IF is f_H − f_L, and the equivalent gain is K_E(vtune) = K_H(vtune) + K_L(2·vref − vtune).

## Status

The whole circuit is built at transistor level as first-cut schematics and works at every locked corner. Nothing is drawn yet. The model, the controller, the layout and the planted faults are not built yet; signoff/pending lists them with every row not met.

Figures below are from `signoff run signoff/lorband.toml`, as CI runs it, on the schematic netlists with estimated wire loads (nothing is extracted yet), at the three locked corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistors and capacitors high) and ff_hot (1.9 V, 105 C, low). Where the specification judges a row at one corner, the other corners are printed when the bench runs there for another row, and a dash marks the rest.

| row | bench | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| IF at vtune 0.30 V (GHz) | sweep | at most 0.35 | 0.230 | 0.235 | 0.225 |
| IF at vtune 1.50 V (GHz) | sweep | at least 1.0 | 1.277 | 1.291 | 1.260 |
| K_E largest over smallest step | sweep | 1 to 3 | 1.75 | 1.78 | 1.76 |
| relative bandwidth of the IF (%) | sweep | at least 110 (stretch) | 138.8 | 138.3 | 139.4 |
| IF swing at the divider gates, smallest point (mVppd) | sweep | at least 300 | 568 | 617 | 491 |
| f_H + f_L sideband, largest point (dBc) | sweep | at most -12 | -28.3 | -30.1 | -26.2 |
| f_H feedthrough, worst of eight mismatch samples (dBc) | sweep | at most -20 | -44.7 | -37.1 | -38.6 |
| f_H at 0.30 and 1.50 V (GHz) | sweep | 2.45 and 3.05 covered | 2.419 to 3.105 | - | - |
| f_L at 1.50 and 0.30 V (GHz) | sweep | 1.90 and 2.15 covered | 1.828 to 2.189 | - | - |
| IF swing at 0.90 V from enable (mVppd) | chain | at least 300 | 1054 | 1175 | 857 |
| start-up to 90 %, VCO_H and VCO_L (ns) | startup | at most 20 at ss_cold | 3.9 and 5.5 | 4.0 and 5.9 | 4.4 and 6.6 |
| power (mW) | power | at most 40 at tt | 22.8 | 20.2 | 25.3 |
| splitter phase margin (deg) | stability | at least 45 | 65.7 | 69.1 | 62.6 |

Rows of the project's own, from the same run:

| row | bench | bound | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| extra edges at the divider gates | sweep | 0 | 0 | 0 | 0 |
| IF drift across a point's window (MHz) | sweep | at most 2 | 1.16 | 0.83 | 1.37 |
| varactor gate mean against its tap (mV) | sweep | at most 2 | 0.02 | 0.03 | 0.02 |
| device stress over the nine points (V) | sweep | at most 1.95 | 1.72 | 1.77 | 1.64 |
| IF error after enable against the settled IF (MHz) | chain | within 5 | 0.95 | 1.29 | 0.94 |
| taps settled within 2 mV after en_bias (us) | settle | at most 25 | 15.9 | 19.3 | 14.5 |
| tap minus replica threshold, VCO_H and VCO_L (mV) | taps | 20 mV windows | 453 and 346 | 450 and 341 | 458 and 351 |
| loop-gain margin against the step's margin (deg) | stability | at most 3 | 1.9 | 2.9 | 1.2 |
| tail current within 10 % after enable (ns) | startup | at most 5 | 0.65 | 0.43 | 0.65 |
| ladder poles and buffer pole (GHz) | poles | 1.2 to 1.4 at tt | 0.87, 1.49, 1.26 | 1.21, 1.21, 1.05 | 0.79, 2.57, 1.50 |
| buffer gain at low frequency | poles | at least 4 | 6.2 | 7.3 | 5.4 |
| power at every corner (mW) | power | at most 40 | 22.8 | 20.2 | 25.3 |

The two ladder poles are missed and stand in signoff/pending. At tt the nine-point sweep gives:

| vtune (V) | f_H (GHz) | f_L (GHz) | IF (GHz) | K_E to the next point (MHz/V) | swing (mVppd) | sideband (dBc) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.30 | 2.4190 | 2.1885 | 0.2305 | 759 | 1478 | -39.2 |
| 0.45 | 2.5325 | 2.1882 | 0.3444 | 1096 | 1416 | -39.3 |
| 0.60 | 2.6958 | 2.1869 | 0.5088 | 1131 | 1295 | -38.1 |
| 0.75 | 2.8608 | 2.1824 | 0.6784 | 957 | 1161 | -36.5 |
| 0.90 | 2.9872 | 2.1652 | 0.8220 | 810 | 1032 | -35.3 |
| 1.05 | 3.0618 | 2.1183 | 0.9435 | 783 | 904 | -33.8 |
| 1.20 | 3.0932 | 2.0321 | 1.0610 | 794 | 766 | -32.1 |
| 1.35 | 3.1023 | 1.9222 | 1.1801 | 645 | 644 | -30.0 |
| 1.50 | 3.1047 | 1.8279 | 1.2768 |  | 568 | -28.3 |

![IF and K_E against vtune at the three corners](doc/tuning.png)

doc/tuning.png is drawn by doc/plot_tuning.py (`make plots`) from the sweep waveforms of the same signoff run.

## Getting started

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), xschem, ngspice 45, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

```
make sweep    # netlists the cells and runs the nine-point sweep at tt, printing its table
make test     # the measurement code's tests
```

`make signoff` runs `signoff run signoff/lorband.toml`, every bench at every corner, which is what CI runs. `make disturb` runs VCO_H while en_l rises and prints the disturbance. Runs go to build/signoff.

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.7 to 1.9 V | one supply domain |
| vtune | in | 0.30 to 1.50 V | tuning voltage from the loop filter |
| vref | in | 0.90 V | splitter and bank-tap reference; the bias cell draws 4.5 to 5.1 uA from it (bench taps, three corners) |
| ibias | in | 20 uA into the macro | reference current for the bias cell |
| en_bias | in | CMOS 1.8 V | bias cell and splitter |
| en_h, en_l | in | CMOS 1.8 V | VCO_H and VCO_L |
| en_if | in | CMOS 1.8 V | mixer and IF buffer |
| if_p, if_n | out | at least 300 mVppd | IF to the divider input |

vtune drives the splitter's input resistor R_in (res_high_po, 100 kohm nominal) to vref, so it sources 5.4 to 6.5 uA into the loop filter at 0.30 V and sinks the same at 1.50 V over corners (a development DC sweep of the split cell at tt, ss_cold and ff_hot). The loop filter must have a low-impedance output, or the loop carries a static phase error that changes along the chirp.

## Enable sequence

| step | minimum wait | reason |
| --- | --- | --- |
| en_bias to en_h and en_l | 25 us | the bank taps charge about 20 pF of varactor gate network from 2 uA replica feeds; they are within 2 mV after 19.3 us at ss_cold (bench settle) |
| en_h and en_l to en_if | none | the VCOs reach 90 % amplitude within 7 ns at every corner (bench startup) |
| en_if to a valid IF | 35 ns | the mixer and buffer tail mirrors charge their gate lines from 20 uA; the IF is within 5 MHz of its settled value 33 ns after en_if (bench chain) |

## Blocks

| block | cell | function | current at tt (schematic) |
| --- | --- | --- | --- |
| VCO_H | vco_core_h + coil (4.8 nH) | NMOS cross-coupled pair, enable switch above the tail source, nfet_01v8 inversion-mode varactor bank | 3.5 mA |
| VCO_L | vco_core_l + coil (6.6 nH) | the same topology, larger coil and bank | 3.0 mA |
| SPLIT | split | two-stage Miller op-amp, NMOS input pair, nulling resistor, inverting with R_in = R_fb | 0.37 mA |
| MIXER | mixer | NMOS Gilbert cell, f_H on the quad, f_L on the RF pair through a MIM attenuator, two-section RC ladder load | 2.5 mA |
| IFBUF | ifbuf | NMOS differential pair with resistive load, third pole at its output | 3.0 mA |
| BIAS | bias | a reference branch per block from ibias, replica-referenced bank taps | 0.15 mA |

Block currents come from development operating-point runs of each cell at tt, and the bias cell's from bench taps. The whole macro draws 12.66 mA at tt (bench power).

Coils are lumped models (spice/coil.spice): two halves with series R for Q = 10 at the VCO's centre frequency and 30 fF to vss at each end. The top level spice/lorband.spice is hand-written SPICE above the xschem leaf cells in cells/, with estimated wire loads on the nets between blocks. The cross pairs' and the mixer quad's bodies sit on their own sources, so they need isolated p-wells in layout.

## Benches

Every bench is a plain ngspice deck in benches/ that drives vtune through 100 ohm, vref through 1 kohm with 10 pF, ibias from a source with 1 Mohm beside it and each enable through a sky130_fd_sc_hd__buf_2, and loads if_p and if_n with the divider-input pair (benches/fixture.spice). Post scripts in lorband/ read the waveforms that a deck writes and print the figures.

| bench | what runs | figures |
| --- | --- | --- |
| sweep | the nine points 0.30 to 1.50 V, each from its operating point with a 100 ps kick across each tank, 10 ns settling and 15 ns measured | IF ends, step gains and their ratio, swing, sideband and feedthrough, spur, extra edges, drift, gate offset, stress, VCO band ends |
| chain | vtune 0.90 V with the bias settled; en_h and en_l at 2 ns, en_if at 12 ns, 15 ns measured from 45 ns; a settled reference point in the same deck | IF and its error against the reference, swing, sideband, feedthrough, stress |
| startup | vtune 0.30 and 1.50 V, en_h and en_l together with a 1 mV tank imbalance | 50 % enable to 90 % of the settled envelope, tail current settling |
| power | every block enabled at vtune 0.90 V | supply current averaged over 20 ns |
| stability | two-injection loop gain at the op-amp output with VCO_L's bank in place, vtune 0.30 and 1.50 V, and a closed-loop 5 mV step | phase margin, crossover, closed-loop bandwidth, overshoot and the margin it implies |
| settle | en_bias edge with the VCOs off, 60 us | time for each tap to stay within 2 mV |
| taps | operating point of the bias cell | tap minus the replica threshold at its steep point |
| poles | .ac of the mixer load, ladder and buffer from a test current at the quad drains | the three real poles, buffer gain |
| disturb | VCO_H running while en_l rises (make target) | f_H shift and amplitude step |

CPU time per run, timed once at tt with `signoff sim` (user and system time, with signoff's own start-up of about 2 s):

| bench | CPU per run (s) | runs in `signoff run` |
| --- | --- | --- |
| sweep | 167 | 27 (three corners, each nominal and eight mismatch samples) |
| chain | 73 | 3 |
| startup | 77 | 3 |
| settle | 20 | 3 |
| power | 14 | 3 |
| stability | 8 | 3 |
| taps, poles | 3 each | 3 each |

The whole run is about 85 CPU-min, 12 minutes on 8 cores.

Frequencies are interpolated zero crossings of the differential tank voltages over whole cycles, so f_IF is f_H − f_L from the tanks. The IF, sideband, feedthrough and spur lines at the buffer output are least-squares fits at those known frequencies. The IF swing is twice the fitted IF amplitude at the divider gates. The spur is the 2·f_L − f_H line, reported at the points where the window resolves it from the other lines. Stress is the largest voltage across any two terminals of a cross-pair, varactor, quad or RF-pair device over the record.

## Documents

doc/design_review.rst keeps the findings of the plan's reviews with the test or run that covers each. doc/failures.rst keeps each design failure met, with its cause and fix.

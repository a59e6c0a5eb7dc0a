# lorband

lorband is an equivalent-VCO macro in SKY130 for FMCW radar (ground-penetrating and material-thickness sensing). One tuning voltage drives two LC VCOs in opposite directions, and a Gilbert-cell mixer takes their difference, so the IF chirps continuously from below 0.35 GHz to above 1.0 GHz while the equivalent K_VCO varies less than 3:1. A single LC VCO cannot cover that relative bandwidth, and its K_VCO swings too widely for one loop setting.

The datasheet for integrators is [doc/datasheet.rst](doc/datasheet.rst).

The varactor banks of the two VCOs have staggered bias. VCO_H's bank is steepest near the low end of vtune, and VCO_L's bank, seen through the inverting splitter, near the high end, so their gains add to a flat sum. Each bank's tap is a diode-connected replica of its varactor unit, held at the bank's steep point by a divider on vref, so the steep points stay in place over process, supply and temperature. The architecture follows T. T. Braun et al., "Overcoming the relative bandwidth limitations of single VCO frequency synthesizers by implementing a novel PLL architecture", International Journal of Microwave and Wireless Technologies, 2024, section "Novel PLL architecture".

```
vtune ──┬───────────────────────────────► VCO_H ── f_H ──► quad ───┐
        │                                                          MIXER ─► RC ladder ─► IFBUF ─► if_p, if_n
vref ──►SPLIT ── vtune_l = 2·vref − vtune ► VCO_L ── f_L ──► RF pair ┘
ibias ─► BIAS ─► a reference per block, bank taps vbias_h and vbias_l
```

The IF is f_H − f_L, and the equivalent gain is K_E(vtune) = K_H(vtune) + K_L(2·vref − vtune).

## Status

The whole circuit is built at transistor level, and the two VCO cores and the mixer are drawn in Magic, pass DRC and LVS, and are extracted. Every whole-circuit bench simulates those three cells from their extractions and the splitter, the IF buffer and the bias cell from their schematics with estimated wire loads. Every locked row that has a bench is met at the three locked corners. The model, the controller, the datasheet and two of the four planted faults are not built yet, and signoff/pending lists them with every row that is not met.

Figures below are from `signoff run signoff/lorband.toml`, as CI runs it, at the three locked corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistors and capacitors high) and ff_hot (1.9 V, 105 C, low). The view is the same in every row: vco_core_h, vco_core_l and mixer extracted (capacitance only), the other blocks schematic. Where the specification judges a row at one corner, the other corners are printed because the bench runs there for another row.

| row | bench | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| IF at vtune 0.30 V (GHz) | sweep | at most 0.35 | 0.213 | 0.204 | 0.215 |
| IF at vtune 1.50 V (GHz) | sweep | at least 1.0 | 1.238 | 1.280 | 1.197 |
| K_E largest over smallest step | sweep | 1 to 3 | 2.03 | 2.16 | 1.97 |
| relative bandwidth of the IF (%) | sweep | at least 110 (stretch) | 141.2 | 144.9 | 139.1 |
| IF swing at the divider gates, smallest point (mVppd) | sweep | at least 300 | 805 | 810 | 753 |
| f_H + f_L sideband, largest point (dBc) | sweep | at most -12 | -28.8 | -30.4 | -26.8 |
| f_H feedthrough, worst of eight mismatch samples (dBc) | sweep | at most -20 | -35.2 | -29.8 | -34.0 |
| f_H at 0.30 and 1.50 V (GHz) | sweep | 2.45 and 3.05 covered | 2.408 to 3.100 | 2.356 to 3.093 | 2.453 to 3.106 |
| f_L at 1.50 and 0.30 V (GHz) | sweep | 1.90 and 2.15 covered | 1.862 to 2.195 | 1.813 to 2.151 | 1.908 to 2.238 |
| IF swing at 0.90 V from enable (mVppd) | chain | at least 300 | 1286 | 1245 | 1290 |
| start-up to 90 %, VCO_H and VCO_L (ns) | startup | at most 20 at ss_cold | 5.4 and 6.2 | 5.2 and 6.6 | 5.7 and 6.6 |
| power (mW) | power | at most 40 at tt | 19.3 | 17.3 | 21.5 |
| splitter phase margin (deg) | stability | at least 45 | 65.7 | 69.1 | 62.6 |

Rows of the project's own, from the same run:

| row | bench | bound | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| extra edges at the divider gates | sweep | 0 | 0 | 0 | 0 |
| IF drift across a point's window (MHz) | sweep | at most 2 | 1.52 | 1.13 | 1.80 |
| varactor gate mean against its tap's operating point (mV) | sweep | at most 2 | 0.75 | 0.79 | 0.92 |
| tap shift from its operating point over the window (mV) | sweep | at most 1 | 0.52 | 0.53 | 0.73 |
| device stress over the nine points (V) | sweep | at most 1.95 | 1.83 | 1.87 | 1.77 |
| tank parallel resistance taken by the gate bias network (%) | tank | at most 20 | 7.8 | 7.2 | 8.4 |
| IF error after enable against the settled IF (MHz) | chain | within 5 | 2.3 | 2.6 | 1.8 |
| tap shift over the chain's settled reference (mV) | chain | at most 1 | 0.13 | 0.04 | 0.14 |
| device stress in the chain (V) | chain | at most 1.95 | 1.71 | 1.76 | 1.64 |
| taps settled within 2 mV after en_bias (us) | settle | at most 25 | 16.9 | 20.4 | 15.5 |
| tap minus replica threshold, VCO_H and VCO_L (mV) | taps | 20 mV windows | 453 and 346 | 450 and 341 | 458 and 351 |
| loop-gain margin against the step's margin (deg) | stability | at most 3 | 2.0 | 2.9 | 1.2 |
| tail current within 10 % after enable (ns) | startup | at most 5 | 0.50 | 0.57 | 0.82 |
| ladder poles and buffer pole (GHz) | poles | 1.2 to 1.4 at tt | 0.95, 1.35, 1.22 | 1.31, 1.31, 1.01 | 0.82, 2.45, 1.47 |
| buffer gain at low frequency | poles | at least 4 | 6.4 | 7.6 | 5.6 |
| power at every corner (mW) | power | at most 40 | 19.3 | 17.3 | 21.5 |

The first ladder pole is missed and stands in signoff/pending with three recorded attempts. At tt the nine-point sweep gives:

| vtune (V) | f_H (GHz) | f_L (GHz) | IF (GHz) | K_E to the next point (MHz/V) | swing (mVppd) | sideband (dBc) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.30 | 2.4077 | 2.1945 | 0.2132 | 789 | 1959 | -38.3 |
| 0.45 | 2.5249 | 2.1933 | 0.3315 | 1145 | 1891 | -38.5 |
| 0.60 | 2.6923 | 2.1890 | 0.5033 | 1132 | 1763 | -37.7 |
| 0.75 | 2.8484 | 2.1753 | 0.6731 | 991 | 1606 | -36.7 |
| 0.90 | 2.9668 | 2.1451 | 0.8217 | 841 | 1439 | -35.6 |
| 1.05 | 3.0430 | 2.0951 | 0.9479 | 725 | 1266 | -34.0 |
| 1.20 | 3.0822 | 2.0255 | 1.0567 | 643 | 1093 | -32.2 |
| 1.35 | 3.0962 | 1.9431 | 1.1532 | 563 | 933 | -30.3 |
| 1.50 | 3.1001 | 1.8624 | 1.2377 |  | 805 | -28.8 |

![IF and K_E against vtune at the three corners](doc/tuning.png)

doc/tuning.png is drawn by doc/plot_tuning.py (`make plots`) from the sweep waveforms of the same signoff run.

## Getting started

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), xschem, ngspice 45, Magic, netgen and KLayout, Python 3 with NumPy and pytest (matplotlib for the plots, which `make plots` installs), and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

```
make netlist layout   # netlists the cells, draws and extracts vco_core_h, vco_core_l and mixer
make sweep            # the nine-point sweep at tt, printing its table
make test             # the measurement code's tests
```

`make signoff` runs `signoff run signoff/lorband.toml`, every bench at every corner. CI runs that and `signoff run` on each drawn cell's own configuration (signoff/vco_core_h.toml, vco_core_l.toml, mixer.toml). Runs go to build/signoff. Longer records are make targets outside CI: `make -j3 crossed` runs the short benches and the sweep at five crossed corners, `make mismatch` runs the sweep with 32 mismatch samples at ss_cold, `make disturb` runs VCO_H while en_l rises, and `make plots` redraws the tuning plot and the layout plots.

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
| en_bias to en_h and en_l | 25 us | the bank taps charge about 20 pF of varactor gate network from 2 uA replica feeds; they are within 2 mV after 20.4 us at ss_cold (bench settle) |
| en_h and en_l to en_if | none | the VCOs reach 90 % amplitude within 7 ns at every corner (bench startup) |
| en_if to a valid IF | 35 ns | the mixer and buffer tail mirrors charge their gate lines from 20 uA; at vtune 0.90 V the IF is within 2.6 MHz of its settled value 33 ns after en_if at every corner (bench chain) |

When a VCO starts, its oscillation shifts both varactor gates of its bank by up to 10.5 mV (the sweep's trial runs at the three corners), and the shift drains through the gate resistors and the tap over about a microsecond. At vtune 0.90 V the two VCOs' shifts move the IF by only a few megahertz, as the chain bench shows, but nothing here measures the IF after enable at other tuning voltages, where one bank's shift acts alone. The loop must pull in that error after enable.

## Blocks

| block | cell | function | current at tt |
| --- | --- | --- | --- |
| VCO_H | vco_core_h + coil (4.8 nH) | NMOS cross-coupled pair, enable switch above the tail source, nfet_01v8 inversion-mode varactor bank | 2.0 mA |
| VCO_L | vco_core_l + coil (6.6 nH) | the same topology, larger coil and bank | 2.4 mA |
| SPLIT | split | two-stage Miller op-amp, NMOS input pair, nulling resistor, inverting with R_in = R_fb | 0.37 mA |
| MIXER | mixer | NMOS Gilbert cell, f_H on the quad, f_L on the RF pair through a MIM attenuator, two-section RC ladder load | 2.5 mA |
| IFBUF | ifbuf | NMOS differential pair with resistive load, third pole at its output | 3.0 mA |
| BIAS | bias | a reference branch per block from ibias, replica-referenced bank taps | 0.15 mA |

The VCO currents are the settled tail currents of bench startup at tt. The others come from development operating-point runs of each cell at tt, and the bias cell's from bench taps. The whole macro draws 10.74 mA at tt (bench power).

Each varactor gate is biased from its bank's tap through 5.2 kohm of res_high_po, so the gate network takes 3.3 to 8.4 % of the tank's parallel resistance (bench tank, both VCOs at both ends and the three corners). The kit's res_high_po model is noiseless in ngspice, so the noise of these resistors on the gates is in no simulation here. Coils are lumped models (spice/coil.spice): two halves with series R for Q = 10 at the VCO's centre frequency and 30 fF to vss at each end. The top level spice/lorband.spice is hand-written SPICE above the xschem leaf cells in cells/, with estimated wire loads on the nets between blocks.

## Layout

vco_core_h, vco_core_l and mixer are drawn by one Magic script each (layout/vco_core.tcl serves both cores, with their sizes in a table), which places the kit's device generators and draws every wire. layout/extract.tcl extracts capacitance only and merges parallel fingers, and each cell's configuration gives that netlist to signoff through its `extracted` key. Their matching, the hand estimate of the RF devices' gate resistance and the extraction details are in the layout notes (doc/layout.rst).

| cell | size (um) | DRC (Magic, KLayout) | LVS | extracted device lines | wiring capacitance (fF) | cell row at tt, extracted |
| --- | --- | --- | --- | --- | --- | --- |
| vco_core_h | 130.5 x 139.0 | 0 errors | match | 26 | 1362 | f_H 2.429 to 3.150 GHz with its coil (band 2.45 to 3.05 covered) |
| vco_core_l | 185.9 x 140.0 | 0 errors | match | 28 | 1492 | f_L 1.881 to 2.215 GHz with its coil (band 1.90 to 2.15 covered) |
| mixer | 48.8 x 69.7 | 0 errors | match | 30 | 370.6 | conversion gain -15.2 dB (at least -20 at every corner, -12.6 to -17.6 dB over the corners) |

Each cell's own configuration runs DRC, LVS, the extraction check and its cell testbench, and ends SIGNOFF PASS in the same CI run.

![vco_core_h](doc/vco_core_h.png) ![vco_core_l](doc/vco_core_l.png) ![mixer](doc/mixer.png)

The cross pairs sit in an isolated p-well on their common source, and each pair of the quad in its own isolated p-well on its sources. The varactors and cross pairs keep 5 and 6 um fingers contacted at both ends. The VCO tail mirrors are drawn as the schematic's 1 um units, because wide fingers mirror a 1 um reference diode about 60 % high (narrow-width threshold). The drawn cores carry about 50 fF of gate-to-sd wiring per side that the schematic did not have, so VCO_H's bank has 113 units and both fixed tank capacitors were trimmed against the extracted cell benches.

Two planted faults run in CI, each a patch in tests/faults applied to a copy:

| fault | slip | caught by |
| --- | --- | --- |
| miller_tenth | the splitter's Miller capacitor entered at a tenth of its value | stability.phase_margin_deg (row splitter_pm) |
| tank_strap_m1 | the VCO tank straps continued on metal 1 under the coupling MIM arrays, LVS-clean, about 96 fF per tank to the substrate | sweep.fh_high_ghz (row vco_h_high), extracted |

## Corners and mismatch

Five crossed corners that the locked three do not cover (ss at 1.7 V and -40 C with low passives, ff at 1.7 V and 105 C with low passives, ff at 1.9 V and 105 C with high passives, and the sf and fs skews at 1.8 V and 27 C) are run by `make -j3 crossed` outside CI, with the short benches and the sweep at each, on the same views as sign-off. Every row is met at every crossing. The first run, before the drawn cores and the longer settling, missed drift at two crossings and tail settling at two, and both were mended at their cause. doc/corners.rst holds every figure, the runs and the first run's misses.

`make mismatch` runs the sweep at ss_cold, where the sign-off's eight samples read the worst feedthrough, with 32 fixed-seed mismatch samples (cores and mixer extracted):

| figure | nominal | mean | worst (sample) | limit |
| --- | --- | --- | --- | --- |
| f_H feedthrough (dBc) | -36.8 | -39.9 | -29.8 (7) | at most -20 |
| IF swing (mVppd) | 810 | 790 | 536 (21) | at least 300 |
| K_E ratio | 2.16 | 2.24 | 3.35 (19) | at most 3 |
| stress (V) | 1.87 | 1.88 | 2.12 (9) | project bound 1.95 |

signoff judges only the feedthrough row on samples. Sample 19 misses the specification's K_E ratio, and six samples exceed the project's stress bound. Both stand open in signoff/pending.

## Benches

Every whole-circuit bench is a plain ngspice deck in benches/ that drives vtune through 100 ohm, vref through 1 kohm with 10 pF, ibias from a source with 1 Mohm beside it and each enable through a sky130_fd_sc_hd__buf_2, and loads if_p and if_n with the divider-input pair (benches/fixture.spice). Post scripts in lorband/ read the waveforms that a deck writes and print the figures.

| bench | what runs | figures |
| --- | --- | --- |
| sweep | the nine points 0.30 to 1.50 V, each from its operating point with a start kick and a gate start charge (below), 13 ns settling and 15 ns measured | IF ends, step gains and their ratio, swing, sideband and feedthrough, spur, extra edges, drift, gate offset, tap shift, stress, VCO band ends |
| chain | vtune 0.90 V with the bias settled; en_h and en_l at 2 ns, en_if at 12 ns, 15 ns measured from 45 ns; a settled reference point in the same deck | IF and its error against the reference, swing, sideband, feedthrough, tap shift, stress |
| startup | vtune 0.30 and 1.50 V, en_h and en_l together with a 1 mV tank imbalance | 50 % enable to 90 % of the settled envelope, tail current settling over whole tank cycles |
| power | every block enabled at vtune 0.90 V | supply current averaged over 20 ns |
| stability | two-injection loop gain at the op-amp output with VCO_L's bank in place, vtune 0.30 and 1.50 V, and a closed-loop 5 mV step | phase margin, crossover, closed-loop bandwidth, overshoot and the margin it implies |
| settle | en_bias edge with the VCOs off, 60 us | time for each tap to stay within 2 mV |
| taps | operating point of the bias cell | tap minus the replica threshold at its steep point |
| poles | .ac of the mixer load, ladder and buffer from a test current at the quad drains | the three real poles, buffer gain |
| tank | .ac current across each tank with the pairs disabled, vtune 0.30 and 1.50 V; a 100 nA probe reads the gate resistor | resonance, parallel resistance, share of it taken by the gate bias network |
| disturb | VCO_H running while en_l rises (make target) | f_H shift and amplitude step |
| cell (vco_core_h, vco_core_l) | each core with its coil and a load standing for its mixer port, vctl 0.30 and 1.50 V, 150 ns from a kick | frequency at both control ends |
| cell (mixer) | LO at 2.8 GHz and RF at 2.1 GHz into the drawn mixer, loaded by the buffer's input stage | conversion gain from the RF port to the ladder output |

Each sweep point starts from its operating point with a 100 ps kick across each tank and a charge on the varactor gates. The oscillation shifts both gates of a bank together, and that shift would drain through the gate resistors and the tap over about a microsecond. Two 8 ns trial runs of the point find the shift of each bank network's charge-weighted mean and its volts per coulomb, and the main run puts the cancelling charge on the gates while the swing builds. VCO_L's bank node then needs about 13 ns to recover through the splitter before the window. The chain bench's settled reference point starts the same way.

Frequencies are interpolated zero crossings of the differential tank voltages over whole cycles, so f_IF is f_H − f_L from the tanks. The IF, sideband, feedthrough and spur lines at the buffer output are least-squares fits at those known frequencies. The IF swing is twice the fitted IF amplitude at the divider gates. The spur is the 2·f_L − f_H line, reported at the points where the window resolves it from the other lines. Stress is the largest voltage across any two terminals of a cross-pair, varactor, quad or RF-pair device over the record. Gate offset and tap shift are taken over whole tank cycles against the tap's operating point.

CPU time of a sweep run at tt with the three cells extracted (user and system time of `signoff sim`, including its start-up of about 2 s) depends on this host's load, which drifted during the work. The earlier 10 ns-settling deck took 185 s on an idle machine at one time and 308 s later. At the end, run side by side on an otherwise idle machine, that deck took 280 s and the current one 276 s, so the longer settling costs nothing measurable, but a sweep run is not shown within the 4 CPU-min that the plan allows, and signoff/pending lists it. `.ci/run` on a fresh clone with an empty HOME, alone on the 8-core machine, took 1777 s (29.6 minutes) for this state.

| bench | runs in `signoff run` |
| --- | --- |
| sweep | 27 (three corners, each nominal and eight mismatch samples), and one more for the layout fault |
| chain, startup, settle, power, stability, taps, poles, tank | 3 each, and stability 3 more for the splitter fault |

## Documents

doc/design_review.rst keeps the findings of the plan's reviews with the test or run that covers each. doc/failures.rst keeps each design failure met, with its cause and fix. doc/layout.rst describes the drawn cells, and doc/corners.rst the crossed corners and the mismatch record.

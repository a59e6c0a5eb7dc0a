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

The whole circuit is built at transistor level, and the two VCO cores and the mixer are drawn in Magic, pass DRC and LVS, and are extracted. Every whole-circuit bench simulates those three cells from their extractions and the splitter, the IF buffer and the bias cell from their schematics with estimated wire loads. The Verilog-A model is compared with the transistors at every corner, the controller lorband_ctrl passes its Icarus testbench and the OpenROAD flow, and the four planted faults are caught. Every locked row is met at the three locked corners. signoff/pending holds one row of the project's own (the first ladder pole) and one mismatch item, each with its figure.

Figures below are from `signoff run signoff/lorband.toml`, as CI runs it, at the three locked corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistors and capacitors high) and ff_hot (1.9 V, 105 C, low). The view is the same in every row: vco_core_h, vco_core_l and mixer extracted (capacitance only), the other blocks schematic. Where the specification judges a row at one corner, the other corners are printed because the bench runs there for another row.

| row | bench | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| IF at vtune 0.30 V (GHz) | sweep | at most 0.35 | 0.213 | 0.204 | 0.215 |
| IF at vtune 1.50 V (GHz) | sweep | at least 1.0 | 1.237 | 1.280 | 1.196 |
| K_E largest over smallest step | sweep | 1 to 3 | 2.03 | 2.16 | 1.97 |
| relative bandwidth of the IF (%) | sweep | at least 110 (stretch) | 141.2 | 144.9 | 139.1 |
| IF swing at the divider gates, smallest point (mVppd) | sweep | at least 300 | 806 | 811 | 753 |
| f_H + f_L sideband, largest point (dBc) | sweep | at most -12 | -28.8 | -30.4 | -26.9 |
| f_H feedthrough, worst of eight mismatch samples (dBc) | sweep | at most -20 | -41.9 | -33.3 | -32.4 |
| f_H at 0.30 and 1.50 V (GHz) | sweep | 2.45 and 3.05 covered | 2.407 to 3.099 | 2.355 to 3.092 | 2.452 to 3.104 |
| f_L at 1.50 and 0.30 V (GHz) | sweep | 1.90 and 2.15 covered | 1.862 to 2.194 | 1.813 to 2.151 | 1.908 to 2.238 |
| IF swing at 0.90 V from enable (mVppd) | chain | at least 300 | 1287 | 1245 | 1289 |
| start-up to 90 %, VCO_H and VCO_L (ns) | startup | at most 20 at ss_cold | 5.4 and 6.2 | 5.2 and 6.6 | 5.7 and 6.6 |
| power (mW) | power | at most 40 at tt | 19.3 | 17.3 | 21.5 |
| splitter phase margin (deg) | stability | at least 45 | 65.7 | 69.1 | 62.6 |
| model f_IF against the whole circuit, worst midpoint (MHz) | model | at most 20 | 7.9 | 9.4 | 7.2 |
| lorband_ctrl testbench failures and checks | logic | 0 failures, at least 20 checks | 0 of 5054 | | |
| lorband_ctrl setup and hold slack (ns), violations | flow | at least 0, 0 | 3.52, 0.12, 0 | | |

The logic and flow benches run once, with no analog corner. The flow times its own slow and fast corners with a 5 % derate.

Rows of the project's own, from the same run:

| row | bench | bound | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| extra edges at the divider gates | sweep | 0 | 0 | 0 | 0 |
| IF drift across a point's window (MHz) | sweep | at most 2 | 1.52 | 1.12 | 1.80 |
| varactor gate mean against its tap's operating point (mV) | sweep | at most 2 | 0.62 | 0.70 | 0.83 |
| tap shift from its operating point over the window (mV) | sweep | at most 1 | 0.45 | 0.44 | 0.66 |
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
| model's IF at 0.30 and 1.50 V (GHz) | model | at most 0.35, at least 1.0 | 0.213, 1.231 | 0.204, 1.274 | 0.214, 1.191 |
| model's K_E ratio | model | 1 to 3 | 2.00 | 2.11 | 1.92 |
| tap shift in the model bench's runs (mV) | model | at most 1 | 0.50 | 0.72 | 0.50 |

The first ladder pole is missed and stands in signoff/pending with three recorded attempts. At tt the nine-point sweep gives:

| vtune (V) | f_H (GHz) | f_L (GHz) | IF (GHz) | K_E to the next point (MHz/V) | swing (mVppd) | sideband (dBc) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.30 | 2.4072 | 2.1941 | 0.2131 | 788 | 1953 | -38.0 |
| 0.45 | 2.5242 | 2.1929 | 0.3313 | 1143 | 1891 | -38.5 |
| 0.60 | 2.6914 | 2.1886 | 0.5028 | 1130 | 1764 | -38.0 |
| 0.75 | 2.8471 | 2.1749 | 0.6723 | 991 | 1607 | -36.7 |
| 0.90 | 2.9656 | 2.1447 | 0.8210 | 841 | 1440 | -35.6 |
| 1.05 | 3.0418 | 2.0947 | 0.9472 | 725 | 1267 | -34.1 |
| 1.20 | 3.0810 | 2.0251 | 1.0559 | 643 | 1094 | -32.2 |
| 1.35 | 3.0950 | 1.9427 | 1.1523 | 563 | 934 | -30.4 |
| 1.50 | 3.0989 | 1.8621 | 1.2368 |  | 806 | -28.8 |

![IF and K_E against vtune at the three corners](doc/tuning.png)

doc/tuning.png is drawn by doc/plot_tuning.py (`make plots`) from the sweep waveforms of the same signoff run.

## Getting started

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), xschem, ngspice 45, Magic, netgen and KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for the plots, which `make plots` installs), and `signoff`, the sign-off command installed on the design machines. `signoff` judges every row of the specification. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure is on the pending list.

```
make netlist layout   # netlists the cells, draws and extracts vco_core_h, vco_core_l and mixer
make model            # compiles the Verilog-A model with OpenVAF
make sweep            # the nine-point sweep at tt, printing its table
make test             # the measurement code's and the model's tests
make logic            # lorband_ctrl's Icarus testbench
make flow             # lorband_ctrl through the OpenROAD flow on sky130hd
```

`make signoff` runs `signoff run signoff/lorband.toml`, every bench at every corner. CI runs that and `signoff run` on each drawn cell's own configuration (signoff/vco_core_h.toml, vco_core_l.toml, mixer.toml). Runs go to build/signoff. Longer records are make targets outside CI: `make -j3 crossed` runs the short benches and the sweep at five crossed corners, `make mismatch` runs the sweep with 32 mismatch samples at ss_cold, `make disturb` runs VCO_H while en_l rises, `make -j3 pll` runs the model bench at the three corners and the model in a phase-domain PLL over a full chirp, `make cosim` runs lorband_ctrl in d_cosim into the whole macro from reset at tt, and `make plots` redraws the plots.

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

The controller lorband_ctrl gives these waits from the 100 MHz reference: 2560 cycles (25.6 us) from en_bias to en_h and en_l, one cycle to en_if, and four cycles (40 ns) to ready, from one table (rtl/lorband_waits.svh) that the chain bench reads too. `make cosim` ran it in d_cosim into the whole macro from reset at tt: ready rose 40 ns after en_if with the IF 1.6 MHz from its settled value at vtune 0.90 V (the controller notes, doc/controller.rst).

When a VCO starts, its oscillation shifts both varactor gates of its bank by up to 8.6 mV (the charge-weighted mean of a bank's gates and tap in the sweep's trial runs without start charge, at the three corners), and the shift drains through the gate resistors and the tap over about a microsecond. At vtune 0.90 V the two VCOs' shifts move the IF by only a few megahertz, as the chain bench shows, but nothing here measures the IF after enable at other tuning voltages, where one bank's shift acts alone. The loop must pull in that error after enable.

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

vco_core_h, vco_core_l and mixer are drawn by one Magic script each (layout/vco_core.tcl serves both cores, with their sizes in a table), which places the kit's device generators and draws every wire. layout/extract.tcl extracts capacitance only and merges parallel fingers, writing each merged line's count as mult too so that the kit's mismatch scales with the array, and each cell's configuration gives that netlist to signoff through its `extracted` key. Their matching, the hand estimate of the RF devices' gate resistance and the extraction details are in the layout notes (doc/layout.rst).

| cell | size (um) | DRC (Magic, KLayout) | LVS | extracted device lines | wiring capacitance (fF) | cell row at tt, extracted |
| --- | --- | --- | --- | --- | --- | --- |
| vco_core_h | 130.5 x 139.0 | 0 errors | match | 26 | 1362 | f_H 2.429 to 3.150 GHz with its coil (band 2.45 to 3.05 covered) |
| vco_core_l | 185.9 x 140.0 | 0 errors | match | 28 | 1492 | f_L 1.881 to 2.215 GHz with its coil (band 1.90 to 2.15 covered) |
| mixer | 48.8 x 69.7 | 0 errors | match | 30 | 370.6 | conversion gain -15.2 dB (at least -20 at every corner, -12.6 to -17.6 dB over the corners) |

Each cell's own configuration runs DRC, LVS, the extraction check and its cell testbench, and ends SIGNOFF PASS in the same CI run.

![vco_core_h](doc/vco_core_h.png) ![vco_core_l](doc/vco_core_l.png) ![mixer](doc/mixer.png)

The cross pairs sit in an isolated p-well on their common source, and each pair of the quad in its own isolated p-well on its sources. The varactors and cross pairs keep 5 and 6 um fingers contacted at both ends. The VCO tail mirrors are drawn as the schematic's 1 um units, because wide fingers mirror a 1 um reference diode about 60 % high (narrow-width threshold). The drawn cores carry about 50 fF of gate-to-sd wiring per side that the schematic did not have, so VCO_H's bank has 113 units and both fixed tank capacitors were trimmed against the extracted cell benches.

Four planted faults run in CI, each a patch in tests/faults applied to a copy:

| fault | slip | caught by |
| --- | --- | --- |
| miller_tenth | the splitter's Miller capacitor entered at a tenth of its value | stability.phase_margin_deg (row splitter_pm) |
| tank_strap_m1 | the VCO tank straps continued on metal 1 under the coupling MIM arrays, LVS-clean, about 96 fF per tank to the substrate | sweep.fh_high_ghz (row vco_h_high), extracted |
| tap_divider | the bank-tap divider's bottom resistor entered 9.4 um long instead of 94 um, which moves both bank taps and the model's tables | model.kvco_ratio (row model_kvco_ratio) |
| bias_wait_short | lorband_ctrl's bias wait counter one bit short, so the VCOs start 5.12 us after en_bias | logic.failures (row logic_failures) |

## Model

model/lorband.va is a Verilog-A voltage map of the macro, compiled by OpenVAF (`make model`). It takes vtune_l = 2·vref − vtune, f_IF = f_H(vtune) − f_L(vtune_l) and K_E = d f_IF / d vtune, each VCO's nine-point table interpolated by a monotone cubic, with outputs standing for f_H, f_L, f_IF, K_E and the IF swing. The command bench model takes the tables at each corner from runs of both VCOs into the mixer, with VCO_L tuned by the bench to 2·vref − vtune, and runs the whole circuit at the eight midpoints 0.375 to 1.425 V, where the model must interpolate. The behavioural model notes (doc/model.rst) hold its equations, ports and the bench.

| figure | tt | ss_cold | ff_hot | limit |
| --- | --- | --- | --- | --- |
| model f_IF against the whole circuit, worst midpoint (MHz) | 7.9 | 9.4 | 7.2 | at most 20 |
| model's IF at 0.30 and 1.50 V (GHz) | 0.213, 1.231 | 0.204, 1.274 | 0.214, 1.191 | at most 0.35, at least 1.0 |
| model's K_E ratio | 1.99 | 2.11 | 1.92 | 1 to 3 |

## Controller

rtl/lorband_ctrl.sv is synthesisable SystemVerilog clocked by the 100 MHz reference. It has the modes normal, VCO_H alone, VCO_L alone and bias-only standby, turns blocks on in the order of the enable sequence above, and takes every mode change through the disabled state of what it turns off. Its self-checking Icarus testbench walks every mode, every mode change and reset inside every wait against a model of the macro's enables, with a reset test that fails on any unknown output (`make logic`, 5054 checks, no failure). flow/run.py runs the stock OpenROAD flow on sky130hd at the slow and fast corners with a 5 % derate (`make flow`): setup slack 3.52 ns, hold slack 0.12 ns, no violation. Ports, modes and the runs are in the controller notes (doc/controller.rst).

## PLL chirp record

`make -j3 pll` drives the model in a phase-domain PLL (chirped reference, N = 8, 200 uA charge pump, passive filter behind a buffer, R_in to vref on vtune) over the full 0.35 to 1.0 GHz chirp at the three corners, and records the open-loop unity-gain frequency along it. The loop holds lock at every corner. With the equivalent VCO the bandwidth moves by at most 1.93:1 (ss_cold), and with VCO_H alone over the same tuning span by up to 3.94:1. The bench and its figures are in the PLL record (doc/pll.rst).

![loop bandwidth along the chirp](doc/pll.png)

## Corners and mismatch

Five crossed corners that the locked three do not cover (ss at 1.7 V and -40 C with low passives, ff at 1.7 V and 105 C with low passives, ff at 1.9 V and 105 C with high passives, and the sf and fs skews at 1.8 V and 27 C) are run by `make -j3 crossed` outside CI, with the short benches and the sweep at each, on the same views as sign-off. Every row is met at every crossing (run before the sweep's steps went to 4 ps and its fit took the IF's harmonics). The first run, before the drawn cores and the longer settling, missed drift at two crossings and tail settling at two, and both were mended at their cause. doc/corners.rst holds every figure, the runs and the first run's misses.

`make mismatch` runs the sweep at ss_cold, where stress and start-up are worst, with 32 fixed-seed mismatch samples (cores and mixer extracted, each merged device's mismatch scaled by its finger count; run with the sweep's former 2 ps steps):

| figure | nominal | mean | worst (sample) | limit |
| --- | --- | --- | --- | --- |
| f_H feedthrough (dBc) | -36.8 | -43.5 | -30.7 (19) | at most -20 |
| IF swing (mVppd) | 810 | 782 | 628 (21) | at least 300 |
| K_E ratio | 2.16 | 2.19 | 2.77 (19) | at most 3 |
| stress (V) | 1.87 | 1.87 | 2.09 (9) | project bound 1.95 |

signoff judges only the feedthrough row on samples. Every sample meets the specification's rows, and two samples exceed the project's stress bound, which stands open in signoff/pending. Before the extraction carried each merged device's count as mult, every merged device drew one mismatch for all its fingers, and the same run read a K_E ratio of 3.35 and six stress misses (Design failures, section "Mismatch of merged devices").

## Benches

Every whole-circuit bench is a plain ngspice deck in benches/ that drives vtune through 100 ohm, vref through 1 kohm with 10 pF, ibias from a source with 1 Mohm beside it and each enable through a sky130_fd_sc_hd__buf_2, and loads if_p and if_n with the divider-input pair (benches/fixture.spice). Post scripts in lorband/ read the waveforms that a deck writes and print the figures.

| bench | what runs | figures |
| --- | --- | --- |
| sweep | the nine points 0.30 to 1.50 V, each from its operating point with a start kick and a gate start charge (below), 13 ns settling and 15 ns measured, steps of at most 4 ps | IF ends, step gains and their ratio, swing, sideband and feedthrough, spur, extra edges, drift, gate offset, tap shift, stress, VCO band ends |
| chain | vtune 0.90 V with the bias settled; en_h and en_l at 2 ns, en_if at 12 ns, 15 ns measured from 45 ns; a settled reference point in the same deck | IF and its error against the reference, swing, sideband, feedthrough, tap shift, stress |
| startup | vtune 0.30 and 1.50 V, en_h and en_l together with a 1 mV tank imbalance | 50 % enable to 90 % of the settled envelope, tail current settling over whole tank cycles |
| power | every block enabled at vtune 0.90 V | supply current averaged over 20 ns |
| stability | two-injection loop gain at the op-amp output with VCO_L's bank in place, vtune 0.30 and 1.50 V, and a closed-loop 5 mV step | phase margin, crossover, closed-loop bandwidth, overshoot and the margin it implies |
| settle | en_bias edge with the VCOs off, 60 us | time for each tap to stay within 2 mV |
| taps | operating point of the bias cell | tap minus the replica threshold at its steep point |
| poles | .ac of the mixer load, ladder and buffer from a test current at the quad drains | the three real poles, buffer gain |
| tank | .ac current across each tank with the pairs disabled, vtune 0.30 and 1.50 V; a 100 nA probe reads the gate resistor | resonance, parallel resistance, share of it taken by the gate bias network |
| disturb | VCO_H running while en_l rises (make target) | f_H shift and amplitude step |
| model | command: the table runs without the splitter at the nine points, the whole circuit at the eight midpoints, the Verilog-A model at both | model against transistors for f_IF, f_H, f_L and swing, the model's IF ends and K_E ratio, tap shift |
| logic | command: lorband_ctrl's Icarus testbench and reset test | failures, checks |
| flow | command: lorband_ctrl through the OpenROAD flow, slow and fast corners, 5 % derate | setup and hold slack, violations |
| cell (vco_core_h, vco_core_l) | each core with its coil and a load standing for its mixer port, vctl 0.30 and 1.50 V, 150 ns from a kick | frequency at both control ends |
| cell (mixer) | LO at 2.8 GHz and RF at 2.1 GHz into the drawn mixer, loaded by the buffer's input stage | conversion gain from the RF port to the ladder output |

Each sweep point starts from its operating point with a 100 ps kick across each tank and a charge on the varactor gates. The oscillation shifts both gates of a bank together, and that shift would drain through the gate resistors and the tap over about a microsecond. Two 8 ns trial runs of the point find the shift of each bank network's charge-weighted mean and its volts per coulomb, and the main run puts the cancelling charge on the gates while the swing builds. VCO_L's bank node then needs about 13 ns to recover through the splitter before the window. The chain bench's settled reference point starts the same way.

Frequencies are interpolated zero crossings of the differential tank voltages over whole cycles, so f_IF is f_H − f_L from the tanks. The IF, sideband, feedthrough and spur lines at the buffer output are least-squares fits at those known frequencies, together with the IF's second to fifth harmonics wherever the window resolves them, because a harmonic left out of the fit leaks into its neighbours. The IF swing is twice the fitted IF amplitude at the divider gates. The spur is the 2·f_L − f_H line, reported at the points where the window resolves it from the other lines. Stress is the largest voltage across any two terminals of a cross-pair, varactor, quad or RF-pair device over the record. Gate offset and tap shift are taken over whole tank cycles against the tap's operating point.

Steps of at most 4 ps halve a sweep run's time against 2 ps. The trapezoidal rule then reads a tank's frequency 0.05 % low at 3.1 GHz, and at tt the IF ends moved by 0.1 and 0.9 MHz. A sweep run at tt with the three cells extracted took 192 CPU-s (user and system time of `signoff sim`), run beside the 2 ps deck, which took 386 s on the same loaded machine, against the 4 CPU-min that the plan allows. `.ci/run` on a fresh clone with an empty HOME took 1377 s (23.0 minutes) alone on the 8-core machine for this state, of which the sign-off run's benches took 859 s and its four planted faults 399 s. An earlier run of the same benches, which started beside the last minutes of a mismatch run, took 1751 s.

| bench | runs in `signoff run` |
| --- | --- |
| sweep | 27 (three corners, each nominal and eight mismatch samples), and one more for the layout fault |
| chain, startup, settle, power, stability, taps, poles, tank | 3 each, and stability 3 more for the splitter fault |
| model | 3, and 3 more for the tap-divider fault |
| logic, flow | 1 each, and logic once more for the logic fault |

## Documents

The datasheet (doc/datasheet.rst) is the reference for integrating the macro. doc/model.rst describes the model and its bench, doc/controller.rst the controller, its testbench, flow and co-simulation, and doc/pll.rst the PLL chirp record. doc/design_review.rst keeps the findings of the plan's reviews and of later work with the test or run that covers each. doc/failures.rst keeps each design failure met, with its cause and fix. doc/layout.rst describes the drawn cells, and doc/corners.rst the crossed corners and the mismatch record.

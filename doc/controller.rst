Controller
==========

lorband_ctrl turns the macro's blocks on and off in a safe order from the 100 MHz reference clock. It raises en_bias first, en_h and en_l once the bank taps have settled, and en_if once the VCOs run, and then asserts ready. Every output comes from a register, so outputs change only on a rising edge of clk or when reset is asserted.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - port
     - direction
     - width
     - function
   * - clk
     - in
     - 1
     - 100 MHz reference
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released through a two-stage synchroniser on clk
   * - enable
     - in
     - 1
     - low turns the macro off
   * - mode
     - in
     - 2
     - selects the blocks, as in the table below
   * - en_bias
     - out
     - 1
     - bias block and splitter
   * - en_h
     - out
     - 1
     - VCO_H
   * - en_l
     - out
     - 1
     - VCO_L
   * - en_if
     - out
     - 1
     - mixer and IF buffer
   * - ready
     - out
     - 1
     - the blocks of the requested mode are on and have had their waits

enable and mode must come from registers clocked by clk. They are timed as inputs that arrive 2 ns after the clock.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 26 40

   * - enable
     - mode
     - name
     - blocks on
     - ready means
   * - 0
     - any
     - off
     - none
     - never asserted
   * - 1
     - 00
     - standby
     - bias
     - the bank taps have settled, so a VCO mode can start at once
   * - 1
     - 01
     - vco_h
     - bias, VCO_H
     - VCO_H has run for the ready wait
   * - 1
     - 10
     - vco_l
     - bias, VCO_L
     - VCO_L has run for the ready wait
   * - 1
     - 11
     - normal
     - bias, VCO_H, VCO_L, mixer and IF buffer
     - the IF has had the ready wait after en_if

The IF path needs both VCOs, so en_if is high only in normal.

Waits
-----

The waits are counted in reference cycles and kept in one table, rtl/lorband_waits.svh, which the RTL includes. ``make netlist`` also writes it as SPICE parameters to build/waits.spice (t_clock, t_bias_wait, t_if_wait and t_ready_wait), and the chain bench raises en_if t_if_wait after en_h and en_l from that file, so the chain runs with the controller's own timing. The chain bench starts with en_bias already high, because the settle bench covers the taps' settling.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 48

   * - wait
     - cycles
     - time
     - reason
   * - bias wait, en_bias to en_h and en_l
     - 2560
     - 25.6 µs
     - the taps settle within 25 µs (row tap_settle), and the extra 0.6 µs covers a reference up to 2 % fast
   * - IF wait, en_h and en_l to en_if
     - 1
     - 10 ns
     - the delay with which the chain bench was signed off
   * - ready wait, last enable change to ready
     - 8
     - 80 ns
     - at least 75 ns after en_if, because the drawn bias cell charges the mixer's and the buffer's tail lines slowly and the IF is within 1 MHz of its settled value only by then

From off, normal mode therefore raises en_bias at the first clock, en_h and en_l 2560 cycles later, en_if one cycle after them and ready eight cycles after en_if, 25.69 µs in all.

Sequence
--------

The controller takes at most one step a clock. The first of these that applies is taken:

#. ready falls when the enables differ from what the request wants.
#. en_if falls when the request is not normal.
#. en_h and en_l fall if the request does not use them.
#. en_bias falls when the request is off.
#. en_bias rises, and the bias wait starts.
#. When the bias wait and the ready wait have ended, the VCO enables that the request uses rise together. The IF wait follows in normal mode and the ready wait in the single-VCO modes.
#. When the IF wait has ended, en_if rises in normal mode and the ready wait starts.
#. ready rises when the enables match the request and both waits have ended.

Every mode change therefore drops ready first, then en_if, then the VCOs that are no longer used, and the bias last. Each turn-off of en_if or of a VCO enable restarts the ready wait, so ready never rises within 40 ns of an enable change. A VCO that both modes use stays on, and the bias stays on through every change except to off. After off, the next turn-on waits the full bias wait again. A change of request in the middle of a wait is taken at the next clock: a block that has not been turned on yet is left off, and the bias wait runs on while the bias is wanted.

Reset
~~~~~

Asserting rst_n clears every output and both waits at once, without a clock and without the turn-off order. After rst_n is released, the synchroniser holds the controller in reset for two more clocks, and it then starts from off with the full bias wait.

Verification
------------

The Icarus testbench (benches/lorband_ctrl_tb.sv) drives the controller and checks its outputs against a behavioural model of what the macro needs. The model does not read the waits table. It samples the outputs 1 ns after each rising clock edge and applies these rules:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - event
     - rule
   * - en_h or en_l rises
     - en_bias has been high for at least 25 µs, and the request uses that VCO
   * - en_if rises
     - en_h and en_l have both been high for at least 10 ns, and the request is normal
   * - ready rises
     - no enable changes at the same edge, en_bias has been high for at least 25 µs, and no enable has changed for at least 75 ns
   * - ready is high
     - the enables are exactly those of the request
   * - an enable rises
     - ready was low before the edge
   * - en_if falls
     - ready was low, and the request is not normal
   * - en_h or en_l falls
     - ready and en_if were low, and the request does not use that VCO
   * - en_bias falls
     - every other output was low, and the request is off
   * - any output changes
     - en_if is high only with both VCO enables, and a VCO enable only with en_bias
   * - reset
     - every output is low at the first clock after rst_n is asserted and while it stays low
   * - any time after the first reset
     - no output is unknown or high impedance

The testbench runs these cases in order:

- The reset test. The inputs, rst_n and the state are unknown until rst_n is asserted, and from the first clock after that every unknown or high-impedance output is a failure for the rest of the run.
- Every ordered pair of the five modes (20 changes), each from a settled mode. Each must reach ready, or all outputs low for off, within 100 cycles, or 3000 cycles when it starts from off. The number of rises and falls of each output must match the change, so a VCO that both modes use never restarts.
- A change to each other mode in the middle of each wait of each mode's turn-on (32 cases).
- Reset in the middle of each wait (8 cases), followed by a full turn-on.
- A walk of 400 requests from a fixed seed, each held for 1 to 59 cycles or until it settles.

Every comparison counts as one check. The testbench prints each failure and ends with the lines ``failures = N`` and ``checks = N``. ``make logic`` runs it in build/logic and fails on any failure, and signoff runs it as the bench logic (``python3 -m lorband.logic bench``). The specification's rows want no failure and at least 20 checks.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - run
     - result
     - command
   * - failures
     - 0
     - ``signoff sim signoff/lorband.toml logic --corner tt``
   * - checks
     - 4755
     - same run, about 7 s

The planted fault bias_wait_short sizes the bias counter one bit short, so its load of 2559 is cut to 511 and the VCOs start 5.12 µs after en_bias. Applied to a copy of rtl/ and run with the same bench, it gave 374 failures (the first two: ready in standby 5.120 µs after en_bias, then en_h 5.120 µs after en_bias). ``signoff run --only faults`` was not run, because without a full spec check in the same run it repeats every bench at every corner to get the fault-free result.

Flow
----

flow/run.py runs the kit's stock OpenROAD flow on sky130hd in build/flow, with two threads, and then times the final database again in a fresh OpenROAD session at both corners with the extracted parasitics. Every run starts from an empty folder. No flow output is kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - setting
     - value
   * - corners
     - slow sky130_fd_sc_hd__ss_100C_1v60 and fast sky130_fd_sc_hd__ff_n40C_1v95 (synthesis maps to the typical Liberty)
   * - clock
     - ref_clk on clk, 10 ns, uncertainty 0.2 ns setup and 0.05 ns hold
   * - derate
     - 0.95 early and 1.05 late on cells and nets
   * - ports
     - inputs driven by sky130_fd_sc_hd__buf_2 and outputs loaded with 10 fF, with 2 ns input and output budgets counted from the registers' mean clock arrival once the tree is built
   * - repair
     - hold margin 0.1 ns, with timing repaired after the tree against the constraints read again (SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL hook)
   * - tie cell
     - one site of padding each side of sky130_fd_sc_hd__conb_1 before every legalisation, because it breaks the kit's npc.2 rule beside some cells
   * - die
     - 60 by 60 µm

The flow reads plain SystemVerilog through the default Yosys front end. violations adds the final routing DRC count, the nets that break the antenna rule after routing, and the flow's max slew, max capacitance and max fanout violations. Both corners use the platform's single OpenRCX rule set, so there is no separate maximum and minimum RC. The kit's own DRC and LVS of the routed GDS and a gate-level simulation of the routed netlist were not run.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - figure
     - value
   * - setup slack at the slow corner (ns)
     - 3.515
   * - setup slack at the fast corner (ns)
     - 6.566
   * - hold slack at the slow corner (ns)
     - 0.276
   * - hold slack at the fast corner (ns)
     - 0.119
   * - violations
     - 0

These figures come from ``signoff sim signoff/lorband.toml flow --corner tt``, which printed setup_slack_ns = 3.5151, hold_slack_ns = 0.1194 and violations = 0 (routing DRC 0, antenna 0, max slew 0, max capacitance 0, max fanout 0). The run took 2 min 54 s of wall time and about 3.6 CPU-min.

Sequence with the macro
-----------------------

``make cosim`` runs the controller in ngspice's d_cosim on Icarus Verilog and lets it turn on the whole macro from reset. It is a record outside CI, run once at tt with vtune at 0.90 V and the mode normal. vco_core_h, vco_core_l and mixer are simulated extracted and the other cells as schematics, as in signoff/lorband.toml. Its configuration, benches/cosim.toml, holds only the tt corner and the two decks below.

In benches/cosim.sp a 100 MHz clock with 100 ps edges and rst_n reach the controller through adc_bridge, and enable and both mode bits are tied high. rst_n is released at 25 ns, between two clock edges. The controller's outputs leave d_cosim 300 ps after the clock, which stands for its flops' clock-to-output delay, and dac_bridge turns them into ramps of 100 ps from 0 to vdd. The enables then pass through the fixture's kit buffers as in every other bench, and ready is recorded at its bridge. Each tank gets a 1.5 fC kick (about 1 mV) on the edge of its own enable, wherever the controller places that edge. d_cosim loads benches/lorband_ctrl_cosim.sv as the root module, because ngspice's Icarus shim needs a time unit, which lorband_ctrl leaves unset, and takes the root module's ports in declaration order, inputs first and each vector from its most significant bit. The Makefile compiles it with rtl/ into build/cosim/lorband_ctrl_cosim.vvp.

The run lasts 25.72 µs with a maximum step of 1 ns. While the VCOs are off, the clock's edges set the steps, about 30 a clock, so the bias wait takes about 76,600 steps. Once the VCOs run, the truncation error sets them. ngspice lowers trtol to 1 when a deck holds XSPICE devices, and in a 25 ns test at vtune 0.90 V that gave 5 ps steps and an IF 1.4 MHz below the IF with fixed 2 ps steps. The default of 7 gave 10 ps steps and 6.6 MHz. The deck therefore sets trtol to 0.1, which in the same test gave steps near 2.3 ps and an IF within 0.13 MHz of the fixed steps, and the 70 ns after en_h take about 30,000 steps.

The settled IF comes from the chain bench's own settled reference point, run as a second bench beside the first on its own core: every enable is high from the start, the tanks get the sweep's kick, the gates get the start charge found by two 8 ns trial runs, and the IF is measured from 13 to 25 ns in 2 ps steps. The chain's own enable run comes with it and is not read here. The reference runs in a process of its own because libvvp runs only once in a process, so the co-simulation deck can't be reset for the trial runs.

``python3 -m lorband.cosim`` reads both runs and prints the record. Each edge is the crossing of half of vdd at the controller's bridge outputs, and each must rise exactly once from low. The bank taps at en_h are compared with their operating point in the reference, and the IF is f_H − f_L from the interpolated zero crossings of the tank differentials over the 15 ns after ready. The record passes when both of these hold:

- en_h follows en_bias by at least the bias wait, en_l rises with en_h, en_if follows them by at least the IF wait, and ready follows en_if by at least the ready wait, each within 0.1 ns. The allowance is there because adc_bridge sees a clock edge at the simulator's next time point, so an interval can come out about 20 ps short of whole clocks.
- The IF after ready is within 5 MHz of the settled IF.

A failed simulation, a missing or garbled file and a failed record all make the target exit non-zero, and build/cosim/record.txt is written in every case.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - en_bias
     - 0.050421 µs
   * - en_h and en_l
     - 25.650421 µs
   * - en_if
     - 25.660402 µs
   * - ready
     - 25.700402 µs
   * - en_bias to en_h
     - 25.600000 µs
   * - en_h to en_if
     - 9.981 ns
   * - en_if to ready
     - 39.999 ns
   * - VCO_H tap at en_h against its operating point
     - −0.041 mV
   * - VCO_L tap at en_h against its operating point
     - −0.046 mV
   * - f_H over the 15 ns after ready
     - 2.96904 GHz
   * - f_L over the 15 ns after ready
     - 2.14557 GHz
   * - IF over the 15 ns after ready
     - 0.82347 GHz
   * - settled IF
     - 0.82182 GHz
   * - IF error
     - +1.642 MHz
   * - largest step in the window
     - 4.29 ps
   * - verdict
     - pass

Both taps were within the settle bench's 2 mV band at en_h. The figures are from the last complete ``make cosim``, with the chain bench as the reference, made before the split, IF buffer and bias cell were drawn and with four cycles from en_if to ready. On the drawn macro, with eight cycles to ready, its run did not finish within the bench's former 30-minute limit while other records shared the machine, and the limit is now 240 minutes. Two earlier runs with a reference deck of its own, the same as the chain's reference point, gave the IF error as +1.641 MHz and en_if to ready as 40.000 ns, and took 286 and 310 s of CPU time for both decks together in 4 min 18 s and 5 min 19 s of wall time on a shared machine. Only a single turn-on from reset in the mode normal was co-simulated, at tt alone. Mode changes, the other modes, reset during a wait and the other corners were not, and the Icarus testbench covers those sequences against its model of the macro.

Sequencer
=========

The sequencer (``rtl/distamp_seq.sv``) wakes the amplifier from the 100 MHz clock once pd falls. While pd is high, an and2b gate (``clock_gate``, sky130_fd_sc_hd__and2b_1) holds the clock off, and pd resets every register asynchronously. After release, two synchronizer flops and a registered state machine step the outputs through the wake-up sequence. The state code carries the outputs directly, so each output comes straight from a flop.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 100 MHz clock
   * - pd
     - input
     - power-down, high to sleep, asynchronous
   * - bias_en
     - output
     - enables the bias mirror
   * - cas_en
     - output
     - releases the vcas pull-down
   * - cas_pre
     - output
     - precharges vcas
   * - ready
     - output
     - high once the amplifier has woken

States and timing
-----------------

The gated clock's edges are counted from the release. The first edge is the release itself when pd falls while the clock is high, because the gate then passes a rising edge, and otherwise the next rising clock edge.

.. list-table:: States, code {settle, ready, cas_pre, cas_en, bias_en}
   :header-rows: 1

   * - State
     - Code
     - bias_en
     - cas_en
     - cas_pre
     - ready
     - Entered at edge
     - Length
   * - IDLE
     - 00000
     - 0
     - 0
     - 0
     - 0
     - pd high
     - until the second synchronizer flop is set (edge 2)
   * - BIAS
     - 00001
     - 1
     - 0
     - 0
     - 0
     - 3
     - 1 cycle
   * - ENABLE
     - 00011
     - 1
     - 1
     - 0
     - 0
     - 4
     - 1 cycle
   * - PRECHARGE
     - 00111
     - 1
     - 1
     - 1
     - 0
     - 5
     - 2 cycles
   * - SETTLE
     - 10011
     - 1
     - 1
     - 0
     - 0
     - 7
     - 1 cycle
   * - READY
     - 01011
     - 1
     - 1
     - 0
     - 1
     - 8
     - until pd rises

At wake-up, cas_en rises one cycle ahead of cas_pre, so that cas_pre does not rise before cas_en (Design failures, cas_pre ahead of cas_en), and the self-checking bench below checks in zero-delay simulation that cas_pre is never high while cas_en is low. When pd rises, both flops are reset at once, so on transistors a power-down raised inside the precharge can leave cas_pre high after cas_en falls. With the former precharge the bench measured 28.7 to 48.9 ps over the five corners (extracted core, schematic cascode bias), and with the present cascode bias cas_pre falls first at every corner, so the overlap reads 0 ps (``signoff sim signoff/distamp.toml precharge --corner CORNER --samples 0 -j 1``, every block extracted). The interlock does not rely on that order. The precharge boost is the output side of the follower's mirror, whose tail and gate are switched from a NAND of cas_pre and cas_en, and it reaches vcas through two switches in series, one on the pull-down's own gate and one with an inverter of its own on cas_en that opens ahead of it. In the same runs the boost passed at most 1.2e-5 fC while the pull-down was on (row precharge_interlock), against 39.9 fC at tt with the former inverter on cas_pre and no switch. Unused codes return to IDLE. In the RTL, ready rises 65.0 ns after a release just before a falling clock edge and 75.0 ns after one just after it. The timing on transistors over the release phase is given in Crossings, Release phase of pd.

Self-checking bench
-------------------

``tests/seq/distamp_seq_tb.sv`` drives the RTL with the kit's own Verilog model of sky130_fd_sc_hd__and2b_1, compiled by Icarus (``iverilog -g2012``) from the kit's ``sky130_fd_sc_hd.v`` and ``primitives.v`` with FUNCTIONAL defined, which gives zero-delay cells. The bench keeps its own copy of the sequence (two synchronizer stages, then 1, 1, 2 and 1 cycles) and computes from it, for each release, the exact time at which every output must rise and fall. Times are integer picoseconds.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Count
   * - pd released at fixed phases of the clock, from 1 ps to 9.999 ns after a rising edge, within 1 ps of both edges
     - 13
   * - pd raised before the first edge (1 ps, 1.5 ns and 2.999 ns after the release) and after each of edges 1 to 9 (1 ps, 2.5 ns, 4.999 ns, 5.001 ns and 9.999 ns later)
     - 48
   * - repeated wakes, three in a row after sleeps of 1 ps, 100 ps, 1 ns, 4 ns and 12 ns
     - 15
   * - wakes at random phases with random sleeps up to 30 ns, seed 130
     - 40

Each wake must show every output rising exactly once at its expected edge, cas_pre falling exactly once at edge 7, no other change, and the outputs at ready = 1, cas_pre = 0, cas_en = 1, bias_en = 1 three cycles after ready. Before each release, every output must be low and must not have risen since pd rose. When pd rises, every output that was high must have fallen in the same time step as pd, which is read 1 ps later. cas_pre high while cas_en is not is checked at every change of either signal, and an unknown output at any change is a failure. Every failure prints its simulation time and the signal, and the bench ends with ``failures = N``.

A release exactly on a clock edge is left out, because pd and the clock then change in the same time step, and the outcome depends on the simulator's event order rather than on the design.

Reset test
----------

``tests/seq/distamp_seq_reset_tb.sv`` starts with every register unknown and pd low. In the first trial pd rises 2 ns after start, before the first clock edge at 5 ns. In six more trials the four registers (sync_first, sync_second, state and count) are forced unknown for three cycles with pd low and the clock running, and released in the time step in which pd rises, at 1 ps, 2.5 ns, 4.999 ns, 5.001 ns, 7.5 ns and 9.999 ns after a rising edge. The outputs are read 1 ns after pd rises and again 30 ns later, and each output that is not known and low at either reading is counted once a trial. The test ends with ``unknown_outputs = N``.

Running
-------

``make seq-sim`` runs ``tests/seq/run.tcl``, which compiles and runs both benches and prints ``failures`` and ``unknown_outputs``. It exits non-zero on a compile error, on a simulation that stops, or when a figure is missing or printed twice. The bench seq_sim in ``signoff/distamp.toml`` runs the same script once, without corners.

.. list-table:: Results (``signoff sim signoff/distamp.toml seq_sim --corner tt``, RTL)
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - unknown_outputs
     - 0

The planted fault ``tests/faults/seq_ready_early.patch`` gives the SETTLE code the ready bit, so that ready rises at edge 7. The bench compiles the RTL at every run, so the fault needs no rebuild. Planted in a copy of the project, it makes the bench count 68 failures (signoff's faults check on this fault alone).

These changes to the RTL were also tried by hand on a copy, and none is kept in the project.

.. list-table:: Other changes tried on a copy
   :header-rows: 1

   * - Change
     - failures
     - unknown_outputs
   * - ENABLE code 00101, cas_pre without cas_en
     - 234
     - 0
   * - state and count registers without pd's asynchronous reset
     - 1180
     - 28
   * - second synchronizer flop set to 1 in place of the first flop's value
     - 340
     - 0
   * - three precharge cycles
     - 136
     - 0

Flow
----

``make seq-flow`` runs ``flow/run.tcl``, which runs the kit's stock OpenROAD-flow-scripts (``$FLOW_HOME``, platform sky130hd) on the RTL from synthesis to the final report, with ``flow/config.mk`` and ``flow/distamp_seq.sdc``. Every file of the run is written below ``build/flow``, which is emptied first, and HOME is set to ``build/flow/home`` for the run because KLayout and Python write there. The script then reads the flow's own metrics and prints ``route_violations`` (the detailed router's DRC count), ``setup_slack_ns`` and ``hold_slack_ns`` (the worst over both corners, with the derate, after extraction of the routed block). It fails unless the final netlist still holds clock_gate as an and2b_1 on pd and clk, the final report read both corners, and the final SDC carries the derate. The bench seq_flow in ``signoff/distamp.toml`` runs the same script once, without corners.

.. list-table:: Settings
   :header-rows: 1

   * - Setting
     - Value
   * - synthesis
     - the flow's own Yosys script, RTL read with read_slang
   * - clock
     - clk at 10 ns, and the generated clock gated_clk (-combinational) on clock_gate/X
   * - corners
     - slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95, from the kit's Liberty
   * - derate
     - 0.95 early, 1.05 late
   * - outputs
     - 2 ns output delay against clk
   * - pd
     - false path
   * - hold repair margin
     - 0.1 ns
   * - die and core
     - 60 um by 60 um, core 50 um by 50 um
   * - clock gate
     - dont_touch (``flow/keep_gate.tcl``), so it is neither resized nor buffered on pd
   * - threads
     - 2

The two corners bound the product's supply (1.71 to 1.89 V) and temperature (-20 to 85 C). pd is asynchronous by design. The state and count registers load their reset values on a racing edge, and the synchronizer absorbs the rest, so the SDC cuts pd's paths, and the release-phase sweep on transistors is the check of this input. With the clock traced through the gate and no generated clock, OpenSTA infers a clock-gating hold check at clock_gate that pd, with a 2 ns input delay, fails by 3.00 ns at the slow corner. Hold repair would then pad pd with buffers that the simulated netlist lacks. With the generated clock in place, OpenSTA inferred no gating check, and pd's removal and recovery checks at the registers read 0.84 ns and 8.17 ns. These three figures come from OpenSTA in openroad, run by hand on the routed database with pd's paths left in.

.. list-table:: Results (``signoff sim signoff/distamp.toml seq_flow --corner tt``, routed and extracted block)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - route_violations
     - 0
     - detailed route
   * - setup_slack_ns
     - 5.8604
     - slow corner, state[2] to the output cas_pre
   * - hold_slack_ns
     - 0.2012
     - fast corner, sync_first to sync_second

The worst register-to-register setup slack is 7.02 ns at the slow corner. The flow ran in 56 to 67 s on two threads in five runs, which all gave the same figures.

Netlists
--------

The transistor decks simulate the project's own netlist, ``build/seq/distamp_seq.v`` from ``syn/distamp_seq.tcl`` (``make seq``), converted to ``build/seq/distamp_seq.spice`` on the kit's cells. The flow's netlist comes from the same RTL, read by read_slang in the same Yosys, but through the flow's own synthesis script and its own copy of the typical Liberty, so the logic is mapped differently: 32 cells in the simulated netlist against 37 from the flow's synthesis. Both hold the same clock gate, clock_gate as an and2b_1 on pd and clk, and eight sky130_fd_sc_hd__dfrtp_1 registers reset from pd through one inverter. The routed netlist adds a clock tree of three clkbuf_8 behind the gate and four clkdlybuf4s15_1 buffers on the outputs. pd has no buffer in either netlist, and the simulated netlist has no clock tree and no output buffers. Run by hand through the self-checking bench with the kit's zero-delay models, the flow's final netlist gave 0 failures. The simulated netlist matched it in every release with the clock low and every pd assertion, and counted the 44 releases with the clock high one cycle later, because there the gate's edge at release and the registers' reset change in the same time step (Design failures, Release in the clock-high half). The timing above therefore belongs to the routed block, and the figures of the wake decks belong to the simulated netlist.

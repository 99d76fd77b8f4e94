Sequencer
=========

The sequencer (``rtl/distamp_seq.sv``) wakes the amplifier from the 100 MHz clock once pd falls. While pd is high, an and2b gate (``clock_gate``, sky130_fd_sc_hd__and2b_1) holds the clock off, and pd resets every register asynchronously. After release, two synchronizer flops and a registered state machine step the outputs through the wake-up sequence, and a mode register takes the two mode pins. The state code and the mode register carry the outputs directly, so each output comes straight from a flop.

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
   * - gain_lo
     - input
     - low-gain mode, taken at wake-up
   * - lp
     - input
     - low-power mode, taken at wake-up
   * - bias_en
     - output
     - enables the bias mirror
   * - cas_en
     - output
     - releases the vcas pull-down
   * - cas_pre
     - output
     - precharges vcas
   * - steer_en
     - output
     - turns the steering cascodes on (low gain)
   * - lp_en
     - output
     - switches the bias mirror to its low-power units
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
   * - ENABLE
     - 00011
     - 1
     - 1
     - 0
     - 0
     - 3
     - 1 cycle
   * - PRECHARGE
     - 00111
     - 1
     - 1
     - 1
     - 0
     - 4
     - 2 cycles
   * - SETTLE
     - 10011
     - 1
     - 1
     - 0
     - 0
     - 6
     - 1 cycle
   * - READY
     - 01011
     - 1
     - 1
     - 0
     - 1
     - 7
     - until pd rises

bias_en and cas_en rise together at edge 3. vgb is held at its power-down level by the bias mirror's hold, so the cells need no cycle of bias ahead of the cascodes, and the vcas precharge still waits a cycle behind cas_en. The routed block drives both outputs from one register, through a buffer each, because the two state bits are equal in every state.

At wake-up, cas_en rises one cycle ahead of cas_pre, so that cas_pre does not rise before cas_en (Design failures, cas_pre ahead of cas_en), and the self-checking bench below checks in zero-delay simulation that cas_pre is never high while cas_en is low. When pd rises, both flops are reset at once, so on transistors a power-down raised inside the precharge can leave cas_pre high after cas_en falls. With the former precharge the bench measured 28.7 to 48.9 ps over the five corners with the synthesised netlist (extracted core, schematic cascode bias) and 60.6 to 108.4 ps with the extracted routed block. With the present cascode bias cas_pre falls first at every corner, so the overlap reads 0 ps (``signoff sim signoff/distamp.toml precharge --corner CORNER --samples 0 -j 1``, every block extracted, with the former sequence). The interlock does not rely on that order. The precharge boost is the output side of the follower's mirror, whose tail and gate are switched from a NAND of cas_pre and cas_en, and it reaches vcas through two switches in series, one on the pull-down's own gate and one with an inverter of its own on cas_en that opens ahead of it. In the same runs the boost passed at most 1.2e-5 fC while the pull-down was on (row precharge_interlock), against 39.9 fC at tt with the former inverter on cas_pre and no switch. With the present sequence and pd raised at 55.2 ns, inside the precharge, the overlap reads 0 ps and the boost charge 1.6e-8 fC at tt and 4.2e-11 fC at ss_cold (``signoff sim signoff/distamp.toml precharge --corner tt,ss_cold --samples 0 -j 1 --schematic``, every block as its schematic). Unused codes return to IDLE. In the RTL, ready rises 55.0 ns after a release just before a falling clock edge and 65.0 ns after one just after it. The timing on transistors over the release phase is given in Crossings, Release phase of pd.

Modes
-----

The mode register holds steer_en and lp_en. It loads gain_lo into steer_en and lp into lp_en on the edge that takes the state machine out of IDLE (edge 3), the same edge that raises bias_en and cas_en, and holds them until pd rises, which clears both asynchronously with every other flop. A pin that changes while the amplifier is awake therefore acts at the next wake-up, and no mode switch moves while the amplifier amplifies.

The load edge is set by the cascode bias. While steer_en is high, the cascode bias joins vsteer to vcas, so steer_en must be high before the vcas precharge starts at edge 4, and vsteer is then charged together with vcas. lp_en switches the bias mirror's units at edge 3, with bias_en, so the cells come up at the mode's own current. In power-down the vgb hold follows the lp pin directly, since lp_en is cleared there.

gain_lo and lp must be steady around the load edge. A burst-mode controller that sets them before it releases pd meets this at every release phase, because the load edge comes two clock edges after the first counted one. The flow times both pins against clk with a 2 ns input delay.

Wake-up timeline
----------------

``benches/wake_measure.spice``, the measurement of the wake and power_on decks, prints the timeline of each wake-up in ns after pd's midpoint: the sequencer's outputs at half the supply (bias_en_ns, cas_en_ns, cas_pre_rise_ns, cas_pre_fall_ns), the time from which vcas stays within 1 % of its mean over the last 20 ns of the run (vcas_settled_ns), the tone within 1 dB of its final amplitude (tone_ns) and ready (ready_ns). vgb_error_mv is vgb 1 ns before bias_en rises, the power-down hold's value, less its mean over the last 20 ns.

The tables below come from ``signoff sim signoff/distamp.toml wake --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2 --schematic``, with every block as its schematic, because the core's layout is being redrawn with the steering cascodes. The sequencer's schematic is the routed block's netlist on the kit's cells, without the wiring capacitance of its extraction. The steering cascodes are held off and lp is not yet switched in the analog, and both mode pins are low. pd is released at 14.85 ns, 0.15 ns before a falling clock edge. With the schematic sequencer the clock gate's pulse before that edge is counted at tt, ff_hot and ff_cold, which then read one cycle faster than at the deck's slow phase, and is not counted at ss_hot and ss_cold.

.. list-table:: Timeline with the former sequence (bias_en a cycle ahead of cas_en, ready at edge 8), ns after release
   :header-rows: 1

   * - Corner
     - bias_en
     - cas_en
     - cas_pre rise
     - cas_pre fall
     - vcas settled
     - tone
     - ready
     - vgb error (mV)
   * - tt
     - 16.01
     - 26.09
     - 35.87
     - 55.83
     - 56.12
     - 44.1
     - 65.85
     - -7.12
   * - ss_hot
     - 26.29
     - 36.40
     - 46.12
     - 66.08
     - 69.73
     - 56.1
     - 76.11
     - 4.10
   * - ss_cold
     - 26.34
     - 36.45
     - 46.14
     - 66.06
     - 81.68
     - 57.1
     - 76.11
     - 4.03
   * - ff_hot
     - 15.85
     - 25.93
     - 35.74
     - 55.68
     - 81.23
     - 41.1
     - 65.71
     - -14.06
   * - ff_cold
     - 15.84
     - 25.91
     - 35.73
     - 55.67
     - 75.14
     - 42.1
     - 65.70
     - -19.65

.. list-table:: Timeline with the present sequence (bias_en with cas_en, ready at edge 7), ns after release
   :header-rows: 1

   * - Corner
     - bias_en
     - cas_en
     - cas_pre rise
     - cas_pre fall
     - vcas settled
     - tone
     - ready
     - vgb error (mV)
   * - tt
     - 15.96
     - 16.03
     - 25.86
     - 45.82
     - 46.12
     - 35.1
     - 55.76
     - -6.64
   * - ss_hot
     - 26.25
     - 26.33
     - 36.12
     - 56.06
     - 60.76
     - 48.1
     - 66.00
     - 4.20
   * - ss_cold
     - 26.28
     - 26.38
     - 36.13
     - 56.05
     - 72.68
     - 49.1
     - 66.00
     - 4.02
   * - ff_hot
     - 15.83
     - 15.88
     - 25.74
     - 45.67
     - 72.18
     - 33.1
     - 55.65
     - -13.95
   * - ff_cold
     - 15.81
     - 15.88
     - 25.72
     - 45.66
     - 66.13
     - 34.1
     - 55.64
     - -19.61

The worst corner is ss_cold. Its present timeline is: release at 0, the first counted edge 5.15 ns later, the second synchronizer edge at 15.15 ns, bias_en and cas_en at 26.3 ns, cas_pre from 36.1 to 56.0 ns, the tone within 1 dB at 49.1 ns, ready at 66.0 ns, and vcas within 1 % at 72.7 ns. The tone settles 13.0 ns after cas_pre rises at ss_cold and 9.2 ns at tt, so it follows the precharge, and ready comes 16.9 to 22.6 ns after it. wake_ns is ready's at every corner, 10.1 ns shorter than with the former sequence. vcas comes within 1 % (13 mV) of its final value after ready at ss_cold and at both fast corners. At ss_cold it is still rising slowly on the main stack, and at the fast corners it settles from the step of about 20 mV at the end of the precharge. The row vcas_settle of the cascode bias, vcas within 20 mV 40 ns after cas_en, holds at every corner. vgb wakes about 4 mV high at the slow corners and 6.6 to 19.6 mV low at tt and the fast corners, the power-down hold's error in high gain.

After power-on the tone is slower. ``signoff sim signoff/distamp.toml power_on --corner ss_cold --samples 0 -j 1 --schematic`` gives the same sequencer timeline, ready at 66.0 ns, and the tone within 1 dB at 85.1 ns, so wake_ns is the tone's, 14.9 ns inside the specification's 100 ns. vgb starts that wake-up at 0.716 V, 193 mV below its final value, because 3 us of iref alone do not charge it fully, and ready rises 19.1 ns before the tone has settled. This was so with the former sequence too (ready at 76.7 ns and the tone at 89.1 ns with the extracted routed block).

With every block extracted and the modes in the analog, the wake bench gives ready at 66.19 ns at tt in low power with gain_lo low and high (the release at 14.85 ns is then not counted at tt either), and at 66.6 ns at ss_cold and ss_hot and 65.9 ns at ff_cold in low power (``signoff sim signoff/distamp.toml wake --corner CORNER --samples 0 --at lp=1 --at gain_lo=0,1``). The tone is within 1 dB 46.1 to 60.1 ns after release in these runs, so ready sets wake_ns. In low gain at the slow corners vcas comes within 1 % of its final value only 131.7 ns (ss_hot) and 143.8 ns (ss_cold) after release, because the precharge follower stops about 40 mV short with vsteer joined and the main stack finishes the charge. The tone is not moved by that tail, which changes the cells' current by well under 1 dB. vgb's hold error in these runs is +4.1 mV at ss_cold, +9.3 mV at ss_hot, +0.86 mV at tt and -31.6 mV at ff_cold in low power.

The aim of ready at most 60 ns after release at every corner is not met. It would need ready at edge 6, 30 ns after cas_en, where vcas is still 36 to 41 mV from its final value at the slow corners (Design failures, Ready at the end of the precharge).

Self-checking bench
-------------------

``tests/seq/distamp_seq_tb.sv`` drives the RTL with the kit's own Verilog model of sky130_fd_sc_hd__and2b_1, compiled by Icarus (``iverilog -g2012``) from the kit's ``sky130_fd_sc_hd.v`` and ``primitives.v`` with FUNCTIONAL defined, which gives zero-delay cells. The bench keeps its own copy of the sequence (two synchronizer stages, then 1, 2 and 1 cycles, with bias_en and cas_en at the same edge and the modes loaded there) and computes from it, for each release, the exact time at which every output must rise and fall. Times are integer picoseconds.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Count
   * - pd released at fixed phases of the clock, from 1 ps to 9.999 ns after a rising edge, within 1 ps of both edges, both pins low
     - 13
   * - each of the four modes at releases 1 ps, 4.999 ns, 5.001 ns and 9.999 ns after a rising edge, three ways: pins steady from the release, pins at the complement until 1 ps before the load edge, and pins toggled 1 ps after the load edge and 1 ps on either side of every later edge up to three cycles after ready
     - 48
   * - pins changed a third of a cycle after a wake-up, read two cycles later and then at the next wake-up, through the modes 00, 11, 01, 10 and 00 ({lp, gain_lo})
     - 4
   * - pd raised before the first edge (1 ps, 1.5 ns and 2.999 ns after the release) and after each of edges 1 to 8 (1 ps, 2.5 ns, 4.999 ns, 5.001 ns and 9.999 ns later), both pins high
     - 43
   * - repeated wakes, three in a row after sleeps of 1 ps, 100 ps, 1 ns, 4 ns and 12 ns, in the modes 11, 01 and 10
     - 15
   * - wakes at random phases and modes with random sleeps up to 30 ns, every second one with its pins toggled while awake, and random pins in power-down, seed 130
     - 40

Each wake must show every output rising exactly once at its expected edge, cas_pre falling exactly once at edge 6, no other change, and the outputs at ready = 1, cas_pre = 0, cas_en = 1, bias_en = 1 three cycles after ready. steer_en and lp_en must rise exactly once at edge 3 when gain_lo and lp are high there, must not rise otherwise, and must not fall while awake, however the pins move after that edge. Before each release, every output must be low and must not have risen since pd rose, with the pins left high or at random in power-down. When pd rises, every output that was high must have fallen in the same time step as pd, which is read 1 ps later. cas_pre high while cas_en is not is checked at every change of either signal, and an unknown output at any change is a failure. Every failure prints its simulation time and the signal, and the bench ends with ``failures = N``.

A release exactly on a clock edge is left out, because pd and the clock then change in the same time step, and the outcome depends on the simulator's event order rather than on the design. For the same reason the pins never change on a clock edge.

Reset test
----------

``tests/seq/distamp_seq_reset_tb.sv`` starts with every register unknown and pd low, with gain_lo and lp tied high so that a mode register that ignored pd would show. In the first trial pd rises 2 ns after start, before the first clock edge at 5 ns. In six more trials the six registers (sync_first, sync_second, state, count, steer_en and lp_en) are forced unknown for three cycles with pd low and the clock running, and released in the time step in which pd rises, at 1 ps, 2.5 ns, 4.999 ns, 5.001 ns, 7.5 ns and 9.999 ns after a rising edge. The six outputs are read 1 ns after pd rises and again 30 ns later, and each output that is not known and low at either reading is counted once a trial. The test ends with ``unknown_outputs = N``.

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

The planted fault ``tests/faults/seq_ready_early.patch`` gives the SETTLE code the ready bit, so that ready rises at edge 6. The bench compiles the RTL at every run, so the fault needs no rebuild. Planted in a copy of the project, it makes the bench count 120 failures (``tclsh tests/seq/run.tcl`` in the patched copy).

These changes to the RTL were also tried by hand on a copy, each run through both benches, and none is kept in the project.

.. list-table:: Other changes tried on a copy
   :header-rows: 1

   * - Change
     - failures
     - unknown_outputs
   * - ENABLE code 00101, cas_pre without cas_en
     - 390
     - 0
   * - state and count registers without pd's asynchronous reset
     - 1903
     - 28
   * - second synchronizer flop set to 1 in place of the first flop's value
     - 741
     - 0
   * - three precharge cycles
     - 240
     - 0
   * - one precharge cycle
     - 240
     - 0
   * - PRECHARGE followed by READY, with no SETTLE cycle
     - 120
     - 0
   * - mode register loaded at every edge while awake
     - 129
     - 0
   * - mode register without pd's asynchronous reset
     - 551
     - 14
   * - gain_lo loaded into lp_en and lp into steer_en
     - 179
     - 0
   * - mode register loaded when the first synchronizer flop is set, one edge early
     - 125
     - 0

Flow
----

``make seq-flow`` runs ``flow/run.tcl``, which runs the kit's stock OpenROAD-flow-scripts (``$FLOW_HOME``, platform sky130hd) on the RTL from synthesis to the final report, with ``flow/config.mk`` and ``flow/distamp_seq.sdc``. Every file of the run is written below ``build/flow``, which is emptied first, and HOME is set to ``build/flow/home`` for the run because KLayout and Python write there. The script then reads the flow's own metrics and prints ``route_violations`` (the detailed router's DRC count), ``setup_slack_ns`` and ``hold_slack_ns`` (the worst over both corners, with the derate, after extraction of the routed block). It fails unless the final netlist still holds clock_gate as an and2b_1 on pd and clk, the final report read both corners, and the final SDC carries the derate. It also fails on any ODB-0383 warning in the flow's logs, on any instance of ``6_final.def`` that has no VPWR on the power net or no VGND on the ground net, and on any supply pin of ``6_final.odb`` that is on no supply net of its own kind (``flow/supplies.tcl``, run in openroad). The bench seq_flow in ``signoff/distamp.toml`` runs the same script once, without corners. Given a folder, as ``make seq-route`` does, the script writes there in place of ``build/flow``.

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
   * - gain_lo, lp
     - 2 ns input delay against clk
   * - pd
     - false path
   * - hold repair margin
     - 0.1 ns
   * - die and core
     - 60 um by 60 um, core 50 um by 50 um
   * - clock gate
     - dont_touch (``flow/keep_gate.tcl``) before the floorplan, so it is neither resized nor buffered on pd, released (``flow/release_gate.tcl``) while the power grid is built and held again after it
   * - cells not used
     - sky130_fd_sc_hd__clkdlybuf4s*, besides the platform's own list
   * - threads
     - 2

The two corners bound the product's supply (1.71 to 1.89 V) and temperature (-20 to 85 C). pd is asynchronous by design. The state and count registers load their reset values on a racing edge, and the synchronizer absorbs the rest, so the SDC cuts pd's paths, and the release-phase sweep on transistors is the check of this input. With the clock traced through the gate and no generated clock, OpenSTA infers a clock-gating hold check at clock_gate that pd, with a 2 ns input delay, fails by 3.00 ns at the slow corner. Hold repair would then pad pd with buffers to meet it. With the generated clock in place, OpenSTA inferred no gating check, and pd's removal and recovery checks at the registers read 0.84 ns and 8.17 ns. These three figures come from OpenSTA in openroad, run by hand on the routed database with pd's paths left in.

The grid's global connection skips an instance that is dont_touch, which had left the gate's four supply pins on no net (ODB-0383 four times in the grid's log) while the script still reported the block clean. The gate is therefore released for that one step, through the flow's PRE_PDN_TCL and POST_PDN_TCL hooks.

The kit's clkdlybuf4s cells fail Magic's licon.8a inside the cell (two markers in each), and the flow had taken clkdlybuf4s15_1 for all four output buffers, so the drawn block failed DRC with eight markers. With those cells kept out, the flow takes buf_1 there.

.. list-table:: Results (``signoff sim signoff/distamp.toml seq_flow --corner tt``, routed and extracted block)
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - route_violations
     - 0
     - detailed route
   * - setup_slack_ns
     - 6.0864
     - slow corner, state[2] to the output cas_pre
   * - hold_slack_ns
     - 0.2028
     - fast corner, sync_first to sync_second

These figures are from ``make seq-route``, which runs the same script, on the present RTL (49 s on two threads). The worst register-to-register setup slack is 7.40 ns at the slow corner (state[2] to lp_en), and the worst hold slack at an output is 2.46 ns (steer_en), from the flow's final report.

Routed block
------------

The transistor decks simulate the routed block, with its clock tree and output buffers. ``make seq-route`` (part of ``make all``) runs ``flow/run.tcl`` once into ``build/seq_route``, apart from ``build/flow``, which the seq_flow bench empties on every run. Two files are then written from the flow's results.

.. list-table:: Built files
   :header-rows: 1

   * - File
     - Written by
     - Contents
   * - ``build/seq/distamp_seq.gds``
     - ``layout/seq_gds.py`` from ``6_final.gds``
     - the routed layout, with each pin drawn on its metal and the ports labelled in the schematic's names
   * - ``build/seq/distamp_seq.spice``
     - ``tools/verilog_to_spice.tcl`` from ``6_final.v``
     - ``distamp_seq clk pd gain_lo lp bias_en cas_pre cas_en steer_en lp_en ready vdd vss`` on the kit's cells

The flow writes each pin on the pin purpose of its metal (69/16 and 70/16 for the signals, 72/16 for the grid) alone, with no drawn metal under the label, and names the grid's nets VDD and VSS. The pin purpose is no mask layer, and signoff's extraction reads drawn metal only, so ``layout/seq_gds.py`` copies every pin shape onto the drawing purpose (69/20, 70/20, 72/20) and renames the labels VDD and VSS to vdd and vss. It fails if a label is no port of the block, lies off its pin, or is missing. Without this step the signal labels lay on no metal, and the match reported the signal ports without their devices.

``tools/verilog_to_spice.tcl`` reads the structural Verilog as tokens. An escaped name runs from its backslash to the next white space, so ``\state[4] `` is one net and ``\state[0]$_DFFE_PP0P_ `` one instance. In the SPICE a name keeps its letters, digits and underscores, a trailing bit index becomes ``_N``, and every other character becomes an underscore (``state_4``, ``Xstate_0___DFFE_PP0P_``). A name that two Verilog nets, or two instances, would share is refused. Each cell's pins follow the kit's SPICE subcircuit, with VPWR and VPB on vdd and VGND and VNB on vss, and an output that the netlist leaves open gets a net of its own. The subcircuit's ports take the order given on the command line. The script exits non-zero on a bus, a constant, an undeclared net, an unbalanced statement or text after endmodule.

Cells whose kit subcircuit holds no device, the tap and fill cells, are left out, and a decap would be kept. ``6_final.v`` lists neither, and the GDS holds 30 tapvpwrvgnd_1 and 262 fill cells, which LVS sees only as wells, taps and rails. The routed netlist holds 40 cells.

.. list-table:: Cells of the routed block
   :header-rows: 1

   * - Cells
     - Count
   * - sky130_fd_sc_hd__dfrtp_1 registers
     - 9
   * - and2b_1 clock gate
     - 1
   * - clkbuf_8 clock tree behind the gate, and a clkbuf_1 load that balances it
     - 4
   * - buf_1 output buffers (bias_en and cas_en from one register)
     - 6
   * - buf_1 input buffers on gain_lo and lp
     - 2
   * - conb_1 tie cell for the first synchronizer flop
     - 1
   * - logic gates
     - 17

``tests/test_verilog_to_spice.py`` converts ``tests/cases/routed/routed.v``, a small netlist in the flow's style with escaped nets and instances, a tie cell, a tap, a fill cell and a decap, and compares the result with ``tests/cases/routed/routed.spice``. Six garbled copies must fail: an escaped name that runs into its closing parenthesis, a missing semicolon, two nets that would share one SPICE name, a bit of a bus, an undeclared net, and a netlist cut off inside an instance.

The synthesised netlist that the decks simulated before (``syn/distamp_seq.tcl``) is gone. Its 32 cells had no clock tree and no output buffers, and it counted the releases in the clock-high half one cycle later than the RTL (Design failures, Release in the clock-high half).

Drawn leaf
----------

``signoff/distamp.toml`` lists distamp_seq as a cell with the routed GDS as its layout, the routed SPICE as its schematic and capacitance extracted, so every row that runs the sequencer (wake, power_on, pd, precharge and the faults on those rows) simulates the extraction. ``ip/distamp.spice`` includes ``build/seq/distamp_seq.spice``, which signoff replaces with that extraction. ``signoff extract signoff/distamp_seq.toml distamp_seq`` matches the block in about two seconds. The extraction holds 494 transistors (458 nfet_01v8 and pfet_01v8_hvt, 36 special_nfet_01v8 in the registers), the tie cell's two poly resistors and 1577 wiring capacitors (``signoff run signoff/distamp_seq.toml -j 1``).

Block sign-off
--------------

``signoff/distamp_seq.toml`` (kind analog, corners tt, ss_hot and ff_cold as in the core's configuration) runs DRC in KLayout and Magic, LVS, the extraction and one row on the block alone. Its deck, ``benches/seq_ready.sp``, clocks the extracted block at 100 MHz from a pulse source with 100 ps edges behind 50 ohm, and releases pd with a 100 ps fall from 50 ohm, starting 0.2 ns after the falling clock edge at 15 ns. Each output is loaded with the gates it drives in the amplifier, the same devices as in ``ip/bias_mirror.spice`` and ``ip/cascode_bias.spice`` with their drains and sources on their own rail, and ready with a kit inv_1 for the gate that receives it. Both mode pins are held high from 50 ohm, so that the mode register loads, and steer_en and lp_en each drive the gates of an inverter of the enable inverters' size, which stands for the mode switches' drive in the analog blocks. The deck counts the rising clock edges at the block's clk pin from pd's fall through vdd/2 up to ready's rise, and prints that count as ready_edges with the time as ready_ns.

.. list-table:: Row of ``signoff/distamp_seq.toml``
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corner
   * - ready_count
     - seq_ready.ready_edges
     - exactly 7
     - tt

Counted from the first rising edge after the release, ENABLE is entered at the third edge, after the two synchronizer edges, and ENABLE, PRECHARGE and SETTLE last 1, 2 and 1 cycles, so ready rises at the seventh. The count is set by the logic, and the corners move only the flops' delay within the cycle, so the row runs at tt.

.. list-table:: Results (``signoff run signoff/distamp_seq.toml -j 1``, extracted block)
   :header-rows: 1

   * - Figure
     - Value
   * - ready_edges
     - 7
   * - ready_ns
     - 65.857

The run ended SIGNOFF PASS, with DRC, LVS and the extraction passed, the row in 17 s and the planted fault in 63 s. ready rises 1.1 ns after the seventh edge at the pin, through the clock tree, the register and its output buffer. The deck's step is capped at 50 ps, as in the wake deck.

The planted fault ``tests/faults/seq_ready_early_routed.patch`` is the RTL change of ``tests/faults/seq_ready_early.patch``, which gives the SETTLE code the ready bit. The configuration routes the patched copy again with ``make seq-route``, and the extracted block then counts 6 edges (ready_ns 55.77), which fails the row. The same change in ``signoff/distamp.toml`` is aimed at the self-checking bench, which compiles the RTL at every run and needs no rebuild.

Wake-up with the extracted block
--------------------------------

Each figure below is from one run of ``signoff sim signoff/distamp.toml BENCH --corner CORNER --samples 0 -j 1``, with the extracted core and the cascode bias's schematic in both columns, and with the former sequence, whose ready rose at the eighth counted edge. The first column is the synthesised netlist on the kit's cells, run in a copy of the project before this change, and the second is the extracted routed block.

.. list-table:: Wake-up figures, synthesised netlist against the extracted routed block
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Synthesised netlist
     - Extracted routed block
   * - wake, tt
     - wake_ns
     - 75.589 ns
     - 76.225 ns
   * - 
     - ready_ns
     - 75.589 ns
     - 76.225 ns
   * - 
     - tone_ns
     - 54.1 ns
     - 54.1 ns
   * - 
     - tone_gain_db
     - 10.767 dB
     - 10.767 dB
   * - 
     - power_mw
     - 36.014 mW
     - 36.078 mW
   * - 
     - run time
     - 64 s
     - 61 s
   * - power_on, tt
     - wake_ns
     - 75.589 ns
     - 76.225 ns
   * - 
     - ready_ns
     - 75.589 ns
     - 76.225 ns
   * - 
     - tone_ns
     - 57.1 ns
     - 58.1 ns
   * - 
     - run time
     - 185 s
     - 230 s
   * - pd, ff_hot
     - pd_current_ua
     - 0.22877 uA
     - 0.23611 uA
   * - 
     - drain_peak_v
     - 1.9186 V
     - 1.9185 V
   * - 
     - turn_off_ns
     - 395.8 ns
     - 395.93 ns
   * - 
     - run time
     - 91 s
     - 114 s
   * - precharge, tt
     - overlap_ps
     - 37.64 ps
     - 76.81 ps
   * - 
     - boost_charge_fc
     - 0.0037 fC
     - 0.0025 fC
   * - 
     - run time
     - 35 s
     - 38 s

ready now rises 0.64 ns later in both wake decks, where the release is 0.15 ns before a falling clock edge and the first counted edge is at 20 ns. The routed block's clock tree and output buffers add that delay, against the synthesised netlist's bare registers. The tone comes within 1 dB at the same time in the wake deck and one 1 ns window later after power-on, so wake_ns is ready's in both columns, 23.8 ns inside the specification's 100 ns. The routed block draws 0.06 mW more at tt, and 0.007 uA more in power-down at ff_hot. With pd raised inside the precharge, cas_pre stays high 76.8 ps after cas_en falls at tt, against 37.6 ps with the synthesised netlist, whose registers drove the loads directly, while the routed block drives each output through a buf_1. The boost still passes only 0.0025 fC while the pull-down is on, far below the 1 fC of the row precharge_interlock, because the cascode bias feeds its boost only while cas_en is high.

The same command at the other corners, with the extracted routed block, gave the figures below.

.. list-table:: Other corners, extracted routed block
   :header-rows: 1

   * - Bench and corner
     - Figures
   * - wake, ss_cold
     - wake_ns 76.694 ns (ready), tone_ns 60.1 ns, tone_gain_db 10.919 dB
   * - power_on, ss_cold
     - wake_ns 89.1 ns (tone), ready_ns 76.695 ns
   * - pd, ff_cold
     - drain_peak_v 1.9264 V, turn_off_ns 319.72 ns
   * - precharge, ss_hot, ss_cold, ff_hot, ff_cold
     - overlap_ps 108.39, 100.11, 60.65 and 60.64, boost_charge_fc 0.013, 1.4e-05, 0.0375 and 0.00055

After power-on at ss_cold the tone settles last, 89.1 ns after release against 88.1 ns in the last whole run with the synthesised netlist, 10.9 ns inside the specification's 100 ns. The run times were taken with two runs side by side on an otherwise shared machine, so they vary by some seconds from run to run.

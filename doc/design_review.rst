Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand calculation and small numerical models of the lines, cells and bench, without circuit simulation. The findings below were fixed in the plan before design began. A second reading of the plan and the specification added cases S1 to S4, also found without simulation.

After the first cut was built, the plan for the corners, the drawn core, the model and the logic was reviewed again by one reviewer who had no part in it, by reading and hand calculation. Three of those findings (R1, R2 and R4) were then checked by simulation, and three (P1 to P3) come from reading the first cut as built and its CI run. Every fix is in the plan.

Each row names the test, run or signoff row that covers the case. Where that part is not built yet, the row says what will cover it, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - res_high_po moves by about +17 % at ss_hot and -17 % at ff_cold. Rg and Rd move together, and each percent of common error adds about 2.6 ps of group-delay variation through echoes that reach the output one to seven sections late, giving 40 to 51 ps against the 25 ps limit with ideal cells.
     - serious
     - Both terminations are trimmed by one shared 4-bit code in steps of about 2.2 %, with the switches at the cold ends. The code is found from a DC reading of a termination, as a tester would set fuses.
     - Row group_delay at every corner with the code found by the trim search (``benches/trim.spice``), which every deck prints as trim_code and rd_ohm, and the crossings run with the terminations 3 % off their code (``make crossings``, recorded in ``doc/crossings.rst``).
   * - 2
     - The group-delay budget left out the bench's DC blocks and choke (about 18 ps) and the line loss (Q of 2.5 at 0.5 GHz, about 20 ps). A stiff vgb allowed 24 to 37 ps at tt, and S11 at 0.1 GHz was only -7.6 dB at ss_hot.
     - serious
     - The vgb network is a designed value of about 32 pF within 10 % behind a replica of about 64 ohm, which matches the lossy lines and cancels most of the bench delay. Both terms are in the budget. The sweep of the final circuit later set the capacitor to 44.5 pF, trading part of that cancellation for S11 margin (F1, V2).
     - Rows group_delay and s11 at every corner, and the crossings run with the vgb capacitance 10 % off (``make crossings``, recorded in ``doc/crossings.rst``).
   * - 3
     - The lumped comparison at tt measured the bench and the terminations rather than the lines. With the bench left in, the lumped ladder wins by up to 13 ps.
     - serious
     - The lines bench removes the simulated DC blocks and choke from both amplifiers before taking group delay, and both amplifiers share the trimmed terminations and the vgb network.
     - Row lines_beat_lumped, and the fixture-removal test in ``tests/test_rfmeas.py``.
   * - 4
     - Small-signal benches linearise around an operating point at which the sequencer's latches hold arbitrary values, so every small-signal row may read power-down feedthrough.
     - serious
     - The analog part is ``distamp_analog`` with the sequencer's signals as ports. Small-signal benches tie bias_en and cas_en high and cas_pre low, print the cells' current and vcas, and void the run when the cells are off.
     - The operating-point check in every small-signal bench (``icells`` and ``vcas`` in ``op.txt``, refused by ``meas/rfmeas.py`` below 10 mA) and its test.
   * - 5
     - Entering power-down at ff, the cells stop within a few nanoseconds and the choke current flows into about 27 ohm, lifting the drain line to about 2.3 V, above the 1.95 V that the nfet_01v8 models cover.
     - serious
     - The vcas pull-down is weak, so the cell current falls over at least 150 ns.
     - Project row drain_peak at ff_hot and ff_cold, from the pd bench.
   * - 6
     - cas_pre running while cas_en still holds the pull-down gives either a supply-to-ground current or a wake-up of about 130 ns.
     - moderate
     - cas_en rises together with cas_pre, and cas_pre falls after its count.
     - Row wake_up, and row seq_bench from the sequencer's self-checking bench (``tests/seq/distamp_seq_tb.sv``), which checks at every change of either signal that cas_pre is never high while cas_en is low.
   * - 7
     - With pd low at power-on, the sequencer starts in an arbitrary state and can assert ready about 75 ns before the output settles.
     - moderate
     - pd must be high from power-on until vdd and the clock are stable. Unused state codes return to idle.
     - Row seq_reset from the sequencer's reset test (``tests/seq/distamp_seq_reset_tb.sv``), which starts every register unknown with pd low and the clock running, and counts the outputs that are not known and low once pd rises.
   * - 8
     - The leakage fallback (vgb pulled low in power-down and recharged at wake-up) cannot recharge the gate line in time from a 2 mA replica, giving about 135 ns.
     - moderate
     - The fallback was dropped. vgb is held by the reference current in power-down.
     - Row pd_current at ff_hot, row wake_up.
   * - 9
     - A configuration of kind models has no DRC, LVS or extraction check, so the drawn core would never be checked and a layout fault would catch nothing.
     - serious as stated
     - Partly taken. Every locked row stays in the configuration of kind models, which gets the core's layout once it is drawn. The drawn core gets a configuration of kind analog of its own, which runs DRC, LVS and extraction and holds the layout fault.
     - ``signoff/distamp_core.toml`` of kind analog, which runs DRC, LVS and extraction on the core drawn by ``layout/distamp_core.tcl`` and holds the layout fault. The core's layout key in ``signoff/distamp.toml`` puts every locked row on the extracted core.
   * - 10
     - With the clock gated by pd, a rising clock edge at the moment of release is captured, so releasing pd just after a rising edge reads about 5 ns faster than the worst case.
     - moderate
     - The wake bench releases pd at the slowest phase of the clock cycle. That was first taken to be 0.2 ns after a falling edge. The release-phase sweep moved it to 0.15 ns before the falling edge, the phase at which every corner takes the slow path, within 0.12 ns of each corner's slowest.
     - Row wake_up, and the sweep of the release phase over one clock cycle at every corner (``make crossings-release``, recorded in ``doc/crossings.rst``). The wake and power_on decks release pd at the slowest phase that the sweep found.
   * - S1
     - Supply, clock and iref start with pd high, and pd falls 200 ns later. In power-down only the 100 uA reference charges vgb, and the 159 pF input block and the 32 pF vgb capacitor need about 1.3 us for 0.7 V. vgb is still low when bias_en rises, the tone settles well after 100 ns, and ready rises at its count anyway. Stopping iref in power-down does the same.
     - serious
     - The case held: with pd released 200 ns after the supply, the tone came within 1 dB only 137 ns after release at tt, while ready rose at 75 ns (the power_on deck with the release moved to 215.2 ns, run once with signoff sim at tt on the schematic). pd must stay high for at least 3 us after power-on with iref flowing, and iref must stay on in power-down. With 3 us the tone settles in 56 ns at tt and 85 ns at ss_cold (power_on bench, signoff sim, schematic).
     - Project row wake_power_on at tt and ss_cold, from ``benches/power_on.sp``, which starts from zero supply. The datasheet that states the rule is not yet written.
   * - S2
     - The trim code was to be found from a replica termination or from Rg itself, neither of which is a pin of distamp. Probed from ``in``, Rg appears in series with the line and the replica's 1/gm, so a 10 ohm error in 1/gm reads as about four codes, or about 47 ps of extra delay variation.
     - serious
     - The code is found from pins only, from ``out`` to vdd in power-down with the choke disconnected, less the drain line's resistance, in every deck and in the datasheet.
     - The trim search in ``benches/trim.spice``, included by every deck that holds the amplifier, which reads Rd from ``out`` with the choke opened and prints trim_code and rd_ohm.
   * - S3
     - The bandwidth was referred to S21 at 1 GHz, where the gain is already 2 to 3 dB below its value at 0.1 GHz, so the row could pass with the response more than 3 dB down at 3 GHz from the passband.
     - moderate
     - ``meas/rfmeas.py`` refers the bandwidth to the highest S21 at or above 0.1 GHz. With the trim at its nominal code the row then misses at ss_hot (1.30 GHz), and with code 7, which the trim search would set there, it reads 8.51 GHz (sparam bench with signoff sim at ss_hot, schematic).
     - Row bandwidth, and the peaking case in ``tests/test_rfmeas.py``.
   * - S4
     - A deck that finds the trim code at the corner's own temperature gives ss_hot and ss_cold different codes for one part, which hides about 8 ps of delay variation.
     - moderate
     - The code is always found at 27 C, in a separate run where needed, and then held at the corner's temperature.
     - The trim search in ``benches/trim.spice``, which takes every reading at 27 C and voids the run unless the temperature read back is 27 C (see R1).
   * - R1
     - The trim search set ``option temp=27`` once and then looped over alterparam, reset and op. reset reads the deck again with the corner's ``.temp`` card, so at ss_hot all eight readings were taken at 85 C and the 27 C trim was never simulated. A plain ngspice run confirmed that the temperature returns to the corner's after reset.
     - serious
     - ``option temp=27`` follows every reset. A B source reading ``temper`` is printed with each reading, and the run is void unless it reads 27 C.
     - The trim_code and rd_ohm figures of every deck, and the temperature check on every trim reading in ``benches/trim.spice``.
   * - R2
     - The code found at 27 C is held at the corner's temperature. res_high_po drifts by +2.9 % from 27 C to 85 C and by -0.6 % to -20 C, so at ff the search keeps code 0 (50.6 ohm at 27 C), which reads 52.2 ohm at ff_hot. With the codes set by hand, code 0 at ff_hot gives 18.2 ps and a -3 dB point of 1.6 GHz, code 6 at ss_hot 20.1 ps, and code 5 at ss_cold 27.2 ps (sparam bench with signoff sim, schematic).
     - serious
     - The drift is budgeted. The trim has a fourth bit, for steps of about 2.2 %, and a 27 C target of 47.8 ohm, the reading that gives the least group-delay variation over the corners and the passives crossings with the code held from 27 C (``doc/lines.rst``, Trim search).
     - Rows group_delay and bandwidth at every corner with the searched code, the row group_delay_ss_lowrc_hot of ``crossings/crossings.toml``, and the crossings (``doc/crossings.rst``).
   * - R3
     - Once the core is drawn, its extraction is what is simulated, so a half-finger fault patched into the SPICE alone leaves the simulated transistors unchanged and is not caught.
     - moderate
     - The fault patches the schematic and the layout script together, with ``build = "make layout"``.
     - The [[fault]] entry ``tests/faults/half_fingers.patch`` on model_agreement. On a patched copy the layout still matched the schematic, and the model bench read an error of 1.03 dB at tt (``signoff sim``, extracted core).
   * - R4
     - pd released 0.2 ns before a rising clock edge was expected to lose that edge, because the flops' reset races the clock gate, so that ready would come 80.2 ns after release. At tt this did not happen. With pd's midpoint from 14.91 to 15.09 ns and from 19.65 to 20.25 ns in 20 to 100 ps steps, ready came 70.2 to 75.6 ns after release with no edge lost, and the slowest phase lay near the falling edge, where the bench releases (wake deck with signoff sim, schematic).
     - moderate, not shown at tt
     - The release is swept over one clock cycle at every corner, in 0.05 ns steps near both clock edges, and the CI wake decks release at the slowest phase found.
     - The release-phase sweep (``make crossings-release``, recorded in ``doc/crossings.rst``), and rows wake_up and wake_power_on at that phase.
   * - R5
     - OpenSTA infers a clock-gating check on the and2b gate. With pd's input delay after the rising edge the gating hold check reads about -3 ns, and hold repair would pad pd with buffers that the simulated netlist lacks.
     - moderate
     - pd is asynchronous by design. The state and count registers load their reset values on a racing edge, and the synchronizer absorbs the rest. The SDC cuts pd's paths with a false path that gives this reason, and the datasheet says that pd may change at any time.
     - The release-phase sweep on transistors (``doc/crossings.rst``), and rows seq_setup and seq_hold from the stock flow (``flow/run.tcl``), whose SDC cuts pd's paths with that reason. Run by hand on the routed block with pd's paths left in and no generated clock, OpenSTA gave the gating hold check -3.00 ns at the slow corner with a 2 ns input delay on pd (``doc/sequencer.rst``).
   * - P1
     - The planted fault rg_to_vss turns the cells off, so the sparam post refused every run, and signoff counts a refused run as no catch ("a crash is no catch"). The open row in ``signoff/pending`` blamed the tool for this, which was not true.
     - serious
     - Every fault is aimed at a figure that its bench still measures. rg_to_vss now fails function_tt, whose transient still measures the tone, and the stand-in test that checked the fault outside signoff is removed. Under the fault the tone's gain reads -56.9 dB at tt (``signoff run signoff/distamp.toml --only faults``, extracted core with the searched trim code).
     - The [[fault]] entry in ``signoff/distamp.toml``, checked by signoff's faults check.
   * - P2
     - A trim probe that pushed 1 mA into ``out`` would lift the drain line at ff to 1.95 V, where the models end.
     - moderate
     - The probe draws 1 mA from ``out``, so the line sits about 63 mV below vdd.
     - The trim search in ``benches/trim.spice``.
   * - P3
     - On a fresh machine the README's first command, ``make tt``, stopped at the sparam post, because only the CI script installed scikit-rf.
     - moderate
     - Every make target that runs Python installs the packages of ``requirements.txt`` first, once, and again when that file changes.
     - ``make test`` in a fresh virtual environment, with HOME unset and with HOME read-only (``make packages``).

Review of the built IP and of the plan for the final circuit
------------------------------------------------------------

Once the whole specification signed off, three reviewers who had no part in the design read one area each of the built IP as a designer would: the drawn core, the model with its bench and eye, and the sequencer with its bench and flow. They ran single benches, the core's own sign-off, the sequencer's flow and hand-made variants in their own copies. L1 was confirmed by a run of the core's own configuration with resistance extracted, and F1 and F2 come from reading the whole run's Touchstone files with scikit-rf and from signoff's own notes. The plan for the final circuit and for drawing the remaining blocks was then given, with these findings, to one reviewer who had no part in it, working by reading and with a nodal model of the lines, terminations, vgb network, ideal cells and bench (V1 to V6).

The circuit was made final first, so that no block is drawn before its circuit is settled. The findings whose fix is the drawing of the remaining blocks (L1 to L4, Q1, Q3, F2, V5 and V6) were then built, and their rows name what covers them. V4 is covered by the low-power mode, built with the gain step in the next step.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The cells' and replicas' sources return on one 2.7 um metal2 bus with one vss pin at its left end, 6.6 to 7.4 mA/um against the kit's 2.8 mA/um for metal2 at 90 C. With resistance extracted, the cells carry 8.25, 6.18, 5.01 and 4.46 mA at tt and vgb reads 0.996 V, against 4.36 mA each and 0.867 V with capacitance alone. The capacitance-only extraction hides this, and the 12 to 28 mA row still passes.
     - serious
     - vss on wide stacked metal under the whole row, tied to every column's sources and to each replica group where its cell is, with a vss pin at each column, every path sized for 5.5 mA a column (ff_hot plus 3 %).
     - The vss strap (10.1 um on metal3 to metal5 under the whole row, a pin under each cell and one under the bias block, a metal2 collector from every strip) and the rows of ``signoff/distamp_core.toml`` on the core's extraction with resistance, at tt and ff_hot: the four cells' spread at most 3 % (0.23 % and 0.36 %), and each cell's current, vgb and cell 1's Re(Y21) within 2 % of the recorded schematic core (cells -0.14 to +1.77 %, Re(Y21) -1.68 % at tt). That extraction is the project's own (``layout/core_extract.tcl``, given by the ``extracted`` key), because Magic's tech file counts the diffusion's contacts and sheet resistance that the device model already carries in rdsw, and reads the cells 2.6 to 4.4 % and Re(Y21) about 9 % low (``doc/layout.rst``, Resistance extracted). The planted fault ``tests/faults/ground_via_single.patch``, one via of each kind in place of cell 2's via2 and via3 fields, fails the spread row (12.03 % at tt).
   * - L2
     - Each cell's drain tap is 4 via2 cuts carrying 4.4 mA, 1.1 mA a cut against about 0.48 mA, and the metal2 drain collector carries 1.4 to 1.6 mA/um.
     - serious
     - Enough cuts at every via level of the drain and source paths, and enough metal width, for 5.5 mA at the kit's limits at 90 C.
     - ``make layout`` prints the cut counts and widths of every path into ``build/layout/distamp_core.paths``, and ``doc/layout.rst`` (Ground and current paths) sets each path's current at 5.5 mA against the kit's limits at 90 C. The source path has 231 mcon, 84 via1, 1248 via2 and 1196 via3 cuts a cell, and the drain tap 15 via2 cuts on 2.4 um of metal3. The tightest path is the drain tap's via2, at 76 % of its limit.
   * - L3
     - 26 of the 34 p-tap rings (the bias row, the damping resistors' rings and the row-end dummies) have no metal path to vss. LVS merges them through the substrate.
     - serious
     - Every ring tied to the vss metal.
     - ``layout/tap_check.py`` (KLayout connectivity of tap, local interconnect, metal1 to metal5 and their cuts) fails with the places of any p-tap region that has no metal path to a vss label, or, over deep n-well, to a port of its own. ``make tap-check``, run by ``make check`` in CI, applies it to every drawn block, and ``tests/test_tap_check.py`` has tied, untied, isolated, missing and garbled cases. It finds all 32 p-tap regions of the core tied, and 26 of 34 untied on the first drawing.
   * - L4
     - Each replica group is a 4-finger island with half its fingers at a diffusion edge, against 2 of 40 in a cell, and the kit model's stress terms give about 102 against 122 uA a finger (an estimate, since Magic writes no sa and sb).
     - serious (estimate)
     - Every active finger of the cells and the replica sees the same diffusion edges and neighbours, with dummy gates in the same diffusion at both ends of every strip.
     - Every strip of the cells and the replica ends in dummy gates in the same diffusion, one at each end of a cell strip and nine at each end of a replica strip. ``doc/layout.rst`` (Matching) tabulates the gate-to-edge distances per strip, printed by the layout script and read again from the GDS. The mean of the kit model's stress term 1/(sa + L/2) + 1/(sb + L/2) is 0.358/um for the cells and 0.372/um for the replica, within 4 %, against 2.522/um for the replica on the first drawing. This is computed from the geometry, since Magic writes no sa and sb, and no simulation sees it.
   * - Q1
     - The clock gate is set dont_touch before the power grid is connected, so its supply pins are on no net in the routed database (ODB-0383 in the floorplan log), while the flow reports the block clean.
     - serious
     - Set dont_touch after the grid's global connection, and let ``flow/run.tcl`` fail on ODB-0383 or on any instance without supply connections.
     - The gate is released while the grid is built and held again after it (``flow/release_gate.tcl``, ``flow/keep_gate.tcl``). ``flow/run.tcl`` fails on any ODB-0383 in the flow's logs, on any instance of ``6_final.def`` without VPWR and VGND on the supply nets, and on any supply pin of ``6_final.odb`` off its net. The routed block is extracted and matched by LVS in ``signoff/distamp_seq.toml``, which signs off with DRC, LVS, its ready-count row and a planted fault.
   * - Q2
     - The sequencer's zero-delay bench showed cas_pre never high while cas_en is low, but on transistors at tt pd raised inside the precharge left cas_pre high 46.6 ps after cas_en fell, so the precharge boost fought the power-down pull-down.
     - moderate
     - The interlock is structural in cascode_bias. The boost's gate comes from a NAND of cas_pre and cas_en, and the boost is fed through a pmos switch driven by the pull-down's own gate, because the NAND alone turned the boost's large gate off some tens of picoseconds after the pull-down came on. The boost was widened from 8 to 10 um to make up for the switch's drop, so the tone settles as before.
     - Project row precharge_interlock at every corner from ``benches/precharge.sp``, which raises pd 5.2 ns into the precharge and integrates the boost's current while the pull-down is on: at most 1 fC. With the former inverter on cas_pre it read 39.9 fC at tt, with the NAND alone 14.2 fC, and with the NAND and the switch 0.037 fC or less at every corner, while cas_pre still stays high 29 to 49 ps after cas_en falls (``signoff sim``, extracted core).
   * - Q3
     - The transistor decks simulate the synthesised netlist, not the routed block, which has three clock buffers and four output buffers more, and ``tools/verilog_to_spice.tcl`` cannot read the routed Verilog's escaped names.
     - moderate
     - The routed block, drawn by the stock flow, extracted and simulated in every row that runs the sequencer.
     - ``tools/verilog_to_spice.tcl`` reads the routed Verilog's escaped names, with known-answer and garbled cases in ``tests/test_verilog_to_spice.py``. distamp_seq is a cell of ``signoff/distamp.toml`` with the routed GDS and that netlist, so the wake, power_on, pd and precharge rows simulate the extracted routed block (wake_ns 76.225 ns at tt, ``signoff sim``, extracted core and block).
   * - M1
     - model_agreement sees only gm. With Cgs doubled it reads 0.494 dB and passes, while the eye's jitter rises from 18.1 to 25.1 ps, and the model's group delay is 7.9 ps short of the transistors', because the phase of Y21 is left out.
     - serious
     - The model cell has a single-pole lag on Y21, written with an internal node and ddt, and a branch at the drain for the cascode's gate network, which makes Re(Y22) rise near 1 GHz. The bench takes the lag from the phase of Y21 at 1 GHz and the drain branch from a fit of Y22 over 0.5 to 1.5 GHz.
     - Project rows model_y11, model_y21 and model_y22 (within 5 % over 0.5 to 1.5 GHz), model_s21_band (0.3 dB over 0.1 to 3 GHz), model_s11_band (0.05) and model_delay (2 ps) at every corner, and the planted fault ``tests/faults/model_cgs_doubled.patch`` on model_y11. Under the fault model_y11 reads 100.9 % while model_agreement reads 0.482 dB, and with the lag removed model_y21 reads 7.98 % (``signoff sim``, model against the extracted core, tt).
   * - M2
     - ``meas/modelmeas.py``, which computes the figure that the locked row judges, had no known-answer test. With the error computed as model minus model the tests still passed.
     - moderate
     - Known-answer tests on generated cases.
     - ``tests/test_modelmeas.py`` on the cases written by ``tests/cases/model/generate.py``: known S21, Y, S11 and delay errors in both orders, a garbled file and a cell that is off must fail. Eight deliberate slips in a scratch copy of the measurement (model minus model, a signed maximum, the wrong normalisation, a flipped lag sign and others) each failed at least one test.
   * - M3
     - ``model/distamp_model.spice`` retyped the lines, terminations and vgb capacitors of the amplifier, so raising the inner line capacitances by 10 % in the product alone still passed the row.
     - moderate
     - One subcircuit of the passive network.
     - ``ip/distamp_network.spice`` (distamp_network and distamp_ends), used by ``distamp_analog``, the model amplifier, the lumped amplifier and the core's DC bench.
   * - F1
     - S21 fell 2.29 to 2.65 dB from 0.1 to 3 GHz, and the PRBS7 eye at 2.5 Gb/s opened 61 to 67 % of the swing with 17.7 to 18.8 ps of jitter. Corrected in the plan's review (V2, V3): the shelf is mostly the vgb network, which also cancels the bench's delay, and the bench's AC coupling closes the eye.
     - moderate
     - The trade was swept and set, and the eye is judged against an ideal amplifier through the same networks. The datasheet states the shelf and the AC-coupling penalty.
     - The sparam bench's flat_db figure with its known answers in ``tests/test_rfmeas.py``, the sweep (``make sweep``, recorded in ``doc/lines.rst``), and the eye record with its references (``make eye``, ``doc/eye.rst``).
   * - F2
     - signoff reports every analog row "met on the schematic", because the cascode bias, a listed cell, has no layout. The terminations, decoupling and sequencer are not drawn either.
     - moderate
     - Draw them.
     - The cascode bias, the termination, the decoupling and the routed sequencer are drawn, each with its own configuration (``signoff/cascode_bias.toml``, ``signoff/termination.toml``, ``signoff/decoupling.toml``, ``signoff/distamp_seq.toml``), and their layout keys in ``signoff/distamp.toml`` put every row on their extractions. In the whole run of ``signoff/distamp.toml`` every analog row reads met, with no row on the schematic, and signoff's notes name no block simulated from its netlist for want of a layout. The line sections stay RLC ladders outside the drawn blocks.
   * - F3
     - Passives crossing: with ss devices and low passives at 85 C, the 27 C trim code left both terminations 5 % high, 29.3 ps.
     - serious
     - A half-unit fourth bit and a 47.8 ohm target.
     - Row group_delay_ss_lowrc_hot of ``crossings/crossings.toml``.
   * - V1
     - A drain-termination network of the vgb network's kind worsens flatness to 3.85 dB, group-delay variation to 36 ps at tt and S22 to -8.7 dB, and leaves the drain line no DC path during the trim reading, so every code reads about 2.3 kohm and the search keeps an arbitrary code without voiding the run.
     - serious
     - Option dropped. The sweep changed only the gate side and the line ends, and Rd stays the drain line's only DC path while the trim is read.
     - The trim search's rd_ohm at every corner in every deck, and the locked rows.
   * - V2
     - Flatness and group delay are set by the same part. A plain 50 ohm gate termination is flat to 0.87 dB but gives 34.7 ps, and a 1.5 dB flatness row would break the locked 25 ps.
     - serious
     - No flatness row at a fixed value. The vgb capacitance, the replica's resistance and the end sections were swept at five corners with the searched code, and the point with the largest least margin on the locked rows was set: 44.5 pF, which raises the least margin, as a fraction of each limit, from 0.111 (S11 at ff_hot, -7.78 dB) to 0.227 (group-delay variation at ss_hot, 19.3 ps), with S11 at -8.60 dB and flatness 2.21 dB at the worst corner. A code held one step off now fails the group-delay row (28.7 ps at ss_hot), which the search does not choose.
     - The sweep's record in ``doc/lines.rst`` (``make sweep``, extracted core), and rows group_delay, s11 and s21_1ghz at every corner.
   * - V3
     - The bench's 10 MHz coupling closes an ideal flat amplifier's PRBS7 eye to about 56 % with about 20 ps of jitter, so an eye target of 80 % and 10 ps is set by the bench, not by the amplifier.
     - serious
     - The eye bench also runs an ideal amplifier of the same 1 GHz gain through the same networks, and the model amplifier with the DC blocks and choke replaced by ideal bias tees. The datasheet states the AC-coupling penalty.
     - The eye record at five corners (``make eye``, model amplifier, ``doc/eye.rst``).
   * - V4
     - Power of at most 30 mW and S21 of at least 10 dB exclude each other with the lines fixed, since 16.7 mA against 20 mA costs 5 to 9 % of gm and ss_hot would read 9.3 to 9.7 dB.
     - moderate
     - 10 dB is kept at the present power. 30 mW becomes a low-power mode at the 9 dB stretch row.
     - The lp pin switches 4 of the 18 mirror units that feed the replica. Rows power_low_power (at most 30 mW at tt with gain_lo low and high), s21_low_power_tt (at least 9 dB) and the low-power match, bandwidth, delay and stability rows at every corner, in ``signoff/distamp.toml``.
   * - V5
     - Resistance extracted only for a DC spread row at tt misses what hits all cells alike. About 0.94 ohm of cut resistance in each source costs 3.5 % of gm (-0.31 dB) and reads 0 % spread. At ff_hot a column carries 5.28 mA, 21.1 mA in all, above the 5 mA and 20 mA that the plan sized the metal for.
     - serious
     - Size every path for ff_hot plus 3 %, 5.5 mA a column and 22 mA in all. The core's resistance-extracted configuration holds each cell's current, vgb and cell 1's Re(Y21) at 1 GHz within 2 % of the schematic core's, at tt and ff_hot.
     - Every path is sized for 5.5 mA a column and the strap for 22 mA (``doc/layout.rst``, Ground and current paths). The rows of ``signoff/distamp_core.toml`` hold each cell's current, vgb and cell 1's Re(Y21) within 2 % of the schematic core at tt and ff_hot, on the core's extraction with resistance, with bounds from the recorded run ``signoff sim signoff/distamp_core.toml core_dc --corner tt,ff_hot --schematic``. The drawn source path costs Re(Y21) 1.68 % at tt, of which the strap, vias, mcon and metal1 were measured one layer at a time.
   * - V6
     - A decoupling block's row of "within 10 % of its design value" would fail at ss and ff for a perfect drawing, because the kit's MIM density moves by +11.6 % and -11.1 %.
     - moderate
     - Compare the extraction with the schematic at the same corner.
     - Rows cvgb_CORNER and cvcas_CORNER of ``signoff/decoupling.toml`` at tt, ss_hot and ff_cold: the extraction within 3 % of the schematic's capacitance at 1 MHz at the same corner, with bounds from a recorded schematic run (``doc/layout.rst``, section Decoupling).

Review of the plan for the modes and the limiting stage
-------------------------------------------------------

The plan for the two modes, the shorter wake-up and the limiting output stage was given with the specification, the locked limits and the built netlists to one reviewer who had no part in it, working by reading, hand calculation and operating-point and AC runs of single kit devices. W3 and W4 concern the modes, which are built. W1, W2, W5 and W6 concern the limiting stage and the receiver chain, which are not built yet.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Three limiter stages of 8 dB give 23.2 dB at 1 GHz at tt and 21.2 dB at ff_hot, and the driver's input takes the cascade to 1.4 to 2.1 GHz at ss_hot.
     - serious
     - Four stages of about 8 dB, or three of about 9.5 dB with a pre-driver, judged on the driver as load. The limiter's power row is 40 mW.
     - Not built yet. The limiter's gain and bandwidth rows at every corner will cover it.
   * - W2
     - A CML driver with an 8 mA tail gives 372 to 400 mVpp over the corners and switches only 92 to 97 % of its tail, so it does not limit at 10 mVpp in.
     - serious
     - A tail of at least 10 mA or one set as V/R from the back-termination's own resistor, about 500 mVpp at tt.
     - Not built yet. The swing row at every corner and the chain's eye at 10 mVpp will cover it.
   * - W3
     - The vgb hold ran 100 uA in one finger against 112.5 uA a finger in the replica, so vgb woke about 16 mV low, and with lp_en cleared in power-down the hold could not follow the mode. The drain line of a chain moves 4.2 V for each volt of vgb.
     - moderate
     - The hold runs at the replica's current density in each mode (a 3.8 um device in high power and a 4.9 um device in lp) and is chosen by the lp pin itself in power-down. The threshold's release on the drain line's settled DC belongs to the chain.
     - Row vgb_wake_error of ``signoff/distamp.toml`` (vgb held less vgb awake, at most 16 mV either way, in each power mode at every corner) and the core's hold_dc bench (``doc/layout.rst``, vgb hold). The chain deck's DC error at release is not built yet.
   * - W4
     - In low gain the main cascode's vgs falls about 57 mV, so the common-source device's vds rises and its current grows about 4 %, which the replica does not see. lp at 3.4 mA with gain_lo then reads 30.1 mW, and replica fingers alone give 30.7 mW or 8.9 dB.
     - moderate
     - lp switches mirror units in the mirror's gate path, 14 of 18 kept on, and the power row holds lp with gain_lo too.
     - Row power_low_power at tt with gain_lo low and high (28.70 and 29.51 mW, ``signoff sim signoff/distamp.toml wake --corner tt --samples 0 --at lp=1 --at gain_lo=0,1``, extracted blocks).
   * - W5
     - The limiter's input common mode spans 1.24 V (ss_hot, high gain) to 1.70 V (ff_cold, low gain with lp), and stage 1's tail has about 0.29 V at ss_hot.
     - moderate
     - Stage 1 and the detectors are designed for 1.2 to 1.75 V.
     - Not built yet. The chain's rows in each mode at every corner will cover it.
   * - W6
     - The chain's trim search has no pin, because out is internal to distamp_rx, and Rt in parallel would spoil the 1 mA reading of Rd.
     - moderate
     - A test pin at the drain line's far end, and Rt switched off while pd is high.
     - Not built yet. The chain decks' trim_code and rd_ohm will cover it.

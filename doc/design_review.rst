Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand calculation and small numerical models of the lines, cells and bench, without circuit simulation. The findings below were fixed in the plan before design began. A second reading of the plan and the specification added cases S1 to S4, also found without simulation.

Each row names the test or the signoff row that covers the case. "Not yet covered" means that the part which covers it is not built yet, and the part stands in ``signoff/pending``.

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
     - Both terminations are trimmed by one shared 3-bit code in steps of about 4.5 %, with the switches at the cold ends. The code is found from a DC reading of a termination, as a tester would set fuses.
     - Not yet covered. The trim code is held at its nominal value. Row group_delay at every corner once the trim search is built, and a crossings run with the terminations 3 % off.
   * - 2
     - The group-delay budget left out the bench's DC blocks and choke (about 18 ps) and the line loss (Q of 2.5 at 0.5 GHz, about 20 ps). A stiff vgb allowed 24 to 37 ps at tt, and S11 at 0.1 GHz was only -7.6 dB at ss_hot.
     - serious
     - The vgb network is a designed value of about 32 pF within 10 % behind a replica of about 64 ohm, which matches the lossy lines and cancels most of the bench delay. Both terms are in the budget.
     - Rows group_delay and s11 at every corner. The crossings run with the vgb capacitance 10 % off is not yet run.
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
     - Row wake_up. The sequencer's self-checking bench, which checks that cas_pre is never high while cas_en is low, is not yet built.
   * - 7
     - With pd low at power-on, the sequencer starts in an arbitrary state and can assert ready about 75 ns before the output settles.
     - moderate
     - pd must be high from power-on until vdd and the clock are stable. Unused state codes return to idle.
     - Not yet covered. The reset test (unknown start with pd low, then every output known and low once pd rises) comes with the sequencer's bench.
   * - 8
     - The leakage fallback (vgb pulled low in power-down and recharged at wake-up) cannot recharge the gate line in time from a 2 mA replica, giving about 135 ns.
     - moderate
     - The fallback was dropped. vgb is held by the reference current in power-down.
     - Row pd_current at ff_hot, row wake_up.
   * - 9
     - A configuration of kind models has no DRC, LVS or extraction check, so the drawn core would never be checked and a layout fault would catch nothing.
     - serious as stated
     - Partly taken. Every locked row stays in the configuration of kind models, which gets the core's layout once it is drawn. The drawn core gets a configuration of kind analog of its own, which runs DRC, LVS and extraction and holds the layout fault.
     - Not yet covered. The core is not drawn yet.
   * - 10
     - With the clock gated by pd, a rising clock edge at the moment of release is captured, so releasing pd just after a rising edge reads about 5 ns faster than the worst case.
     - moderate
     - The wake bench releases pd 0.2 ns after a falling clock edge.
     - Row wake_up. The crossings run that sweeps the release phase over one cycle is not yet run.
   * - S1
     - Supply, clock and iref start with pd high, and pd falls 200 ns later. In power-down only the 100 uA reference charges vgb, and the 159 pF input block and the 32 pF vgb capacitor need about 1.3 us for 0.7 V. vgb is still low when bias_en rises, the tone settles well after 100 ns, and ready rises at its count anyway. Stopping iref in power-down does the same.
     - serious
     - The case held: with pd released 200 ns after the supply, the tone came within 1 dB only 137 ns after release at tt, while ready rose at 75 ns (the power_on deck with the release moved to 215.2 ns, run once with signoff sim at tt on the schematic). pd must stay high for at least 3 us after power-on with iref flowing, and iref must stay on in power-down. With 3 us the tone settles in 56 ns at tt and 85 ns at ss_cold (power_on bench, signoff sim, schematic).
     - Project row wake_power_on at tt and ss_cold, from ``benches/power_on.sp``, which starts from zero supply. The datasheet that states the rule is not yet written.
   * - S2
     - The trim code was to be found from a replica termination or from Rg itself, neither of which is a pin of distamp. Probed from ``in``, Rg appears in series with the line and the replica's 1/gm, so a 10 ohm error in 1/gm reads as about four codes, or about 47 ps of extra delay variation.
     - serious
     - The code is found from pins only, from ``out`` to vdd in power-down with the choke disconnected, less the drain line's resistance, in every deck and in the datasheet.
     - Not yet covered. The rule is part of the trim search entry in ``signoff/pending``.
   * - S3
     - The bandwidth was referred to S21 at 1 GHz, where the gain is already 2 to 3 dB below its value at 0.1 GHz, so the row could pass with the response more than 3 dB down at 3 GHz from the passband.
     - moderate
     - ``meas/rfmeas.py`` refers the bandwidth to the highest S21 at or above 0.1 GHz. With the trim at its nominal code the row then misses at ss_hot (1.30 GHz), and with code 7, which the trim search would set there, it reads 8.51 GHz (sparam bench with signoff sim at ss_hot, schematic).
     - Row bandwidth, and the peaking case in ``tests/test_rfmeas.py``.
   * - S4
     - A deck that finds the trim code at the corner's own temperature gives ss_hot and ss_cold different codes for one part, which hides about 8 ps of delay variation.
     - moderate
     - The code is always found at 27 C, in a separate run where needed, and then held at the corner's temperature.
     - Not yet covered. The rule is part of the trim search entry in ``signoff/pending``.

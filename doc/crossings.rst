Crossings
=========

The specification's corners pair slow devices with high resistors and capacitors at 1.71 V and fast devices with low ones at 1.89 V. The crossings run each block's shortest bench once, outside CI, at the other combinations that the specification's ranges allow, and at off-design cases of the trimmed terminations and the vgb capacitor. The figures of the supply, passives and off-design cases come from the schematic of the core (the cells' SPICE with estimated wire loads, before the core was drawn), with the trim code found by the search in ``benches/trim.spice`` unless a case holds it. The release-phase section says for each of its tables whether it comes from the schematic or the extracted core.

.. list-table:: Blocks and their benches
   :header-rows: 1

   * - Block
     - Bench
   * - gain cells, lines and terminations
     - sparam, lines
   * - bias mirror in power-down
     - pd
   * - cascode bias and sequencer
     - wake

Running
-------

``make crossings`` runs every case through ``crossings/cases.tcl``, one ``signoff sim`` for each case and corner with the four benches on three cores, for example::

   signoff sim signoff/distamp.toml sparam lines pd wake --corner ss_cold --samples 0 -j 3 --out build/run/ss_cold --at vdd=1.89

It is never run by CI. The whole set took 24 minutes. ``tclsh crossings/cases.tcl CASE ...`` runs some cases alone. Each case works in its own copy of the project under ``build/crossings/CASE``, where the off-design cases edit the copy, and its figures and every row that is not met are written to ``build/crossings/CASE.txt``. Because ``--corner`` replaces each row's own corners, every row is judged at every corner of this page, including the rows that the specification sets at one corner (bandwidth, power, power-down current and the lines comparison).

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Corners
     - How it is made
   * - supply
     - ss_cold at 1.89 V, ff_hot at 1.71 V
     - ``--at vdd=1.89`` and ``--at vdd=1.71`` on ``signoff/distamp.toml``
   * - passives
     - ss devices with low resistors and capacitors, ff devices with high ones, each at 85 C and -20 C
     - the corners of ``crossings/crossings.toml`` (ss at 1.71 V, ff at 1.89 V), which includes ``signoff/distamp.toml`` and adds only these corners
   * - nominal
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - the design unchanged, the reference for the cases below
   * - rg_high, rg_low
     - the five corners
     - every res_high_po length in Rg (of ``distamp_analog`` and ``distamp_lumped``) changed for 3 % more or less resistance
   * - rd_high, rd_low
     - the five corners
     - the same on Rd, with the code held by ``--at trim_force=N`` at the one that the nominal case found, because the search reads Rd and would otherwise absorb the change
   * - cvgb_high, cvgb_low
     - the five corners
     - the length of every vgb MIM unit of the decoupling changed for 10 % more or less capacitance

A res_high_po unit is about 0.96 um of head resistance plus a body of l + 0.247 um, so a change of d in resistance needs l (1 + d) + 1.205 d. The switches are not scaled, so the readings of Rd come out 2.85 to 2.96 % off its nominal value at the same code. A MIM unit is ca (w + 0.15) (l + 0.15), so the vgb change is exact.

The termination and the decoupling are drawn, and a run simulates their extractions, so an edit to their netlists changes nothing that is simulated. Each off-design case therefore writes a renamed copy of the block's schematic (termination_off or decoupling_off) into ``ip/distamp_network.spice`` and points the one instance at it. That instance is simulated as its netlist, while every other block stays extracted. In a copy with Rd 3 % high, code 4 at tt reads 51.11 ohm against 49.67 ohm on the design (``signoff sim signoff/distamp.toml sparam --corner tt --samples 0 --at trim_force=4`` in the copy).

Results
-------

.. csv-table:: Small signal (sparam and lines benches). Rd is the search's reading at 27 C
   :header: Case, Corner, Code, Rd (ohm), S21 1 GHz (dB), -3 dB (GHz), GDV (ps), S11 max (dB), S22 max (dB), K min, delta max, saved on lumped (ps)

   supply, "ss_cold at 1.89 V", 7, 49.28, 11.24, 8.66, 7.6, -8.63, -20.9, 6.17, 0.585, 4.06
   supply, "ff_hot at 1.71 V", 1, 49.43, 10.03, 8.45, 7.7, -7.69, -21.1, 4.75, 0.587, 1.00
   passives, ss_lowrc_hot, 1, 48.80, 9.94, 8.48, 7.6, -7.71, -19.8, 7.09, 0.588, 1.88
   passives, ss_lowrc_cold, 1, 48.80, 10.72, 8.61, 10.4, -7.98, -21.4, 5.93, 0.582, 3.15
   passives, ff_highrc_hot, 7, 49.60, 10.58, 8.58, 5.9, -8.39, -20.7, 4.78, 0.589, 5.20
   passives, ff_highrc_cold, 7, 49.60, 11.61, 8.67, 7.8, -8.69, -22.3, 4.24, 0.582, 4.26
   nominal, tt, 4, 49.67, 10.82, 8.56, 1.9, -8.20, -20.6, 5.36, 0.585, 4.72
   nominal, ss_hot, 7, 49.57, 10.23, 8.51, 10.2, -8.27, -19.2, 7.70, 0.593, 4.09
   nominal, ss_cold, 7, 49.57, 11.04, 8.56, 8.5, -8.35, -20.6, 6.56, 0.587, 4.95
   nominal, ff_hot, 1, 49.38, 10.36, 8.49, 7.4, -7.76, -21.0, 4.61, 0.585, 1.18
   nominal, ff_cold, 1, 49.38, 11.40, 8.67, 10.8, -8.12, -22.9, 4.01, 0.579, 3.11
   rg_high, tt, 4, 49.67, 10.85, 8.53, 3.6, -8.12, -20.6, 5.39, 0.585, 3.67
   rg_high, ss_hot, 7, 49.57, 10.26, 8.48, 14.2, -8.19, -19.2, 7.72, 0.593, 4.21
   rg_high, ss_cold, 7, 49.57, 11.07, 8.53, 12.3, -8.27, -20.6, 6.58, 0.587, 3.87
   rg_high, ff_hot, 1, 49.38, 10.40, 8.46, 9.0, -7.69, -21.0, 4.64, 0.586, 0.22
   rg_high, ff_cold, 1, 49.38, 11.44, 8.64, 7.3, -8.04, -22.9, 4.03, 0.579, 2.75
   rg_low, tt, 4, 49.67, 10.79, 8.59, 5.7, -8.27, -20.6, 5.34, 0.585, 5.33
   rg_low, ss_hot, 7, 49.57, 10.20, 8.54, 6.8, -8.34, -19.2, 7.68, 0.593, 4.85
   rg_low, ss_cold, 7, 49.57, 11.00, 8.59, 5.2, -8.43, -20.6, 6.54, 0.586, 5.62
   rg_low, ff_hot, 1, 49.38, 10.33, 8.52, 7.2, -7.83, -21.0, 4.59, 0.585, 2.11
   rg_low, ff_cold, 1, 49.38, 11.37, 8.70, 14.9, -8.20, -22.9, 3.98, 0.578, 3.08
   rd_high, tt, 4, 51.11, 10.84, 8.52, 2.7, -8.20, -19.7, 5.41, 0.586, 3.65
   rd_high, ss_hot, 7, 50.98, 10.26, 8.47, 13.0, -8.27, -18.4, 7.74, 0.594, 4.19
   rd_high, ss_cold, 7, 50.98, 11.06, 8.51, 11.2, -8.35, -19.8, 6.60, 0.587, 3.72
   rd_high, ff_hot, 1, 50.84, 10.39, 8.44, 8.9, -7.76, -20.1, 4.66, 0.586, 0.18
   rd_high, ff_cold, 1, 50.84, 11.42, 8.62, 8.8, -8.12, -21.8, 4.05, 0.579, 2.63
   rd_low, tt, 4, 48.22, 10.80, 8.61, 4.1, -8.20, -21.5, 5.31, 0.584, 5.53
   rd_low, ss_hot, 7, 48.15, 10.21, 8.55, 7.7, -8.27, -20.0, 7.66, 0.592, 4.66
   rd_low, ss_cold, 7, 48.15, 11.01, 8.61, 6.1, -8.35, -21.5, 6.51, 0.586, 5.37
   rd_low, ff_hot, 1, 47.92, 10.34, 8.55, 6.1, -7.76, -22.1, 4.57, 0.585, 2.18
   rd_low, ff_cold, 1, 47.92, 11.38, 8.73, 13.1, -8.12, -24.1, 3.96, 0.578, 3.33
   cvgb_high, tt, 4, 49.67, 10.84, 8.60, 1.8, -8.43, -20.6, 5.36, 0.586, 5.25
   cvgb_high, ss_hot, 7, 49.57, 10.25, 8.54, 12.6, -8.54, -19.2, 7.70, 0.595, 3.91
   cvgb_high, ss_cold, 7, 49.57, 11.05, 8.59, 10.8, -8.60, -20.6, 6.56, 0.588, 4.58
   cvgb_high, ff_hot, 1, 49.38, 10.39, 8.53, 6.8, -7.97, -21.0, 4.61, 0.587, 1.78
   cvgb_high, ff_cold, 1, 49.38, 11.43, 8.70, 8.2, -8.31, -22.9, 4.00, 0.580, 3.81
   cvgb_low, tt, 4, 49.67, 10.79, 8.52, 4.8, -7.97, -20.6, 5.36, 0.583, 4.04
   cvgb_low, ss_hot, 7, 49.57, 10.21, 8.47, 7.5, -7.99, -19.2, 7.70, 0.591, 3.87
   cvgb_low, ss_cold, 7, 49.57, 11.01, 8.52, 5.8, -8.09, -20.6, 6.56, 0.585, 4.43
   cvgb_low, ff_hot, 1, 49.38, 10.34, 8.45, 8.3, -7.55, -21.0, 4.61, 0.584, 0.41
   cvgb_low, ff_cold, 1, 49.38, 11.37, 8.63, 13.5, -7.94, -22.9, 4.01, 0.577, 2.22

.. csv-table:: Power-down and wake-up (pd and wake benches)
   :header: Case, Corner, pd current (uA), turn-off (ns), drain peak (V), wake-up (ns), tone gain (dB), power (mW)

   supply, "ss_cold at 1.89 V", 0.0073, 478, 1.919, 75.3, 11.16, 37.5
   supply, "ff_hot at 1.71 V", 0.168, 399, 1.740, 75.2, 9.95, 35.3
   passives, ss_lowrc_hot, 0.0142, 378, 1.747, 75.4, 9.86, 33.4
   passives, ss_lowrc_cold, 0.00598, 320, 1.757, 75.4, 10.63, 32.0
   passives, ff_highrc_hot, 0.551, 632, 1.908, 75.2, 10.51, 41.3
   passives, ff_highrc_cold, 0.0112, 510, 1.913, 75.2, 11.53, 39.6
   nominal, tt, 0.00916, 437, 1.831, 75.2, 10.74, 36.0
   nominal, ss_hot, 0.0229, 614, 1.732, 75.4, 10.14, 33.4
   nominal, ss_cold, 0.00652, 515, 1.738, 75.4, 10.95, 32.0
   nominal, ff_hot, 0.225, 383, 1.920, 75.2, 10.29, 41.3
   nominal, ff_cold, 0.0101, 309, 1.928, 75.2, 11.32, 39.5
   rg_high, tt, 0.00916, 437, 1.831, 75.2, 10.77, 36.0
   rg_high, ss_hot, 0.0229, 614, 1.732, 75.4, 10.17, 33.4
   rg_high, ss_cold, 0.00652, 515, 1.738, 75.4, 10.98, 32.0
   rg_high, ff_hot, 0.225, 383, 1.920, 75.2, 10.32, 41.3
   rg_high, ff_cold, 0.0101, 309, 1.928, 75.2, 11.35, 39.5
   rg_low, tt, 0.00916, 437, 1.831, 75.2, 10.70, 36.0
   rg_low, ss_hot, 0.0229, 614, 1.732, 75.4, 10.11, 33.4
   rg_low, ss_cold, 0.00652, 515, 1.738, 75.4, 10.91, 32.0
   rg_low, ff_hot, 0.225, 383, 1.920, 75.2, 10.25, 41.3
   rg_low, ff_cold, 0.0101, 309, 1.928, 75.2, 11.29, 39.5
   rd_high, tt, 0.00916, 437, 1.831, 75.2, 10.76, 36.0
   rd_high, ss_hot, 0.0229, 614, 1.732, 75.4, 10.16, 33.4
   rd_high, ss_cold, 0.00652, 515, 1.738, 75.4, 10.97, 32.0
   rd_high, ff_hot, 0.225, 383, 1.920, 75.2, 10.31, 41.3
   rd_high, ff_cold, 0.0101, 309, 1.928, 75.2, 11.34, 39.5
   rd_low, tt, 0.00916, 437, 1.830, 75.2, 10.71, 36.0
   rd_low, ss_hot, 0.0229, 614, 1.732, 75.4, 10.12, 33.4
   rd_low, ss_cold, 0.00652, 515, 1.738, 75.4, 10.92, 32.0
   rd_low, ff_hot, 0.225, 383, 1.920, 75.2, 10.26, 41.3
   rd_low, ff_cold, 0.0101, 309, 1.928, 75.2, 11.30, 39.5
   cvgb_high, tt, 0.00916, 437, 1.831, 75.2, 10.76, 36.0
   cvgb_high, ss_hot, 0.0229, 614, 1.732, 75.4, 10.16, 33.4
   cvgb_high, ss_cold, 0.00652, 515, 1.738, 75.4, 10.96, 32.0
   cvgb_high, ff_hot, 0.225, 383, 1.920, 75.2, 10.31, 41.3
   cvgb_high, ff_cold, 0.0101, 309, 1.928, 75.2, 11.34, 39.5
   cvgb_low, tt, 0.00916, 437, 1.831, 75.2, 10.71, 36.0
   cvgb_low, ss_hot, 0.0229, 614, 1.732, 75.4, 10.12, 33.4
   cvgb_low, ss_cold, 0.00652, 515, 1.738, 75.4, 10.92, 32.0
   cvgb_low, ff_hot, 0.225, 383, 1.920, 75.2, 10.26, 41.3
   cvgb_low, ff_cold, 0.01, 309, 1.928, 75.2, 11.29, 39.5

Every row holds in every run above except lines_beat_lumped at ff_hot in three off-design cases, where the lines save 0.22 ps (rg_high), 0.18 ps (rd_high) and 0.41 ps (cvgb_low) against the specification's 1 ps. That row is the specification's at tt only, where every case holds with at least 3.65 ps. At ff_hot the lines save only 1.18 ps on the design and 1.00 ps at 1.71 V, so the comparison has no margin at the fast corners. The largest group-delay variation over all crossings is 14.9 ps (Rg 3 % low at ff_cold), 10.1 ps inside the 25 ps limit. The least S11 margin is 0.45 dB (cvgb_low at ff_hot, -7.55 dB). The drain peak stays at or below 1.928 V and the turn-off at or below 632 ns.

First run
---------

The first ``make crossings`` run, with the pd bench reading its idle current 540 ns after pd rose, was stopped after rg_high at ss_hot. Its small-signal and wake figures equal those above. The pd bench missed pd_current at ss_hot (82.8 uA, nominal and rg_high) and with ff devices and high passives at 85 C (753 uA), because the cells were still turning off. With ss devices and low passives at -20 C, signoff refused 0.0049 uA as a figure that seemed not to be in uA. The idle window now starts 900 ns after pd rises, the bench prints the turn-off time, which the project row pd_turn_off holds to at most 800 ns at every corner, and the pd bench lists ``pd_current_ua`` as printed as it is. The failure is kept among the design failures, under trim search and crossings.

Supply case on the extracted core
---------------------------------

Once the core was drawn, the supply case was run again with the extracted core, which the case copies now carry (``tclsh crossings/cases.tcl supply``, 3 min on three cores).

.. csv-table:: Supply case, extracted core
   :header: Corner, Code, Rd (ohm), S21 1 GHz (dB), -3 dB (GHz), GDV (ps), S11 max (dB), saved on lumped (ps), pd current (uA), turn-off (ns), drain peak (V), wake (ns)

   "ss_cold at 1.89 V", 7, 49.28, 11.16, 8.59, 6.5, -8.63, 4.07, 0.008, 489, 1.925, 75.64
   "ff_hot at 1.71 V", 1, 49.43, 10.03, 8.33, 8.5, -7.71, 0.56, 0.171, 412, 1.743, 75.56

Every row holds in both runs except lines_beat_lumped at ff_hot and 1.71 V, where the lines save 0.56 ps (1.00 ps on the schematic). That row is the specification's at tt only, where the whole sign-off run on the extracted core gives 4.15 ps, so the case stays listed in ``signoff/pending``. The other cases have not been run on the extracted core.

Supply case on the final circuit
--------------------------------

With the vgb capacitor at 44.5 pF, the cell model's lag and the cascode interlock in the design, the supply case was run once more on the extracted core (``tclsh crossings/cases.tcl supply``, 2 min 54 s on three cores). Every row holds in both runs, lines_beat_lumped included. The larger vgb capacitor raises the group-delay variation of both ladders, and the line amplifier's advantage at ff_hot and 1.71 V grows to 2.20 ps. The other cases, the terminations 3 % off their code and the vgb capacitor 10 % off, have not been run on the final circuit.

.. csv-table:: Supply case, final circuit, extracted core
   :header: Corner, Code, Rd (ohm), S21 1 GHz (dB), -3 dB (GHz), GDV (ps), S11 max (dB), saved on lumped (ps), pd current (uA), turn-off (ns), drain peak (V), wake (ns)

   "ss_cold at 1.89 V", 7, 49.28, 11.23, 8.60, 8.8, -9.60, 3.90, 0.008, 489, 1.918, 75.64
   "ff_hot at 1.71 V", 1, 49.43, 10.10, 8.47, 12.5, -8.55, 2.20, 0.171, 412, 1.738, 75.56

Release phase of pd
-------------------

pd is asynchronous to the clock. While pd is high, the sequencer's and2b gate holds the gated clock low and pd holds every flop in reset. Once pd falls, the gated clock follows the clock, and two synchronizer flops take up a clock edge that races the release. A release while the clock is high lets the gate pass the rest of that high half as a pulse, which the synchronizer may or may not count.

The sweep releases pd at phases over one whole clock cycle in the wake deck (``benches/wake.sp``) and reads the tone and ready at each. The deck parameter ``release`` is the time at which pd's 100 ps fall starts. The clock's midpoints are at 0.05 ns + k 10 ns (rising) and 5.05 ns + k 10 ns (falling), so pd's midpoint meets the clock's falling midpoint at release = 15.00 ns and its rising midpoint at release = 20.00 ns. The phase in the table below is release - 15.00 ns. The cycle from 14.50 to 24.50 ns is covered in 0.05 ns steps within 0.5 ns of both edges and in 0.5 ns steps elsewhere, 56 releases a corner.

The sweep is run by hand, never in CI, with ``make crossings-release``, which calls ``tclsh crossings/release_sweep.tcl`` (corners may be named as arguments, all five by default). For each corner it runs::

   signoff sim signoff/distamp.toml wake --corner CORNER --samples 0 -j 1 \
       --at release=14.50n,14.55n,...,24.00n --out build/crossings/release/CORNER

and prints wake_ns, ready_ns and tone_ns for every release, then the slowest release of each corner and of all corners. A release that gives no figures is listed as failed and makes the script exit with an error. Given ``--schematic`` as its first argument, the script passes it to every run, so that every block is simulated as its schematic.

The sweep was run before the trim search and the drawn core were in the design, and before the present sequence (its ready rose at the eighth counted edge), so every figure in its tables is from the schematic (the cells' SPICE with estimated wire loads) with the trim code at its nominal 4, from one run of the script at each of tt, ss_hot, ss_cold, ff_hot and ff_cold (``tclsh crossings/release_sweep.tcl CORNER``, which ``make crossings-release`` runs for all five), 280 runs in all. Every run gave its figures. No phase stopped the sequencer or lost a clock edge, and every wake-up met the 100 ns limit, so the sequencer is unchanged.

.. list-table:: Release phase at each corner
   :header-rows: 1

   * - Corner
     - Fastest wake_ns
     - Slowest wake_ns
     - Slowest release
     - Last release counted before the falling edge
     - wake_ns, releases 19.50 to 20.50 ns
   * - tt
     - 65.64
     - 75.59
     - 14.85 ns
     - 14.80 ns
     - 69.94 to 70.94
   * - ss_hot
     - 65.89
     - 75.84
     - 14.75 ns
     - 14.70 ns
     - 70.09 to 71.09
   * - ss_cold
     - 65.90
     - 75.85
     - 14.75 ns
     - 14.70 ns
     - 70.10 to 71.10
   * - ff_hot
     - 65.58
     - 75.53
     - 14.85 ns
     - 14.80 ns
     - 69.88 to 70.88
   * - ff_cold
     - 65.57
     - 75.52
     - 14.85 ns
     - 14.80 ns
     - 69.87 to 70.87

Across the rising edge, ready came at the same time for every release from 19.50 to 20.50 ns at each corner, so wake_ns falls steadily with the release and no edge is lost. The wake-up is slowest just before the falling edge. A release there lets the gate pass a pulse that ends at the falling edge, and a pulse of 0.20 ns (tt and ff) or 0.30 ns (ss) at pd's midpoint is counted, while a shorter one is not. Past that point the count waits for the next rising edge, so ready comes about 10 ns later than for a release 0.05 ns earlier. The slowest phase is therefore the first release whose pulse is not counted, 0.25 ns before the falling edge at ss and 0.15 ns before it at tt and ff. Because that point lies somewhere inside one 0.05 ns step, the slowest wake-up over a continuous phase can be up to 0.05 ns longer than the table shows.

Two runs in 0.01 ns steps inside those steps found the point and no slower wake-up beyond it (``signoff sim signoff/distamp.toml wake --corner CORNER --samples 0 -j 1 --at release=...``, schematic). Each release gave either the counted or the uncounted timing, never one in between.

.. list-table:: Releases in 0.01 ns steps
   :header-rows: 1

   * - Corner
     - Release (ns)
     - wake_ns
     - ready_ns
     - tone_ns
   * - ss_cold
     - 14.71
     - 65.89
     - 65.89
     - 49.24
   * - ss_cold
     - 14.72
     - 65.88
     - 65.88
     - 49.23
   * - ss_cold
     - 14.73
     - 75.87
     - 75.87
     - 59.22
   * - ss_cold
     - 14.74
     - 75.86
     - 75.86
     - 59.21
   * - tt
     - 14.81
     - 75.63
     - 75.63
     - 53.14
   * - tt
     - 14.82
     - 75.62
     - 75.62
     - 53.13
   * - tt
     - 14.83
     - 75.61
     - 75.61
     - 53.12
   * - tt
     - 14.84
     - 75.60
     - 75.60
     - 53.11

wake_ns equals ready_ns at every release and corner. The tone comes within 1 dB of its final amplitude 16.6 ns (ss_cold) to 24.4 ns (ff) before ready rises, and it moves with the count by the same 10 ns.

The slowest release of the sweep is 14.75 ns at ss (75.85 ns at ss_cold), but at tt and ff that release is counted and those corners read about 10 ns faster than their own slowest phase, and at ss_cold it lies only 0.02 to 0.03 ns past the point where the pulse stops being counted. The release 14.85 ns is on the slow side of that point at every corner (75.52 to 75.75 ns), within 0.12 ns of each corner's slowest release. The wake deck therefore releases pd at 14.85 ns by default, and the power_on deck at the same phase, 3014.85 ns, so that the rows wake_up and wake_power_on judge the slow path at every corner. In the whole ``signoff run signoff/distamp.toml`` on the extracted core, wake_up reads 75.52 to 75.75 ns over the five corners (slowest at ss_cold), and wake_power_on 75.59 ns at tt and 85.10 ns at ss_cold.

The trim search and the drawn core came into the design after the sweep. The release timing is set by the sequencer on the kit's cells, which did not change, and the runs below on the merged design give ready within 0.01 ns of the sweep at every corner. The tone comes within 1 dB 1.0 ns later at tt than in the sweep and at the same time elsewhere.

.. list-table:: wake_ns (tone_ns) after the merge, by release in ns (signoff sim, extracted core, searched code)
   :header-rows: 1

   * - Corner
     - Code
     - 14.70
     - 14.75
     - 14.80
     - 14.85
     - 15.20
   * - tt
     - 4
     - 65.74 (44.25)
     - 65.69 (44.20)
     - 65.64 (44.15)
     - 75.59 (54.10)
     - 75.24 (53.75)
   * - ss_hot
     - 7
     - 65.89 (48.25)
     - 75.84 (58.20)
     - 75.80 (58.15)
     - 75.75 (58.10)
     - 75.39 (57.75)
   * - ss_cold
     - 7
     - 65.90 (49.25)
     - 75.85 (59.20)
     - 75.80 (59.15)
     - 75.75 (59.10)
     - 75.40 (58.75)
   * - ff_hot
     - 1
     - 65.68 (41.25)
     - 65.63 (41.20)
     - 65.58 (41.15)
     - 75.53 (51.10)
     - 75.18 (50.75)
   * - ff_cold
     - 1
     - 65.67 (41.25)
     - 65.62 (41.20)
     - 65.57 (41.15)
     - 75.52 (51.10)
     - 75.17 (50.75)

In the table below, release and phase are in ns and every figure is in ns after pd's midpoint.

=======  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====
\        \      tt                    ss_hot                ss_cold               ff_hot                ff_cold
-------  -----  --------------------  --------------------  --------------------  --------------------  --------------------
release  phase  wake    ready  tone   wake    ready  tone   wake    ready  tone   wake    ready  tone   wake    ready  tone
=======  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====
14.50    -0.50  65.94   65.94  43.45  66.09   66.09  48.45  66.10   66.10  49.45  65.88   65.88  41.45  65.87   65.87  41.45
14.55    -0.45  65.89   65.89  43.40  66.05   66.05  48.40  66.05   66.05  49.40  65.83   65.83  41.40  65.82   65.82  41.40
14.60    -0.40  65.84   65.84  43.35  66.00   66.00  48.35  66.00   66.00  49.35  65.78   65.78  41.35  65.77   65.77  41.35
14.65    -0.35  65.79   65.79  43.30  65.94   65.94  48.30  65.95   65.95  49.30  65.73   65.73  41.30  65.72   65.72  41.30
14.70    -0.30  65.74   65.74  43.25  65.89   65.89  48.25  65.90   65.90  49.25  65.68   65.68  41.25  65.67   65.67  41.25
14.75    -0.25  65.69   65.69  43.20  75.84   75.84  58.20  75.85   75.85  59.20  65.63   65.63  41.20  65.62   65.62  41.20
14.80    -0.20  65.64   65.64  43.15  75.80   75.80  58.15  75.80   75.80  59.15  65.58   65.58  41.15  65.57   65.57  41.15
14.85    -0.15  75.59   75.59  53.10  75.75   75.75  58.10  75.75   75.75  59.10  75.53   75.53  51.10  75.52   75.52  51.10
14.90    -0.10  75.54   75.54  53.05  75.69   75.69  58.05  75.70   75.70  59.05  75.48   75.48  51.05  75.47   75.47  51.05
14.95    -0.05  75.49   75.49  53.00  75.64   75.64  58.00  75.65   75.65  59.00  75.43   75.43  51.00  75.42   75.42  51.00
15.00    +0.00  75.44   75.44  52.95  75.59   75.59  57.95  75.60   75.60  58.95  75.38   75.38  50.95  75.37   75.37  50.95
15.05    +0.05  75.39   75.39  52.90  75.55   75.55  57.90  75.55   75.55  58.90  75.33   75.33  50.90  75.32   75.32  50.90
15.10    +0.10  75.34   75.34  52.85  75.50   75.50  57.85  75.50   75.50  58.85  75.28   75.28  50.85  75.27   75.27  50.85
15.15    +0.15  75.29   75.29  52.80  75.44   75.44  57.80  75.45   75.45  58.80  75.23   75.23  50.80  75.22   75.22  50.80
15.20    +0.20  75.24   75.24  52.75  75.39   75.39  57.75  75.40   75.40  58.75  75.18   75.18  50.75  75.17   75.17  50.75
15.25    +0.25  75.19   75.19  52.70  75.34   75.34  57.70  75.35   75.35  58.70  75.13   75.13  50.70  75.12   75.12  50.70
15.30    +0.30  75.14   75.14  52.65  75.30   75.30  57.65  75.30   75.30  58.65  75.08   75.08  50.65  75.07   75.07  50.65
15.35    +0.35  75.09   75.09  52.60  75.25   75.25  57.60  75.25   75.25  58.60  75.03   75.03  50.60  75.02   75.02  50.60
15.40    +0.40  75.04   75.04  52.55  75.19   75.19  57.55  75.20   75.20  58.55  74.98   74.98  50.55  74.97   74.97  50.55
15.45    +0.45  74.99   74.99  52.50  75.14   75.14  57.50  75.15   75.15  58.50  74.93   74.93  50.50  74.92   74.92  50.50
15.50    +0.50  74.94   74.94  52.45  75.09   75.09  57.45  75.10   75.10  58.45  74.88   74.88  50.45  74.87   74.87  50.45
16.00    +1.00  74.44   74.44  51.95  74.59   74.59  56.95  74.60   74.60  57.95  74.38   74.38  49.95  74.37   74.37  49.95
16.50    +1.50  73.94   73.94  51.45  74.09   74.09  56.45  74.10   74.10  57.45  73.88   73.88  49.45  73.87   73.87  49.45
17.00    +2.00  73.44   73.44  50.95  73.59   73.59  55.95  73.60   73.60  56.95  73.38   73.38  48.95  73.37   73.37  48.95
17.50    +2.50  72.94   72.94  50.45  73.09   73.09  55.45  73.10   73.10  56.45  72.88   72.88  48.45  72.87   72.87  48.45
18.00    +3.00  72.44   72.44  49.95  72.59   72.59  54.95  72.60   72.60  55.95  72.38   72.38  47.95  72.37   72.37  47.95
18.50    +3.50  71.94   71.94  49.45  72.09   72.09  54.45  72.10   72.10  55.45  71.88   71.88  47.45  71.87   71.87  47.45
19.00    +4.00  71.44   71.44  48.95  71.59   71.59  53.95  71.60   71.60  54.95  71.38   71.38  46.95  71.37   71.37  46.95
19.50    +4.50  70.94   70.94  48.45  71.09   71.09  53.45  71.10   71.10  54.45  70.88   70.88  46.45  70.87   70.87  46.45
19.55    +4.55  70.89   70.89  48.40  71.05   71.05  53.40  71.05   71.05  54.40  70.83   70.83  46.40  70.82   70.82  46.40
19.60    +4.60  70.84   70.84  48.35  71.00   71.00  53.35  71.00   71.00  54.35  70.78   70.78  46.35  70.77   70.77  46.35
19.65    +4.65  70.79   70.79  48.30  70.94   70.94  53.30  70.95   70.95  54.30  70.73   70.73  46.30  70.72   70.72  46.30
19.70    +4.70  70.74   70.74  48.25  70.89   70.89  53.25  70.90   70.90  54.25  70.68   70.68  46.25  70.67   70.67  46.25
19.75    +4.75  70.69   70.69  48.20  70.84   70.84  53.20  70.85   70.85  54.20  70.63   70.63  46.20  70.62   70.62  46.20
19.80    +4.80  70.64   70.64  48.15  70.80   70.80  53.15  70.80   70.80  54.15  70.58   70.58  46.15  70.57   70.57  46.15
19.85    +4.85  70.59   70.59  48.10  70.75   70.75  53.10  70.75   70.75  54.10  70.53   70.53  46.10  70.52   70.52  46.10
19.90    +4.90  70.54   70.54  48.05  70.69   70.69  53.05  70.70   70.70  54.05  70.48   70.48  46.05  70.47   70.47  46.05
19.95    +4.95  70.49   70.49  48.00  70.64   70.64  53.00  70.65   70.65  54.00  70.43   70.43  46.00  70.42   70.42  46.00
20.00    +5.00  70.44   70.44  47.95  70.59   70.59  52.95  70.60   70.60  53.95  70.38   70.38  45.95  70.37   70.37  45.95
20.05    +5.05  70.39   70.39  47.90  70.55   70.55  52.90  70.55   70.55  53.90  70.33   70.33  45.90  70.32   70.32  45.90
20.10    +5.10  70.34   70.34  47.85  70.50   70.50  52.85  70.50   70.50  53.85  70.28   70.28  45.85  70.27   70.27  45.85
20.15    +5.15  70.29   70.29  47.80  70.44   70.44  52.80  70.45   70.45  53.80  70.23   70.23  45.80  70.22   70.22  45.80
20.20    +5.20  70.24   70.24  47.75  70.39   70.39  52.75  70.40   70.40  53.75  70.18   70.18  45.75  70.17   70.17  45.75
20.25    +5.25  70.19   70.19  47.70  70.34   70.34  52.70  70.35   70.35  53.70  70.13   70.13  45.70  70.12   70.12  45.70
20.30    +5.30  70.14   70.14  47.65  70.30   70.30  52.65  70.30   70.30  53.65  70.08   70.08  45.65  70.07   70.07  45.65
20.35    +5.35  70.09   70.09  47.60  70.25   70.25  52.60  70.25   70.25  53.60  70.03   70.03  45.60  70.02   70.02  45.60
20.40    +5.40  70.04   70.04  47.55  70.19   70.19  52.55  70.20   70.20  53.55  69.98   69.98  45.55  69.97   69.97  45.55
20.45    +5.45  69.99   69.99  47.50  70.14   70.14  52.50  70.15   70.15  53.50  69.93   69.93  45.50  69.92   69.92  45.50
20.50    +5.50  69.94   69.94  47.45  70.09   70.09  52.45  70.10   70.10  53.45  69.88   69.88  45.45  69.87   69.87  45.45
21.00    +6.00  69.44   69.44  46.95  69.59   69.59  51.95  69.60   69.60  52.95  69.38   69.38  44.95  69.37   69.37  44.95
21.50    +6.50  68.94   68.94  46.45  69.09   69.09  51.45  69.10   69.10  52.45  68.88   68.88  44.45  68.87   68.87  44.45
22.00    +7.00  68.44   68.44  45.95  68.59   68.59  50.95  68.60   68.60  51.95  68.38   68.38  43.95  68.37   68.37  43.95
22.50    +7.50  67.94   67.94  45.45  68.09   68.09  50.45  68.10   68.10  51.45  67.88   67.88  43.45  67.87   67.87  43.45
23.00    +8.00  67.44   67.44  44.95  67.59   67.59  49.95  67.60   67.60  50.95  67.38   67.38  42.95  67.37   67.37  42.95
23.50    +8.50  66.94   66.94  44.45  67.09   67.09  49.45  67.10   67.10  50.45  66.88   66.88  42.45  66.87   66.87  42.45
24.00    +9.00  66.44   66.44  43.95  66.59   66.59  48.95  66.60   66.60  49.95  66.38   66.38  41.95  66.37   66.37  41.95
=======  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====

Release phase with the present sequence
---------------------------------------

With bias_en and cas_en raised together, ready rises at the seventh counted edge. The sweep was run again on this sequence, with every block as its schematic because the core's layout is being redrawn (``tclsh crossings/release_sweep.tcl --schematic CORNER``, one corner a run, two runs side by side, 280 runs in all). The sequencer's schematic is the routed block's netlist on the kit's cells, without the wiring capacitance of its extraction. Every run gave its figures, no phase stopped the sequencer or lost a clock edge, and wake_ns equals ready_ns at every release and corner.

.. list-table:: Release phase at each corner, present sequence, schematic
   :header-rows: 1

   * - Corner
     - Fastest wake_ns
     - Slowest wake_ns
     - Slowest release
     - Last release counted before the falling edge
     - wake_ns, releases 19.50 to 20.50 ns
     - ready after the tone
   * - tt
     - 55.76
     - 65.70
     - 14.90 ns
     - 14.85 ns
     - 60.10 to 61.10
     - 20.65 ns
   * - ss_hot
     - 56.10
     - 66.05
     - 14.80 ns
     - 14.75 ns
     - 60.35 to 61.35
     - 17.90 ns
   * - ss_cold
     - 56.05
     - 66.00
     - 14.85 ns
     - 14.80 ns
     - 60.35 to 61.35
     - 16.90 ns
   * - ff_hot
     - 55.65
     - 65.60
     - 14.90 ns
     - 14.85 ns
     - 60.00 to 61.00
     - 22.55 ns
   * - ff_cold
     - 55.64
     - 65.59
     - 14.90 ns
     - 14.85 ns
     - 59.99 to 60.99
     - 21.54 ns

The slowest release of all is 14.80 ns at ss_hot, 66.05 ns, 9.9 ns shorter than the former sequence's slowest. The point where the clock gate's pulse stops being counted lies 0.05 ns later than in the former sweep at every corner (0.10 ns later at ss_cold), so the wake deck's release at 14.85 ns is counted at tt, ff_hot and ff_cold and reads about 10 ns fast there on the schematic. With the extracted routed block and the former sequence the same release took the slow path at tt (wake_ns 76.2 ns, Sequencer, Wake-up with the extracted block), so the deck's release is left unchanged until the sweep can run on the extracted blocks again. The tone is within 1 dB 16.9 ns (ss_cold) to 22.6 ns (ff_hot) before ready at every release. The per-release figures are in ``build/crossings/release/CORNER.log`` of the run and are not copied here.

Crossings
=========

The specification's corners pair slow devices with high resistors and capacitors at 1.71 V and fast devices with low ones at 1.89 V. The crossings run each block's shortest bench once, outside CI, at the other combinations that the specification's ranges allow, and at off-design cases of the trimmed terminations and the vgb capacitor. Every figure on this page comes from the schematic (the cells' SPICE with estimated wire loads), with the trim code found by the search in ``benches/trim.spice`` unless a case holds it.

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

``make crossings`` runs every case through ``tools/crossings.tcl``, one ``signoff sim`` for each case and corner with the four benches on three cores, for example::

   signoff sim signoff/distamp.toml sparam lines pd wake --corner ss_cold --samples 0 -j 3 --out build/run/ss_cold --at vdd=1.89

It is never run by CI. The whole set took 24 minutes. ``tclsh tools/crossings.tcl CASE ...`` runs some cases alone. Each case works in its own copy of the project under ``build/crossings/CASE``, where the off-design cases edit the copy, and its figures and every row that is not met are written to ``build/crossings/CASE.txt``. Because ``--corner`` replaces each row's own corners, every row is judged at every corner of this page, including the rows that the specification sets at one corner (bandwidth, power, power-down current and the lines comparison).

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
     - the corners of ``crossings/crossings.toml`` (ss at 1.71 V, ff at 1.89 V), which includes the specification's limits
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
     - the length of the 18 vgb MIM units changed for 10 % more or less capacitance

A res_high_po unit is about 0.96 um of head resistance plus a body of l + 0.247 um, so a change of d in resistance needs l (1 + d) + 1.205 d. The switches are not scaled, so the readings of Rd come out 2.85 to 2.96 % off its nominal value at the same code. A MIM unit is ca (w + 0.15) (l + 0.15), so the vgb change is exact.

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

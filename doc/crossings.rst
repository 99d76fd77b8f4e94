Crossings
=========

The specification's corners pair slow devices with high resistors and capacitors at 1.71 V and fast devices with low ones at 1.89 V. The crossings run each block's shortest bench once, outside CI, at the other combinations that the specification's ranges allow, and at off-design cases of the trimmed terminations and the vgb capacitor. The figures of the supply, passives and off-design cases come from the final circuit, with every block but the line sections drawn and extracted with capacitance, and with the trim code found by the search in ``benches/trim.spice`` unless a case holds it. The release-phase sections say for each of their tables which netlists they come from.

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

``make crossings`` runs every case through ``crossings/cases.tcl``, one ``signoff sim`` for each case and corner on three cores, for example::

   signoff sim signoff/distamp.toml sparam lines pd wake --corner ss_cold --samples 0 -j 3 --out build/run/ss_cold --at vdd=1.89

The supply and passives cases run all four benches. The nominal and off-design cases change only the terminations and the vgb capacitor, so they run the sparam and lines benches. ``make crossings`` is never run by CI. ``tclsh crossings/cases.tcl CASE ...`` runs some cases alone. For the figures below three such processes ran side by side. The passives case took 44 min, the supply case 24 min and each small-signal case about 10 min. Each case works in its own copy of the project under ``build/crossings/CASE``, where the off-design cases edit the copy. Its figures, from the run in high gain at the case's own supply and code, and every row that is not met are written to ``build/crossings/CASE.txt``. Because ``--corner`` replaces each row's own corners, every row is judged at every corner of this page, including the rows that the specification sets at one corner (bandwidth, power, power-down current and the lines comparison) and the project's rows at tt (the low-power mode's gain and power).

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
     - the corners of ``crossings/crossings.toml`` (ss at 1.71 V, ff at 1.89 V), which includes ``signoff/distamp.toml`` and adds these corners and one row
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

The row that ``crossings/crossings.toml`` adds, group_delay_ss_lowrc_hot, holds the group-delay variation to 25 ps with ss devices and low passives at 85 C, at 1.71 V and at 1.89 V. It reads 13.2 ps and 13.1 ps, with code 1 at both supplies (``signoff sim crossings/crossings.toml sparam --corner ss_lowrc_hot --samples 0``).

A res_high_po unit is about 0.96 um of head resistance plus a body of l + 0.247 um, so a change of d in resistance needs l (1 + d) + 1.205 d. The switches are not scaled, so the readings of Rd come out 2.8 to 3.0 % off its nominal value at the same code. A MIM unit is ca (w + 0.15) (l + 0.15), so the vgb change is exact.

The termination and the decoupling are drawn, and a run simulates their extractions, so an edit to their netlists changes nothing that is simulated. Each off-design case therefore writes a renamed copy of the block's schematic (termination_off or decoupling_off) into ``ip/distamp_network.spice`` and points the one instance at it. That instance is simulated as its netlist, while every other block stays extracted. In the copy with Rd 3 % high, code 8 at tt reads 48.87 ohm against 47.49 ohm on the design.

Results
-------

The runs below were made before the termination's hot bar was widened from 0.5 um to 1.1 um for its current density (``doc/layout.rst``, Termination). The wider bar adds 1 fF at each line end, keeps every searched code and moves the group-delay variation by 0.06 to 0.08 ps and S21 at 1 GHz by 0.002 dB (``signoff sim crossings/crossings.toml sparam --corner tt,ss_hot,ff_hot,ff_cold,ss_lowrc_hot --samples 0``, before and after).

.. csv-table:: Small signal (sparam and lines benches), high gain. Rd is the search's reading at 27 C
   :header: Case, Corner, Code, Rd (ohm), S21 1 GHz (dB), -3 dB (GHz), GDV (ps), S11 max (dB), S22 max (dB), K min, delta max, saved on lumped (ps)

   supply, "ss_cold at 1.89 V", 14, 47.37, 11.05, 8.55, 8.2, -9.72, -22.3, 6.06, 0.591, 4.62
   supply, "ff_hot at 1.71 V", 1, 48.08, 9.84, 8.37, 12.8, -8.62, -22.2, 4.64, 0.592, 2.24
   passives, ss_lowrc_hot, 1, 47.41, 9.65, 8.40, 13.1, -8.64, -20.8, 6.64, 0.594, 2.62
   passives, ss_lowrc_cold, 1, 47.41, 10.43, 8.57, 12.2, -8.85, -22.7, 5.53, 0.587, 3.16
   passives, ff_highrc_hot, 14, 47.69, 10.49, 8.45, 7.3, -9.53, -22.1, 4.83, 0.595, 6.59
   passives, ff_highrc_cold, 14, 47.69, 11.51, 8.53, 7.4, -9.77, -24.0, 4.10, 0.588, 4.81
   nominal, tt, 8, 47.49, 10.60, 8.49, 4.1, -9.22, -22.2, 5.27, 0.590, 5.53
   nominal, ss_hot, 14, 47.64, 10.02, 8.36, 10.9, -9.42, -20.4, 7.62, 0.600, 5.96
   nominal, ss_cold, 14, 47.64, 10.82, 8.44, 9.2, -9.43, -22.0, 6.45, 0.593, 7.15
   nominal, ff_hot, 1, 48.06, 10.18, 8.42, 12.7, -8.66, -22.1, 4.43, 0.590, 2.27
   nominal, ff_cold, 1, 48.06, 11.22, 8.66, 11.0, -8.94, -24.2, 3.67, 0.583, 3.11
   rg_high, tt, 8, 47.49, 10.69, 8.44, 3.6, -9.15, -22.2, 5.30, 0.590, 6.20
   rg_high, ss_hot, 14, 47.64, 10.08, 8.34, 14.6, -9.34, -20.4, 7.55, 0.600, 3.90
   rg_high, ss_cold, 14, 47.64, 10.88, 8.41, 12.4, -9.35, -22.0, 6.41, 0.593, 5.28
   rg_high, ff_hot, 1, 48.06, 10.30, 8.33, 13.8, -8.58, -22.1, 4.51, 0.591, 2.53
   rg_high, ff_cold, 1, 48.06, 11.33, 8.57, 7.1, -8.86, -24.2, 3.75, 0.583, 3.98
   rg_low, tt, 8, 47.49, 10.63, 8.51, 5.6, -9.30, -22.2, 5.25, 0.590, 5.67
   rg_low, ss_hot, 14, 47.64, 10.02, 8.40, 8.5, -9.50, -20.4, 7.50, 0.599, 5.38
   rg_low, ss_cold, 14, 47.64, 10.82, 8.47, 7.3, -9.52, -22.0, 6.36, 0.592, 5.95
   rg_low, ff_hot, 1, 48.06, 10.24, 8.41, 8.0, -8.74, -22.1, 4.47, 0.590, 3.52
   rg_low, ff_cold, 1, 48.06, 11.27, 8.64, 10.4, -9.02, -24.2, 3.71, 0.583, 4.12
   rd_high, tt, 8, 48.87, 10.68, 8.43, 2.8, -9.22, -21.1, 5.31, 0.591, 6.08
   rd_high, ss_hot, 14, 49.00, 10.07, 8.34, 13.8, -9.42, -19.5, 7.48, 0.600, 4.25
   rd_high, ss_cold, 14, 49.00, 10.87, 8.42, 11.8, -9.43, -21.0, 6.36, 0.593, 5.93
   rd_high, ff_hot, 1, 49.49, 10.29, 8.32, 13.0, -8.66, -21.0, 4.59, 0.591, 2.48
   rd_high, ff_cold, 1, 49.49, 11.32, 8.54, 7.7, -8.94, -22.8, 3.82, 0.584, 3.82
   rd_low, tt, 8, 46.11, 10.64, 8.53, 4.3, -9.22, -23.1, 5.22, 0.589, 5.78
   rd_low, ss_hot, 14, 46.27, 10.03, 8.43, 9.5, -9.42, -21.3, 7.39, 0.599, 5.40
   rd_low, ss_cold, 14, 46.27, 10.82, 8.51, 8.3, -9.43, -22.3, 6.27, 0.592, 6.31
   rd_low, ff_hot, 1, 46.63, 10.24, 8.43, 8.3, -8.66, -23.2, 4.50, 0.590, 3.49
   rd_low, ff_cold, 1, 46.63, 11.28, 8.65, 9.1, -8.94, -25.4, 3.74, 0.583, 4.13
   cvgb_high, tt, 8, 47.49, 10.62, 8.53, 3.5, -9.50, -22.2, 5.27, 0.592, 5.82
   cvgb_high, ss_hot, 14, 47.64, 10.04, 8.39, 12.7, -9.73, -20.4, 7.62, 0.602, 5.46
   cvgb_high, ss_cold, 14, 47.64, 10.83, 8.47, 11.0, -9.71, -22.0, 6.45, 0.595, 6.98
   cvgb_high, ff_hot, 1, 48.06, 10.20, 8.46, 14.1, -8.91, -22.1, 4.43, 0.592, 3.07
   cvgb_high, ff_cold, 1, 48.06, 11.23, 8.69, 10.3, -9.17, -24.2, 3.67, 0.585, 3.46
   cvgb_low, tt, 8, 47.49, 10.58, 8.44, 5.3, -8.86, -22.2, 5.27, 0.588, 5.04
   cvgb_low, ss_hot, 14, 47.64, 10.00, 8.32, 8.1, -9.03, -20.4, 7.62, 0.597, 6.34
   cvgb_low, ss_cold, 14, 47.64, 10.80, 8.40, 6.6, -9.06, -22.1, 6.45, 0.590, 6.79
   cvgb_low, ff_hot, 1, 48.06, 10.16, 8.36, 13.5, -8.32, -22.1, 4.43, 0.588, 1.72
   cvgb_low, ff_cold, 1, 48.06, 11.19, 8.61, 12.4, -8.63, -24.2, 3.67, 0.581, 2.50

.. csv-table:: Power-down and wake-up (pd and wake benches), high gain
   :header: Case, Corner, pd current (uA), turn-off (ns), drain peak (V), wake-up (ns), tone gain (dB), power (mW)

   supply, "ss_cold at 1.89 V", 0.00928, 563, 1.923, 66.32, 10.96, 37.2
   supply, "ff_hot at 1.71 V", 0.282, 473, 1.740, 66.09, 9.76, 35.8
   passives, ss_lowrc_hot, 0.0245, 465, 1.752, 66.60, 9.57, 33.2
   passives, ss_lowrc_cold, 0.0102, 421, 1.755, 66.64, 10.34, 31.8
   passives, ff_highrc_hot, 0.762, 713, 1.913, 65.98, 10.42, 41.9
   passives, ff_highrc_cold, 0.0159, 581, 1.915, 65.95, 11.44, 40.1

Every row of the specification holds in every run above, in each mode. The largest group-delay variation is 14.6 ps (Rg 3 % high at ss_hot), 10.4 ps inside the limit, and the crossings that the specification names give at most 13.1 ps (ss_lowrc_hot). The least S11 margin is 1.32 dB (vgb capacitor 10 % low at ff_hot, -8.32 dB). The lines save at least 1.72 ps on the lumped ladder in every run. The drain peak stays at or below 1.923 V and the turn-off at or below 713 ns.

Three of the project's rows miss in some runs:

- vgb_wake_error in low power with ff devices and high passives: vgb is held 19.0 mV above its awake value at 85 C and 19.6 mV below it at -20 C, against 16 mV either way. The same wake run at 85 C on the design with the former three-bit trim gave 19.0 mV as well. The row is listed in ``signoff/pending``.
- s21_low_power_tt, a row at tt, reads 8.95 to 8.98 dB at ss_hot, 8.60 dB at ss_lowrc_hot and 8.73 dB at ff_hot at 1.71 V against 9 dB. The specification's gain row (at least 7 dB at every corner) holds there.
- power_low_power, a row at tt, reads 33.2 to 34.8 mW with ff devices and high passives and 30.19 mW at ss_cold at 1.89 V with gain_lo high, against 30 mW.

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

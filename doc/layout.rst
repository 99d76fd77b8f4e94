Drawn core
==========

The core (the four gain cells and the bias mirror of ``ip/distamp_core.spice``) is drawn by one Magic script, ``layout/distamp_core.tcl``, from the kit's device generators. ``make layout`` runs it in batch and writes ``build/layout/distamp_core.gds``. The script places generator cells and paints its own wires on metal1 to metal4. The cascode bias, the termination and the decoupling are drawn in the same way as leaf blocks of their own (see below). The line sections stay schematic, and the sequencer is its synthesised netlist on the kit's cells.

The drawn core is 377 um wide and 27 um high. Its sign-off configuration is ``signoff/distamp_core.toml``, and ``signoff/distamp.toml`` simulates the extraction in every locked row through the layout key of the distamp_core cell (capacitance only, because Magic extracts no inductance).

.. image:: plots/distamp_core_layout.png
   :width: 100%

The image is written by ``make layout-png`` from the GDS of the script, with metal1 to metal4, poly, diffusion, well and the MIM layers shown.

Floorplan
---------

The four cells sit in one row at a pitch of 58 um, in the order of the line taps. Each column holds, from left to right, a replica group, the cell, its 200 ohm damping resistor and its 0.8 pF MIM capacitor. The cell's common-source device (40 fingers of 4 um) is placed at the bottom and its cascode above it, and both share one guard-ring side. The resistor is a res_high_po of 5.73 um by 2.33 um. The capacitor is 20 um by 20 um, and its top plate is brought to the cascode gate on metal4.

The gate taps g1 to g4 leave on metal1 at the bottom edge, and the drain taps d1 to d4 leave on metal3 at the top edge, both at the 58 um pitch, so that the lines can run outside the core. vss runs on metal2 along the bottom of the row and ties every common-source and replica source finger, the guard rings and the capacitors' bottom plates. The vgb, lvcas and vcas trunks run on metal2 above the cells.

The bias mirror is placed at the right end of the row. Its NMOS devices stand in one row below a channel of metal3 tracks, one track a net, and the PMOS mirror stands above the channel. Every signal terminal reaches its track on a metal2 riser, and the sources go down to a vss rail or up to the vdd bus.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - g1, g2, g3, g4
     - metal1
     - bottom edge, right of each cell
   * - d1, d2, d3, d4
     - metal3
     - top edge, over each cell's centre
   * - vcas, vss
     - metal2
     - left end of the trunk and the bus
   * - vgb, iref, bias_en, icas
     - metal3
     - right end of each track in the bias channel
   * - vdd
     - metal2
     - supply bus over the PMOS mirror

Matching
--------

The replica's 16 fingers are split into four groups of four, one left of each cell, each a 4-finger replica under a 4-finger cascode. They have the cells' orientation, finger width and length, and metal, so that a gradient along the row moves the replica and the cells alike. A 4-finger dummy with every terminal on vss closes each end of the row in both device rows.

In the gain row, metal1 covers only the half of each finger that carries its vias, the lower half on the outer set of fingers and the upper half on the inner set. With full-height metal1 the drain taps coupled 31.6 fF to the cascode node, and with half-height metal1 they couple 14.7 fF.

The PMOS mirror is one 104-finger device of 4 um by 0.25 um with a shared source. Its 52 drain fingers are assigned to the diode (8), the replica source (36), the local cascode copy (4) and the icas copy (4) in the pattern ``r d r r r l r r d r r c r``, mirrored and repeated once, which is symmetric about the centre. A 2-finger dummy with every terminal on vdd closes each end.

The NMOS reference pair is placed as five single 4 um by 0.5 um fingers in the order copy, copy, ref, copy, copy, between two dummies with every terminal on vss.

Schematic changes for the match
-------------------------------

The schematic follows what is drawn, with the same devices and values:

- The replica cell is four instances of four fingers (xreplica1 to xreplica4 under xrepcas1 to xrepcas4), each with its own cascode node.
- The damping resistor is the generator's sky130_fd_pr__res_high_po_5p73 at l = 2.33 um (200 ohm). The 2.85 um generator's model gives about 300 ohm in its heads alone.
- The hold resistor is sky130_fd_pr__res_high_po_0p35 at l = 2.48 um, which gives the value of the former generic resistor.
- The estimated wire-load capacitors are removed, because LVS refuses ideal elements.

Extraction at the taps
----------------------

The capacitances below are summed from the capacitors of the extracted netlist, written by ``make layout-caps`` (``signoff extract signoff/distamp_core.toml distamp_core``, then ``tclsh layout/tap_caps.tcl build/extracted/distamp_core.spice``). The mid column is the coupling to the cell's own cascode node, which the line sees almost as capacitance to ground because that node has a low impedance. The lines were designed with an estimate of 10 fF a tap.

.. list-table:: Extracted capacitance at the taps, fF
   :header-rows: 1

   * - Tap
     - to vss
     - to mid
     - to other nets
     - total
     - above 10 fF
   * - g1 to g4
     - 13.4
     - 5.5
     - 1.0
     - 19.9
     - 9.9
   * - d1 to d4
     - 2.1 to 2.2
     - 14.7
     - 5.5
     - 22.4
     - 12.4

The four cells agree within 0.1 fF. No tap is more than 20 fF above the estimate, so the lines keep their own capacitance. Of the drain taps' other nets, 4.1 fF is to the cascode gate and 0.8 fF to vgb.

Results with the extracted core
-------------------------------

Each figure below is from one run at tt with the trim code at 4. The extracted column is the layout's netlist with capacitance, and the schematic column is ``ip/distamp_core.spice`` as now changed (no wire loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - S21 at 1 GHz
     - 10.85 dB
     - 10.78 dB
   * - group-delay variation, 0.5 to 2.5 GHz
     - 2.49 ps
     - 1.77 ps
   * - least Rollett K
     - 5.44
     - 4.37
   * - -3 dB bandwidth
     - 8.66 GHz
     - 8.47 GHz
   * - gain of the 1 GHz tone after wake-up
     - 10.77 dB
     - 10.70 dB
   * - wake-up time
     - 75.24 ns
     - 75.24 ns
   * - power
     - 36.01 mW
     - 36.01 mW
   * - cells' current at the operating point
     - 17.44 mA
     - 17.44 mA

The S-parameter figures are from ``signoff sim signoff/distamp.toml sparam --corner tt --samples 0 -j 1 --out build/core/sparam_tt`` and the wake figures from the same command with ``wake`` and ``--out build/core/wake_tt``. The schematic column adds ``--schematic``. With the extracted core, the pd bench (``signoff sim signoff/distamp.toml pd --corner ff_hot --samples 0 -j 1 --out build/core/pd_ff_hot``, and the same at ff_cold) gives a power-down current of 0.25 uA at ff_hot and a highest drain-line voltage of 1.922 V at ff_hot and 1.926 V at ff_cold. With the estimated wire loads, the schematic had given 10.7 dB, about 1.9 ps, 10.74 dB and 75.2 ns for S21, group-delay variation, tone gain and wake-up time.

Checks
------

``signoff run signoff/distamp_core.toml`` (or ``make layout-check``) runs DRC in KLayout and Magic, LVS with Magic and netgen, the extraction, and the core's own row. The row is the four cells' total current at tt from ``benches/core_dc.sp``, which holds the core with the cascode bias, 100 uA into iref, the gates fed from vgb through the gate line and Rg, and the drains fed from vdd through Rd, the drain line and the bench choke. It must lie between 12 mA and 28 mA. The lower bound keeps S21 at tt above 7 dB even if gm falls in proportion to the current, and the upper bound keeps the power below 60 mW and the drain line's overshoot at power-down entry within the 1.95 V that the models cover. The extracted core carries 17.44 mA.

The planted fault ``tests/faults/cascode_gate_open.patch`` leaves the via between cell 3's cascode gate fingers and its damping resistor unpainted. The configuration rebuilds the layout with ``make layout`` and requires LVS to fail.

Cascode bias
============

The cascode bias of ``ip/cascode_bias.spice`` is drawn by ``layout/cascode_bias.tcl`` from the kit's generators, and ``make layout`` writes ``build/layout/cascode_bias.gds``. The block is 555.8 um wide and 52.7 um high. Its own sign-off configuration is ``signoff/cascode_bias.toml``, and ``signoff/distamp.toml`` simulates its extraction in every row through the layout key of its cell.

.. image:: plots/cascode_bias_layout.png
   :width: 100%

Floorplan
---------

The NMOS devices stand in one row over a vss rail on metal2. The PMOS devices stand in a second row to the right of them, above a channel of metal3 tracks (one track a net) and under a vdd rail on metal2 that covers the upper half of every PMOS. The PMOS row stands 6.4 um above the channel's top, so that the gate contacts of its 10 um fingers clear the highest track. Every terminal reaches its track on a metal2 riser. The PMOS row starts where the NMOS row ends, so that the risers from below and from above never share an x. Every device is drawn as single fingers, each in its own guard ring, and every ring is tied to its rail through the generator's metal1 on one side of the ring.

From left to right the NMOS row holds the enable inverter, the NAND, the pull-down switch, the main stack, the follower's tail (sixteen top fingers, eight bottom fingers and sixteen switch fingers), the detector, the clamp and its switch, the 5.6 kohm clamp resistor, the inverters of the precharge and of the output switch, the join's NMOS switch, the pair (sixteen fingers of 4 um, the two sides interleaved ABBA) and the join resistor. The PMOS row holds the enable inverter, the NAND's pull-ups, the detector, the inverters of the precharge and of the output switch, the join's PMOS switch, the gate pull-up, the low-vt diode and boost (64 fingers of 10 um by 0.5 um, interleaved ABBA), the output switch (sixteen fingers of 8 um by 0.3 um) and the boost switch (sixteen fingers of 8 um by 0.15 um). The 47 um pull-down resistor stands upright beyond both rows, centred on the channel, and its ring is tied to an extension of the vss rail.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - icas, cas_pre, cas_en, vcas
     - metal3
     - left end of each track in the channel
   * - vss
     - metal2
     - left end of the rail under the NMOS row
   * - vdd
     - metal2
     - left end of the rail over the PMOS row

Matching
--------

The main stack (xtop, xbottom and xensw) repeats the replica stack of the bias mirror (xltop, xlbottom and xlfoot, drawn by ``layout/distamp_core.tcl``), so that vcas follows the replica's own cascode node. Both are drawn as two single top fingers of 4 um by 0.15 um, one bottom device of 1.5 um by 0.3 um and two single enable fingers of 4 um by 0.15 um, in that order, with the same orientation, the same 1.35 um between guard rings and the same terminal wiring. Both stand between a 1 um by 0.15 um device on the left (the pull-down switch xpdsw here, the replica's switch xloff in the core) and a 4 um by 0.15 um device on the right (the first top finger of the follower's tail here, the hold switch xholdsw in the core). Two differences remain. The rings here are tied to vss, while the bias row of the core has untied rings today, and the right-hand neighbour's source is on the tail's own stack node here and on the hold resistor in the core. The tail, an eight-times copy of the main stack, follows it in the same order and orientation with the same fingers and the same 1.35 um between guard rings.

Schematic changes for the match
-------------------------------

The schematic follows what is drawn, with the same devices and values:

- The resistors are named by the generator's device, sky130_fd_pr__res_high_po_2p85 for xjoin and sky130_fd_pr__res_high_po_0p35 for xpulldown and xclampr. At equal length these give the generic res_high_po's values exactly (200.2 ohm, 47.73 kohm and 5.24 kohm in an ngspice operating point at tt with the kit's models).
- xjoin is 0.52 um long, 202.5 ohm, in place of 0.5 um and 200.2 ohm, because the generator's 2.85 um cell at 0.5 um fails Magic's P+ poly.1a rule by a 10 nm sliver. xjoin carries no DC current.
- The multi-finger devices are drawn as single fingers, which LVS merges. The schematic keeps its instances.

Row and results
---------------

The row vcas_settle holds the error of vcas against its final value 40 ns after cas_en rises, when ready is asserted, to at most 20 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold. ``benches/cascode_wake.sp`` holds the block with the schematic core as its load on icas and vcas (the core's gates on vgb and drains on vdd, 100 uA into iref) and the decoupling block on vgb and vcas. bias_en, cas_en and cas_pre come from 50 ohm with 100 ps edges in the sequencer's order: bias_en at 5 ns, cas_en at 15 ns, and cas_pre from 25 ns to 45 ns, so that cas_pre falls 30 ns after cas_en as it does at wake-up. The final value is the mean of vcas from 395 ns to 415 ns.

During the precharge the join is open, so the main stack sets icas by itself within a few nanoseconds. A pair compares vcas with icas, its tail draws eight times icas from a copy of the main stack, and the output side of its low-vt mirror is the boost, so vcas is driven to the main stack's own level at every corner. The boost reaches vcas through a switch with an inverter of its own on cas_en, which opens ahead of en_off, and it is fed through the switch on en_off. When cas_pre falls, the boost's gate is pulled to its source, the join closes and the main stack holds vcas.

.. list-table:: vcas 40 ns after cas_en rises, from ``signoff run signoff/cascode_bias.toml -j 2``
   :header-rows: 1

   * - Corner
     - Final vcas
     - Error, extracted
     - Error, schematic
   * - tt
     - 1.319 V
     - 4.0 mV
     - 0.2 mV
   * - ss_hot
     - 1.397 V
     - 8.8 mV
     - 11.3 mV
   * - ff_cold
     - 1.248 V
     - 15.6 mV
     - 10.2 mV
   * - ss_cold
     - 1.316 V
     - 13.1 mV
     - 17.5 mV
   * - ff_hot
     - 1.332 V
     - 19.8 mV
     - 15.5 mV

The schematic column is ``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt,ss_hot,ff_cold --schematic``, and the same command with ``--corner ss_cold,ff_hot`` for the last two rows. In the extracted runs vcas comes within 20 mV of its final value 23.3 ns after cas_en at tt, 31.3 ns at ss_hot and 33.7 ns at ff_cold, and it rises without overshoot while the follower drives it. At ff_cold most of the error is a step of about 20 mV when the precharge ends, because the boost still conducts for a few hundred picoseconds after the tail stops, and it decays with the main stack's time constant of about 27 ns. DRC in KLayout and Magic, LVS, the extraction and the row pass, and the configuration ends SIGNOFF PASS.

With the follower drawn, single benches of the amplifier (``signoff sim signoff/distamp.toml BENCH --corner CORNER --samples 0 -j 1``, every block extracted) give the figures below, against the same benches with the former precharge (see Amplifier with every block drawn). The power-down current rises by 0.08 uA, the leak of the low-vt boost through the two switches that are off, and the turn-off takes 21 ns longer with the follower's wiring on vcas. cas_pre now falls before cas_en at tt and ff_hot when pd is raised inside the precharge, so the overlap reads 0 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Former precharge
     - Follower
   * - wake-up time
     - tt
     - 75.589 ns
     - 75.589 ns
   * - tone within 1 dB after release
     - tt
     - not recorded
     - 55.1 ns
   * - gain of the 1 GHz tone after wake-up
     - tt
     - 10.675 dB
     - 10.675 dB
   * - wake-up time
     - ss_hot
     - 75.75 ns
     - 75.745 ns
   * - tone within 1 dB after release
     - ss_hot
     - 59.1 ns
     - 59.1 ns
   * - gain of the 1 GHz tone after wake-up
     - ss_hot
     - 10.09 dB
     - 10.094 dB
   * - boost charge while the pull-down is on
     - tt
     - 0.00019 fC
     - 9.0e-9 fC
   * - boost charge while the pull-down is on
     - ff_hot
     - not recorded
     - 1.2e-5 fC
   * - cas_pre high after cas_en falls
     - tt
     - 46.9 ps
     - 0 ps
   * - power-down current
     - ff_hot
     - 0.229 uA
     - 0.312 uA
   * - highest drain-line voltage
     - ff_hot
     - 1.918 V
     - 1.917 V
   * - pd's rise to vcas below 0.2 V
     - ff_hot
     - 411 ns
     - 432 ns

Precharge loop
--------------

While cas_pre and cas_en are high, the follower is a closed loop. xpairout senses vcas on its gate, xpairref's drain drives the low-vt diode, and the boost returns the mirrored current to vcas through the two switches. xpairout's drain is on vcas too, so half of the pair's signal reaches vcas without passing the mirror. The dominant pole is at vcas, which carries the decoupling and the cells' gate networks. The mirror's gate, 640 um of low-vt gate at 0.5 um, adds a pole that the direct half of the signal turns into a pole-zero pair, so the phase of the loop gain turns back above the unity frequency.

The loop gain is from the schematic. ``benches/cascode_loop.tcl`` writes a copy of ``ip/cascode_bias.spice`` named cascode_bias_loop, in which xpairout's gate is a port of its own, and ``benches/cascode_loop_circuit.spice`` holds the copy in the precharge state with the schematic core and the decoupling as in the wake bench. A 1 GH choke from vcas to that gate holds the operating point to which the loop settles, and a 1 F capacitor from the test source drives the gate. The loop gain is -v(vcas)/v(gate) over an AC sweep from 100 Hz to 10 GHz, and the ngspice measures of the deck read it at 1 kHz, at its unity crossing and at the phase there. The break is made in a renamed copy because signoff replaces the block's own name by its extraction. The measures are procedures of ``benches/loop_gain.tcl``. ``tests/test_loop_gain.py`` runs them on a loop of two poles broken in the same way, where they read the computed margins of 39.6 and 79.5 degrees within 0.2 degrees, and on a loop with no unity crossing and one with positive feedback, which both void the run.

The same deck holds the block under test, the extraction in a sign-off run, on a core and decoupling of its own, with an AC test current into vcas. The impedance at vcas is the extracted check of the loop. A loop with little margin would show a peak near the unity frequency, and the -3 dB corner of the impedance lies near the unity frequency of the loop gain.

.. list-table:: Precharge loop, from ``signoff run signoff/cascode_bias.toml -j 2``
   :header-rows: 1

   * - Corner
     - Loop gain at 1 kHz
     - Unity frequency
     - Phase margin
     - vcas less icas
     - vcas impedance at 1 kHz
     - Impedance peak
     - Impedance corner, extracted
     - Impedance corner, schematic
   * - tt
     - 20.5 dB
     - 106.0 MHz
     - 90.9 deg
     - -16.7 mV
     - 146 ohm
     - none
     - 139.1 MHz
     - 133.9 MHz
   * - ss_hot
     - 17.2 dB
     - 78.4 MHz
     - 95.0 deg
     - -31.9 mV
     - 170 ohm
     - none
     - 99.9 MHz
     - 98.6 MHz
   * - ss_cold
     - 21.9 dB
     - 92.9 MHz
     - 92.0 deg
     - -36.8 mV
     - 155 ohm
     - none
     - 111.7 MHz
     - 109.0 MHz
   * - ff_hot
     - 18.5 dB
     - 117.4 MHz
     - 90.2 deg
     - 8.5 mV
     - 141 ohm
     - none
     - 170.1 MHz
     - 163.1 MHz
   * - ff_cold
     - 20.7 dB
     - 143.3 MHz
     - 89.2 deg
     - -0.8 mV
     - 121 ohm
     - none
     - 203.9 MHz
     - 190.8 MHz

The loop-gain columns and vcas less icas (at the operating point of the copy) are from the schematic copy, and the impedance columns from the extraction. The schematic impedance corner is ``signoff sim signoff/cascode_bias.toml cascode_loop --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --schematic -j 2``, whose loop-gain figures equal those of the sign-off run. The operating point of the copy agrees with the extracted block's within 0.6 mV at every corner.

The row precharge_phase_margin holds the phase margin to at least 45 degrees at every corner. The margin is 89.2 to 95.0 degrees, and the phase is lowest, -95.7 to -102.0 degrees, between 376 and 531 MHz, above the unity frequency. The impedance at vcas has no peak at any corner (its largest value lies at 1 to 6 kHz, where the measure starts), so the drawn block's loop is as well damped as the schematic's, and no compensation is needed. A margin near the row's limit does show in the impedance. In a trial schematic, not kept, with about 8 kohm of res_high_po and a 15 um by 15 um MIM as a low-pass in front of xpairout's gate, the margin at tt fell to 41.7 degrees and the impedance peaked 9.2 dB above its value at 1 kHz, at 63 MHz (``signoff sim signoff/cascode_bias.toml cascode_loop --corner tt --schematic -j 1``). With a 30 um by 30 um MIM it gave 35.3 degrees and 15.2 dB. A run is voided when a measure of the deck fails (no unity crossing, for example), and when the phase at 1 kHz is more than 20 degrees from zero, which would mean positive feedback.

The loop gain of 17 to 22 dB leaves the precharge level up to 36.8 mV from icas. The main stack takes that up after cas_pre falls, and vcas_settle covers it.

Termination
===========

The termination of ``ip/termination.spice`` is one leaf, used for both Rg and Rd in ``ip/distamp_network.spice``. It is drawn by ``layout/termination.tcl``, and ``make layout`` writes ``build/layout/termination.gds``. The block is 102.9 um wide and 35.8 um high. Its own sign-off configuration is ``signoff/termination.toml``.

.. image:: plots/termination_layout.png
   :width: 100%

Floorplan
---------

The resistor units stand in one row at the top, in two generator arrays of res_high_po of 1.41 um at a pitch of 1.89 um, each inside one guard ring tied to vss. The first array holds the 18 fixed units of 3.5 um between two dummy units. The second holds the legs' seven units of 2.8 um, in the order leg 2, leg 2, leg 1, leg 0, leg 1, leg 2, leg 2, between two dummy units. The legs take an array of their own because they are shorter by the switch resistance. Both arrays share their upper edge, so that one metal2 bar joins every hot end. Each cold end falls on a metal2 riser to its track. Both ends of every dummy are tied to vss, so that it is a shorted unit.

The switches sit at the cold end, right of the resistors, as one multi-finger device a bit: 4, 8 and 16 fingers of 4 um by 0.15 um for bits 0, 1 and 2. The NMOS switches stand in one row in a p-well over deep n-well. The PMOS switches stand directly above them in an n-well. Every source finger, the NMOS ring in the isolated p-well, the PMOS ring in the n-well and a tap in the deep n-well's n-well ring are on the cold end by metal, as the schematic's bodies are. The drains of each pair are joined by one metal2 riser straight through the channels. The inverters stand at the right end, the NMOS over the substrate on vss and the PMOS in an n-well of its own on vdd.

Two channels of metal3 tracks lie between the rows. The lower one takes the risers of the NMOS row and the upper one those of the PMOS row and the resistors, so that risers from below and above never meet. A net used in both channels is joined in a column of its own between the switches and the inverters. The legs have tracks in the upper channel alone, each from its resistor units to its switch pair, because through its resistors every femtofarad on a leg loads the line's end.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - hot
     - metal2
     - left end of the bar over the resistors' upper ends
   * - cold, trim0, trim1, trim2
     - metal3
     - right end of each track in the lower channel
   * - vss
     - metal2
     - right end of the rail under the NMOS row
   * - vdd
     - metal2
     - right end of the rail over the inverters' PMOS

Matching
--------

Every active unit has a unit of its own length on both sides, a dummy at each end of its array. The legs' units are placed symmetrically about the centre of their array (leg 2 in positions 1, 2, 6 and 7, leg 1 in 3 and 5, leg 0 in 4), so that every leg has its centroid at that centre and a gradient along the row moves the three legs alike. Rg and Rd are two instances of this one leaf, so they are drawn alike by construction.

Schematic changes for the match
-------------------------------

The resistors are named by the generator's device, sky130_fd_pr__res_high_po_1p41, at the same lengths. At equal length this gives the generic res_high_po's value exactly (1.084 kohm at 3.5 um and 922.8 ohm at 2.8 um in an ngspice operating point at tt). LVS drops the four shorted dummies. The extraction keeps them as shorted units on vss.

Row and results
---------------

``benches/termination_dc.sp`` places the block as Rd, with its cold end on vdd and 1 mA drawn from its hot end, as the trim search reads it. For each code it sets ``option temp=27`` after the code's ``reset``, takes an operating point, and voids the run unless a ``v=temper`` B source reads 27 C. It prints the resistance at each code, the number of code steps that fail to lower it (steps_not_falling) and the code nearest 50 ohm (nearest_code). A last reading at code 4 is taken at the corner's own temperature. The row monotonic holds steps_not_falling at 0 at every corner, and the row code4_nearest holds nearest_code at 4 at tt.

.. list-table:: Resistance at 27 C in ohm, extracted, from ``signoff run signoff/termination.toml -j 2``
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 60.22
     - 67.87
     - 52.00
   * - 1
     - 57.18
     - 64.47
     - 49.38
   * - 2
     - 54.43
     - 61.40
     - 47.01
   * - 3
     - 51.94
     - 58.60
     - 44.86
   * - 4
     - 49.66
     - 56.05
     - 42.90
   * - 5
     - 47.58
     - 53.71
     - 41.10
   * - 6
     - 45.66
     - 51.56
     - 39.44
   * - 7
     - 43.89
     - 49.57
     - 37.91

The schematic gives the same values to 0.01 ohm at tt (``signoff sim signoff/termination.toml termination_dc --corner tt --schematic``). Code 4 reads 57.50 ohm at 85 C at ss_hot and 42.18 ohm at -20 C at ff_cold. DRC in KLayout and Magic, LVS, the extraction and both rows pass (SIGNOFF PASS).

The planted fault ``tests/faults/termination_leg_swapped.patch`` wires the second unit of leg 1 to leg 0 in the layout script, so that bit 0 switches two units and bit 1 one. The configuration rebuilds the layout with ``make layout`` and requires the row monotonic to fail. Under the fault two code steps fail to lower the resistance at every corner, and LVS fails as well.

The wiring adds capacitance at the line's end. With the block as Rd at code 4 (cold end on vdd) the impedance at 1 GHz is 49.55 - j1.05 ohm for the schematic and 49.35 - j1.84 ohm for the extraction, and its imaginary part is -1.08 ohm for the extraction without its wiring capacitors (an AC deck of the block alone through ``signoff sim`` at tt, and the same netlist in ngspice with its wiring capacitors removed). The wiring thus adds about 50 fF in effect beyond the 65 fF that the terminated half sections give up. Of the wiring, 16.7 fF is on the hot end, and 15.4, 26.2 and 44.6 fF on legs 0, 1 and 2, which reach the line through their resistors when the leg is off. A first drawing with single-finger switches side by side and one channel put 50.6 and 77.7 fF on legs 0 and 1, and 187 fF in effect at the line's end.

Decoupling
==========

The decoupling block ``decoupling`` of ``ip/decoupling.spice`` holds the 25 vgb units (xcvgb1 to xcvgb25, 30 um by 29.6 um, 44.5 pF) and the 3 vcas units (xcvcas1 to xcvcas3, 30 um by 28 um, 5 pF) of cap_mim_m3_1, which stood in distamp_ends and distamp_analog before. It is drawn by ``layout/decoupling.tcl`` from the kit's MIM generator, and ``make layout`` writes ``build/layout/decoupling.gds``. The block is 164.1 um wide and 190.8 um high. Its own sign-off configuration is ``signoff/decoupling.toml``.

.. image:: plots/decoupling_layout.png
   :width: 50%

The vgb units form one generator array of 5 by 5 and the vcas units one array of 3 by 1 above it. The generator joins the plates within each column. The script joins the columns' bottom plates with metal3 across the gaps between them and carries each column's top-plate strip up to a metal4 bar above its array. A metal3 strip between the arrays joins both arrays' bottom plates and carries a substrate tap. The top-plate contacts cover 20 % of each plate, in a strip down its middle, because Magic's extraction takes the top plate's metal4 over the bottom plate as more capacitance, about 82 fF a unit (4.6 %) with the generator's full cover.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vgb
     - metal4
     - bar above the vgb array
   * - vcas
     - metal4
     - bar above the vcas array
   * - vss
     - metal3
     - substrate tap at the right of the strip between the arrays

The two arrays hold different nets and are not matched to each other. Within each array every unit has the generator's spacing to its neighbours, and the contact strips are alike in every unit.

The block sits in distamp_ends of ``ip/distamp_network.spice``, which gains a vcas port, so distamp_analog, the lumped comparison and the model amplifier all use the one block. The model amplifier has no cascode gate, so it holds the network's vcas port on vss. The model bench's cell deck (``benches/model_cell.spice``) uses the block for its vcas decoupling with the vgb plates on ground, so that its probe on vgb still reads the replica alone.

``benches/decoupling_ac.sp`` drives each array from 50 ohm at its operating level (vgb at 0.86 V, vcas at 1.2 V, the other array held) and prints the capacitance at 1 MHz from the current. The rows cvgb_CORNER and cvcas_CORNER hold the extraction within 3 % of the schematic at the same corner, with bounds from the recorded schematic run ``signoff sim signoff/decoupling.toml decoupling_ac --corner CORNER --schematic``, because the kit's MIM density itself moves about 11 % at ss and ff.

.. list-table:: Capacitance at 1 MHz in pF, schematic from ``signoff sim ... --schematic``, extracted from ``signoff run signoff/decoupling.toml -j 2``
   :header-rows: 1

   * - Corner
     - vgb, schematic
     - vgb, extracted
     - vcas, schematic
     - vcas, extracted
   * - tt
     - 44.848
     - 45.384
     - 5.0923
     - 5.1586
   * - ss_hot
     - 50.323
     - 50.860
     - 5.7151
     - 5.7813
   * - ff_cold
     - 39.662
     - 40.198
     - 4.5027
     - 4.5689

The extraction lies 1.1 to 1.4 % above the schematic at every corner. DRC in KLayout and Magic, LVS, the extraction and the six rows pass (SIGNOFF PASS).

Amplifier with every block drawn
================================

With the cascode bias, the termination and the decoupling drawn, ``signoff/distamp.toml`` lists all four analog leaf blocks with their layouts, so every row of the amplifier simulates their extractions with capacitance, and signoff's notes name only the sequencer's standard cells as schematic. The figures below come from single benches, ``signoff sim signoff/distamp.toml BENCH --corner CORNER --samples 0 -j 1 --out build/try/NAME``. The column "core drawn" is the same command on the project before these blocks were drawn, with the extracted core and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Core drawn
     - Every block drawn
   * - S21 at 1 GHz
     - tt
     - 10.852 dB
     - 10.760 dB
   * - -3 dB bandwidth
     - tt
     - 8.586 GHz
     - 8.615 GHz
   * - flatness, 0.1 to 3 GHz
     - tt
     - 1.932 dB
     - 1.946 dB
   * - group-delay variation, 0.5 to 2.5 GHz
     - tt
     - 8.47 ps
     - 10.12 ps
   * - largest S11, 0.1 to 3 GHz
     - tt
     - -9.099 dB
     - -9.136 dB
   * - largest S22, 0.1 to 3 GHz
     - tt
     - -20.60 dB
     - -20.65 dB
   * - least Rollett K
     - tt
     - 4.366
     - 4.397
   * - S21 at 1 GHz
     - ss_hot
     - 10.212 dB
     - 10.182 dB
   * - -3 dB bandwidth
     - ss_hot
     - 8.548 GHz
     - 8.520 GHz
   * - group-delay variation
     - ss_hot
     - 19.32 ps
     - 19.73 ps
   * - largest S11
     - ss_hot
     - -9.293 dB
     - -9.331 dB
   * - gain of the 1 GHz tone after wake-up
     - tt
     - 10.767 dB
     - 10.675 dB
   * - wake-up time
     - tt
     - 75.589 ns
     - 75.589 ns
   * - power
     - tt
     - 36.014 mW
     - 36.012 mW
   * - boost charge while the pull-down is on
     - tt
     - 0.0037 fC
     - 0.00019 fC
   * - cas_pre high after cas_en falls
     - tt
     - 37.6 ps
     - 46.9 ps
   * - S21 of the model amplifier at 1 GHz
     - tt
     - 10.882 dB
     - 10.789 dB
   * - S21 of the transistor amplifier in the model bench
     - tt
     - 10.852 dB
     - 10.760 dB
   * - \|S21 of the model - S21 of the transistors\|
     - tt
     - 0.0298 dB
     - 0.0292 dB

Further single benches with every block drawn, against the whole sign-off run in the README's table (extracted core, other blocks schematic): the lines bench at tt saves 5.12 ps of group-delay variation on the lumped ladder (5.62 ps), the noise figure at tt is 4.80 dB, the pd bench at ff_hot gives 0.229 uA in power-down (0.229 uA), a highest drain-line voltage of 1.918 V and a turn-off of 411 ns, and the wake bench at ss_hot gives 10.09 dB of tone gain (10.12 dB) and a wake-up of 75.75 ns, with the tone within 1 dB 59.1 ns after release.

The termination's wiring (see Termination) costs most of the 0.09 dB at tt and the 1.7 ps of group-delay variation. At ss_hot, where the search sets code 7 and every leg is on, it costs 0.03 dB and 0.4 ps. With the decoupling block and the drawn cascode bias alone, before the termination was drawn, the model bench gave 10.885 dB for the model amplifier, 10.855 dB for the transistors and an error of 0.0295 dB at tt, against 10.882, 10.852 and 0.0298 dB before, which shows that the move of the capacitors into their block kept the shared network. The eye bench at tt with every block drawn (``signoff sim eye/eye.toml eye --corner tt -j 1 --out build/try/eye_tt``, model amplifier) gives an eye of 234.4 mV, 381.7 ps and 18.3 ps of jitter (67.7 % of the swing, 126.8 % of the ideal amplifier's height), against 238.9 mV, 381.8 ps and 18.2 ps (68.2 %, 127.8 %) in the record of ``make eye`` (``doc/eye.rst``).

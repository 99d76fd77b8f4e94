Drawn core
==========

The core (the four gain cells and the bias mirror of ``ip/distamp_core.spice``) is drawn by one Magic script, ``layout/distamp_core.tcl``, from the kit's device generators. ``make layout`` runs it in batch and writes ``build/layout/distamp_core.gds``. The script places generator cells and paints its own wires on metal1 to metal4. The lines, terminations, decoupling and cascode bias stay schematic. The sequencer is the routed block of the stock flow (Routed sequencer, below).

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

Routed sequencer
----------------

The sequencer is not drawn by hand. ``make seq-route`` runs the kit's stock OpenROAD flow on ``rtl/distamp_seq.sv`` into ``build/seq_route`` and writes ``build/seq/distamp_seq.gds`` from its routed GDS, with each pin drawn on its metal and the ports labelled clk, pd, bias_en, cas_pre, cas_en, ready, vdd and vss. The block is 60 um by 60 um with a 50 um by 50 um core of 18 standard-cell rows, of which the logic cells cover 462 um2 (19%). The signal pins leave on metal2 at the bottom edge (bias_en, cas_pre) and on metal3 at the side edges (clk, pd, cas_en, ready). The grid has metal1 rails along the rows, three metal4 straps and three metal5 stripes, which carry the vdd and vss labels.

.. image:: plots/distamp_seq_layout.png
   :alt: Layout of the routed sequencer

The image is written by ``make seq-png`` from ``build/seq/distamp_seq.gds`` with the same layers as the core's (metal5 hidden).

The block holds 44 logic cells, 30 tap cells and 280 fill cells. Every instance has its VPWR on vdd and its VGND on vss in the routed database, the clock gate included, which ``flow/run.tcl`` checks in the final DEF and database. ``signoff/distamp.toml`` lists distamp_seq with this GDS as its layout and the netlist written from ``6_final.v`` as its schematic, with capacitance extracted. The tap and fill cells hold no device, so the schematic leaves them out, and LVS sees their wells and taps on the rails. ``signoff run signoff/distamp_seq.toml -j 2`` passes DRC in KLayout and Magic and LVS, and its row holds the extracted block to the designed count of clock edges from release to ready (Sequencer, Block sign-off).

Drawn core
==========

The core (the four gain cells and the bias mirror of ``ip/distamp_core.spice``) is drawn by one Magic script, ``layout/distamp_core.tcl``, from the kit's device generators. ``make layout`` runs it in batch and writes ``build/layout/distamp_core.gds``, with the cut counts, widths and strip edges of the drawing in ``build/layout/distamp_core.paths`` beside it. The script places generator cells and paints its own wires on local interconnect and metal1 to metal5. The cascode bias, the termination and the decoupling are drawn in the same way as leaf blocks of their own, and the sequencer is the routed block of the stock flow (see below). The line sections stay schematic.

The drawn core is 576.6 um wide and 39.9 um high. The amplifier's configuration, ``signoff/distamp.toml``, simulates the extraction with capacitance only in every locked row, because Magic extracts no inductance. The core's own configuration, ``signoff/distamp_core.toml``, extracts resistance as well and holds the core's currents and transadmittance against the schematic.

.. image:: plots/distamp_core_layout.png
   :width: 100%

The image is written by ``make layout-png`` from the GDS of the script, with metal1 to metal5, poly, diffusion, well and the MIM layers shown.

Floorplan
---------

The four cells sit in one row at a pitch of 102.0 um, in the order of the line taps. Each column holds, from left to right, a replica group, the cell, its 200 ohm damping resistor and its 0.8 pF MIM capacitor, then the steering cascode's own resistor and capacitor of the same sizes. The cell's common-source device is placed at the bottom and its cascode above it, and both share one guard-ring side. The steering cascode is a third strip of the same kind over the cell, above the metal2 trunks, with its own guard ring. Each cell device is one strip of 42 gates of 4 um, 40 active and one dummy at each end, and each replica device one strip of 22 gates, 4 active and nine dummies at each end. The resistor is a res_high_po of 5.73 um by 2.33 um, and the capacitor is 20 um by 20 um with its top plate brought to the cascode gate on metal4.

A vss strap of metal3, metal4 and metal5, each 10.1 um wide, runs under the whole row and under the bias block. Under every strip a metal2 collector takes the source fingers down to the strap through fields of via2 and via3, and the strap's layers are joined by via3 and via4 fields in every column. The guard rings, the damping resistors' rings and the capacitors' bottom plates are tied to the same strap.

The gate taps g1 to g4 leave on metal1 at the bottom edge, right of each cell, and the drain taps d1 to d4 leave on metal3 at the top edge over each cell's centre. The gate bars of a cell's common-source strip leave it on opposite sides, because the dummies' gate contacts block the other side, so the top bar loops round the guard ring under the strip to meet the bottom bar. The cascode's bars meet in the same way over the upper ring, and so do the steering strip's over its own ring, from which its gate runs on metal2 to its resistor and on metal4 to its capacitor. The vgb, lvcas, vcas and vsteer trunks run on metal2 above the cells.

The steering strip's middle-node terminals are joined on a metal2 plate, which reaches the cell's middle plate on two metal3 straps, one at each side of the drain tap. Its drain terminals rise on two metal3 straps at the same places to a vdd strap of metal4 and metal5, 4.5 um wide, which runs over the whole row and over the PMOS mirror. Over the mirror the strap is stitched to the mirror's metal2 supply along its whole length. The vdd pin sits on the strap between cells 2 and 3, so that the steering drains' current divides evenly on its way to the pin. The steering strip's guard ring reaches the vss strap on a metal3 drop from the left end of its top side.

The bias mirror is placed at the right end of the row. Its NMOS devices stand in one row below a channel of metal3 tracks, one track a net, and the PMOS mirror stands above the channel. Every signal terminal reaches its track on a metal2 riser. The NMOS sources and every NMOS guard ring go down to a metal2 rail, which joins the strap.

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
   * - vss
     - metal4 and metal5 strap
     - one pin under each cell and one under the bias block
   * - vcas
     - metal2
     - left end of its trunk
   * - vgb
     - metal2
     - where the sense trunk meets the force trunk, left of the bias block
   * - iref, bias_en, icas
     - metal3
     - right end of each track in the bias channel
   * - vsteer
     - metal2
     - left end of its trunk
   * - lp_en, lp
     - metal3
     - right end of each track in the bias channel
   * - vdd
     - metal4 strap
     - between cells 2 and 3

vgb force and sense
-------------------

The replica's 1.8 mA reaches its four groups on a force trunk, while the groups' gates sit on a separate sense trunk that carries no current. The two trunks meet only at the vgb pin, where the gate line also takes vgb. With one trunk, the 0.5 um metal2 dropped up to 88 mV along the row (resistance extracted, tt), the replica's gates sat below the cells' gates, and the cells carried up to 6.9 mA. Each group's drain crosses the sense trunk on a metal3 jumper with two via2 cuts at each end.

Ground and current paths
------------------------

Every path is sized for 5.5 mA a column, the ff_hot current of a cell and its replica group with 3% added, and the strap for 22 mA in all. The limits are the kit's at 90 C, from its technology LEF: mcon 0.36 mA a cut, via1 0.29, via2 and via3 0.48, via4 2.49, metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, metal5 10.17 mA/um. The cut counts and widths below are those printed by ``make layout`` into ``build/layout/distamp_core.paths``, for each cell (all four are drawn alike). The source terminals of the common-source strips are contacted over their whole height (11 mcon cuts a terminal), and the other terminals over the half that carries their via1 cuts (5 a terminal).

.. list-table:: Current paths of one column at 5.5 mA
   :header-rows: 1

   * - Path
     - Level
     - Drawn
     - Limit, mA
     - Use
   * - cell source
     - mcon
     - 231 cuts
     - 83.2
     - 7 %
   * -
     - metal1
     - 21 terminals of 0.23 um, 4.83 um
     - 13.5
     - 41 %
   * -
     - via1
     - 84 cuts
     - 24.4
     - 23 %
   * -
     - metal2 collector
     - 21.27 um
     - 59.6
     - 9 %
   * -
     - via2
     - 1248 cuts
     - 599
     - 1 %
   * -
     - via3
     - 1196 cuts
     - 574
     - 1 %
   * - middle node
     - mcon
     - 100 cuts
     - 36.0
     - 15 %
   * -
     - metal1
     - 20 terminals of 0.23 um, 4.60 um
     - 12.9
     - 43 %
   * -
     - via1
     - 80 cuts
     - 23.2
     - 24 %
   * -
     - metal2
     - 19.48 um
     - 54.5
     - 10 %
   * - cell drain
     - mcon
     - 100 cuts
     - 36.0
     - 15 %
   * -
     - metal1
     - 20 terminals of 0.23 um, 4.60 um
     - 12.9
     - 43 %
   * -
     - via1
     - 80 cuts
     - 23.2
     - 24 %
   * -
     - metal2 collector
     - 1.6 um on each side of the tap, 3.20 um
     - 8.96
     - 61 %
   * -
     - via2 at the tap
     - 15 cuts
     - 7.2
     - 76 %
   * -
     - metal3 tap
     - 2.4 um
     - 16.3
     - 34 %
   * - replica group source
     - via1
     - 12 cuts on the active sources
     - 3.48
     - 14 % at its 0.5 mA
   * -
     - metal2 collector
     - 11.67 um
     - 32.7
     - 2 %
   * -
     - via2, via3
     - 672 and 644 cuts
     - 323, 309
     - under 1 %
   * - replica group drain
     - via2 of the jumper
     - 2 cuts at each end
     - 0.96
     - 52 % at its 0.5 mA
   * - steering middle node, 2.75 mA
     - mcon
     - 105 cuts
     - 37.8
     - 7 %
   * -
     - via1
     - 84 cuts
     - 24.4
     - 11 %
   * -
     - metal2 plate
     - 19.48 um
     - 54.5
     - 5 %
   * -
     - via2 at the strip
     - 108 cuts
     - 51.8
     - 5 %
   * -
     - metal3 straps
     - 2 of 7.5 um, 15.00 um
     - 102
     - 3 %
   * -
     - via2 at the cell's middle plate
     - 396 cuts
     - 190
     - 1 %
   * - steering drain, 2.75 mA
     - mcon
     - 100 cuts
     - 36.0
     - 8 %
   * -
     - via1
     - 80 cuts
     - 23.2
     - 12 %
   * -
     - metal2 plate
     - 1.70 um high, with via2 along 15.00 um of it
     - 42.0
     - 7 %
   * -
     - via2
     - 108 cuts
     - 51.8
     - 5 %
   * -
     - metal3 straps
     - 2 of 7.5 um, 15.00 um
     - 102
     - 3 %
   * -
     - via3 into the vdd strap
     - 324 cuts
     - 155
     - 2 %
   * - vdd strap, 11 mA
     - metal4, metal5
     - 4.5 um each
     - 30.6, 45.8
     - 14 % on the two together
   * -
     - via4
     - 720 cuts
     - 1793
     - 1 %
   * -
     - via3, via2 of the stitch over the mirror's 2.6 mA
     - 1872 and 1456 cuts
     - 899, 699
     - under 1 %
   * - strap, 22 mA
     - metal3, metal4, metal5
     - 10.1 um each
     - 68.7, 68.7, 102.7
     - 9 % on the three together
   * -
     - via3, via4
     - 7115 and 2142 cuts
     - 3415, 5334
     - 1 %

The steering paths are sized for half a cell's current at ff_hot with 3 % added, 2.75 mA a cell and 11 mA in the vdd strap, which they carry in low gain. The switched mirror units are switched in their gate path, which carries no dc current, so the gate switch and its pull-up (xgaten, xgatep and xlpoff, 1 um each) have no path of their own in the table. The replica group's own paths carry a quarter of the replica's 1.8 mA, so its column's 5.5 mA flows almost wholly in the cell's paths. The drain metal2 carries half the cell's current on each side of the tap.

Magic's resistance extraction gives a net one port, at the label of that net painted last, so the script paints the pin of column 3 last. The strap then carries at most two columns' current past any cell, and the spread of the cells' currents is about 1 %. On an earlier drawing with the bias block's pin taken as the port it was 1.4 %.

Matching
--------

Every strip of the cells and the replica ends in dummy gates in the same diffusion, so no active finger lies at a diffusion edge and every active finger has a gate on both sides at the 0.48 um pitch. The cells' strips, the steering strips among them, carry one dummy at each end, with its gate and outer terminal tied to the guard ring on local interconnect. The replica's 16 fingers are split into four groups of four beside the cells, so that a gradient along the row moves the replica and the cells alike, and each group's strips carry nine dummies at each end. The replica's dummy gates sit on the strip's own gate net (vgb below, lvcas above) and every dummy terminal on the strip's end source (vss below, the group's middle node above), so each dummy has its drain and source on one net, and the gate bars run over every finger.

The kit's model moves a finger's current with the sum of 1/(sa + L/2) and 1/(sb + L/2), where sa and sb are the distances from the gate to the two ends of its diffusion. The nine dummies bring the replica's mean of that sum within 4 % of the cells'. The distances below are printed by the script and are the same when read from the GDS with KLayout (the first drawing's strips are shown for comparison). They are the same in every column.

.. list-table:: Gate to diffusion edge, active fingers
   :header-rows: 1

   * - Strip
     - Gates
     - Active
     - Nearest, um
     - Farthest, um
     - Mean of 1/(sa + L/2) + 1/(sb + L/2), 1/um
   * - cell, common-source, cascode and steering cascode
     - 42
     - 40
     - 0.79
     - 19.51
     - 0.358
   * - replica group, lower and cascode
     - 22
     - 4
     - 4.63
     - 6.07
     - 0.372
   * - first drawing, cell
     - 40
     - 40
     - 0.31
     - 19.03
     - 0.485
   * - first drawing, replica group
     - 4
     - 4
     - 0.31
     - 1.75
     - 2.522

The last column is computed from the distances with L = 0.15 um. Magic writes no sa or sb, so no simulation sees these differences, and the figures are the geometry's only.

The PMOS mirror is one 104-finger device of 4 um by 0.25 um with a shared source. Its 52 drain fingers are assigned to the four replica units that lp switches off (8), the diode (8), the replica source (28), the local cascode copy (4) and the icas copy (4). The switched units take the first 8 drain fingers at the left end, so that their gate bars can be cut from the others and joined at that end to their own net (pswitched). The other 44 follow the pattern ``r d r r l r d r r c r``, mirrored and repeated once, which is symmetric about the centre of those 44. A 2-finger dummy with every terminal on vdd closes each end. The NMOS reference pair is placed as five single 4 um by 0.5 um fingers in the order copy, copy, ref, copy, copy, between two dummies with every terminal on vss.

Guard rings
-----------

Every p-tap ring reaches the vss strap on metal: the cells' and replicas' rings through via1 on their bottom sides into the collectors, the damping resistors' rings through a via1 and a metal2 drop, and the bias row's rings through via1 on their bottom sides into the rail. ``layout/tap_check.py`` reads the GDS with KLayout, builds the connectivity of tap, local interconnect and metal1 to metal5 through their cuts, and fails with the places of every p-tap region that has no metal path to a vss label. A via3 over a MIM's top plate is taken to land on the plate. On the GDS of this script it finds all 46 p-tap regions tied. On the first drawing of the core it found 26 of 34 untied. A p-tap over deep n-well is the body tap of an isolated p-well (the termination's nfet switches, whose bodies sit on the cold end), so it must reach a labelled port instead of vss. ``make tap-check``, which ``make check`` runs, applies the check to the GDS of every drawn block. On the current drawings it finds every p-tap tied: 46 in the core, 105 in the cascode bias, 11 in the termination (4 of them over deep n-well, on cold), 1 in the decoupling and 30 in the routed sequencer.

Schematic changes for the match
-------------------------------

The schematic follows what is drawn, with the same devices and values:

- Each cell's cascode strip has a dummy gate at each end between the strip's end source (the middle node) and a terminal tied to the ring, so each appears in the schematic as an off device from the middle node to vss (xdummy_left and xdummy_right in each gain cell). The cell's lower strip's dummies have every terminal on vss, and signoff drops them.
- Each replica group's dummies appear as one device a strip (xrepdummy1 to xrepdummy4 from vss to vss with the gate on vgb, xrepcasdummy1 to xrepcasdummy4 from the group's middle node to itself with the gate on lvcas), because signoff keeps a shorted device whose gate is on another net.
- The replica cell is four instances of four fingers (xreplica1 to xreplica4 under xrepcas1 to xrepcas4), each with its own cascode node.
- The damping resistor is the generator's sky130_fd_pr__res_high_po_5p73 at l = 2.33 um (200 ohm). The 2.85 um generator's model gives about 300 ohm in its heads alone.
- The hold resistor is sky130_fd_pr__res_high_po_0p35 at l = 2.48 um, which gives the value of the former generic resistor.
- The estimated wire-load capacitors are removed, because LVS refuses ideal elements.
- Each steering strip's dummies sit between the middle node and the ring, as the cascode strip's do (xsteerdummy_left and xsteerdummy_right).
- The replica's PMOS mirror units are two devices, xpreplica (14 units, on pgate) and xpswitched (the 4 switched units, on pswitched), because their gate bars are cut apart.
- The vgb hold has two hold devices of one finger each, 3.8 um and 4.9 um wide, each behind its own 4 um switch.

Extraction at the taps
----------------------

The capacitances below are summed from the capacitors of the amplifier's extraction (capacitance only), written by ``make layout-caps`` (``signoff extract signoff/distamp.toml distamp_core``, then ``tclsh layout/tap_caps.tcl build/extracted/distamp_core.spice``). The mid column is the coupling to the cell's own cascode node, which the line sees almost as capacitance to ground because that node has a low impedance. The lines were designed with an estimate of 10 fF a tap.

.. list-table:: Extracted capacitance at the taps, fF
   :header-rows: 1

   * - Tap
     - to vss
     - to mid
     - to other nets
     - total
     - above 10 fF
   * - g1 to g4
     - 21.4
     - 5.1
     - 1.0
     - 27.5
     - 17.5
   * - d1 to d4
     - 2.1
     - 14.7
     - 6.4
     - 23.2
     - 13.2

The four cells agree within 0.1 fF. No tap is more than 20 fF above the estimate, so the lines keep their own capacitance. The gate taps gained 7.6 fF on the first drawing (19.9 fF), mostly to vss. Of that, 1.7 fF is the tap's run across the strap to the bottom edge and 0.3 fF the full-height metal1 on the source terminals (each measured by drawing the script without it), and the rest lies in the gate loop and bars under the source collector.

Resistance extracted
--------------------

``signoff/distamp_core.toml`` extracts the core with resistance and runs ``benches/core_dc.sp`` at tt and ff_hot. The deck holds the core with the cascode bias, 100 uA into iref, the gates fed from vgb through the gate line and Rg, and the drains fed from vdd through Rd, the drain line and the bench choke. Cell 1 is reached through ideal bias tees, so that an AC run at 1 GHz drives its gate alone and shorts its drain, and the deck prints Re(Y21) with each cell's current, their spread and vgb. The deck holds the trim at code 8, because the bench choke ties the drain line to vdd at dc and leaves a trim search no termination to read. The deck takes the mode parameters (``gain_lo`` and ``lp``, both 0 in the deck). In low gain a bench source drives vsteer from vcas, as the cascode bias does, and the figure of each cell is the current into its drain tap, which is half the cell's. In lp both lp_en and lp are driven high. The bounds of the rows are 2 % either side of a recorded run of the schematic core, ``signoff sim signoff/distamp_core.toml core_dc --corner tt,ff_hot --schematic --samples 0 -j 2``, once as it stands and once each with ``--at gain_lo=1`` and ``--at lp=1``.

The netlist that these rows simulate is the project's own extraction, given to signoff by the cell's ``extracted`` key, which signoff matches against the schematic before it is used. ``make layout`` writes it (``layout/core_extract.tcl``, into ``build/layout/extract/distamp_core.spice``) with Magic's resistance extraction (flattened, extract all, ext2sim, extresist, ext2spice with extresist on and every capacitor) from a copy of the kit's tech file in which the diffusion's resistance is set to 0. That copy has the 18 diffusion-contact lines (ndc, nsc, ndic, pdc, psc, pdic, mvndc and mvpdc with their groups) and the 12 diffusion sheet-resistance lines (n, p, mvn and mvp diffusion) of the extract section's nominal, high and low variants at 0. Poly, local interconnect, metal, mcon and via resistance stay as the kit gives them, and so do the resistor diffusions. The reason is that the kit's nfet_01v8 model already carries the series resistance of a contacted device, from the channel's edge through the diffusion and its contacts, in rdsw = 65.968 ohm·um for source and drain together (rdsmod = 0). Magic's tech file gives 185 ohm a licon cut on n-diffusion, 585 ohm on p-diffusion and 120 ohm a square of n-diffusion, which its extraction puts in series with each 4 um finger's source as about 44 ohm (about 176 ohm·um a side), so it counts that resistance a second time. Every column's vss pin is a port of the one vss net, as the amplifier joins them. The netlist holds 8,105 resistors. The script fails when a port of the schematic is missing, when the netlist holds no resistor, or when a vss pin is not a port node of the resistance extraction.

.. list-table:: Core at dc and cell 1 at 1 GHz, on the project's extraction
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Schematic, ff_hot
     - Extracted, ff_hot
   * - cell 1, mA
     - 4.3565
     - 4.3537 (-0.06 %)
     - 4.7835
     - 4.8756 (+1.93 %)
   * - cell 2, mA
     - 4.3575
     - 4.3596 (+0.05 %)
     - 4.7853
     - 4.8829 (+2.04 %)
   * - cell 3, mA
     - 4.3602
     - 4.3635 (+0.08 %)
     - 4.7903
     - 4.8896 (+2.07 %)
   * - cell 4, mA
     - 4.3645
     - 4.3697 (+0.12 %)
     - 4.7984
     - 4.9002 (+2.12 %)
   * - vgb, V
     - 0.86694
     - 0.86846 (+0.18 %)
     - 0.82067
     - 0.82135 (+0.08 %)
   * - Re(Y21) of cell 1 at 1 GHz, mS
     - 38.606
     - 37.891 (-1.85 %)
     - 37.292
     - 36.993 (-0.80 %)
   * - low gain, cell 1 at its drain tap, mA
     - 2.2210
     - 2.2302 (+0.41 %)
     - 2.4662
     - 2.5279 (+2.50 %)
   * - low gain, cell 4 at its drain tap, mA
     - 2.2450
     - 2.2528 (+0.35 %)
     - 2.4987
     - 2.5586 (+2.40 %)
   * - low gain, Re(Y21) of cell 1, mS
     - 19.848
     - 19.717 (-0.66 %)
     - 19.376
     - 19.482 (+0.55 %)
   * - lp, cell 1, mA
     - 3.4165
     - 3.4043 (-0.36 %)
     - 3.7640
     - 3.8275 (+1.69 %)
   * - lp, cell 4, mA
     - 3.4215
     - 3.4147 (-0.20 %)
     - 3.7734
     - 3.8433 (+1.85 %)
   * - lp, vgb, V
     - 0.84121
     - 0.84210 (+0.11 %)
     - 0.79163
     - 0.79140 (-0.03 %)
   * - lp, Re(Y21) of cell 1, mS
     - 34.098
     - 33.450 (-1.90 %)
     - 32.685
     - 32.460 (-0.69 %)

The schematic columns are from the recorded runs above, and the extracted columns from ``signoff run signoff/distamp_core.toml -j 2`` (SIGNOFF FAIL). In low gain the vgb row reads as in high gain, and cells 2 and 3 lie between cells 1 and 4 in every mode. At tt every row holds. At ff_hot the rows of cells 2, 3 and 4 in high gain miss their bounds by 0.04 to 0.12 %, and the four cells in low gain miss theirs by 0.4 to 0.5 %, so those seven rows stay open. In lp every row holds.

These figures come from ``signoff sim ... core_dc`` runs on copies of the configuration whose ``extracted`` key points at an edited copy of the netlist. With every resistor of the extraction at 1 mohm the cells read the schematic's currents at tt within 0.01 % and 1.3 % high at ff_hot, the ff models' effect described below. The wiring adds the rest. With the vss resistors alone at 1 mohm, cell 1 reads 4.3858 mA at tt (+0.67 %), so the source path takes about 0.5 % off the cells while the other nets raise vgb by about 0.9 mV. The vgb net's own resistance accounts for about 0.2 % of that, and vdd, pgate and the middle nodes for almost none in high gain. In low gain the vdd path was the cause of most of the offset while the vdd pin sat at the mirror (cell 1 at +1.25 % at tt), and the pin on the strap between cells 2 and 3 brought it to +0.41 %.

At ff_hot the currents lie 1.9 to 2.1 % high and Re(Y21) is less low than at tt because of the kit's ff models. The extraction writes every finger as a device of its own, and at ff_hot a 4 um finger at vgs = 0.82 V and vds = 0.6 V carries 131.4 uA as a device of one finger and 128.0 uA in a device of 40 fingers, while at tt the two agree (plain ngspice runs with signoff's header for each corner). The extraction with every resistor at 1 mohm reads cell 1 at +1.3 % and Re(Y21) at +0.75 % against the schematic at ff_hot, and within 0.02 % at tt.

Magic's own extraction with resistance, which signoff makes when the cell has no ``extracted`` key, gives the figures below (the same command before the key was set, with the former precharge in the cascode bias, against the schematic run of that time). It keeps one vss label (column 3's, the one painted last) as the net's only port, so every column's current runs along the strap to column 3.

.. list-table:: Core on Magic's own extraction with resistance
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Magic, tt
     - Schematic, ff_hot
     - Magic, ff_hot
   * - cell 1, mA
     - 4.3565
     - 4.1631 (-4.4 %)
     - 4.7627
     - 4.5973 (-3.5 %)
   * - cell 2, mA
     - 4.3574
     - 4.1792 (-4.1 %)
     - 4.7644
     - 4.6156 (-3.1 %)
   * - cell 3, mA
     - 4.3601
     - 4.2046 (-3.6 %)
     - 4.7694
     - 4.6453 (-2.6 %)
   * - cell 4, mA
     - 4.3644
     - 4.1998 (-3.8 %)
     - 4.7775
     - 4.6433 (-2.8 %)
   * - spread of the four, %
     - 0.18
     - 0.99
     - 0.31
     - 1.04
   * - vgb, V
     - 0.86694
     - 0.87015 (+0.37 %)
     - 0.82066
     - 0.82225 (+0.19 %)
   * - Re(Y21) of cell 1 at 1 GHz, mS
     - 38.607
     - 35.032 (-9.3 %)
     - 37.154
     - 33.784 (-9.1 %)

On that netlist the spread and vgb hold their rows, but the cells read 2.6 to 4.4 % low and Re(Y21) about 9 % low. Setting every vss resistor of it to 1 mohm, by hand with signoff's deck, brings the cells to 2.3 % low and Re(Y21) to 2.9 % low, and the source contacts alone cost Re(Y21) about 6 % (37.48 against 35.39 mS).

vgb hold
--------

In power-down iref alone drives a hold device whose gate is tied to vgb, so that the cells wake from the mode's own vgb. The hold device is picked by the lp pin, because the sequencer clears lp_en in power-down. It is 3.8 um wide in high gain and 4.9 um in lp, one finger each behind a 4 um switch, so that 100 uA runs at about the replica's 112.5 uA and 87.5 uA a 4 um finger. The widths were set for the least error at tt. ``benches/hold_dc.sp`` takes two operating points, awake and in power-down with lp_en cleared, and prints ``vgb_error_mv``, vgb held less vgb awake. Low gain reads as high gain, because the steering cascodes do not reach the replica.

.. list-table:: vgb held less vgb awake, mV
   :header-rows: 1

   * - Mode
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - high gain, schematic
     - 0.16
     - 15.74
     - 14.53
     - -8.02
     - -10.86
   * - lp, schematic
     - -0.16
     - 12.61
     - 7.82
     - 5.28
     - -31.65
   * - high gain, extracted
     - 0.60
     -
     -
     - -6.40
     -
   * - lp, extracted
     - 0.76
     -
     -
     - 8.13
     -

The schematic rows are from ``signoff sim signoff/distamp_core.toml hold_dc --corner tt,ss_hot,ff_hot,ff_cold --samples 0 -j 2 --schematic``, with ``--at lp=1`` for lp, and ss_cold from the ss_hot corner with ``--at temp=-20``, which is the ss_cold corner of the amplifier's configuration. The extracted rows are the same command at tt and ff_hot without ``--schematic``, on the core's extraction with resistance. The error follows the process corner, high at ss and low at ff. The 3.8 kohm resistor that sets the hold device's drain explains little of it: drawn 17 % longer or shorter, it moves the error at tt by 3.0 mV and -2.8 mV (the same command at tt on a copy of the schematic). The rest of the spread is not explained yet, and the error in lp at ff_cold is open.

Results with the extracted core
-------------------------------

The amplifier on the new extraction (capacitance only) at tt, from ``signoff sim signoff/distamp.toml sparam --corner tt --samples 0 -j 1 --out build/try/sparam_tt`` and the same with ``model`` and ``--out build/try/model_tt``. The schematic column is the sparam command with ``--schematic`` and ``--out build/try/sparam_tt_schematic``. The trim search set code 4 in each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
   * - S21 at 1 GHz
     - 10.922 dB
     - 10.836 dB
   * - -3 dB bandwidth
     - 8.782 GHz
     - 8.512 GHz
   * - flatness, 0.1 to 3 GHz
     - 1.897 dB
     - 1.963 dB
   * - group-delay variation, 0.5 to 2.5 GHz
     - 5.827 ps
     - 8.579 ps
   * - largest S11, 0.1 to 3 GHz
     - -9.063 dB
     - -9.051 dB
   * - largest S22, 0.1 to 3 GHz
     - -20.557 dB
     - -20.609 dB
   * - least Rollett K, largest abs(delta)
     - 5.466, 0.591
     - 4.498, 0.591
   * - model against the transistors at 1 GHz
     -
     - 0.032 dB
   * - model's Y11, Y21 and Y22 errors
     -
     - 0.58 %, 0.13 %, 0.12 %
   * - model's band errors, S21 and S11
     -
     - 0.044 dB, 0.0070
   * - model's delay error
     -
     - 0.95 ps

At ss_hot the same sparam command (``--corner ss_hot``, ``--out build/try/sparam_ss_hot``) gives 10.196 dB, 8.480 GHz and 19.501 ps of group-delay variation with code 7, against 10.212 dB, 8.548 GHz and 19.315 ps in the results table of the README, which came from the first drawing.

The model bench found cell 1 at 4.3565 mA with gm = Re(Y21) = 38.74 mS on the capacitance-only extraction, so the contact resistance that the core's own configuration sees is not in the amplifier's rows.

Checks
------

``make layout-check`` runs the tap check and then ``signoff run signoff/distamp_core.toml``, which runs DRC in KLayout and Magic, LVS with Magic and netgen, the extraction with resistance, the core's rows and its two planted faults. The row cell_current holds the four cells' total current at tt between 12 mA and 28 mA. The lower bound keeps S21 at tt above 7 dB even if gm falls in proportion to the current, and the upper bound keeps the power below 60 mW and the drain line's overshoot at power-down entry within the 1.95 V that the models cover.

The planted fault ``tests/faults/cascode_gate_open.patch`` leaves the via between cell 3's cascode gate fingers and its damping resistor unpainted, and LVS must fail. ``tests/faults/ground_via_single.patch`` draws the via2 and via3 fields under cell 2's source collector as one via of each kind. LVS still matches, and the spread row fails at 12.03 % at tt and 11.98 % at ff_hot (the faults check of ``signoff run signoff/distamp_core.toml -j 2``). Both layout faults rebuild the layout with ``make layout``.


Parts of the source path
------------------------

The share of each part of the wiring was found by hand on a first form of the project's extraction, which set only the diffusion contacts to 0 and kept column 3's vss label as the only port (Re(Y21) 37.296 mS at tt, -3.40 %, and 36.185 mS at ff_hot, -2.61 %). Those runs were plain ngspice runs of the bench's own deck, with signoff's models and start-up file, on edited copies of that netlist. With every resistor at 1 mohm, Re(Y21) at tt read 38.598 mS, within 0.02 % of the schematic. Extracting again with one layer's resistance at a time set to 1 mohm raised Re(Y21) by 1.16 % for the strap (metal3 to metal5), 0.55 % for via1 to via4, 0.39 % for mcon, 0.29 % for metal1, 0.09 % for metal2, 0.08 % for poly and 0.91 % for the diffusion's sheet resistance. With the five vss labels kept as ports, Re(Y21) read 37.610 mS (-2.58 %), and with the sheet resistance also at 1 mohm 37.955 mS (-1.69 %), which the extraction as built reproduces within 0.1 %.

The amplifier's configuration, ``signoff/distamp.toml``, extracts the core with capacitance only, so neither the diffusion nor the source path's metal enters its rows.

Routed sequencer
================

The sequencer is not drawn by hand. ``make seq-route`` runs the kit's stock OpenROAD flow on ``rtl/distamp_seq.sv`` into ``build/seq_route`` and writes ``build/seq/distamp_seq.gds`` from its routed GDS, with each pin drawn on its metal and the ports labelled clk, pd, gain_lo, lp, bias_en, cas_pre, cas_en, steer_en, lp_en, ready, vdd and vss. The block is 60 um by 60 um with a 50 um by 50 um core of 18 standard-cell rows, of which the logic cells cover 475 um2 (19%). The signal pins leave on metal2 at the bottom edge (clk, pd, ready, gain_lo, steer_en, lp, lp_en) and on metal3 at the right edge (bias_en, cas_en, cas_pre). The grid has metal1 rails along the rows, three metal4 straps and three metal5 stripes, which carry the vdd and vss labels.

.. image:: plots/distamp_seq_layout.png
   :alt: Layout of the routed sequencer

The image is written by ``make seq-png`` from ``build/seq/distamp_seq.gds`` with the same layers as the core's (metal5 hidden).

The block holds 40 logic cells, 30 tap cells and 262 fill cells. Every instance has its VPWR on vdd and its VGND on vss in the routed database, the clock gate included, which ``flow/run.tcl`` checks in the final DEF and database. ``signoff/distamp.toml`` lists distamp_seq with this GDS as its layout and the netlist written from ``6_final.v`` as its schematic, with capacitance extracted. The tap and fill cells hold no device, so the schematic leaves them out, and LVS sees their wells and taps on the rails. ``signoff run signoff/distamp_seq.toml -j 2`` passes DRC in KLayout and Magic and LVS, and its row holds the extracted block to the designed count of clock edges from release to ready (Sequencer, Block sign-off).

Cascode bias
============

The cascode bias of ``ip/cascode_bias.spice`` is drawn by ``layout/cascode_bias.tcl`` from the kit's generators, and ``make layout`` writes ``build/layout/cascode_bias.gds``. The block is 685.1 um wide and 53.0 um high. Its own sign-off configuration is ``signoff/cascode_bias.toml``, and ``signoff/distamp.toml`` simulates its extraction in every row through the layout key of its cell.

.. image:: plots/cascode_bias_layout.png
   :width: 100%

Floorplan
---------

The NMOS devices stand in one row over a vss rail on metal2. The PMOS devices stand in a second row to the right of them, above a channel of metal3 tracks (one track a net) and under a vdd rail on metal2 that covers the upper half of every PMOS. The PMOS row stands 6.4 um above the channel's top, so that the gate contacts of its 10 um fingers clear the highest track. Every terminal reaches its track on a metal2 riser. The PMOS row starts where the NMOS row ends, so that the risers from below and from above never share an x. Every device is drawn as single fingers, each in its own guard ring, and every ring is tied to its rail through the generator's metal1 on one side of the ring.

From left to right the NMOS row holds the enable inverter, the NAND, the pull-down switch, the main stack, the follower's tail (sixteen top fingers, eight bottom fingers and sixteen switch fingers), its low-gain share (eight, four and eight fingers), the detector, the clamp and its switch, the 5.6 kohm clamp resistor, the inverters of the precharge and of the output switch, the join's NMOS switch, the pair (sixteen fingers of 4 um, the two sides interleaved ABBA), the join resistor and then the steering gate's devices: its inverter, the NOR that enables the low-gain tail, the vsteer pull-down switch, the vsteer clamp and its switch, and the low-vt NMOS side of the vsteer switch (four fingers of 4 um by 0.15 um). The PMOS row holds the enable inverter, the NAND's pull-ups, the detector, the inverters of the precharge and of the output switch, the join's PMOS switch, the gate pull-up (two fingers of 8 um), the low-vt diode and boost (64 fingers of 10 um by 0.5 um, interleaved ABBA), the output switch (sixteen fingers of 8 um by 0.3 um) the boost switch (sixteen fingers of 8 um by 0.15 um), and then the pull-ups of the steering inverter and the NOR and the low-vt PMOS side of the vsteer switch (eight fingers of 8 um by 0.35 um). The two 47 um pull-down resistors, for vcas and for vsteer, stand upright beyond both rows, centred on the channel. The ring of the vcas resistor is tied to an extension of the vss rail, and the ring of the vsteer resistor to it by metal2 along their lower sides, below the end of the weak riser.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - icas, cas_pre, cas_en, steer_en, vcas, vsteer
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

The main stack (xtop, xbottom and xensw) repeats the replica stack of the bias mirror (xltop, xlbottom and xlfoot, drawn by ``layout/distamp_core.tcl``), so that vcas follows the replica's own cascode node. Both are drawn as two single top fingers of 4 um by 0.15 um, one bottom device of 1.5 um by 0.3 um and two single enable fingers of 4 um by 0.15 um, in that order, with the same orientation, the same 1.35 um between guard rings and the same terminal wiring. Both stand between a 1 um by 0.15 um device on the left (the pull-down switch xpdsw here, the replica's switch xloff in the core) and a 4 um by 0.15 um device on the right (the first top finger of the follower's tail here, the hold switch xholdsw in the core). Two differences remain. The rings here are tied to vss, while the bias row of the core has untied rings today, and the right-hand neighbour's source is on the tail's own stack node here and on the hold resistor in the core. The tail, an eight-times copy of the main stack, follows it in the same order and orientation with the same fingers and the same 1.35 um between guard rings, and the low-gain tail, a four-times copy, follows the tail in the same way. The steering gate's devices are placed beyond the join resistor and beyond the boost switch, so that the pair, the diode and the boost keep the neighbours that they had before the gain step.

Schematic changes for the match
-------------------------------

The schematic follows what is drawn, with the same devices and values:

- The resistors are named by the generator's device, sky130_fd_pr__res_high_po_2p85 for xjoin and sky130_fd_pr__res_high_po_0p35 for xpulldown and xclampr. At equal length these give the generic res_high_po's values exactly (200.2 ohm, 47.73 kohm and 5.24 kohm in an ngspice operating point at tt with the kit's models).
- xjoin is 0.52 um long, 202.5 ohm, in place of 0.5 um and 200.2 ohm, because the generator's 2.85 um cell at 0.5 um fails Magic's P+ poly.1a rule by a 10 nm sliver. xjoin carries no DC current.
- The multi-finger devices are drawn as single fingers, which LVS merges. The schematic keeps its instances.

Row and results
---------------

The row vcas_settle holds the error of vcas against its final value 40 ns after cas_en rises, when ready is asserted, to at most 20 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold. ``benches/cascode_wake.sp`` holds the block with the schematic core as its load on icas and vcas (the core's gates on vgb and drains on vdd, 100 uA into iref) and the decoupling block on vgb and vcas. bias_en, cas_en and cas_pre come from 50 ohm with 100 ps edges in the sequencer's order: bias_en and cas_en at 5 ns, and cas_pre from 15 ns to 35 ns, so that cas_pre falls 30 ns after cas_en as it does at wake-up. The figures below were taken with the former order, bias_en 10 ns ahead of cas_en. With the present order the row reads 2.916 mV at tt, 9.744 mV at ss_hot, 14.241 mV at ss_cold, 19.695 mV at ff_hot and 15.475 mV at ff_cold (``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 1``, extracted cascode bias). The final value is the mean of vcas from 395 ns to 415 ns.

During the precharge the join is open, so the main stack sets icas by itself within a few nanoseconds. A pair compares vcas with icas, its tail draws eight times icas from a copy of the main stack, and the output side of its low-vt mirror is the boost, so vcas is driven to the main stack's own level at every corner. The boost reaches vcas through a switch with an inverter of its own on cas_en, which opens ahead of en_off, and it is fed through the switch on en_off. When cas_pre falls, the boost's gate is pulled to its source, the join closes and the main stack holds vcas.

.. list-table:: vcas 40 ns after cas_en rises, from ``signoff run signoff/cascode_bias.toml -j 2``
   :header-rows: 1

   * - Corner
     - Final vcas
     - Error, extracted
     - Error, schematic
   * - tt
     - 1.319 V
     - 1.3 mV
     - 3.3 mV
   * - ss_hot
     - 1.397 V
     - 11.0 mV
     - 13.2 mV
   * - ff_cold
     - 1.248 V
     - 14.0 mV
     - 8.1 mV
   * - ss_cold
     - 1.316 V
     - 12.8 mV
     - 18.4 mV
   * - ff_hot
     - 1.332 V
     - 14.1 mV
     - 12.2 mV

The table is from the run with the steering gate drawn, in high gain. The schematic column is ``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2 --schematic``. Most of the error at the fast corners is a step when the precharge ends, because the boost still conducts for a few hundred picoseconds after the tail stops, and it decays with the main stack's time constant of about 27 ns. The gate pull-up (xboostoff) that stops the boost is 16 um wide, which takes the step at ff_hot from 20.6 mV to 14.1 mV on the extraction. DRC in KLayout and Magic, LVS, the extraction and the row pass, and the configuration ends SIGNOFF PASS. The row holds at ready as the sequencer now counts, so a shorter wake-up needs a smaller step at the end of the precharge first. While awake the two interlock switches are on, so the low-vt boost, its gate held at its source, leaks into vcas. At ff_hot this raises vcas by 6.0 mV (1.3264 to 1.3324 V) and the cells' current by 0.43 % (4.7627 to 4.7832 mA for cell 1), from ``signoff sim signoff/distamp_core.toml core_dc --corner ff_hot --schematic`` with the former and the present cascode bias. In that state the pair's tail is off and the join carries no DC current, so the boost is the only new DC path into vcas.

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

Steering gate
-------------

In low gain the steering cascodes of the cells take their gate from vsteer, which the block joins to vcas through a transmission gate on steer_en, so the two cascodes of a cell have equal gates and split its current in half. In high gain and in power-down the gate is open, and vsteer is pulled to vss through a 49 kohm res_high_po and a switch on the inverse of steer_en, with a clamp on the vcas detector. The sequencer raises steer_en as it leaves idle, with bias_en, so vsteer joins vcas while the pull-down still holds vcas near vss, and the precharge then charges both. Both sides of the gate are low-vt (NMOS 16 um by 0.15 um, PMOS 64 um by 0.35 um), because with standard devices neither side conducts well near 0.9 V at ss_cold and vsteer trailed vcas by 0.31 V in the middle of the precharge. vsteer with its decoupling and the cells' steering gates adds about 60 % to the capacitance on vcas, so a four-times copy of the main stack joins the follower's tail while steer_en and the precharge are both on, through a NOR of pre_off and the inverse of steer_en.

The pull-down is the vcas pull-down's 49 kohm against about 60 % of vcas's capacitance, so in power-down vsteer falls over a few hundred nanoseconds, a little ahead of vcas, and the steering cascodes do not move their half of the current onto the drain line at once. The pd bench in low gain reads the same drain peak as in high gain (see the gain step's figures below). The clamp has a switch of its own, because a clamp sharing the vcas clamp's resistor joined vsteer to vcas through the two clamp devices whenever vcas was below the detector's threshold, and vsteer then rose to 0.31 V in high gain during the wake-up.

``benches/cascode_wake.sp`` runs in low gain with ``--at gain_lo=1``, where steer_en rises with bias_en (``.param steer_rise`` moves the edge). It holds a second copy of the block, its core and its decoupling in high gain, which meets the first only at the ideal sources, and prints vcas_join_step_mv, the largest difference of vcas from that copy within 1 ns of steer_en's edge, and vsteer_offset_mv, vsteer against vcas at the check (against vss in high gain). The figures below are from ``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2 --at gain_lo=1`` and the same with cascode_loop, every figure extracted.

.. list-table:: Low gain, extracted
   :header-rows: 1

   * - Corner
     - vcas error at ready
     - vcas step at the join
     - vsteer against vcas
     - precharge phase margin
   * - tt
     - 9.3 mV
     - 5.6 mV
     - 0.10 mV
     - 98.1 deg
   * - ss_hot
     - 39.8 mV
     - 4.7 mV
     - 0.45 mV
     - 104.4 deg
   * - ss_cold
     - 42.0 mV
     - 4.7 mV
     - 0.47 mV
     - 99.2 deg
   * - ff_hot
     - 7.1 mV
     - 6.5 mV
     - 0.08 mV
     - 97.7 deg
   * - ff_cold
     - 5.4 mV
     - 6.5 mV
     - 0.05 mV
     - 96.8 deg

The join moves vcas by at most 6.5 mV, mostly the switch's own charge as steer_en rises, and the row vsteer_join holds it to at most 10 mV in low gain at every corner. In high gain the row vsteer_off holds vsteer to at most 50 mV at the same check, where it reads 11.4 to 18.7 mV (``signoff run signoff/cascode_bias.toml -j 2``, extracted), the charge coupled in during the wake-up, which decays through the pull-down.

The planted fault ``tests/faults/steer_gate_vcas.patch`` wires the gate of the switch's PMOS side to en_off in place of steer_off, in the schematic and the layout script, so LVS still matches and vsteer is tied to vcas whenever the amplifier is awake, in every mode. vsteer_off fails at every corner with 1162.6 to 1320.4 mV (the faults check of the same run). On the whole amplifier the same patch takes the 1 GHz tone's gain after wake-up at tt from 10.826 dB to 4.377 dB (``signoff sim signoff/distamp.toml wake --corner tt --samples 0 -j 2 --schematic`` on a patched copy, schematic core), below the 7 dB of function_tt. The sparam bench does not see it, because its cells-off guard reads the high-gain drain-line current, which the fault halves, and voids the run. The vcas error at ready is above the 20 mV of the high-gain row at ss_hot and ss_cold, and no low-gain row is set on it. The precharge loop settles vcas 45 mV below icas at both ss corners in low gain (offset_mv of cascode_loop), against 32 and 37 mV in high gain, because the boost, whose headroom is about 0.31 V at ss_hot, carries the larger tail current in triode. After cas_pre falls, the main stack pulls vcas in alone against the larger capacitance. A tail of eight times icas in place of four gave 37.8 and 36.9 mV on the schematic, against 33.9 and 38.4 mV, so the tail is not what limits. With no low-gain tail the error was 72.3 and 95.3 mV.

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

The termination of ``ip/termination.spice`` is one leaf, used for both Rg and Rd in ``ip/distamp_network.spice``. It is drawn by ``layout/termination.tcl``, and ``make layout`` writes ``build/layout/termination.gds``. The block is 121.1 um wide and 43.6 um high. Its own sign-off configuration is ``signoff/termination.toml``.

.. image:: plots/termination_layout.png
   :width: 100%

Floorplan
---------

The resistor units stand in one row at the top, in three generator arrays of res_high_po of 1.41 um at a pitch of 1.89 um, each inside one guard ring tied to vss. The first array holds the 19 fixed units of 3.5 um between two dummy units. The second holds the seven units of 2.8 um of bits 1 to 3, in the order leg 3, leg 3, leg 2, leg 1, leg 2, leg 3, leg 3, between two dummy units. The third holds bit 0's unit of 6.81 um between two dummy units of its length. The legs take arrays of their own because they are shorter or longer than the fixed units. All three arrays share their upper edge, so that one metal2 bar joins every hot end. Each cold end falls on a metal2 riser to its track. Both ends of every dummy are tied to vss, so that it is a shorted unit. The rings of the outer arrays reach the vss track down their outer ends, and the middle ring reaches vss along the upper side of the third.

The switches sit at the cold end, right of the resistors, as one multi-finger device a bit: 2, 4, 8 and 16 fingers of 4 um by 0.15 um for bits 0 to 3, bit 0 nearest its unit. The NMOS switches stand in one row in a p-well over deep n-well. The PMOS switches stand directly above them in an n-well. Every source finger, the NMOS ring in the isolated p-well, the PMOS ring in the n-well and a tap in the deep n-well's n-well ring are on the cold end by metal, as the schematic's bodies are. The drains of each pair are joined by one metal2 riser straight through the channels. The inverters stand at the right end, the NMOS over the substrate on vss and the PMOS in an n-well of its own on vdd.

Two channels of metal3 tracks lie between the rows. The lower one takes the risers of the NMOS row and the upper one those of the PMOS row and the resistors, so that risers from below and above never meet. A net used in both channels is joined in a column of its own between the switches and the inverters. The legs have tracks in the upper channel alone, each from its resistor units to its switch pair, because through its resistors every femtofarad on a leg loads the line's end.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - hot
     - metal2
     - left end of the bar over the resistors' upper ends
   * - cold
     - metal3
     - right end of its track in the upper channel
   * - trim0, trim1, trim2, trim3
     - metal3
     - right end of each track in the lower channel
   * - vss
     - metal2
     - right end of the rail under the NMOS row
   * - vdd
     - metal2
     - right end of the rail over the inverters' PMOS

Current density
---------------

As Rd the block carries the drain line's DC that does not come through the choke, 1.8 mA at ss_hot to 2.1 mA at ff_hot (an operating point of the sparam deck at the searched code with the current of the half section at Rd printed, in a copy of the deck that is not kept). Each unit takes about 80 uA through its own via1, riser and via2. The hot bar, which gathers the whole current at its pin end, is 1.1 um of metal2, against the kit's 2.8 mA/um at 90 C. The cold pin sits on the upper channel's track (metal3, 0.5 um), where the fixed units and the PMOS switches bring the current in, because Rd's NMOS switches do not conduct with their sources on vdd, and from the lower channel the current would cross the single via2 of the join column. Rg carries no DC.

Matching
--------

Every active unit has a unit of its own length on both sides, a dummy at each end of its array. The units of bits 1 to 3 are placed symmetrically about the centre of their array (leg 3 in positions 1, 2, 6 and 7, leg 2 in 3 and 5, leg 1 in 4), so that each of these legs has its centroid at that centre and a gradient along the row moves them alike. Bit 0's unit lies 14 um to the right of that centre, so a gradient along the row moves it against the others, which matters little because its whole leg is one part in 45 of the conductance. Rg and Rd are two instances of this one leaf, so they are drawn alike by construction.

Schematic changes for the match
-------------------------------

The resistors are named by the generator's device, sky130_fd_pr__res_high_po_1p41, at the same lengths. At equal length this gives the generic res_high_po's value exactly (1.084 kohm at 3.5 um and 922.8 ohm at 2.8 um in an ngspice operating point at tt). LVS drops the six shorted dummies. The extraction keeps them as shorted units on vss.

Row and results
---------------

``benches/termination_dc.sp`` places the block as Rd, with its cold end on vdd and 1 mA drawn from its hot end, as the trim search reads it, and a second instance as Rg, with its cold end at 0.88 V and 10 uA drawn through it. For each code it sets ``option temp=27`` after the code's ``reset``, takes an operating point, and voids the run unless a ``v=temper`` B source reads 27 C. It prints Rd at each code, the number of code steps that fail to lower it (steps_not_falling), the code nearest the search's 47.8 ohm target (nearest_code) and the largest difference of Rg from Rd. A second pass over the codes at the corner's own temperature prints Rd at code 8 and the largest difference of Rg from Rd there. The row monotonic holds steps_not_falling at 0 at every corner, and the row code8_nearest holds nearest_code at 8 at tt.

.. list-table:: Rd at 27 C in ohm, extracted, from ``signoff sim signoff/termination.toml termination_dc --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0``. ss_cold and ff_hot read the same as ss_hot and ff_cold at 27 C
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - 0
     - 57.05
     - 64.30
     - 49.27
   * - 1
     - 55.65
     - 62.74
     - 48.05
   * - 2
     - 54.32
     - 61.24
     - 46.91
   * - 3
     - 53.05
     - 59.82
     - 45.81
   * - 4
     - 51.83
     - 58.46
     - 44.76
   * - 5
     - 50.67
     - 57.16
     - 43.76
   * - 6
     - 49.56
     - 55.92
     - 42.81
   * - 7
     - 48.50
     - 54.73
     - 41.89
   * - 8
     - 47.49
     - 53.59
     - 41.02
   * - 9
     - 46.51
     - 52.50
     - 40.17
   * - 10
     - 45.58
     - 51.45
     - 39.37
   * - 11
     - 44.68
     - 50.44
     - 38.59
   * - 12
     - 43.81
     - 49.47
     - 37.85
   * - 13
     - 42.98
     - 48.54
     - 37.13
   * - 14
     - 42.18
     - 47.64
     - 36.44
   * - 15
     - 41.41
     - 46.77
     - 35.77

Code 8 reads 54.98 ohm at 85 C and 52.70 ohm at -20 C at ss, and 42.08 ohm at 85 C and 40.33 ohm at -20 C at ff. Rg lies 1.0 % below Rd at tt, up to 2.5 % above it at ss and up to 2.4 % below it at ff at 27 C, and up to 4.4 % above it at ss_cold at -20 C, with every leg on. DRC in KLayout and Magic, LVS, the extraction and both rows pass (SIGNOFF PASS, ``signoff run signoff/termination.toml``).

The planted fault ``tests/faults/termination_leg_swapped.patch`` wires the second unit of leg 2 to leg 1 in the layout script, so that bit 1 switches two units and bit 2 one. The configuration rebuilds the layout with ``make layout`` and requires the row monotonic to fail. Under the fault two code steps fail to lower the resistance at every corner.

The wiring adds capacitance at the line's end. With the block as Rd at code 8 (cold end on vdd) the impedance at 1 GHz is 47.35 - j1.10 ohm for the schematic and 47.09 - j2.04 ohm for the extraction, about 78 fF and 146 fF in parallel (an AC deck of the block alone, not kept in the project, through ``signoff sim`` at tt with and without ``--schematic``). The terminated half sections give up 65 fF of it. Of the wiring, 20.5 fF is on the hot end, and 11.2, 18.1, 30.0 and 48.8 fF on legs 0 to 3, which reach the line through their resistors when the leg is off. A first drawing with single-finger switches side by side and one channel put 50.6 and 77.7 fF on the two smallest legs of the former three-bit block, and 187 fF in effect at the line's end.

Decoupling
==========

The decoupling block ``decoupling`` of ``ip/decoupling.spice`` holds the 25 vgb units (xcvgb1 to xcvgb25, 30 um by 29.6 um, 44.5 pF) the 3 vcas units (xcvcas1 to xcvcas3, 30 um by 28 um, 5 pF) and the one vsteer unit (xcvsteer1, 30 um by 28 um, 1.7 pF) of cap_mim_m3_1, which stood in distamp_ends and distamp_analog before. It is drawn by ``layout/decoupling.tcl`` from the kit's MIM generator, and ``make layout`` writes ``build/layout/decoupling.gds``. The block is 164.1 um wide and 190.8 um high. Its own sign-off configuration is ``signoff/decoupling.toml``.

.. image:: plots/decoupling_layout.png
   :width: 50%

The vgb units form one generator array of 5 by 5 and the vcas units one array of 3 by 1 above it. The vsteer unit stands beside the vcas array as a fourth column at the same pitch, with its bottom plate joined to theirs across the column gap, so the block keeps its size. The generator joins the plates within each column. The script joins the columns' bottom plates with metal3 across the gaps between them and carries each column's top-plate strip up to a metal4 bar above its array. A metal3 strip between the arrays joins both arrays' bottom plates and carries a substrate tap. The top-plate contacts cover 20 % of each plate, in a strip down its middle, because Magic's extraction takes the top plate's metal4 over the bottom plate as more capacitance, about 82 fF a unit (4.6 %) with the generator's full cover.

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
   * - vsteer
     - metal4
     - bar above the vsteer unit
   * - vss
     - metal3
     - substrate tap at the right of the strip between the arrays

The arrays hold different nets and are not matched to each other. Within each array every unit has the generator's spacing to its neighbours, and the contact strips are alike in every unit.

The block sits in distamp_ends of ``ip/distamp_network.spice``, which gains vcas and vsteer ports, so distamp_analog, the lumped comparison and the model amplifier all use the one block. The model amplifier has no cascode or steering gate, so it holds the network's vcas and vsteer ports on vss. The model bench's cell deck (``benches/model_cell.spice``) uses the block for its vcas and vsteer decoupling with the vgb plates on ground, so that its probe on vgb still reads the replica alone.

``benches/decoupling_ac.sp`` drives each array from 50 ohm at its operating level (vgb at 0.86 V, vcas and vsteer at 1.2 V, the other arrays held) and prints the capacitance at 1 MHz from the current. The rows cvgb_CORNER, cvcas_CORNER and cvsteer_CORNER hold the extraction within 3 % of the schematic at the same corner, with bounds from the recorded schematic run ``signoff sim signoff/decoupling.toml decoupling_ac --corner CORNER --schematic``, because the kit's MIM density itself moves about 11 % at ss and ff.

.. list-table:: Capacitance at 1 MHz in pF, schematic from ``signoff sim ... --schematic``, extracted from ``signoff run signoff/decoupling.toml -j 2``
   :header-rows: 1

   * - Corner
     - vgb, schematic
     - vgb, extracted
     - vcas, schematic
     - vcas, extracted
     - vsteer, schematic
     - vsteer, extracted
   * - tt
     - 44.848
     - 45.392
     - 5.0923
     - 5.1586
     - 1.6974
     - 1.7173
   * - ss_hot
     - 50.323
     - 50.867
     - 5.7151
     - 5.7813
     - 1.9050
     - 1.9249
   * - ff_cold
     - 39.662
     - 40.206
     - 4.5027
     - 4.5689
     - 1.5009
     - 1.5207

The extraction lies 1.0 to 1.4 % above the schematic at every corner. DRC in KLayout and Magic, LVS, the extraction and the nine rows pass (SIGNOFF PASS).

Amplifier with every block drawn
================================

With the cascode bias, the termination and the decoupling drawn, ``signoff/distamp.toml`` lists all four analog leaf blocks with their layouts, so every row of the amplifier simulates their extractions with capacitance, and signoff's notes name only the sequencer's standard cells as schematic. The figures below come from single benches, ``signoff sim signoff/distamp.toml BENCH --corner CORNER --samples 0 -j 1 --out build/try/NAME``. The column "core drawn" is the same command on the project before these blocks were drawn, with the extracted core and the other blocks as schematics. They were taken with the termination of that time, which had three trim bits and a 50 ohm target.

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

The termination's wiring (see Termination) costs most of the 0.09 dB at tt and the 1.7 ps of group-delay variation. At ss_hot, where the search sets code 7 and every leg is on, it costs 0.03 dB and 0.4 ps. With the decoupling block and the drawn cascode bias alone, before the termination was drawn, the model bench gave 10.885 dB for the model amplifier, 10.855 dB for the transistors and an error of 0.0295 dB at tt, against 10.882, 10.852 and 0.0298 dB before, which shows that the move of the capacitors into their block kept the shared network. The eye bench at tt with every block drawn (``signoff sim eye/eye.toml eye --corner tt -j 1 --out build/try/eye_tt``, model amplifier) gives an eye of 234.4 mV, 381.7 ps and 18.3 ps of jitter (67.7 % of the swing, 126.8 % of the ideal amplifier's height), against 238.9 mV, 381.8 ps and 18.2 ps (68.2 %, 127.8 %) in the ``make eye`` run made before these blocks were drawn.

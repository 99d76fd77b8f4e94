Drawn core
==========

The core (the four gain cells and the bias mirror of ``ip/distamp_core.spice``) is drawn by one Magic script, ``layout/distamp_core.tcl``, from the kit's device generators. ``make layout`` runs it in batch and writes ``build/layout/distamp_core.gds``, with the cut counts, widths and strip edges of the drawing in ``build/layout/distamp_core.paths`` beside it. The script places generator cells and paints its own wires on local interconnect and metal1 to metal5. The lines, terminations, decoupling, cascode bias and sequencer are not part of it. The sequencer is the routed block of the stock flow (Routed sequencer, below).

The drawn core is 417.9 um wide and 37.9 um high. The amplifier's configuration, ``signoff/distamp.toml``, simulates the extraction with capacitance only in every locked row, because Magic extracts no inductance. The core's own configuration, ``signoff/distamp_core.toml``, extracts resistance as well and holds the core's currents and transadmittance against the schematic.

.. image:: plots/distamp_core_layout.png
   :width: 100%

The image is written by ``make layout-png`` from the GDS of the script, with metal1 to metal5, poly, diffusion, well and the MIM layers shown.

Floorplan
---------

The four cells sit in one row at a pitch of 70.0 um, in the order of the line taps. Each column holds, from left to right, a replica group, the cell, its 200 ohm damping resistor and its 0.8 pF MIM capacitor. The cell's common-source device is placed at the bottom and its cascode above it, and both share one guard-ring side. Each cell device is one strip of 42 gates of 4 um, 40 active and one dummy at each end, and each replica device one strip of 22 gates, 4 active and nine dummies at each end. The resistor is a res_high_po of 5.73 um by 2.33 um, and the capacitor is 20 um by 20 um with its top plate brought to the cascode gate on metal4.

A vss strap of metal3, metal4 and metal5, each 10.1 um wide, runs under the whole row and under the bias block. Under every strip a metal2 collector takes the source fingers down to the strap through fields of via2 and via3, and the strap's layers are joined by via3 and via4 fields in every column. The guard rings, the damping resistors' rings and the capacitors' bottom plates are tied to the same strap.

The gate taps g1 to g4 leave on metal1 at the bottom edge, right of each cell, and the drain taps d1 to d4 leave on metal3 at the top edge over each cell's centre. The gate bars of a cell's common-source strip leave it on opposite sides, because the dummies' gate contacts block the other side, so the top bar loops round the guard ring under the strip to meet the bottom bar. The cascode's bars meet in the same way over the upper ring. The vgb, lvcas and vcas trunks run on metal2 above the cells.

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
   * - vdd
     - metal2
     - supply bus over the PMOS mirror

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
   * - strap, 22 mA
     - metal3, metal4, metal5
     - 10.1 um each
     - 68.7, 68.7, 102.7
     - 9 % on the three together
   * -
     - via3, via4
     - 5150 and 1542 cuts
     - 2472, 3840
     - 1 %

The replica group's own paths carry a quarter of the replica's 1.8 mA, so its column's 5.5 mA flows almost wholly in the cell's paths. The drain metal2 carries half the cell's current on each side of the tap.

Magic's resistance extraction gives a net one port, at the label of that net painted last, so the script paints the pin of column 3 last. The strap then carries at most two columns' current past any cell, and the spread of the cells' currents is about 1 %. On an earlier drawing with the bias block's pin taken as the port it was 1.4 %.

Matching
--------

Every strip of the cells and the replica ends in dummy gates in the same diffusion, so no active finger lies at a diffusion edge and every active finger has a gate on both sides at the 0.48 um pitch. The cells' strips carry one dummy at each end, with its gate and outer terminal tied to the guard ring on local interconnect. The replica's 16 fingers are split into four groups of four beside the cells, so that a gradient along the row moves the replica and the cells alike, and each group's strips carry nine dummies at each end. The replica's dummy gates sit on the strip's own gate net (vgb below, lvcas above) and every dummy terminal on the strip's end source (vss below, the group's middle node above), so each dummy has its drain and source on one net, and the gate bars run over every finger.

The kit's model moves a finger's current with the sum of 1/(sa + L/2) and 1/(sb + L/2), where sa and sb are the distances from the gate to the two ends of its diffusion. The nine dummies bring the replica's mean of that sum within 4 % of the cells'. The distances below are printed by the script and are the same when read from the GDS with KLayout (the first drawing's strips are shown for comparison). They are the same in every column.

.. list-table:: Gate to diffusion edge, active fingers
   :header-rows: 1

   * - Strip
     - Gates
     - Active
     - Nearest, um
     - Farthest, um
     - Mean of 1/(sa + L/2) + 1/(sb + L/2), 1/um
   * - cell, common-source and cascode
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

The PMOS mirror is one 104-finger device of 4 um by 0.25 um with a shared source. Its 52 drain fingers are assigned to the diode (8), the replica source (36), the local cascode copy (4) and the icas copy (4) in the pattern ``r d r r r l r r d r r c r``, mirrored and repeated once, which is symmetric about the centre. A 2-finger dummy with every terminal on vdd closes each end. The NMOS reference pair is placed as five single 4 um by 0.5 um fingers in the order copy, copy, ref, copy, copy, between two dummies with every terminal on vss.

Guard rings
-----------

Every p-tap ring reaches the vss strap on metal: the cells' and replicas' rings through via1 on their bottom sides into the collectors, the damping resistors' rings through a via1 and a metal2 drop, and the bias row's rings through via1 on their bottom sides into the rail. ``layout/tap_check.py`` reads the GDS with KLayout, builds the connectivity of tap, local interconnect and metal1 to metal5 through their cuts, and fails with the places of every p-tap region that has no metal path to a vss label. A via3 over a MIM's top plate is taken to land on the plate. On the GDS of this script it finds all 32 p-tap regions tied. On the first drawing of the core it found 26 of 34 untied.

Schematic changes for the match
-------------------------------

The schematic follows what is drawn, with the same devices and values:

- Each cell's cascode strip has a dummy gate at each end between the strip's end source (the middle node) and a terminal tied to the ring, so each appears in the schematic as an off device from the middle node to vss (xdummy_left and xdummy_right in each gain cell). The cell's lower strip's dummies have every terminal on vss, and signoff drops them.
- Each replica group's dummies appear as one device a strip (xrepdummy1 to xrepdummy4 from vss to vss with the gate on vgb, xrepcasdummy1 to xrepcasdummy4 from the group's middle node to itself with the gate on lvcas), because signoff keeps a shorted device whose gate is on another net.
- The replica cell is four instances of four fingers (xreplica1 to xreplica4 under xrepcas1 to xrepcas4), each with its own cascode node.
- The damping resistor is the generator's sky130_fd_pr__res_high_po_5p73 at l = 2.33 um (200 ohm). The 2.85 um generator's model gives about 300 ohm in its heads alone.
- The hold resistor is sky130_fd_pr__res_high_po_0p35 at l = 2.48 um, which gives the value of the former generic resistor.
- The estimated wire-load capacitors are removed, because LVS refuses ideal elements.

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

``signoff/distamp_core.toml`` extracts the core with resistance (Magic gives about 20,000 resistors) and runs ``benches/core_dc.sp`` at tt and ff_hot. The deck holds the core with the cascode bias, 100 uA into iref, the gates fed from vgb through the gate line and Rg, and the drains fed from vdd through Rd, the drain line and the bench choke. Cell 1 is reached through ideal bias tees, so that an AC run at 1 GHz drives its gate alone and shorts its drain, and the deck prints Re(Y21) with each cell's current, their spread and vgb.

The bounds of the rows are 2% either side of a recorded run of the schematic core, ``signoff sim signoff/distamp_core.toml core_dc --corner tt,ff_hot --schematic --out build/try/core_schematic``. The extracted column is from ``signoff run signoff/distamp_core.toml -j 2`` (SIGNOFF OPEN, with the rows below that fail listed in ``signoff/pending``). The deck holds the trim at code 4, because the bench choke ties the drain line to vdd at dc and leaves a trim search no termination to read.

.. list-table:: Core at dc and cell 1 at 1 GHz
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Schematic, ff_hot
     - Extracted, ff_hot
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

The spread and vgb rows hold. The rows on each cell's current and on Re(Y21) do not, and stand in ``signoff/pending``. Most of the loss is in the devices' own diffusion contacts: Magic's tech file gives 185 ohm a licon cut on n-diffusion, which its extraction puts in series with each finger's source as about 44 ohm (1.1 ohm a cell). In the extracted netlist of this run at tt, run again by hand with signoff's deck, setting every vss resistor to 1 mohm brings the cells to 2.3 % low and Re(Y21) to 2.9 % low, while setting only the vss resistors that do not touch a device terminal (the drawn metal) raises Re(Y21) by 1.0 %, leaves the cells' total current within 0.1 % and brings the spread to 0.17 %. The remaining 2 to 3 % is in the resistance of the other nets, which was not split further. The source contacts alone cost Re(Y21) about 6 % (37.48 against 35.39 mS in the two runs). The kit's device model already carries that contact resistance, so these rows count it twice (Extraction without diffusion-contact resistance, below).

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


Extraction without diffusion-contact resistance
-----------------------------------------------

The ten rows that hold each cell's current and cell 1's Re(Y21) within 2 % of the schematic core, at tt and ff_hot, fail on signoff's extraction with resistance (the cells 3.6 to 4.4 % low at tt and 2.6 to 3.5 % low at ff_hot, Re(Y21) 9.3 % and 9.1 % low, in the table under Resistance extracted) and are listed in ``signoff/pending``. Most of the loss is in Magic's diffusion contacts. The extract section of the kit's Magic tech file gives 185 ohm a licon cut on n-diffusion and 585 ohm on p-diffusion, which the extraction puts in series with each 4 um finger's source as about 44 ohm (about 176 ohm·um). The kit's nfet_01v8 model already carries the series resistance of a contacted device in rdsw = 65.968 ohm·um for source and drain together (rdsmod = 0), so the extraction counts the contacts a second time, at about 2.7 times the model's whole series resistance.

The core_contact bench stands in for those rows on an extraction without that second count. ``make layout`` writes ``build/layout/contact/sky130A.tech``, a copy of the kit's tech file whose 18 diffusion-contact lines in the extract section (ndc, nsc, ndic, pdc, psc, pdic, mvndc and mvpdc with their groups, in the nominal, high and low variants) are set to 0. Poly, local interconnect, metal, mcon and via resistance stay as the kit gives them. At each corner the bench runs ``layout/core_contact.tcl`` in Magic on ``build/layout/distamp_core.gds`` with that tech file (flattened, extract all, ext2sim, extresist, ext2spice with extresist on and every capacitor), checks that the netlist holds the same 650 devices by model and size as signoff's extraction, and runs ``benches/core_dc.sp`` on it with signoff's models for the corner. It prints the deck's figures with the suffix _stand_in, and the rows stand_in_* hold them to the same bounds as the ten rows. ``make layout-contact`` writes the same netlist into ``build/layout/contact`` by hand. The script fails when a port of the schematic is missing, when the netlist holds no resistor, or when the vss net has more than one port node.

Magic run on the GDS makes every vss label a port node of the same name, so the five vss pins would be joined ideally, while signoff's extraction takes the vss label painted last (column 3) as the net's only port. The script keeps signoff's port: it erases the other vss labels, which the strap still joins, and checks that the resistance extraction has exactly one vss node, at column 3's pin. The netlist holds 8,839 resistors. At each corner the extraction takes 4 to 7 s and the deck 7 to 17 s, and the spec stage of the whole run, core_dc and core_contact at both corners on two cores, takes 53 s.

.. list-table:: Core on the extraction without diffusion-contact resistance
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Stand-in, tt
     - Schematic, ff_hot
     - Stand-in, ff_hot
   * - cell 1, mA
     - 4.3565
     - 4.3082 (-1.11 %)
     - 4.7627
     - 4.7896 (+0.56 %)
   * - cell 2, mA
     - 4.3574
     - 4.3258 (-0.73 %)
     - 4.7644
     - 4.8099 (+0.95 %)
   * - cell 3, mA
     - 4.3601
     - 4.3536 (-0.15 %)
     - 4.7694
     - 4.8429 (+1.54 %)
   * - cell 4, mA
     - 4.3644
     - 4.3484 (-0.37 %)
     - 4.7775
     - 4.8407 (+1.32 %)
   * - spread of the four, %
     - 0.18
     - 1.05
     - 0.31
     - 1.10
   * - vgb, V
     - 0.86694
     - 0.86917 (+0.26 %)
     - 0.82066
     - 0.82181 (+0.14 %)
   * - Re(Y21) of cell 1 at 1 GHz, mS
     - 38.607
     - 37.296 (-3.40 %)
     - 37.154
     - 36.185 (-2.61 %)

The schematic columns are the recorded run of the ten rows' bounds, and the stand-in columns are from ``signoff run signoff/distamp_core.toml -j 2``. The currents and vgb hold their 2 % at both corners. Re(Y21) does not, so the rows stand_in_cell1_y21_tt and stand_in_cell1_y21_ff_hot fail. That loss is in the drawn wiring, the source path above all, and in the diffusion's sheet resistance, not in the contacts.

The share of each part was found by hand in plain ngspice runs of the bench's own deck, with signoff's models and start-up file, on edited copies of the stand-in netlists written by ``signoff sim signoff/distamp_core.toml core_contact --samples 0 --corner tt -j 1 --out build/try/contact_tt`` and, for ff_hot, by the same command with ``--corner tt,ff_hot -j 2 --out build/try/contact_both``. They hold the resistors of the sign-off run's netlists and differ from them only in the last digit of a few capacitors. With every resistor of the netlist at 1 mohm, Re(Y21) at tt reads 38.598 mS, within 0.02 % of the schematic, so the extraction's devices and capacitors agree with the schematic. Without its capacitors the stand-in reads 37.308 mS, 0.03 % above its own figure. With every vss resistor at 1 mohm it reads 38.218 mS (-1.01 %), and with only the vss resistors that touch no device terminal (the drawn vss metal) at 1 mohm it reads 37.976 mS (-1.63 %), so the drawn vss metal costs 1.8 % of Re(Y21) and the other nets about 1.0 %. Extracting again with one layer's resistance at a time set to 1 mohm in a further copy of the tech file raises Re(Y21) by 1.16 % for the strap (metal3 to metal5), 0.55 % for via1 to via4, 0.39 % for mcon, 0.29 % for metal1, 0.09 % for metal2 and 0.08 % for poly, and by 0.91 % for the diffusion's own sheet resistance, which the tech file keeps. With the five vss labels kept, which Magic joins, Re(Y21) reads 37.610 mS (-2.58 %) and the spread 0.22 %. With the labels joined and the diffusion's sheet resistance also at 1 mohm, it reads 37.955 mS (-1.69 %).

At ff_hot the same netlist with every resistor at 1 mohm reads cell 1 at 4.8253 mA (+1.3 %), vgb at 0.81869 V (-0.24 %) and Re(Y21) at 37.432 mS (+0.75 %) against the schematic core, while at tt it agrees within 0.02 %. The offset comes from the kit's ff models, because the extraction writes every finger as a device of its own. At ff_hot a 4 um finger at vgs = 0.82 V and vds = 0.6 V carries 131.4 uA as a device of one finger and 128.0 uA in a device of 40 fingers, while at tt the two agree (plain ngspice runs with signoff's header for each corner). Measured from it, the wiring costs Re(Y21) 3.3 % at ff_hot as at tt, of which the drawn vss metal is 1.8 % and the nets other than vss 0.9 % (37.095 mS with every vss resistor at 1 mohm and 36.854 mS with the vss metal alone at 1 mohm).

The amplifier's configuration, ``signoff/distamp.toml``, extracts the core with capacitance only, so neither the contacts nor the source path's metal enters its rows.

Routed sequencer
----------------

The sequencer is not drawn by hand. ``make seq-route`` runs the kit's stock OpenROAD flow on ``rtl/distamp_seq.sv`` into ``build/seq_route`` and writes ``build/seq/distamp_seq.gds`` from its routed GDS, with each pin drawn on its metal and the ports labelled clk, pd, bias_en, cas_pre, cas_en, ready, vdd and vss. The block is 60 um by 60 um with a 50 um by 50 um core of 18 standard-cell rows, of which the logic cells cover 462 um2 (19%). The signal pins leave on metal2 at the bottom edge (bias_en, cas_pre) and on metal3 at the side edges (clk, pd, cas_en, ready). The grid has metal1 rails along the rows, three metal4 straps and three metal5 stripes, which carry the vdd and vss labels.

.. image:: plots/distamp_seq_layout.png
   :alt: Layout of the routed sequencer

The image is written by ``make seq-png`` from ``build/seq/distamp_seq.gds`` with the same layers as the core's (metal5 hidden).

The block holds 44 logic cells, 30 tap cells and 280 fill cells. Every instance has its VPWR on vdd and its VGND on vss in the routed database, the clock gate included, which ``flow/run.tcl`` checks in the final DEF and database. ``signoff/distamp.toml`` lists distamp_seq with this GDS as its layout and the netlist written from ``6_final.v`` as its schematic, with capacitance extracted. The tap and fill cells hold no device, so the schematic leaves them out, and LVS sees their wells and taps on the rails. ``signoff run signoff/distamp_seq.toml -j 2`` passes DRC in KLayout and Magic and LVS, and its row holds the extracted block to the designed count of clock edges from release to ready (Sequencer, Block sign-off).

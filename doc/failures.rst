Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. They are kept so that the same slip is not made twice. Every figure in these notes comes from a simulation of the schematic, either a plain ngspice run of the block concerned or one of the benches run with ``signoff sim``, except those under Drawn core, which come from the layout's checks and its extraction, and those that name the extracted core.

Cells and bias
--------------

Model abort at the fast corner
   An nfet_01v8 at L = 0.15 um with a total width of 6 um in two or three fingers stopped the ff run with "u0 not positive". The model bin that covers that size reports a mobility that is not positive at ff. Fix: two single-finger 3 um devices.

Cell current over corners
   An L = 0.15 um PMOS mirror feeding a plain diode replica gave cell currents from 3.4 to 6.6 mA over the corners. Cause: the short mirror's output conductance and the replica's missing cascode. Fix: L = 0.25 um PMOS, an L = 0.5 um reference pair, and a cascoded replica on its own copy of the vcas stack. The current now spans 4.2 to 4.9 mA.

vgb in power-down
   The first hold device held vgb 17 to 39 mV above its active level. Cause: the hold device (a 3.5 um finger behind a 1 um switch) did not match the replica's finger and drain voltage. Fix: one 4 um cell finger, a 4 um switch, and a 3.8 kohm resistor that puts the hold device's drain at the cells' level. vgb now stays within 16 mV.

vgb hold in each mode
   With one hold device of 4 um and a second of 5.14 um for lp (the 18 to 14 ratio), vgb in power-down read 5.7 mV low at tt in high gain and 7.6 mV low in lp, and 38.3 mV low at ff_cold in lp (``signoff sim signoff/distamp_core.toml hold_dc --schematic`` at tt, ss_hot, ff_hot and ff_cold). Cause: the switch in series with each device also moves the held vgs, not the current density alone (the 4 um device alone held 16 mV low at tt, and 5.7 mV low behind the switch). Fix: widths set at tt, 3.8 um in high gain and 4.9 um in lp, which hold vgb within 0.2 mV at tt. The other corners stay far from that: 15.7, -8.0 and -10.9 mV at ss_hot, ff_hot and ff_cold in high gain, and 12.6, 5.3 and -31.6 mV in lp. In lp at ff_cold the 4.9 um device holds 45 mV below the 3.8 um one where the replica moves only 24 mV between the modes, so the error there is still open.

Negative input conductance
   The 200 ohm damping resistor alone gave a least Rollett K of 0.73 near 8 GHz. Cause: the cascode gate reached its decoupling only through the resistor, so the common-gate device fed back into the gate line. Fix: a local 0.8 pF MIM capacitor at each cascode gate. K is now at least 3.6.

Drain overshoot from the clamp
   A strong vcas clamp at 0.64 V dumped 5.8 mA in a few nanoseconds and lifted the drain line to 1.99 V at ff_hot. Cause: the clamp cut the cells off while they still carried current. Fix: a lower detector threshold and a clamp limited by 5.6 kohm.

Lines, terminations and benches
-------------------------------

Termination switches at vgb
   With the switch bodies on the rails, Rg read 8 % above Rd at ss_cold. Cause: at a cold end of about 0.9 V neither switch device conducts well. Fix: both bodies tied to the cold end (the nfet in its own p-well over deep n-well). Rg and Rd now agree within 1.3 % at every corner and code.

Termination capacitance at the line end
   The termination's 65 fF sat at the end of the line and cut the advantage of the lines over the lumped ladder from about 5 ps to 1.5 ps. Fix: the terminated half sections give up that capacitance.

Eight ports in one circuit
   The lines bench first put both amplifiers and both bench networks in one circuit with eight ports, and ``sp`` took 57 s against 0.45 s for four ports. Fix: the bench networks are simulated in a second circuit built with ``circbyline``.

Tone amplitude in a window
   Fitting a ramp alone over each one-period window removed part of the tone and read 0.40 of its amplitude. Fix: the ramp and the sine are fitted together.

ngspice control language
   ``let x = vec[0] ^ 2`` silently made no vector, and ``sum()`` is not an ngspice function, so a figure went missing. Fix: plain products and ``mean()``.

Turn-off time and the idle window
   The pd bench first averaged the idle current from 300 ns after pd rose, while the weak vcas pull-down takes up to 380 ns to turn the cells off at ff_hot, and read 7.8 mA. The vcas decoupling had also been doubled to 10 pF, which slowed the turn-off further. Fix: 5 pF of vcas decoupling, sized with the pull-down, and the idle window from 540 ns after pd rises. The current is now 0.24 uA at ff_hot.

Trim search and crossings
-------------------------

Noise plot after the trim search
   The noise deck stopped with "no such plot named noise1" once the trim search ran ahead of it (``signoff sim signoff/distamp.toml noise --corner tt``). Cause: the search's operating points and resets use up the plot numbers, so the spectrum came out as noise9. Fix: the deck reads the spectrum from the current plot right after ``noise``. The noise figure at tt is unchanged at 4.88 dB.

Idle current read before turn-off
   The pd bench read 82.8 uA at ss_hot and 753 uA with ff devices, high resistors and high capacitors at 85 C (the first ``make crossings`` run). Cause: with high passives the weak vcas pull-down turns the cells off 614 and 632 ns after pd rises, while the idle window started 540 ns after. The cells do turn off, and the current then settles at 0.023 and 0.55 uA. Fix: the window starts 900 ns after pd rises, and the bench prints ``turn_off_ns`` (pd's rise to vcas below 0.2 V), which the project row pd_turn_off holds to at most 800 ns at every corner.

Trim code held from 27 C with low passives at 85 C
   With ss devices, low resistors and capacitors and 85 C, the group-delay variation read 29.3 ps against 25 ps at 1.89 V (``signoff sim crossings/crossings.toml sparam --corner ss_lowrc_hot --samples 0``, extracted blocks). Cause: the three-bit trim's steps of 4.5 % and its 50 ohm target. Code 0 read 51.22 ohm and code 1 48.80 ohm at 27 C, the search kept code 0, and at 85 C that code put both terminations near 52.6 ohm, 5 % above 50 ohm and further from the group delay's least point, where a step moved the variation by 10 to 13 ps. At 1.71 V code 1 won by 0.014 ohm and gave 16.0 ps. The five corners of the sign-off pair ss devices with high passives, where the search landed below 50 ohm, so no sign-off run showed it. Fix: a fourth bit of half a unit (steps of 2.2 %), 19 fixed units so that the codes reach the target at both resistor corners, and a 27 C target of 47.8 ohm, the reading that gives the least group-delay variation over the corners and crossings with the code held from 27 C. The crossing now reads 13.2 ps (code 1, 47.41 ohm), and the worst of the five corners, the four passives crossings and the three modes is 15.6 ps.

Sequencer and netlist
---------------------

First wake-up after power-on
   With pd released 200 ns after the supply came up, the tone came within 1 dB of its final amplitude 137 ns after release at tt, while ready rose at 75 ns (the power_on deck with the release moved to 215.2 ns, run once with signoff sim at tt on the schematic). Cause: in power-down only the 100 uA reference charges vgb, and with it the 159 pF input block and the 32 pF vgb capacitor, which takes about 1.6 us. Fix: pd must stay high for at least 3 us after power-on with iref flowing, and iref stays on in power-down. The power_on bench checks the first wake-up after that time.

Flop reset inverters
   Yosys ``dfflibmap`` put one inverter on pd in front of every reset pin. Cause: each flop was mapped on its own. Fix: ``opt_merge`` after the mapping leaves one shared inverter. The decks no longer simulate that synthesised netlist, because they now take the stock flow's routed block.

Release in the clock-high half
   The RTL and the gate-level netlist differed by one cycle when pd was released while the clock was high. Cause: the clock gate passes a rising edge at release, which is the race that the synchronizer absorbs. Releases in the clock-low half match exactly. The wake bench then released pd 0.2 ns after a falling edge, taken to be the worst phase (see Slowest release phase).

cas_pre ahead of cas_en
   With cas_en and cas_pre raised by the same clock edge, cas_pre rose 40 to 55 ps before cas_en on transistors, which let the precharge boost run while the pull-down was still on. Fix: cas_en rises one cycle ahead of cas_pre, which moves ready from 65 ns to 75 ns after pd falls. That order holds at wake-up only. A power-down inside the precharge still clears cas_en first on transistors (see Boost against the pull-down).

Clock gate without supplies
   The routed block's clock gate had its four supply pins on no net, while the flow script reported the block clean (ODB-0383 four times in the grid's log, and no VPWR or VGND for clock_gate in the final DEF). Cause: dont_touch was set on the gate before the floorplan, and the grid's global connection skips a dont_touch instance. Fix: the gate is released while the grid is built and held again after it, and ``flow/run.tcl`` fails on any ODB-0383 and on any supply pin off its net in the final DEF and database.

Pins on no metal
   The first match of the routed block reported the signal ports without their devices (``signoff extract signoff/distamp_seq.toml distamp_seq``). Cause: the flow writes each pin on the pin purpose of its metal alone, which is no mask layer, and the extraction reads drawn metal only, so the labels lay on nothing. Fix: ``layout/seq_gds.py`` draws every pin on its metal and labels the supplies vdd and vss, and the block then matched.

Delay buffers against Magic's rules
   The routed block failed Magic's DRC with eight licon.8a markers, two inside each of the four clkdlybuf4s15_1 output buffers (``signoff run signoff/distamp_seq.toml``). Cause: the kit's own layout of that cell. Fix: the flow keeps every clkdlybuf4s cell out and takes buf_1 for the output buffers.

Ready at the end of the precharge
   With bias_en and cas_en at edge 3 and ready raised at edge 6, the edge at which cas_pre falls, ready came 56.0 ns after release at ss_cold and ss_hot and 45.7 to 45.8 ns at tt and the fast corners, and the tone was within 1 dB 6.9 ns before it at ss_cold (wake bench at the five corners, ``signoff sim signoff/distamp.toml wake --schematic`` in a copy of the project with that sequencer routed). vcas, however, was still 41.0 mV from its final value at ss_cold and 35.8 mV at ss_hot 30 ns after cas_en, against the 20 mV of the cascode bias's row (a copy of ``benches/cascode_wake.sp`` with the drive times as deck parameters, ``signoff sim`` on a copy of the cascode bias's configuration, extracted cascode bias). Cause: at the slow corners the precharge follower has not brought vcas to the main stack's level by the end of its two cycles, and the main stack takes the rest slowly. Fix: none in the sequencer. ready stays one cycle after cas_pre falls, at edge 7, where vcas is within 14.2 mV at ss_cold and 19.7 mV at ff_hot. A ready at edge 6 needs a cascode bias that settles within 20 mV 30 ns after cas_en.

One precharge cycle
   A precharge of one cycle, with bias_en and cas_en together, left vcas 283 mV from its final value at ss_cold, 209 mV at ss_hot and 51 mV at tt 40 ns after cas_en, against 14.2, 9.7 and 2.9 mV with two cycles (the same copy of the cascode wake deck). Cause: one cycle brings vcas only to 0.80 V at ss_cold, against 1.316 V final, and the main stack then takes the rest slowly. Fix: two precharge cycles are kept.

Toggled pins that hung the bench
   The first version of the mode cases in the self-checking bench stopped at its watchdog. Cause: the loop that toggles the pins ran one edge past the time at which the wake ends, so the remaining delay was negative, and Icarus took it as a huge unsigned delay. Fix: the loop ends two cycles after ready, before the wake's last check.

Measurement
-----------

Touchstone from ngspice
   ``wrs2p`` stopped with "No Rbase vector given". Cause: ``.csparam Rbase=50`` was missing. Fix: every S-parameter deck sets it.

One-port data read as a two-port
   scikit-rf read a one-port file, whose value count happened to divide by nine, as a meaningless two-port. Fix: ``meas/rfmeas.py`` requires exactly nine values on every data line.

Noise figure over the band
   A second ``noise`` sweep from 0.1 to 3 GHz in the noise deck stopped with "no such vector" (``signoff sim signoff/distamp.toml noise --corner tt``). Cause: a sweep of more than one point leaves the integrated noise as the current plot, while a single point does not. Fix: ``setplot previous`` before the spectrum is read. nf_1g_db is unchanged at 4.846 dB, and the sweep's point at 1 GHz gives the same value.

Negative values in compose
   ``compose input_dbm values -30 -20 ...`` in the compression deck made two values, -107 and 0. Cause: the list is read as an expression, so the minus signs subtract. Fix: every value in parentheses.

Transient time step
   ``.tran 10p`` capped the time step at 10 ps, and a sequencer run took two minutes. Fix: a 100 ps print step, with the tone's own edges setting the step, brought it to 20 s.

Drawn core
----------

Damping resistor in the generator's model
   The damping resistor was first drawn with the 2.85 um generator at l = 0.5 um, as in the schematic. Its device is extracted as sky130_fd_pr__res_high_po_2p85, whose model gives 364 ohm at that length against 198 ohm for the generic res_high_po (a plain ngspice operating point at tt). Cause: the 2.85 um model's heads alone come to about 300 ohm. Fix: the 5.73 um generator at l = 2.33 um, 200 ohm, in the layout and the schematic. A later operating point at tt with the kit now installed does not reproduce the 364 ohm: sky130_fd_pr__res_high_po_2p85 at l = 0.5 um reads 206.9 ohm (with or without w = 2.85), the generic res_high_po 198.3 ohm and the 5.73 um device at l = 2.33 um 200.0 ohm (plain ngspice with the kit's tt library, with and without ngbehavior=hsa). The stated cause is therefore not confirmed. The 5.73 um device is kept, since it gives the designed 200 ohm.

Resistor length at the match
   LVS first failed on both resistors' length, because the layout was drawn 0.16 um shorter than the schematic on the assumption that extraction adds the heads. netgen compares the drawn l. Fix: the same l in both.

Capacitor rules
   The capacitors' bottom plates were first tied to vss by via2 under the top plate, and the cascode-gate via stack stood 0.32 um from the bottom plate. Both fail the MIM rules (capm.8, capm.2b and capm.11 in KLayout and Magic). Fix: the bottom-plate vias in the strip right of the top plate, and the stack 1.35 um from the capacitor.

Via enclosure on narrow fingers
   via1 strips on the 0.23 um metal1 of each finger failed the one-direction enclosure (via.5a) in 672 places, because the finger is narrower than the via. Fix: metal1 0.26 um wide along each strip and 0.06 um past its ends.

Unused gate contacts
   A single-finger device carries a poly contact at both ends of its gate, and the unused one is a metal1 pad of 0.067 um2, below the 0.083 um2 minimum area (m1.6). Fix: the script widens the unused pad.

Drain-tap capacitance
   With the generator's full-height metal1 on every finger, each drain tap read 39.5 fF in the extraction, 31.6 fF of it to the cell's cascode node, which is 29.5 fF above the lines' 10 fF estimate. Fix: metal1 only over the half of each finger that carries its vias, which gives 22.4 fF.

Replica current on the vgb trunk
   With resistance extracted, the first redrawn core carried 6.43 to 6.89 mA a cell at tt against 4.36 mA on the schematic, with vgb at 0.951 V (``signoff sim signoff/distamp_core.toml core_dc --corner tt``). Cause: the replica's 1.8 mA reached its four groups on the same 0.5 um metal2 trunk that fed their gates, and the trunk dropped up to 88 mV, so the replica's gates sat well below the cells' gates at the pin. Fix: a force trunk for the drains and a sense trunk for the gates that meet only at the vgb pin.

Split strap with joined pins
   The strap was first drawn as one piece a column, each with its own vss pin, and ``joined = ["vss"]`` on the cell. LVS matched, but with resistance extracted only the piece of one pin reached the vss port, the others floated, and the cells read 0.004 to 0.13 mA with vgb at 1.796 V. Fix: one continuous strap with a pin under each cell.

Strap and the extraction's port
   Magic's resistance extraction gives a net one port, at the label painted last. With the bias block's pin last the four cells spread 1.4 % at tt, and with cell 3's pin last 0.8 %. Fix: the script paints cell 3's pin last.

Source contacts at half height
   Re(Y21) of cell 1 read 34.4 mS against 38.6 mS on the schematic at tt, and the cells 3.8 to 4.5 % low. Cause: the extraction puts 63 ohm in series with each finger's source, from the licon cuts and the local interconnect of the half-height metal (the generator's source and drain sides are its odd and even terminals depending on the finger count, so the first attempt at full height went on the drains). Fix: full-height metal on the source terminals, 44 ohm a finger, which gives 35.1 mS. The rest is the diffusion contact itself (see the Resistance extracted section of the drawn core's page), and the rows that hold the current and Re(Y21) within 2 % of the schematic are unmet.

Ground via stack left out
   A planted fault that left out the via2 and via3 fields under one cell's collector was caught by LVS, not by the spread row, because signoff refuses a source that reaches its net only through the substrate. Fix: the fault draws the fields as one via of each kind, which LVS passes and which moves the spread to 12.0 % at tt.

Re(Y21) on the core's extraction with resistance
   On signoff's own extraction with resistance, the cells read 2.6 to 4.4 % below the schematic core and cell 1's Re(Y21) at 1 GHz about 9 % below, at tt and ff_hot (``signoff run signoff/distamp_core.toml -j 2``). Cause: Magic's tech file puts the kit's diffusion contacts (185 ohm a licon cut) and the diffusion's sheet resistance in series with every finger, about 44 ohm at each finger's source, while the kit's device model already carries that resistance in rdsw, and that extraction keeps one vss label as the only port. A first extraction of the project's own, with the contacts alone at 0 and the one port kept, still read Re(Y21) 3.40 % low at tt and 2.61 % at ff_hot, from the sheet resistance (0.91 %) and the strap carrying every column's current to column 3 (0.8 %). Fix: the configuration signs off on the project's own extraction (the ``extracted`` key), with the diffusion's contacts and sheet resistance at 0 and every column's vss pin a port. Re(Y21) now reads 1.68 % low at tt and 0.75 % at ff_hot.

Steering gates on vss
   The first drawing with the steering cascodes failed LVS with every steering capacitor's top plate and resistor end on vss (``signoff extract signoff/distamp_core.toml distamp_core``). Cause: the steering strip's guard ring was contacted on metal1 along its left side, and the strip's top gate bar crosses that side on metal1 on its way to the gate loop. Fix: the ring is contacted at the left end of its top side, which no gate bar crosses, and drops to the strap on metal3.

Supply drop in low gain
   With the vdd pin on the mirror's supply at the right end of the row, the extracted cells carried 1.25 % more than the schematic's into their drain taps in low gain at tt, and 3.45 % at ff_hot, against 0.13 % and 2.11 % in high gain. Setting the vdd resistors of the extraction to 1 mohm took low gain to 0.39 % at tt. Cause: the steering drains' 9 to 11 mA ran the length of the vdd strap to the pin, which lowered the steering devices' drains. Fix: the pin on the strap between cells 2 and 3, which gives 0.41 % at tt. At ff_hot low gain still reads 2.4 to 2.5 % high and its four current rows are open.

Half-fingers fault on the redrawn core
   The planted fault that draws cell 4 with half its fingers stopped building once the steering strip was drawn: Magic's extraction of the patched core reports vdd and vss shorted, at 22, 24 and 26 fingers alike, so the fault check reads a failed build, which is no catch. The short has not been located. The steering strip's drain risers and the vdd strap, which are placed for the full strip, are the first place to look. Open. The fault is listed in ``signoff/pending`` until its patch draws the shorter cell with the vdd path that goes with it.

Set-up, faults and release phase
--------------------------------

Packages on a fresh machine
   ``make tt``, the README's first command, stopped at the sparam post on a machine without scikit-rf. Cause: only the CI script installed the packages of ``requirements.txt``. Fix: every make target that runs Python installs them first, once, and again when the file changes (stamp ``build/packages.stamp``, with a throw-away HOME when HOME is unset or read-only).

Fault that voided its run
   The planted fault rg_to_vss was aimed at s21_1ghz and caught nothing. Cause: with the gate termination on vss the cells are off, the sparam post refuses such a run as every small-signal bench must, and signoff counts a refused run as no catch. An open row wrongly blamed the tool, and a separate test re-checked the refusal outside signoff. Fix: the fault fails function_tt, whose transient still measures the tone. Under the fault the tone's gain reads -56.9 dB at tt (``signoff run signoff/distamp.toml --only faults``, extracted core). The separate test is removed.

Slowest release phase
   The wake bench released pd 0.2 ns after a falling clock edge, taken to be the slowest phase, but the sweep over one clock cycle found releases up to 0.25 ns before that edge slower by up to 0.45 ns. Cause: the clock gate passes a short pulse from the release to the falling edge, which is not counted when it is narrower than about 0.2 ns (tt and ff) or 0.3 ns (ss), so the count waits for the next rising edge. The slowest release at ss, 0.25 ns before the edge (wake_ns 75.85 ns at ss_cold, wake deck with signoff sim, schematic), is counted at tt and ff, which then read about 10 ns fast. Fix: the wake and power_on decks release pd 0.15 ns before the falling edge, where every corner takes the slow path, within 0.12 ns of each corner's slowest (wake_up 75.52 to 75.75 ns in the whole sign-off run, extracted core).

Final circuit
-------------

Boost against the pull-down
   With pd raised 5.2 ns into the precharge, cas_pre stayed high 48 ps after cas_en fell at tt, and the precharge boost put 39.9 fC into vcas while the power-down pull-down was on (``signoff sim signoff/distamp.toml precharge --corner tt``, extracted core, in a copy with the former inverter on cas_pre). Cause: both flops are reset from one net and cas_pre drives more gate, so the sequencer's order of the two does not hold when they fall together. A NAND of cas_pre and cas_en at the boost's gate alone still let 14.2 fC through, because the boost's gate is about three times the load of the pull-down's and its NAND output rose after the pull-down switch had turned on. Fix: the NAND, and a pmos switch in series with the boost driven by the pull-down's own gate. The charge is now 0.037 fC or less at every corner, held by the row precharge_interlock.

Boost switch drop
   An 8 um switch in series with the boost moved the tone's settling at tt from 54.1 to 60.1 ns after release (wake bench, ``signoff sim``, extracted core). Cause: the switch's drop lowers the boost's source-gate voltage and with it the precharge current. Fix: a 32 um switch and a boost widened from 8 to 10 um, which give 54.1 ns at tt and 58.1 ns at ss_hot, as before the switch.

Output conductance of the cell model
   A model cell with 1/ro and Cds taken at 1 GHz missed Y22 of cell 1 at 0.5 GHz by 5.1 to 12.8 % over the corners (model bench, extracted core). Cause: Re(Y22) of the cascode cell rises across the band, because the drain reaches the cascode's gate node (200 ohm to vcas and 0.8 pF to vss, corner near 1 GHz) through the cascode's Cgd, and the cascode turns that gate swing back into drain current. A probe of the schematic cell with the cascode gate held at AC ground showed Re(Y22) flat. Fix: a series resistor and capacitor from the drain to vss in the model, fitted with ro and Cds over 0.5 to 1.5 GHz. The Y22 error is now at most 0.25 %.

Eye with ideal bias tees
   The eye of the model amplifier on bias tees of 1 F and 1 H read 166 ps of jitter at ff_cold (``make eye``). Cause: the transient cut its step to femtoseconds and lost part of a bit. Fix: 1 uF and 1 mH, whose corners near 8 kHz still lie far below the pattern's 19.7 MHz repetition.

Sweep stopped on a failed row
   The sweep of the vgb network stopped at the first point whose group-delay variation exceeded 25 ps. Cause: ``signoff sim`` exits non-zero when a row is missed, and the script took that for a failed run. Fix: the script records the point and its figures, and the negative margin shows the miss.

Eye bench after the model's change
   After the model bench's procedures took the model's parameters in place of the cell's figures, ``make eye`` stopped at every corner with "Formula() error" in the model amplifier's deck. Cause: the eye script still called the model amplifier's run with the cell's figures, so the deck's parameters had the wrong names. Fix: the eye script passes the parameters that it already builds for its own decks.

Drawn blocks
------------

Precharge level over the corners
   vcas was 62.1 mV below its final value at ss_hot and 50.5 mV above it at ff_cold 40 ns after cas_en rose, when ready is asserted, against 6.1 mV at tt (``signoff run signoff/cascode_bias.toml -j 2``, extracted, and 3.0 mV at tt on the schematic). Cause: the boost's current, from a pmos whose gate is pulled to vss, falls with the headroom from vdd to vcas (0.31 V at ss_hot, 0.64 V at ff_cold), so the level where the boost and the four-times stack balance does not track icas into the main stack. After cas_pre falls, the main stack alone pulls vcas in, with a time constant of about 27 ns read from the waveform at ss_hot against about 9 pF on vcas. Fix: a follower, described in the next note.

Mirrored boost
   A four-times copy of the main stack, its gates on icas and its foot switched by the precharge, drew four times icas from a pmos diode, the boost mirrored the diode 1:1 into the four-times stack on vcas, and the join was opened during the precharge. Both pmos were 240 um by 0.5 um behind a 128 um switch. vcas was 41.6 mV low at tt, 114.9 mV low at ss_hot and 9.5 mV low at ff_cold at ready (``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt,ss_hot,ff_cold --schematic``). It was not drawn, because the schematic already missed. Cause: the diode needs about 1.1 V for 650 uA, so the copy's drain falls to about 0.6 V, and the boost, with 0.33 V across it at ss_hot, gives 8 % less than the diode. With cas_pre held high to 200 ns in a copy of the bench, vcas still settled 37, 53 and 28 mV low at tt, ss_hot and ff_cold. Four times icas also charges 9 pF at only 65 mV/ns, so vcas was still 44 to 184 mV short of its final value when cas_pre fell. With the join closed the copy's gate would follow vcas, and its boost would then cancel its own stack. Fix: the boost is the output side of a pair's mirror, and the pair compares vcas with icas, which divides the mirror's error by the pair's gain. The pair's tail is an eight-times copy of the main stack, and the mirror is low-vt, so that the pair's drain stays above its tail. vcas is now 4.0, 8.8 and 15.6 mV from its final value at ready at tt, ss_hot and ff_cold (``signoff run signoff/cascode_bias.toml -j 2``, extracted), and 0.2, 11.3 and 10.2 mV on the schematic.

Interlock with the follower
   With the follower's boost behind the switch on en_off alone, and its gate pulled up only by the precharge, the boost put 87.6 fC into vcas while the pull-down was on at ff_hot (``signoff sim signoff/distamp.toml precharge --corner ff_hot --schematic``). Cause: the gates of the diode and the boost, 640 um at 0.5 um, rise only after the tail stops, two gates after cas_en, so the boost still carried about 300 uA at en_off's midpoint. Pulling the gate to vdd or to the boost's source from cas_en directly left 8.5 to 20 fC, because the low-vt boost leaks about 2.2 uA with no gate voltage at ff_hot over the rest of the run. A pull-down on boostfeed gave 31.6 fC and 9.4 uA in power-down, because the 128 um switch leaks at the full supply. Fix: the boost reaches vcas through a second switch with an inverter of its own on cas_en, which opens ahead of en_off. Its first cut gave 5.4 fC, because its gate's rise lifted boostout to 2.02 V, above the gate. A pull-down on boostout then gave 0.04 fC, but the power-down current rose to 1.16 uA at ff_hot, because the gate held at vdd let the diode carry the leak from vdd past the first switch. The gate is now held at the boost's source and the second switch is 0.3 um long, which gives 9.1e-6 fC and 0.305 uA in power-down on the schematic at ff_hot.

Join resistor at its least length
   Magic's full rules failed the cascode bias on P+ poly.1a, a 10 nm sliver of the 2.85 um resistor generator's cell at l = 0.5 um, which is that generator's least length. Fix: l = 0.52 um in the layout and the schematic, 202.5 ohm against 200.2 ohm, for a resistor that carries no DC current.

Risers from two rows on one channel
   The first cascode bias drawing had its PMOS row above its NMOS row on the same x, and LVS found en_off joined to weak and pre_off to prestack. Cause: a riser from below to a high track and one from above to a low track at the same x overlap. Fix: the PMOS row follows the NMOS row. The termination uses two channels instead, one for each row.

MIM top plate in the extraction
   The decoupling block read 2.06 pF of wiring between vgb and vss and 0.24 pF between vcas and vss, 4.6 % above its MIM devices (``signoff extract signoff/decoupling.toml decoupling``), which would fail the 3 % row for a faithful drawing. Cause: Magic's extraction takes the top plate's metal4 over the bottom plate's metal3 as capacitance as well as the MIM device, about 82 fF a unit with the generator's full contact cover. Fix: the top-plate contacts cover 20 % of each plate. The wiring is now 0.54 and 0.066 pF, 1.1 to 1.4 % above the schematic at every corner.

Boost current after the extraction
   The precharge deck read the boost's current as @m.xdut.xanalog.xcasbias.xboost.msky130_fd_pr__pfet_01v8[id], which the extraction renumbers, so the deck lost its figure once the cascode bias was drawn. Fix: the bench is a command (``benches/precharge.tcl``) that finds every pfet of cascode_bias gated by pre_off in the netlist that the run simulates and sums their currents. Its first run stopped on unknown subcircuits of the sequencer, because a command's deck does not get the kit's standard cells from signoff. The script includes them from the kit.

Termination's temperature at the end of its deck
   signoff refused the termination's DC deck at ss_hot and ff_cold with "the deck ran at 27 C, not 85 C". Cause: the deck's last analysis was the 27 C reading. Fix: a last ``reset`` restores the corner's temperature, and code 4 is read once more there (r_corner_code4).

Termination's wiring at the line's end
   The first termination drawing, with every switch finger in a ring of its own side by side and one channel of tracks about 130 um long, cut S21 at tt from 10.86 to 10.62 dB and raised the group-delay variation from 8.8 to 12.8 ps (``signoff sim signoff/distamp.toml sparam --corner tt``, every other block drawn). Cause: 50.6 and 77.7 fF of wiring on legs 0 and 1, which are off at code 4 and load the line's end through their resistors, 187 fF in effect at 1 GHz against the 65 fF that the half sections give up. Fix: multi-finger switches in two rows over one another, their drains joined straight through the channels, and the legs' tracks in one channel only. The legs now carry 15.4 and 26.2 fF, and S21 at tt reads 10.76 dB with 10.1 ps.

Termination's DC path
   Read for current density after the four-bit drawing, the termination's hot bar was 0.5 um of metal2, and the cold pin sat on the lower channel, so Rd's DC (1.8 to 2.1 mA over the corners, the share that does not come through the choke) crossed one via2 and a 0.28 um riser in the join column: about 4 mA/um against metal2's 2.8 mA/um at 90 C, and four times via2's 0.48 mA a cut. No row sees current density. Fix: a 1.1 um hot bar and the cold pin on the upper channel, where Rd's current comes in. The hot end gains 1 fF, and the group-delay variation moves by 0.06 to 0.08 ps.

Loop figures' path in an ngspice variable
   The test of the loop-gain measures found no figures when its folder came from mktemp, while the precharge loop bench under build/ read them. Cause: ngspice lowercases the value of a control variable, so a path held in one lost its capitals. Fix: the path is written into each echo line.

Core bounds after the precharge follower
   With the precharge follower in the cascode bias, the core's rows on each cell's current failed at ff_hot, 4.866 to 4.883 mA against at most 4.858 to 4.873 mA (``make check``). Cause: the bounds had been written from a schematic run with the former precharge, and core_dc holds the cascode bias as its schematic. The follower's low-vt boost leaks into vcas while awake, which raises vcas by 6.0 mV and the cells' current by 0.43 % at ff_hot on the schematic core (4.7627 to 4.7832 mA for cell 1). Fix: the bounds are written again from ``signoff sim signoff/distamp_core.toml core_dc --corner tt,ff_hot --schematic`` with the present cascode bias.

Gain step
---------

vsteer through the vcas clamp
   In high gain vsteer stood at 0.31 V 40 ns after cas_en rose, where it must stay at vss (``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt --schematic``). Cause: the first vsteer clamp shared the vcas clamp's resistor node, so while vcas was below the detector's threshold the two clamp devices joined vsteer to vcas, and the vcas switch to vss is off while awake. Fix: the vsteer clamp has a switch of its own on the inverse of steer_en. vsteer now reads 8 to 15 mV at that time in high gain, decaying through its pull-down.

Dead band of the vsteer switch
   With a transmission gate of standard devices (NMOS 16 um, PMOS 32 um at 0.15 um), vsteer trailed vcas by 0.31 V in the middle of the precharge at ss_cold, and vcas was 78.2 mV from its final value 40 ns after cas_en in low gain (``signoff sim signoff/cascode_bias.toml cascode_wake --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --schematic --at gain_lo=1``). Cause: near 0.9 V at 1.71 V and -20 C neither side conducts well, the NMOS from its gate drive and the PMOS from its body effect. Fix: both sides low-vt, the PMOS 64 um at 0.35 um. The error at ss_cold fell to 38.4 mV.

Precharge with vsteer joined
   With vsteer joined to vcas, the precharge left vcas 72.3 mV from its final value at ss_hot and 95.3 mV at ss_cold 40 ns after cas_en (schematic, low-vt switch, same command). Cause: vsteer and the cells' steering gates add about 60 % to the capacitance that the follower's eight-times tail charges. Fix: a four-times copy of the main stack joins the tail while steer_en and the precharge are on, which gives 33.9 and 38.4 mV. An eight-times copy gave 37.8 and 36.9 mV. Open: the remaining error is the follower's offset, about 45 mV at both ss corners in low gain against 32 and 37 mV in high gain, which the main stack then pulls in against the larger capacitance. On the extraction it reads 39.8 and 42.0 mV, above the 20 mV of the high-gain row.

Follower's step with the steering gate drawn
   The high-gain row vcas_settle failed at ff_hot on the extraction, 20.57 mV against at most 20 mV (``signoff run signoff/cascode_bias.toml -j 2``), where the first drawing read 19.8 mV. Cause: the added devices and longer channel tracks grew the step of vcas as the precharge ends, while the boost still conducts after its tail stops. A smaller NOR input on pre_off changed it by 0.06 mV. Fix: the pull-up that stops the boost (xboostoff) is 16 um wide in place of 8 um. The row now reads 14.1 mV at ff_hot and at most 14.1 mV at every corner.

Cells-off guard in low gain
   The sparam and noise benches voided every low-gain run with "the cells are off" (``signoff sim signoff/distamp.toml sparam --corner tt --schematic --at gain_lo=1``). Cause: the guard read the drain-line current, 8.9 mA at tt, against a 10 mA floor, and in low gain the steering cascodes take half the cell current from vdd past the drain line. Fix: the sparam deck writes the cell current as the high-gain drain-line current plus the supply's change from high gain to the run's mode, and the noise deck halves its floor in low gain. The planted fault that ties vsteer to vcas in every mode halves the high-gain drain-line current as well, so it would void the sparam run, and it is aimed at the wake bench's tone instead.

Vectors across plots in the sparam deck
   The gain step first stopped the sparam deck with "indexing a scalar" and then with "vector is not available". Cause: a one-point ``sp`` makes S_2_1 a scalar, and each analysis starts a plot of its own, where the vectors of the previous one are not seen. Fix: the figures of each analysis are kept in control variables with ``set`` before the next one runs.

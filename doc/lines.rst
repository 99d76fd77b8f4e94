Lines and terminations
======================

The gate and drain lines of distamp are built from transmission-line sections loaded by the gain cells, following Y.-W. Hwang, "A Thin-Film Distributed Amplifier Using Transmission Lines and MOS Transistors", Chapter II (Amplifier). Each line is four sections long, with a half section at each end and three full sections between the four taps. The gate line runs from ``in`` to the gate termination Rg, whose cold end is vgb. The drain line runs from the reverse termination Rd, whose cold end is vdd, to ``out``. Both terminations are trimmed by the shared code ``trim[3:0]``.

The values below are computed by ``tclsh tools/lines.tcl``, which takes the measured cell capacitances in pF as two optional arguments (``tclsh tools/lines.tcl CIN COUT``). The steps follow the order of the worked design in Chapter III of the dissertation.

Line sections
-------------

The design starts from the image impedance and the lumped cutoff. Both lines have Zpi = 50 ohm and a lumped cutoff fc = 6 GHz, which puts the actual cutoff well above the 3 GHz band while the loading still makes the phase of a lumped ladder visibly curved below 2.5 GHz. The total capacitance of a section is Ctot = 1/(pi fc Zpi) = 1.061 pF and its series inductance is L = Zpi/(pi fc) = 2.653 nH, since the low-frequency impedance of a loaded section is sqrt(L/Ctot) (equation (61)).

The cell capacitances were measured at 1 GHz at the typical corner from Im(Y11) and Im(Y22) of one gain cell held at the amplifier's operating point, in a plain ngspice AC run of the schematic. They include the 10 fF wire load that the core carries until it is drawn. The gate line sees Cin = 0.242 pF and the drain line sees Cout = 0.106 pF. The line's own capacitance per section is the remainder of Ctot, and the loading ratio k is the cell capacitance over the line's own capacitance (equation (42)). The angular length of a section at the lumped cutoff then follows from phi = 2/sqrt(1 + k) (equation (45)).

The phase per section obeys cos(theta) = cos(phi x) - (k phi x/2) sin(phi x), where x = f/fc (equation (48)). The actual cutoff is where theta reaches pi, which is the root of x (2/phi - phi/2) = cot(phi x/2) (equation (50)). For both lines it lies well above the 6 GHz lumped cutoff. The gate line's actual cutoff is inside the 10 GHz band of the Rollett rows, and near it S11 approaches 1, so K there depends on the cells' reverse isolation.

The phase error in the table is the departure of theta from its low-frequency tangent at 3 GHz. The delay spread is the group-delay variation of four sections over 0.5 to 2.5 GHz, taken from equation (48) alone.

Because both lines share L and Ctot, Lg Cg = Lp Cp holds and their lumped cutoffs and image impedances are equal. Their phases still differ because k differs, but only by 0.11 degree per section at 3 GHz, so the drain line needs no added capacitor.

The series resistance is set for Q = 2 pi f L/R = 10 at 2 GHz, which gives 3.333 ohm per section. It is constant with frequency, and in the drain line it also carries the cells' DC current.

.. list-table:: Line sections at the typical corner
   :header-rows: 1

   * - Quantity
     - Gate line
     - Drain line
   * - cell capacitance
     - 0.242 pF
     - 0.106 pF
   * - total C per section, Ctot
     - 1.061 pF
     - 1.061 pF
   * - line's own C per section
     - 0.819 pF
     - 0.955 pF
   * - series L per section
     - 2.653 nH
     - 2.653 nH
   * - series R per section
     - 3.333 ohm
     - 3.333 ohm
   * - loading ratio k
     - 0.295
     - 0.111
   * - angular length phi
     - 1.757 rad
     - 1.897 rad
   * - actual cutoff x
     - 1.393
     - 1.491
   * - actual cutoff
     - 8.36 GHz
     - 8.95 GHz
   * - phase error at 3 GHz
     - 0.135 degree per section
     - 0.026 degree per section
   * - delay spread, four sections
     - 1.02 ps
     - 0.19 ps

Extracted capacitance at the taps
---------------------------------

The cell capacitances above include an estimate of 10 fF of wiring at each tap. The drawn core (``doc/layout.rst``) gives 19.9 fF at each gate tap and 22.4 fF at each drain tap, summed from the extracted netlist (``make layout-caps``), of which 5.5 fF and 14.7 fF couple to the cell's own cascode node. That is 9.9 fF and 12.4 fF above the estimate, inside the 20 fF by which a tap may exceed it before the line's own capacitance is reduced to keep Ctot at 1.061 pF, so the line sections are unchanged. With the extracted core and the 44.5 pF vgb capacitor the group-delay variation stays at or below 19.3 ps at every corner, worst at ss_hot (``signoff sim signoff/distamp.toml sparam --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0``).

Half sections and ladder model
------------------------------

A half section has half the inductance, capacitance and resistance of a full one. At the two terminated ends (the gate line at Rg and the drain line at Rd) the half section also gives up 65 fF of its own capacitance to the termination, whose shunt capacitance at the nominal code is about 78 fF on its schematic (see Terminations). Without this, the termination's capacitance sits at the end of the line, and the line amplifier's group delay rises by about 5 ps more between 1.5 and 2.5 GHz. The half sections at ``in`` and ``out`` keep their full share.

.. list-table:: Half sections
   :header-rows: 1

   * - End
     - L
     - C
     - R
   * - ``in`` (gate line)
     - 1.326 nH
     - 0.410 pF
     - 1.667 ohm
   * - Rg (gate line)
     - 1.326 nH
     - 0.345 pF
     - 1.667 ohm
   * - Rd (drain line)
     - 1.326 nH
     - 0.413 pF
     - 1.667 ohm
   * - ``out`` (drain line)
     - 1.326 nH
     - 0.478 pF
     - 1.667 ohm

``line_section`` models one section as a ladder of eight segments, each with one eighth of L and R in series and one eighth of C to ground, and with the end capacitors halved so that the ladder is symmetric. Its own cutoff, 8/(pi sqrt(L C)), is above 50 GHz for a full section of either line, so the ladder follows a uniform line far beyond the 10 GHz band. The ladder uses ideal elements, because the lines lie outside the drawn core.

Lumped comparison ladder
------------------------

``distamp_lumped`` replaces each section by one inductor and one capacitor, with the same terminations, vgb network and core. Both of its lines are cut off at the gate line's actual cutoff of 8.36 GHz, so that they stay in phase, and they keep Zpi = 50 ohm. This gives L = Zpi/(pi fa) = 1.904 nH and Ctot = 0.762 pF per section. The capacitor added at each tap is Ctot less the cell capacitance, 0.520 pF on the gate line and 0.656 pF on the drain line. The series resistance is 2.393 ohm, for the same Q of 10 at 2 GHz. The end sections carry half of L and R and no capacitor.

The phase of a constant-k section follows cos(theta) = 1 - 2 x^2 (equation (5)). At the same actual cutoff it departs from its tangent by 0.94 degree per section at 3 GHz, and four sections spread by 7.04 ps over 0.5 to 2.5 GHz.

Terminations
------------

Rg and Rd are the same subcircuit, ``termination``. It is built from one res_high_po unit (w = 1.41 um) of about 1.09 kohm. Nineteen units are connected permanently, and the four trim bits switch a half, one, two and four further units. Each step is therefore one part in about 45 of the conductance, or about 2.2 %, and the code that the search keeps reads within about 1.1 % of its target. Codes 0 to 15 span 19 to 26.5 units. The nominal code 8 sits in the middle of the range at tt, and the resistor's spread of about +13 % (ss) and -14 % (ff) at 27 C leaves one to two codes of range beyond the target at both ends (code 0 reads 49.27 ohm at ff and code 15 reads 46.77 ohm at ss, see ``doc/layout.rst``, Termination).

Each trim leg has a complementary switch at its cold end, driven by a local inverter. A switch has about 15 % of its leg's resistance, and the units of bits 1 to 3 are shortened by that amount (2.8 um against the fixed units' 3.5 um). Bit 0 is one unit of 6.81 um, which has twice the resistance of a 2.8 um unit (a unit is about 1.205 um of heads plus its length, so 2 (2.8 + 1.205) - 1.205 um), with a switch of half bit 1's width, so that the whole leg has twice the resistance of bit 1's. The switch bodies are tied to the cold end, with the nfet in its own p-well over deep n-well. With the bodies on the rails, neither device conducts at vgb (about 0.9 V) at ss_cold. With the bodies on the cold end, Rg follows Rd closely enough for the code found on Rd to serve both. It reads furthest from Rd at ss_cold, where the switches at vgb conduct least, and ``benches/termination_dc.sp`` prints the largest differences (``doc/layout.rst``, Termination).

The switches of the legs that are off load the line through their legs. At the nominal code the schematic's termination is 47.35 - j1.10 ohm at 1 GHz as Rd, about 78 fF in parallel, and the terminated half sections give up 65 fF of it. The drawn termination adds its wiring (``doc/layout.rst``, Termination).

Trim search
-----------

Every deck that holds the amplifier includes ``benches/trim.spice``, which finds the code from the IP's pins before the deck's own analyses, as a tester would. The amplifier is put in power-down (pd high for ``distamp``, bias_en and cas_en low for ``distamp_analog``), the bench choke is opened through its series resistance, and a probe draws 1 mA from ``out``. Drawing rather than pushing keeps the drain line about 63 mV below vdd, because at ff a pushed current would lift it to the 1.95 V where the nfet_01v8 models end. For each code from 0 to 15 the search sets the code with ``alterparam``, reloads the circuit with ``reset``, sets ``option temp=27`` and takes an operating point. The option must follow every reset, because reset brings back the corner's ``.temp``. A B source ``v=temper`` is read with every reading, and the run is void unless it reads 27 C.

Rd is (V(vdd) - V(out)) / 1 mA less the drain line's designed series resistance of 13.33 ohm, and the code whose Rd lies nearest 47.8 ohm is kept. The code found on Rd serves Rg as well. The probe and the choke are then returned, and a last ``alterparam`` and ``reset`` restore the corner's temperature with the chosen code. A search in which no reading is finite voids the run. Every deck prints the code and its reading as ``trim_code`` and ``rd_ohm``. In the lines bench the search reads the line amplifier, and the lumped amplifier takes the same code. The power_on deck holds its supply, reference and pd at their final values for the readings and restores the ramps before its transient. A mismatch sample is kept across ``alterparam`` and ``reset``, so every sample finds its own code. The bench parameter ``trim_force`` (``--at trim_force=N``) holds code N in place of the nearest one, with the readings still taken and printed, and serves runs with a code set by hand.

The code found at 27 C is held at -20 C and 85 C, over which the termination moves by about -1.7 % and +2.6 % (code 8, ``benches/termination_dc.sp``). The target is therefore not the lines' 50 ohm but the reading at 27 C that gives the least group-delay variation over the corners with the code so held. The table gives, at each corner and at the passives crossings, the group-delay variation at the code that the search keeps and one step either side, with the code held by ``trim_force`` (``signoff sim signoff/distamp.toml sparam --corner CORNER --samples 0 --at trim_force=N``, and ``crossings/crossings.toml`` for the crossings, extracted blocks, high gain). Near the target a step moves the group-delay variation by 2 to 7 ps. At the hot corners and ss_cold the variation falls further one step below the target, and at ff_cold, ss_lowrc_cold and ff_highrc_cold it rises, so one target is a compromise between them. These runs were made before the termination's hot bar was widened for its current density, which moves the group-delay variation by 0.06 to 0.08 ps (``doc/crossings.rst``). Taking, for each target from 46.8 to 48.8 ohm in 0.2 ohm steps, the code of these runs whose reading lies nearest, 47.6 and 47.8 ohm give the least worst case over the corners, the crossings and the three modes, 15.6 ps.

.. list-table:: Group-delay variation (ps) at the searched code and one step either side, at 27 C readings of Rd, extracted blocks
   :header-rows: 1

   * - Corner
     - Code kept
     - Rd (ohm)
     - GDV
     - One step higher Rd
     - One step lower Rd
   * - tt
     - 8
     - 47.49
     - 4.1
     - 7.1 (48.51 ohm)
     - 6.5 (46.52 ohm)
   * - ss_hot
     - 14
     - 47.64
     - 10.9
     - 15.2 (48.54 ohm)
     - 8.6 (46.78 ohm)
   * - ss_cold
     - 14
     - 47.64
     - 9.2
     - 13.0 (48.54 ohm)
     - 7.5 (46.78 ohm)
   * - ff_hot
     - 1
     - 48.06
     - 12.7
     - 19.6 (49.27 ohm)
     - 10.9 (46.91 ohm)
   * - ff_cold
     - 1
     - 48.06
     - 11.0
     - 12.8 (49.27 ohm)
     - 12.8 (46.91 ohm)
   * - ss_lowrc_hot
     - 1
     - 47.41
     - 13.1
     - 17.3 (48.52 ohm)
     - 11.7 (46.34 ohm)
   * - ss_lowrc_cold
     - 1
     - 47.41
     - 12.2
     - 13.6 (48.52 ohm)
     - 12.9 (46.34 ohm)
   * - ff_highrc_hot
     - 14
     - 47.69
     - 7.3
     - 10.9 (48.63 ohm)
     - 6.4 (46.79 ohm)
   * - ff_highrc_cold
     - 14
     - 47.69
     - 7.4
     - 4.3 (48.63 ohm)
     - 11.0 (46.79 ohm)

That worst case is ff_cold in low gain, where the kept code gives 15.6 ps against 15.4 ps one step higher and 18.8 ps one step lower. With the supply at 1.71 V and at 1.89 V the search reads within 0.3 ohm and keeps the same code at every corner and crossing.

Bias networks
-------------

vgb is decoupled by 25 MIM units of 30 um by 29.6 um, 44.5 pF in all. Seen from the gate line, Rg is followed by the replica's output resistance (about 64 ohm) in parallel with this capacitor. Below about 1 GHz this raises the gate termination above 50 ohm, which lifts S21 into a shelf and, with the lines' series resistance, sets S11 at 0.1 GHz. The same network cancels part of the delay that the bench's DC blocks and choke add below 1 GHz. A larger capacitor lowers the shelf and S11 but cancels less of that delay, so its value is set by the sweep below. The first design took 32.0 pF, the capacitance 2Q/(w0 Zpi) = 31.8 pF (Q = 10 at w0 = 2 pi 2 GHz) that makes vgb behind Rg match the lossy lines at low frequency, which cancels the delay best at tt but leaves S11 within 0.78 dB of its limit at ff_hot. vcas is decoupled by 3 MIM units of 30 um by 28 um, 5.0 pF in all, together with the 0.8 pF that each cell carries at its cascode gate. The weak pull-down in cascode_bias discharges this capacitance when power-down is entered, so the two are sized together.

Sweep of the vgb network and end sections
-----------------------------------------

``make sweep`` (``tclsh sweep/vgb.tcl``, never run by CI) copies the project into ``build/sweep/POINT`` for each point, changes ``ip/distamp_network.spice`` in the copy and runs ``signoff sim signoff/distamp.toml sparam --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`` there, on the extracted core with the code that the search finds at each corner. It writes the figures of every point and corner to ``build/sweep/POINT.txt`` and the worst of each over the corners to ``build/sweep/summary.txt``. Three things were swept:

* the vgb capacitance, as a count of the 30 um by 29.6 um MIM units (1.78 pF each);
* the replica's resistance as seen by Rg, raised by res_high_po units of 5.73 um by 1 um (about 129 ohm each at tt) in parallel between the core's vgb and the node of Rg and the capacitor, where no DC current flows;
* the half sections at the four line ends: the capacitance that the terminated half sections give up (0, 65 and 130 fF), and the capacitance of the half sections at ``in`` and ``out``.

The margin of a row is its distance from its limit as a fraction of the limit's magnitude, (value - limit) / \|limit\| for a least value and (limit - value) / \|limit\| for a greatest one, so that dB, GHz, ps and the Rollett figures compare. A point is scored by its least margin over the sparam rows of ``signoff/distamp.limits.toml`` (S21 at 1 GHz, bandwidth at ss_hot, group-delay variation, S11, S22, Rollett K and \|delta\|) at every corner. Flatness is recorded but is not a row.

.. list-table:: Worst corner of each point, from ``make sweep`` (extracted core, except the three schematic points). Flatness is the largest over the corners, at ff_hot for every point
   :header-rows: 1

   * - vgb network and end sections
     - Flatness (dB)
     - Group-delay variation (ps)
     - Largest S11 (dB)
     - Least margin (row, corner)
   * - 32.0 pF, as first designed
     - 2.65
     - 11.5 (ss_hot)
     - -7.78 (ff_hot)
     - 0.111 (S11, ff_hot)
   * - 37.4 pF
     - 2.44
     - 15.4 (ss_hot)
     - -8.13 (ff_hot)
     - 0.161 (S11, ff_hot)
   * - 39.2 pF
     - 2.38
     - 16.5 (ss_hot)
     - -8.25 (ff_hot)
     - 0.178 (S11, ff_hot)
   * - 42.7 pF
     - 2.26
     - 18.5 (ss_hot)
     - -8.48 (ff_hot)
     - 0.212 (S11, ff_hot)
   * - 44.5 pF (chosen)
     - 2.21
     - 19.3 (ss_hot)
     - -8.60 (ff_hot)
     - 0.227 (delay, ss_hot)
   * - 46.3 pF
     - 2.15
     - 20.1 (ss_hot)
     - -8.71 (ff_hot)
     - 0.194 (delay, ss_hot)
   * - 48.1 pF
     - 2.10
     - 20.9 (ss_hot)
     - -8.83 (ff_hot)
     - 0.164 (delay, ss_hot)
   * - 64.1 pF
     - 1.74
     - 26.0 (ss_hot)
     - -9.79 (ff_hot)
     - -0.039 (delay, ss_hot)
   * - 32.0 pF, 32 ohm in series
     - 2.69
     - 11.9 (ff_cold)
     - -7.18 (ff_hot)
     - 0.026 (S11, ff_hot)
   * - 42.7 pF, 16 ohm in series
     - 2.25
     - 18.3 (ss_hot)
     - -8.25 (ff_hot)
     - 0.178 (S11, ff_hot)
   * - 42.7 pF, 32 ohm in series
     - 2.23
     - 18.2 (ss_hot)
     - -8.09 (ff_hot)
     - 0.156 (S11, ff_hot)
   * - 48.1 pF, 32 ohm in series
     - 2.04
     - 20.8 (ss_hot)
     - -8.51 (ff_hot)
     - 0.169 (delay, ss_hot)
   * - 48.1 pF, 65 ohm in series
     - 1.99
     - 20.7 (ss_hot)
     - -8.37 (ff_hot)
     - 0.170 (delay, ss_hot)
   * - 64.1 pF, 32 ohm in series
     - 1.65
     - 26.0 (ss_hot)
     - -9.64 (ff_hot)
     - -0.038 (delay, ss_hot)
   * - 64.1 pF, 65 ohm in series
     - 1.59
     - 26.0 (ss_hot)
     - -9.58 (ff_hot)
     - -0.039 (delay, ss_hot)
   * - 46.3 pF, terminated ends give up 0 fF
     - 2.24
     - 21.7 (ss_hot)
     - -8.71 (ff_hot)
     - 0.130 (delay, ss_hot)
   * - 46.3 pF, terminated ends give up 130 fF
     - 2.11
     - 20.4 (ss_hot)
     - -8.72 (ff_hot)
     - 0.183 (delay, ss_hot)
   * - 46.3 pF, 0.370 pF at in
     - 2.15
     - 20.2 (ss_hot)
     - -8.73 (ff_hot)
     - 0.191 (delay, ss_hot)
   * - 46.3 pF, 0.450 pF at in
     - 2.16
     - 20.1 (ss_hot)
     - -8.70 (ff_hot)
     - 0.197 (delay, ss_hot)
   * - 46.3 pF, 0.440 pF at out
     - 2.15
     - 20.2 (ss_hot)
     - -8.71 (ff_hot)
     - 0.194 (delay, ss_hot)
   * - 46.3 pF, 0.520 pF at out
     - 2.16
     - 20.2 (ss_hot)
     - -8.71 (ff_hot)
     - 0.194 (delay, ss_hot)
   * - 32.0 pF, schematic
     - 2.57
     - 11.6 (ff_cold)
     - -7.77 (ff_hot)
     - 0.109 (S11, ff_hot)
   * - 32.0 pF, replica 1.5 times, schematic
     - 2.45
     - 10.4 (ss_hot)
     - -8.68 (ff_hot)
     - 0.240 (S11, ff_hot)
   * - 46.3 pF, replica 1.5 times, schematic
     - 2.09
     - 18.1 (ss_hot)
     - -9.30 (ff_hot)
     - 0.275 (delay, ss_hot)

Only two rows limit any point. S11 peaks at 0.1 GHz at every corner, worst at ff_hot, where the gate termination is furthest above 50 ohm. The group-delay variation is worst at ss_hot, where the delay at 0.5 GHz rises as the network cancels less of the bench's delay. A larger capacitor improves the first and worsens the second, and at 25 units (44.5 pF) the two margins meet at 0.227 and 0.229. Every other row keeps more margin there: \|delta\| 0.40, S21 at 1 GHz 0.46 and S22 1.74. A series resistor raises S11 at 0.1 GHz and changes the delay by less than 1 ps, so it lowers the least margin at every capacitance. The end sections move the delay by at most 1.6 ps and S11 by less than 0.03 dB. Giving up 65 fF at the terminated ends stays the best of the three, and the capacitance at ``in`` and ``out`` is left as designed.

The chosen point is 25 units with no series resistor and the end sections unchanged, which raises the least margin from 0.111 (S11 at ff_hot, -7.78 dB) to 0.227 (group-delay variation at ss_hot, 19.3 ps). S11 at ff_hot is then -8.60 dB, and the flatness over 0.1 to 3 GHz falls from 2.65 to 2.21 dB at its worst corner.

The capacitor is also charged by iref alone before the first wake-up after power-on, and the lumped amplifier shares it. These rows were run once more with 44.5 pF on the extracted core and are met:

.. list-table:: Rows that depend on the vgb capacitor, ``signoff sim signoff/distamp.toml BENCH --corner CORNER --samples 0``, extracted core. The 32.0 pF column is the whole sign-off run for power_on and a run in the sweep's copy of the first design for the others
   :header-rows: 1

   * - Bench and corner
     - Figure
     - 32.0 pF
     - 44.5 pF
   * - power_on, ss_cold
     - first wake-up after power-on
     - 85.1 ns
     - 88.1 ns
   * - wake, tt
     - wake-up, gain of the 1 GHz tone
     - 75.6 ns, 10.70 dB
     - 75.6 ns, 10.77 dB
   * - pd, tt
     - power-down current, turn-off
     - 0.0096 uA, 449.6 ns
     - 0.0096 uA, 449.6 ns
   * - noise, tt
     - noise figure at 1 GHz
     - 4.85 dB
     - 4.78 dB
   * - lines, tt
     - gdv_saved_ps
     - 4.2 ps
     - 5.6 ps

The first wake-up after power-on is now limited by the tone, which comes within 1 dB of its final amplitude 12 ns after ready at ss_cold. The power_on row at tt was not run again.

A lower replica resistance would need a larger replica, which is inside the drawn core. It was explored only on the schematic, in copies whose ``ip/bias_mirror.spice`` had the replica cell and its pmos source scaled by 1.5 (2.7 mA, about 43 ohm), and it was not adopted. With 32.0 pF it lowers both S11 (-8.68 dB) and the delay variation (10.4 ps), and with 46.3 pF it reaches a least margin of 0.275, against 0.109 for the schematic of the first design. It is the better direction if the core is drawn again.

Comparison on transistors
-------------------------

``benches/lines.sp`` runs ``distamp_analog`` and ``distamp_lumped`` side by side at the typical corner, with the code that the search finds on the line amplifier (4 at tt), and simulates the bench's input and output networks on their own. ``meas/rfmeas.py lines`` removes those networks from both amplifiers before taking the group-delay variation over 0.5 to 2.5 GHz.

.. list-table:: Lines bench at tt. Schematic: ``signoff sim signoff/distamp.toml lines --corner tt --samples 0`` before the core was drawn, with 32.0 pF at vgb. Extracted core, 32.0 pF: the whole ``signoff run signoff/distamp.toml`` before the sweep. Extracted core, 44.5 pF: ``signoff sim signoff/distamp.toml lines --corner tt --samples 0`` with the chosen vgb capacitor
   :header-rows: 1

   * - Figure
     - Schematic, 32.0 pF
     - Extracted core, 32.0 pF
     - Extracted core, 44.5 pF
   * - gdv_line_ps
     - 19.8 ps
     - 19.2 ps
     - 10.7 ps
   * - gdv_lumped_ps
     - 24.5 ps
     - 23.4 ps
     - 16.3 ps
   * - gdv_saved_ps
     - 4.7 ps
     - 4.2 ps
     - 5.6 ps

Most of the remaining variation in both amplifiers lies below 0.75 GHz, where the vgb network acts and the bench networks that it was matched to have been removed.

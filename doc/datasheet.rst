abovegig_distamp datasheet
==========================

abovegig_distamp is a distributed amplifier in SKY130 for the post-amplifier of a burst-mode optical receiver. Four cascode gain cells in nfet_01v8 tap a gate line and a drain line, each built from transmission-line sections loaded by the cell capacitance and chosen so that the phase per section stays close to linear in frequency. The amplifier gives at least 7 dB of gain flat to 3 GHz between 50 ohm ports. It is powered down between bursts and woken within 100 ns by its own sequencer, which runs from a 100 MHz clock and asserts ready once the amplifier is settled. The line terminations are trimmed together by a 4-bit code, which is found from the pins at 27 C.

Block diagram
-------------

::

             bench                                                            bench
    in --||--+--[g/2]--+--[g]--+--[g]--+--[g]--+--[g/2]--Rg*--+ vgb <-- bias_mirror <-- iref
     block   |         |       |       |       |             |             ^ bias_en
             |       cell1   cell2   cell3   cell4         Cvgb
             |         |       |       |       |
    vdd -Rd*-+--[d/2]--+--[d]--+--[d]--+--[d]--+--[d/2]------+-- out --||-- 50 ohm load
                                                             +-- choke -- vdd (bench)
    vcas, vsteer <-- cascode_bias      clk, pd, gain_lo, lp --> sequencer --> bias_en, cas_en, cas_pre, steer_en, lp_en, ready
    * Rg and Rd are trimmed together by trim[3:0]

Every block but the line sections is drawn and extracted: the core (the four cells and the bias mirror), the cascode bias, the termination (one block for Rg and Rd), the decoupling and the sequencer, which is routed onto the kit's sky130_fd_sc_hd cells by the stock OpenROAD flow. The line sections are RLC ladders outside the drawn blocks. The line design is derived in ``doc/lines.rst`` and the drawn blocks are described in ``doc/layout.rst``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - RF input, 50 ohm, AC-coupled on the board
   * - out
     - output
     - RF output, 50 ohm, AC-coupled on the board. The drain DC is fed through an external choke from vdd
   * - clk
     - input
     - 100 MHz clock for the sequencer
   * - pd
     - input
     - power-down, high to sleep, asynchronous
   * - gain_lo
     - input
     - low gain, 6 dB below high gain with the same match, latched at wake-up
   * - lp
     - input
     - low power, under 30 mW at tt, latched at wake-up. Also chooses the vgb hold in power-down
   * - ready
     - output
     - high once the amplifier has woken
   * - trim0, trim1, trim2, trim3
     - input
     - termination trim code, trim3 the most significant bit, nominal 8
   * - iref
     - input
     - 100 uA reference current, pushed into the pin
   * - vdd, vss
     - supply
     - supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Unit
   * - supply, vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - reference current into iref, also in power-down
     -
     - 100
     -
     - uA
   * - clock frequency
     -
     - 100
     -
     - MHz
   * - source and load impedance
     -
     - 50
     -
     - ohm

Every characteristic below is simulated at five corners. The resistors and capacitors follow the transistors' corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low

Electrical characteristics
--------------------------

The table gives every row of the sign-off with its limit, which is the specification's. Least and Greatest are taken over the corners at which the row is run (over the ten mismatch samples at tt for the mismatch row) and name that corner. Typical is the value at tt and is blank where the row is not run at tt alone. Each value says which netlist it comes from. "extracted" means that every drawn block is its extraction with capacitance and the line sections are SPICE netlists, and "model against extracted" marks the comparison of the Verilog-A cell model with the extracted core. The sequencer's logic rows run once, at no corner: "RTL" marks the self-checking bench and reset test in Icarus, and "routed block" the block routed by the stock OpenROAD flow. Every row is measured with the bench networks described under Application rules and with the trim code found at its corner, except the lumped-ladder comparison, from which the bench networks are removed on both amplifiers.

.. characteristics begin

Written by ``make datasheet`` (``tools/datasheet.tcl``) from the whole run of ``signoff run signoff/distamp.toml`` in ``build/signoff/distamp`` (verdict SIGNOFF OPEN). That run simulated the extractions of every drawn block, as its own copies of their netlists show.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Status
   * - S21 at 1 GHz
     - at least 7
     - 10.02 (ss_hot, extracted)
     - 10.6 (extracted)
     - 11.22 (ff_cold, extracted)
     - dB
     - met
   * - S21 at 1 GHz, stretch
     - at least 9
     - 10.02 (ss_hot, extracted)
     - 10.6 (extracted)
     - 11.22 (ff_cold, extracted)
     - dB
     - met (stretch)
   * - S21 at 1 GHz over mismatch, every sample
     - at least 7
     - 10.49 (tt sample 7, extracted)
     -
     - 10.87 (tt sample 5, extracted)
     - dB
     - met
   * - -3 dB bandwidth above 1 GHz
     - at least 3
     - 8.356 (ss_hot, extracted)
     -
     - 8.356 (ss_hot, extracted)
     - GHz
     - met
   * - group-delay variation, 0.5 to 2.5 GHz
     - at most 25
     - 4.193 (tt, extracted)
     - 4.193 (extracted)
     - 12.79 (ff_hot, extracted)
     - ps
     - met
   * - largest S11, 0.1 to 3 GHz
     - at most -7
     - -9.427 (ss_cold, extracted)
     - -9.222 (extracted)
     - -8.657 (ff_hot, extracted)
     - dB
     - met
   * - largest S22, 0.1 to 3 GHz
     - at most -7
     - -24.22 (ff_cold, extracted)
     - -22.24 (extracted)
     - -20.41 (ss_hot, extracted)
     - dB
     - met
   * - least Rollett K, 10 MHz to 10 GHz
     - at least 1
     - 3.676 (ff_cold, extracted)
     - 5.279 (extracted)
     - 7.632 (ss_hot, extracted)
     -
     - met
   * - largest \|delta\|, 10 MHz to 10 GHz
     - at most 1
     - 0.5832 (ff_cold, extracted)
     - 0.5901 (extracted)
     - 0.5995 (ss_hot, extracted)
     -
     - met
   * - noise figure at 1 GHz, estimated from .noise
     - at most 7
     - 4.307 (ff_cold, extracted)
     - 4.854 (extracted)
     - 5.516 (ss_hot, extracted)
     - dB
     - met (stretch)
   * - gain of a 1 GHz tone after wake-up, transient
     - at least 7
     - 10.52 (tt, extracted)
     - 10.52 (extracted)
     - 10.52 (tt, extracted)
     - dB
     - met
   * - gain of a 1 GHz tone after wake-up, transient, every corner
     - at least 7
     - 9.938 (ss_hot, extracted)
     - 10.52 (extracted)
     - 11.14 (ff_cold, extracted)
     - dB
     - met
   * - power-down release to tone within 1 dB of final and ready asserted
     - at most 100
     - 65.95 (ff_cold, extracted)
     - 66.19 (extracted)
     - 66.63 (ss_cold, extracted)
     - ns
     - met
   * - power while amplifying
     - at most 60
     - 36.1 (tt, extracted)
     - 36.1 (extracted)
     - 36.1 (tt, extracted)
     - mW
     - met
   * - power-down current, bench reference excluded
     - at most 5
     - 0.3678 (ff_hot, extracted)
     -
     - 0.3678 (ff_hot, extracted)
     - uA
     - met
   * - group-delay variation saved against a lumped ladder
     - at least 1
     - 5.509 (tt, extracted)
     - 5.509 (extracted)
     - 5.509 (tt, extracted)
     - ps
     - met
   * - \|S21 of the model - S21 of the transistors\| at 1 GHz
     - at most 0.5
     - 0.0335 (ss_cold, model against extracted)
     - 0.03693 (model against extracted)
     - 0.03918 (ff_hot, model against extracted)
     - dB
     - met
   * - self-checking bench failures
     - at least 0, at most 0
     - 0 (RTL)
     -
     - 0 (RTL)
     -
     - met
   * - outputs unknown after reset
     - at least 0, at most 0
     - 0 (RTL)
     -
     - 0 (RTL)
     -
     - met
   * - detailed-route violations
     - at least 0, at most 0
     - 0 (routed block)
     -
     - 0 (routed block)
     -
     - met
   * - worst setup slack, slow and fast
     - at least 0
     - 6.086 (routed block)
     -
     - 6.086 (routed block)
     - ns
     - met
   * - worst hold slack, slow and fast
     - at least 0
     - 0.2028 (routed block)
     -
     - 0.2028 (routed block)
     - ns
     - met
   * - \|Y11 of the model cell - Y11 of cell 1\| / \|Y11 of cell 1\|, largest over 0.5 to 1.5 GHz
     - at most 5
     - 0.4597 (ff_cold, model against extracted)
     - 0.8911 (model against extracted)
     - 1.283 (ss_hot, model against extracted)
     - %
     - met
   * - \|Y21 of the model cell - Y21 of cell 1\| / \|Y21 of cell 1\|, largest over 0.5 to 1.5 GHz
     - at most 5
     - 0.1189 (tt, model against extracted)
     - 0.1189 (model against extracted)
     - 0.1569 (ff_cold, model against extracted)
     - %
     - met
   * - \|Y22 of the model cell - Y22 of cell 1\| / \|Y22 of cell 1\|, largest over 0.5 to 1.5 GHz
     - at most 5
     - 0.2523 (ff_cold, model against extracted)
     - 0.3595 (model against extracted)
     - 0.4059 (ss_hot, model against extracted)
     - %
     - met
   * - largest \|S21 of the model - S21 of the transistors\| in dB, 0.1 to 3 GHz
     - at most 0.3
     - 0.03914 (ss_hot, model against extracted)
     - 0.04583 (model against extracted)
     - 0.06282 (ff_cold, model against extracted)
     - dB
     - met
   * - largest \|S11 of the model - S11 of the transistors\|, complex, 0.1 to 3 GHz
     - at most 0.05
     - 0.006054 (ss_hot, model against extracted)
     - 0.007181 (model against extracted)
     - 0.007446 (ff_cold, model against extracted)
     -
     - met
   * - \|group-delay variation of the model - that of the transistors\|, 0.5 to 2.5 GHz
     - at most 2
     - 0.0132 (ss_hot, model against extracted)
     - 0.3289 (model against extracted)
     - 0.4906 (ff_cold, model against extracted)
     - ps
     - met
   * - highest drain-line voltage after power-down is entered
     - at most 1.95
     - 1.917 (ff_hot, extracted)
     -
     - 1.924 (ff_cold, extracted)
     - V
     - met
   * - pd's rise to vcas below 0.2 V, ahead of the idle-current window
     - at most 800
     - 367.4 (ff_cold, extracted)
     - 516.8 (extracted)
     - 722.4 (ss_hot, extracted)
     - ns
     - met
   * - boost charge while the vcas pull-down is on, pd raised inside the precharge
     - at most 1
     - 6.672e-12 (ss_cold, extracted)
     - 4.294e-09 (extracted)
     - 1.665e-05 (ff_hot, extracted)
     - fC
     - met
   * - first wake-up after power-on, pd released 3 us after the supply
     - at most 100
     - 66.19 (tt, extracted)
     - 66.19 (extracted)
     - 87.1 (ss_cold, extracted)
     - ns
     - met
   * - S21 at 1 GHz in high gain less S21 at 1 GHz in low gain
     - at least 5, at most 7
     - 6.253 (ss_hot gain_lo=1, extracted)
     - 6.331 (extracted, gain_lo=1)
     - 6.342 (ff_cold gain_lo=1, extracted)
     - dB
     - met
   * - largest S11, 0.1 to 3 GHz, in low gain
     - at most -7
     - -9.441 (ss_cold gain_lo=1, extracted)
     - -9.237 (extracted, gain_lo=1)
     - -8.671 (ff_hot gain_lo=1, extracted)
     - dB
     - met
   * - largest S22, 0.1 to 3 GHz, in low gain
     - at most -7
     - -30.73 (ss_cold gain_lo=1, extracted)
     - -27.59 (extracted, gain_lo=1)
     - -23.97 (ff_cold gain_lo=1, extracted)
     - dB
     - met
   * - -3 dB bandwidth above 1 GHz, in low gain
     - at least 3
     - 8.593 (ss_hot gain_lo=1, extracted)
     - 8.745 (extracted, gain_lo=1)
     - 8.839 (ff_cold gain_lo=1, extracted)
     - GHz
     - met
   * - group-delay variation, 0.5 to 2.5 GHz, in low gain
     - at most 25
     - 4.061 (ss_cold gain_lo=1, extracted)
     - 9.079 (extracted, gain_lo=1)
     - 15.64 (ff_cold gain_lo=1, extracted)
     - ps
     - met
   * - least Rollett K, 10 MHz to 10 GHz, in low gain
     - at least 1
     - 15.07 (ff_cold gain_lo=1, extracted)
     - 18.91 (extracted, gain_lo=1)
     - 24.96 (ss_hot gain_lo=1, extracted)
     -
     - met
   * - largest \|delta\|, 10 MHz to 10 GHz, in low gain
     - at most 1
     - 0.5801 (ff_cold gain_lo=1, extracted)
     - 0.5869 (extracted, gain_lo=1)
     - 0.5967 (ss_hot gain_lo=1, extracted)
     -
     - met
   * - supply power after wake-up in low power, in either gain
     - at most 30
     - 28.7 (tt gain_lo=0 lp=1, extracted)
     - 28.7 (extracted, gain_lo=0 lp=1); 29.5 (extracted, gain_lo=1 lp=1)
     - 29.5 (tt gain_lo=1 lp=1, extracted)
     - mW
     - met
   * - S21 at 1 GHz in low power, typical
     - at least 9
     - 9.555 (tt lp=1, extracted)
     - 9.555 (extracted, lp=1)
     - 9.555 (tt lp=1, extracted)
     - dB
     - met
   * - S21 at 1 GHz in low power
     - at least 7
     - 8.967 (ss_hot lp=1, extracted)
     - 9.555 (extracted, lp=1)
     - 10.19 (ff_cold lp=1, extracted)
     - dB
     - met
   * - largest S11, 0.1 to 3 GHz, in low power
     - at most -7
     - -9.399 (ss_cold lp=1, extracted)
     - -9.084 (extracted, lp=1)
     - -8.495 (ff_hot lp=1, extracted)
     - dB
     - met
   * - largest S22, 0.1 to 3 GHz, in low power
     - at most -7
     - -23.47 (ff_cold lp=1, extracted)
     - -21.92 (extracted, lp=1)
     - -20.26 (ss_hot lp=1, extracted)
     - dB
     - met
   * - -3 dB bandwidth above 1 GHz, in low power
     - at least 3
     - 8.312 (ss_hot lp=1, extracted)
     - 8.472 (extracted, lp=1)
     - 8.674 (ff_cold lp=1, extracted)
     - GHz
     - met
   * - group-delay variation, 0.5 to 2.5 GHz, in low power
     - at most 25
     - 4.048 (tt lp=1, extracted)
     - 4.048 (extracted, lp=1)
     - 12.51 (ff_hot lp=1, extracted)
     - ps
     - met
   * - least Rollett K, 10 MHz to 10 GHz, in low power
     - at least 1
     - 4.405 (ff_cold lp=1, extracted)
     - 6.398 (extracted, lp=1)
     - 9.233 (ss_hot lp=1, extracted)
     -
     - met
   * - largest \|delta\|, 10 MHz to 10 GHz, in low power
     - at most 1
     - 0.5899 (ff_cold lp=1, extracted)
     - 0.5976 (extracted, lp=1)
     - 0.6083 (ss_hot lp=1, extracted)
     -
     - met
   * - pd's release to tone within 1 dB and ready, in each mode
     - at most 100
     - 66.63 (ss_cold gain_lo=0 lp=0, extracted)
     -
     - 66.64 (ss_cold gain_lo=0 lp=1, extracted)
     - ns
     - met
   * - vgb held in power-down less vgb awake, in each power mode
     - at least -16, at most 16
     - -31.64 (ff_cold lp=1, extracted)
     - 1.176 (extracted, lp=0); 0.8827 (extracted, lp=1)
     - 12.51 (ss_hot lp=0, extracted)
     - mV
     - missed

.. characteristics end

Typical performance characteristics
-----------------------------------

The figures are drawn by ``make plots`` from the run folders of the same whole run as the table above.

.. figures begin

.. figure:: plots/sparam_corners.png

   S21, S11 and S22 with the bench's DC blocks and choke at the five corners, from the sparam bench of the whole run in ``build/signoff/distamp`` (extracted core). The band from 0.1 to 3 GHz is shaded, and the dotted lines are the specification's limits.

.. figure:: plots/delay_corners.png

   Group delay of S21 at the five corners, from the sparam bench of the whole run in ``build/signoff/distamp`` (extracted core). The band from 0.5 to 2.5 GHz, over which the variation is held, is shaded.

.. figure:: plots/noise_tt.png

   Noise figure from .noise over 0.1 to 3 GHz at tt, with the source resistor at 290 K, from the noise bench of the whole run in ``build/signoff/distamp`` (extracted core). The dotted line is the specification's stretch limit at 1 GHz.

.. figure:: plots/wake_tt.png

   Wake-up at tt with a -20 dBm tone at 1 GHz, from the wake bench of the whole run in ``build/signoff/distamp`` (extracted core). pd is released at 14.85 ns, and the output is the voltage across the 50 ohm load.

.. figures end

Passband shelf
--------------

S21 is highest at the bottom of the band, 1.4 to 2.1 dB higher at 0.1 GHz than at 1 GHz. The flatness, the largest less the least S21 over 0.1 to 3 GHz, is 1.86 dB at tt, 1.85 dB at ss_hot, 1.74 dB at ss_cold, 2.26 dB at ff_hot and 1.98 dB at ff_cold (flat_db of the sparam bench in the whole ``signoff run signoff/distamp.toml``, extracted core, with the bench networks). The shelf comes from the gate termination. Below about 1 GHz it is Rg followed by the replica's output resistance of about 64 ohm in parallel with the 44.5 pF vgb capacitor, which is above 50 ohm, so more of the input reaches the gates. The network is kept because it cancels part of the group delay that the DC blocks and choke add below 1 GHz. A larger capacitor flattens the shelf but raises the group-delay variation at ss_hot, and the capacitor is sized where the S11 and group-delay margins meet (``doc/lines.rst``). No flatness limit is set.

AC coupling and the eye
-----------------------

The bench's DC blocks and choke have their corners at 10 MHz, and a PRBS7 pattern at 2.5 Gb/s repeats at 19.7 MHz, so long runs droop. An ideal flat amplifier on these networks opens its eye to 53.4 % of its swing with 17.8 ps of peak-to-peak jitter. The model amplifier on the same networks opens 65 to 71 % at the five corners (121 to 132 % of the ideal amplifier's eye), because the passband shelf makes up part of the low frequencies that the coupling removes, and with bias tees that do not act on the pattern it opens 70 to 77 %. These figures are from ``make eye`` on the model amplifier with each corner's parameters from the extracted core, and ``doc/eye.rst`` gives them in full. A system with a lower coupling corner will see less droop.

Power-down and wake-up
----------------------

While pd is high, the sequencer's clock is stopped and its outputs are held low. The cells and the cascode bias are then off, vgb is held near its active level from iref, and the supply current is the power-down current of the table above. The cells are turned off by a weak pull-down on vcas, which takes several hundred nanoseconds after pd rises (the pd_turn_off row). The pull-down is weak so that the drain line stays below 1.95 V when power-down is entered.

When pd is released, two synchronizer flops clocked by the gated clock pass the release to the sequence below, one step for each rising clock edge.

.. list-table:: Sequencer outputs after pd is released
   :header-rows: 1

   * - Output
     - Function
     - Asserted
   * - bias_en
     - enables the bias mirror, which sets vgb
     - after the synchronizer
   * - cas_en
     - enables the cascode bias
     - with bias_en
   * - steer_en, lp_en
     - the modes, gain_lo and lp as they stood at the edge that raises bias_en
     - with bias_en, if the pin is high
   * - cas_pre
     - precharges vcas (and vsteer in low gain) for fast settling. When pd rises inside the precharge, it can stay high for some tens of picoseconds after cas_en falls, and the cascode bias ignores it while cas_en is low
     - one cycle after cas_en, for two cycles
   * - ready
     - tells the receiver that the amplifier is settled
     - one cycle after cas_pre falls

gain_lo and lp must be set before pd falls. The sequencer loads both at the edge that raises bias_en and cas_en, holds them while the amplifier is awake and clears its mode outputs when pd rises, so a pin that changes while awake acts at the next wake-up. The lp pin also chooses the vgb hold directly while pd is high, so vgb waits at the mode's own level. In low gain the steering cascodes, one beside each cell's cascode with its gate on vsteer, take half of each cell's signal current to vdd. vsteer is joined to vcas from the start of the wake-up and is precharged with it. In high gain and in power-down vsteer is pulled to vss. In low power 4 of the 18 mirror units that feed the replica are switched off in their gate path, and the cells carry about 3.5 mA each.

ready is asserted about 56 to 66 ns after pd's release, depending on the release's phase against the clock (the release-phase sweep of ``doc/crossings.rst``, schematic), and the 1 GHz tone is within 1 dB of its final amplitude 16.9 to 22.6 ns before ready rises after a power-down. The specification's 100 ns is met in each mode. A ready at most 60 ns after release at every corner was not reached, because vcas is still 36 to 41 mV from its final value at the slow corners when the precharge ends (``doc/sequencer.rst`` and Design failures). The first wake-up after power-on, with pd released 3 us after the supply, is set by the tone at ss_cold, which settles after ready (row wake_power_on of the whole sign-off run). The wake-up rows are run at the slowest phase. ``doc/sequencer.rst`` describes the sequencer's logic, its bench and its run through the OpenROAD flow, and gives the wake-up's timeline at every corner.

Modes
-----

The mode rows of the characteristics table hold the low-gain and low-power figures from the whole sign-off run: the gain step and the match, bandwidth, delay and stability in low gain at every corner, and in low power the power at tt with gain_lo low and high, the gain at tt and the match, bandwidth, delay and stability at every corner. ``make modes`` runs the sparam, noise and wake benches at the five corners in each mode and, with ``make compression``, writes a table for each mode with S21, bandwidth, S11, S22, NF, P1dB, power and wake-up. Those tables have not been written for the present circuit yet.

Termination trim
----------------

Rg and Rd are each a res_high_po termination of 19 fixed units with legs of a half, one, two and four further units switched by trim0 to trim3, so each code step is about 2.2 %. The code is found once from the pins, at 27 C, as follows:

1. Hold pd high with iref flowing, so that the amplifier is in power-down.
2. Open the choke's DC path to ``out`` and draw 1 mA from ``out``. Drawing rather than pushing the current keeps the drain line below vdd.
3. For each code from 0 to 15, read Rd = (V(vdd) - V(out)) / 1 mA less the drain line's series resistance of 13.33 ohm.
4. Keep the code whose Rd lies nearest 47.8 ohm, and hold it at every temperature.

The target lies below 50 ohm because, with the code held from 27 C over the temperature range, the group-delay variation over the corners is least with both terminations read near 47.8 ohm at 27 C. Near the target a code step moves it by 2 to 7 ps.

Rg, with its cold end at vgb, reads within 2.6 % of Rd at every code and corner except ss_cold, where it reads up to 4.4 % above Rd with every leg on. The code found on Rd serves both. Every bench of the sign-off finds its code by these steps (``benches/trim.spice``), and the codes found at the corners are listed below. The derivation and the readings by code are in ``doc/lines.rst``.

.. trim-codes begin

.. list-table:: Code found by the search at 27 C, read from every bench of the run in ``build/signoff/distamp``
   :header-rows: 1

   * - Corner
     - Code
     - Rd at 27 C (ohm)
     - Benches
   * - tt
     - 8
     - 47.49
     - lines, model, noise, pd, power_on, precharge, sparam, wake
   * - ss_hot
     - 14
     - 47.64
     - model, noise, pd, precharge, sparam, wake
   * - ss_cold
     - 14
     - 47.64
     - model, noise, pd, power_on, precharge, sparam, wake
   * - ff_hot
     - 1
     - 48.06
     - model, noise, pd, precharge, sparam, wake
   * - ff_cold
     - 1
     - 48.06
     - model, noise, pd, precharge, sparam, wake

.. trim-codes end

Large-signal behaviour
----------------------

The output 1 dB compression point at 1 GHz is measured by ``make compression`` on the extracted core at tt and ss_hot, with the sequencer's outputs held awake, the bench networks and the trim search. ``benches/compression.sp`` drives the amplifier with a 1 GHz tone from 50 ohm at available input powers of -30, -20, -15 and -12 dBm and in 1 dB steps from -10 to 0 dBm, runs a 40 ns transient at each, and takes the output tone's Fourier component over the last ten periods. The run is void if that component moves by more than 0.1 dB against the ten periods before. The small-signal gain is the gain at -30 dBm, and P1dB is interpolated between the two input powers on either side of the gain 1 dB below it. The output P1dB is the power delivered into the 50 ohm load.

.. compression begin

Written by ``make compression`` (``tools/datasheet.tcl``) from ``signoff sim records/compression.toml compression --corner tt,ss_hot`` in ``build/compression``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - Input P1dB (dBm)
     - Output P1dB (dBm)
     - Drain line's peak at P1dB (V)
     - Input at which the drain line passes 1.95 V (dBm)
     - Trim code
     - Core
   * - tt
     - 10.78
     - -4.1
     - 5.7
     - 2.30
     - -17.1
     - 4
     - extracted
   * - ss_hot
     - 10.15
     - -4.2
     - 5.0
     - 2.18
     - -11.7
     - 7
     - extracted

.. compression end

The table above was written before the steering cascodes and the low-power units were added, in high gain only. ``make compression`` now runs the bench at the five corners in each mode (high gain, low gain and low power) and rewrites the table, and it has not been run on the present circuit.

Note that the drain line swings above 1.95 V, the highest voltage to which the nfet_01v8 models are held in the power-down rows, at inputs well below P1dB. The compression figures therefore rely on the models above that range, and the table gives the input at which the drain line first passes 1.95 V.

Touchstone files
----------------

``make touchstone`` runs the sparam bench at the five corners and writes ``build/touchstone/distamp_CORNER.s2p`` for system simulation. Each file holds the S-parameters of the whole amplifier between 50 ohm ports, including the bench's 159 pF DC blocks and 0.4 uH choke, from 10 MHz to 10 GHz at 200 points a decade, in real and imaginary parts. The core is its extraction, and the terminations are set to the code that the search found at that corner. The comment lines at the top of each file name the corner, the code and the run.

Application rules
-----------------

Bench networks
   Every row assumes the networks of ``benches/bench_ports.spice``: a 159 pF DC block from the 50 ohm source to ``in``, a 159 pF DC block from ``out`` to the 50 ohm load, and a 0.4 uH choke with 1 mohm of series resistance from vdd to ``out``. Both corners are at 10 MHz. The S-parameters, the noise figure and the gain include these parts. The vgb network is matched to them, so other networks will change the response below about 1 GHz.

Supply
   Every row is measured with vdd and vss ideal at the IP's pins. Rd returns the drain line through vdd, and the IP holds no supply decoupling, so vdd must be decoupled to vss beside the IP, and vss must reach the IP with low inductance.

Power-on
   pd must be held high for at least 3 us after power-on with iref flowing. In power-down only iref charges vgb, and with it the input DC block and the 44.5 pF vgb capacitor, which takes about 1.8 us. The first wake-up after power-on is checked with pd released 3 us after the supply (wake_power_on row).

Reference current
   iref must stay on in power-down, because it holds vgb at its active level so that the wake-up stays within 100 ns.

pd
   pd is asynchronous and may change at any time, at any phase of the clock and in the middle of a wake-up. Raising it clears every sequencer output at once. The clock must run for a wake-up, because the sequence counts its edges.

Trim
   The code must be found at 27 C by the procedure under Termination trim and held at every temperature.

Stability
---------

The design holds one feedback amplifier, the cascode bias's precharge follower, which drives vcas to the main stack's level while cas_pre and cas_en are high. Its loop gain, from a schematic copy of the block broken at the pair's vcas-side gate, has a phase margin of 89.2 to 95.0 degrees and a unity frequency of 78 to 143 MHz over the five corners, where the row precharge_phase_margin requires at least 45 degrees (``signoff run signoff/cascode_bias.toml -j 2``). The impedance at vcas of the extracted block shows no peak at any corner (Cascode bias, Precharge loop). The design holds no self-biased block. The cells are open-loop cascode stages, and the bias mirror and the cascode bias take their current from iref, so no start-up row applies. Stability of the amplifier itself is shown by Rollett K and \|delta\| of the whole amplifier from 10 MHz to 10 GHz at every corner.

Cell model
----------

The Verilog-A model of one gain cell carries gm with a single-pole lag tau on Y21, Cgs, Cds, ro, and a series branch rgate and cgate at the drain for the cascode's gate network, taken from single-cell runs of the core at each corner. gm and tau come from Y21 at 1 GHz, Cgs from Y11 at 1 GHz, and the drain's parameters from a fit of Y22 over 0.5 to 1.5 GHz. The model bench holds the model cell's Y11, Y21 and Y22 within 5 % of cell 1's over 0.5 to 1.5 GHz, and the model amplifier's S21 within 0.3 dB, S11 within 0.05 and group-delay variation within 2 ps of the transistor amplifier's over the band (``doc/model.rst``).

.. model-parameters begin

Written by ``make model-table`` (``tools/model_table.tcl``) from the model bench of the last whole sign-off run. The Core column names the netlist of the core that the run simulated. Do not edit it by hand.

.. list-table:: Model parameters
   :header-rows: 1

   * - Corner
     - gm (mS)
     - tau (ps)
     - Cgs (fF)
     - Cds (fF)
     - ro (ohm)
     - rgate (ohm)
     - cgate (fF)
     - Drain current (mA)
     - Replica 1/gm (ohm)
     - Trim code
     - S21, transistors (dB)
     - S21, model (dB)
     - Error (dB)
     - Core
   * - tt
     - 38.77
     - 11.46
     - 264.1
     - 115.9
     - 7642
     - 13390
     - 11.4
     - 4.36
     - 64.1
     - 8
     - 10.602
     - 10.639
     - 0.037
     - extracted
   * - ss_hot
     - 35.11
     - 13.58
     - 260.7
     - 118.5
     - 13907
     - 27246
     - 5.7
     - 4.22
     - 70.3
     - 14
     - 10.021
     - 10.055
     - 0.034
     - extracted
   * - ss_cold
     - 38.76
     - 12.18
     - 263.8
     - 118.4
     - 10836
     - 19923
     - 8.8
     - 4.03
     - 63.8
     - 14
     - 10.814
     - 10.848
     - 0.033
     - extracted
   * - ff_hot
     - 37.70
     - 10.53
     - 262.3
     - 112.7
     - 4323
     - 7046
     - 19.2
     - 4.84
     - 67.3
     - 1
     - 10.181
     - 10.220
     - 0.039
     - extracted
   * - ff_cold
     - 42.83
     - 8.84
     - 263.0
     - 109.6
     - 4182
     - 5855
     - 23.8
     - 4.62
     - 59.7
     - 1
     - 11.216
     - 11.252
     - 0.036
     - extracted

.. model-parameters end

Eye
---

The PRBS7 eye at 2.5 Gb/s of the model amplifier, its run and its figures are described in ``doc/eye.rst``.

.. figure:: plots/eye_tt.png

   PRBS7 eye at 2.5 Gb/s at tt, from the model amplifier (``doc/eye.rst``).

Layout
------

.. figure:: plots/distamp_core_layout.png
   :width: 100%

   The drawn core, 377 um by 27 um, from the GDS of ``layout/distamp_core.tcl`` (``make layout-png``).

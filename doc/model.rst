Cell model
==========

The gain cell has a Verilog-A model, ``model/distamp_cell.va``, with three terminals (in, out and vss). ``make model`` compiles it with OpenVAF into ``build/model/distamp_cell.osdi``, and ``signoff/distamp.toml`` loads that file into every simulation through its ``[spice]`` section. The model is linear and continuous in time.

Equations
---------

The input is a capacitance, and the output is a voltage-controlled current source with its own resistance and capacitance:

.. code-block:: text

   i(in)  = Cgs dv(in)/dt
   i(out) = Ids + gm (v(in) - Vgs) + (v(out) - Vds) / ro + Cds dv(out)/dt

Both currents flow from the terminal into vss. The three bias terms place the linear model at the cell's measured operating point, so that the lines, terminations and bench around the model cells sit at the transistors' DC levels. They add nothing to the small-signal behaviour.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - gm
     - transconductance
     - Re(Y21) at 1 GHz
   * - cgs
     - input capacitance
     - Im(Y11) / w at 1 GHz
   * - cds
     - output capacitance
     - Im(Y22) / w at 1 GHz
   * - ro
     - output resistance
     - 1 / Re(Y22) at 1 GHz
   * - vgs, vds
     - gate and drain voltage of the operating point
     - the amplifier's operating point at g1 and d1
   * - ids
     - drain current at that point
     - the single-cell run

Y11 and Y22 are each taken with the other port shorted, so cgs and cds include the gate-drain capacitance. The model leaves out Y12, the real part of Y11 and the phase of Y21. At tt these are Y12 = -j w 3.0 fF, Re(Y11) = 0.9 uS and Im(Y21) = -2.09 mS against Re(Y21) = 38.6 mS (cell 1 of the extracted core, model bench with ``signoff sim`` at tt). The extraction holds capacitance only, so the gate resistance is absent from Re(Y11).

Model bench
-----------

The command bench ``model`` (``benches/model.tcl``) lists distamp_core and cascode_bias as its cells, so cell 1 comes from the extracted core. At each corner it simulates through the corner's header and cells that signoff supplies, in the run's own folder:

1. The transistor amplifier, distamp_analog on the bench networks of ``benches/bench_ports.spice`` with the trim search of ``benches/trim.spice``, awake, as in the sparam deck (``benches/model_transistors.spice``). The searched code, the operating point of every tap and S21 at 1 GHz are kept. A run whose cells carry less than 10 mA is void.
2. The extracted core with the cascode bias and its 5 pF of vcas decoupling (``benches/model_cell.spice``). g1 and d1 are the two ports, fed through ideal bias tees at the amplifier's tap voltages, and the other taps are held at their own. The Y-parameters of cell 1 come from an ``sp`` run, and the replica's 1/gm from the change of vgb with a current of plus and minus 10 uA drawn through it.
3. The model amplifier, ``model/distamp_model.spice``, on the same bench with the searched code held (``benches/model_amplifier.spice``). It is distamp_analog with four identical model cells in place of the core and without the cascode bias, whose network is part of the cell's Y-parameters. vgb is the replica's measured 1/gm to a source at the cells' gate voltage, behind the same 32 pF of decoupling.
4. ``meas/modelmeas.py`` reads the Touchstone files with scikit-rf and prints s21_model_db, s21_transistor_db and s21_error_db, with the parameters.

Nothing is kept between runs. A failed simulation, a missing output, a cell that is not biased or a code that differs between the two amplifiers stops the bench with a non-zero status. The row model_agreement holds s21_error_db to at most 0.5 dB at every corner. The bench takes about 14 s a corner. Each run folder keeps the corner's parameters as ``.param`` lines in ``cell.spice`` and the printed figures in ``model.txt``.

Results
-------

The figures below come from one ``signoff sim signoff/distamp.toml model --corner CORNER`` run at each corner, with the extracted core. The error at every corner is far inside the plan's estimate of 0.35 dB, because the cascode keeps Y12 small and the capacitances are taken at the frequency where the row is judged.

.. list-table:: Model parameters and agreement at 1 GHz, extracted core
   :header-rows: 1

   * - Corner
     - gm (mS)
     - Cgs (fF)
     - Cds (fF)
     - ro (ohm)
     - Drain current (mA)
     - Replica 1/gm (ohm)
     - Trim code
     - S21, transistors (dB)
     - S21, model (dB)
     - Error (dB)
   * - tt
     - 38.62
     - 256.8
     - 108.6
     - 5554
     - 4.36
     - 64.1
     - 4
     - 10.783
     - 10.800
     - 0.016
   * - ss_hot
     - 34.92
     - 253.5
     - 108.9
     - 9875
     - 4.22
     - 70.3
     - 7
     - 10.153
     - 10.161
     - 0.009
   * - ss_cold
     - 38.59
     - 256.5
     - 109.8
     - 7601
     - 4.02
     - 63.8
     - 7
     - 10.952
     - 10.963
     - 0.012
   * - ff_hot
     - 37.46
     - 255.0
     - 110.0
     - 3286
     - 4.83
     - 67.3
     - 1
     - 10.366
     - 10.387
     - 0.021
   * - ff_cold
     - 42.72
     - 255.7
     - 110.6
     - 3042
     - 4.62
     - 59.7
     - 1
     - 11.411
     - 11.431
     - 0.021

``make model-table`` writes the same table from the last whole sign-off run into the datasheet, between its ``model-parameters`` markers.

Planted fault
-------------

``tests/faults/half_fingers.patch`` gives cell 4 half its fingers (20 of 40 on both devices) in ``ip/distamp_core.spice`` and ``layout/distamp_core.tcl`` together, and signoff rebuilds the layout with ``make layout`` before the row runs. The model still takes cell 1. On a patched copy, ``signoff extract signoff/distamp_core.toml distamp_core`` matched the layout to the schematic, and the model bench at tt read 9.770 dB on the transistors against 10.800 dB on the model, an error of 1.030 dB (extracted core). The row fails by more than 0.5 dB.

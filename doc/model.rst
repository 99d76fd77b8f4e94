Cell model
==========

The gain cell has a Verilog-A model, ``model/distamp_cell.va``, with three terminals (in, out and vss). ``make model`` compiles it with OpenVAF into ``build/model/distamp_cell.osdi``, and ``signoff/distamp.toml`` loads that file into every simulation through its ``[spice]`` section. The model is linear and continuous in time. It is written with internal nodes and ``ddt`` alone, because OpenVAF compiles ``absdelay``, ``transition``, ``cross``, ``timer`` and ``idtmod`` but gives wrong results with them.

Equations
---------

The input is a capacitance. The output is a voltage-controlled current source driven through a single-pole lag, with its own resistance and capacitance and a series branch for the cascode's gate network:

.. code-block:: text

   i(in)  = Cgs dv(in)/dt
   v(lag) + tau dv(lag)/dt = v(in)
   i(out) = Ids + gm (v(lag) - Vgs) + (v(out) - Vds) / ro + Cds dv(out)/dt + i(rgate, cgate)

Both currents flow from the terminal into vss, and the branch is rgate in series with cgate from out to vss. In the frequency domain this gives

.. code-block:: text

   Y11 = j w Cgs
   Y21 = gm / (1 + j w tau)
   Y22 = 1/ro + j w Cds + j w cgate / (1 + j w rgate cgate)
   Y12 = 0

The three bias terms place the linear model at the cell's measured operating point, so that the lines, terminations and bench around the model cells sit at the transistors' DC levels. The lag node follows v(in) at DC, and cgate carries no DC current, so neither moves the operating point.

The lag holds the phase of Y21, -3.1 degrees at 1 GHz at tt. With it the model amplifier's group delay at 1 GHz is 0.1 ps shorter than the transistors' (model bench at tt, extracted core), and with tau set to 0 in a copy of the bench it is 8.7 ps shorter. The gate branch holds the rise of Re(Y22) across the band. The cascode's Cgd carries the drain swing onto the cascode's gate node, which has 200 ohm to vcas and 0.8 pF to vss and so a corner near 1 GHz, and the cascode turns that gate swing back into drain current. In a deck of the schematic cell alone at tt, fed from an ideal vcas, Re(Y22) rose from 144 to 204 uS over 0.5 to 1.5 GHz, and from 118 to 127 uS with 1 F added from the cascode's gate to vss. rgate and cgate are the equivalent branch at the drain, not the parts on the gate node. A model with only 1/ro and Cds taken at 1 GHz would miss Y22 by 5.1 % (ss_hot) to 12.8 % (ff_cold) at 0.5 GHz, computed from the cell runs of the model bench at the five corners.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - gm, tau
     - transconductance and its lag
     - Y21 at 1 GHz, as gm = 1 / Re(1/Y21) and tau = gm Im(1/Y21) / w, so that both the magnitude and the phase of Y21 match there
   * - cgs
     - input capacitance
     - Im(Y11) / w at 1 GHz
   * - ro, cds, rgate, cgate
     - output conductance and capacitance, and the gate branch
     - a least-squares fit of Y22 over 0.5 to 1.5 GHz
   * - vgs, vds
     - gate and drain voltage of the operating point
     - the amplifier's operating point at g1 and d1
   * - ids
     - drain current at that point
     - the single-cell run

The Y22 fit is linear. Multiplying the form above by (1 + j w rgate cgate) gives an equation that is linear in rgate cgate, 1/ro and two further coefficients, which is solved over the eleven points of the band and turned back into the four parameters. A parameter that comes out not positive stops the bench.

Y11 and Y22 are each taken with the other port shorted, so cgs and cds include the gate-drain capacitance. The model leaves out Y12 and the real part of Y11. At tt these are Y12 = -j w 3.0 fF and Re(Y11) = 0.9 uS at 1 GHz (cell 1 of the extracted core). The extraction holds capacitance only, so the gate resistance is absent from Re(Y11).

Model bench
-----------

The command bench ``model`` (``benches/model.tcl``) lists distamp_core and cascode_bias as its cells, so cell 1 comes from the extracted core. At each corner it simulates through the corner's header and cells that signoff supplies, in the run's own folder:

1. The transistor amplifier, distamp_analog on the bench networks of ``benches/bench_ports.spice`` with the trim search of ``benches/trim.spice``, awake, as in the sparam deck (``benches/model_transistors.spice``). The searched code, the operating point of every tap and the S-parameters from 0.1 to 3 GHz in 25 MHz steps are kept, so that 1 GHz lies on the grid. A run whose cells carry less than 10 mA is void.
2. The extracted core with the cascode bias and its 5 pF of vcas decoupling (``benches/model_cell.spice``). g1 and d1 are the two ports, fed through ideal bias tees at the amplifier's tap voltages, and the other taps are held at their own. The Y-parameters of cell 1 come from an ``sp`` run over 0.5 to 1.5 GHz, and the replica's 1/gm from the change of vgb with a current of plus and minus 10 uA drawn through it.
3. The compiled model cell at the parameters of step 2, alone on the same ports and bias tees (``benches/model_cell_compiled.spice``). Its drain current must lie within 1 % of the transistor cell's.
4. The model amplifier, ``model/distamp_model.spice``, on the same bench and sweep as step 1 with the searched code held (``benches/model_amplifier.spice``). It holds the network subcircuit of distamp_analog, ``ip/distamp_network.spice``, with four identical model cells in place of the core and without the cascode bias, whose network is part of the cell's Y-parameters. vgb is the replica's measured 1/gm to a source at the cells' gate voltage, behind the network's 44.5 pF of vgb decoupling.
5. ``meas/modelmeas.py`` reads the Touchstone files with scikit-rf and prints the figures below with the parameters.

Nothing is kept between runs. A failed simulation, a missing or unreadable output, a cell that is off (below 2.5 mA in the cell run, or 10 mA for the four cells of an amplifier), a model cell away from the transistors' bias, two amplifier sweeps on different grids or a code that differs between the two amplifiers stops the bench with a non-zero status. The bench takes about 15 s a corner. Each run folder keeps the corner's parameters as ``.param`` lines in ``cell.spice`` and the printed figures in ``model.txt``.

The rows below are judged at every corner. The Y errors are the largest complex relative error \|Y of the model cell - Y of cell 1\| / \|Y of cell 1\| over 0.5 to 1.5 GHz. The S21 error over the band is the largest difference of the two magnitudes in dB, and the S11 error the largest magnitude of the complex difference. Group-delay variation is measured on each amplifier as in ``meas/rfmeas.py``, over 0.5 to 2.5 GHz.

.. list-table:: Rows of the model bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - model_agreement
     - s21_error_db, \|S21 model - S21 transistors\| at 1 GHz
     - at most 0.5 dB
   * - model_y11, model_y21, model_y22
     - y11_error_percent, y21_error_percent, y22_error_percent
     - at most 5 % each
   * - model_s21_band
     - s21_band_error_db, 0.1 to 3 GHz
     - at most 0.3 dB
   * - model_s11_band
     - s11_band_error, 0.1 to 3 GHz
     - at most 0.05
   * - model_delay
     - gdv_error_ps, \|gdv_model_ps - gdv_transistor_ps\|
     - at most 2 ps

Results
-------

The figures below come from one ``signoff sim signoff/distamp.toml model --corner CORNER --samples 0`` run at each corner, with the extracted core. Every row is met at every corner. The closest is model_delay at ss_cold, 1.28 ps against 2 ps.

.. list-table:: Model parameters, extracted core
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
   * - tt
     - 38.73
     - 8.60
     - 256.8
     - 101.8
     - 7556
     - 11427
     - 15.3
     - 4.36
     - 64.1
     - 4
   * - ss_hot
     - 35.06
     - 10.07
     - 253.5
     - 105.6
     - 13779
     - 22355
     - 9.6
     - 4.22
     - 70.3
     - 7
   * - ss_cold
     - 38.72
     - 9.09
     - 256.5
     - 105.3
     - 10746
     - 16535
     - 12.8
     - 4.02
     - 63.8
     - 7
   * - ff_hot
     - 37.56
     - 8.03
     - 254.9
     - 97.6
     - 4285
     - 6309
     - 22.7
     - 4.83
     - 67.3
     - 1
   * - ff_cold
     - 42.80
     - 6.82
     - 255.7
     - 95.4
     - 4110
     - 5152
     - 27.4
     - 4.62
     - 59.7
     - 1

.. list-table:: Agreement with the transistors, extracted core
   :header-rows: 1

   * - Corner
     - S21 at 1 GHz, transistors (dB)
     - S21 at 1 GHz, model (dB)
     - Error at 1 GHz (dB)
     - S21 over the band (dB)
     - S11 over the band
     - GDV, transistors (ps)
     - GDV, model (ps)
     - GDV difference (ps)
     - Y11 (%)
     - Y21 (%)
     - Y22 (%)
   * - tt
     - 10.783
     - 10.812
     - 0.029
     - 0.047
     - 0.0071
     - 1.77
     - 1.59
     - 0.18
     - 0.54
     - 0.13
     - 0.19
   * - ss_hot
     - 10.153
     - 10.178
     - 0.026
     - 0.036
     - 0.0058
     - 11.54
     - 10.38
     - 1.16
     - 0.84
     - 0.12
     - 0.19
   * - ss_cold
     - 10.952
     - 10.977
     - 0.026
     - 0.039
     - 0.0062
     - 9.98
     - 8.70
     - 1.28
     - 0.69
     - 0.12
     - 0.22
   * - ff_hot
     - 10.366
     - 10.398
     - 0.031
     - 0.069
     - 0.0077
     - 8.14
     - 7.43
     - 0.71
     - 0.45
     - 0.19
     - 0.25
   * - ff_cold
     - 11.411
     - 11.439
     - 0.028
     - 0.078
     - 0.0078
     - 9.78
     - 10.49
     - 0.71
     - 0.43
     - 0.20
     - 0.16

``make model-table`` writes the parameter table from the last whole sign-off run into the datasheet, between its ``model-parameters`` markers.

Planted faults
--------------

``tests/faults/half_fingers.patch`` gives cell 4 half its fingers (20 of 40 on both devices) in ``ip/distamp_core.spice`` and ``layout/distamp_core.tcl`` together, and signoff rebuilds the layout with ``make layout`` before the row runs. The model still takes cell 1. On a patched copy, with the layout rebuilt, the model bench at tt read 9.770 dB on the transistors against 10.813 dB on the model, an error of 1.042 dB (extracted core), so model_agreement fails.

``tests/faults/model_cgs_doubled.patch`` doubles the input capacitance of the model cell in ``model/distamp_cell.va``, and signoff rebuilds the model with ``make model``. The gate line takes the extra capacitance into its own, so the error at 1 GHz stays under the limit of model_agreement. On a patched copy the model bench at tt read these figures (extracted core):

.. list-table:: Model bench at tt with Cgs doubled
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Verdict
   * - model_agreement
     - 0.482 dB
     - at most 0.5 dB
     - met
   * - model_y11
     - 100.9 %
     - at most 5 %
     - missed
   * - model_s21_band
     - 0.606 dB
     - at most 0.3 dB
     - missed
   * - model_s11_band
     - 0.106
     - at most 0.05
     - missed
   * - model_delay
     - 10.69 ps
     - at most 2 ps
     - missed

The fault entry names model_y11, which reads the capacitance directly. With the lag removed (tau = 0 at the parameters of tt) the bench read a Y21 error of 7.98 % and model_y21 fails, while every other row is met.

Eye
===

The eye is taken on the model amplifier alone (``model/distamp_model.spice``, four model cells on the lines, trimmed terminations and vgb network), on the same bench networks as the sign-off benches, with the cell parameters and trim code of the corner. ``make eye`` runs it at tt, ss_hot, ss_cold, ff_hot and ff_cold through ``eye/eye.toml``, which includes ``signoff/distamp.toml`` and adds the command bench ``eye`` (``eye/eye.tcl``). It takes about two minutes, and CI never runs it.

Stimulus and run
----------------

.. list-table:: Stimulus
   :header-rows: 1

   * - Item
     - Value
   * - pattern
     - PRBS7, x^7 + x^6 + 1, from the seed 0x7F
   * - rate
     - 2.5 Gb/s (unit interval 400 ps)
   * - source
     - 50 ohm, 0.2 V peak to peak open circuit (0.1 V into a matched input), centred on 0 V
   * - edges
     - straight 40 ps ramps (0 to 100 %), centred on the bit boundaries
   * - length
     - four patterns and ten bits, as a PWL written from the LFSR
   * - measured
     - the last two patterns, after two patterns of settling
   * - output
     - across the 50 ohm load, behind the bench's DC block and choke
   * - transient
     - 2 ps step, at most 4 ps

The source starts at 0 V, the pattern's mid level, so that the DC blocks start near their final charge. The model parameters are fresh at every corner: the eye bench runs the first two steps of the model bench (the transistor amplifier with its trim search, then cell 1 of the extracted core) before the transient, so the eye needs no earlier run.

Measurement
-----------

``meas/eye.py`` reads the waveform and the driven bits. It finds the amplifier's delay and sign by correlating the output with the pattern, sets the threshold midway between the medians of the upper and lower halves of the output, and interpolates every threshold crossing. The peak-to-peak jitter is the spread of the crossing phases about their circular mean, and the eye width is one unit interval less that jitter. The eye is sampled half a unit interval from the mean crossing. The eye height is the lowest sample of the bits that should be high less the highest sample of those that should be low, so a closed eye reads negative. ``tests/test_eye.py`` checks it on synthetic eyes with known levels and with jitter on the rising or the falling edges alone, and checks that a missing, garbled, short or non-finite waveform fails.

Results
-------

The figures below come from one ``make eye`` run (model amplifier, parameters from the extracted core).

.. list-table:: PRBS7 eye at 2.5 Gb/s, 0.1 V peak to peak at the input
   :header-rows: 1

   * - Corner
     - Trim code
     - Eye height (mV)
     - Eye width (ps)
     - Jitter, peak to peak (ps)
   * - tt
     - 4
     - 220.6
     - 381.9
     - 18.1
   * - ss_hot
     - 7
     - 211.2
     - 382.3
     - 17.7
   * - ss_cold
     - 7
     - 235.1
     - 382.4
     - 17.7
   * - ff_hot
     - 1
     - 200.4
     - 381.2
     - 18.8
   * - ff_cold
     - 1
     - 231.7
     - 381.5
     - 18.5

.. image:: plots/eye_tt.png
   :width: 60%

The plot shows the tt run of that ``make eye`` (model amplifier), folded over two unit intervals about the sampling point, with the threshold in grey.

The high and low levels spread by about 140 mV. The pattern repeats at 19.7 MHz, near the 10 MHz corner of the bench's DC blocks and choke, and S21 rises by about 2.5 dB below 1 GHz. These runs did not separate the two causes. Measured over one pattern at a time, the tt eye height reads 218.5, 220.9 and 220.7 mV in the second, third and fourth patterns, so the two patterns of settling are enough.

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

The source starts at 0 V, the pattern's mid level, so that the DC blocks start near their final charge. The model parameters are fresh at every corner: the eye bench runs the first three steps of the model bench (the transistor amplifier with its trim search, cell 1 of the extracted core, then the model amplifier's S-parameters) before the transients, so the eye needs no earlier run.

Each corner runs three transients with the same stimulus and measurement:

.. list-table:: Eyes at each corner
   :header-rows: 1

   * - Eye
     - Deck
     - Networks
   * - model amplifier
     - ``eye/eye.spice``
     - the bench's DC blocks and choke (``benches/bench_ports.spice``)
   * - ideal amplifier
     - ``eye/ideal.spice``, a 50 ohm input, a voltage-controlled source and a 50 ohm output, with the model amplifier's \|S21\| at 1 GHz at that corner
     - the bench's DC blocks and choke
   * - model amplifier, ideal bias tees
     - ``eye/eye.spice``
     - 1 uF blocks and a 1 mH choke (``eye/ideal_ports.spice``), whose corners near 8 kHz do not act on the pattern

The bias tees were first 1 F and 1 H, as in the model bench's cell deck. At ff_cold the transient then cut its steps to a few femtoseconds and lost part of one bit, which read as 166 ps of jitter, so the smaller values are used.

Measurement
-----------

``meas/eye.py`` reads the waveform and the driven bits. It finds the amplifier's delay and sign by correlating the output with the pattern, sets the threshold midway between the medians of the upper and lower halves of the output, and interpolates every threshold crossing. The peak-to-peak jitter is the spread of the crossing phases about their circular mean, and the eye width is one unit interval less that jitter. The eye is sampled half a unit interval from the mean crossing. The eye height is the lowest sample of the bits that should be high less the highest sample of those that should be low, so a closed eye reads negative. The opening is the eye height as a share of a flat amplifier's full swing, \|S21\| at 1 GHz times the 0.1 V peak to peak at a matched input. The model amplifier's eye on the bench is also given as a share of the ideal amplifier's height on the same networks. ``tests/test_eye.py`` checks it on synthetic eyes with known levels, swing and reference height and with jitter on the rising or the falling edges alone, and checks that a missing, garbled, short or non-finite waveform fails.

Results
-------

The figures below come from one ``make eye`` run of the final circuit with the four-bit termination trim (model amplifier, parameters from the extracted core).

.. list-table:: PRBS7 eye at 2.5 Gb/s, 0.1 V peak to peak at the input. Height (mV), width (ps) and peak-to-peak jitter (ps) of each eye, and its opening against a flat amplifier's full swing
   :header-rows: 1

   * - Corner
     - Trim code
     - \|S21\| at 1 GHz (dB)
     - Model amplifier, bench
     - Ideal amplifier, bench
     - Model amplifier, ideal bias tees
     - Model against ideal, bench
   * - tt
     - 8
     - 10.64
     - 235.1, 380.8, 19.2 (69.1 %)
     - 181.7, 382.2, 17.8 (53.4 %)
     - 251.6, 387.9, 12.1 (73.9 %)
     - 129.4 %
   * - ss_hot
     - 14
     - 10.06
     - 224.7, 381.2, 18.8 (70.6 %)
     - 169.9, 382.2, 17.8 (53.4 %)
     - 241.0, 388.0, 12.0 (75.7 %)
     - 132.2 %
   * - ss_cold
     - 14
     - 10.85
     - 245.3, 381.5, 18.5 (70.3 %)
     - 186.2, 382.2, 17.8 (53.4 %)
     - 268.8, 388.9, 11.1 (77.1 %)
     - 131.7 %
   * - ff_hot
     - 1
     - 10.22
     - 209.9, 380.0, 20.0 (64.7 %)
     - 173.2, 382.2, 17.8 (53.4 %)
     - 227.9, 387.2, 12.8 (70.3 %)
     - 121.2 %
   * - ff_cold
     - 1
     - 11.25
     - 239.7, 380.8, 19.2 (65.6 %)
     - 195.0, 382.2, 17.8 (53.4 %)
     - 262.3, 388.2, 11.8 (71.8 %)
     - 122.9 %

.. image:: plots/eye_tt.png
   :width: 60%

The plot shows the tt run of that ``make eye`` (model amplifier), folded over two unit intervals about the sampling point, with the threshold in grey.

The ideal amplifier opens to 53.4 % of its swing at every corner, with 17.8 ps of jitter, because the pattern repeats at 19.7 MHz, near the 10 MHz corner of the bench's DC blocks and choke, and long runs droop. This is the AC-coupling penalty of the bench. The model amplifier on the same networks opens 65 to 71 %, 121 to 132 % of the ideal amplifier's height, because its passband shelf lifts the low frequencies that the coupling removes. With ideal bias tees it opens 70 to 77 % with 11 to 13 ps of jitter, so the shelf and the roll-off alone close about a quarter of the eye, and on the bench the shelf recovers most of what the coupling takes. The run with the 32.0 pF capacitor and the model without its lag gave 200 to 235 mV of height on the bench against 210 to 245 mV now, and 17.7 to 18.8 ps of jitter against 18.5 to 20.0 ps. Without the lag, at the same capacitor, the model read 1.0 to 1.6 ps less jitter on the bench. Measured over one pattern at a time in that earlier run, the tt eye height read 218.5, 220.9 and 220.7 mV in the second, third and fourth patterns, so the two patterns of settling are enough.

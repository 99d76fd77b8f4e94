Crossings
=========

Release phase of pd
-------------------

pd is asynchronous to the clock. While pd is high, the sequencer's and2b gate holds the gated clock low and pd holds every flop in reset. Once pd falls, the gated clock follows the clock, and two synchronizer flops take up a clock edge that races the release. A release while the clock is high lets the gate pass the rest of that high half as a pulse, which the synchronizer may or may not count.

The sweep releases pd at phases over one whole clock cycle in the wake deck (``benches/wake.sp``) and reads the tone and ready at each. The deck parameter ``release`` is the time at which pd's 100 ps fall starts. The clock's midpoints are at 0.05 ns + k 10 ns (rising) and 5.05 ns + k 10 ns (falling), so pd's midpoint meets the clock's falling midpoint at release = 15.00 ns and its rising midpoint at release = 20.00 ns. The phase in the table below is release - 15.00 ns. The cycle from 14.50 to 24.50 ns is covered in 0.05 ns steps within 0.5 ns of both edges and in 0.5 ns steps elsewhere, 56 releases a corner.

The sweep is run by hand, never in CI, with ``make crossings-release``, which calls ``tclsh crossings/release_sweep.tcl`` (corners may be named as arguments, all five by default). For each corner it runs::

   signoff sim signoff/distamp.toml wake --corner CORNER --samples 0 -j 1 \
       --at release=14.50n,14.55n,...,24.00n --out build/crossings/release/CORNER

and prints wake_ns, ready_ns and tone_ns for every release, then the slowest release of each corner and of all corners. A release that gives no figures is listed as failed and makes the script exit with an error.

Every figure below is from the schematic (the cells' SPICE with estimated wire loads) with the trim code at its nominal 4, from one run of the script at each of tt, ss_hot, ss_cold, ff_hot and ff_cold (``tclsh crossings/release_sweep.tcl CORNER``, which ``make crossings-release`` runs for all five), 280 runs in all. Every run gave its figures. No phase stopped the sequencer or lost a clock edge, and every wake-up met the 100 ns limit, so the sequencer is unchanged.

.. list-table:: Release phase at each corner
   :header-rows: 1

   * - Corner
     - Fastest wake_ns
     - Slowest wake_ns
     - Slowest release
     - Last release counted before the falling edge
     - wake_ns, releases 19.50 to 20.50 ns
   * - tt
     - 65.64
     - 75.59
     - 14.85 ns
     - 14.80 ns
     - 69.94 to 70.94
   * - ss_hot
     - 65.89
     - 75.84
     - 14.75 ns
     - 14.70 ns
     - 70.09 to 71.09
   * - ss_cold
     - 65.90
     - 75.85
     - 14.75 ns
     - 14.70 ns
     - 70.10 to 71.10
   * - ff_hot
     - 65.58
     - 75.53
     - 14.85 ns
     - 14.80 ns
     - 69.88 to 70.88
   * - ff_cold
     - 65.57
     - 75.52
     - 14.85 ns
     - 14.80 ns
     - 69.87 to 70.87

Across the rising edge, ready came at the same time for every release from 19.50 to 20.50 ns at each corner, so wake_ns falls steadily with the release and no edge is lost. The wake-up is slowest just before the falling edge. A release there lets the gate pass a pulse that ends at the falling edge, and a pulse of 0.20 ns (tt and ff) or 0.30 ns (ss) at pd's midpoint is counted, while a shorter one is not. Past that point the count waits for the next rising edge, so ready comes about 10 ns later than for a release 0.05 ns earlier. The slowest phase is therefore the first release whose pulse is not counted, 0.25 ns before the falling edge at ss and 0.15 ns before it at tt and ff. Because that point lies somewhere inside one 0.05 ns step, the slowest wake-up over a continuous phase can be up to 0.05 ns longer than the table shows.

Two runs in 0.01 ns steps inside those steps found the point and no slower wake-up beyond it (``signoff sim signoff/distamp.toml wake --corner CORNER --samples 0 -j 1 --at release=...``, schematic). Each release gave either the counted or the uncounted timing, never one in between.

.. list-table:: Releases in 0.01 ns steps
   :header-rows: 1

   * - Corner
     - Release (ns)
     - wake_ns
     - ready_ns
     - tone_ns
   * - ss_cold
     - 14.71
     - 65.89
     - 65.89
     - 49.24
   * - ss_cold
     - 14.72
     - 65.88
     - 65.88
     - 49.23
   * - ss_cold
     - 14.73
     - 75.87
     - 75.87
     - 59.22
   * - ss_cold
     - 14.74
     - 75.86
     - 75.86
     - 59.21
   * - tt
     - 14.81
     - 75.63
     - 75.63
     - 53.14
   * - tt
     - 14.82
     - 75.62
     - 75.62
     - 53.13
   * - tt
     - 14.83
     - 75.61
     - 75.61
     - 53.12
   * - tt
     - 14.84
     - 75.60
     - 75.60
     - 53.11

wake_ns equals ready_ns at every release and corner. The tone comes within 1 dB of its final amplitude 16.6 ns (ss_cold) to 24.4 ns (ff) before ready rises, and it moves with the count by the same 10 ns.

The slowest release of the sweep over the corners is 14.75 ns, with wake_ns = 75.85 ns at ss_cold (75.84 ns at ss_hot). The wake deck now releases pd there by default, and the power_on deck at the same phase, 3014.75 ns. Note that at tt and ff that release is counted, so those corners read about 10 ns faster than their own slowest phase, and that at ss_cold it lies only 0.02 to 0.03 ns past the point where the pulse stops being counted. The release 14.85 ns is slow at every corner (75.52 to 75.75 ns), within 0.10 ns of the slowest.

.. list-table:: The CI decks at the new release (signoff sim, schematic)
   :header-rows: 1

   * - Run
     - wake_ns
     - ready_ns
     - tone_ns
   * - wake at ss_cold
     - 75.85
     - 75.85
     - 59.2
   * - power_on at ss_cold
     - 85.2
     - 75.86
     - 85.2
   * - power_on at tt
     - 65.69
     - 65.69
     - 46.2

In the table below, release and phase are in ns and every figure is in ns after pd's midpoint.

=======  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====
\        \      tt                    ss_hot                ss_cold               ff_hot                ff_cold
-------  -----  --------------------  --------------------  --------------------  --------------------  --------------------
release  phase  wake    ready  tone   wake    ready  tone   wake    ready  tone   wake    ready  tone   wake    ready  tone
=======  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====
14.50    -0.50  65.94   65.94  43.45  66.09   66.09  48.45  66.10   66.10  49.45  65.88   65.88  41.45  65.87   65.87  41.45
14.55    -0.45  65.89   65.89  43.40  66.05   66.05  48.40  66.05   66.05  49.40  65.83   65.83  41.40  65.82   65.82  41.40
14.60    -0.40  65.84   65.84  43.35  66.00   66.00  48.35  66.00   66.00  49.35  65.78   65.78  41.35  65.77   65.77  41.35
14.65    -0.35  65.79   65.79  43.30  65.94   65.94  48.30  65.95   65.95  49.30  65.73   65.73  41.30  65.72   65.72  41.30
14.70    -0.30  65.74   65.74  43.25  65.89   65.89  48.25  65.90   65.90  49.25  65.68   65.68  41.25  65.67   65.67  41.25
14.75    -0.25  65.69   65.69  43.20  75.84   75.84  58.20  75.85   75.85  59.20  65.63   65.63  41.20  65.62   65.62  41.20
14.80    -0.20  65.64   65.64  43.15  75.80   75.80  58.15  75.80   75.80  59.15  65.58   65.58  41.15  65.57   65.57  41.15
14.85    -0.15  75.59   75.59  53.10  75.75   75.75  58.10  75.75   75.75  59.10  75.53   75.53  51.10  75.52   75.52  51.10
14.90    -0.10  75.54   75.54  53.05  75.69   75.69  58.05  75.70   75.70  59.05  75.48   75.48  51.05  75.47   75.47  51.05
14.95    -0.05  75.49   75.49  53.00  75.64   75.64  58.00  75.65   75.65  59.00  75.43   75.43  51.00  75.42   75.42  51.00
15.00    +0.00  75.44   75.44  52.95  75.59   75.59  57.95  75.60   75.60  58.95  75.38   75.38  50.95  75.37   75.37  50.95
15.05    +0.05  75.39   75.39  52.90  75.55   75.55  57.90  75.55   75.55  58.90  75.33   75.33  50.90  75.32   75.32  50.90
15.10    +0.10  75.34   75.34  52.85  75.50   75.50  57.85  75.50   75.50  58.85  75.28   75.28  50.85  75.27   75.27  50.85
15.15    +0.15  75.29   75.29  52.80  75.44   75.44  57.80  75.45   75.45  58.80  75.23   75.23  50.80  75.22   75.22  50.80
15.20    +0.20  75.24   75.24  52.75  75.39   75.39  57.75  75.40   75.40  58.75  75.18   75.18  50.75  75.17   75.17  50.75
15.25    +0.25  75.19   75.19  52.70  75.34   75.34  57.70  75.35   75.35  58.70  75.13   75.13  50.70  75.12   75.12  50.70
15.30    +0.30  75.14   75.14  52.65  75.30   75.30  57.65  75.30   75.30  58.65  75.08   75.08  50.65  75.07   75.07  50.65
15.35    +0.35  75.09   75.09  52.60  75.25   75.25  57.60  75.25   75.25  58.60  75.03   75.03  50.60  75.02   75.02  50.60
15.40    +0.40  75.04   75.04  52.55  75.19   75.19  57.55  75.20   75.20  58.55  74.98   74.98  50.55  74.97   74.97  50.55
15.45    +0.45  74.99   74.99  52.50  75.14   75.14  57.50  75.15   75.15  58.50  74.93   74.93  50.50  74.92   74.92  50.50
15.50    +0.50  74.94   74.94  52.45  75.09   75.09  57.45  75.10   75.10  58.45  74.88   74.88  50.45  74.87   74.87  50.45
16.00    +1.00  74.44   74.44  51.95  74.59   74.59  56.95  74.60   74.60  57.95  74.38   74.38  49.95  74.37   74.37  49.95
16.50    +1.50  73.94   73.94  51.45  74.09   74.09  56.45  74.10   74.10  57.45  73.88   73.88  49.45  73.87   73.87  49.45
17.00    +2.00  73.44   73.44  50.95  73.59   73.59  55.95  73.60   73.60  56.95  73.38   73.38  48.95  73.37   73.37  48.95
17.50    +2.50  72.94   72.94  50.45  73.09   73.09  55.45  73.10   73.10  56.45  72.88   72.88  48.45  72.87   72.87  48.45
18.00    +3.00  72.44   72.44  49.95  72.59   72.59  54.95  72.60   72.60  55.95  72.38   72.38  47.95  72.37   72.37  47.95
18.50    +3.50  71.94   71.94  49.45  72.09   72.09  54.45  72.10   72.10  55.45  71.88   71.88  47.45  71.87   71.87  47.45
19.00    +4.00  71.44   71.44  48.95  71.59   71.59  53.95  71.60   71.60  54.95  71.38   71.38  46.95  71.37   71.37  46.95
19.50    +4.50  70.94   70.94  48.45  71.09   71.09  53.45  71.10   71.10  54.45  70.88   70.88  46.45  70.87   70.87  46.45
19.55    +4.55  70.89   70.89  48.40  71.05   71.05  53.40  71.05   71.05  54.40  70.83   70.83  46.40  70.82   70.82  46.40
19.60    +4.60  70.84   70.84  48.35  71.00   71.00  53.35  71.00   71.00  54.35  70.78   70.78  46.35  70.77   70.77  46.35
19.65    +4.65  70.79   70.79  48.30  70.94   70.94  53.30  70.95   70.95  54.30  70.73   70.73  46.30  70.72   70.72  46.30
19.70    +4.70  70.74   70.74  48.25  70.89   70.89  53.25  70.90   70.90  54.25  70.68   70.68  46.25  70.67   70.67  46.25
19.75    +4.75  70.69   70.69  48.20  70.84   70.84  53.20  70.85   70.85  54.20  70.63   70.63  46.20  70.62   70.62  46.20
19.80    +4.80  70.64   70.64  48.15  70.80   70.80  53.15  70.80   70.80  54.15  70.58   70.58  46.15  70.57   70.57  46.15
19.85    +4.85  70.59   70.59  48.10  70.75   70.75  53.10  70.75   70.75  54.10  70.53   70.53  46.10  70.52   70.52  46.10
19.90    +4.90  70.54   70.54  48.05  70.69   70.69  53.05  70.70   70.70  54.05  70.48   70.48  46.05  70.47   70.47  46.05
19.95    +4.95  70.49   70.49  48.00  70.64   70.64  53.00  70.65   70.65  54.00  70.43   70.43  46.00  70.42   70.42  46.00
20.00    +5.00  70.44   70.44  47.95  70.59   70.59  52.95  70.60   70.60  53.95  70.38   70.38  45.95  70.37   70.37  45.95
20.05    +5.05  70.39   70.39  47.90  70.55   70.55  52.90  70.55   70.55  53.90  70.33   70.33  45.90  70.32   70.32  45.90
20.10    +5.10  70.34   70.34  47.85  70.50   70.50  52.85  70.50   70.50  53.85  70.28   70.28  45.85  70.27   70.27  45.85
20.15    +5.15  70.29   70.29  47.80  70.44   70.44  52.80  70.45   70.45  53.80  70.23   70.23  45.80  70.22   70.22  45.80
20.20    +5.20  70.24   70.24  47.75  70.39   70.39  52.75  70.40   70.40  53.75  70.18   70.18  45.75  70.17   70.17  45.75
20.25    +5.25  70.19   70.19  47.70  70.34   70.34  52.70  70.35   70.35  53.70  70.13   70.13  45.70  70.12   70.12  45.70
20.30    +5.30  70.14   70.14  47.65  70.30   70.30  52.65  70.30   70.30  53.65  70.08   70.08  45.65  70.07   70.07  45.65
20.35    +5.35  70.09   70.09  47.60  70.25   70.25  52.60  70.25   70.25  53.60  70.03   70.03  45.60  70.02   70.02  45.60
20.40    +5.40  70.04   70.04  47.55  70.19   70.19  52.55  70.20   70.20  53.55  69.98   69.98  45.55  69.97   69.97  45.55
20.45    +5.45  69.99   69.99  47.50  70.14   70.14  52.50  70.15   70.15  53.50  69.93   69.93  45.50  69.92   69.92  45.50
20.50    +5.50  69.94   69.94  47.45  70.09   70.09  52.45  70.10   70.10  53.45  69.88   69.88  45.45  69.87   69.87  45.45
21.00    +6.00  69.44   69.44  46.95  69.59   69.59  51.95  69.60   69.60  52.95  69.38   69.38  44.95  69.37   69.37  44.95
21.50    +6.50  68.94   68.94  46.45  69.09   69.09  51.45  69.10   69.10  52.45  68.88   68.88  44.45  68.87   68.87  44.45
22.00    +7.00  68.44   68.44  45.95  68.59   68.59  50.95  68.60   68.60  51.95  68.38   68.38  43.95  68.37   68.37  43.95
22.50    +7.50  67.94   67.94  45.45  68.09   68.09  50.45  68.10   68.10  51.45  67.88   67.88  43.45  67.87   67.87  43.45
23.00    +8.00  67.44   67.44  44.95  67.59   67.59  49.95  67.60   67.60  50.95  67.38   67.38  42.95  67.37   67.37  42.95
23.50    +8.50  66.94   66.94  44.45  67.09   67.09  49.45  67.10   67.10  50.45  66.88   66.88  42.45  66.87   66.87  42.45
24.00    +9.00  66.44   66.44  43.95  66.59   66.59  48.95  66.60   66.60  49.95  66.38   66.38  41.95  66.37   66.37  41.95
=======  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====  ======  =====  =====

Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. They are kept so that the same slip is not made twice.

Sequencer and netlist
---------------------

Flop reset inverters
   Yosys ``dfflibmap`` put one inverter on pd in front of every reset pin. Cause: each flop was mapped on its own. Fix: ``opt_merge`` after the mapping leaves one shared inverter.

Release in the clock-high half
   The RTL and the gate-level netlist differed by one cycle when pd was released while the clock was high. Cause: the clock gate passes a rising edge at release, which is the race that the synchronizer absorbs. Releases in the clock-low half match exactly, and the wake bench releases pd 0.2 ns after a falling edge, which is the worst phase.

Measurement
-----------

Touchstone from ngspice
   ``wrs2p`` stopped with "No Rbase vector given". Cause: ``.csparam Rbase=50`` was missing. Fix: every S-parameter deck sets it.

One-port data read as a two-port
   scikit-rf read a one-port file, whose value count happened to divide by nine, as a meaningless two-port. Fix: ``meas/rfmeas.py`` requires exactly nine values on every data line.

Transient time step
   ``.tran 10p`` capped the time step at 10 ps, and a sequencer run took two minutes. Fix: a 100 ps print step, with the tone's own edges setting the step, brought it to 20 s.

distamp first wake-up after power-on, from a discharged vgb

.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

* supply and reference rise together from zero, with pd high
vsupply vdd 0 pwl(0 0 10n {vdd})
iiref 0 iref pwl(0 0 10n 100u)

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* pd held high for 3 us after power-on, the least time a user must allow, so that iref alone can charge
* the input block and the vgb capacitor, then released 0.2 ns after the falling clock edge at 3015 ns
vpd pd_source 0 pwl(0 0 10n {vdd} 3015.2n {vdd} 3015.3n 0)
rpd pd_source pd 50

* -20 dBm incident from 50 ohm, 31.62 mV amplitude, so the source emf is twice that
vtone tone_emf 0 sin(0 63.246m 1g 2995n)
rtone tone_emf source 50
xinput source in input_network
xdut in out clk pd ready trim0 trim1 trim2 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply)
tran 25p 3200n 0 50p uic
.endc

.include benches/wake_measure.spice

.end

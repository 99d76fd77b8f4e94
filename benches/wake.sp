distamp wake-up from power-down with a 1 GHz tone

.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* pd released 0.2 ns after the falling clock edge at 15 ns
vpd pd_source 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0)
rpd pd_source pd 50

* -20 dBm incident from 50 ohm, 31.62 mV amplitude, so the source emf is twice that
vtone tone_emf 0 sin(0 63.246m 1g)
rtone tone_emf source 50
xinput source in input_network
xdut in out clk pd ready trim0 trim1 trim2 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply)
tran 25p 200n 0 50p
.endc

.include benches/wake_measure.spice

.end

distamp wake-up from power-down with a 1 GHz tone

.include benches/wake_circuit.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* pd's 100 ps fall starts at release, 0.25 ns before the falling clock edge at 15 ns, the slowest
* phase over the corners in the release-phase crossings. At ss the clock gate's pulse before that edge
* is too short to be counted, so counting starts at 20 ns. At tt and ff it is counted, and ready comes
* about 10 ns sooner.
.param release = 14.75n
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)

* -20 dBm incident from 50 ohm, 31.62 mV amplitude, so the source emf is twice that
vtone tone_emf 0 sin(0 63.246m 1g)

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply)
tran 25p 200n 0 50p
.endc

.include benches/wake_measure.spice

.end

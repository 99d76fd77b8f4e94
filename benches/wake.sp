distamp wake-up from power-down with a 1 GHz tone

.include benches/wake_circuit.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* pd's 100 ps fall starts at release, 0.15 ns before the falling clock edge at 15 ns. The clock gate's
* pulse before that edge is then too short to be counted at every corner, so counting waits for the
* rising edge at 20 ns. This is the slow phase at every corner, within 0.12 ns of each corner's slowest
* in the release-phase crossings.
.param release = 14.85n
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)

* -20 dBm incident from 50 ohm, 31.62 mV amplitude, so the source emf is twice that
vtone tone_emf 0 sin(0 63.246m 1g)

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply) v(xdut.bias_en) v(xdut.cas_en) v(xdut.cas_pre) v(xdut.xanalog.vcas) v(xdut.xanalog.vgb)
tran 25p 200n 0 50p
wrdata wake.dat v(load) v(ready) v(pd)
.endc

.include benches/wake_measure.spice

.end

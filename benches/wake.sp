distamp wake-up from power-down with a 1 GHz tone

.include benches/wake_circuit.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* pd released 0.2 ns after the falling clock edge at 15 ns
vpd pd_source 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0)

* -20 dBm incident from 50 ohm, 31.62 mV amplitude, so the source emf is twice that
vtone tone_emf 0 sin(0 63.246m 1g)

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply)
tran 25p 200n 0 50p
.endc

.include benches/wake_measure.spice

.end

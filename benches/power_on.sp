distamp first wake-up after power-on, from a discharged vgb

.include benches/wake_circuit.spice

* supply and reference rise together from zero, with pd high
* the trim readings hold both at their final values
vsupply vdd 0 pwl(0 {vdd * trim_reading} 10n {vdd})
iiref 0 iref pwl(0 {100u * trim_reading} 10n 100u)

* pd held high for 3 us after power-on, the least time a user must allow, so that iref alone can charge
* the input block and the vgb capacitor, then released at the wake deck's phase, 0.15 ns before the
* falling clock edge at 3015 ns
.param release = 3014.85n
vpd pd_source 0 pwl(0 {vdd * trim_reading} 10n {vdd} {release} {vdd} {release + 100p} 0)

* -20 dBm incident from 50 ohm, starting 20 ns before the release
vtone tone_emf 0 sin(0 63.246m 1g 2995n)

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply)
tran 25p 3200n 0 50p uic
.endc

.include benches/wake_measure.spice

.end

distamp first wake-up after power-on, from a discharged vgb

.include benches/wake_circuit.spice

* the deck runs twice. The first run covers the 2990 ns of power-down at a coarse step, and the second
* starts at its end with vgb held to the first run's last value for the operating point, so that only the
* last 210 ns, with the tone and the wake-up, run at the wake deck's 50 ps step. 2990 ns is a whole number
* of clock periods, so the clock keeps its phase.
.param resumed = 0
.param origin = {2990n * resumed}
.param start_vgb = 0
.ic v(xdut.xanalog.vgb)={start_vgb}

* supply and reference rise together from zero, with pd high
* the trim readings and the second run hold both at their final values
vsupply vdd 0 pwl(0 {vdd * max(trim_reading, resumed)} 10n {vdd})
iiref 0 iref pwl(0 {100u * max(trim_reading, resumed)} 10n 100u)

* pd held high for 3 us after power-on, the least time a user must allow, so that iref alone can charge
* the input block and the vgb capacitor, then released at the wake deck's phase, 0.15 ns before the
* falling clock edge at 3015 ns
.param release = 3014.85n
vpd pd_source 0 pwl(0 {vdd * max(trim_reading, resumed)} 10n {vdd} {release - origin} {vdd} {release - origin + 100p} 0)

* -20 dBm incident from 50 ohm, starting 20 ns before the release
vtone tone_emf 0 sin(0 63.246m 1g {2995n - origin})

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply) v(xdut.bias_en) v(xdut.cas_en) v(xdut.cas_pre) v(xdut.xanalog.vcas) v(xdut.xanalog.vgb)
tran 1n 2990n 0 1n uic
let start_vgb = v(xdut.xanalog.vgb)[length(time) - 1]
print start_vgb

alterparam resumed = 1
alterparam start_vgb = $&start_vgb
reset
tran 25p 210n 0 50p
.endc

.include benches/wake_measure.spice

.end

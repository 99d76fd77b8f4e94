cascode bias settling after cas_en, with the core's load and the vcas decoupling

.include ip/distamp_core.spice
.include ip/decoupling.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* the sequencer's order from 50 ohm with 100 ps edges: bias_en and cas_en at 5 ns, cas_pre one
* cycle later for two cycles
vbias_en bias_en_source 0 pwl(0 0 5n 0 5.1n {vdd})
rbias_en bias_en_source bias_en 50
vcas_en cas_en_source 0 pwl(0 0 5n 0 5.1n {vdd})
rcas_en cas_en_source cas_en 50
vcas_pre cas_pre_source 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
rcas_pre cas_pre_source cas_pre 50

* the core with its gates on vgb and its drains on vdd, as at the amplifier's operating point
xcore vgb vgb vgb vgb vdd vdd vdd vdd vcas 0 vgb iref icas bias_en 0 0 vdd 0 distamp_core
xdut icas cas_pre cas_en vcas vdd 0 cascode_bias
xdecoupling vgb vcas 0 decoupling

.control
save v(vcas) v(cas_en) v(cas_pre) v(vgb) v(vdd)
tran 20p 415n 0 200p
let half = v(vdd)[0] / 2
meas tran cas_en_rise when v(cas_en)=$&half rise=1
meas tran cas_pre_fall when v(cas_pre)=$&half fall=1
meas tran vcas_final avg v(vcas) from=395n to=415n
meas tran vcas_drift_end find v(vcas) at=395n
let check_at = cas_en_rise + 40n
meas tran vcas_check find v(vcas) at=$&check_at
let vcas_error_mv = abs(vcas_check - vcas_final) * 1000
let vcas_drift_mv = abs(vcas_final - vcas_drift_end) * 1000
let pre_fall_ns = (cas_pre_fall - cas_en_rise) * 1e9
let vcas_v = vcas_final
print vcas_error_mv vcas_drift_mv pre_fall_ns vcas_v
wrdata cascode_wake.txt v(vcas)
.endc

.end

cascode bias settling after cas_en, with the core's load and the vcas and vsteer decoupling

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

* low gain with --at gain_lo=1. steer_en rises with bias_en, as the sequencer raises it on leaving idle
.param gain_lo = 0
.param steer_rise = 5n
vsteer_en steer_en_source 0 pwl(0 0 {steer_rise} 0 {steer_rise + 100p} {vdd * gain_lo})
rsteer_en steer_en_source steer_en 50
vmode mode 0 {gain_lo}
vsteer_time steer_time 0 {steer_rise * 1e9}

* the core with its gates on vgb and its drains on vdd, as at the amplifier's operating point
xcore vgb vgb vgb vgb vdd vdd vdd vdd vcas vsteer vgb iref icas bias_en 0 0 vdd 0 distamp_core
xdut icas cas_pre cas_en steer_en vcas vsteer vdd 0 cascode_bias
xdecoupling vgb vcas vsteer 0 decoupling

* the same in high gain, met only at the ideal sources, as the reference for the join
iiref_high 0 iref_high 100u
rbias_en_high bias_en_source bias_en_high 50
rcas_en_high cas_en_source cas_en_high 50
rcas_pre_high cas_pre_source cas_pre_high 50
xcore_high vgb_high vgb_high vgb_high vgb_high vdd vdd vdd vdd vcas_high vsteer_high vgb_high iref_high icas_high bias_en_high 0 0 vdd 0 distamp_core
xdut_high icas_high cas_pre_high cas_en_high 0 vcas_high vsteer_high vdd 0 cascode_bias
xdecoupling_high vgb_high vcas_high vsteer_high 0 decoupling

.control
save v(vcas) v(vcas_high) v(vsteer) v(mode) v(steer_time) v(cas_en) v(cas_pre) v(vgb) v(vdd)
tran 20p 415n 0 200p
let half = v(vdd)[0] / 2
meas tran cas_en_rise when v(cas_en)=$&half rise=1
meas tran cas_pre_fall when v(cas_pre)=$&half fall=1
meas tran vcas_final avg v(vcas) from=395n to=415n
meas tran vcas_drift_end find v(vcas) at=395n
let check_at = cas_en_rise + 40n
meas tran vcas_check find v(vcas) at=$&check_at
let vcas_error_mv = abs(vcas_check - vcas_final) * 1000

* vcas's largest departure from the high-gain copy within 1 ns of steer_en's edge, several time constants
* of the switch on vsteer, so the step of the shared charge. later the two copies part because vsteer
* slows the ramp, which the precharge makes up
let join_start = v(steer_time)[0] * 1n
let join_end = join_start + 1n
let join_difference = v(vcas) - v(vcas_high)
meas tran join_max max join_difference from=$&join_start to=$&join_end
meas tran join_min min join_difference from=$&join_start to=$&join_end
let join_fall = -join_min
compose join_moves values $&join_max $&join_fall
let vcas_join_step_mv = vecmax(join_moves) * 1000

* vsteer against vcas at the check, in low gain the steering gates' own error
meas tran vsteer_check find v(vsteer) at=$&check_at
let vsteer_offset_mv = abs(vsteer_check - vcas_check * v(mode)[0]) * 1000
let vcas_drift_mv = abs(vcas_final - vcas_drift_end) * 1000
let pre_fall_ns = (cas_pre_fall - cas_en_rise) * 1e9
let vcas_v = vcas_final
print vcas_error_mv vcas_drift_mv pre_fall_ns vcas_v vcas_join_step_mv vsteer_offset_mv
wrdata cascode_wake.txt v(vcas) v(vsteer) v(vcas_high)
.endc

.end

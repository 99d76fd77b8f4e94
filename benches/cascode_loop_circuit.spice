* the cascode bias in its precharge state, with the core's load and the vcas and vsteer decoupling as in the wake bench

* the two circuits below meet only at these ideal sources, so that neither couples into the other
vsupply vdd 0 {vdd}
vbias_en bias_en_source 0 {vdd}
vcas_en cas_en_source 0 {vdd}
vcas_pre cas_pre_source 0 {vdd}
vsteer_en steer_en_source 0 {vdd * gain_lo}

* loop gain of the schematic copy, broken at the pair's vcas-side gate. the choke holds the gate at vcas
* for the operating point and the capacitor drives it from the test source above some hertz
rbias_en_loop bias_en_source bias_en_loop 50
rcas_en_loop cas_en_source cas_en_loop 50
rcas_pre_loop cas_pre_source cas_pre_loop 50
rsteer_en_loop steer_en_source steer_en_loop 50
iiref_loop 0 iref_loop 100u
xcore_loop vgb_loop vgb_loop vgb_loop vgb_loop vdd vdd vdd vdd vcas_loop vsteer_loop vgb_loop iref_loop icas_loop bias_en_loop 0 0 vdd 0 distamp_core
xloop icas_loop cas_pre_loop cas_en_loop steer_en_loop vcas_loop vsteer_loop vdd 0 pair_gate cascode_bias_loop
xdecoupling_loop vgb_loop vcas_loop vsteer_loop 0 decoupling
lbreak vcas_loop pair_gate 1g
cinject inject pair_gate 1
vinject inject 0 dc 0 ac 1

* closed loop of the block under test, a test current into vcas
rbias_en bias_en_source bias_en 50
rcas_en cas_en_source cas_en 50
rcas_pre cas_pre_source cas_pre 50
rsteer_en steer_en_source steer_en 50
iiref 0 iref 100u
xcore vgb vgb vgb vgb vdd vdd vdd vdd vcas vsteer vgb iref icas bias_en 0 0 vdd 0 distamp_core
xdut icas cas_pre cas_en steer_en vcas vsteer vdd 0 cascode_bias
xdecoupling vgb vcas vsteer 0 decoupling
iprobe 0 vcas dc 0 ac 1

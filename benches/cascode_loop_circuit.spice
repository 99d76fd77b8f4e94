* the cascode bias in its precharge state, with the core's load and the vcas decoupling as in the wake bench

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vcas_en cas_en 0 {vdd}
vcas_pre cas_pre 0 {vdd}

* loop gain of the schematic copy, broken at the pair's vcas-side gate. the choke holds the gate at vcas
* for the operating point and the capacitor drives it from the test source above some hertz
iiref_loop 0 iref_loop 100u
xcore_loop vgb_loop vgb_loop vgb_loop vgb_loop vdd vdd vdd vdd vcas_loop vgb_loop iref_loop icas_loop bias_en vdd 0 distamp_core
xloop icas_loop cas_pre cas_en vcas_loop vdd 0 pair_gate cascode_bias_loop
xdecoupling_loop vgb_loop vcas_loop 0 decoupling
lbreak vcas_loop pair_gate 1g
cinject inject pair_gate 1
vinject inject 0 dc 0 ac 1

* closed loop of the block under test, a test current into vcas
iiref 0 iref 100u
xcore vgb vgb vgb vgb vdd vdd vdd vdd vcas vgb iref icas bias_en vdd 0 distamp_core
xdut icas cas_pre cas_en vcas vdd 0 cascode_bias
xdecoupling vgb vcas 0 decoupling
iprobe 0 vcas dc 0 ac 1

distamp_core cell current at dc

.include ip/distamp_core.spice
.include ip/cascode_bias.spice
.include ip/distamp_network.spice
.include ip/decoupling.spice
.include ip/termination.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u
vbias_en bias_en 0 {vdd}
vcas_en cas_en 0 {vdd}
vcas_pre cas_pre 0 0

* lines and terminations, dc path to vgb, drain fed from vdd through Rd and the bench choke
xnetwork in out g1 g2 g3 g4 d1 d2 d3 d4 vgb vcas trim0 trim1 trim2 vdd 0 distamp_network
lchoke vdd out 0.4u

* tap current sensors
vtap1 d1 tap1 0
vtap2 d2 tap2 0
vtap3 d3 tap3 0
vtap4 d4 tap4 0

xcore g1 g2 g3 g4 tap1 tap2 tap3 tap4 vcas vgb iref icas bias_en vdd 0 distamp_core
xcasbias icas cas_pre cas_en vcas vdd 0 cascode_bias

.control
op
let cell_current_ma = (i(vtap1) + i(vtap2) + i(vtap3) + i(vtap4)) * 1000
let cell1_ma = i(vtap1) * 1000
let cell4_ma = i(vtap4) * 1000
let vgb_v = v(vgb)
let vcas_v = v(vcas)
print cell_current_ma cell1_ma cell4_ma vgb_v vcas_v
.endc

.end

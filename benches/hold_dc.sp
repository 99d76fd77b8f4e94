distamp_core vgb held in power-down against vgb awake

.include ip/distamp_core.spice
.include ip/cascode_bias.spice
.include ip/distamp_network.spice
.include ip/decoupling.spice
.include ip/termination.spice

.param gain_lo = 0
.param lp = 0

vsupply vdd 0 {vdd}
iiref 0 iref 100u
vbias_en bias_en 0 {vdd}
vcas_en cas_en 0 {vdd}
vcas_pre cas_pre 0 0
vlp_en lp_en 0 {vdd * lp}
vlp lp 0 {vdd * lp}

* the steering gates follow vcas in low gain, as the cascode bias drives them
esteer vsteer 0 vcas 0 {gain_lo}

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

xnetwork in out g1 g2 g3 g4 d1 d2 d3 d4 vgb vcas vsteer trim0 trim1 trim2 trim3 vdd 0 distamp_network
lchoke vdd out 0.4u

xcore g1 g2 g3 g4 d1 d2 d3 d4 vcas vsteer vgb iref icas bias_en lp_en lp vdd 0 distamp_core
xcasbias icas cas_pre cas_en vcas vdd 0 cascode_bias

.control
op
let awake = v(vgb)
set awake_value = "$&awake"

* power-down as the sequencer leaves it: bias and cascodes off, lp_en cleared, the lp pin unchanged
alter vbias_en dc = 0
alter vcas_en dc = 0
alter vlp_en dc = 0
op
let vgb_awake_v = $awake_value
let vgb_held_v = v(vgb)
let vgb_error_mv = (vgb_held_v - vgb_awake_v) * 1000
print vgb_awake_v vgb_held_v vgb_error_mv
.endc

.end

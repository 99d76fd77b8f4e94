distamp_core cell current at dc and cell 1's transadmittance at 1 GHz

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

vsteer_en steer_en 0 {vdd * gain_lo}

* trim held at code 8. The bench choke ties the drain line to vdd at dc, so a trim search here would
* read no termination and keep an arbitrary code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* lines and terminations, dc path to vgb, drain fed from vdd through Rd and the bench choke
xnetwork in out g1 g2 g3 g4 d1 d2 d3 d4 vgb vcas vsteer trim0 trim1 trim2 trim3 vdd 0 distamp_network
lchoke vdd out 0.4u

* tap current sensors
vtap1 d1 tap1 0
vtap2 d2 tap2 0
vtap3 d3 tap3 0
vtap4 d4 tap4 0

* ideal bias tees on cell 1: the operating point is the network's, and at 1 GHz the gate is driven
* alone and the drain is shorted
lgate1 g1 gate1 1
cgate1 drive1 gate1 1
vdrive1 drive1 0 dc 0 ac 1
ldrain1 tap1 drain1 1
cdrain1 drain1 short1 1
vshort1 short1 0 0

xcore gate1 g2 g3 g4 drain1 tap2 tap3 tap4 vcas vsteer vgb iref icas bias_en lp_en lp vdd 0 distamp_core
xcasbias icas cas_pre cas_en steer_en vcas vsteer vdd 0 cascode_bias

.control
op
let cell1_ma = i(vtap1) * 1000
let cell2_ma = i(vtap2) * 1000
let cell3_ma = i(vtap3) * 1000
let cell4_ma = i(vtap4) * 1000
let cell_current_ma = cell1_ma + cell2_ma + cell3_ma + cell4_ma
compose cells values $&cell1_ma $&cell2_ma $&cell3_ma $&cell4_ma
let spread_percent = (vecmax(cells) - vecmin(cells)) / mean(cells) * 100
let vgb_v = v(vgb)
let vcas_v = v(vcas)
print cell_current_ma cell1_ma cell2_ma cell3_ma cell4_ma spread_percent vgb_v vcas_v

* the current into the drain is the one out of the short
ac lin 1 1g 1g
let y21_ms = real(-i(vshort1) / v(gate1)) * 1000
print y21_ms
.endc

.end

distamp_core cell current at dc

.include ip/distamp_core.spice
.include ip/cascode_bias.spice
.include ip/line_section.spice
.include ip/termination.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u
vbias_en bias_en 0 {vdd}
vcas_en cas_en 0 {vdd}
vcas_pre cas_pre 0 0

* gate line, dc path to vgb
xgate0 in g1 line_section l=1.326n c=0.410p r=1.667
xgate1 g1 g2 line_section l=2.653n c=0.819p r=3.333
xgate2 g2 g3 line_section l=2.653n c=0.819p r=3.333
xgate3 g3 g4 line_section l=2.653n c=0.819p r=3.333
xgate4 g4 gate_far line_section l=1.326n c=0.345p r=1.667
xrg gate_far vgb trim0 trim1 trim2 vdd 0 termination

* drain line, fed from vdd through Rd and the bench choke
xrd drain_far vdd trim0 trim1 trim2 vdd 0 termination
xdrain0 drain_far d1 line_section l=1.326n c=0.413p r=1.667
xdrain1 d1 d2 line_section l=2.653n c=0.955p r=3.333
xdrain2 d2 d3 line_section l=2.653n c=0.955p r=3.333
xdrain3 d3 d4 line_section l=2.653n c=0.955p r=3.333
xdrain4 d4 out line_section l=1.326n c=0.478p r=1.667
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

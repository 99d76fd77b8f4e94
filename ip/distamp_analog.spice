.include ip/line_section.spice
.include ip/termination.spice

.subckt distamp_analog in out bias_en cas_pre cas_en trim0 trim1 trim2 iref vdd vss

* gate line
* the half section at Rg gives up 65 fF of its own capacitance to the termination's switches
xgate0 in g1 line_section l=1.326n c=0.410p r=1.667
xgate1 g1 g2 line_section l=2.653n c=0.819p r=3.333
xgate2 g2 g3 line_section l=2.653n c=0.819p r=3.333
xgate3 g3 g4 line_section l=2.653n c=0.819p r=3.333
xgate4 g4 gate_far line_section l=1.326n c=0.345p r=1.667
xrg gate_far vgb trim0 trim1 trim2 vdd vss termination

* drain line
* the half section at Rd gives up 65 fF in the same way
xrd drain_far vdd trim0 trim1 trim2 vdd vss termination
xdrain0 drain_far d1 line_section l=1.326n c=0.413p r=1.667
xdrain1 d1 d2 line_section l=2.653n c=0.955p r=3.333
xdrain2 d2 d3 line_section l=2.653n c=0.955p r=3.333
xdrain3 d3 d4 line_section l=2.653n c=0.955p r=3.333
xdrain4 d4 out line_section l=1.326n c=0.478p r=1.667

* core and cascode bias
xcore g1 g2 g3 g4 d1 d2 d3 d4 vcas vgb iref icas bias_en vdd vss distamp_core
xcasbias icas cas_pre cas_en vcas vdd vss cascode_bias

* vgb decoupling, 18 units of 1.78 pF
* 32 pF is 2Q/(w0 Zpi), which makes vgb behind Rg match the lossy lines at low frequency,
* so it must not be enlarged
xcvgb1 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb2 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb3 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb4 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb5 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb6 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb7 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb8 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb9 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb10 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb11 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb12 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb13 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb14 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb15 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb16 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb17 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb18 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6

* vcas decoupling, 3 units of 1.68 pF
* sized with the weak pull-down in cascode_bias, which sets the turn-off time, so it must not be enlarged alone
xcvcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcvcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcvcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends distamp_analog

.include ip/distamp_network.spice

.subckt distamp_analog in out bias_en cas_pre cas_en trim0 trim1 trim2 iref vdd vss

* lines, terminations and vgb network
xnetwork in out g1 g2 g3 g4 d1 d2 d3 d4 vgb trim0 trim1 trim2 vdd vss distamp_network

* core and cascode bias
xcore g1 g2 g3 g4 d1 d2 d3 d4 vcas vgb iref icas bias_en vdd vss distamp_core
xcasbias icas cas_pre cas_en vcas vdd vss cascode_bias

* vcas decoupling, 3 units of 1.68 pF
* sized with the weak pull-down in cascode_bias, which sets the turn-off time, so it must not be enlarged alone
xcvcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcvcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcvcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends distamp_analog

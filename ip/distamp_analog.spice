.include ip/distamp_network.spice

.subckt distamp_analog in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd vss

* lines, terminations, vgb network and decoupling
xnetwork in out g1 g2 g3 g4 d1 d2 d3 d4 vgb vcas vsteer trim0 trim1 trim2 trim3 vdd vss distamp_network

* core and cascode bias
xcore g1 g2 g3 g4 d1 d2 d3 d4 vcas vsteer vgb iref icas bias_en lp_en lp vdd vss distamp_core
xcasbias icas cas_pre cas_en steer_en vcas vsteer vdd vss cascode_bias

.ends distamp_analog

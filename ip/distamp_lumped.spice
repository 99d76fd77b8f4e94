.include ip/distamp_analog.spice

.subckt distamp_lumped in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd vss

* gate ladder, one l and one c a section
rgate0 in gate0 1.197
lgate0 gate0 g1 0.952n
cgate1 g1 0 0.520p
rgate1 g1 gate1 2.393
lgate1 gate1 g2 1.904n
cgate2 g2 0 0.520p
rgate2 g2 gate2 2.393
lgate2 gate2 g3 1.904n
cgate3 g3 0 0.520p
rgate3 g3 gate3 2.393
lgate3 gate3 g4 1.904n
cgate4 g4 0 0.520p
rgate4 g4 gate4 1.197
lgate4 gate4 gate_far 0.952n

* drain ladder
rdrain0 drain_far drain0 1.197
ldrain0 drain0 d1 0.952n
cdrain1 d1 0 0.656p
rdrain1 d1 drain1 2.393
ldrain1 drain1 d2 1.904n
cdrain2 d2 0 0.656p
rdrain2 d2 drain2 2.393
ldrain2 drain2 d3 1.904n
cdrain3 d3 0 0.656p
rdrain3 d3 drain3 2.393
ldrain3 drain3 d4 1.904n
cdrain4 d4 0 0.656p
rdrain4 d4 drain4 1.197
ldrain4 drain4 out 0.952n

* terminations, vgb network and decoupling, as in the line amplifier
xends gate_far drain_far vgb vcas vsteer trim0 trim1 trim2 trim3 vdd vss distamp_ends

* core and cascode bias
xcore g1 g2 g3 g4 d1 d2 d3 d4 vcas vsteer vgb iref icas bias_en lp_en lp vdd vss distamp_core
xcasbias icas cas_pre cas_en steer_en vcas vsteer vdd vss cascode_bias

.ends distamp_lumped

.include ip/line_section.spice

.subckt distamp_network in out g1 g2 g3 g4 d1 d2 d3 d4 vgb vcas vsteer trim0 trim1 trim2 trim3 vdd vss

* gate line
* the half section at Rg gives up 65 fF of its own capacitance to the termination's switches
xgate0 in g1 line_section l=1.326n c=0.410p r=1.667
xgate1 g1 g2 line_section l=2.653n c=0.819p r=3.333
xgate2 g2 g3 line_section l=2.653n c=0.819p r=3.333
xgate3 g3 g4 line_section l=2.653n c=0.819p r=3.333
xgate4 g4 gate_far line_section l=1.326n c=0.345p r=1.667

* drain line
* the half section at Rd gives up 65 fF in the same way
xdrain0 drain_far d1 line_section l=1.326n c=0.413p r=1.667
xdrain1 d1 d2 line_section l=2.653n c=0.955p r=3.333
xdrain2 d2 d3 line_section l=2.653n c=0.955p r=3.333
xdrain3 d3 d4 line_section l=2.653n c=0.955p r=3.333
xdrain4 d4 out line_section l=1.326n c=0.478p r=1.667

* terminations, vgb network, vcas and vsteer decoupling
xends gate_far drain_far vgb vcas vsteer trim0 trim1 trim2 trim3 vdd vss distamp_ends

.ends distamp_network

.subckt distamp_ends gate_far drain_far vgb vcas vsteer trim0 trim1 trim2 trim3 vdd vss

xrg gate_far vgb trim0 trim1 trim2 trim3 vdd vss termination
xrd drain_far vdd trim0 trim1 trim2 trim3 vdd vss termination

* vgb, vcas and vsteer decoupling
xdecoupling vgb vcas vsteer vss decoupling

.ends distamp_ends

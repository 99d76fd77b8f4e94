.include ip/line_section.spice
.include ip/termination.spice

.subckt distamp_network in out g1 g2 g3 g4 d1 d2 d3 d4 vgb trim0 trim1 trim2 vdd vss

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

* terminations and vgb network
xends gate_far drain_far vgb trim0 trim1 trim2 vdd vss distamp_ends

.ends distamp_network

.subckt distamp_ends gate_far drain_far vgb trim0 trim1 trim2 vdd vss

xrg gate_far vgb trim0 trim1 trim2 vdd vss termination
xrd drain_far vdd trim0 trim1 trim2 vdd vss termination

* vgb decoupling, 25 units of 1.78 pF
* 44.5 pF lowers S11 at 0.1 GHz but cancels less of the bench's delay below 1 GHz. it balances the
* S11 margin at ff_hot against the group-delay margin at ss_hot, and from about 34 units the delay row fails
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
xcvgb19 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb20 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb21 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb22 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb23 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb24 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6
xcvgb25 vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6

.ends distamp_ends

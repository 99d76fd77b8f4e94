.subckt decoupling vgb vcas vsteer vss

* vgb, 25 units of 1.78 pF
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

* vcas, 3 units of 1.68 pF
* sized with the weak pull-down in cascode_bias, which sets the turn-off time, so it must not be enlarged alone
xcvcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcvcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcvcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* vsteer, 1 unit of 1.68 pF
* the steering gates carry their own 0.8 pF each, and the precharge boost charges this array with vcas, so
* it is kept small
xcvsteer1 vsteer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends decoupling

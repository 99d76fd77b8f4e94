.subckt gain_cell in out vcas vsteer vdd vss
xcommon mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ 40 fingers of 4 um give 38 mS at 4.5 mA
xcascode out gate mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ same fingers, low vgs leaves headroom at a 1.1 V drain
xsteer vdd steergate mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ as xcascode, so equal gates split the current in half

* dummy gates
* the cascode strip ends in a dummy gate at each end, off, between the end source and a terminal tied to
* the guard ring. The common-source strip's dummies have every terminal on vss and are not listed
xdummy_left mid vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0 as=1.24 pd=0 ps=8.62 $ drain shared with the cascode's end source
xdummy_right mid vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0 as=1.24 pd=0 ps=8.62 $ drain shared with the cascode's end source
xsteerdummy_left mid vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0 as=1.24 pd=0 ps=8.62 $ drain shared with the steering strip's end source
xsteerdummy_right mid vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0 as=1.24 pd=0 ps=8.62 $ drain shared with the steering strip's end source

* cascode gate
* the local capacitor holds the gate at ac ground up to the line cutoff. without it the gate impedance
* makes the input conductance negative near 8 GHz and Rollett K falls below 1
xdamp vcas gate vss sky130_fd_pr__res_high_po_5p73 l=2.33 $ 200 ohm
xgatecap gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* steering gate, for the same reason
xsteerdamp vsteer steergate vss sky130_fd_pr__res_high_po_5p73 l=2.33 $ 200 ohm
xsteercap steergate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
.ends

.subckt termination hot cold trim0 trim1 trim2 trim3 vdd vss

* fixed part
xrbase1 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ 1.09 kohm unit, narrow to keep the poly's capacitance off the line
xrbase2 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase3 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase4 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase5 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase6 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase7 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase8 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase9 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase10 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase11 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase12 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase13 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase14 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase15 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase16 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase17 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase18 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5
xrbase19 hot cold vss sky130_fd_pr__res_high_po_1p41 l=3.5

* four bits in steps of about 2.2 %, bit 0 half a unit, so that the code found at 27 C reads within
* about 1.1 % of the target. 19 fixed units put that target inside codes 0 to 15 at both resistor corners

* trim bit 0
* both switch bodies sit on the cold end, the nfet in its own p-well over deep n-well, because with the
* bodies on the rails neither device conducts at vgb (about 0.9 V) at ss_cold and Rg stops tracking Rd
xrtrim0a hot leg0 vss sky130_fd_pr__res_high_po_1p41 l=6.81 $ twice a leg unit: 2 (2.8 + 1.205) - 1.205 um
xnswitch0 leg0 trim0 cold cold sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half of bit 1, for twice its resistance
xpswitch0 leg0 trim0_b cold cold sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the nfet, carries the vdd end
xninv0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xpinv0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static

* trim bit 1
xrtrim1a hot leg1 vss sky130_fd_pr__res_high_po_1p41 l=2.8 $ unit shortened by the switch resistance
xnswitch1 leg1 trim1 cold cold sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ about 15 % of the leg, larger adds off-state capacitance to the line
xpswitch1 leg1 trim1_b cold cold sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as the nfet
xninv1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xpinv1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static

* trim bit 2
xrtrim2a hot leg2 vss sky130_fd_pr__res_high_po_1p41 l=2.8
xrtrim2b hot leg2 vss sky130_fd_pr__res_high_po_1p41 l=2.8
xnswitch2 leg2 trim2 cold cold sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice bit 1
xpswitch2 leg2 trim2_b cold cold sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ twice bit 1
xninv2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xpinv2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static

* trim bit 3
xrtrim3a hot leg3 vss sky130_fd_pr__res_high_po_1p41 l=2.8
xrtrim3b hot leg3 vss sky130_fd_pr__res_high_po_1p41 l=2.8
xrtrim3c hot leg3 vss sky130_fd_pr__res_high_po_1p41 l=2.8
xrtrim3d hot leg3 vss sky130_fd_pr__res_high_po_1p41 l=2.8
xnswitch3 leg3 trim3 cold cold sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ four times bit 1
xpswitch3 leg3 trim3_b cold cold sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ four times bit 1
xninv3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xpinv3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, static

.ends termination

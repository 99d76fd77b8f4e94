.subckt cascode_bias icas cas_pre cas_en vcas vdd vss

* enable inverter
xenn en_off cas_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xenp en_off cas_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only

* precharge gate, a nand of cas_pre and cas_en
xpren pre_off cas_pre prestack vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xpreenn prestack cas_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xprep pre_off cas_pre vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
xpreenp pre_off cas_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only

* main stack
xtop icas icas stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode density at 200 uA
xbottom stack icas foot vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ triode, about 0.4 V across, sets the cells' vds
xensw foot cas_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 mV drop
xjoin icas vcas vss sky130_fd_pr__res_high_po_2p85 l=0.52 $ 202 ohm, no dc current. the generator's cell at 0.5 um fails poly.1a

* precharge
* a four times larger stack is switched in with the boost current, so vcas charges fast to nearly its final level
* the boost is fed through a switch on en_off, the pull-down's own gate, because the nand alone turns the
* boost's large gate off some tens of picoseconds after the pull-down comes on when pd is raised inside
* the precharge
xboostsw boostfeed en_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ wide, a small drop in the boost path
xboost vcas pre_off boostfeed vdd sky130_fd_pr__pfet_01v8 l=0.2 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 um makes up for the switch, about 0.7 mA, charges vcas in 10 ns
xtopboost vcas vcas stackboost vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 times xtop
xbottomboost stackboost vcas footboost vss sky130_fd_pr__nfet_01v8 l=0.3 w=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ 4 times xbottom
xpresw footboost cas_pre vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 mV drop

* power-down pull-down
* the cell current must fall over at least 150 ns, because a fast turn-off dumps the bench choke current
* into the drain line and lifts it above 1.95 V. the rc of this path and the vcas capacitance sets that time
xpulldown vcas weak vss sky130_fd_pr__res_high_po_0p35 l=47 $ 49k
xpdsw weak en_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* low vcas clamp
* once vcas is below about 0.55 V the cells carry a few percent, so the rest is pulled down in about 40 ns to
* end the rc tail
xdetp low vcas vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, threshold near 0.55 V
xdetn low vcas vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, threshold near 0.55 V
xclamp vcas low clampmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xclampr clampmid clampfoot vss sky130_fd_pr__res_high_po_0p35 l=4.3 $ 5.6k limits the final step
xclampsw clampfoot en_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

.ends

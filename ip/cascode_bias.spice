.subckt cascode_bias icas cas_pre cas_en steer_en vcas vsteer vdd vss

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

* join, opened during the precharge so that icas sets its own node within a few nanoseconds
xjoin icas joinmid vss sky130_fd_pr__res_high_po_2p85 l=0.52 $ 202 ohm, no dc current. the generator's cell at 0.5 um fails poly.1a
xjoinn joinmid pre_off vcas vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes vcas near vss in power-down
xjoinp joinmid pre_on vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 kohm, small against the stack's 3 kohm

* precharge follower
* a pair compares vcas with icas and its mirror drives the boost, so vcas charges to the main stack's own
* level. a boost mirrored from a copy of the stack alone misses that level by 30 to 50 mV, because only
* 0.31 V lie between vdd and vcas at ss_hot
xpreinvn pre_on pre_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xpreinvp pre_on pre_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
xtopcopy tail icas stackcopy vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 8 times xtop, a tail of 8 times icas slews 9 pF by 1 V in 8 ns
xbottomcopy stackcopy icas footcopy vss sky130_fd_pr__nfet_01v8 l=0.3 w=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ 8 times xbottom
xcopysw footcopy pre_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 8 times xensw
xpairref mirror icas tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 20 uA/um, wide for gain
xpairout vcas vcas tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as xpairref
xdiode mirror mirror boostfeed vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=320 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ low vt holds the pair's drain above its tail
xboost boostout mirror boostfeed vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=320 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ as xdiode, 0.6 mA with 0.3 V across at ss_hot
xboostoff mirror pre_on boostfeed vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ strong, so the boost stops with the tail

* interlock
* the boost is fed through a switch on en_off, the pull-down's own gate, and reaches vcas through a second
* switch with an inverter of its own, which opens ahead of en_off. the second switch also keeps the low-vt
* boost's leak off vcas. the boost's gate is held at its source, not at vdd, because the diode would
* otherwise carry the leak from vdd past the first switch in power-down
xoutinvn out_off cas_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output switch alone
xoutinvp out_off cas_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise, the output switch is 128 um
xboostout vcas out_off boostout vdd sky130_fd_pr__pfet_01v8 l=0.3 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ longer channel, less leak when off
xboostsw boostfeed en_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ 40 mV drop at 1.3 mA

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

* steering gate
* vsteer joins vcas through a transmission gate in low gain, so the precharge boost charges both. both
* sides are low vt, because standard devices leave a dead band near 0.9 V at ss_cold
xsteerinvn steer_off steer_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xsteerinvp steer_off steer_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
xsteern vsteer steer_en vcas vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ passes the start of the ramp
xsteerp vsteer steer_off vcas vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ the lvt's least length, wide so that vsteer trails vcas by under 1 mV at ready

* low-gain tail
* vsteer adds about 60 % to the capacitance that the boost charges, so a 4 times copy of the main stack
* joins the follower's tail while steer_en and the precharge are both on
xtailnorn tail_steer pre_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xtailnorn2 tail_steer steer_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xtailnorp tail_steer pre_off norstack vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic only, two in series
xtailnorp2 norstack steer_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic only, two in series
xtopsteer tail icas stacksteer vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 times xtop
xbottomsteer stacksteer icas footsteer vss sky130_fd_pr__nfet_01v8 l=0.3 w=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ 4 times xbottom
xsteertailsw footsteer tail_steer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 times xensw

* steering pull-down
* vsteer must fall with vcas in power-down. a fast pull-down would move the steering half of the cell
* current onto the drain line at once, so this path is as weak as the vcas pull-down. the clamp has its
* own switch, because one shared with the vcas clamp joins vsteer to vcas during the wake-up
xsteerdown vsteer steerweak vss sky130_fd_pr__res_high_po_0p35 l=47 $ 49k, as xpulldown
xsteerdownsw steerweak steer_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xsteerclamp vsteer low steerclampmid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xclamp
xsteerclampsw steerclampmid steer_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xclampsw

.ends

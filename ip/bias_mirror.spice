.subckt bias_mirror iref bias_en lp_en lp vgb icas vdd vss

* enable inverter
xinvn bias_off bias_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xinvp bias_off bias_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only

* reference and fold
xrefsw iref bias_en refdrain vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xref refdrain iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel, the fold barely sees its drain voltage
xcopy fold iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 times xref, 400 uA
xfoldsw pgate bias_en fold vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch

* pmos mirror
* the unit is 16 um at l = 0.25 um for 100 uA. shorter channels track the supply too much at the corners
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4 units
xpreplica vgb pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=224 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ 14 units, 1.4 mA in lp
xpswitched vgb pswitched vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4 units, 1.8 mA with the 14
xplocal lvcas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 2 units, as icas
xpcas icas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 2 units
xpoff pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up

* low-power units
* the switched units' gates follow pgate through a transmission gate and are pulled to vdd in lp. The
* switch carries no dc current, so its resistance does not enter the mirror ratio
xlpinvn lp_off lp_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xlpinvp lp_off lp_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
xgaten pgate lp_off pswitched vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
xgatep pgate lp_en pswitched vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
xlpoff pswitched lp_off vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up

* replica cascode bias
* a copy of the main stack in cascode_bias, so the replica sees the cells' vds without waiting for vcas
xltop lvcas lvcas lstack vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xtop in cascode_bias
xlbottom lstack lvcas lfoot vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xbottom in cascode_bias
xlfoot lfoot bias_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xensw in cascode_bias
xloff lvcas bias_off vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* replica cell
* 16 cell fingers, 1/gm about 64 ohm, in four groups of four drawn beside the cells so that they share the
* cells' gradient. each group has its own cascode node. each of its strips carries nine dummy gates at
* each end on its own gate net, with every dummy terminal on the strip's end source, so that the stress
* term over its active fingers matches the cells' 40-finger strips
xrepcas1 vgb lvcas repmid1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 1
xreplica1 repmid1 vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 1
xrepdummy1 vss vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the lower strip
xrepcasdummy1 repmid1 lvcas repmid1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the cascode strip
xrepcas2 vgb lvcas repmid2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 2
xreplica2 repmid2 vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 2
xrepdummy2 vss vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the lower strip
xrepcasdummy2 repmid2 lvcas repmid2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the cascode strip
xrepcas3 vgb lvcas repmid3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 3
xreplica3 repmid3 vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 3
xrepdummy3 vss vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the lower strip
xrepcasdummy3 repmid3 lvcas repmid3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the cascode strip
xrepcas4 vgb lvcas repmid4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 4
xreplica4 repmid4 vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ beside cell 4
xrepdummy4 vss vgb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the lower strip
xrepcasdummy4 repmid4 lvcas repmid4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=18 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine dummy gates at each end of the cascode strip

* power-down hold
* iref alone drives a hold device at the replica's current density, and the result is tied to vgb. The
* lp pin picks the device, because the sequencer clears lp_en in power-down
xholdinvn lp_bar lp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xholdinvp lp_bar lp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
xholdsw iref bias_off holdtop vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xholdr holdtop holddrain vss sky130_fd_pr__res_high_po_0p35 l=2.48 $ 3.8k brings the drain down to the cells' vds
xholdsel holddrain lp_bar holdfull vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xhold holdfull iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ 100 uA at 112.5 uA a 4 um finger
xholdsel_lp holddrain lp holdlow vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xhold_lp holdlow iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4.9 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38 $ 100 uA at 87.5 uA a 4 um finger
xholdlink vgb bias_off iref vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends

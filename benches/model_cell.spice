* cell 1 of the core at the amplifier's operating point, every other tap held at its own

vsupply vdd 0 {vdd}
iiref 0 iref 100u
vbias_en bias_en 0 {vdd}
vcas_en cas_en 0 {vdd}
vcas_pre cas_pre 0 0

xcore g1 g2 g3 g4 d1 d2 d3 d4 vcas vsteer vgb iref icas bias_en 0 0 vdd 0 distamp_core
xcasbias icas cas_pre cas_en 0 vcas vsteer vdd 0 cascode_bias

* vcas and vsteer decoupling, as in distamp_analog. the vgb array is held on ground, so that the probe
* on vgb reads the replica alone
xdecoupling 0 vcas vsteer 0 decoupling

* ports on cell 1 through ideal bias tees
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 g1 1
lfeed1 feed1 g1 1
vfeed1 feed1 0 {tap_g1}
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 d1 1
lfeed2 feed2 d1 1
vfeed2 feed2 0 {tap_d1}

vg2 g2 0 {tap_g2}
vg3 g3 0 {tap_g3}
vg4 g4 0 {tap_g4}
vd2 d2 0 {tap_d2}
vd3 d3 0 {tap_d3}
vd4 d4 0 {tap_d4}

* probe current into vgb for the replica's 1/gm
iprobe 0 vgb 0

.csparam Rbase=50

.control
op
let ids = -i(vfeed2)
let vgb = v(vgb)
echo "ids $&ids" > cell_op.txt
echo "vgb $&vgb" >> cell_op.txt

dc iprobe -10u 10u 10u
let replica = (v(vgb)[2] - v(vgb)[0]) / 20u
echo "replica $&replica" >> cell_op.txt

sp lin 11 0.5g 1.5g
wrs2p cell.s2p
.endc

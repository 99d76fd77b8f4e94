* the compiled model cell on the ports and bias tees of the cell deck

.model cell distamp_cell gm={cell_gm} tau={cell_tau} cgs={cell_cgs} cds={cell_cds} ro={cell_ro}
+ rgate={cell_rgate} cgate={cell_cgate} vgs={cell_vgs} vds={cell_vds} ids={cell_ids}
ncell1 g1 d1 0 cell

* ports through ideal bias tees at the amplifier's tap voltages
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 g1 1
lfeed1 feed1 g1 1
vfeed1 feed1 0 {cell_vgs}
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 d1 1
lfeed2 feed2 d1 1
vfeed2 feed2 0 {cell_vds}

.csparam Rbase=50

.control
op
let ids = -i(vfeed2)
echo "ids $&ids" > compiled_op.txt

sp lin 11 0.5g 1.5g
wrs2p compiled.s2p
.endc

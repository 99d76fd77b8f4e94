.include ip/distamp_network.spice

.subckt distamp_model in out trim0 trim1 trim2 trim3 vdd vss gm=38m tau=8.6p cgs=256f cds=100f ro=7.5k
+ rgate=11k cgate=15f vgs=0.86 vds=1.7 ids=4.5m replica=64

* four identical cells, compiled from model/distamp_cell.va
.model cell distamp_cell gm={gm} tau={tau} cgs={cgs} cds={cds} ro={ro} rgate={rgate} cgate={cgate}
+ vgs={vgs} vds={vds} ids={ids}

* lines, terminations and vgb network, as in distamp_analog. the model cells have no cascode or
* steering gate of their own, so the vcas and vsteer decoupling is held on vss
xnetwork in out g1 g2 g3 g4 d1 d2 d3 d4 vgb vss vss trim0 trim1 trim2 trim3 vdd vss distamp_network

* cells
ncell1 g1 d1 vss cell
ncell2 g2 d2 vss cell
ncell3 g3 d3 vss cell
ncell4 g4 d4 vss cell

* vgb, the replica's 1/gm to its dc level
* the level is the gate-source voltage of the cells, which share the replica's gate
rreplica vgb replica_dc {replica}
vreplica replica_dc vss {vgs}

.ends distamp_model

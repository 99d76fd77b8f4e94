* model amplifier on the same bench, with the code searched on the transistors

.include model/distamp_model.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}

vport1 source 0 dc 0 ac 1 portnum 1 z0 50
xinput source in input_network
xdut in out trim0 trim1 trim2 trim3 vdd 0 distamp_model gm={cell_gm} tau={cell_tau} cgs={cell_cgs} cds={cell_cds}
+ ro={cell_ro} rgate={cell_rgate} cgate={cell_cgate} vgs={cell_vgs} vds={cell_vds} ids={cell_ids} replica={cell_replica}
xoutput out load vdd output_network
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

.csparam Rbase=50

.control
echo "trim_code $trim_best" > model_op.txt
op
sp lin 117 0.1g 3g
wrs2p model.s2p
.endc

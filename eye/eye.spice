* model amplifier alone, driven from 50 ohm, with the code searched on the transistors
* eye/eye.tcl includes the input and output networks, the bench's or ideal bias tees

.include model/distamp_model.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}

rsource emf source 50
xinput source in input_network
xdut in out trim0 trim1 trim2 trim3 vdd 0 distamp_model gm={cell_gm} tau={cell_tau} cgs={cell_cgs} cds={cell_cds}
+ ro={cell_ro} rgate={cell_rgate} cgate={cell_cgate} vgs={cell_vgs} vds={cell_vds} ids={cell_ids} replica={cell_replica}
xoutput out load vdd output_network
rload load 0 50

.control
echo "trim_code $trim_best" > eye_op.txt
.endc

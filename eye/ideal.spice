* ideal amplifier of the model amplifier's gain at 1 GHz, flat and matched, on the bench's networks

.param trim_reading = 0

vsupply vdd 0 {vdd}

rsource emf source 50
xinput source in input_network
rinput in 0 50
egain drive 0 in 0 {2 * ideal_gain}
routput drive out 50
xoutput out load vdd output_network
rload load 0 50

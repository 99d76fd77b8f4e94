* modes, high gain at full power unless a row sets --at gain_lo=1 or lp=1
.param gain_lo = 0
.param lp = 0

* dc block from the 50 ohm source, 10 MHz corner
.subckt input_network source in
cblock source in 159p
.ends input_network

* choke from vdd and dc block to the 50 ohm load, 10 MHz corner
* the choke's series resistance opens it for the trim readings
.subckt output_network out load vdd
rchoke vdd choke {1m + trim_reading * 1t}
lchoke choke out 0.4u
cblock out load 159p
.ends output_network

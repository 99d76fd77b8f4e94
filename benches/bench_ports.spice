* dc block from the 50 ohm source, 10 MHz corner
.subckt input_network source in
cblock source in 159p
.ends input_network

* choke from vdd and dc block to the 50 ohm load, 10 MHz corner
.subckt output_network out load vdd
lchoke vdd out 0.4u
cblock out load 159p
.ends output_network

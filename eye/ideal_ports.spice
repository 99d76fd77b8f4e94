* bias tees that do not act in the band, in place of the bench's dc blocks and choke
* 1 uF and 1 mH put both corners near 8 kHz, far below the pattern's 19.7 MHz repeat; farads and henries
* cut the transient's steps at ff_cold until a bit was lost
.subckt input_network source in
cblock source in 1u
.ends input_network

* the choke's series resistance opens it for the trim readings, as on the bench
.subckt output_network out load vdd
rchoke vdd choke {1m + trim_reading * 1t}
lchoke choke out 1m
cblock out load 1u
.ends output_network

* pd raised inside the vcas precharge, with the sequencer acting
.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* released at the wake deck's phase, so the precharge runs from the edge at 50 ns to the one at 70 ns,
* or from 40 ns to 60 ns where the clock gate's pulse at release is counted, and raised again at 55.2 ns,
* inside it either way
vpd pd_source 0 pwl(0 {vdd} 14.85n {vdd} 14.95n 0 55.2n 0 55.3n {vdd})
rpd pd_source pd 50

* modes, static pins
vgain_lo gain_lo 0 {vdd * gain_lo}
vlp lp 0 {vdd * lp}


rsource source 0 50
xinput source in input_network
xdut in out clk pd gain_lo lp ready trim0 trim1 trim2 trim3 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

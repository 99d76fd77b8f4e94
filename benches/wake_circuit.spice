.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50
rpd pd_source pd 50

* modes, static pins
vgain_lo gain_lo 0 {vdd * gain_lo}
vlp lp 0 {vdd * lp}


* tone from 50 ohm, and the amplifier between its bench networks
rtone tone_emf source 50
xinput source in input_network
xdut in out clk pd gain_lo lp ready trim0 trim1 trim2 trim3 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

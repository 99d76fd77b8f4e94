* transistor amplifier on the bench, awake, as in the sparam deck

.include ip/distamp_analog.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* sequencer outputs held awake, and asleep for the trim readings
vbias_en bias_en 0 {vdd * (1 - trim_reading)}
vcas_en cas_en 0 {vdd * (1 - trim_reading)}
vcas_pre cas_pre 0 0

* modes, cleared with the enables for the trim readings as the sequencer clears them in power-down
vsteer_en steer_en 0 {vdd * gain_lo * (1 - trim_reading)}
vlp_en lp_en 0 {vdd * lp * (1 - trim_reading)}
vlp lp 0 {vdd * lp}

vport1 source 0 dc 0 ac 1 portnum 1 z0 50
xinput source in input_network
xdut in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd 0 distamp_analog
xoutput out load vdd output_network
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

.csparam Rbase=50

.control
echo "trim_code $trim_best" > op.txt
echo "rd_ohm $trim_rd" >> op.txt
op

* cell current, both ends of the drain line
let icells = @r.xdut.xnetwork.xdrain0.r1[i] - @r.xdut.xnetwork.xdrain4.r8[i]
let vcas = v(xdut.vcas)
let vgb = v(xdut.vgb)
echo "icells $&icells" >> op.txt
echo "vcas $&vcas" >> op.txt
echo "vgb $&vgb" >> op.txt

* tap voltages
foreach tap g1 g2 g3 g4 d1 d2 d3 d4
  let tap_voltage = v(xdut.$tap)
  echo "$tap $&tap_voltage" >> op.txt
end

sp lin 117 0.1g 3g
wrs2p transistors.s2p
.endc
